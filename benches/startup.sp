jalcmx start-up bench
.param start_high=0 rail={vdd*start_high}

* stage
.include $ROOT/build/ctrl/jalcmx_ctrl_cosim.spice
.include $ROOT/spice/jalcmx_core.spice
.include $ROOT/spice/jalcmx.spice
Xdut VDD 0 INP INN OUTP OUTN CLK EN IREF VCM READY G1 G0 jalcmx
* gain code (gain 2^gcode), 1 for the specification's stage
.param gcode=1
VG1 G1 0 {floor(gcode/2)*vdd}
VG0 G0 0 {(gcode-2*floor(gcode/2))*vdd}

* supply, clock, and enable raised just before a falling clock edge
VDD VDD 0 {vdd}
VCLK CLKS 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
RCLK CLKS CLK 100
VEN ENS 0 PWL(0 0 299.3n 0 299.5n {vdd})
REN ENS EN 100

* references and zero input
IREF VDD IREF 10u
RIREF VDD IREF 10meg
VCMS VCMS 0 0.6
RVCM VCMS VCM 100
VINP INPS 0 0.6
VINN INNS 0 0.6
RINP INPS INP 100
RINN INNS INN 100

* ADC sampling load, tracking in P2 and reset to VCM in P1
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

* start every floating capacitor node at the chosen rail
.ic v(OUTP)={rail} v(OUTN)={rail} v(Xdut.VCTRL)={rail}
+ v(Xdut.XP)={rail} v(Xdut.XN)={rail} v(Xdut.TP)={rail} v(Xdut.TN)={rail} v(Xdut.HP)={rail} v(Xdut.HN)={rail}
+ v(Xdut.B1P)={rail} v(Xdut.B2P)={rail} v(Xdut.B3P)={rail} v(Xdut.B4P)={rail} v(Xdut.B1N)={rail} v(Xdut.B2N)={rail} v(Xdut.B3N)={rail} v(Xdut.B4N)={rail}
+ v(Xdut.GPP)={rail} v(Xdut.GPN)={rail} v(Xdut.ZP)={rail} v(Xdut.ZN)={rail} v(Xdut.ZBP)={rail} v(Xdut.ZBN)={rail} v(Xdut.ZCP)={rail} v(Xdut.ZCN)={rail}
+ v(Xdut.YBP)={rail} v(Xdut.YBN)={rail} v(Xdut.YCP)={rail} v(Xdut.YCN)={rail}
+ v(Xdut.LAP)={rail} v(Xdut.HAP)={rail} v(Xdut.LBP)={rail} v(Xdut.HBP)={rail}
+ v(Xdut.LAN)={rail} v(Xdut.HAN)={rail} v(Xdut.LBN)={rail} v(Xdut.HBN)={rail}
+ v(Xdut.RAPC)={rail} v(Xdut.RAPO)={rail} v(Xdut.RANC)={rail} v(Xdut.RANO)={rail}
+ v(Xdut.RBPC)={rail} v(Xdut.RBPO)={rail} v(Xdut.RBNC)={rail} v(Xdut.RBNO)={rail}
+ v(SAMPP)={rail} v(SAMPN)={rail}

* start the pump from its power-down state, without which the operating point does not
* converge at ss and -40 C
.nodeset v(Xdut.VPP)={vdd} v(Xdut.Xpump.top_b)={vdd} v(Xdut.Xpump.top_a)={vdd}
+ v(Xdut.Xpump.bot_b)={vdd} v(Xdut.Xpump.bot_a)=0 v(Xdut.Xpump.tr_s)={vdd}
+ v(Xdut.Xpump.tr_m)={vdd} v(Xdut.Xpump.tr_mb)=0 v(Xdut.Xpump.tr_mf)={vdd} v(Xdut.Xpump.q_r)=0
+ v(Xdut.Xpump.q_r_b)={vdd} v(Xdut.Xpump.tf_s)={vdd} v(Xdut.Xpump.tf_m)={vdd}
+ v(Xdut.Xpump.tf_mb)=0 v(Xdut.Xpump.tf_mf)={vdd} v(Xdut.Xpump.q_f)=0 v(Xdut.Xpump.q_f_b)={vdd}
+ v(Xdut.Xpump.phase)=0 v(Xdut.Xpump.phase_n)={vdd} v(Xdut.Xpump.timer_a)=0
+ v(Xdut.Xpump.timer_b)=0 v(Xdut.Xpump.late_a)={vdd} v(Xdut.Xpump.late_b)={vdd}
+ v(Xdut.Xpump.en_a)={vdd} v(Xdut.Xpump.en_b)={vdd} v(Xdut.Xpump.gp_a)=0 v(Xdut.Xpump.gp_b)=0
+ v(Xdut.Xpump.gpd)=0 v(Xdut.Xpump.gpd_x)={vdd} v(Xdut.Xpump.FB)=0

* A step limit of 2 ns cuts the quiet parts of each phase (design notes). The charge tolerance is
* the default, because with 0.1 pC the run from the high rail stops 16 ns after EN rises at ss,
* 1.14 V and -40 C (timestep too small). The power-down operating point needs the 1 TOhm shunts
* of the function bench at ss, 1.26 V and -40 C.
.option method=gear reltol=1e-4 klu rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLK) v(EN) v(IREF) v(OUTP) v(OUTN) v(READY)
tran 0.2n 4310n 0 2n
wrdata startup.txt v(CLK) v(EN) v(IREF) v(OUTP) v(OUTN) v(READY)
.endc
.end
