** jalcmx_ota, cut to the P side of the Miller bank
.subckt jalcmx_ota OUTP AP ZP ZBP MGB VSS
*.opin OUTP
XCMAP ZP OUTP cap_cmim w=17.25u l=17.25u m=1
XRZ0P AP YP VSS rppd w=1u l=0.62u m=1 b=0
XRZAP YP ZP VSS rppd w=1u l=9.62u m=1 b=0
XCMBP ZBP OUTP cap_cmim w=17.25u l=17.25u m=1
XRZBP YBP ZBP VSS rppd w=1u l=9.39u m=1 b=0
XMSBP YBP MGB YP VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u
+ pd=10.76u
.ends
