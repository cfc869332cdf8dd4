* jalcmx stage top

* G1 G0 select the gain 2^G: 1, 2 (the specification's stage), 4 and 8.
.subckt jalcmx VDD VSS INP INN OUTP OUTN CLK EN IREF VCM READY G1 G0

* control and clocks
* The control logic passes G through two flip-flops and gives the decoded group and Miller
* selects as static levels, changed only on the falling CLK edge that starts a sample phase.
Xctrl CLK EN G0 G1 GF1 GF3 GF4 GR1 GR3 GR4 GS1 GSH RUN READY VDD VSS jalcmx_ctrl
Xclk CLK RUN P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS jalcmx_clkgen

* boosted rail for the switches at mid-rail nodes
Xpump CLK PD PDB VCM VPP VDD VSS jalcmx_pump

* gain-bank switch drivers: the selects gated with the clock phases, and the boosted gates
Xgdrv P1 P1B P2 P2B PDB GS1 GSH GF1 GR1 GF3 GR3 GF4 GR4 S1H S1B F1 F1B F3 F3B F4 F4B
+ R1 R1B R2 R2B R3 R3B R4 R4B MGB MGC P1H P2H S4H VPP VDD VSS jalcmx_gdrv

* bias
Xbias IREF EN VBN VBP VBNC VBPC VBNS VBPS VCMI VBCM PD PDB VDD VSS jalcmx_bias

* sampling network
Xsampler INP INN OUTP OUTN XP XN B1P B2P B3P B4P B1N B2N B3N B4N TP TN HP HN VCMI P1 P1B P1E P2 P2E
+ S1H S1B S4H F1 F1B F3 F3B F4 F4B R1 R1B R2 R2B R3 R3B R4 R4B VDD VSS jalcmx_sampler

* drawn core: amplifier, common-mode feedback and capacitor array
Xcore XP XN OUTP OUTN OUTP OUTN B1P B2P B3P B4P B1N B2N B3N B4N TP TN HP HN VCTRL VCM VBCM
+ VBP VBPC VBN VBNC VBNS VBPS P1 P1B P2 P2B P1H P2H PD PDB MGB MGC AP AN GPP GPN VDD VSS
+ TAIL ZP ZN ZBP ZBN ZCP ZCN HAP LAP HBP LBP HAN LAN HBN LBN RAPC RAPO RANC RANO RBPC RBPO RBNC RBNO
+ YP YN YBP YBN YCP YCN
+ jalcmx_core

.ends jalcmx
