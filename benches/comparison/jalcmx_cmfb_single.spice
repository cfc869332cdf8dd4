* jalcmx single-bank CMFB

* The conventional switched-capacitor CMFB of the same capacitance as jalcmx_cmfb, for the
* comparison only. Its one refresh bank joins the outputs in the amplify phase (P2), so the
* charge-sharing step settles out before the ADC samples at the end of amplify, and is charged
* to VCM - VBCM in the sample phase (P1). It keeps the ports of jalcmx_cmfb. The bank takes the
* RB nets of the refresh bank with the same phases, and RAPC to RANO are spare.
.subckt jalcmx_cmfb_single OUTP OUTN VCTRL VCM VBCM P1 P1B P2 P2B VDD VSS RAPC RAPO RANC RANO
+ RBPC RBPO RBNC RBNO

* held capacitors, as in jalcmx_cmfb
XCCP VCTRL OUTP cap_cmim w=11.5u l=11.5u m=1
XCCN VCTRL OUTN cap_cmim w=11.5u l=11.5u m=1

* refresh capacitors
* 7.23 um square gives 79.6 fF, the capacitance of the two 5.1 um plates of both banks within 0.1%
XCRBP RBPC RBPO cap_cmim w=7.23u l=7.23u m=1
XCRBN RBNC RBNO cap_cmim w=7.23u l=7.23u m=1

* output side of each refresh plate
* Every switch is twice the width of its jalcmx_cmfb counterpart, so the bank keeps the same
* RC time constant with twice the capacitance.
XMRBP1N RBPO P2 OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBP1P OUTP P2B RBPO VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBP2N RBPO P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBP2P VCM P1B RBPO VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBN1N RBNO P2 OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBN1P OUTN P2B RBNO VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBN2N RBNO P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBN2P VCM P1B RBNO VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VCTRL side of each refresh plate
* VCTRL and VBCM sit near 0.3 V, so NMOS alone, twice the jalcmx_cmfb width as above
XMRBP3 RBPC P2 VCTRL VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBP4 RBPC P1 VBCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBN3 RBNC P2 VCTRL VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBN4 RBNC P1 VBCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* spare bank nets
* Each is tied to VSS through 1 GOhm, because ngspice stops on an .ic at a net with no device
* and the start-up bench starts every refresh plate at a rail.
RRAPC RAPC VSS 1G
RRAPO RAPO VSS 1G
RRANC RANC VSS 1G
RRANO RANO VSS 1G
.ends jalcmx_cmfb_single
