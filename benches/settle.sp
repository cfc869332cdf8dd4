jalcmx settling bench at 10 MHz
.param half=50n

* end 60 ns after the last stretched amplify phase, with the load tracking
.control
set stop_time=2860n
.endc

.include $ROOT/benches/settle.inc
.end
