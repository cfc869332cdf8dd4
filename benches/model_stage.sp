jalcmx model bench: step and transfer of the stage
* Written out by jalcmx.model_bench, which fills in the placeholders.
.include $header
.include $netlist
.include $root/benches/model.inc

* clock, RUN, ADC switches and inputs
VCLK CLKS 0 PWL($clock)
VRUN RUNS 0 {vdd}
VCMS VCMS 0 0.6
VADC ADC 0 PWL($adc)
VRST RST 0 PWL($reset)
VINP INPS 0 PWL($inp)
VINN INNS 0 PWL($inn)

* start near the zero output of the first cycles
.ic v(OUTP)=0.6 v(OUTN)=0.6 v(VCTRL)=0.3 v(SAMPP)=0.6 v(SAMPN)=0.6 v(GPP)=0.63 v(GPN)=0.63

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLK) v(OUTP) v(OUTN)
tran 0.1n $stop 0 0.5n
wrdata model_stage.txt v(CLK) v(OUTP) v(OUTN)
.endc
.end
