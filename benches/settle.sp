jalcmx settling bench at 10 MHz
.param half=50n
.include $ROOT/benches/settle.inc
.end
