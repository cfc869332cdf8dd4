jalcmx mid-rail switch resistance bench

.include $ROOT/benches/held.inc
.param cycles=8

* Each copy below repeats a switch of the core with its own W, L, fingers, junctions and bulk,
* gate at its on level, and sits at the level of the core's node that it passes, which an E
* source follows. Its two ends sit 5 mV either side of that level. The P side stands for
* both, because the input is zero.

* Miller switches at the first-stage output (XMSBP, XMSCP)
EMSB msb_n 0 AP 0 1
VMSBD msb_n msb_d -5m
VMSBS msb_s msb_n -5m
XMSB msb_d VPP msb_s 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
EMSC msc_n 0 AP 0 1
VMSCD msc_n msc_d -5m
VMSCS msc_s msc_n -5m
XMSC msc_d VPP msc_s 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* level-shift refresh at the first-stage output and the output PMOS gate (XMLS1P, XMLS5P)
ELSN ls_nmos_n 0 AP 0 1
VLSND ls_nmos_n ls_nmos_d -5m
VLSNS ls_nmos_s ls_nmos_n -5m
XLSN ls_nmos_d VPP ls_nmos_s 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ELSP ls_gate_n 0 GPP 0 1
VLSPD ls_gate_n ls_gate_d -5m
VLSPS ls_gate_s ls_gate_n -5m
XLSP ls_gate_d VPP ls_gate_s 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* level-shift reference side at VBNS and VBPS (XMLS2P, XMLS6P)
ELSBN ls_vbns_n 0 VBNS 0 1
VLSBND ls_vbns_n ls_vbns_d -5m
VLSBNS ls_vbns_s ls_vbns_n -5m
XLSBN ls_vbns_d VPP ls_vbns_s 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ELSBP ls_vbps_n 0 VBPS 0 1
VLSBPD ls_vbps_n ls_vbps_d -5m
VLSBPS ls_vbps_s ls_vbps_n -5m
XLSBP ls_vbps_d VPP ls_vbps_s 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CMFB transmission gates at the output and at VCM (XMRAP1N with XMRAP1P, XMRAP2N with XMRAP2P)
ECOUT cmfb_out_n 0 OUTP 0 1
VCOUTD cmfb_out_n cmfb_out_d -5m
VCOUTS cmfb_out_s cmfb_out_n -5m
XCOUTN cmfb_out_d VDD cmfb_out_s 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCOUTP cmfb_out_s 0 cmfb_out_d VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ECVCM cmfb_vcm_n 0 VCM 0 1
VCVCMD cmfb_vcm_n cmfb_vcm_d -5m
VCVCMS cmfb_vcm_s cmfb_vcm_n -5m
XCVCMN cmfb_vcm_d VDD cmfb_vcm_s 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCVCMP cmfb_vcm_s 0 cmfb_vcm_d VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CMFB NMOS switches at VCTRL and VBCM (XMRAP3, XMRAP4)
ECCTRL cmfb_vctrl_n 0 VCTRL 0 1
VCCTRLD cmfb_vctrl_n cmfb_vctrl_d -5m
VCCTRLS cmfb_vctrl_s cmfb_vctrl_n -5m
XCCTRL cmfb_vctrl_d VDD cmfb_vctrl_s 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ECBCM cmfb_vbcm_n 0 VBCM 0 1
VCBCMD cmfb_vbcm_n cmfb_vbcm_d -5m
VCBCMS cmfb_vbcm_s cmfb_vbcm_n -5m
XCBCM cmfb_vbcm_d VDD cmfb_vbcm_s 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* capacitors that the switches charge (XCMBP, XCMCP, XCRAP of the OTA, XCRAP of the CMFB)
XCMB 0 0 cap_cmim w=17.25u l=17.25u
XCMC 0 0 cap_cmim w=24.4u l=24.4u
XCLS 0 0 cap_cmim w=9.1u l=9.1u
XCCM 0 0 cap_cmim w=5.1u l=5.1u

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the pump for the deck's cycles, then hold the boosted rail at the mean of the last one
* through 1 Ohm, as the held decks do
tran 0.2n 805n 0 2n
meas tran rail avg v(VPP) from=705n to=805n
set rail = $&rail
alter vtpp dc = $rail
alter rtpp = 1
echo "switch: boosted rail $rail V"

* tie the top plates of the pump's flying capacitors, which the held clock leaves floating, and
* its comparators' outputs at the levels they reached, through 1 MOhm and 1 kOhm as the held
* decks do
meas tran level_ta find v(Xpump.top_a) at=805n
set level_ta = $&level_ta
alter vtta dc = $level_ta
alter rtta = 1e6
meas tran level_tb find v(Xpump.top_b) at=805n
set level_tb = $&level_tb
alter vttb dc = $level_tb
alter rttb = 1e6
meas tran level_cr1 find v(Xpump.cr_o1) at=805n
set level_cr1 = $&level_cr1
alter vtcr1 dc = $level_cr1
alter rtcr1 = 1e3
meas tran level_cr2 find v(Xpump.cr_o2) at=805n
set level_cr2 = $&level_cr2
alter vtcr2 dc = $level_cr2
alter rtcr2 = 1e3
meas tran level_cf1 find v(Xpump.cf_o1) at=805n
set level_cf1 = $&level_cf1
alter vtcf1 dc = $level_cf1
alter rtcf1 = 1e3
meas tran level_cf2 find v(Xpump.cf_o2) at=805n
set level_cf2 = $&level_cf2
alter vtcf2 dc = $level_cf2
alter rtcf2 = 1e3

* hold the amplify phase at gain 2, every Miller branch on
* The floating nodes take 1 MOhm ties for the operating point, so a leakage of nanoamperes
* moves them by millivolts only.
alter vselect dc = 1
alter rtxp = 1e6
alter rtxn = 1e6
alter rtvp = 1e6
alter rtvn = 1e6
alter rtgp = 1e6
alter rtgn = 1e6
alter rthp = 1e6
alter rthn = 1e6
echo "switch: stage operating point with the starting ties"
op

* tie each floating node at the charge that its refresh leaves
* The level-shift capacitor holds VBPS - VBNS, the control capacitor VBCM - VCM and the
* summing node returns to VCMI at zero input.
let shift = v(VBPS) - v(VBNS)
let control = v(VBCM) - v(VCM)
let summing = v(VCMI)
let settle = v(VCMI) - v(OUTP)
set shift = $&shift
set control = $&control
set summing = $&summing
set settle = $&settle
alter vtgp dc = $shift
alter vtgn dc = $shift
alter vtvp dc = $control
alter vtvn dc = $control
alter vthp dc = $summing
alter vthn dc = $summing
alter vtxp dc = $settle
alter vtxn dc = $settle
echo "switch: operating point with the refreshed ties"
op

* move the summing-node ties to the new output level
let settle = v(VCMI) - v(OUTP)
set settle = $&settle
alter vtxp dc = $settle
alter vtxn dc = $settle
echo "switch: final operating point"
op
echo "switch: first-stage output $&v(AP) V, output PMOS gate $&v(GPP) V, output $&v(OUTP) V"
echo "switch: VCTRL $&v(VCTRL) V, VBCM $&v(VBCM) V, summing node $&v(XP) V, VCMI $&v(VCMI) V"

* collect level, offset, current and capacitance of each copy
let cap_miller_b = @c.xcmb.c1[capacitance]
let cap_miller_c = @c.xcmc.c1[capacitance]
let cap_shift = @c.xcls.c1[capacitance]
let cap_cmfb = @c.xccm.c1[capacitance]

let msb_node = v(msb_n)
let msb_dv = v(msb_d) - v(msb_s)
let msb_i = i(vmsbd)
let msb_c = cap_miller_b
let msc_node = v(msc_n)
let msc_dv = v(msc_d) - v(msc_s)
let msc_i = i(vmscd)
let msc_c = cap_miller_c
let ls_nmos_node = v(ls_nmos_n)
let ls_nmos_dv = v(ls_nmos_d) - v(ls_nmos_s)
let ls_nmos_i = i(vlsnd)
let ls_nmos_c = cap_shift
let ls_gate_node = v(ls_gate_n)
let ls_gate_dv = v(ls_gate_d) - v(ls_gate_s)
let ls_gate_i = i(vlspd)
let ls_gate_c = cap_shift
let ls_vbns_node = v(ls_vbns_n)
let ls_vbns_dv = v(ls_vbns_d) - v(ls_vbns_s)
let ls_vbns_i = i(vlsbnd)
let ls_vbns_c = cap_shift
let ls_vbps_node = v(ls_vbps_n)
let ls_vbps_dv = v(ls_vbps_d) - v(ls_vbps_s)
let ls_vbps_i = i(vlsbpd)
let ls_vbps_c = cap_shift
let cmfb_out_node = v(cmfb_out_n)
let cmfb_out_dv = v(cmfb_out_d) - v(cmfb_out_s)
let cmfb_out_i = i(vcoutd)
let cmfb_out_c = cap_cmfb
let cmfb_vcm_node = v(cmfb_vcm_n)
let cmfb_vcm_dv = v(cmfb_vcm_d) - v(cmfb_vcm_s)
let cmfb_vcm_i = i(vcvcmd)
let cmfb_vcm_c = cap_cmfb
let cmfb_vctrl_node = v(cmfb_vctrl_n)
let cmfb_vctrl_dv = v(cmfb_vctrl_d) - v(cmfb_vctrl_s)
let cmfb_vctrl_i = i(vcctrld)
let cmfb_vctrl_c = cap_cmfb
let cmfb_vbcm_node = v(cmfb_vbcm_n)
let cmfb_vbcm_dv = v(cmfb_vbcm_d) - v(cmfb_vbcm_s)
let cmfb_vbcm_i = i(vcbcmd)
let cmfb_vbcm_c = cap_cmfb

wrdata switch_op.txt msb_node msb_dv msb_i msb_c msc_node msc_dv msc_i msc_c
+ ls_nmos_node ls_nmos_dv ls_nmos_i ls_nmos_c ls_gate_node ls_gate_dv ls_gate_i ls_gate_c
+ ls_vbns_node ls_vbns_dv ls_vbns_i ls_vbns_c ls_vbps_node ls_vbps_dv ls_vbps_i ls_vbps_c
+ cmfb_out_node cmfb_out_dv cmfb_out_i cmfb_out_c cmfb_vcm_node cmfb_vcm_dv cmfb_vcm_i cmfb_vcm_c
+ cmfb_vctrl_node cmfb_vctrl_dv cmfb_vctrl_i cmfb_vctrl_c cmfb_vbcm_node cmfb_vbcm_dv cmfb_vbcm_i cmfb_vbcm_c
+ v(GPP) v(AP) v(OUTP) v(VCTRL) v(XP) v(VBNS) v(VBPS) v(VBCM) v(VCM) v(VCMI) v(VPP)
.endc
.end
