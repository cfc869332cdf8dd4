jalcmx core loop-gain bench

* core in the amplify phase, bias from its own block
.include $ROOT/build/xschem/jalcmx_bias.spice
Xbias IREF EN VBN VBP VBNC VBPC VBNS VBPS VCMI VBCM PD PDB VDD 0 jalcmx_bias
* gain 2: group 4 flipped onto the outputs, groups 1 to 3 shorted across the pair, every Miller
* segment on
Xcore XP XN AMPP AMPN OUTP OUTN B1P B2P B3P OUTP B1N B2N B3N OUTN XP XN HP HN VCTRL VCM VBCM
+ VBP VBPC VBN VBNC VBNS VBPS P1 P1B P2 P2B P1H P2H PD PDB VPP VPP AP AN GPP GPN VDD 0
+ TAIL ZP ZN ZBP ZBN ZCP ZCN HAP LAP HBP LBP HAN LAN HBN LBN RAPC RAPO RANC RANO RBPC RBPO RBNC RBNO
+ YP YN YBP YBN YCP YCN
+ jalcmx_core

* loop probes between the amplifier outputs and their loads
VPRP AMPP OUTP DC 0 AC 0
VPRN AMPN OUTN DC 0 AC 0
IPRP 0 OUTP DC 0 AC 0
IPRN 0 OUTN DC 0 AC 0

* supply, enable and the amplify phase held
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 100
VP1 P1 0 0
VP1B P1B 0 {vdd}
VP2 P2 0 {vdd}
VP2B P2B 0 0
* the boosted rail of the switch driver, 1.5 V
VPP VPP 0 1.5
VP1H P1H 0 0
VP2H P2H 0 1.5

* references
IREF VDD IREF 10u
RIREF VDD IREF 10meg
VCMS VCMS 0 0.6
RVCM VCMS VCM 100

* sampling switches of the amplify phase, at the on-resistance of the sampler's gates
RSHORT1 B1P B1N 2k
RSHORT2 B2P B2N 2k
RSHORT3 B3P B3N 1k
RHP HP VCMI 500
RHN HN VCMI 500

* ADC sampling load, tracking
XCSP OUTP 0 cap_cmim w=25.8u l=25.8u
XCSN OUTN 0 cap_cmim w=25.8u l=25.8u

* ties for the floating nodes, 10 MOhm across the capacitor that holds each one
* Junction leakage at 125 C moves a node on 1 GOhm by a few hundred millivolts, so the ties
* are lower here, which still puts their poles near 30 kHz, far below the crossover.
* The tie levels are those that the switched capacitors set in operation: X at VCMI and
* VCTRL at VBCM for an output at VCM, and the output gate VBPS - VBNS above the first-stage
* output.
RTXP XP TXP 10meg noisy=0
BTXP TXP 0 V=v(OUTP)+v(VCMI)-v(VCM)
RTXN XN TXN 10meg noisy=0
BTXN TXN 0 V=v(OUTN)+v(VCMI)-v(VCM)
RTVP VCTRL TVP 10meg noisy=0
BTVP TVP 0 V=v(OUTP)+v(VBCM)-v(VCM)
RTVN VCTRL TVN 10meg noisy=0
BTVN TVN 0 V=v(OUTN)+v(VBCM)-v(VCM)
RTGP GPP TGP 10meg noisy=0
BTGP TGP 0 V=v(AP)+v(VBPS)-v(VBNS)
RTGN GPN TGN 10meg noisy=0
BTGN TGN 0 V=v(AN)+v(VBPS)-v(VBNS)
RTB1 B1P TB 10meg noisy=0
RTB2 B2P TB 10meg noisy=0
RTB3 B3P TB 10meg noisy=0
VTB TB 0 0.6

* start the operating point from normal levels, away from the state with both outputs at a rail
.nodeset v(OUTP)=0.6 v(OUTN)=0.6 v(VCTRL)=0.3 v(XP)=0.22 v(XN)=0.22 v(AP)=0.56 v(AN)=0.56
+ v(GPP)=0.63 v(GPN)=0.63

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata core_op.txt v(OUTP) v(OUTN) v(XP) v(XN) v(VCTRL) v(AP) v(AN) v(GPP) v(GPN) v(VBPS) v(VBNS)

* inject differentially
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 100 10g
wrdata core_dm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 100 10g
wrdata core_dm_i.txt i(VPRP) i(VPRN)
.endc
.end
