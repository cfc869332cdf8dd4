* jalcmx drawn core

* AMPP and AMPN are the amplifier outputs and OUTP and OUTN the loads that they drive.
* The stage top joins each pair, and the held-phase benches put their loop probes between them.
* B1P to B4N are the bottom plates of the gain bank's four groups a side (1, 1, 2 and 4 units).
* MGB and MGC switch the Miller segments B and C, and P1H and P2H the level shift's refresh
* switches, all from VSS to the boosted rail VPP (jalcmx_gdrv).
* The ports after VSS are inner nets that the benches probe or start at a rail, brought out so
* that they keep their names in the extracted core.
.subckt jalcmx_core XP XN AMPP AMPN OUTP OUTN B1P B2P B3P B4P B1N B2N B3N B4N TP TN HP HN
+ VCTRL VCM VBCM VBP VBPC VBN VBNC VBNS VBPS P1 P1B P2 P2B P1H P2H PD PDB MGB MGC AP AN GPP GPN VDD VSS
+ TAIL ZP ZN ZBP ZBN ZCP ZCN HAP LAP HBP LBP HAN LAN HBN LBN RAPC RAPO RANC RANO RBPC RBPO RBNC RBNO
+ YP YN YBP YBN YCP YCN

* amplifier, inverting input on each side's summing node, with its Miller bank
Xota XN XP AMPP AMPN VCTRL VBCM VBP VBPC VBN VBNC VBNS VBPS P1H P2H PD PDB VDD VSS
+ AP AN GPP GPN TAIL ZP ZN HAP LAP HBP LBP HAN LAN HBN LBN MGB MGC ZBP ZBN ZCP ZCN YP YN YBP YBN YCP YCN
+ jalcmx_ota

* dual-bank common-mode feedback
Xcmfb OUTP OUTN VCTRL VCM VBCM P1 P1B P2 P2B VDD VSS RAPC RAPO RANC RANO RBPC RBPO RBNC RBNO jalcmx_cmfb

* gain bank and hold capacitors
Xcaps B1P B2P B3P B4P B1N B2N B3N B4N TP TN HP HN OUTP OUTN VSS jalcmx_caps

.ends jalcmx_core
