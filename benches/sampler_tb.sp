jalcmx sampler switch resistance and sampling settling

.options method=gear

* supply and sweep sources
* The input NMOS gates take the boosted rail at the pump's lowest regulated level.
vdd vdd 0 {vdd}
vpp vpp 0 1.45
vtg tg 0 0.6
vns ns 0 0.31

* hold the P1 switches on, 1 mV across each
* Port order: INP INN OUTP OUTN XP XN B1P..B4P B1N..B4N TP TN HP HN VCMI P1 P1B P1E P2 P2E S1H S1B
* S4H F1 F1B F3 F3B F4 F4B R1 R1B R2 R2B R3 R3B R4 R4B VDD VSS
xa tg tg tg tg ns ns a_b1p a_b2p a_b3p a_b4p a_b1n a_b2n a_b3n a_b4n a_tp a_tn a_hp a_hn ns
+ vdd 0 vdd 0 0 vpp 0 vpp 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 jalcmx_sampler
va_b1p a_b1p tg 1m
va_b2p a_b2p tg 1m
va_b3p a_b3p tg 1m
va_b4p a_b4p tg 1m
va_b1n a_b1n tg 1m
va_b2n a_b2n tg 1m
va_b3n a_b3n tg 1m
va_b4n a_b4n tg 1m
va_tp a_tp ns 1m
va_tn a_tn ns 1m
va_hp a_hp ns 1m
va_hn a_hn ns 1m

* hold the P2 switches on, every flip gate at once
xb tg tg tg tg ns ns b_b1p tg b_b3p b_b4p b_b1n tg b_b3n b_b4n b_tp b_tn b_hp b_hn ns
+ 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 jalcmx_sampler
vb_b1p b_b1p tg 1m
vb_b3p b_b3p tg 1m
vb_b4p b_b4p tg 1m
vb_b1n b_b1n tg 1m
vb_b3n b_b3n tg 1m
vb_b4n b_b4n tg 1m
vb_tp b_tp ns 1m
vb_tn b_tn ns 1m
vb_hp b_hp ns 1m
vb_hn b_hn ns 1m

* hold every short across the pair on
xc tg tg tg tg ns ns c_b1p c_b2p c_b3p c_b4p tg tg tg tg ns ns ns ns ns
+ 0 vdd 0 0 0 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 jalcmx_sampler
vc_b1p c_b1p tg 1m
vc_b2p c_b2p tg 1m
vc_b3p c_b3p tg 1m
vc_b4p c_b4p tg 1m

* sampling network with the gain capacitors at gain 2, whose schematic stands in for the drawn core's
.include $ROOT/build/xschem/jalcmx_caps.spice
xs s_inp s_inn s_outp s_outn s_xp s_xn s_b1p s_b2p s_b3p s_b4p s_b1n s_b2n s_b3n s_b4n s_tp s_tn s_hp s_hn
+ s_vcmi s_p1 s_p1b s_p1e s_p2 s_p2e s_p1h s_p1b s_p1h 0 vdd 0 vdd s_p2 s_p2b s_p2 s_p2b s_p2 s_p2b s_p2 s_p2b
+ 0 vdd vdd 0 jalcmx_sampler
xc s_b1p s_b2p s_b3p s_b4p s_b1n s_b2n s_b3n s_b4n s_tp s_tn s_hp s_hn s_outp s_outn 0 jalcmx_caps

* drive through 100 Ohm
* The input steps by full scale as the second P1 starts. Before it, the flipped group sits on the
* opposite output extreme, so its plate moves 0.375 V, more than the 0.25 V step.
vinp src_inp 0 pwl(0 0.475 100n 0.475 100.2n 0.725)
vinn src_inn 0 pwl(0 0.725 100n 0.725 100.2n 0.475)
rinp src_inp s_inp 100
rinn src_inn s_inn 100
voutp src_outp 0 0.35
voutn src_outn 0 0.85
routp src_outp s_outp 100
routn src_outn s_outn 100
vvcmi src_vcmi 0 0.22
rvcmi src_vcmi s_vcmi 100
rxp src_vcmi s_xp 100
rxn src_vcmi s_xn 100

* clocks, P1 0-45 ns, P2 50-95 ns, early phases open 0.5 ns ahead
* The gain-bank drivers' phases of gain 2 stand in as copies of P1 and P2.
vp1 c_p1 0 pulse({vdd} 0 45n 0.2n 0.2n 54.6n 100n)
vp1b c_p1b 0 pulse(0 {vdd} 45n 0.2n 0.2n 54.6n 100n)
vp1h c_p1h 0 pulse(1.45 0 45n 0.2n 0.2n 54.6n 100n)
vp1e c_p1e 0 pulse({vdd} 0 44.5n 0.2n 0.2n 55.1n 100n)
vp2 c_p2 0 pulse(0 {vdd} 50n 0.2n 0.2n 44.8n 100n)
vp2b c_p2b 0 pulse({vdd} 0 50n 0.2n 0.2n 44.8n 100n)
vp2e c_p2e 0 pulse(0 {vdd} 50n 0.2n 0.2n 44.3n 100n)
rp1 c_p1 s_p1 100
rp1b c_p1b s_p1b 100
rp1h c_p1h s_p1h 100
rp1e c_p1e s_p1e 100
rp2 c_p2 s_p2 100
rp2b c_p2b s_p2b 100
rp2e c_p2e s_p2e 100

.control
set num_threads=1

* sweep the transmission gates
option reltol=1e-4 abstol=1e-12 vntol=1e-6
echo "sampler_tb: TG sweep 0.35 to 0.85 V"
dc vtg 0.35 0.85 0.01
let rtg = vecmax(1m/abs(i(va_b1p)))
let rtg = max(rtg, vecmax(1m/abs(i(va_b2p))))
let rtg = max(rtg, vecmax(1m/abs(i(va_b3p))))
let rtg = max(rtg, vecmax(1m/abs(i(va_b4p))))
let rtg = max(rtg, vecmax(1m/abs(i(va_b1n))))
let rtg = max(rtg, vecmax(1m/abs(i(va_b2n))))
let rtg = max(rtg, vecmax(1m/abs(i(va_b3n))))
let rtg = max(rtg, vecmax(1m/abs(i(va_b4n))))
let rtg = max(rtg, vecmax(1m/abs(i(vb_b1p))))
let rtg = max(rtg, vecmax(1m/abs(i(vb_b3p))))
let rtg = max(rtg, vecmax(1m/abs(i(vb_b4p))))
let rtg = max(rtg, vecmax(1m/abs(i(vb_b1n))))
let rtg = max(rtg, vecmax(1m/abs(i(vb_b3n))))
let rtg = max(rtg, vecmax(1m/abs(i(vb_b4n))))
let rtg = max(rtg, vecmax(1m/abs(i(vc_b1p))))
let rtg = max(rtg, vecmax(1m/abs(i(vc_b2p))))
let rtg = max(rtg, vecmax(1m/abs(i(vc_b3p))))
let rtg = max(rtg, vecmax(1m/abs(i(vc_b4p))))
let tg_rmax_ohm = rtg
print tg_rmax_ohm

* check the NMOS switches at both ends of the X range
echo "sampler_tb: NMOS switches at 0 and 0.31 V"
dc vns 0 0.31 0.31
let rns = vecmax(1m/abs(i(va_tp)))
let rns = max(rns, vecmax(1m/abs(i(va_tn))))
let rns = max(rns, vecmax(1m/abs(i(va_hp))))
let rns = max(rns, vecmax(1m/abs(i(va_hn))))
let rns = max(rns, vecmax(1m/abs(i(vb_tp))))
let rns = max(rns, vecmax(1m/abs(i(vb_tn))))
let rns = max(rns, vecmax(1m/abs(i(vb_hp))))
let rns = max(rns, vecmax(1m/abs(i(vb_hn))))
let nsw_rmax_ohm = rns
print nsw_rmax_ohm

* run P1, P2 and a second P1
* Tighten the tolerances because the settling error is read at the 1e-6 V level. An absolute
* current tolerance of 1e-14 A held the transient at slow and cold for over 10 minutes.
option reltol=1e-5 abstol=1e-13 vntol=1e-8
echo "sampler_tb: sampling transient"
save v(s_b1p) v(s_b2p) v(s_b3p) v(s_b4p) v(s_tp) v(src_inp) v(src_vcmi) v(vdd) i(vp1) i(vp1b) i(vp1h) i(vp1e) i(vp2) i(vp2b) i(vp2e)
tran 10p 146n 0 50p

* compare every group with the ideal just before P1E falls
let ideal = v(src_inp) - v(src_vcmi)
let err1 = v(s_b1p) - v(s_tp) - ideal
let err2 = v(s_b2p) - v(s_tp) - ideal
let err3 = v(s_b3p) - v(s_tp) - ideal
let err4 = v(s_b4p) - v(s_tp) - ideal
meas tran err_g1 find err1 at=144.5n
meas tran err_g2 find err2 at=144.5n
meas tran err_g3 find err3 at=144.5n
meas tran err_g4 find err4 at=144.5n
let sample_error_pct = max(max(abs(err_g1), abs(err_g2)), max(abs(err_g3), abs(err_g4))) / 0.25 * 100
print sample_error_pct

* integrate the clock charge over one edge of each phase
meas tran vsupply find v(vdd) at=1n
meas tran q_p2 integ i(vp2) from=49.5n to=54n
meas tran q_p2b integ i(vp2b) from=49.5n to=54n
meas tran q_p2e integ i(vp2e) from=49.5n to=54n
meas tran q_p1 integ i(vp1) from=99.5n to=104n
meas tran q_p1b integ i(vp1b) from=99.5n to=104n
meas tran q_p1h integ i(vp1h) from=99.5n to=104n
meas tran q_p1e integ i(vp1e) from=99.5n to=104n
let cload_p1_ff = abs(q_p1) / vsupply * 1e15
let cload_p1b_ff = abs(q_p1b) / vsupply * 1e15
let cload_p1h_ff = abs(q_p1h) / 1.45 * 1e15
let cload_p1e_ff = abs(q_p1e) / vsupply * 1e15
let cload_p2_ff = abs(q_p2) / vsupply * 1e15
let cload_p2b_ff = abs(q_p2b) / vsupply * 1e15
let cload_p2e_ff = abs(q_p2e) / vsupply * 1e15
print cload_p1_ff
print cload_p1b_ff
print cload_p1h_ff
print cload_p1e_ff
print cload_p2_ff
print cload_p2b_ff
print cload_p2e_ff
.endc

.end
