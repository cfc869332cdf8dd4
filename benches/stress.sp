jalcmx boosted-rail stress bench
* Written by benches/stress_deck.py, edit that script instead

* stage
.include $ROOT/build/ctrl/jalcmx_ctrl_cosim.spice
.include $ROOT/spice/jalcmx_core.spice
.include $ROOT/spice/jalcmx.spice
Xdut VDD 0 INP INN OUTP OUTN CLK EN IREF VCM READY G1 G0 jalcmx

* gain 1, then gain 8 from 1250 ns
VG1 G1 0 PWL(0 0 1250n 0 1250.2n {vdd})
VG0 G0 0 PWL(0 0 1250n 0 1250.2n {vdd})

* supply and clock with 0.2 ns edges through 100 Ohm
VDD VDD 0 {vdd}
VCLK CLKS 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
RCLK CLKS CLK 100

* power-down until 150 ns and from 2050 to 2350 ns
VEN ENS 0 PWL(0 0 150n 0 150.2n {vdd} 2050n {vdd} 2050.2n 0 2350n 0 2350.2n {vdd})
REN ENS EN 100

* references
IREF VDD IREF 10u
RIREF VDD IREF 10meg
VCMS VCMS 0 0.6
RVCM VCMS VCM 100

* overload: twice full scale of alternating sign at gain 1, then at gain 8, through 100 Ohm
VINP INPS 0 PWL(0 0.6 100n 0.6 101n 1.1 200n 1.1 201n 0.1 300n 0.1 301n 1.1 400n 1.1 401n 0.1 500n
+ 0.1 501n 1.1 600n 1.1 601n 0.1 700n 0.1 701n 1.1 800n 1.1 801n 0.1 900n 0.1 901n 1.1 1000n 1.1
+ 1001n 0.1 1100n 0.1 1101n 1.1 1200n 1.1 1201n 0.1 1300n 0.1 1301n 1.1 1400n 1.1 1401n 0.1 1500n
+ 0.1 1501n 0.6625 1600n 0.6625 1601n 0.5375 1700n 0.5375 1701n 0.6625 1800n 0.6625 1801n 0.5375
+ 1900n 0.5375 1901n 0.6625 2000n 0.6625 2001n 0.5375 2100n 0.5375 2101n 0.6625 2200n 0.6625 2201n
+ 0.5375 2300n 0.5375 2301n 0.6625 2400n 0.6625 2401n 0.5375 2500n 0.5375 2501n 0.6625 2600n
+ 0.6625 2601n 0.5375 2700n 0.5375 2701n 0.6625 2800n 0.6625 2801n 0.5375)
VINN INNS 0 PWL(0 0.6 100n 0.6 101n 0.1 200n 0.1 201n 1.1 300n 1.1 301n 0.1 400n 0.1 401n 1.1 500n
+ 1.1 501n 0.1 600n 0.1 601n 1.1 700n 1.1 701n 0.1 800n 0.1 801n 1.1 900n 1.1 901n 0.1 1000n 0.1
+ 1001n 1.1 1100n 1.1 1101n 0.1 1200n 0.1 1201n 1.1 1300n 1.1 1301n 0.1 1400n 0.1 1401n 1.1 1500n
+ 1.1 1501n 0.5375 1600n 0.5375 1601n 0.6625 1700n 0.6625 1701n 0.5375 1800n 0.5375 1801n 0.6625
+ 1900n 0.6625 1901n 0.5375 2000n 0.5375 2001n 0.6625 2100n 0.6625 2101n 0.5375 2200n 0.5375 2201n
+ 0.6625 2300n 0.6625 2301n 0.5375 2400n 0.5375 2401n 0.6625 2500n 0.6625 2501n 0.5375 2600n
+ 0.5375 2601n 0.6625 2700n 0.6625 2701n 0.5375 2800n 0.5375 2801n 0.6625)
RINP INPS INP 100
RINN INNS INN 100

* ADC sampling load: 1 pF a side, tracking in P2 and reset to VCM in P1
VADC ADC 0 PULSE(0 {vdd} 51n 0.2n 0.2n 48.3n 100n)
VADCB ADCB 0 PULSE({vdd} 0 51n 0.2n 0.2n 48.3n 100n)
VRST RST 0 PULSE(0 {vdd} 1n 0.2n 0.2n 48.3n 100n)
VRSTB RSTB 0 PULSE({vdd} 0 1n 0.2n 0.2n 48.3n 100n)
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

* start in power-down, from the pump's power-down state, without which the operating point
* does not converge at ss and -40 C
.nodeset v(Xdut.VPP)={vdd} v(Xdut.Xpump.top_b)={vdd} v(Xdut.Xpump.top_a)={vdd}
+ v(Xdut.Xpump.bot_b)={vdd} v(Xdut.Xpump.bot_a)=0 v(Xdut.Xpump.tr_s)={vdd}
+ v(Xdut.Xpump.tr_m)={vdd} v(Xdut.Xpump.tr_mb)=0 v(Xdut.Xpump.tr_mf)={vdd} v(Xdut.Xpump.q_r)=0
+ v(Xdut.Xpump.q_r_b)={vdd} v(Xdut.Xpump.tf_s)={vdd} v(Xdut.Xpump.tf_m)={vdd}
+ v(Xdut.Xpump.tf_mb)=0 v(Xdut.Xpump.tf_mf)={vdd} v(Xdut.Xpump.q_f)=0 v(Xdut.Xpump.q_f_b)={vdd}
+ v(Xdut.Xpump.phase)=0 v(Xdut.Xpump.phase_n)={vdd} v(Xdut.Xpump.timer_a)=0
+ v(Xdut.Xpump.timer_b)=0 v(Xdut.Xpump.late_a)={vdd} v(Xdut.Xpump.late_b)={vdd}
+ v(Xdut.Xpump.en_a)={vdd} v(Xdut.Xpump.en_b)={vdd} v(Xdut.Xpump.gp_a)=0 v(Xdut.Xpump.gp_b)=0
+ v(Xdut.Xpump.gpd)=0 v(Xdut.Xpump.gpd_x)={vdd} v(Xdut.Xpump.FB)=0

* Miller segments B and C float behind their open switches in power-down, so they start at VSS
.ic v(Xdut.YBP)=0 v(Xdut.YBN)=0 v(Xdut.YCP)=0 v(Xdut.YCN)=0 v(Xdut.ZBP)=0 v(Xdut.ZBN)=0
+ v(Xdut.ZCP)=0 v(Xdut.ZCN)=0

* default charge tolerance, gmin 1e-10 S and vntol 10 uV: at 0.1 pC Newton stalled on the pump's
* precharge edge
.option method=gear reltol=1e-4 klu rshunt=1e12 gmin=1e-10 vntol=1e-5
.control
set num_threads=1

* save every net of the boosted rail's blocks and of the switches it drives
save v(INP) v(INN) v(OUTP) v(OUTN) v(Xdut.PD) v(Xdut.PDB) v(Xdut.P1) v(Xdut.P1B) v(Xdut.P2)
+ v(Xdut.P2B) v(Xdut.VPP) v(Xdut.MGB) v(Xdut.MGC) v(Xdut.P1H) v(Xdut.P2H) v(Xdut.S1H) v(Xdut.S4H)
+ v(Xdut.AP) v(Xdut.AN) v(Xdut.GPP) v(Xdut.GPN) v(Xdut.VBNS) v(Xdut.VBPS) v(Xdut.YP) v(Xdut.YN)
+ v(Xdut.YBP) v(Xdut.YBN) v(Xdut.YCP) v(Xdut.YCN) v(Xdut.LAP) v(Xdut.LBP) v(Xdut.HAP) v(Xdut.HBP)
+ v(Xdut.LAN) v(Xdut.LBN) v(Xdut.HAN) v(Xdut.HBN) v(Xdut.ZBP) v(Xdut.ZBN) v(Xdut.ZCP) v(Xdut.ZCN)
+ v(Xdut.B1P) v(Xdut.B2P) v(Xdut.B3P) v(Xdut.B4P) v(Xdut.B1N) v(Xdut.B2N) v(Xdut.B3N) v(Xdut.B4N)
+ v(VDD) v(CLK) v(EN) v(VCM) v(Xdut.xpump.FB) v(Xdut.xpump.cf_dummy) v(Xdut.xpump.cf_o1)
+ v(Xdut.xpump.cf_o2) v(Xdut.xpump.cf_tail) v(Xdut.xpump.cf_x1) v(Xdut.xpump.cf_x2)
+ v(Xdut.xpump.chain_a1) v(Xdut.xpump.chain_a2) v(Xdut.xpump.chain_b1) v(Xdut.xpump.chain_b2)
+ v(Xdut.xpump.clk_f) v(Xdut.xpump.clk_f_s) v(Xdut.xpump.clk_r) v(Xdut.xpump.clk_r_b)
+ v(Xdut.xpump.clk_r_s) v(Xdut.xpump.cr_dummy) v(Xdut.xpump.cr_o1) v(Xdut.xpump.cr_o2)
+ v(Xdut.xpump.cr_tail) v(Xdut.xpump.cr_x1) v(Xdut.xpump.cr_x2) v(Xdut.xpump.div_top)
+ v(Xdut.xpump.drv_a) v(Xdut.xpump.drv_a_s) v(Xdut.xpump.drv_b) v(Xdut.xpump.drv_b_s)
+ v(Xdut.xpump.en_a) v(Xdut.xpump.en_a_b) v(Xdut.xpump.en_a_d) v(Xdut.xpump.en_a_i)
+ v(Xdut.xpump.en_a_n) v(Xdut.xpump.en_a_s) v(Xdut.xpump.en_b) v(Xdut.xpump.en_b_b)
+ v(Xdut.xpump.en_b_d) v(Xdut.xpump.en_b_i) v(Xdut.xpump.en_b_n) v(Xdut.xpump.en_b_s)
+ v(Xdut.xpump.gp_a) v(Xdut.xpump.gp_a_k) v(Xdut.xpump.gp_a_x) v(Xdut.xpump.gp_a_x_k)
+ v(Xdut.xpump.gp_b) v(Xdut.xpump.gp_b_k) v(Xdut.xpump.gp_b_x) v(Xdut.xpump.gp_b_x_k)
+ v(Xdut.xpump.gpd) v(Xdut.xpump.gpd_k) v(Xdut.xpump.gpd_x) v(Xdut.xpump.gpd_x_k)
+ v(Xdut.xpump.late_a) v(Xdut.xpump.late_b) v(Xdut.xpump.pd_i) v(Xdut.xpump.pd_j)
+ v(Xdut.xpump.phase) v(Xdut.xpump.phase_b) v(Xdut.xpump.phase_n) v(Xdut.xpump.pre_a)
+ v(Xdut.xpump.pre_b) v(Xdut.xpump.pre_tail) v(Xdut.xpump.pre_top) v(Xdut.xpump.pump_f)
+ v(Xdut.xpump.pump_r) v(Xdut.xpump.q_f) v(Xdut.xpump.q_f_b) v(Xdut.xpump.q_r) v(Xdut.xpump.q_r_b)
+ v(Xdut.xpump.tf_cb) v(Xdut.xpump.tf_m) v(Xdut.xpump.tf_mb) v(Xdut.xpump.tf_mf)
+ v(Xdut.xpump.tf_s) v(Xdut.xpump.timer_a) v(Xdut.xpump.timer_b) v(Xdut.xpump.top_a)
+ v(Xdut.xpump.top_b) v(Xdut.xpump.tr_cb) v(Xdut.xpump.tr_m) v(Xdut.xpump.tr_mb)
+ v(Xdut.xpump.tr_mf) v(Xdut.xpump.tr_s) v(Xdut.xgdrv.f1_i) v(Xdut.xgdrv.f1_n)
+ v(Xdut.xgdrv.f1_n_s) v(Xdut.xgdrv.f1_n_t) v(Xdut.xgdrv.f3_i) v(Xdut.xgdrv.f3_n)
+ v(Xdut.xgdrv.f3_n_s) v(Xdut.xgdrv.f3_n_t) v(Xdut.xgdrv.f4_i) v(Xdut.xgdrv.f4_n)
+ v(Xdut.xgdrv.f4_n_s) v(Xdut.xgdrv.f4_n_t) v(Xdut.xgdrv.mgb_a) v(Xdut.xgdrv.mgb_as)
+ v(Xdut.xgdrv.mgb_b) v(Xdut.xgdrv.mgb_bs) v(Xdut.xgdrv.mgb_c) v(Xdut.xgdrv.mgb_n)
+ v(Xdut.xgdrv.mgb_n_e) v(Xdut.xgdrv.mgb_n_h) v(Xdut.xgdrv.mgb_n_l) v(Xdut.xgdrv.mgb_n_s)
+ v(Xdut.xgdrv.mgc_a) v(Xdut.xgdrv.mgc_as) v(Xdut.xgdrv.mgc_b) v(Xdut.xgdrv.mgc_bs)
+ v(Xdut.xgdrv.mgc_c) v(Xdut.xgdrv.mgc_n) v(Xdut.xgdrv.mgc_n_e) v(Xdut.xgdrv.mgc_n_h)
+ v(Xdut.xgdrv.mgc_n_l) v(Xdut.xgdrv.mgc_n_s) v(Xdut.xgdrv.p1h_a) v(Xdut.xgdrv.p1h_as)
+ v(Xdut.xgdrv.p1h_b) v(Xdut.xgdrv.p1h_bs) v(Xdut.xgdrv.p1h_c) v(Xdut.xgdrv.p2h_a)
+ v(Xdut.xgdrv.p2h_as) v(Xdut.xgdrv.p2h_b) v(Xdut.xgdrv.p2h_bs) v(Xdut.xgdrv.p2h_c)
+ v(Xdut.xgdrv.r1_i) v(Xdut.xgdrv.r1_n) v(Xdut.xgdrv.r1_n_s) v(Xdut.xgdrv.r1_n_t)
+ v(Xdut.xgdrv.r2_i) v(Xdut.xgdrv.r2_n) v(Xdut.xgdrv.r2_n_s) v(Xdut.xgdrv.r2_n_t)
+ v(Xdut.xgdrv.r3_i) v(Xdut.xgdrv.r3_n) v(Xdut.xgdrv.r3_n_s) v(Xdut.xgdrv.r3_n_t)
+ v(Xdut.xgdrv.r4_i) v(Xdut.xgdrv.r4_n) v(Xdut.xgdrv.r4_n_s) v(Xdut.xgdrv.r4_n_t)
+ v(Xdut.xgdrv.s1_i) v(Xdut.xgdrv.s1_n) v(Xdut.xgdrv.s1_n_s) v(Xdut.xgdrv.s1_n_t)
+ v(Xdut.xgdrv.s1h_a) v(Xdut.xgdrv.s1h_as) v(Xdut.xgdrv.s1h_b) v(Xdut.xgdrv.s1h_bs)
+ v(Xdut.xgdrv.s1h_c) v(Xdut.xgdrv.s4h_a) v(Xdut.xgdrv.s4h_as) v(Xdut.xgdrv.s4h_b)
+ v(Xdut.xgdrv.s4h_bs) v(Xdut.xgdrv.s4h_c)
tran 0.2n 2950n 0 2n
set filetype=binary
write stress.raw
.endc
.end
