jalcmx function bench

* stage
.include $ROOT/spice/jalcmx_core.spice
.include $ROOT/spice/jalcmx.spice
Xdut VDD 0 INP INN OUTP OUTN CLK EN IREF VCM READY jalcmx

* supply, clock and enable with 0.2 ns edges through 100 Ohm
VDD VDD 0 {vdd}
VCLK CLKS 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
RCLK CLKS CLK 100
VEN ENS 0 PWL(0 0 1n 0 1.2n {vdd})
REN ENS EN 100

* references: 10 uA sunk with a 10 MOhm shunt, VCM through 100 Ohm
IREF VDD IREF 10u
RIREF VDD IREF 10meg
VCMS VCMS 0 0.6
RVCM VCMS VCM 100

* inputs: 25 cycles at zero, then full scale of alternating sign about vincm
.param vincm=0.6 vp={vincm+0.125} vn={vincm-0.125}
VINP INPS 0 PWL(0 {vincm} 2500n {vincm} 2501n {vp} 2600n {vp} 2601n {vn} 2700n {vn} 2701n {vp}
+ 2800n {vp} 2801n {vn} 2900n {vn} 2901n {vp})
VINN INNS 0 PWL(0 {vincm} 2500n {vincm} 2501n {vn} 2600n {vn} 2601n {vp} 2700n {vp} 2701n {vn}
+ 2800n {vn} 2801n {vp} 2900n {vp} 2901n {vn})
RINP INPS INP 100
RINN INNS INN 100

* ADC sampling load: 1 pF a side, tracking in P2 and reset to VCM in P1
VADC ADC 0 PULSE(0 {vdd} 51n 0.2n 0.2n 48.3n 100n)
VADCB ADCB 0 PULSE({vdd} 0 51n 0.2n 0.2n 48.3n 100n)
VRST RST 0 PULSE(0 {vdd} 1n 0.2n 0.2n 48.3n 100n)
VRSTB RSTB 0 PULSE({vdd} 0 1n 0.2n 0.2n 48.3n 100n)
XSNP OUTP ADC SAMPP 0 sg13_lv_nmos w=4u l=0.13u
XSPP OUTP ADCB SAMPP VDD sg13_lv_pmos w=8u l=0.13u
XSNN OUTN ADC SAMPN 0 sg13_lv_nmos w=4u l=0.13u
XSPN OUTN ADCB SAMPN VDD sg13_lv_pmos w=8u l=0.13u
XRNP SAMPP RST VCM 0 sg13_lv_nmos w=2u l=0.13u
XRPP SAMPP RSTB VCM VDD sg13_lv_pmos w=4u l=0.13u
XRNN SAMPN RST VCM 0 sg13_lv_nmos w=2u l=0.13u
XRPN SAMPN RSTB VCM VDD sg13_lv_pmos w=4u l=0.13u
XCSP SAMPP 0 cap_cmim w=25.8u l=25.8u
XCSN SAMPN 0 cap_cmim w=25.8u l=25.8u

* start near the steady state
.ic v(OUTP)=0.6 v(OUTN)=0.6 v(Xdut.VCTRL)=0.3 v(SAMPP)=0.6 v(SAMPN)=0.6
+ v(Xdut.GPP)=0.63 v(Xdut.GPN)=0.63

* A 1 TOhm shunt on every node lets the operating point converge at slow and cold with a
* 0.5 V input common mode, where the control logic's cells stopped it otherwise.
.option method=gear reltol=1e-4 klu rshunt=1e12
.control
set num_threads=1
save v(CLK) v(INP) v(INN) v(OUTP) v(OUTN) i(VDD) v(VDD) v(Xdut.TAIL)
tran 0.2n 3000n 0 1n

* report the input tail's headroom over the full-scale cycles
let tail_sd = v(VDD) - v(Xdut.TAIL)
meas tran tail_headroom_v min tail_sd from=2500n to=3000n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(CLK) v(INP) v(INN) v(OUTP) v(OUTN) i(VDD)
.endc
.end
