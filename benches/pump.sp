jalcmx boosted-rail charge pump bench

Xdut CLK PD PDB VCM VPP VDDP 0 jalcmx_pump

* supply, with the block's own current through VIDD
VDD VDD 0 {vdd}
VIDD VDD VDDP 0

* clock: rising edges at multiples of 100 ns
.param half=50n
VCLK CLKS 0 PULSE(0 {vdd} 0 0.2n 0.2n {half-0.2n} {2*half})
RCLK CLKS CLK 100

* power-down: released at 325 ns, raised again at 8425 ns for 500 ns
.param t_on1=325n t_off=8425n t_on2=8925n
VPD PDS 0 PWL(0 {vdd} {t_on1} {vdd} {t_on1+0.2n} 0 {t_off} 0 {t_off+0.2n} {vdd} {t_on2} {vdd} {t_on2+0.2n} 0)
VPDB PDBS 0 PWL(0 0 {t_on1} 0 {t_on1+0.2n} {vdd} {t_off} {vdd} {t_off+0.2n} 0 {t_on2} 0 {t_on2+0.2n} {vdd})
RPD PDS PD 100
RPDB PDBS PDB 100

* reference
VCMS VCMS 0 0.6
RVCM VCMS VCM 100

* load: the stage's phase lines, each behind a driver on VPP
* Line 1 rises at the rising CLK edge and lines 2 and 4 at the falling edge, and they stand still
* in power-down. Line 4 is the sampling network's input NMOS gates (S1H and S4H at gain 2), 104 fF
* at ss, 1.14 V and -40 C on the sampler bench, with their drivers' drains and wires. Line 3, the
* gain-4 and gain-8 line, rises at the falling edge and falls at the rising edge between t3a and
* t3b and again from t3c. The stage's level shifters into the
* drivers are not part of the load here, so each driver's input is a source that swings from
* VSS to VPP through 100 Ohm with 0.15 ns edges.
.param cline=60f cline2=170f cline4=150f t3a=4400n t3b=7400n t3c=8900n
.param edge_delay=0.5n
VP1S P1S 0 PULSE(0 1 {edge_delay} 0.15n 0.15n {half-0.15n} {2*half})
VRUN RUN 0 PWL(0 0 {t_on1} 0 {t_on1+1n} 1 {t_off} 1 {t_off+1n} 0 {t_on2} 0 {t_on2+1n} 1)
VP3E P3E 0 PWL(0 0 {t3a} 0 {t3a+1n} 1 {t3b} 1 {t3b+1n} 0 {t3c} 0 {t3c+1n} 1)
BP1 P1S_B 0 V={v(VPP)*(1-v(RUN)*v(P1S))}
BP2 P2S_B 0 V={v(VPP)*(1-v(RUN)*(1-v(P1S)))}
BP3 P3S_B 0 V={v(VPP)*(1-v(RUN)*v(P3E)*(1-v(P1S)))}
RP1 P1S_B P1B 100
RP2 P2S_B P2B 100
RP3 P3S_B P3B 100

.subckt line_driver INB LINE VPP VSS wn=1 wp=2
XMPD LINE INB VPP VPP sg13_lv_pmos w={wp*1u} l=0.13u as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u}
XMND LINE INB VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u}
.ends line_driver

XL1 P1B LINE1 VPP 0 line_driver
XL2 P2B LINE2 VPP 0 line_driver
XL3 P3B LINE3 VPP 0 line_driver wn=2 wp=4
XL4 P2B LINE4 VPP 0 line_driver wn=6 wp=13.8
XC1 LINE1 0 cap_cmim w={sqrt(cline/1.5e-15)*1u} l={sqrt(cline/1.5e-15)*1u}
XC2 LINE2 0 cap_cmim w={sqrt(cline/1.5e-15)*1u} l={sqrt(cline/1.5e-15)*1u}
XC3 LINE3 0 cap_cmim w={sqrt(cline2/1.5e-15)*1u} l={sqrt(cline2/1.5e-15)*1u}
XC4 LINE4 0 cap_cmim w={sqrt(cline4/1.5e-15)*1u} l={sqrt(cline4/1.5e-15)*1u}

* start in power-down with both flip-flops clear, side B up
* The operating point does not converge at ss and -40 C without this hint.
.nodeset v(VPP)={vdd} v(xdut.top_b)={vdd} v(xdut.top_a)={vdd} v(xdut.bot_b)={vdd} v(xdut.bot_a)=0
+ v(xdut.tr_s)={vdd} v(xdut.tr_m)={vdd} v(xdut.tr_mb)=0 v(xdut.tr_mf)={vdd} v(xdut.q_r)=0 v(xdut.q_r_b)={vdd}
+ v(xdut.tf_s)={vdd} v(xdut.tf_m)={vdd} v(xdut.tf_mb)=0 v(xdut.tf_mf)={vdd} v(xdut.q_f)=0 v(xdut.q_f_b)={vdd}
+ v(xdut.phase)=0 v(xdut.phase_n)={vdd} v(xdut.timer_a)=0 v(xdut.timer_b)=0 v(xdut.late_a)={vdd} v(xdut.late_b)={vdd}
+ v(xdut.en_a)={vdd} v(xdut.en_b)={vdd} v(xdut.gp_a)=0 v(xdut.gp_b)=0 v(xdut.gpd)=0 v(xdut.gpd_x)={vdd} v(xdut.FB)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(CLK) v(PD) v(PDB) v(VCM) v(VPP) v(VDDP) i(VIDD) v(xdut.bot_a) v(xdut.bot_b)
+ v(xdut.cf_dummy) v(xdut.cf_o1) v(xdut.cf_o2) v(xdut.cf_tail) v(xdut.cf_x1) v(xdut.cf_x2)
+ v(xdut.chain_a1) v(xdut.chain_a2) v(xdut.chain_b1) v(xdut.chain_b2) v(xdut.clk_f)
+ v(xdut.clk_f_s) v(xdut.clk_r) v(xdut.clk_r_b) v(xdut.clk_r_s) v(xdut.cr_dummy) v(xdut.cr_o1)
+ v(xdut.cr_o2) v(xdut.cr_tail) v(xdut.cr_x1) v(xdut.cr_x2) v(xdut.div1) v(xdut.div2)
+ v(xdut.div3) v(xdut.div_top) v(xdut.drv_a) v(xdut.drv_a_s) v(xdut.drv_b) v(xdut.drv_b_s)
+ v(xdut.en_a) v(xdut.en_a_b) v(xdut.en_a_d) v(xdut.en_a_i) v(xdut.en_a_n) v(xdut.en_a_s)
+ v(xdut.en_b) v(xdut.en_b_b) v(xdut.en_b_d) v(xdut.en_b_i) v(xdut.en_b_n) v(xdut.en_b_s)
+ v(xdut.FB) v(xdut.gp_a) v(xdut.gp_a_k) v(xdut.gp_a_x) v(xdut.gp_a_x_k) v(xdut.gp_b)
+ v(xdut.gp_b_k) v(xdut.gp_b_x) v(xdut.gp_b_x_k) v(xdut.gpd) v(xdut.gpd_k) v(xdut.gpd_x)
+ v(xdut.gpd_x_k) v(xdut.late_a) v(xdut.late_b) v(xdut.pd_i) v(xdut.pd_j) v(xdut.phase)
+ v(xdut.phase_b) v(xdut.phase_n) v(xdut.pre_a) v(xdut.pre_b) v(xdut.pre_tail) v(xdut.pre_top)
+ v(xdut.pump_f) v(xdut.pump_r) v(xdut.q_f) v(xdut.q_f_b) v(xdut.q_r) v(xdut.q_r_b)
+ v(xdut.tf_cb) v(xdut.tf_m) v(xdut.tf_mb) v(xdut.tf_mf) v(xdut.tf_s) v(xdut.timer_a)
+ v(xdut.timer_b) v(xdut.top_a) v(xdut.top_b) v(xdut.tr_cb) v(xdut.tr_m) v(xdut.tr_mb)
+ v(xdut.tr_mf) v(xdut.tr_s)
+ v(VDD) v(LINE1) v(LINE2) v(LINE3) v(LINE4) v(P1B) v(P2B) v(P3B)
tran 0.1n 11925n 0 0.5n
set filetype=binary
write pump.raw

* steady windows: base load 2.4 to 4.4 us, full load 5.4 to 7.4 us
meas tran vpp_v avg v(VPP) from=2400n to=4400n
meas tran vpp_min_v min v(VPP) from=2400n to=4400n
meas tran vpp_max_v max v(VPP) from=2400n to=4400n
meas tran vpp_full_v avg v(VPP) from=5400n to=7400n
meas tran vpp_min_full_v min v(VPP) from=5400n to=7400n
meas tran vpp_max_full_v max v(VPP) from=5400n to=7400n
let ripple_mv = (vpp_max_v - vpp_min_v) * 1000
let ripple_full_mv = (vpp_max_full_v - vpp_min_full_v) * 1000

* load steps: line 3 switched on at 4.4 us and off at 7.4 us, 1 us after each
meas tran on_min min v(VPP) from=4400n to=5400n
meas tran on_max max v(VPP) from=4400n to=5400n
meas tran off_min min v(VPP) from=7400n to=8400n
meas tran off_max max v(VPP) from=7400n to=8400n
let vpp_min_step_v = min(on_min, off_min)
let vpp_max_step_v = max(on_max, off_max)
let vpp_low_v = min(vpp_min_v, min(vpp_min_full_v, vpp_min_step_v))
let vpp_high_v = max(vpp_max_v, max(vpp_max_full_v, vpp_max_step_v))

* supply current of the block alone, whole cycles, and in power-down
meas tran idd_full avg i(VIDD) from=5400n to=7400n
meas tran idd_base avg i(VIDD) from=2400n to=4400n
meas tran idd_pd avg i(VIDD) from=100n to=300n
let idd_ua = idd_full * 1e6
let idd_base_ua = idd_base * 1e6
let idd_pd_na = idd_pd * 1e9
print ripple_mv ripple_full_mv vpp_min_step_v vpp_max_step_v vpp_low_v vpp_high_v idd_ua idd_base_ua idd_pd_na
.endc
.end
