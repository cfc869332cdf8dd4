* settle bench body, clocked at a period of 2*half

* stage
.include $ROOT/spice/jalcmx_core.spice
.include $ROOT/spice/jalcmx.spice
Xdut VDD 0 INP INN OUTP OUTN CLK EN IREF VCM READY jalcmx

* supply and references
VDD VDD 0 {vdd}
VEN ENS 0 PWL(0 0 1n 0 1.2n {vdd})
REN ENS EN 100
IREF VDD IREF 10u
RIREF VDD IREF 10meg
VCMS VCMS 0 0.6
RVCM VCMS VCM 100

* clock: twenty normal cycles, then a stretched amplify phase for each step
* The common mode and the level shift lose about a third of their error each cycle, so the steps come
* only after twenty cycles, when both have settled as they have in normal operation.
.param t1={40*half} t2={t1+half} t3={t2+400n} t4={t3+half} t5={t4+400n}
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

* start near the negative full-scale output
.ic v(OUTP)=0.35 v(OUTN)=0.85 v(Xdut.VCTRL)=0.3 v(SAMPP)=0.6 v(SAMPN)=0.6
+ v(Xdut.GPP)=0.63 v(Xdut.GPN)=0.63

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLK) v(OUTP) v(OUTN)
tran 0.1n 2960n 0 0.5n
wrdata settle_reset.txt v(CLK) v(OUTP) v(OUTN)
alterparam track=1
reset
tran 0.1n 2960n 0 0.5n
wrdata settle_track.txt v(CLK) v(OUTP) v(OUTN)
.endc
