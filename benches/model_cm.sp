jalcmx model bench: common-mode recursion
* Written out by jalcmx.model_bench, which fills in the placeholders.
.include $header
.include $netlist
.include $root/benches/model.inc

* clock, RUN falling for the leakage record, VCM falling for the recursion, ADC switches and zero input
VCLK CLKS 0 PWL($clock)
VRUN RUNS 0 PWL($run)
VCMS VCMS 0 PWL($vcm)
VADC ADC 0 PWL($adc)
VRST RST 0 PWL($reset)
VINP INPS 0 0.6
VINN INNS 0 0.6

* start near the steady state
.ic v(OUTP)=$start v(OUTN)=$start v(VCTRL)=0.3 v(SAMPP)=0.6 v(SAMPN)=0.6 v(GPP)=0.63 v(GPN)=0.63

* KLU is left off, because with it the transient stops at RUN's fall at ff, 1.26 V and -40 C
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLK) v(RUN) v(OUTP) v(OUTN)
tran 0.1n $stop 0 0.5n
wrdata model_cm.txt v(CLK) v(RUN) v(OUTP) v(OUTN)
.endc
.end
