jalcmx settling bench at 20 MHz
.param half=25n

* end 60 ns after the last stretched amplify phase of the reset load
* The stretch row reads within 0.5% of its own figure with either load (design notes).
.control
set stop_time=1210n
.endc

.include $ROOT/benches/settle.inc
.end
