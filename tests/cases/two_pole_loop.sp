two-pole amplifier in unity feedback, loop probe at its output
* A0 = 1000 with poles at 1 kHz and 1 MHz, so the phase margin is 51.9 degrees. The output
* resistance rout and the load rload make the break non-ideal when the test sets them.
.param vac=1 iac=0 rout=1m rload=1e15
G1 0 n1 0 fb 1m
R1 n1 0 1meg
C1 n1 0 159.155p
G2 0 n2 n1 0 1m
R2 n2 0 1k
C2 n2 0 159.155p
E3 drive 0 n2 0 1
RO drive amp {rout}
VPROBE amp fb DC 0 AC {vac}
IPROBE 0 fb DC 0 AC {iac}
RL fb 0 {rload}
.control
set wr_singlescale
set wr_vecnames
ac dec 40 10 100meg
wrdata voltage_run.txt v(fb)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 100meg
wrdata current_run.txt i(vprobe)
.endc
.end
