* settle bench body, clocked at a period of 2*half

* stage
.include $ROOT/spice/jalcmx_core.spice
.include $ROOT/spice/jalcmx.spice
Xdut VDD 0 INP INN OUTP OUTN CLK EN IREF VCM READY jalcmx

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

* start with EN high, from the state of the sample phase after twenty cycles at negative full scale
* from power-down, as a longer run at each corner left it. The common mode and the level shift lose
* only about a third of their error each cycle, and the supply picks the corner's set.
.if (vdd < 1.17)
.ic v(OUTP)=0.3535 v(OUTN)=0.8520 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3518
+ v(Xdut.XP)=0.2542 v(Xdut.XN)=0.2539 v(Xdut.TP)=0.2557 v(Xdut.TN)=0.2557 v(Xdut.HP)=0.2542
+ v(Xdut.HN)=0.2539 v(Xdut.BSP)=0.4750 v(Xdut.BSN)=0.7250 v(Xdut.BFP)=0.4750 v(Xdut.BFN)=0.7250
+ v(Xdut.GPP)=0.5681 v(Xdut.GPN)=0.5488 v(Xdut.ZP)=0.6114 v(Xdut.ZN)=0.5812 v(Xdut.LAP)=0.6110
+ v(Xdut.HAP)=0.5682 v(Xdut.LBP)=0.5987 v(Xdut.HBP)=0.5590 v(Xdut.LAN)=0.5815 v(Xdut.HAN)=0.5487
+ v(Xdut.LBN)=0.5977 v(Xdut.HBN)=0.5593 v(Xdut.RAPC)=0.3518 v(Xdut.RAPO)=0.3535
+ v(Xdut.RANC)=0.3518 v(Xdut.RANO)=0.8520 v(Xdut.RBPC)=0.3497 v(Xdut.RBPO)=0.6000
+ v(Xdut.RBNC)=0.3497 v(Xdut.RBNO)=0.6000
.elseif (vdd > 1.23)
.ic v(OUTP)=0.3530 v(OUTN)=0.8507 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3153
+ v(Xdut.XP)=0.2251 v(Xdut.XN)=0.2249 v(Xdut.TP)=0.2287 v(Xdut.TN)=0.2287 v(Xdut.HP)=0.2251
+ v(Xdut.HN)=0.2249 v(Xdut.BSP)=0.4750 v(Xdut.BSN)=0.7250 v(Xdut.BFP)=0.4750 v(Xdut.BFN)=0.7250
+ v(Xdut.GPP)=0.7165 v(Xdut.GPN)=0.7018 v(Xdut.ZP)=0.5564 v(Xdut.ZN)=0.5334 v(Xdut.LAP)=0.5564
+ v(Xdut.HAP)=0.7165 v(Xdut.LBP)=0.5465 v(Xdut.HBP)=0.7099 v(Xdut.LAN)=0.5334 v(Xdut.HAN)=0.7018
+ v(Xdut.LBN)=0.5465 v(Xdut.HBN)=0.7099 v(Xdut.RAPC)=0.3153 v(Xdut.RAPO)=0.3530
+ v(Xdut.RANC)=0.3153 v(Xdut.RANO)=0.8507 v(Xdut.RBPC)=0.3131 v(Xdut.RBPO)=0.6000
+ v(Xdut.RBNC)=0.3131 v(Xdut.RBNO)=0.6000
.else
.ic v(OUTP)=0.3531 v(OUTN)=0.8514 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3300
+ v(Xdut.XP)=0.2371 v(Xdut.XN)=0.2369 v(Xdut.TP)=0.2396 v(Xdut.TN)=0.2396 v(Xdut.HP)=0.2371
+ v(Xdut.HN)=0.2369 v(Xdut.BSP)=0.4750 v(Xdut.BSN)=0.7250 v(Xdut.BFP)=0.4750 v(Xdut.BFN)=0.7250
+ v(Xdut.GPP)=0.6305 v(Xdut.GPN)=0.6139 v(Xdut.ZP)=0.5873 v(Xdut.ZN)=0.5622 v(Xdut.LAP)=0.5873
+ v(Xdut.HAP)=0.6305 v(Xdut.LBP)=0.5762 v(Xdut.HBP)=0.6230 v(Xdut.LAN)=0.5622 v(Xdut.HAN)=0.6139
+ v(Xdut.LBN)=0.5762 v(Xdut.HBN)=0.6230 v(Xdut.RAPC)=0.3300 v(Xdut.RAPO)=0.3531
+ v(Xdut.RANC)=0.3300 v(Xdut.RANO)=0.8514 v(Xdut.RBPC)=0.3279 v(Xdut.RBPO)=0.6000
+ v(Xdut.RBNC)=0.3279 v(Xdut.RBNO)=0.6000
.endif

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLK) v(OUTP) v(OUTN)
tran 0.1n $stop_time 0 0.5n
wrdata settle_reset.txt v(CLK) v(OUTP) v(OUTN)
alterparam track=1
reset
tran 0.1n $stop_time 0 0.5n
wrdata settle_track.txt v(CLK) v(OUTP) v(OUTN)
.endc
