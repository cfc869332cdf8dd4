* model bench body: the stage's blocks wired as in the stage top, with RUN from a source and the gain selects static
Xclk CLK RUN P1 P1B P1E P1EB P2 P2B P2E P2EB VDD 0 jalcmx_clkgen
Xpump CLK PD PDB VCM VPP VDD 0 jalcmx_pump
Xgdrv P1 P1B P2 P2B PDB GS1 GSH GF1 GR1 GF3 GR3 GF4 GR4 S1 S1B F1 F1B F3 F3B F4 F4B
+ R1 R1B R2 R2B R3 R3B R4 R4B MGB MGC P1H P2H VPP VDD 0 jalcmx_gdrv
Xbias IREF EN VBN VBP VBNC VBPC VBNS VBPS VCMI VBCM PD PDB VDD 0 jalcmx_bias
Xsampler INP INN OUTP OUTN XP XN B1P B2P B3P B4P B1N B2N B3N B4N TP TN HP HN VCMI P1 P1B P1E P2 P2E
+ S1 S1B F1 F1B F3 F3B F4 F4B R1 R1B R2 R2B R3 R3B R4 R4B VDD 0 jalcmx_sampler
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
