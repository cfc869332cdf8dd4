* jalcmx_core, cut to the extracted Miller bank
.subckt jalcmx_core AMPP AP ZP ZBP MGB P1 VSS
X0 xota_yp AP VSS rppd l=0.62u w=1u
X1 ZP xota_yp VSS rppd l=9.62u w=1u
X2 xota_ybp ZBP VSS rppd l=9.39u w=1u
X3 xota_yp MGB xota_ybp VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 xota_ybp MGB xota_yp VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X5 AP P1 VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X6 ZP AMPP cap_cmim w=17.25u l=17.25u
Cw0 AP MGB 7.28e-17
.ends jalcmx_core
