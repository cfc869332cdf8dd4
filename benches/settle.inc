* settle bench body, clocked at a period of 2*half

* stage
.include $ROOT/spice/jalcmx_core.spice
.include $ROOT/spice/jalcmx.spice
Xdut VDD 0 INP INN OUTP OUTN CLK EN IREF VCM READY G1 G0 jalcmx
* gain code (gain 2^gcode), 1 for the specification's stage
.param gcode=1
VG1 G1 0 {floor(gcode/2)*vdd}
VG0 G0 0 {(gcode-2*floor(gcode/2))*vdd}

* supply and references
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 100
IREF VDD IREF 10u
RIREF VDD IREF 10meg
VCMS VCMS 0 0.6
RVCM VCMS VCM 100

* clock: six normal cycles, then a stretched amplify phase for each step
.param t1={12*half} t2={t1+half} t3={t2+400n} t4={t3+half} t5={t4+400n}
VNORM NORM 0 PULSE(0 {vdd} {half} 0.2n 0.2n {half-0.2n} {2*half})
VLONG LONG 0 PWL(0 0 {t2} 0 {t2+0.2n} {vdd} {t3} {vdd} {t3+0.2n} 0 {t4} 0 {t4+0.2n} {vdd} {t5} {vdd} {t5+0.2n} 0)
VPICK PICK 0 PWL(0 0 {t1+5n} 0 {t1+5.2n} 1)
BCLK CLKS 0 V={(1-v(PICK))*v(NORM)+v(PICK)*v(LONG)}
RCLK CLKS CLK 100

* inputs: negative full scale, a rising step at t1, a falling step at t3
VINP INPS 0 PWL(0 0.475 {t1} 0.475 {t1+1n} 0.725 {t3} 0.725 {t3+1n} 0.475)
VINN INNS 0 PWL(0 0.725 {t1} 0.725 {t1+1n} 0.475 {t3} 0.475 {t3+1n} 0.725)
RINP INPS INP 100
RINN INNS INN 100

* ADC sampling load, reset to VCM in each sample phase or tracking throughout (track = 1)
.param track=0
VANORM ANORM 0 PULSE(0 {vdd} {half+1n} 0.2n 0.2n {half-1.9n} {2*half})
VALONG ALONG 0 PWL(0 0 {t2+1n} 0 {t2+1.2n} {vdd} {t3-0.5n} {vdd} {t3-0.3n} 0 {t4+1n} 0 {t4+1.2n} {vdd})
VRNORM RNORM 0 PULSE(0 {vdd} 1n 0.2n 0.2n {half-1.9n} {2*half})
VRLONG RLONG 0 PWL(0 0 {t1+1n} 0 {t1+1.2n} {vdd} {t2-0.5n} {vdd} {t2-0.3n} 0 {t3+1n} 0 {t3+1.2n} {vdd}
+ {t4-0.5n} {vdd} {t4-0.3n} 0)
BADC ADC 0 V={track*vdd+(1-track)*((1-v(PICK))*v(ANORM)+v(PICK)*v(ALONG))}
BRST RST 0 V={(1-track)*((1-v(PICK))*v(RNORM)+v(PICK)*v(RLONG))}
EADCB ADCB 0 VDD ADC 1
ERSTB RSTB 0 VDD RST 1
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

* start with EN high, from the state of the sample phase after twenty cycles at negative full scale,
* read at 1949 ns of a 20-cycle run of this deck at each corner on the gain-bank core. The common
* mode and the level shift lose only about a third of their error each cycle, and the supply picks
* the corner's set.
.if (vdd < 1.17)
.ic v(OUTP)=0.3538 v(OUTN)=0.8533 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3521
+ v(Xdut.XP)=0.2557 v(Xdut.XN)=0.2554 v(Xdut.TP)=0.2555 v(Xdut.TN)=0.2555 v(Xdut.HP)=0.2557
+ v(Xdut.HN)=0.2554 v(Xdut.B1P)=0.4750 v(Xdut.B2P)=0.4750 v(Xdut.B3P)=0.4750 v(Xdut.B4P)=0.4750
+ v(Xdut.B1N)=0.7250 v(Xdut.B2N)=0.7250 v(Xdut.B3N)=0.7250 v(Xdut.B4N)=0.7250 v(Xdut.GPP)=0.5669
+ v(Xdut.GPN)=0.5479 v(Xdut.ZP)=0.6127 v(Xdut.ZN)=0.5820 v(Xdut.ZBP)=0.6127 v(Xdut.ZBN)=0.5820
+ v(Xdut.ZCP)=0.6127 v(Xdut.ZCN)=0.5820 v(Xdut.LAP)=0.6121 v(Xdut.HAP)=0.5671 v(Xdut.LBP)=0.5988
+ v(Xdut.HBP)=0.5589 v(Xdut.LAN)=0.5823 v(Xdut.HAN)=0.5477 v(Xdut.LBN)=0.5978 v(Xdut.HBN)=0.5593
+ v(Xdut.RAPC)=0.3521 v(Xdut.RAPO)=0.3538 v(Xdut.RANC)=0.3521 v(Xdut.RANO)=0.8533 v(Xdut.RBPC)=0.3496
+ v(Xdut.RBPO)=0.6000 v(Xdut.RBNC)=0.3496 v(Xdut.RBNO)=0.6000
.elseif (vdd > 1.23)
.ic v(OUTP)=0.3526 v(OUTN)=0.8524 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3145
+ v(Xdut.XP)=0.2284 v(Xdut.XN)=0.2283 v(Xdut.TP)=0.2284 v(Xdut.TN)=0.2284 v(Xdut.HP)=0.2284
+ v(Xdut.HN)=0.2283 v(Xdut.B1P)=0.4750 v(Xdut.B2P)=0.4750 v(Xdut.B3P)=0.4750 v(Xdut.B4P)=0.4750
+ v(Xdut.B1N)=0.7250 v(Xdut.B2N)=0.7250 v(Xdut.B3N)=0.7250 v(Xdut.B4N)=0.7250 v(Xdut.GPP)=0.7159
+ v(Xdut.GPN)=0.7012 v(Xdut.ZP)=0.5571 v(Xdut.ZN)=0.5339 v(Xdut.ZBP)=0.5571 v(Xdut.ZBN)=0.5339
+ v(Xdut.ZCP)=0.5571 v(Xdut.ZCN)=0.5339 v(Xdut.LAP)=0.5571 v(Xdut.HAP)=0.7159 v(Xdut.LBP)=0.5465
+ v(Xdut.HBP)=0.7099 v(Xdut.LAN)=0.5339 v(Xdut.HAN)=0.7012 v(Xdut.LBN)=0.5465 v(Xdut.HBN)=0.7099
+ v(Xdut.RAPC)=0.3145 v(Xdut.RAPO)=0.3526 v(Xdut.RANC)=0.3145 v(Xdut.RANO)=0.8524 v(Xdut.RBPC)=0.3128
+ v(Xdut.RBPO)=0.6000 v(Xdut.RBNC)=0.3128 v(Xdut.RBNO)=0.6000
.else
.ic v(OUTP)=0.3529 v(OUTN)=0.8526 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3295
+ v(Xdut.XP)=0.2394 v(Xdut.XN)=0.2392 v(Xdut.TP)=0.2394 v(Xdut.TN)=0.2394 v(Xdut.HP)=0.2394
+ v(Xdut.HN)=0.2392 v(Xdut.B1P)=0.4750 v(Xdut.B2P)=0.4750 v(Xdut.B3P)=0.4750 v(Xdut.B4P)=0.4750
+ v(Xdut.B1N)=0.7250 v(Xdut.B2N)=0.7250 v(Xdut.B3N)=0.7250 v(Xdut.B4N)=0.7250 v(Xdut.GPP)=0.6300
+ v(Xdut.GPN)=0.6134 v(Xdut.ZP)=0.5879 v(Xdut.ZN)=0.5626 v(Xdut.ZBP)=0.5879 v(Xdut.ZBN)=0.5626
+ v(Xdut.ZCP)=0.5879 v(Xdut.ZCN)=0.5626 v(Xdut.LAP)=0.5879 v(Xdut.HAP)=0.6300 v(Xdut.LBP)=0.5762
+ v(Xdut.HBP)=0.6230 v(Xdut.LAN)=0.5626 v(Xdut.HAN)=0.6134 v(Xdut.LBN)=0.5762 v(Xdut.HBN)=0.6230
+ v(Xdut.RAPC)=0.3295 v(Xdut.RAPO)=0.3529 v(Xdut.RANC)=0.3295 v(Xdut.RANO)=0.8526 v(Xdut.RBPC)=0.3277
+ v(Xdut.RBPO)=0.6000 v(Xdut.RBNC)=0.3277 v(Xdut.RBNO)=0.6000
.endif

* A charge tolerance of 0.1 pC halves the time points at the logic's edges and moves no figure
* by more than a few thousandths of a percent (design notes).
.option method=gear reltol=1e-4 chgtol=1e-13 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLK) v(OUTP) v(OUTN)
tran 0.1n $stop_time 0 0.5n
wrdata settle_reset.txt v(CLK) v(OUTP) v(OUTN)

* repeat with the load tracking, unless the deck asks for the reset load alone
if $?reset_only
  echo "settle: reset load only"
else
  alterparam track=1
  reset
  tran 0.1n $stop_time 0 0.5n
  wrdata settle_track.txt v(CLK) v(OUTP) v(OUTN)
end
.endc
