* model bench body: the stage's blocks wired as in the stage top, with RUN from a source and the gain selects static
Xclk CLK RUN P1 P1B P1E P1EB P2 P2B P2E P2EB VDD 0 jalcmx_clkgen
Xpump CLK PD PDB VCM VPP VDD 0 jalcmx_pump
Xgdrv P1 P1B P2 P2B PDB GS1 GSH GF1 GR1 GF3 GR3 GF4 GR4 S1H S1B F1 F1B F3 F3B F4 F4B
+ R1 R1B R2 R2B R3 R3B R4 R4B MGB MGC P1H P2H S4H VPP VDD 0 jalcmx_gdrv
Xbias IREF EN VBN VBP VBNC VBPC VBNS VBPS VCMI VBCM PD PDB VDD 0 jalcmx_bias
Xsampler INP INN OUTP OUTN XP XN B1P B2P B3P B4P B1N B2N B3N B4N TP TN HP HN VCMI P1 P1B P1E P2 P2E
+ S1H S1B S4H F1 F1B F3 F3B F4 F4B R1 R1B R2 R2B R3 R3B R4 R4B VDD 0 jalcmx_sampler
Xcore XP XN OUTP OUTN OUTP OUTN B1P B2P B3P B4P B1N B2N B3N B4N TP TN HP HN VCTRL VCM VBCM
+ VBP VBPC VBN VBNC VBNS VBPS P1 P1B P2 P2B P1H P2H PD PDB MGB MGC AP AN GPP GPN VDD 0
+ TAIL ZP ZN ZBP ZBN ZCP ZCN HAP LAP HBP LBP HAN LAN HBN LBN RAPC RAPO RANC RANO RBPC RBPO RBNC RBNO
+ YP YN YBP YBN YCP YCN
+ jalcmx_core

* gain 2 selects, as the control logic holds them for G = 1
VGS1 GS1 0 {vdd}
VGSH GSH 0 0
VGF1 GF1 0 0
VGR1 GR1 0 {vdd}
VGF3 GF3 0 0
VGR3 GR3 0 {vdd}
VGF4 GF4 0 {vdd}
VGR4 GR4 0 0

* supply and references: 10 uA sunk with a 10 MOhm shunt, VCM through 100 Ohm
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 100
IREF VDD IREF 10u
RIREF VDD IREF 10meg
RVCM VCMS VCM 100

* clock and RUN with 0.2 ns edges through 100 Ohm
RCLK CLKS CLK 100
RRUN RUNS RUN 100

* inputs through 100 Ohm
RINP INPS INP 100
RINN INNS INN 100

* ADC sampling load: 1 pF a side, tracking in amplify and reset to VCM in sample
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

* The pump's operating point at time zero: the flying capacitors' top plates and the open Miller
* segments' plates are reached only by switches that are off at the start, so they take initial
* values, and the pump's and gate driver's latches start from the sample phase's state. The input
* gates' shifters take initial values too, because the operating point at slow_cold did not
* converge from a nodeset of them.
.ic v(VPP)=1.49 v(Xpump.top_a)=1.14 v(Xpump.top_b)=1.49 v(ZBP)=0.6 v(ZBN)=0.6 v(ZCP)=0.6 v(ZCN)=0.6
+ v(YBP)=0.6 v(YBN)=0.6 v(YCP)=0.6 v(YCN)=0.6 v(S1H)=1.49 v(S4H)=1.49 v(Xgdrv.s1h_a)=0
+ v(Xgdrv.s1h_b)=1.49 v(Xgdrv.s1h_c)=0 v(Xgdrv.s4h_a)=0 v(Xgdrv.s4h_b)=1.49 v(Xgdrv.s4h_c)=0
.nodeset v(Xpump.bot_b)={vdd} v(Xpump.bot_a)=0
+ v(Xpump.tr_s)={vdd} v(Xpump.tr_m)={vdd} v(Xpump.tr_mb)=0 v(Xpump.tr_mf)={vdd} v(Xpump.q_r)=0
+ v(Xpump.q_r_b)={vdd} v(Xpump.tf_s)={vdd} v(Xpump.tf_m)={vdd} v(Xpump.tf_mb)=0
+ v(Xpump.tf_mf)={vdd} v(Xpump.q_f)=0 v(Xpump.q_f_b)={vdd} v(Xpump.phase)=0 v(Xpump.phase_n)={vdd}
+ v(Xpump.timer_a)=0 v(Xpump.timer_b)=0 v(Xpump.late_a)={vdd} v(Xpump.late_b)={vdd}
+ v(Xpump.en_a)={vdd} v(Xpump.en_b)={vdd} v(Xpump.gp_a)=0 v(Xpump.gp_b)=0 v(Xpump.gpd)=1.5
+ v(Xpump.gpd_x)=0 v(Xpump.cr_o1)={vdd} v(Xpump.cr_o2)={vdd} v(Xpump.cf_o1)={vdd}
+ v(Xpump.cf_o2)=0 v(Xpump.pump_r)=0 v(Xpump.pump_f)=0
+ v(Xgdrv.p1h_a)=0 v(Xgdrv.p1h_b)=1.5 v(Xgdrv.p1h_c)=0 v(Xgdrv.p2h_a)=1.5 v(Xgdrv.p2h_b)=0
+ v(Xgdrv.p2h_c)=1.5 v(Xgdrv.mgb_a)=0 v(Xgdrv.mgb_b)=1.5 v(Xgdrv.mgb_c)=0 v(Xgdrv.mgc_a)=0
+ v(Xgdrv.mgc_b)=1.5 v(Xgdrv.mgc_c)=0 v(MGB)=1.5 v(MGC)=1.5 v(P1H)=1.5 v(P2H)=0
