* held-phase bench body
.include $ROOT/spice/jalcmx_core.spice
* The blocks are wired here as in the stage top, with the loop probes between each amplifier
* output and its loads.

.param hold=1
Xclk CLK RUN P1 P1B P1E P1EB P2 P2B P2E P2EB VDD 0 jalcmx_clkgen
Xpump CLK PD PDB VCM VPP VDD 0 jalcmx_pump
Xgdrv P1 P1B P2 P2B PDB GS1 GSH GF1 GR1 GF3 GR3 GF4 GR4 S1H S1B F1 F1B F3 F3B F4 F4B
+ R1 R1B R2 R2B R3 R3B R4 R4B MGB MGC P1H P2H S4H VPP VDD 0 jalcmx_gdrv
Xbias IREF EN VBN VBP VBNC VBPC VBNS VBPS VCMI VBCM PD PDB VDD 0 jalcmx_bias
Xsampler INP INN OUTP OUTN XP XN B1P B2P B3P B4P B1N B2N B3N B4N TP TN HP HN VCMI P1 P1B P1E P2 P2E
+ S1H S1B S4H F1 F1B F3 F3B F4 F4B R1 R1B R2 R2B R3 R3B R4 R4B VDD 0 jalcmx_sampler
Xcore XP XN AMPP AMPN OUTP OUTN B1P B2P B3P B4P B1N B2N B3N B4N TP TN HP HN VCTRL VCM VBCM
+ VBP VBPC VBN VBNC VBNS VBPS P1 P1B P2 P2B P1H P2H PD PDB MGB MGC AP AN GPP GPN VDD 0
+ TAIL ZP ZN ZBP ZBN ZCP ZCN HAP LAP HBP LBP HAN LAN HBN LBN RAPC RAPO RANC RANO RBPC RBPO RBNC RBNO
+ YP YN YBP YBN YCP YCN
+ jalcmx_core

* gain selects, static levels as the control logic decodes the code (gain 2^gcode)
.param gcode=1
VGSH GSH 0 {gcode == 0 ? vdd : 0}
VGS1 GS1 0 {gcode == 0 ? 0 : vdd}
VGF1 GF1 0 {gcode == 3 ? vdd : 0}
VGR1 GR1 0 {gcode == 3 ? 0 : vdd}
VGF3 GF3 0 {gcode == 2 ? vdd : 0}
VGR3 GR3 0 {gcode == 2 ? 0 : vdd}
VGF4 GF4 0 {gcode < 2 ? vdd : 0}
VGR4 GR4 0 {gcode < 2 ? 0 : vdd}

* loop probes
VPRP AMPP OUTP DC 0 AC 0
VPRN AMPN OUTN DC 0 AC 0
IPRP 0 OUTP DC 0 AC 0
IPRN 0 OUTN DC 0 AC 0

* supply, enable and RUN, which the control logic would raise
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 100
VRUN RUNS 0 {vdd}
RRUN RUNS RUN 100

* clock, picked from the free-running pulse to the held level after the deck's cycles
* An operating point takes each waveform at time zero, so the control block sets SELECT to
* 1 before .op to keep the held level there.
VNORM NORM 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
VPICK PICKT 0 PWL(0 0 {cycles*100n+5n} 0 {cycles*100n+5.2n} 1)
VSELECT SELECT 0 0
BPICK PICK 0 V={max(v(PICKT),v(SELECT))}
BCLK CLKS 0 V={(1-v(PICK))*v(NORM)+v(PICK)*hold*vdd}
RCLK CLKS CLK 100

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
VANORM ANORM 0 PULSE(0 {vdd} 51n 0.2n 0.2n 48.1n 100n)
VRNORM RNORM 0 PULSE(0 {vdd} 1n 0.2n 0.2n 48.1n 100n)
BADC ADC 0 V={(1-v(PICK))*v(ANORM)+v(PICK)*hold*vdd}
BRST RST 0 V={(1-v(PICK))*v(RNORM)+v(PICK)*(1-hold)*vdd}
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

* input-free source for .noise, which needs one with an AC value
VNREF NREF 0 DC 0 AC 1
RNREF NREF 0 1k noisy=0

* ties for the floating nodes, open (1 TOhm) in the transient and 1 GOhm for .op, .ac and .noise
* Each tie sits across the capacitor that holds its node, so the loops stay closed at DC
* and the operating point does not hang on the amplifier's open-loop gain.
RTXP XP TXP 1e12 noisy=0
VTXP TXP OUTP -0.38
RTXN XN TXN 1e12 noisy=0
VTXN TXN OUTN -0.38
RTVP VCTRL TVP 1e12 noisy=0
VTVP TVP OUTP -0.3
RTVN VCTRL TVN 1e12 noisy=0
VTVN TVN OUTN -0.3
RTGP GPP TGP 1e12 noisy=0
VTGP TGP AP 0.06
RTGN GPN TGN 1e12 noisy=0
VTGN TGN AN 0.06
RTHP HP THP 1e12 noisy=0
VTHP THP 0 0.22
RTHN HN THN 1e12 noisy=0
VTHN THN 0 0.22
* bottom plates of the four groups
RTB1P B1P TB1P 1e12 noisy=0
VTB1P TB1P 0 0.6
RTB1N B1N TB1N 1e12 noisy=0
VTB1N TB1N 0 0.6
RTB2P B2P TB2P 1e12 noisy=0
VTB2P TB2P 0 0.6
RTB2N B2N TB2N 1e12 noisy=0
VTB2N TB2N 0 0.6
RTB3P B3P TB3P 1e12 noisy=0
VTB3P TB3P 0 0.6
RTB3N B3N TB3N 1e12 noisy=0
VTB3N TB3N 0 0.6
RTB4P B4P TB4P 1e12 noisy=0
VTB4P TB4P 0 0.6
RTB4N B4N TB4N 1e12 noisy=0
VTB4N TB4N 0 0.6
* Miller segments B and C, which float in the amplify phase at gains 4 and 8
RTZBP ZBP TZBP 1e12 noisy=0
VTZBP TZBP OUTP -0.03
RTZBN ZBN TZBN 1e12 noisy=0
VTZBN TZBN OUTN -0.03
RTZCP ZCP TZCP 1e12 noisy=0
VTZCP TZCP OUTP -0.03
RTZCN ZCN TZCN 1e12 noisy=0
VTZCN TZCN OUTN -0.03

* top plates of the pump's flying capacitors, reached only by switches that the held clock leaves
* off, open in the transient and tied through 1 MOhm for .op, .ac and .noise
RTTA Xpump.top_a TTA 1e12 noisy=0
VTTA TTA 0 1.14
RTTB Xpump.top_b TTB 1e12 noisy=0
VTTB TTB 0 1.5

* boosted rail, open in the transient and tied for .op, .ac and .noise at the level it reached
RTPP VPP TPP 1e12 noisy=0
VTPP TPP 0 1.5
* outputs of the pump's comparators, tied likewise
RTCR1 Xpump.cr_o1 TCR1 1e12 noisy=0
VTCR1 TCR1 0 0
RTCR2 Xpump.cr_o2 TCR2 1e12 noisy=0
VTCR2 TCR2 0 0
RTCF1 Xpump.cf_o1 TCF1 1e12 noisy=0
VTCF1 TCF1 0 0
RTCF2 Xpump.cf_o2 TCF2 1e12 noisy=0
VTCF2 TCF2 0 0

* The held loops have a second operating point with both outputs at the rail, so the
* operating point starts from the levels of normal operation, and the pump's latches from a
* state of their own. The held clock leaves the evaluating comparator of the pump with its
* inputs a few mV apart, so its outputs start from a decided state (and take ties, above).
* At ff, 1.26 V and 125 C the first-stage outputs sit near 0.48 V and the output PMOS gates
* near 0.78 V, and from the other corners' levels the operating point found the rail solution.
.if (vdd > 1.23 && corner_hot == 1)
.nodeset v(OUTP)=0.6 v(OUTN)=0.6 v(VCTRL)=0.32 v(XP)=0.23 v(XN)=0.23 v(AP)=0.48 v(AN)=0.48
+ v(GPP)=0.78 v(GPN)=0.78
.else
.nodeset v(OUTP)=0.6 v(OUTN)=0.6 v(VCTRL)=0.3 v(XP)=0.22 v(XN)=0.22 v(AP)=0.56 v(AN)=0.56
+ v(GPP)=0.63 v(GPN)=0.63
.endif
.nodeset v(P2)={hold*vdd} v(P2E)={hold*vdd} v(P1)={(1-hold)*vdd}
+ v(P1E)={(1-hold)*vdd} v(P2B)={(1-hold)*vdd} v(P1B)={hold*vdd} v(P2H)={hold*1.5} v(P1H)={(1-hold)*1.5}
+ v(Xpump.bot_b)={vdd} v(Xpump.bot_a)=0
+ v(Xpump.tr_s)={vdd} v(Xpump.tr_m)={vdd} v(Xpump.tr_mb)=0 v(Xpump.tr_mf)={vdd} v(Xpump.q_r)=0
+ v(Xpump.q_r_b)={vdd} v(Xpump.tf_s)={vdd} v(Xpump.tf_m)={vdd} v(Xpump.tf_mb)=0
+ v(Xpump.tf_mf)={vdd} v(Xpump.q_f)=0 v(Xpump.q_f_b)={vdd} v(Xpump.phase)=0 v(Xpump.phase_n)={vdd}
+ v(Xpump.timer_a)=0 v(Xpump.timer_b)=0 v(Xpump.late_a)={vdd} v(Xpump.late_b)={vdd}
+ v(Xpump.en_a)={vdd} v(Xpump.en_b)={vdd} v(Xpump.gp_a)=0 v(Xpump.gp_b)=0 v(Xpump.gpd)=1.5
+ v(Xpump.gpd_x)=0 v(Xpump.cr_o1)={vdd} v(Xpump.cr_o2)={(1-hold)*vdd} v(Xpump.cf_o1)={vdd}
+ v(Xpump.cf_o2)={hold*vdd} v(Xpump.pump_r)=0 v(Xpump.pump_f)=0 v(Xgdrv.p1h_a)={hold*1.5} v(Xgdrv.p1h_b)={(1-hold)*1.5}
+ v(Xgdrv.p1h_c)={hold*1.5} v(Xgdrv.p2h_a)={(1-hold)*1.5} v(Xgdrv.p2h_b)={hold*1.5}
+ v(Xgdrv.p2h_c)={(1-hold)*1.5} v(Xgdrv.mgb_a)=0 v(Xgdrv.mgb_b)=1.5 v(Xgdrv.mgb_c)=0 v(Xgdrv.mgc_a)=0
+ v(Xgdrv.mgc_b)=1.5 v(Xgdrv.mgc_c)=0 v(MGB)=1.5 v(MGC)=1.5
+ v(Xgdrv.s4h_a)={hold*1.5} v(Xgdrv.s4h_b)={(1-hold)*1.5} v(Xgdrv.s4h_c)={hold*1.5}
+ v(Xgdrv.s1h_a)={(gcode == 0 ? 1 : hold)*1.5} v(Xgdrv.s1h_b)={(gcode == 0 ? 0 : 1-hold)*1.5}
+ v(Xgdrv.s1h_c)={(gcode == 0 ? 1 : hold)*1.5}

* start from the sample phase's steady state at zero input, read at each corner late in the
* 30th sample phase of a clocked run of this bench, so that a few cycles settle what is left.
* The supply picks the corner's set. At 1.14 V the control section raises corner_cold below
* -20 C and corner_mid from -20 to 75 C, whose set is read at ss, 1.14 V and 0 C. Above 75 C it
* raises corner_hot, which at 1.26 V takes the set read at ff, 1.26 V and 125 C, where the level
* shift's plates sit 70 mV from fast's.
.param corner_cold=0 corner_mid=0 corner_hot=0
.if (vdd > 1.23 && corner_hot == 1)
.ic v(OUTP)=0.6043 v(OUTN)=0.6042 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(VCTRL)=0.3196 v(XP)=0.2316
+ v(XN)=0.2316 v(TP)=0.2308 v(TN)=0.2308 v(HP)=0.2316 v(HN)=0.2316 v(B1P)=0.6000 v(B2P)=0.6000
+ v(B3P)=0.6000 v(B4P)=0.6000 v(B1N)=0.6000 v(B2N)=0.6000 v(B3N)=0.6000 v(B4N)=0.6000 v(GPP)=0.7797
+ v(GPN)=0.7797 v(ZP)=0.4799 v(ZN)=0.4799 v(ZBP)=0.4799 v(ZBN)=0.4799 v(ZCP)=0.4799 v(ZCN)=0.4799
+ v(LAP)=0.4799 v(HAP)=0.7797 v(LBP)=0.4845 v(HBP)=0.7814 v(LAN)=0.4799 v(HAN)=0.7797 v(LBN)=0.4845
+ v(HBN)=0.7814 v(RAPC)=0.3196 v(RAPO)=0.6043 v(RANC)=0.3196 v(RANO)=0.6042 v(RBPC)=0.3161
+ v(RBPO)=0.6000 v(RBNC)=0.3161 v(RBNO)=0.6000 v(VPP)=1.4864 v(Xpump.top_a)=1.2600
+ v(Xpump.top_b)=1.4876
.elseif (vdd > 1.23)
.ic v(OUTP)=0.6019 v(OUTN)=0.6019 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(VCTRL)=0.3140 v(XP)=0.2283
+ v(XN)=0.2283 v(TP)=0.2279 v(TN)=0.2279 v(HP)=0.2283 v(HN)=0.2283 v(B1P)=0.6000 v(B2P)=0.6000
+ v(B3P)=0.6000 v(B4P)=0.6000 v(B1N)=0.6000 v(B2N)=0.6000 v(B3N)=0.6000 v(B4N)=0.6000 v(GPP)=0.7089
+ v(GPN)=0.7088 v(ZP)=0.5446 v(ZN)=0.5446 v(ZBP)=0.5446 v(ZBN)=0.5446 v(ZCP)=0.5446 v(ZCN)=0.5446
+ v(LAP)=0.5446 v(HAP)=0.7089 v(LBP)=0.5465 v(HBP)=0.7099 v(LAN)=0.5446 v(HAN)=0.7088 v(LBN)=0.5465
+ v(HBN)=0.7099 v(RAPC)=0.3140 v(RAPO)=0.6019 v(RANC)=0.3140 v(RANO)=0.6019 v(RBPC)=0.3123
+ v(RBPO)=0.6000 v(RBNC)=0.3123 v(RBNO)=0.6000 v(VPP)=1.4924 v(Xpump.top_a)=1.5388
+ v(Xpump.top_b)=1.2600
.elseif (vdd > 1.17)
.ic v(OUTP)=0.6021 v(OUTN)=0.6021 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(VCTRL)=0.3290 v(XP)=0.2391
+ v(XN)=0.2391 v(TP)=0.2389 v(TN)=0.2389 v(HP)=0.2391 v(HN)=0.2391 v(B1P)=0.6000 v(B2P)=0.6000
+ v(B3P)=0.6000 v(B4P)=0.6000 v(B1N)=0.6000 v(B2N)=0.6000 v(B3N)=0.6000 v(B4N)=0.6000 v(GPP)=0.6221
+ v(GPN)=0.6221 v(ZP)=0.5744 v(ZN)=0.5744 v(ZBP)=0.5744 v(ZBN)=0.5744 v(ZCP)=0.5744 v(ZCN)=0.5744
+ v(LAP)=0.5744 v(HAP)=0.6221 v(LBP)=0.5762 v(HBP)=0.6230 v(LAN)=0.5744 v(HAN)=0.6221 v(LBN)=0.5762
+ v(HBN)=0.6230 v(RAPC)=0.3290 v(RAPO)=0.6021 v(RANC)=0.3290 v(RANO)=0.6021 v(RBPC)=0.3272
+ v(RBPO)=0.6000 v(RBNC)=0.3272 v(RBNO)=0.6000 v(VPP)=1.5061 v(Xpump.top_a)=1.5318
+ v(Xpump.top_b)=1.1999
.elseif (corner_cold == 1)
.ic v(OUTP)=0.6005 v(OUTN)=0.6005 v(SAMPP)=0.6001 v(SAMPN)=0.6001 v(VCTRL)=0.3363 v(XP)=0.2452
+ v(XN)=0.2452 v(TP)=0.2452 v(TN)=0.2452 v(HP)=0.2452 v(HN)=0.2452 v(B1P)=0.6000 v(B2P)=0.6000
+ v(B3P)=0.6000 v(B4P)=0.6000 v(B1N)=0.6000 v(B2N)=0.6000 v(B3N)=0.6000 v(B4N)=0.6000 v(GPP)=0.4994
+ v(GPN)=0.4994 v(ZP)=0.6560 v(ZN)=0.6560 v(ZBP)=0.6560 v(ZBN)=0.6560 v(ZCP)=0.6560 v(ZCN)=0.6560
+ v(LAP)=0.6560 v(HAP)=0.4994 v(LBP)=0.6566 v(HBP)=0.4994 v(LAN)=0.6560 v(HAN)=0.4994 v(LBN)=0.6566
+ v(HBN)=0.4994 v(RAPC)=0.3363 v(RAPO)=0.6005 v(RANC)=0.3363 v(RANO)=0.6005 v(RBPC)=0.3358
+ v(RBPO)=0.6000 v(RBNC)=0.3358 v(RBNO)=0.6000 v(VPP)=1.4912 v(Xpump.top_a)=1.5506
+ v(Xpump.top_b)=1.1400
.elseif (corner_mid == 1)
.ic v(OUTP)=0.6010 v(OUTN)=0.6010 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(VCTRL)=0.3384 v(XP)=0.2465
+ v(XN)=0.2465 v(TP)=0.2465 v(TN)=0.2465 v(HP)=0.2465 v(HN)=0.2465 v(B1P)=0.6000 v(B2P)=0.6000
+ v(B3P)=0.6000 v(B4P)=0.6000 v(B1N)=0.6000 v(B2N)=0.6000 v(B3N)=0.6000 v(B4N)=0.6000 v(GPP)=0.5079
+ v(GPN)=0.5079 v(ZP)=0.6413 v(ZN)=0.6413 v(ZBP)=0.6413 v(ZBN)=0.6413 v(ZCP)=0.6413 v(ZCN)=0.6413
+ v(LAP)=0.6413 v(HAP)=0.5079 v(LBP)=0.6421 v(HBP)=0.5080 v(LAN)=0.6413 v(HAN)=0.5079 v(LBN)=0.6421
+ v(HBN)=0.5080 v(RAPC)=0.3384 v(RAPO)=0.6010 v(RANC)=0.3384 v(RANO)=0.6010 v(RBPC)=0.3375
+ v(RBPO)=0.6000 v(RBNC)=0.3375 v(RBNO)=0.6000 v(VPP)=1.4824 v(Xpump.top_a)=1.1400
+ v(Xpump.top_b)=1.5253
.else
.ic v(OUTP)=0.6028 v(OUTN)=0.6027 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(VCTRL)=0.3516 v(XP)=0.2552
+ v(XN)=0.2552 v(TP)=0.2551 v(TN)=0.2551 v(HP)=0.2552 v(HN)=0.2552 v(B1P)=0.6000 v(B2P)=0.6000
+ v(B3P)=0.6000 v(B4P)=0.6000 v(B1N)=0.6000 v(B2N)=0.6000 v(B3N)=0.6000 v(B4N)=0.6000 v(GPP)=0.5583
+ v(GPN)=0.5583 v(ZP)=0.5966 v(ZN)=0.5966 v(ZBP)=0.5966 v(ZBN)=0.5966 v(ZCP)=0.5966 v(ZCN)=0.5966
+ v(LAP)=0.5966 v(HAP)=0.5583 v(LBP)=0.5984 v(HBP)=0.5590 v(LAN)=0.5966 v(HAN)=0.5583 v(LBN)=0.5984
+ v(HBN)=0.5590 v(RAPC)=0.3516 v(RAPO)=0.6028 v(RANC)=0.3516 v(RANO)=0.6028 v(RBPC)=0.3491
+ v(RBPO)=0.6000 v(RBNC)=0.3491 v(RBNO)=0.6000 v(VPP)=1.4851 v(Xpump.top_a)=1.4872
+ v(Xpump.top_b)=1.1400
.endif
