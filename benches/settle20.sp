jalcmx settling bench at 20 MHz
.param half=25n

* end 60 ns after the last stretched amplify phase
.control
set stop_time=1210n
.endc

.include $ROOT/benches/settle.inc
.end
