* jalcmx stage top

.subckt jalcmx VDD VSS INP INN OUTP OUTN CLK EN IREF VCM READY

* control and clocks
Xctrl CLK EN RUN READY VDD VSS jalcmx_ctrl
Xclk CLK RUN P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS jalcmx_clkgen

* bias
Xbias IREF EN VBN VBP VBNC VBPC VBNS VBPS VCMI VBCM PD PDB VDD VSS jalcmx_bias

* sampling network and gain capacitors
Xsampler INP INN OUTP OUTN XP XN BSP BSN BFP BFN TP TN HP HN VCMI P1 P1B P1E P2 P2B P2E VDD VSS
+ jalcmx_sampler
Xcaps BSP BSN BFP BFN TP TN HP HN OUTP OUTN VSS jalcmx_caps

* amplifier, inverting input on each side's summing node
Xota XN XP OUTP OUTN VCTRL VBCM VBP VBPC VBN VBNC VBNS VBPS P1 P1B P2 P2B PD PDB VDD VSS jalcmx_ota

* dual-bank common-mode feedback
Xcmfb OUTP OUTN VCTRL VCM VBCM P1 P1B P2 P2B VDD VSS jalcmx_cmfb

.ends jalcmx
