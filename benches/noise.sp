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
tran 0.2n 2800n 0 1n
wrdata noise_amplify_tran.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(Xota.GPP) v(Xota.GPN) v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)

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
wrdata noise_amplify_op.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(Xota.GPP) v(Xota.GPN) v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)

* differential output noise
noise v(OUTP,OUTN) VCMS dec 20 1k 1g
setplot noise1
wrdata noise_amplify.txt onoise_spectrum

* repeat in the sample and hold phase
alterparam hold=0
reset
* run noise_hold clocked until settled, then held
tran 0.2n 2800n 0 1n
wrdata noise_hold_tran.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(Xota.GPP) v(Xota.GPN) v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)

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
wrdata noise_hold_op.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(Xota.GPP) v(Xota.GPN) v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)

* differential output noise
noise v(OUTP,OUTN) VCMS dec 20 1k 1g
setplot noise3
wrdata noise_hold.txt onoise_spectrum
.endc
.end
