* two CMFB subcircuits of known capacitor area

* 2 x 100 + 3 x 25 + 2 x 2 x 4 = 291 um2, four switches of 3 um in all
.subckt known_cmfb OUTP OUTN VCTRL VCM
+ P1 P2 VSS
XCA VCTRL OUTP cap_cmim w=10u l=10u m=1
XCB VCTRL OUTN cap_cmim w=10e-6 l=10e-6
XCC RC RO cap_cmim
+ w=5u l=5u m=3
XCD RD RE cap_cmim w=2u l=4u m=2
XM1 RO P1 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 RO P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XM3 RD P1 VCTRL VSS sg13_lv_pmos w=1u l=0.13u m=2
RSPARE RD VSS 1G
.ends known_cmfb

* a width that no reader can take
.subckt garbled_cmfb OUTP OUTN VCTRL
XCA VCTRL OUTP cap_cmim w=ten l=10u
.ends garbled_cmfb

* a capacitor with no length
.subckt short_cmfb OUTP OUTN VCTRL
XCA VCTRL OUTP cap_cmim w=10u
.ends short_cmfb
