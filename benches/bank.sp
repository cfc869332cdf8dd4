jalcmx gain-bank loop-gain and noise bench
* Written by benches/held_decks.py, edit that script instead

.include $ROOT/benches/held.inc
.param cycles=8

* KLU is left off here because it breaks .noise
* The sample and hold phase at gains 4 and 8 has the switch states of gain 2,
* so the loop bench covers it. Noise is taken in the amplify phase alone.
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* take the starting state of the low supply's temperature at the next reset
if $temp < -20
  alterparam corner_cold=1
else
  if $temp < 75
    alterparam corner_mid=1
  end
end

* run bank_amplify_g1 clocked from the steady state, then held
alterparam hold=1
alterparam gcode=0
reset
tran 0.2n 900n 0 2n
wrdata bank_amplify_g1_tran.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) v(XP) v(XN) v(HP) v(HN) v(B2P) v(B2N) v(VPP)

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
let reached = v(B1P)[last]
set targetb1p = $&reached
set tieb1p = $&reached
alter vtb1p dc = $tieb1p
alter rtb1p = 1e9
let reached = v(B1N)[last]
set targetb1n = $&reached
set tieb1n = $&reached
alter vtb1n dc = $tieb1n
alter rtb1n = 1e9
let reached = v(B2P)[last]
set targetb2p = $&reached
set tieb2p = $&reached
alter vtb2p dc = $tieb2p
alter rtb2p = 1e9
let reached = v(B2N)[last]
set targetb2n = $&reached
set tieb2n = $&reached
alter vtb2n dc = $tieb2n
alter rtb2n = 1e9
let reached = v(B3P)[last]
set targetb3p = $&reached
set tieb3p = $&reached
alter vtb3p dc = $tieb3p
alter rtb3p = 1e9
let reached = v(B3N)[last]
set targetb3n = $&reached
set tieb3n = $&reached
alter vtb3n dc = $tieb3n
alter rtb3n = 1e9
let reached = v(B4P)[last]
set targetb4p = $&reached
set tieb4p = $&reached
alter vtb4p dc = $tieb4p
alter rtb4p = 1e9
let reached = v(B4N)[last]
set targetb4n = $&reached
set tieb4n = $&reached
alter vtb4n dc = $tieb4n
alter rtb4n = 1e9
let reached = (v(ZBP) - v(OUTP))[last]
set targetzbp = $&reached
set tiezbp = $&reached
alter vtzbp dc = $tiezbp
alter rtzbp = 1e9
let reached = (v(ZBN) - v(OUTN))[last]
set targetzbn = $&reached
set tiezbn = $&reached
alter vtzbn dc = $tiezbn
alter rtzbn = 1e9
let reached = (v(ZCP) - v(OUTP))[last]
set targetzcp = $&reached
set tiezcp = $&reached
alter vtzcp dc = $tiezcp
alter rtzcp = 1e9
let reached = (v(ZCN) - v(OUTN))[last]
set targetzcn = $&reached
set tiezcn = $&reached
alter vtzcn dc = $tiezcn
alter rtzcn = 1e9
let reached = v(VPP)[last]
set targetpp = $&reached
set tiepp = $&reached
alter vtpp dc = $tiepp
alter rtpp = 1
let reached = v(Xpump.cr_o1)[last]
set targetcr1 = $&reached
set tiecr1 = $&reached
alter vtcr1 dc = $tiecr1
alter rtcr1 = 1000
let reached = v(Xpump.cr_o2)[last]
set targetcr2 = $&reached
set tiecr2 = $&reached
alter vtcr2 dc = $tiecr2
alter rtcr2 = 1000
let reached = v(Xpump.cf_o1)[last]
set targetcf1 = $&reached
set tiecf1 = $&reached
alter vtcf1 dc = $tiecf1
alter rtcf1 = 1000
let reached = v(Xpump.cf_o2)[last]
set targetcf2 = $&reached
set tiecf2 = $&reached
alter vtcf2 dc = $tiecf2
alter rtcf2 = 1000
let reached = v(Xpump.top_a)[last]
set targetta = $&reached
set tieta = $&reached
alter vtta dc = $tieta
alter rtta = 1e+06
let reached = v(Xpump.top_b)[last]
set targettb = $&reached
set tietb = $&reached
alter vttb dc = $tietb
alter rttb = 1e+06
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
let moved = $tieb1p + $targetb1p - v(B1P)
set tieb1p = $&moved
alter vtb1p dc = $tieb1p
let moved = $tieb1n + $targetb1n - v(B1N)
set tieb1n = $&moved
alter vtb1n dc = $tieb1n
let moved = $tieb2p + $targetb2p - v(B2P)
set tieb2p = $&moved
alter vtb2p dc = $tieb2p
let moved = $tieb2n + $targetb2n - v(B2N)
set tieb2n = $&moved
alter vtb2n dc = $tieb2n
let moved = $tieb3p + $targetb3p - v(B3P)
set tieb3p = $&moved
alter vtb3p dc = $tieb3p
let moved = $tieb3n + $targetb3n - v(B3N)
set tieb3n = $&moved
alter vtb3n dc = $tieb3n
let moved = $tieb4p + $targetb4p - v(B4P)
set tieb4p = $&moved
alter vtb4p dc = $tieb4p
let moved = $tieb4n + $targetb4n - v(B4N)
set tieb4n = $&moved
alter vtb4n dc = $tieb4n
let moved = $tiezbp + $targetzbp - (v(ZBP) - v(OUTP))
set tiezbp = $&moved
alter vtzbp dc = $tiezbp
let moved = $tiezbn + $targetzbn - (v(ZBN) - v(OUTN))
set tiezbn = $&moved
alter vtzbn dc = $tiezbn
let moved = $tiezcp + $targetzcp - (v(ZCP) - v(OUTP))
set tiezcp = $&moved
alter vtzcp dc = $tiezcp
let moved = $tiezcn + $targetzcn - (v(ZCN) - v(OUTN))
set tiezcn = $&moved
alter vtzcn dc = $tiezcn
let moved = $tiepp + $targetpp - v(VPP)
set tiepp = $&moved
alter vtpp dc = $tiepp
let moved = $tiecr1 + $targetcr1 - v(Xpump.cr_o1)
set tiecr1 = $&moved
alter vtcr1 dc = $tiecr1
let moved = $tiecr2 + $targetcr2 - v(Xpump.cr_o2)
set tiecr2 = $&moved
alter vtcr2 dc = $tiecr2
let moved = $tiecf1 + $targetcf1 - v(Xpump.cf_o1)
set tiecf1 = $&moved
alter vtcf1 dc = $tiecf1
let moved = $tiecf2 + $targetcf2 - v(Xpump.cf_o2)
set tiecf2 = $&moved
alter vtcf2 dc = $tiecf2
let moved = $tieta + $targetta - v(Xpump.top_a)
set tieta = $&moved
alter vtta dc = $tieta
let moved = $tietb + $targettb - v(Xpump.top_b)
set tietb = $&moved
alter vttb dc = $tietb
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
let moved = $tieb1p + $targetb1p - v(B1P)
set tieb1p = $&moved
alter vtb1p dc = $tieb1p
let moved = $tieb1n + $targetb1n - v(B1N)
set tieb1n = $&moved
alter vtb1n dc = $tieb1n
let moved = $tieb2p + $targetb2p - v(B2P)
set tieb2p = $&moved
alter vtb2p dc = $tieb2p
let moved = $tieb2n + $targetb2n - v(B2N)
set tieb2n = $&moved
alter vtb2n dc = $tieb2n
let moved = $tieb3p + $targetb3p - v(B3P)
set tieb3p = $&moved
alter vtb3p dc = $tieb3p
let moved = $tieb3n + $targetb3n - v(B3N)
set tieb3n = $&moved
alter vtb3n dc = $tieb3n
let moved = $tieb4p + $targetb4p - v(B4P)
set tieb4p = $&moved
alter vtb4p dc = $tieb4p
let moved = $tieb4n + $targetb4n - v(B4N)
set tieb4n = $&moved
alter vtb4n dc = $tieb4n
let moved = $tiezbp + $targetzbp - (v(ZBP) - v(OUTP))
set tiezbp = $&moved
alter vtzbp dc = $tiezbp
let moved = $tiezbn + $targetzbn - (v(ZBN) - v(OUTN))
set tiezbn = $&moved
alter vtzbn dc = $tiezbn
let moved = $tiezcp + $targetzcp - (v(ZCP) - v(OUTP))
set tiezcp = $&moved
alter vtzcp dc = $tiezcp
let moved = $tiezcn + $targetzcn - (v(ZCN) - v(OUTN))
set tiezcn = $&moved
alter vtzcn dc = $tiezcn
let moved = $tiepp + $targetpp - v(VPP)
set tiepp = $&moved
alter vtpp dc = $tiepp
let moved = $tiecr1 + $targetcr1 - v(Xpump.cr_o1)
set tiecr1 = $&moved
alter vtcr1 dc = $tiecr1
let moved = $tiecr2 + $targetcr2 - v(Xpump.cr_o2)
set tiecr2 = $&moved
alter vtcr2 dc = $tiecr2
let moved = $tiecf1 + $targetcf1 - v(Xpump.cf_o1)
set tiecf1 = $&moved
alter vtcf1 dc = $tiecf1
let moved = $tiecf2 + $targetcf2 - v(Xpump.cf_o2)
set tiecf2 = $&moved
alter vtcf2 dc = $tiecf2
let moved = $tieta + $targetta - v(Xpump.top_a)
set tieta = $&moved
alter vtta dc = $tieta
let moved = $tietb + $targettb - v(Xpump.top_b)
set tietb = $&moved
alter vttb dc = $tietb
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
let moved = $tieb1p + $targetb1p - v(B1P)
set tieb1p = $&moved
alter vtb1p dc = $tieb1p
let moved = $tieb1n + $targetb1n - v(B1N)
set tieb1n = $&moved
alter vtb1n dc = $tieb1n
let moved = $tieb2p + $targetb2p - v(B2P)
set tieb2p = $&moved
alter vtb2p dc = $tieb2p
let moved = $tieb2n + $targetb2n - v(B2N)
set tieb2n = $&moved
alter vtb2n dc = $tieb2n
let moved = $tieb3p + $targetb3p - v(B3P)
set tieb3p = $&moved
alter vtb3p dc = $tieb3p
let moved = $tieb3n + $targetb3n - v(B3N)
set tieb3n = $&moved
alter vtb3n dc = $tieb3n
let moved = $tieb4p + $targetb4p - v(B4P)
set tieb4p = $&moved
alter vtb4p dc = $tieb4p
let moved = $tieb4n + $targetb4n - v(B4N)
set tieb4n = $&moved
alter vtb4n dc = $tieb4n
let moved = $tiezbp + $targetzbp - (v(ZBP) - v(OUTP))
set tiezbp = $&moved
alter vtzbp dc = $tiezbp
let moved = $tiezbn + $targetzbn - (v(ZBN) - v(OUTN))
set tiezbn = $&moved
alter vtzbn dc = $tiezbn
let moved = $tiezcp + $targetzcp - (v(ZCP) - v(OUTP))
set tiezcp = $&moved
alter vtzcp dc = $tiezcp
let moved = $tiezcn + $targetzcn - (v(ZCN) - v(OUTN))
set tiezcn = $&moved
alter vtzcn dc = $tiezcn
let moved = $tiepp + $targetpp - v(VPP)
set tiepp = $&moved
alter vtpp dc = $tiepp
let moved = $tiecr1 + $targetcr1 - v(Xpump.cr_o1)
set tiecr1 = $&moved
alter vtcr1 dc = $tiecr1
let moved = $tiecr2 + $targetcr2 - v(Xpump.cr_o2)
set tiecr2 = $&moved
alter vtcr2 dc = $tiecr2
let moved = $tiecf1 + $targetcf1 - v(Xpump.cf_o1)
set tiecf1 = $&moved
alter vtcf1 dc = $tiecf1
let moved = $tiecf2 + $targetcf2 - v(Xpump.cf_o2)
set tiecf2 = $&moved
alter vtcf2 dc = $tiecf2
let moved = $tieta + $targetta - v(Xpump.top_a)
set tieta = $&moved
alter vtta dc = $tieta
let moved = $tietb + $targettb - v(Xpump.top_b)
set tietb = $&moved
alter vttb dc = $tietb
op
wrdata bank_amplify_g1_op.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) v(XP) v(XN) v(HP) v(HN) v(B2P) v(B2N) v(VPP)

* inject differentially
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 100 10g
wrdata bank_amplify_g1_dm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 100 10g
wrdata bank_amplify_g1_dm_i.txt i(VPRP) i(VPRN)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

* inject in common mode
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 20 100 10g
wrdata bank_amplify_g1_cm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 20 100 10g
wrdata bank_amplify_g1_cm_i.txt i(VPRP) i(VPRN)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

* differential output noise, whose spectrum lies one plot before the integrated one
noise v(OUTP,OUTN) VNREF dec 20 1k 1g
setplot previous
wrdata bank_amplify_g1_noise.txt onoise_spectrum

* run bank_amplify_g4 clocked from the steady state, then held
alterparam hold=1
alterparam gcode=2
reset
tran 0.2n 900n 0 2n
wrdata bank_amplify_g4_tran.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) v(XP) v(XN) v(HP) v(HN) v(B2P) v(B2N) v(VPP)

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
let reached = v(B1P)[last]
set targetb1p = $&reached
set tieb1p = $&reached
alter vtb1p dc = $tieb1p
alter rtb1p = 1e9
let reached = v(B1N)[last]
set targetb1n = $&reached
set tieb1n = $&reached
alter vtb1n dc = $tieb1n
alter rtb1n = 1e9
let reached = v(B2P)[last]
set targetb2p = $&reached
set tieb2p = $&reached
alter vtb2p dc = $tieb2p
alter rtb2p = 1e9
let reached = v(B2N)[last]
set targetb2n = $&reached
set tieb2n = $&reached
alter vtb2n dc = $tieb2n
alter rtb2n = 1e9
let reached = v(B3P)[last]
set targetb3p = $&reached
set tieb3p = $&reached
alter vtb3p dc = $tieb3p
alter rtb3p = 1e9
let reached = v(B3N)[last]
set targetb3n = $&reached
set tieb3n = $&reached
alter vtb3n dc = $tieb3n
alter rtb3n = 1e9
let reached = v(B4P)[last]
set targetb4p = $&reached
set tieb4p = $&reached
alter vtb4p dc = $tieb4p
alter rtb4p = 1e9
let reached = v(B4N)[last]
set targetb4n = $&reached
set tieb4n = $&reached
alter vtb4n dc = $tieb4n
alter rtb4n = 1e9
let reached = (v(ZBP) - v(OUTP))[last]
set targetzbp = $&reached
set tiezbp = $&reached
alter vtzbp dc = $tiezbp
alter rtzbp = 1e9
let reached = (v(ZBN) - v(OUTN))[last]
set targetzbn = $&reached
set tiezbn = $&reached
alter vtzbn dc = $tiezbn
alter rtzbn = 1e9
let reached = (v(ZCP) - v(OUTP))[last]
set targetzcp = $&reached
set tiezcp = $&reached
alter vtzcp dc = $tiezcp
alter rtzcp = 1e9
let reached = (v(ZCN) - v(OUTN))[last]
set targetzcn = $&reached
set tiezcn = $&reached
alter vtzcn dc = $tiezcn
alter rtzcn = 1e9
let reached = v(VPP)[last]
set targetpp = $&reached
set tiepp = $&reached
alter vtpp dc = $tiepp
alter rtpp = 1
let reached = v(Xpump.cr_o1)[last]
set targetcr1 = $&reached
set tiecr1 = $&reached
alter vtcr1 dc = $tiecr1
alter rtcr1 = 1000
let reached = v(Xpump.cr_o2)[last]
set targetcr2 = $&reached
set tiecr2 = $&reached
alter vtcr2 dc = $tiecr2
alter rtcr2 = 1000
let reached = v(Xpump.cf_o1)[last]
set targetcf1 = $&reached
set tiecf1 = $&reached
alter vtcf1 dc = $tiecf1
alter rtcf1 = 1000
let reached = v(Xpump.cf_o2)[last]
set targetcf2 = $&reached
set tiecf2 = $&reached
alter vtcf2 dc = $tiecf2
alter rtcf2 = 1000
let reached = v(Xpump.top_a)[last]
set targetta = $&reached
set tieta = $&reached
alter vtta dc = $tieta
alter rtta = 1e+06
let reached = v(Xpump.top_b)[last]
set targettb = $&reached
set tietb = $&reached
alter vttb dc = $tietb
alter rttb = 1e+06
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
let moved = $tieb1p + $targetb1p - v(B1P)
set tieb1p = $&moved
alter vtb1p dc = $tieb1p
let moved = $tieb1n + $targetb1n - v(B1N)
set tieb1n = $&moved
alter vtb1n dc = $tieb1n
let moved = $tieb2p + $targetb2p - v(B2P)
set tieb2p = $&moved
alter vtb2p dc = $tieb2p
let moved = $tieb2n + $targetb2n - v(B2N)
set tieb2n = $&moved
alter vtb2n dc = $tieb2n
let moved = $tieb3p + $targetb3p - v(B3P)
set tieb3p = $&moved
alter vtb3p dc = $tieb3p
let moved = $tieb3n + $targetb3n - v(B3N)
set tieb3n = $&moved
alter vtb3n dc = $tieb3n
let moved = $tieb4p + $targetb4p - v(B4P)
set tieb4p = $&moved
alter vtb4p dc = $tieb4p
let moved = $tieb4n + $targetb4n - v(B4N)
set tieb4n = $&moved
alter vtb4n dc = $tieb4n
let moved = $tiezbp + $targetzbp - (v(ZBP) - v(OUTP))
set tiezbp = $&moved
alter vtzbp dc = $tiezbp
let moved = $tiezbn + $targetzbn - (v(ZBN) - v(OUTN))
set tiezbn = $&moved
alter vtzbn dc = $tiezbn
let moved = $tiezcp + $targetzcp - (v(ZCP) - v(OUTP))
set tiezcp = $&moved
alter vtzcp dc = $tiezcp
let moved = $tiezcn + $targetzcn - (v(ZCN) - v(OUTN))
set tiezcn = $&moved
alter vtzcn dc = $tiezcn
let moved = $tiepp + $targetpp - v(VPP)
set tiepp = $&moved
alter vtpp dc = $tiepp
let moved = $tiecr1 + $targetcr1 - v(Xpump.cr_o1)
set tiecr1 = $&moved
alter vtcr1 dc = $tiecr1
let moved = $tiecr2 + $targetcr2 - v(Xpump.cr_o2)
set tiecr2 = $&moved
alter vtcr2 dc = $tiecr2
let moved = $tiecf1 + $targetcf1 - v(Xpump.cf_o1)
set tiecf1 = $&moved
alter vtcf1 dc = $tiecf1
let moved = $tiecf2 + $targetcf2 - v(Xpump.cf_o2)
set tiecf2 = $&moved
alter vtcf2 dc = $tiecf2
let moved = $tieta + $targetta - v(Xpump.top_a)
set tieta = $&moved
alter vtta dc = $tieta
let moved = $tietb + $targettb - v(Xpump.top_b)
set tietb = $&moved
alter vttb dc = $tietb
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
let moved = $tieb1p + $targetb1p - v(B1P)
set tieb1p = $&moved
alter vtb1p dc = $tieb1p
let moved = $tieb1n + $targetb1n - v(B1N)
set tieb1n = $&moved
alter vtb1n dc = $tieb1n
let moved = $tieb2p + $targetb2p - v(B2P)
set tieb2p = $&moved
alter vtb2p dc = $tieb2p
let moved = $tieb2n + $targetb2n - v(B2N)
set tieb2n = $&moved
alter vtb2n dc = $tieb2n
let moved = $tieb3p + $targetb3p - v(B3P)
set tieb3p = $&moved
alter vtb3p dc = $tieb3p
let moved = $tieb3n + $targetb3n - v(B3N)
set tieb3n = $&moved
alter vtb3n dc = $tieb3n
let moved = $tieb4p + $targetb4p - v(B4P)
set tieb4p = $&moved
alter vtb4p dc = $tieb4p
let moved = $tieb4n + $targetb4n - v(B4N)
set tieb4n = $&moved
alter vtb4n dc = $tieb4n
let moved = $tiezbp + $targetzbp - (v(ZBP) - v(OUTP))
set tiezbp = $&moved
alter vtzbp dc = $tiezbp
let moved = $tiezbn + $targetzbn - (v(ZBN) - v(OUTN))
set tiezbn = $&moved
alter vtzbn dc = $tiezbn
let moved = $tiezcp + $targetzcp - (v(ZCP) - v(OUTP))
set tiezcp = $&moved
alter vtzcp dc = $tiezcp
let moved = $tiezcn + $targetzcn - (v(ZCN) - v(OUTN))
set tiezcn = $&moved
alter vtzcn dc = $tiezcn
let moved = $tiepp + $targetpp - v(VPP)
set tiepp = $&moved
alter vtpp dc = $tiepp
let moved = $tiecr1 + $targetcr1 - v(Xpump.cr_o1)
set tiecr1 = $&moved
alter vtcr1 dc = $tiecr1
let moved = $tiecr2 + $targetcr2 - v(Xpump.cr_o2)
set tiecr2 = $&moved
alter vtcr2 dc = $tiecr2
let moved = $tiecf1 + $targetcf1 - v(Xpump.cf_o1)
set tiecf1 = $&moved
alter vtcf1 dc = $tiecf1
let moved = $tiecf2 + $targetcf2 - v(Xpump.cf_o2)
set tiecf2 = $&moved
alter vtcf2 dc = $tiecf2
let moved = $tieta + $targetta - v(Xpump.top_a)
set tieta = $&moved
alter vtta dc = $tieta
let moved = $tietb + $targettb - v(Xpump.top_b)
set tietb = $&moved
alter vttb dc = $tietb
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
let moved = $tieb1p + $targetb1p - v(B1P)
set tieb1p = $&moved
alter vtb1p dc = $tieb1p
let moved = $tieb1n + $targetb1n - v(B1N)
set tieb1n = $&moved
alter vtb1n dc = $tieb1n
let moved = $tieb2p + $targetb2p - v(B2P)
set tieb2p = $&moved
alter vtb2p dc = $tieb2p
let moved = $tieb2n + $targetb2n - v(B2N)
set tieb2n = $&moved
alter vtb2n dc = $tieb2n
let moved = $tieb3p + $targetb3p - v(B3P)
set tieb3p = $&moved
alter vtb3p dc = $tieb3p
let moved = $tieb3n + $targetb3n - v(B3N)
set tieb3n = $&moved
alter vtb3n dc = $tieb3n
let moved = $tieb4p + $targetb4p - v(B4P)
set tieb4p = $&moved
alter vtb4p dc = $tieb4p
let moved = $tieb4n + $targetb4n - v(B4N)
set tieb4n = $&moved
alter vtb4n dc = $tieb4n
let moved = $tiezbp + $targetzbp - (v(ZBP) - v(OUTP))
set tiezbp = $&moved
alter vtzbp dc = $tiezbp
let moved = $tiezbn + $targetzbn - (v(ZBN) - v(OUTN))
set tiezbn = $&moved
alter vtzbn dc = $tiezbn
let moved = $tiezcp + $targetzcp - (v(ZCP) - v(OUTP))
set tiezcp = $&moved
alter vtzcp dc = $tiezcp
let moved = $tiezcn + $targetzcn - (v(ZCN) - v(OUTN))
set tiezcn = $&moved
alter vtzcn dc = $tiezcn
let moved = $tiepp + $targetpp - v(VPP)
set tiepp = $&moved
alter vtpp dc = $tiepp
let moved = $tiecr1 + $targetcr1 - v(Xpump.cr_o1)
set tiecr1 = $&moved
alter vtcr1 dc = $tiecr1
let moved = $tiecr2 + $targetcr2 - v(Xpump.cr_o2)
set tiecr2 = $&moved
alter vtcr2 dc = $tiecr2
let moved = $tiecf1 + $targetcf1 - v(Xpump.cf_o1)
set tiecf1 = $&moved
alter vtcf1 dc = $tiecf1
let moved = $tiecf2 + $targetcf2 - v(Xpump.cf_o2)
set tiecf2 = $&moved
alter vtcf2 dc = $tiecf2
let moved = $tieta + $targetta - v(Xpump.top_a)
set tieta = $&moved
alter vtta dc = $tieta
let moved = $tietb + $targettb - v(Xpump.top_b)
set tietb = $&moved
alter vttb dc = $tietb
op
wrdata bank_amplify_g4_op.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) v(XP) v(XN) v(HP) v(HN) v(B2P) v(B2N) v(VPP)

* inject differentially
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 100 10g
wrdata bank_amplify_g4_dm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 100 10g
wrdata bank_amplify_g4_dm_i.txt i(VPRP) i(VPRN)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

* inject in common mode
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 20 100 10g
wrdata bank_amplify_g4_cm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 20 100 10g
wrdata bank_amplify_g4_cm_i.txt i(VPRP) i(VPRN)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

* differential output noise, whose spectrum lies one plot before the integrated one
noise v(OUTP,OUTN) VNREF dec 20 1k 1g
setplot previous
wrdata bank_amplify_g4_noise.txt onoise_spectrum

* run bank_amplify_g8 clocked from the steady state, then held
alterparam hold=1
alterparam gcode=3
reset
tran 0.2n 900n 0 2n
wrdata bank_amplify_g8_tran.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) v(XP) v(XN) v(HP) v(HN) v(B2P) v(B2N) v(VPP)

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
let reached = v(B1P)[last]
set targetb1p = $&reached
set tieb1p = $&reached
alter vtb1p dc = $tieb1p
alter rtb1p = 1e9
let reached = v(B1N)[last]
set targetb1n = $&reached
set tieb1n = $&reached
alter vtb1n dc = $tieb1n
alter rtb1n = 1e9
let reached = v(B2P)[last]
set targetb2p = $&reached
set tieb2p = $&reached
alter vtb2p dc = $tieb2p
alter rtb2p = 1e9
let reached = v(B2N)[last]
set targetb2n = $&reached
set tieb2n = $&reached
alter vtb2n dc = $tieb2n
alter rtb2n = 1e9
let reached = v(B3P)[last]
set targetb3p = $&reached
set tieb3p = $&reached
alter vtb3p dc = $tieb3p
alter rtb3p = 1e9
let reached = v(B3N)[last]
set targetb3n = $&reached
set tieb3n = $&reached
alter vtb3n dc = $tieb3n
alter rtb3n = 1e9
let reached = v(B4P)[last]
set targetb4p = $&reached
set tieb4p = $&reached
alter vtb4p dc = $tieb4p
alter rtb4p = 1e9
let reached = v(B4N)[last]
set targetb4n = $&reached
set tieb4n = $&reached
alter vtb4n dc = $tieb4n
alter rtb4n = 1e9
let reached = (v(ZBP) - v(OUTP))[last]
set targetzbp = $&reached
set tiezbp = $&reached
alter vtzbp dc = $tiezbp
alter rtzbp = 1e9
let reached = (v(ZBN) - v(OUTN))[last]
set targetzbn = $&reached
set tiezbn = $&reached
alter vtzbn dc = $tiezbn
alter rtzbn = 1e9
let reached = (v(ZCP) - v(OUTP))[last]
set targetzcp = $&reached
set tiezcp = $&reached
alter vtzcp dc = $tiezcp
alter rtzcp = 1e9
let reached = (v(ZCN) - v(OUTN))[last]
set targetzcn = $&reached
set tiezcn = $&reached
alter vtzcn dc = $tiezcn
alter rtzcn = 1e9
let reached = v(VPP)[last]
set targetpp = $&reached
set tiepp = $&reached
alter vtpp dc = $tiepp
alter rtpp = 1
let reached = v(Xpump.cr_o1)[last]
set targetcr1 = $&reached
set tiecr1 = $&reached
alter vtcr1 dc = $tiecr1
alter rtcr1 = 1000
let reached = v(Xpump.cr_o2)[last]
set targetcr2 = $&reached
set tiecr2 = $&reached
alter vtcr2 dc = $tiecr2
alter rtcr2 = 1000
let reached = v(Xpump.cf_o1)[last]
set targetcf1 = $&reached
set tiecf1 = $&reached
alter vtcf1 dc = $tiecf1
alter rtcf1 = 1000
let reached = v(Xpump.cf_o2)[last]
set targetcf2 = $&reached
set tiecf2 = $&reached
alter vtcf2 dc = $tiecf2
alter rtcf2 = 1000
let reached = v(Xpump.top_a)[last]
set targetta = $&reached
set tieta = $&reached
alter vtta dc = $tieta
alter rtta = 1e+06
let reached = v(Xpump.top_b)[last]
set targettb = $&reached
set tietb = $&reached
alter vttb dc = $tietb
alter rttb = 1e+06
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
let moved = $tieb1p + $targetb1p - v(B1P)
set tieb1p = $&moved
alter vtb1p dc = $tieb1p
let moved = $tieb1n + $targetb1n - v(B1N)
set tieb1n = $&moved
alter vtb1n dc = $tieb1n
let moved = $tieb2p + $targetb2p - v(B2P)
set tieb2p = $&moved
alter vtb2p dc = $tieb2p
let moved = $tieb2n + $targetb2n - v(B2N)
set tieb2n = $&moved
alter vtb2n dc = $tieb2n
let moved = $tieb3p + $targetb3p - v(B3P)
set tieb3p = $&moved
alter vtb3p dc = $tieb3p
let moved = $tieb3n + $targetb3n - v(B3N)
set tieb3n = $&moved
alter vtb3n dc = $tieb3n
let moved = $tieb4p + $targetb4p - v(B4P)
set tieb4p = $&moved
alter vtb4p dc = $tieb4p
let moved = $tieb4n + $targetb4n - v(B4N)
set tieb4n = $&moved
alter vtb4n dc = $tieb4n
let moved = $tiezbp + $targetzbp - (v(ZBP) - v(OUTP))
set tiezbp = $&moved
alter vtzbp dc = $tiezbp
let moved = $tiezbn + $targetzbn - (v(ZBN) - v(OUTN))
set tiezbn = $&moved
alter vtzbn dc = $tiezbn
let moved = $tiezcp + $targetzcp - (v(ZCP) - v(OUTP))
set tiezcp = $&moved
alter vtzcp dc = $tiezcp
let moved = $tiezcn + $targetzcn - (v(ZCN) - v(OUTN))
set tiezcn = $&moved
alter vtzcn dc = $tiezcn
let moved = $tiepp + $targetpp - v(VPP)
set tiepp = $&moved
alter vtpp dc = $tiepp
let moved = $tiecr1 + $targetcr1 - v(Xpump.cr_o1)
set tiecr1 = $&moved
alter vtcr1 dc = $tiecr1
let moved = $tiecr2 + $targetcr2 - v(Xpump.cr_o2)
set tiecr2 = $&moved
alter vtcr2 dc = $tiecr2
let moved = $tiecf1 + $targetcf1 - v(Xpump.cf_o1)
set tiecf1 = $&moved
alter vtcf1 dc = $tiecf1
let moved = $tiecf2 + $targetcf2 - v(Xpump.cf_o2)
set tiecf2 = $&moved
alter vtcf2 dc = $tiecf2
let moved = $tieta + $targetta - v(Xpump.top_a)
set tieta = $&moved
alter vtta dc = $tieta
let moved = $tietb + $targettb - v(Xpump.top_b)
set tietb = $&moved
alter vttb dc = $tietb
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
let moved = $tieb1p + $targetb1p - v(B1P)
set tieb1p = $&moved
alter vtb1p dc = $tieb1p
let moved = $tieb1n + $targetb1n - v(B1N)
set tieb1n = $&moved
alter vtb1n dc = $tieb1n
let moved = $tieb2p + $targetb2p - v(B2P)
set tieb2p = $&moved
alter vtb2p dc = $tieb2p
let moved = $tieb2n + $targetb2n - v(B2N)
set tieb2n = $&moved
alter vtb2n dc = $tieb2n
let moved = $tieb3p + $targetb3p - v(B3P)
set tieb3p = $&moved
alter vtb3p dc = $tieb3p
let moved = $tieb3n + $targetb3n - v(B3N)
set tieb3n = $&moved
alter vtb3n dc = $tieb3n
let moved = $tieb4p + $targetb4p - v(B4P)
set tieb4p = $&moved
alter vtb4p dc = $tieb4p
let moved = $tieb4n + $targetb4n - v(B4N)
set tieb4n = $&moved
alter vtb4n dc = $tieb4n
let moved = $tiezbp + $targetzbp - (v(ZBP) - v(OUTP))
set tiezbp = $&moved
alter vtzbp dc = $tiezbp
let moved = $tiezbn + $targetzbn - (v(ZBN) - v(OUTN))
set tiezbn = $&moved
alter vtzbn dc = $tiezbn
let moved = $tiezcp + $targetzcp - (v(ZCP) - v(OUTP))
set tiezcp = $&moved
alter vtzcp dc = $tiezcp
let moved = $tiezcn + $targetzcn - (v(ZCN) - v(OUTN))
set tiezcn = $&moved
alter vtzcn dc = $tiezcn
let moved = $tiepp + $targetpp - v(VPP)
set tiepp = $&moved
alter vtpp dc = $tiepp
let moved = $tiecr1 + $targetcr1 - v(Xpump.cr_o1)
set tiecr1 = $&moved
alter vtcr1 dc = $tiecr1
let moved = $tiecr2 + $targetcr2 - v(Xpump.cr_o2)
set tiecr2 = $&moved
alter vtcr2 dc = $tiecr2
let moved = $tiecf1 + $targetcf1 - v(Xpump.cf_o1)
set tiecf1 = $&moved
alter vtcf1 dc = $tiecf1
let moved = $tiecf2 + $targetcf2 - v(Xpump.cf_o2)
set tiecf2 = $&moved
alter vtcf2 dc = $tiecf2
let moved = $tieta + $targetta - v(Xpump.top_a)
set tieta = $&moved
alter vtta dc = $tieta
let moved = $tietb + $targettb - v(Xpump.top_b)
set tietb = $&moved
alter vttb dc = $tietb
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
let moved = $tieb1p + $targetb1p - v(B1P)
set tieb1p = $&moved
alter vtb1p dc = $tieb1p
let moved = $tieb1n + $targetb1n - v(B1N)
set tieb1n = $&moved
alter vtb1n dc = $tieb1n
let moved = $tieb2p + $targetb2p - v(B2P)
set tieb2p = $&moved
alter vtb2p dc = $tieb2p
let moved = $tieb2n + $targetb2n - v(B2N)
set tieb2n = $&moved
alter vtb2n dc = $tieb2n
let moved = $tieb3p + $targetb3p - v(B3P)
set tieb3p = $&moved
alter vtb3p dc = $tieb3p
let moved = $tieb3n + $targetb3n - v(B3N)
set tieb3n = $&moved
alter vtb3n dc = $tieb3n
let moved = $tieb4p + $targetb4p - v(B4P)
set tieb4p = $&moved
alter vtb4p dc = $tieb4p
let moved = $tieb4n + $targetb4n - v(B4N)
set tieb4n = $&moved
alter vtb4n dc = $tieb4n
let moved = $tiezbp + $targetzbp - (v(ZBP) - v(OUTP))
set tiezbp = $&moved
alter vtzbp dc = $tiezbp
let moved = $tiezbn + $targetzbn - (v(ZBN) - v(OUTN))
set tiezbn = $&moved
alter vtzbn dc = $tiezbn
let moved = $tiezcp + $targetzcp - (v(ZCP) - v(OUTP))
set tiezcp = $&moved
alter vtzcp dc = $tiezcp
let moved = $tiezcn + $targetzcn - (v(ZCN) - v(OUTN))
set tiezcn = $&moved
alter vtzcn dc = $tiezcn
let moved = $tiepp + $targetpp - v(VPP)
set tiepp = $&moved
alter vtpp dc = $tiepp
let moved = $tiecr1 + $targetcr1 - v(Xpump.cr_o1)
set tiecr1 = $&moved
alter vtcr1 dc = $tiecr1
let moved = $tiecr2 + $targetcr2 - v(Xpump.cr_o2)
set tiecr2 = $&moved
alter vtcr2 dc = $tiecr2
let moved = $tiecf1 + $targetcf1 - v(Xpump.cf_o1)
set tiecf1 = $&moved
alter vtcf1 dc = $tiecf1
let moved = $tiecf2 + $targetcf2 - v(Xpump.cf_o2)
set tiecf2 = $&moved
alter vtcf2 dc = $tiecf2
let moved = $tieta + $targetta - v(Xpump.top_a)
set tieta = $&moved
alter vtta dc = $tieta
let moved = $tietb + $targettb - v(Xpump.top_b)
set tietb = $&moved
alter vttb dc = $tietb
op
wrdata bank_amplify_g8_op.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) v(XP) v(XN) v(HP) v(HN) v(B2P) v(B2N) v(VPP)

* inject differentially
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 100 10g
wrdata bank_amplify_g8_dm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 100 10g
wrdata bank_amplify_g8_dm_i.txt i(VPRP) i(VPRN)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

* inject in common mode
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 20 100 10g
wrdata bank_amplify_g8_cm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 20 100 10g
wrdata bank_amplify_g8_cm_i.txt i(VPRP) i(VPRN)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

* differential output noise, whose spectrum lies one plot before the integrated one
noise v(OUTP,OUTN) VNREF dec 20 1k 1g
setplot previous
wrdata bank_amplify_g8_noise.txt onoise_spectrum

* run bank_hold_g1 clocked from the steady state, then held
alterparam hold=0
alterparam gcode=0
reset
tran 0.2n 900n 0 2n
wrdata bank_hold_g1_tran.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) v(XP) v(XN) v(HP) v(HN) v(B2P) v(B2N) v(VPP)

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
let reached = v(B1P)[last]
set targetb1p = $&reached
set tieb1p = $&reached
alter vtb1p dc = $tieb1p
alter rtb1p = 1e9
let reached = v(B1N)[last]
set targetb1n = $&reached
set tieb1n = $&reached
alter vtb1n dc = $tieb1n
alter rtb1n = 1e9
let reached = v(B2P)[last]
set targetb2p = $&reached
set tieb2p = $&reached
alter vtb2p dc = $tieb2p
alter rtb2p = 1e9
let reached = v(B2N)[last]
set targetb2n = $&reached
set tieb2n = $&reached
alter vtb2n dc = $tieb2n
alter rtb2n = 1e9
let reached = v(B3P)[last]
set targetb3p = $&reached
set tieb3p = $&reached
alter vtb3p dc = $tieb3p
alter rtb3p = 1e9
let reached = v(B3N)[last]
set targetb3n = $&reached
set tieb3n = $&reached
alter vtb3n dc = $tieb3n
alter rtb3n = 1e9
let reached = v(B4P)[last]
set targetb4p = $&reached
set tieb4p = $&reached
alter vtb4p dc = $tieb4p
alter rtb4p = 1e9
let reached = v(B4N)[last]
set targetb4n = $&reached
set tieb4n = $&reached
alter vtb4n dc = $tieb4n
alter rtb4n = 1e9
let reached = (v(ZBP) - v(OUTP))[last]
set targetzbp = $&reached
set tiezbp = $&reached
alter vtzbp dc = $tiezbp
alter rtzbp = 1e9
let reached = (v(ZBN) - v(OUTN))[last]
set targetzbn = $&reached
set tiezbn = $&reached
alter vtzbn dc = $tiezbn
alter rtzbn = 1e9
let reached = (v(ZCP) - v(OUTP))[last]
set targetzcp = $&reached
set tiezcp = $&reached
alter vtzcp dc = $tiezcp
alter rtzcp = 1e9
let reached = (v(ZCN) - v(OUTN))[last]
set targetzcn = $&reached
set tiezcn = $&reached
alter vtzcn dc = $tiezcn
alter rtzcn = 1e9
let reached = v(VPP)[last]
set targetpp = $&reached
set tiepp = $&reached
alter vtpp dc = $tiepp
alter rtpp = 1
let reached = v(Xpump.cr_o1)[last]
set targetcr1 = $&reached
set tiecr1 = $&reached
alter vtcr1 dc = $tiecr1
alter rtcr1 = 1000
let reached = v(Xpump.cr_o2)[last]
set targetcr2 = $&reached
set tiecr2 = $&reached
alter vtcr2 dc = $tiecr2
alter rtcr2 = 1000
let reached = v(Xpump.cf_o1)[last]
set targetcf1 = $&reached
set tiecf1 = $&reached
alter vtcf1 dc = $tiecf1
alter rtcf1 = 1000
let reached = v(Xpump.cf_o2)[last]
set targetcf2 = $&reached
set tiecf2 = $&reached
alter vtcf2 dc = $tiecf2
alter rtcf2 = 1000
let reached = v(Xpump.top_a)[last]
set targetta = $&reached
set tieta = $&reached
alter vtta dc = $tieta
alter rtta = 1e+06
let reached = v(Xpump.top_b)[last]
set targettb = $&reached
set tietb = $&reached
alter vttb dc = $tietb
alter rttb = 1e+06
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
let moved = $tieb1p + $targetb1p - v(B1P)
set tieb1p = $&moved
alter vtb1p dc = $tieb1p
let moved = $tieb1n + $targetb1n - v(B1N)
set tieb1n = $&moved
alter vtb1n dc = $tieb1n
let moved = $tieb2p + $targetb2p - v(B2P)
set tieb2p = $&moved
alter vtb2p dc = $tieb2p
let moved = $tieb2n + $targetb2n - v(B2N)
set tieb2n = $&moved
alter vtb2n dc = $tieb2n
let moved = $tieb3p + $targetb3p - v(B3P)
set tieb3p = $&moved
alter vtb3p dc = $tieb3p
let moved = $tieb3n + $targetb3n - v(B3N)
set tieb3n = $&moved
alter vtb3n dc = $tieb3n
let moved = $tieb4p + $targetb4p - v(B4P)
set tieb4p = $&moved
alter vtb4p dc = $tieb4p
let moved = $tieb4n + $targetb4n - v(B4N)
set tieb4n = $&moved
alter vtb4n dc = $tieb4n
let moved = $tiezbp + $targetzbp - (v(ZBP) - v(OUTP))
set tiezbp = $&moved
alter vtzbp dc = $tiezbp
let moved = $tiezbn + $targetzbn - (v(ZBN) - v(OUTN))
set tiezbn = $&moved
alter vtzbn dc = $tiezbn
let moved = $tiezcp + $targetzcp - (v(ZCP) - v(OUTP))
set tiezcp = $&moved
alter vtzcp dc = $tiezcp
let moved = $tiezcn + $targetzcn - (v(ZCN) - v(OUTN))
set tiezcn = $&moved
alter vtzcn dc = $tiezcn
let moved = $tiepp + $targetpp - v(VPP)
set tiepp = $&moved
alter vtpp dc = $tiepp
let moved = $tiecr1 + $targetcr1 - v(Xpump.cr_o1)
set tiecr1 = $&moved
alter vtcr1 dc = $tiecr1
let moved = $tiecr2 + $targetcr2 - v(Xpump.cr_o2)
set tiecr2 = $&moved
alter vtcr2 dc = $tiecr2
let moved = $tiecf1 + $targetcf1 - v(Xpump.cf_o1)
set tiecf1 = $&moved
alter vtcf1 dc = $tiecf1
let moved = $tiecf2 + $targetcf2 - v(Xpump.cf_o2)
set tiecf2 = $&moved
alter vtcf2 dc = $tiecf2
let moved = $tieta + $targetta - v(Xpump.top_a)
set tieta = $&moved
alter vtta dc = $tieta
let moved = $tietb + $targettb - v(Xpump.top_b)
set tietb = $&moved
alter vttb dc = $tietb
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
let moved = $tieb1p + $targetb1p - v(B1P)
set tieb1p = $&moved
alter vtb1p dc = $tieb1p
let moved = $tieb1n + $targetb1n - v(B1N)
set tieb1n = $&moved
alter vtb1n dc = $tieb1n
let moved = $tieb2p + $targetb2p - v(B2P)
set tieb2p = $&moved
alter vtb2p dc = $tieb2p
let moved = $tieb2n + $targetb2n - v(B2N)
set tieb2n = $&moved
alter vtb2n dc = $tieb2n
let moved = $tieb3p + $targetb3p - v(B3P)
set tieb3p = $&moved
alter vtb3p dc = $tieb3p
let moved = $tieb3n + $targetb3n - v(B3N)
set tieb3n = $&moved
alter vtb3n dc = $tieb3n
let moved = $tieb4p + $targetb4p - v(B4P)
set tieb4p = $&moved
alter vtb4p dc = $tieb4p
let moved = $tieb4n + $targetb4n - v(B4N)
set tieb4n = $&moved
alter vtb4n dc = $tieb4n
let moved = $tiezbp + $targetzbp - (v(ZBP) - v(OUTP))
set tiezbp = $&moved
alter vtzbp dc = $tiezbp
let moved = $tiezbn + $targetzbn - (v(ZBN) - v(OUTN))
set tiezbn = $&moved
alter vtzbn dc = $tiezbn
let moved = $tiezcp + $targetzcp - (v(ZCP) - v(OUTP))
set tiezcp = $&moved
alter vtzcp dc = $tiezcp
let moved = $tiezcn + $targetzcn - (v(ZCN) - v(OUTN))
set tiezcn = $&moved
alter vtzcn dc = $tiezcn
let moved = $tiepp + $targetpp - v(VPP)
set tiepp = $&moved
alter vtpp dc = $tiepp
let moved = $tiecr1 + $targetcr1 - v(Xpump.cr_o1)
set tiecr1 = $&moved
alter vtcr1 dc = $tiecr1
let moved = $tiecr2 + $targetcr2 - v(Xpump.cr_o2)
set tiecr2 = $&moved
alter vtcr2 dc = $tiecr2
let moved = $tiecf1 + $targetcf1 - v(Xpump.cf_o1)
set tiecf1 = $&moved
alter vtcf1 dc = $tiecf1
let moved = $tiecf2 + $targetcf2 - v(Xpump.cf_o2)
set tiecf2 = $&moved
alter vtcf2 dc = $tiecf2
let moved = $tieta + $targetta - v(Xpump.top_a)
set tieta = $&moved
alter vtta dc = $tieta
let moved = $tietb + $targettb - v(Xpump.top_b)
set tietb = $&moved
alter vttb dc = $tietb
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
let moved = $tieb1p + $targetb1p - v(B1P)
set tieb1p = $&moved
alter vtb1p dc = $tieb1p
let moved = $tieb1n + $targetb1n - v(B1N)
set tieb1n = $&moved
alter vtb1n dc = $tieb1n
let moved = $tieb2p + $targetb2p - v(B2P)
set tieb2p = $&moved
alter vtb2p dc = $tieb2p
let moved = $tieb2n + $targetb2n - v(B2N)
set tieb2n = $&moved
alter vtb2n dc = $tieb2n
let moved = $tieb3p + $targetb3p - v(B3P)
set tieb3p = $&moved
alter vtb3p dc = $tieb3p
let moved = $tieb3n + $targetb3n - v(B3N)
set tieb3n = $&moved
alter vtb3n dc = $tieb3n
let moved = $tieb4p + $targetb4p - v(B4P)
set tieb4p = $&moved
alter vtb4p dc = $tieb4p
let moved = $tieb4n + $targetb4n - v(B4N)
set tieb4n = $&moved
alter vtb4n dc = $tieb4n
let moved = $tiezbp + $targetzbp - (v(ZBP) - v(OUTP))
set tiezbp = $&moved
alter vtzbp dc = $tiezbp
let moved = $tiezbn + $targetzbn - (v(ZBN) - v(OUTN))
set tiezbn = $&moved
alter vtzbn dc = $tiezbn
let moved = $tiezcp + $targetzcp - (v(ZCP) - v(OUTP))
set tiezcp = $&moved
alter vtzcp dc = $tiezcp
let moved = $tiezcn + $targetzcn - (v(ZCN) - v(OUTN))
set tiezcn = $&moved
alter vtzcn dc = $tiezcn
let moved = $tiepp + $targetpp - v(VPP)
set tiepp = $&moved
alter vtpp dc = $tiepp
let moved = $tiecr1 + $targetcr1 - v(Xpump.cr_o1)
set tiecr1 = $&moved
alter vtcr1 dc = $tiecr1
let moved = $tiecr2 + $targetcr2 - v(Xpump.cr_o2)
set tiecr2 = $&moved
alter vtcr2 dc = $tiecr2
let moved = $tiecf1 + $targetcf1 - v(Xpump.cf_o1)
set tiecf1 = $&moved
alter vtcf1 dc = $tiecf1
let moved = $tiecf2 + $targetcf2 - v(Xpump.cf_o2)
set tiecf2 = $&moved
alter vtcf2 dc = $tiecf2
let moved = $tieta + $targetta - v(Xpump.top_a)
set tieta = $&moved
alter vtta dc = $tieta
let moved = $tietb + $targettb - v(Xpump.top_b)
set tietb = $&moved
alter vttb dc = $tietb
op
wrdata bank_hold_g1_op.txt v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) v(XP) v(XN) v(HP) v(HN) v(B2P) v(B2N) v(VPP)

* inject differentially
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 100 10g
wrdata bank_hold_g1_dm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 100 10g
wrdata bank_hold_g1_dm_i.txt i(VPRP) i(VPRN)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

* inject in common mode
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 20 100 10g
wrdata bank_hold_g1_cm_v.txt v(OUTP) v(OUTN)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 20 100 10g
wrdata bank_hold_g1_cm_i.txt i(VPRP) i(VPRN)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
.endc
.end
