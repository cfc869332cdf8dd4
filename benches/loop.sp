jalcmx loop-gain bench
* Written by benches/held_decks.py, edit that script instead

.include $ROOT/benches/held.inc

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run loop_amplify clocked until settled, then held
tran 0.2n 2800n 0 1n
wrdata loop_amplify_tran.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(Xota.GPP) v(Xota.GPN) v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)

* tie each floating node at the value it reached
let last = length(time) - 1
let tiexp = v(XP)[last]
alter vtxp dc = $&tiexp
alter rtxp = 1e9
let tiexn = v(XN)[last]
alter vtxn dc = $&tiexn
alter rtxn = 1e9
let tiehp = v(HP)[last]
alter vthp dc = $&tiehp
alter rthp = 1e9
let tiehn = v(HN)[last]
alter vthn dc = $&tiehn
alter rthn = 1e9
let tiebp = v(BSP)[last]
alter vtbp dc = $&tiebp
alter rtbp = 1e9
let tiebn = v(BSN)[last]
alter vtbn dc = $&tiebn
alter rtbn = 1e9
let tievc = v(VCTRL)[last]
alter vtvc dc = $&tievc
alter rtvc = 1e9
let tiegp = v(Xota.GPP)[last]
alter vtgp dc = $&tiegp
alter rtgp = 1e9
let tiegn = v(Xota.GPN)[last]
alter vtgn dc = $&tiegn
alter rtgn = 1e9
alter vselect dc = 1
op
wrdata loop_amplify_op.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(Xota.GPP) v(Xota.GPN) v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)

* inject differentially
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 10k 10g
wrdata loop_amplify_dm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 10k 10g
wrdata loop_amplify_dm_i.txt i(VPRP) i(VPRN)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

* inject in common mode
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 20 10k 10g
wrdata loop_amplify_cm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 20 10k 10g
wrdata loop_amplify_cm_i.txt i(VPRP) i(VPRN)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

* repeat in the sample and hold phase
alterparam hold=0
reset
* run loop_hold clocked until settled, then held
tran 0.2n 2800n 0 1n
wrdata loop_hold_tran.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(Xota.GPP) v(Xota.GPN) v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)

* tie each floating node at the value it reached
let last = length(time) - 1
let tiexp = v(XP)[last]
alter vtxp dc = $&tiexp
alter rtxp = 1e9
let tiexn = v(XN)[last]
alter vtxn dc = $&tiexn
alter rtxn = 1e9
let tiehp = v(HP)[last]
alter vthp dc = $&tiehp
alter rthp = 1e9
let tiehn = v(HN)[last]
alter vthn dc = $&tiehn
alter rthn = 1e9
let tiebp = v(BSP)[last]
alter vtbp dc = $&tiebp
alter rtbp = 1e9
let tiebn = v(BSN)[last]
alter vtbn dc = $&tiebn
alter rtbn = 1e9
let tievc = v(VCTRL)[last]
alter vtvc dc = $&tievc
alter rtvc = 1e9
let tiegp = v(Xota.GPP)[last]
alter vtgp dc = $&tiegp
alter rtgp = 1e9
let tiegn = v(Xota.GPN)[last]
alter vtgn dc = $&tiegn
alter rtgn = 1e9
alter vselect dc = 1
op
wrdata loop_hold_op.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(Xota.GPP) v(Xota.GPN) v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)

* inject differentially
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 10k 10g
wrdata loop_hold_dm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 10k 10g
wrdata loop_hold_dm_i.txt i(VPRP) i(VPRN)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

* inject in common mode
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 20 10k 10g
wrdata loop_hold_cm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 20 10k 10g
wrdata loop_hold_cm_i.txt i(VPRP) i(VPRN)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
.endc
.end
