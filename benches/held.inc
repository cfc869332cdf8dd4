* held-phase bench body
.include $ROOT/spice/jalcmx_core.spice
* The blocks are wired here as in the stage top, with the loop probes between each amplifier
* output and its loads.

.param hold=1
Xclk CLK RUN P1 P1B P1E P1EB P2 P2B P2E P2EB VDD 0 jalcmx_clkgen
Xbias IREF EN VBN VBP VBNC VBPC VBNS VBPS VCMI VBCM PD PDB VDD 0 jalcmx_bias
Xsampler INP INN OUTP OUTN XP XN BSP BSN BFP BFN TP TN HP HN VCMI P1 P1B P1E P2 P2B P2E VDD 0
+ jalcmx_sampler
Xcore XP XN AMPP AMPN OUTP OUTN BSP BSN BFP BFN TP TN HP HN VCTRL VCM VBCM
+ VBP VBPC VBN VBNC VBNS VBPS P1 P1B P2 P2B PD PDB AP AN GPP GPN VDD 0
+ TAIL ZP ZN HAP LAP HBP LBP HAN LAN HBN LBN RAPC RAPO RANC RANO RBPC RBPO RBNC RBNO jalcmx_core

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

* clock, picked from the free-running pulse to the held level after 20 cycles
* An operating point takes each waveform at time zero, so the control block sets SELECT to
* 1 before .op to keep the held level there.
VNORM NORM 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
VPICK PICKT 0 PWL(0 0 2005n 0 2005.2n 1)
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
RTBP BSP TBP 1e12 noisy=0
VTBP TBP 0 0.6
RTBN BSN TBN 1e12 noisy=0
VTBN TBN 0 0.6

* The held loops have a second operating point with both outputs at the rail, so the
* operating point starts from the levels of normal operation.
.nodeset v(OUTP)=0.6 v(OUTN)=0.6 v(VCTRL)=0.3 v(XP)=0.22 v(XN)=0.22 v(AP)=0.56 v(AN)=0.56
+ v(GPP)=0.63 v(GPN)=0.63 v(P2)={hold*vdd} v(P2E)={hold*vdd} v(P1)={(1-hold)*vdd}
+ v(P1E)={(1-hold)*vdd} v(P2B)={(1-hold)*vdd} v(P1B)={hold*vdd}

.ic v(OUTP)=0.6 v(OUTN)=0.6 v(VCTRL)=0.3 v(SAMPP)=0.6 v(SAMPN)=0.6
+ v(GPP)=0.63 v(GPN)=0.63
