jalcmx noise bench
* Written by benches/held_decks.py, edit that script instead

.include $ROOT/benches/held.inc

* KLU is left off here because it breaks .noise
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run noise_amplify clocked until settled, then held
tran 0.2n 2300n 0 1n
wrdata noise_amplify_tran.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)

* tie each floating node at the value it reached
let last = length(time) - 1
let reached = (v(XP) - v(OUTP))[last]
set targetxp = $&reached
set tiexp = $&reached
alter vtxp dc = $tiexp
alter rtxp = 1e9
let reached = (v(XN) - v(OUTN))[last]
set targetxn = $&reached
set tiexn = $&reached
alter vtxn dc = $tiexn
alter rtxn = 1e9
let reached = (v(VCTRL) - v(OUTP))[last]
set targetvp = $&reached
set tievp = $&reached
alter vtvp dc = $tievp
alter rtvp = 1e9
let reached = (v(VCTRL) - v(OUTN))[last]
set targetvn = $&reached
set tievn = $&reached
alter vtvn dc = $tievn
alter rtvn = 1e9
let reached = (v(GPP) - v(AP))[last]
set targetgp = $&reached
set tiegp = $&reached
alter vtgp dc = $tiegp
alter rtgp = 1e9
let reached = (v(GPN) - v(AN))[last]
set targetgn = $&reached
set tiegn = $&reached
alter vtgn dc = $tiegn
alter rtgn = 1e9
let reached = v(HP)[last]
set targethp = $&reached
set tiehp = $&reached
alter vthp dc = $tiehp
alter rthp = 1e9
let reached = v(HN)[last]
set targethn = $&reached
set tiehn = $&reached
alter vthn dc = $tiehn
alter rthn = 1e9
let reached = v(BSP)[last]
set targetbp = $&reached
set tiebp = $&reached
alter vtbp dc = $tiebp
alter rtbp = 1e9
let reached = v(BSN)[last]
set targetbn = $&reached
set tiebn = $&reached
alter vtbn dc = $tiebn
alter rtbn = 1e9
alter vselect dc = 1
op

* move each tie source by the leakage error, so the node sits where the transient left it
let moved = $tiexp + $targetxp - (v(XP) - v(OUTP))
set tiexp = $&moved
alter vtxp dc = $tiexp
let moved = $tiexn + $targetxn - (v(XN) - v(OUTN))
set tiexn = $&moved
alter vtxn dc = $tiexn
let moved = $tievp + $targetvp - (v(VCTRL) - v(OUTP))
set tievp = $&moved
alter vtvp dc = $tievp
let moved = $tievn + $targetvn - (v(VCTRL) - v(OUTN))
set tievn = $&moved
alter vtvn dc = $tievn
let moved = $tiegp + $targetgp - (v(GPP) - v(AP))
set tiegp = $&moved
alter vtgp dc = $tiegp
let moved = $tiegn + $targetgn - (v(GPN) - v(AN))
set tiegn = $&moved
alter vtgn dc = $tiegn
let moved = $tiehp + $targethp - v(HP)
set tiehp = $&moved
alter vthp dc = $tiehp
let moved = $tiehn + $targethn - v(HN)
set tiehn = $&moved
alter vthn dc = $tiehn
let moved = $tiebp + $targetbp - v(BSP)
set tiebp = $&moved
alter vtbp dc = $tiebp
let moved = $tiebn + $targetbn - v(BSN)
set tiebn = $&moved
alter vtbn dc = $tiebn
op
let moved = $tiexp + $targetxp - (v(XP) - v(OUTP))
set tiexp = $&moved
alter vtxp dc = $tiexp
let moved = $tiexn + $targetxn - (v(XN) - v(OUTN))
set tiexn = $&moved
alter vtxn dc = $tiexn
let moved = $tievp + $targetvp - (v(VCTRL) - v(OUTP))
set tievp = $&moved
alter vtvp dc = $tievp
let moved = $tievn + $targetvn - (v(VCTRL) - v(OUTN))
set tievn = $&moved
alter vtvn dc = $tievn
let moved = $tiegp + $targetgp - (v(GPP) - v(AP))
set tiegp = $&moved
alter vtgp dc = $tiegp
let moved = $tiegn + $targetgn - (v(GPN) - v(AN))
set tiegn = $&moved
alter vtgn dc = $tiegn
let moved = $tiehp + $targethp - v(HP)
set tiehp = $&moved
alter vthp dc = $tiehp
let moved = $tiehn + $targethn - v(HN)
set tiehn = $&moved
alter vthn dc = $tiehn
let moved = $tiebp + $targetbp - v(BSP)
set tiebp = $&moved
alter vtbp dc = $tiebp
let moved = $tiebn + $targetbn - v(BSN)
set tiebn = $&moved
alter vtbn dc = $tiebn
op
let moved = $tiexp + $targetxp - (v(XP) - v(OUTP))
set tiexp = $&moved
alter vtxp dc = $tiexp
let moved = $tiexn + $targetxn - (v(XN) - v(OUTN))
set tiexn = $&moved
alter vtxn dc = $tiexn
let moved = $tievp + $targetvp - (v(VCTRL) - v(OUTP))
set tievp = $&moved
alter vtvp dc = $tievp
let moved = $tievn + $targetvn - (v(VCTRL) - v(OUTN))
set tievn = $&moved
alter vtvn dc = $tievn
let moved = $tiegp + $targetgp - (v(GPP) - v(AP))
set tiegp = $&moved
alter vtgp dc = $tiegp
let moved = $tiegn + $targetgn - (v(GPN) - v(AN))
set tiegn = $&moved
alter vtgn dc = $tiegn
let moved = $tiehp + $targethp - v(HP)
set tiehp = $&moved
alter vthp dc = $tiehp
let moved = $tiehn + $targethn - v(HN)
set tiehn = $&moved
alter vthn dc = $tiehn
let moved = $tiebp + $targetbp - v(BSP)
set tiebp = $&moved
alter vtbp dc = $tiebp
let moved = $tiebn + $targetbn - v(BSN)
set tiebn = $&moved
alter vtbn dc = $tiebn
op
wrdata noise_amplify_op.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)

* differential output noise, whose spectrum lies one plot before the integrated one
noise v(OUTP,OUTN) VNREF dec 20 1k 1g
setplot previous
wrdata noise_amplify.txt onoise_spectrum

* repeat in the sample and hold phase
alterparam hold=0
reset
* run noise_hold clocked until settled, then held
tran 0.2n 2300n 0 1n
wrdata noise_hold_tran.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)

* tie each floating node at the value it reached
let last = length(time) - 1
let reached = (v(XP) - v(OUTP))[last]
set targetxp = $&reached
set tiexp = $&reached
alter vtxp dc = $tiexp
alter rtxp = 1e9
let reached = (v(XN) - v(OUTN))[last]
set targetxn = $&reached
set tiexn = $&reached
alter vtxn dc = $tiexn
alter rtxn = 1e9
let reached = (v(VCTRL) - v(OUTP))[last]
set targetvp = $&reached
set tievp = $&reached
alter vtvp dc = $tievp
alter rtvp = 1e9
let reached = (v(VCTRL) - v(OUTN))[last]
set targetvn = $&reached
set tievn = $&reached
alter vtvn dc = $tievn
alter rtvn = 1e9
let reached = (v(GPP) - v(AP))[last]
set targetgp = $&reached
set tiegp = $&reached
alter vtgp dc = $tiegp
alter rtgp = 1e9
let reached = (v(GPN) - v(AN))[last]
set targetgn = $&reached
set tiegn = $&reached
alter vtgn dc = $tiegn
alter rtgn = 1e9
let reached = v(HP)[last]
set targethp = $&reached
set tiehp = $&reached
alter vthp dc = $tiehp
alter rthp = 1e9
let reached = v(HN)[last]
set targethn = $&reached
set tiehn = $&reached
alter vthn dc = $tiehn
alter rthn = 1e9
let reached = v(BSP)[last]
set targetbp = $&reached
set tiebp = $&reached
alter vtbp dc = $tiebp
alter rtbp = 1e9
let reached = v(BSN)[last]
set targetbn = $&reached
set tiebn = $&reached
alter vtbn dc = $tiebn
alter rtbn = 1e9
alter vselect dc = 1
op

* move each tie source by the leakage error, so the node sits where the transient left it
let moved = $tiexp + $targetxp - (v(XP) - v(OUTP))
set tiexp = $&moved
alter vtxp dc = $tiexp
let moved = $tiexn + $targetxn - (v(XN) - v(OUTN))
set tiexn = $&moved
alter vtxn dc = $tiexn
let moved = $tievp + $targetvp - (v(VCTRL) - v(OUTP))
set tievp = $&moved
alter vtvp dc = $tievp
let moved = $tievn + $targetvn - (v(VCTRL) - v(OUTN))
set tievn = $&moved
alter vtvn dc = $tievn
let moved = $tiegp + $targetgp - (v(GPP) - v(AP))
set tiegp = $&moved
alter vtgp dc = $tiegp
let moved = $tiegn + $targetgn - (v(GPN) - v(AN))
set tiegn = $&moved
alter vtgn dc = $tiegn
let moved = $tiehp + $targethp - v(HP)
set tiehp = $&moved
alter vthp dc = $tiehp
let moved = $tiehn + $targethn - v(HN)
set tiehn = $&moved
alter vthn dc = $tiehn
let moved = $tiebp + $targetbp - v(BSP)
set tiebp = $&moved
alter vtbp dc = $tiebp
let moved = $tiebn + $targetbn - v(BSN)
set tiebn = $&moved
alter vtbn dc = $tiebn
op
let moved = $tiexp + $targetxp - (v(XP) - v(OUTP))
set tiexp = $&moved
alter vtxp dc = $tiexp
let moved = $tiexn + $targetxn - (v(XN) - v(OUTN))
set tiexn = $&moved
alter vtxn dc = $tiexn
let moved = $tievp + $targetvp - (v(VCTRL) - v(OUTP))
set tievp = $&moved
alter vtvp dc = $tievp
let moved = $tievn + $targetvn - (v(VCTRL) - v(OUTN))
set tievn = $&moved
alter vtvn dc = $tievn
let moved = $tiegp + $targetgp - (v(GPP) - v(AP))
set tiegp = $&moved
alter vtgp dc = $tiegp
let moved = $tiegn + $targetgn - (v(GPN) - v(AN))
set tiegn = $&moved
alter vtgn dc = $tiegn
let moved = $tiehp + $targethp - v(HP)
set tiehp = $&moved
alter vthp dc = $tiehp
let moved = $tiehn + $targethn - v(HN)
set tiehn = $&moved
alter vthn dc = $tiehn
let moved = $tiebp + $targetbp - v(BSP)
set tiebp = $&moved
alter vtbp dc = $tiebp
let moved = $tiebn + $targetbn - v(BSN)
set tiebn = $&moved
alter vtbn dc = $tiebn
op
let moved = $tiexp + $targetxp - (v(XP) - v(OUTP))
set tiexp = $&moved
alter vtxp dc = $tiexp
let moved = $tiexn + $targetxn - (v(XN) - v(OUTN))
set tiexn = $&moved
alter vtxn dc = $tiexn
let moved = $tievp + $targetvp - (v(VCTRL) - v(OUTP))
set tievp = $&moved
alter vtvp dc = $tievp
let moved = $tievn + $targetvn - (v(VCTRL) - v(OUTN))
set tievn = $&moved
alter vtvn dc = $tievn
let moved = $tiegp + $targetgp - (v(GPP) - v(AP))
set tiegp = $&moved
alter vtgp dc = $tiegp
let moved = $tiegn + $targetgn - (v(GPN) - v(AN))
set tiegn = $&moved
alter vtgn dc = $tiegn
let moved = $tiehp + $targethp - v(HP)
set tiehp = $&moved
alter vthp dc = $tiehp
let moved = $tiehn + $targethn - v(HN)
set tiehn = $&moved
alter vthn dc = $tiehn
let moved = $tiebp + $targetbp - v(BSP)
set tiebp = $&moved
alter vtbp dc = $tiebp
let moved = $tiebn + $targetbn - v(BSN)
set tiebn = $&moved
alter vtbn dc = $tiebn
op
wrdata noise_hold_op.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)

* differential output noise, whose spectrum lies one plot before the integrated one
noise v(OUTP,OUTN) VNREF dec 20 1k 1g
setplot previous
wrdata noise_hold.txt onoise_spectrum
.endc
.end
