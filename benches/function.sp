jalcmx function bench

* stage
.include $ROOT/build/ctrl/jalcmx_ctrl_cosim.spice
.include $ROOT/spice/jalcmx_core.spice
.include $ROOT/spice/jalcmx.spice
Xdut VDD 0 INP INN OUTP OUTN CLK EN IREF VCM READY G1 G0 jalcmx
* gain code (gain 2^gcode), 1 for the specification's stage
.param gcode=1
VG1 G1 0 {floor(gcode/2)*vdd}
VG0 G0 0 {(gcode-2*floor(gcode/2))*vdd}

* supply and clock with 0.2 ns edges through 100 Ohm
VDD VDD 0 {vdd}
VCLK CLKS 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
RCLK CLKS CLK 100

* EN is high from the start, so the operating point is that of the running stage. Start-up from
* power-down is the startup bench's.
VEN ENS 0 {vdd}
REN ENS EN 100

* references: 10 uA sunk with a 10 MOhm shunt, VCM through 100 Ohm
IREF VDD IREF 10u
RIREF VDD IREF 10meg
VCMS VCMS 0 0.6
RVCM VCMS VCM 100

* inputs: 21 cycles at zero, then full scale of alternating sign about vincm
.param vincm=0.6 vp={vincm+0.125} vn={vincm-0.125}
VINP INPS 0 PWL(0 {vincm} 2100n {vincm} 2101n {vp} 2200n {vp} 2201n {vn} 2300n {vn} 2301n {vp}
+ 2400n {vp} 2401n {vn} 2500n {vn} 2501n {vp})
VINN INNS 0 PWL(0 {vincm} 2100n {vincm} 2101n {vn} 2200n {vn} 2201n {vp} 2300n {vp} 2301n {vn}
+ 2400n {vn} 2401n {vp} 2500n {vp} 2501n {vn})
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

* start from the sample phase's steady state, read at 2049 ns of a run of this deck at each
* corner by scripts/read_state.py
* The common-mode loop removes only about a third of its error each cycle, so a start from
* power-down needed 25 cycles. A mismatch sample still starts up to about 40 mV away and takes
* most of the 21 cycles. The supply picks the corner's set, and the control section raises
* corner_cold at -40 C to tell slow and cold from slow.
.param corner_cold=0
.if (vdd > 1.23)
.ic v(OUTP)=0.6017 v(OUTN)=0.6017 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3145
+ v(Xdut.XP)=0.2282 v(Xdut.XN)=0.2282 v(Xdut.TP)=0.2284 v(Xdut.TN)=0.2284 v(Xdut.HP)=0.2282
+ v(Xdut.HN)=0.2282 v(Xdut.B1P)=0.6000 v(Xdut.B2P)=0.6000 v(Xdut.B3P)=0.6000 v(Xdut.B4P)=0.6000
+ v(Xdut.B1N)=0.6000 v(Xdut.B2N)=0.6000 v(Xdut.B3N)=0.6000 v(Xdut.B4N)=0.6000 v(Xdut.GPP)=0.7083
+ v(Xdut.GPN)=0.7083 v(Xdut.ZP)=0.5452 v(Xdut.ZN)=0.5452 v(Xdut.ZBP)=0.5452 v(Xdut.ZBN)=0.5452
+ v(Xdut.ZCP)=0.5452 v(Xdut.ZCN)=0.5452 v(Xdut.LAP)=0.5452 v(Xdut.HAP)=0.7083 v(Xdut.LBP)=0.5465
+ v(Xdut.HBP)=0.7099 v(Xdut.LAN)=0.5452 v(Xdut.HAN)=0.7083 v(Xdut.LBN)=0.5465 v(Xdut.HBN)=0.7099
+ v(Xdut.RAPC)=0.3145 v(Xdut.RAPO)=0.6017 v(Xdut.RANC)=0.3145 v(Xdut.RANO)=0.6017
+ v(Xdut.RBPC)=0.3128 v(Xdut.RBPO)=0.6000 v(Xdut.RBNC)=0.3128 v(Xdut.RBNO)=0.6000
+ v(Xdut.VPP)=1.4900
.elseif (vdd > 1.17)
.ic v(OUTP)=0.6021 v(OUTN)=0.6021 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3290
+ v(Xdut.XP)=0.2391 v(Xdut.XN)=0.2391 v(Xdut.TP)=0.2389 v(Xdut.TN)=0.2389 v(Xdut.HP)=0.2391
+ v(Xdut.HN)=0.2391 v(Xdut.B1P)=0.6000 v(Xdut.B2P)=0.6000 v(Xdut.B3P)=0.6000 v(Xdut.B4P)=0.6000
+ v(Xdut.B1N)=0.6000 v(Xdut.B2N)=0.6000 v(Xdut.B3N)=0.6000 v(Xdut.B4N)=0.6000 v(Xdut.GPP)=0.6221
+ v(Xdut.GPN)=0.6221 v(Xdut.ZP)=0.5744 v(Xdut.ZN)=0.5744 v(Xdut.ZBP)=0.5744 v(Xdut.ZBN)=0.5744
+ v(Xdut.ZCP)=0.5744 v(Xdut.ZCN)=0.5744 v(Xdut.LAP)=0.5744 v(Xdut.HAP)=0.6221 v(Xdut.LBP)=0.5762
+ v(Xdut.HBP)=0.6230 v(Xdut.LAN)=0.5744 v(Xdut.HAN)=0.6221 v(Xdut.LBN)=0.5762 v(Xdut.HBN)=0.6230
+ v(Xdut.RAPC)=0.3290 v(Xdut.RAPO)=0.6021 v(Xdut.RANC)=0.3290 v(Xdut.RANO)=0.6021
+ v(Xdut.RBPC)=0.3272 v(Xdut.RBPO)=0.6000 v(Xdut.RBNC)=0.3272 v(Xdut.RBNO)=0.6000 v(Xdut.VPP)=1.5028
.elseif (corner_cold == 1)
.ic v(OUTP)=0.6009 v(OUTN)=0.6009 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3454
+ v(Xdut.XP)=0.2516 v(Xdut.XN)=0.2516 v(Xdut.TP)=0.2517 v(Xdut.TN)=0.2517 v(Xdut.HP)=0.2516
+ v(Xdut.HN)=0.2516 v(Xdut.B1P)=0.6000 v(Xdut.B2P)=0.6000 v(Xdut.B3P)=0.6000 v(Xdut.B4P)=0.6000
+ v(Xdut.B1N)=0.6000 v(Xdut.B2N)=0.6000 v(Xdut.B3N)=0.6000 v(Xdut.B4N)=0.6000 v(Xdut.GPP)=0.5578
+ v(Xdut.GPN)=0.5578 v(Xdut.ZP)=0.6597 v(Xdut.ZN)=0.6597 v(Xdut.ZBP)=0.6597 v(Xdut.ZBN)=0.6597
+ v(Xdut.ZCP)=0.6597 v(Xdut.ZCN)=0.6597 v(Xdut.LAP)=0.6597 v(Xdut.HAP)=0.5578 v(Xdut.LBP)=0.6596
+ v(Xdut.HBP)=0.5573 v(Xdut.LAN)=0.6597 v(Xdut.HAN)=0.5578 v(Xdut.LBN)=0.6596 v(Xdut.HBN)=0.5573
+ v(Xdut.RAPC)=0.3454 v(Xdut.RAPO)=0.6009 v(Xdut.RANC)=0.3454 v(Xdut.RANO)=0.6009
+ v(Xdut.RBPC)=0.3446 v(Xdut.RBPO)=0.6000 v(Xdut.RBNC)=0.3446 v(Xdut.RBNO)=0.6000 v(Xdut.VPP)=1.5062
.else
.ic v(OUTP)=0.6031 v(OUTN)=0.6031 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3584
+ v(Xdut.XP)=0.2601 v(Xdut.XN)=0.2601 v(Xdut.TP)=0.2600 v(Xdut.TN)=0.2600 v(Xdut.HP)=0.2601
+ v(Xdut.HN)=0.2601 v(Xdut.B1P)=0.6000 v(Xdut.B2P)=0.6000 v(Xdut.B3P)=0.6000 v(Xdut.B4P)=0.6000
+ v(Xdut.B1N)=0.6000 v(Xdut.B2N)=0.6000 v(Xdut.B3N)=0.6000 v(Xdut.B4N)=0.6000 v(Xdut.GPP)=0.6169
+ v(Xdut.GPN)=0.6169 v(Xdut.ZP)=0.6002 v(Xdut.ZN)=0.6002 v(Xdut.ZBP)=0.6002 v(Xdut.ZBN)=0.6002
+ v(Xdut.ZCP)=0.6002 v(Xdut.ZCN)=0.6002 v(Xdut.LAP)=0.6002 v(Xdut.HAP)=0.6169 v(Xdut.LBP)=0.6011
+ v(Xdut.HBP)=0.6171 v(Xdut.LAN)=0.6002 v(Xdut.HAN)=0.6169 v(Xdut.LBN)=0.6011 v(Xdut.HBN)=0.6171
+ v(Xdut.RAPC)=0.3584 v(Xdut.RAPO)=0.6031 v(Xdut.RANC)=0.3584 v(Xdut.RANO)=0.6031
+ v(Xdut.RBPC)=0.3558 v(Xdut.RBPO)=0.6000 v(Xdut.RBNC)=0.3558 v(Xdut.RBNO)=0.6000 v(Xdut.VPP)=1.5076
.endif

* A 1 TOhm shunt on every node lets the operating point converge at slow and cold with a
* 0.5 V input common mode, where the control logic's cells stopped it otherwise.
* A step limit of 2 ns cuts the quiet parts of each phase (design notes).
* default charge tolerance, gmin 1e-10 S and vntol 10 uV: at 0.1 pC Newton stalled on the pump's
* precharge edge
.option method=gear reltol=1e-4 klu rshunt=1e12 gmin=1e-10 vntol=1e-5
.control
set num_threads=1

* take slow and cold's starting state
if $temp < 0
  alterparam corner_cold=1
  reset
end

save v(CLK) v(INP) v(INN) v(OUTP) v(OUTN) i(VDD) v(VDD) v(Xdut.TAIL)
tran 0.2n 2600n 0 2n

* report the input tail's headroom over the full-scale cycles
let tail_sd = v(VDD) - v(Xdut.TAIL)
meas tran tail_headroom_v min tail_sd from=2100n to=2600n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(CLK) v(INP) v(INN) v(OUTP) v(OUTN) i(VDD)
.endc
.end
