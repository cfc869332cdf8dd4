* jalcmx stage top

.subckt jalcmx VDD VSS INP INN OUTP OUTN CLK EN IREF VCM READY

* control and clocks
Xctrl CLK EN RUN READY VDD VSS jalcmx_ctrl
Xclk CLK RUN P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS jalcmx_clkgen

* bias
Xbias IREF EN VBN VBP VBNC VBPC VBNS VBPS VCMI VBCM PD PDB VDD VSS jalcmx_bias

* sampling network
Xsampler INP INN OUTP OUTN XP XN BSP BSN BFP BFN TP TN HP HN VCMI P1 P1B P1E P2 P2B P2E VDD VSS
+ jalcmx_sampler

* drawn core: amplifier, common-mode feedback and capacitor array
Xcore XP XN OUTP OUTN OUTP OUTN BSP BSN BFP BFN TP TN HP HN VCTRL VCM VBCM
+ VBP VBPC VBN VBNC VBNS VBPS P1 P1B P2 P2B PD PDB AP AN GPP GPN VDD VSS
+ TAIL ZP ZN HAP LAP HBP LBP HAN LAN HBN LBN RAPC RAPO RANC RANO RBPC RBPO RBNC RBNO jalcmx_core

.ends jalcmx
