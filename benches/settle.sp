jalcmx settling bench at 10 MHz
.param half=50n

* end 60 ns after the last stretched amplify phase
.control
set stop_time=1560n
.endc

.include $ROOT/benches/settle.inc
.end
