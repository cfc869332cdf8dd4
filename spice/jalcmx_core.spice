* jalcmx drawn core

* AMPP and AMPN are the amplifier outputs and OUTP and OUTN the loads that they drive.
* The stage top joins each pair, and the held-phase benches put their loop probes between them.
.subckt jalcmx_core XP XN AMPP AMPN OUTP OUTN BSP BSN BFP BFN TP TN HP HN VCTRL VCM VBCM
+ VBP VBPC VBN VBNC VBNS VBPS P1 P1B P2 P2B PD PDB AP AN GPP GPN VDD VSS

* amplifier, inverting input on each side's summing node
Xota XN XP AMPP AMPN VCTRL VBCM VBP VBPC VBN VBNC VBNS VBPS P1 P1B P2 P2B PD PDB VDD VSS
+ AP AN GPP GPN jalcmx_ota

* dual-bank common-mode feedback
Xcmfb OUTP OUTN VCTRL VCM VBCM P1 P1B P2 P2B VDD VSS jalcmx_cmfb

* gain and hold capacitors
Xcaps BSP BSN BFP BFN TP TN HP HN OUTP OUTN VSS jalcmx_caps

.ends jalcmx_core
