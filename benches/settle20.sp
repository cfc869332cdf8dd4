jalcmx settling bench at 20 MHz
.param half=25n
.include $ROOT/benches/settle.inc
.end
