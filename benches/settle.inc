* settle bench body, clocked at a period of 2*half

* stage
.include $ROOT/build/ctrl/jalcmx_ctrl_cosim.spice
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

* clock: six normal cycles, then a stretched amplify phase for each step of the reset load, then
* four normal cycles with the load tracking and a stretched amplify phase for each of its steps
* One transient carries both loads, because the control logic's Icarus model runs only once in
* an ngspice process.
.param t1={12*half} t2={t1+half} t3={t2+400n} t4={t3+half} t5={t4+400n}
.param s1={t5+8*half} s2={s1+half} s3={s2+400n} s4={s3+half} s5={s4+400n}
VNORM NORM 0 PULSE(0 {vdd} {half} 0.2n 0.2n {half-0.2n} {2*half})
VLONG LONG 0 PWL(0 0 {t2} 0 {t2+0.2n} {vdd} {t3} {vdd} {t3+0.2n} 0 {t4} 0 {t4+0.2n} {vdd} {t5} {vdd} {t5+0.2n} 0
+ {s2} 0 {s2+0.2n} {vdd} {s3} {vdd} {s3+0.2n} 0 {s4} 0 {s4+0.2n} {vdd} {s5} {vdd} {s5+0.2n} 0)
VPICK PICK 0 PWL(0 0 {t1+5n} 0 {t1+5.2n} 1 {t5+5n} 1 {t5+5.2n} 0 {s1+5n} 0 {s1+5.2n} 1)
BCLK CLKS 0 V={(1-v(PICK))*v(NORM)+v(PICK)*v(LONG)}
RCLK CLKS CLK 100

* inputs: negative full scale, a rising step at t1 and s1, a falling step at t3 and s3
VINP INPS 0 PWL(0 0.475 {t1} 0.475 {t1+1n} 0.725 {t3} 0.725 {t3+1n} 0.475
+ {s1} 0.475 {s1+1n} 0.725 {s3} 0.725 {s3+1n} 0.475)
VINN INNS 0 PWL(0 0.725 {t1} 0.725 {t1+1n} 0.475 {t3} 0.475 {t3+1n} 0.725
+ {s1} 0.725 {s1+1n} 0.475 {s3} 0.475 {s3+1n} 0.725)
RINP INPS INP 100
RINN INNS INN 100

* ADC sampling load, reset to VCM in each sample phase up to t5, then tracking throughout
VANORM ANORM 0 PULSE(0 {vdd} {half+1n} 0.2n 0.2n {half-1.9n} {2*half})
VALONG ALONG 0 PWL(0 0 {t2+1n} 0 {t2+1.2n} {vdd} {t3-0.5n} {vdd} {t3-0.3n} 0 {t4+1n} 0 {t4+1.2n} {vdd})
VRNORM RNORM 0 PULSE(0 {vdd} 1n 0.2n 0.2n {half-1.9n} {2*half})
VRLONG RLONG 0 PWL(0 0 {t1+1n} 0 {t1+1.2n} {vdd} {t2-0.5n} {vdd} {t2-0.3n} 0 {t3+1n} 0 {t3+1.2n} {vdd}
+ {t4-0.5n} {vdd} {t4-0.3n} 0)
VTRACK TRACK 0 PWL(0 0 {t5+1n} 0 {t5+1.2n} 1)
BADC ADC 0 V={v(TRACK)*vdd+(1-v(TRACK))*((1-v(PICK))*v(ANORM)+v(PICK)*v(ALONG))}
BRST RST 0 V={(1-v(TRACK))*((1-v(PICK))*v(RNORM)+v(PICK)*v(RLONG))}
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

* start with EN high, from the state of the sample phase at negative full scale, read at 1949 ns
* of a 20-cycle run of this deck at each corner by scripts/read_state.py
* The supply picks the corner's set. At 1.14 V the control section raises corner_cold below 0 C
* and corner_mid from 0 to 75 C, whose set is read at ss, 1.14 V and 27 C.
.param corner_cold=0 corner_mid=0
.if (vdd > 1.23)
.ic v(OUTP)=0.3527 v(OUTN)=0.8524 v(Xdut.VCTRL)=0.3069 v(Xdut.XP)=0.2234 v(Xdut.XN)=0.2233
+ v(Xdut.TP)=0.2229 v(Xdut.TN)=0.2229 v(Xdut.HP)=0.2234 v(Xdut.HN)=0.2233 v(Xdut.B1P)=0.4750
+ v(Xdut.B2P)=0.4750 v(Xdut.B3P)=0.4750 v(Xdut.B4P)=0.4750 v(Xdut.B1N)=0.7250 v(Xdut.B2N)=0.7250
+ v(Xdut.B3N)=0.7250 v(Xdut.B4N)=0.7250 v(Xdut.GPP)=0.6585 v(Xdut.GPN)=0.6420 v(Xdut.ZP)=0.5528
+ v(Xdut.ZN)=0.5303 v(Xdut.ZBP)=0.5528 v(Xdut.ZBN)=0.5303 v(Xdut.ZCP)=0.5528 v(Xdut.ZCN)=0.5303
+ v(Xdut.LAP)=0.5528 v(Xdut.HAP)=0.6585 v(Xdut.LBP)=0.5441 v(Xdut.HBP)=0.6516 v(Xdut.LAN)=0.5303
+ v(Xdut.HAN)=0.6420 v(Xdut.LBN)=0.5441 v(Xdut.HBN)=0.6516 v(Xdut.RAPC)=0.3069 v(Xdut.RAPO)=0.3527
+ v(Xdut.RANC)=0.3069 v(Xdut.RANO)=0.8524 v(Xdut.RBPC)=0.3054 v(Xdut.RBPO)=0.6000
+ v(Xdut.RBNC)=0.3054 v(Xdut.RBNO)=0.6000 v(Xdut.VPP)=1.4856
.elseif (vdd > 1.17)
.ic v(OUTP)=0.3531 v(OUTN)=0.8528 v(Xdut.VCTRL)=0.3290 v(Xdut.XP)=0.2393 v(Xdut.XN)=0.2392
+ v(Xdut.TP)=0.2389 v(Xdut.TN)=0.2389 v(Xdut.HP)=0.2393 v(Xdut.HN)=0.2392 v(Xdut.B1P)=0.4750
+ v(Xdut.B2P)=0.4750 v(Xdut.B3P)=0.4750 v(Xdut.B4P)=0.4750 v(Xdut.B1N)=0.7250 v(Xdut.B2N)=0.7250
+ v(Xdut.B3N)=0.7250 v(Xdut.B4N)=0.7250 v(Xdut.GPP)=0.6311 v(Xdut.GPN)=0.6133 v(Xdut.ZP)=0.5867
+ v(Xdut.ZN)=0.5626 v(Xdut.ZBP)=0.5867 v(Xdut.ZBN)=0.5626 v(Xdut.ZCP)=0.5867 v(Xdut.ZCN)=0.5626
+ v(Xdut.LAP)=0.5867 v(Xdut.HAP)=0.6311 v(Xdut.LBP)=0.5762 v(Xdut.HBP)=0.6230 v(Xdut.LAN)=0.5626
+ v(Xdut.HAN)=0.6133 v(Xdut.LBN)=0.5762 v(Xdut.HBN)=0.6230 v(Xdut.RAPC)=0.3290 v(Xdut.RAPO)=0.3531
+ v(Xdut.RANC)=0.3290 v(Xdut.RANO)=0.8528 v(Xdut.RBPC)=0.3272 v(Xdut.RBPO)=0.6000
+ v(Xdut.RBNC)=0.3272 v(Xdut.RBNO)=0.6000 v(Xdut.VPP)=1.4946
.elseif (corner_cold == 1)
.ic v(OUTP)=0.3518 v(OUTN)=0.8515 v(Xdut.VCTRL)=0.3454 v(Xdut.XP)=0.2519 v(Xdut.XN)=0.2518
+ v(Xdut.TP)=0.2517 v(Xdut.TN)=0.2517 v(Xdut.HP)=0.2519 v(Xdut.HN)=0.2518 v(Xdut.B1P)=0.4750
+ v(Xdut.B2P)=0.4750 v(Xdut.B3P)=0.4750 v(Xdut.B4P)=0.4750 v(Xdut.B1N)=0.7250 v(Xdut.B2N)=0.7250
+ v(Xdut.B3N)=0.7250 v(Xdut.B4N)=0.7250 v(Xdut.GPP)=0.5662 v(Xdut.GPN)=0.5495 v(Xdut.ZP)=0.6709
+ v(Xdut.ZN)=0.6487 v(Xdut.ZBP)=0.6709 v(Xdut.ZBN)=0.6487 v(Xdut.ZCP)=0.6709 v(Xdut.ZCN)=0.6487
+ v(Xdut.LAP)=0.6709 v(Xdut.HAP)=0.5662 v(Xdut.LBP)=0.6596 v(Xdut.HBP)=0.5573 v(Xdut.LAN)=0.6487
+ v(Xdut.HAN)=0.5495 v(Xdut.LBN)=0.6596 v(Xdut.HBN)=0.5573 v(Xdut.RAPC)=0.3454 v(Xdut.RAPO)=0.3518
+ v(Xdut.RANC)=0.3454 v(Xdut.RANO)=0.8515 v(Xdut.RBPC)=0.3447 v(Xdut.RBPO)=0.6000
+ v(Xdut.RBNC)=0.3447 v(Xdut.RBNO)=0.6000 v(Xdut.VPP)=1.4985
.elseif (corner_mid == 1)
.ic v(OUTP)=0.3526 v(OUTN)=0.8523 v(Xdut.VCTRL)=0.3486 v(Xdut.XP)=0.2538 v(Xdut.XN)=0.2536
+ v(Xdut.TP)=0.2536 v(Xdut.TN)=0.2536 v(Xdut.HP)=0.2538 v(Xdut.HN)=0.2536 v(Xdut.B1P)=0.4750
+ v(Xdut.B2P)=0.4750 v(Xdut.B3P)=0.4750 v(Xdut.B4P)=0.4750 v(Xdut.B1N)=0.7250 v(Xdut.B2N)=0.7250
+ v(Xdut.B3N)=0.7250 v(Xdut.B4N)=0.7250 v(Xdut.GPP)=0.5832 v(Xdut.GPN)=0.5656 v(Xdut.ZP)=0.6472
+ v(Xdut.ZN)=0.6233 v(Xdut.ZBP)=0.6472 v(Xdut.ZBN)=0.6233 v(Xdut.ZCP)=0.6472 v(Xdut.ZCN)=0.6233
+ v(Xdut.LAP)=0.6472 v(Xdut.HAP)=0.5832 v(Xdut.LBP)=0.6354 v(Xdut.HBP)=0.5741 v(Xdut.LAN)=0.6233
+ v(Xdut.HAN)=0.5656 v(Xdut.LBN)=0.6354 v(Xdut.HBN)=0.5741 v(Xdut.RAPC)=0.3486 v(Xdut.RAPO)=0.3526
+ v(Xdut.RANC)=0.3486 v(Xdut.RANO)=0.8523 v(Xdut.RBPC)=0.3471 v(Xdut.RBPO)=0.6000
+ v(Xdut.RBNC)=0.3471 v(Xdut.RBNO)=0.6000 v(Xdut.VPP)=1.5047
.else
.ic v(OUTP)=0.3541 v(OUTN)=0.8536 v(Xdut.VCTRL)=0.3585 v(Xdut.XP)=0.2604 v(Xdut.XN)=0.2602
+ v(Xdut.TP)=0.2600 v(Xdut.TN)=0.2600 v(Xdut.HP)=0.2604 v(Xdut.HN)=0.2602 v(Xdut.B1P)=0.4750
+ v(Xdut.B2P)=0.4750 v(Xdut.B3P)=0.4750 v(Xdut.B4P)=0.4750 v(Xdut.B1N)=0.7250 v(Xdut.B2N)=0.7250
+ v(Xdut.B3N)=0.7250 v(Xdut.B4N)=0.7250 v(Xdut.GPP)=0.6269 v(Xdut.GPN)=0.6073 v(Xdut.ZP)=0.6143
+ v(Xdut.ZN)=0.5868 v(Xdut.ZBP)=0.6143 v(Xdut.ZBN)=0.5868 v(Xdut.ZCP)=0.6143 v(Xdut.ZCN)=0.5868
+ v(Xdut.LAP)=0.6143 v(Xdut.HAP)=0.6269 v(Xdut.LBP)=0.6011 v(Xdut.HBP)=0.6171 v(Xdut.LAN)=0.5868
+ v(Xdut.HAN)=0.6073 v(Xdut.LBN)=0.6011 v(Xdut.HBN)=0.6171 v(Xdut.RAPC)=0.3585 v(Xdut.RAPO)=0.3541
+ v(Xdut.RANC)=0.3585 v(Xdut.RANO)=0.8536 v(Xdut.RBPC)=0.3558 v(Xdut.RBPO)=0.6000
+ v(Xdut.RBNC)=0.3558 v(Xdut.RBNO)=0.6000 v(Xdut.VPP)=1.4979
.endif

* start the ADC load at VCM, where its reset leaves it
.ic v(SAMPP)=0.6 v(SAMPN)=0.6

* default charge tolerance, gmin 1e-10 S and vntol 10 uV: at 0.1 pC Newton stalled on the pump's
* precharge edge
.option method=gear reltol=1e-4 klu gmin=1e-10 vntol=1e-5
.control
set num_threads=1

* take the starting state of the low supply's temperature
if $temp < 0
  alterparam corner_cold=1
  reset
else
  if $temp < 75
    alterparam corner_mid=1
    reset
  end
end

set wr_singlescale
set wr_vecnames
save v(CLK) v(OUTP) v(OUTN)
tran 0.1n $stop_time 0 0.5n
wrdata settle.txt v(CLK) v(OUTP) v(OUTN)
.endc
