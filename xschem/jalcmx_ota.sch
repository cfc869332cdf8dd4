v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -780 0 0 {name=p2 lab=INN}
C {opin.sym} -500 -800 0 0 {name=p3 lab=OUTP}
C {opin.sym} -500 -780 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 -760 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -600 -740 0 0 {name=p6 lab=VBCM}
C {ipin.sym} -600 -720 0 0 {name=p7 lab=VBP}
C {ipin.sym} -600 -700 0 0 {name=p8 lab=VBPC}
C {ipin.sym} -600 -680 0 0 {name=p9 lab=VBN}
C {ipin.sym} -600 -660 0 0 {name=p10 lab=VBNC}
C {ipin.sym} -600 -640 0 0 {name=p11 lab=VBNS}
C {ipin.sym} -600 -620 0 0 {name=p12 lab=VBPS}
C {ipin.sym} -600 -600 0 0 {name=p13 lab=P1H}
C {ipin.sym} -600 -580 0 0 {name=p14 lab=P2H}
C {ipin.sym} -600 -520 0 0 {name=p17 lab=PD}
C {ipin.sym} -600 -500 0 0 {name=p18 lab=PDB}
C {iopin.sym} -500 -760 0 0 {name=p19 lab=VDD}
C {iopin.sym} -500 -740 0 0 {name=p20 lab=VSS}
C {opin.sym} -500 -720 0 0 {name=p21 lab=AP}
C {opin.sym} -500 -700 0 0 {name=p22 lab=AN}
C {opin.sym} -500 -680 0 0 {name=p23 lab=GPP}
C {opin.sym} -500 -660 0 0 {name=p24 lab=GPN}
C {opin.sym} -400 -760 0 0 {name=p25 lab=TAIL}
C {opin.sym} -400 -740 0 0 {name=p26 lab=ZP}
C {opin.sym} -400 -720 0 0 {name=p27 lab=ZN}
C {opin.sym} -400 -700 0 0 {name=p28 lab=HAP}
C {opin.sym} -400 -680 0 0 {name=p29 lab=LAP}
C {opin.sym} -400 -660 0 0 {name=p30 lab=HBP}
C {opin.sym} -400 -640 0 0 {name=p31 lab=LBP}
C {opin.sym} -400 -620 0 0 {name=p32 lab=HAN}
C {opin.sym} -400 -600 0 0 {name=p33 lab=LAN}
C {opin.sym} -400 -580 0 0 {name=p34 lab=HBN}
C {opin.sym} -400 -560 0 0 {name=p35 lab=LBN}
C {ipin.sym} -400 -540 0 0 {name=p36 lab=MGB}
C {ipin.sym} -400 -520 0 0 {name=p37 lab=MGC}
C {opin.sym} -400 -500 0 0 {name=p38 lab=ZBP}
C {opin.sym} -400 -480 0 0 {name=p39 lab=ZBN}
C {opin.sym} -400 -460 0 0 {name=p40 lab=ZCP}
C {opin.sym} -400 -440 0 0 {name=p41 lab=ZCN}
C {opin.sym} -400 -420 0 0 {name=p42 lab=YP}
C {opin.sym} -400 -400 0 0 {name=p43 lab=YN}
C {opin.sym} -400 -380 0 0 {name=p44 lab=YBP}
C {opin.sym} -400 -360 0 0 {name=p45 lab=YBN}
C {opin.sym} -400 -340 0 0 {name=p46 lab=YCP}
C {opin.sym} -400 -320 0 0 {name=p47 lab=YCN}
T {first-stage outputs and output-gate plates brought out for the held-phase benches} -480 -690 0 0 0.2 0.2 {}
T {Input stage} 0 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MT l=1u w=106u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22.79p ad=20.14p ps=128.8u pd=110.6u}
C {lab_pin.sym} 220 -830 0 1 {name=lMTs lab=VDD}
C {lab_pin.sym} 180 -800 0 0 {name=lMTg lab=VBP}
C {lab_pin.sym} 220 -770 0 1 {name=lMTd lab=TAIL}
C {lab_pin.sym} 220 -800 0 1 {name=lMTb lab=VDD}
T {tail 155 uA, L 1u to match the replica's half-tail copy} 240 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.52p ad=9.12p ps=66.88u pd=50.28u}
C {lab_pin.sym} 20 -630 0 1 {name=lM1s lab=TAIL}
C {lab_pin.sym} -20 -600 0 0 {name=lM1g lab=INP}
C {lab_pin.sym} 20 -570 0 1 {name=lM1d lab=FP}
C {lab_pin.sym} 20 -600 0 1 {name=lM1b lab=TAIL}
T {gm/ID 12 at 78 uA for gm1 0.9 mS} 40 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M2 l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.52p ad=9.12p ps=66.88u pd=50.28u}
C {lab_pin.sym} 420 -630 0 1 {name=lM2s lab=TAIL}
C {lab_pin.sym} 380 -600 0 0 {name=lM2g lab=INN}
C {lab_pin.sym} 420 -570 0 1 {name=lM2d lab=FN}
C {lab_pin.sym} 420 -600 0 1 {name=lM2b lab=TAIL}
T {matched to M1} 440 -590 0 0 0.2 0.2 {}
T {Common-mode control pair} 800 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -800 0 0 {name=MTC l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.4p ad=30.4p ps=186.7u pd=166.1u}
C {lab_pin.sym} 1020 -830 0 1 {name=lMTCs lab=VDD}
C {lab_pin.sym} 980 -800 0 0 {name=lMTCg lab=VBP}
C {lab_pin.sym} 1020 -770 0 1 {name=lMTCd lab=TAILC}
C {lab_pin.sym} 1020 -800 0 1 {name=lMTCb lab=VDD}
T {238 uA, L 1u to match the replica's control copy} 1040 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MC1 l=0.3u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.64p ad=18.24p ps=117.2u pd=100.6u}
C {lab_pin.sym} 820 -630 0 1 {name=lMC1s lab=TAILC}
C {lab_pin.sym} 780 -600 0 0 {name=lMC1g lab=VCTRL}
C {lab_pin.sym} 820 -570 0 1 {name=lMC1d lab=DC}
C {lab_pin.sym} 820 -600 0 1 {name=lMC1b lab=TAILC}
T {as wide as MC2 and MC3 together, so the pair splits evenly at VCTRL = VBCM} 840 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MC2 l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.52p ad=9.12p ps=66.88u pd=50.28u}
C {lab_pin.sym} 1220 -630 0 1 {name=lMC2s lab=TAILC}
C {lab_pin.sym} 1180 -600 0 0 {name=lMC2g lab=VBCM}
C {lab_pin.sym} 1220 -570 0 1 {name=lMC2d lab=FP}
C {lab_pin.sym} 1220 -600 0 1 {name=lMC2b lab=TAILC}
T {59 uA into FP, control gm about 0.4 mS a fold node} 1240 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MC3 l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.52p ad=9.12p ps=66.88u pd=50.28u}
C {lab_pin.sym} 1620 -630 0 1 {name=lMC3s lab=TAILC}
C {lab_pin.sym} 1580 -600 0 0 {name=lMC3g lab=VBCM}
C {lab_pin.sym} 1620 -570 0 1 {name=lMC3d lab=FN}
C {lab_pin.sym} 1620 -600 0 1 {name=lMC3b lab=TAILC}
T {half of the VBCM side, feeds FN} 1640 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -600 0 0 {name=MCD l=3u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.56p ad=12.16p ps=83.64u pd=67.04u}
C {lab_pin.sym} 2020 -630 0 1 {name=lMCDd lab=DC}
C {lab_pin.sym} 1980 -600 0 0 {name=lMCDg lab=DC}
C {lab_pin.sym} 2020 -570 0 1 {name=lMCDs lab=VSS}
C {lab_pin.sym} 2020 -600 0 1 {name=lMCDb lab=VSS}
T {diode at the fold sink's density, so MC1's drain sits at the fold-node level and channel-length modulation does not unbalance the pair} 2040 -590 0 0 0.2 0.2 {}
T {Folded cascode} 0 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1 l=3u w=116u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=24.94p ad=22.04p ps=140.5u pd=120.6u}
C {lab_pin.sym} 20 -30 0 1 {name=lMS1d lab=FP}
C {lab_pin.sym} -20 0 0 0 {name=lMS1g lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=lMS1s lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=lMS1b lab=VSS}
T {215 uA, large gate for a small current mismatch, more than tail plus control share so the cascode never cuts off} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS2 l=3u w=116u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=24.94p ad=22.04p ps=140.5u pd=120.6u}
C {lab_pin.sym} 420 -30 0 1 {name=lMS2d lab=FN}
C {lab_pin.sym} 380 0 0 0 {name=lMS2g lab=VBN}
C {lab_pin.sym} 420 30 0 1 {name=lMS2s lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=lMS2b lab=VSS}
T {matched to MS1} 440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNC1 l=0.5u w=28.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.553p ad=5.415p ps=44.87u pd=30.02u}
C {lab_pin.sym} 20 -230 0 1 {name=lMNC1d lab=AP}
C {lab_pin.sym} -20 -200 0 0 {name=lMNC1g lab=VBNC}
C {lab_pin.sym} 20 -170 0 1 {name=lMNC1s lab=FP}
C {lab_pin.sym} 20 -200 0 1 {name=lMNC1b lab=VSS}
T {L 0.5 for gm/gds 15 against 10 at 0.2, W/L kept: DC gain +3.9 dB for the gain bank; the fold node stays at VBN} 40 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNC2 l=0.5u w=28.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.553p ad=5.415p ps=44.87u pd=30.02u}
C {lab_pin.sym} 420 -230 0 1 {name=lMNC2d lab=AN}
C {lab_pin.sym} 380 -200 0 0 {name=lMNC2g lab=VBNC}
C {lab_pin.sym} 420 -170 0 1 {name=lMNC2s lab=FN}
C {lab_pin.sym} 420 -200 0 1 {name=lMNC2b lab=VSS}
T {matched to MNC1} 440 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=ML1 l=1u w=53u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.72p ad=10.07p ps=73.55u pd=55.28u}
C {lab_pin.sym} 820 -330 0 1 {name=lML1s lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=lML1g lab=VBP}
C {lab_pin.sym} 820 -270 0 1 {name=lML1d lab=LP}
C {lab_pin.sym} 820 -300 0 1 {name=lML1b lab=VDD}
T {load 78 uA, half the tail, so both first-stage outputs slew at 43 V/us into Cm} 840 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=ML2 l=1u w=53u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.72p ad=10.07p ps=73.55u pd=55.28u}
C {lab_pin.sym} 1220 -330 0 1 {name=lML2s lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=lML2g lab=VBP}
C {lab_pin.sym} 1220 -270 0 1 {name=lML2d lab=LN}
C {lab_pin.sym} 1220 -300 0 1 {name=lML2b lab=VDD}
T {matched to ML1} 1240 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPC1 l=0.5u w=47.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.59p ad=9.025p ps=73.37u pd=49.02u}
C {lab_pin.sym} 820 -130 0 1 {name=lMPC1s lab=LP}
C {lab_pin.sym} 780 -100 0 0 {name=lMPC1g lab=VBPC}
C {lab_pin.sym} 820 -70 0 1 {name=lMPC1d lab=AP}
C {lab_pin.sym} 820 -100 0 1 {name=lMPC1b lab=VDD}
T {L 0.5 for the DC gain of the gain bank, W/L of the replica's load cascode} 840 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPC2 l=0.5u w=47.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.59p ad=9.025p ps=73.37u pd=49.02u}
C {lab_pin.sym} 1220 -130 0 1 {name=lMPC2s lab=LN}
C {lab_pin.sym} 1180 -100 0 0 {name=lMPC2g lab=VBPC}
C {lab_pin.sym} 1220 -70 0 1 {name=lMPC2d lab=AN}
C {lab_pin.sym} 1220 -100 0 1 {name=lMPC2b lab=VDD}
T {matched to MPC1} 1240 -90 0 0 0.2 0.2 {}
T {Class-AB output stage} 0 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2P l=0.2u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.1p ad=0.95p ps=10.4u pd=8.8u}
C {lab_pin.sym} 20 570 0 1 {name=lMN2Pd lab=OUTP}
C {lab_pin.sym} -20 600 0 0 {name=lMN2Pg lab=AP}
C {lab_pin.sym} 20 630 0 1 {name=lMN2Ps lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=lMN2Pb lab=VSS}
T {108 uA quiescent, ten replica fingers} 40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP2P l=0.2u w=16u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.52p ad=3.04p ps=23.6u pd=19.8u}
C {lab_pin.sym} 20 370 0 1 {name=lMP2Ps lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=lMP2Pg lab=GPP}
C {lab_pin.sym} 20 430 0 1 {name=lMP2Pd lab=OUTP}
C {lab_pin.sym} 20 400 0 1 {name=lMP2Pb lab=VDD}
T {gm2 1.5 to 2 mS with MN2P, ten replica fingers} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN2N l=0.2u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.1p ad=0.95p ps=10.4u pd=8.8u}
C {lab_pin.sym} 420 570 0 1 {name=lMN2Nd lab=OUTN}
C {lab_pin.sym} 380 600 0 0 {name=lMN2Ng lab=AN}
C {lab_pin.sym} 420 630 0 1 {name=lMN2Ns lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=lMN2Nb lab=VSS}
T {matched to MN2P} 440 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP2N l=0.2u w=16u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.52p ad=3.04p ps=23.6u pd=19.8u}
C {lab_pin.sym} 420 370 0 1 {name=lMP2Ns lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=lMP2Ng lab=GPN}
C {lab_pin.sym} 420 430 0 1 {name=lMP2Nd lab=OUTN}
C {lab_pin.sym} 420 400 0 1 {name=lMP2Nb lab=VDD}
T {matched to MP2P} 440 410 0 0 0.2 0.2 {}
T {Miller bank: segments A (0.45 pF, always on), B (0.45 pF) and C (0.9 pF), 1.8 pF at gains 1 and 2 and in every hold phase, 0.9 pF at gain 4 and 0.45 pF at gain 8 in the amplify phase, so Cm follows the feedback factor. A common resistor feeds branches sized for one time constant with their switches' resistance planned at 0.45 V, so the active branches act nearly as one capacitor with one nulling resistor. At the real first-stage level near 0.58 V the switches make branches B and C about a fifth slower than A at tt and more at slow; the sweep on the extraction at slow set the two values with the real switches.} 800 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CMAP model=cap_cmim w=17.25u l=17.25u m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=lCMAPa lab=ZP}
C {lab_pin.sym} 800 430 0 1 {name=lCMAPb lab=OUTP}
T {segment A, a quarter of 1.8 pF, the whole Cm at gain 8} 820 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RZ0P w=1u l=0.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=lRZ0Pa lab=AP}
C {lab_pin.sym} 1000 630 0 1 {name=lRZ0Pb lab=YP}
T {230 Ohm shared by every branch, kept by the Rz sweep on the extraction at slow with the boosted Miller switches} 1020 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RZAP w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 1 {name=lRZAPa lab=YP}
C {lab_pin.sym} 1000 430 0 1 {name=lRZAPb lab=ZP}
T {2.0 kOhm, 0.9 ns with 0.45 pF, the only branch at gain 8, from the Rz sweep on the extraction at slow} 1020 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CMBP model=cap_cmim w=17.25u l=17.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=lCMBPa lab=ZBP}
C {lab_pin.sym} 1200 430 0 1 {name=lCMBPb lab=OUTP}
T {segment B, on at gains 1, 2 and 4} 1220 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RZBP w=1u l=12.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 1 {name=lRZBPa lab=YBP}
C {lab_pin.sym} 1400 430 0 1 {name=lRZBPb lab=ZBP}
T {3.3 kOhm with its switch on the boosted rail inside it, from the Rz sweep on the extraction at slow} 1420 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MSBP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 1620 370 0 1 {name=lMSBPd lab=YBP}
C {lab_pin.sym} 1580 400 0 0 {name=lMSBPg lab=MGB}
C {lab_pin.sym} 1620 430 0 1 {name=lMSBPs lab=YP}
C {lab_pin.sym} 1620 400 0 1 {name=lMSBPb lab=VSS}
T {10 um: 556 Ohm at tt, 1.6 kOhm at slow, 10 kOhm at ss 1.14 V -40 C, because the first-stage output sits near 0.58 V, not 0.45 V as planned; no switch at the output end} 1640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CMCP model=cap_cmim w=24.4u l=24.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=lCMCPa lab=ZCP}
C {lab_pin.sym} 1800 430 0 1 {name=lCMCPb lab=OUTP}
T {segment C, half of 1.8 pF, on at gains 1 and 2} 1820 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=RZCP w=1u l=6.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 1 {name=lRZCPa lab=YCP}
C {lab_pin.sym} 2000 430 0 1 {name=lRZCPb lab=ZCP}
T {1.7 kOhm for twice the capacitance of branch B, with its switch on the boosted rail, from the Rz sweep on the extraction at slow} 2020 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MSCP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 2220 370 0 1 {name=lMSCPd lab=YCP}
C {lab_pin.sym} 2180 400 0 0 {name=lMSCPg lab=MGC}
C {lab_pin.sym} 2220 430 0 1 {name=lMSCPs lab=YP}
C {lab_pin.sym} 2220 400 0 1 {name=lMSCPb lab=VSS}
T {20 um: 278 Ohm at tt, 820 Ohm at slow, 5.2 kOhm at ss 1.14 V -40 C, near 0.58 V; no switch at the output end} 2240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 400 0 0 {name=CMAN model=cap_cmim w=17.25u l=17.25u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 370 0 1 {name=lCMANa lab=ZN}
C {lab_pin.sym} 2600 430 0 1 {name=lCMANb lab=OUTN}
T {segment A, a quarter of 1.8 pF, the whole Cm at gain 8} 2620 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=RZ0N w=1u l=0.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 1 {name=lRZ0Na lab=AN}
C {lab_pin.sym} 2800 630 0 1 {name=lRZ0Nb lab=YN}
T {230 Ohm shared by every branch, kept by the Rz sweep on the extraction at slow with the boosted Miller switches} 2820 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=RZAN w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 370 0 1 {name=lRZANa lab=YN}
C {lab_pin.sym} 2800 430 0 1 {name=lRZANb lab=ZN}
T {2.0 kOhm, 0.9 ns with 0.45 pF, the only branch at gain 8, from the Rz sweep on the extraction at slow} 2820 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 400 0 0 {name=CMBN model=cap_cmim w=17.25u l=17.25u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 1 {name=lCMBNa lab=ZBN}
C {lab_pin.sym} 3000 430 0 1 {name=lCMBNb lab=OUTN}
T {segment B, on at gains 1, 2 and 4} 3020 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 400 0 0 {name=RZBN w=1u l=12.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 370 0 1 {name=lRZBNa lab=YBN}
C {lab_pin.sym} 3200 430 0 1 {name=lRZBNb lab=ZBN}
T {3.3 kOhm with its switch on the boosted rail inside it, from the Rz sweep on the extraction at slow} 3220 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 400 0 0 {name=MSBN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 3420 370 0 1 {name=lMSBNd lab=YBN}
C {lab_pin.sym} 3380 400 0 0 {name=lMSBNg lab=MGB}
C {lab_pin.sym} 3420 430 0 1 {name=lMSBNs lab=YN}
C {lab_pin.sym} 3420 400 0 1 {name=lMSBNb lab=VSS}
T {10 um: 556 Ohm at tt, 1.6 kOhm at slow, 10 kOhm at ss 1.14 V -40 C, because the first-stage output sits near 0.58 V, not 0.45 V as planned; no switch at the output end} 3440 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 400 0 0 {name=CMCN model=cap_cmim w=24.4u l=24.4u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 370 0 1 {name=lCMCNa lab=ZCN}
C {lab_pin.sym} 3600 430 0 1 {name=lCMCNb lab=OUTN}
T {segment C, half of 1.8 pF, on at gains 1 and 2} 3620 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 400 0 0 {name=RZCN w=1u l=6.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 370 0 1 {name=lRZCNa lab=YCN}
C {lab_pin.sym} 3800 430 0 1 {name=lRZCNb lab=ZCN}
T {1.7 kOhm for twice the capacitance of branch B, with its switch on the boosted rail, from the Rz sweep on the extraction at slow} 3820 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 400 0 0 {name=MSCN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 4020 370 0 1 {name=lMSCNd lab=YCN}
C {lab_pin.sym} 3980 400 0 0 {name=lMSCNg lab=MGC}
C {lab_pin.sym} 4020 430 0 1 {name=lMSCNs lab=YN}
C {lab_pin.sym} 4020 400 0 1 {name=lMSCNb lab=VSS}
T {20 um: 278 Ohm at tt, 820 Ohm at slow, 5.2 kOhm at ss 1.14 V -40 C, near 0.58 V; no switch at the output end} 4040 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MPDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 670 0 1 {name=lMPDPd lab=AP}
C {lab_pin.sym} 780 700 0 0 {name=lMPDPg lab=PD}
C {lab_pin.sym} 820 730 0 1 {name=lMPDPs lab=VSS}
C {lab_pin.sym} 820 700 0 1 {name=lMPDPb lab=VSS}
T {holds the output NMOS off in power-down} 840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MPDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 670 0 1 {name=lMPDNd lab=AN}
C {lab_pin.sym} 1180 700 0 0 {name=lMPDNg lab=PD}
C {lab_pin.sym} 1220 730 0 1 {name=lMPDNs lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=lMPDNb lab=VSS}
T {minimum size} 1240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPUP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 870 0 1 {name=lMPUPs lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=lMPUPg lab=PDB}
C {lab_pin.sym} 820 930 0 1 {name=lMPUPd lab=GPP}
C {lab_pin.sym} 820 900 0 1 {name=lMPUPb lab=VDD}
T {holds the output PMOS off in power-down} 840 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPUN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 870 0 1 {name=lMPUNs lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=lMPUNg lab=PDB}
C {lab_pin.sym} 1220 930 0 1 {name=lMPUNd lab=GPN}
C {lab_pin.sym} 1220 900 0 1 {name=lMPUNb lab=VDD}
T {minimum size} 1240 910 0 0 0.2 0.2 {}
T {Switched-capacitor level shift} 0 1100 0 0 0.4 0.4 {}
T {Bank A joins the level shift in P1 and is refreshed to VBPS - VBNS in P2, bank B the other way round, so both phases load the stage alike. NMOS switches on the low plates and PMOS on the high plates, because each plate sits one gate-source voltage from a rail.} 0 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CLSP model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=lCLSPa lab=GPP}
C {lab_pin.sym} 0 1330 0 1 {name=lCLSPb lab=AP}
T {C_LS 0.5 pF, four times C_LR} 20 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=CRAP model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 1 {name=lCRAPa lab=HAP}
C {lab_pin.sym} 200 1330 0 1 {name=lCRAPb lab=LAP}
T {C_LR 125 fF, bank A} 220 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1300 0 0 {name=CRBP model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 1 {name=lCRBPa lab=HBP}
C {lab_pin.sym} 400 1330 0 1 {name=lCRBPb lab=LBP}
T {C_LR 125 fF, bank B} 420 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MLS1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1470 0 1 {name=lLS1Pd lab=LAP}
C {lab_pin.sym} -20 1500 0 0 {name=lLS1Pg lab=P1H}
C {lab_pin.sym} 20 1530 0 1 {name=lLS1Ps lab=AP}
C {lab_pin.sym} 20 1500 0 1 {name=lLS1Pb lab=VSS}
T {minimum, small injection, its gate on the boosted phase} 40 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MLS2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 1470 0 1 {name=lLS2Pd lab=LAP}
C {lab_pin.sym} 180 1500 0 0 {name=lLS2Pg lab=P2H}
C {lab_pin.sym} 220 1530 0 1 {name=lLS2Ps lab=VBNS}
C {lab_pin.sym} 220 1500 0 1 {name=lLS2Pb lab=VSS}
T {minimum, small injection, its gate on the boosted phase} 240 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MLS3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1470 0 1 {name=lLS3Pd lab=LBP}
C {lab_pin.sym} 380 1500 0 0 {name=lLS3Pg lab=P2H}
C {lab_pin.sym} 420 1530 0 1 {name=lLS3Ps lab=AP}
C {lab_pin.sym} 420 1500 0 1 {name=lLS3Pb lab=VSS}
T {minimum, small injection, its gate on the boosted phase} 440 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MLS4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 1470 0 1 {name=lLS4Pd lab=LBP}
C {lab_pin.sym} 580 1500 0 0 {name=lLS4Pg lab=P1H}
C {lab_pin.sym} 620 1530 0 1 {name=lLS4Ps lab=VBNS}
C {lab_pin.sym} 620 1500 0 1 {name=lLS4Pb lab=VSS}
T {minimum, small injection, its gate on the boosted phase} 640 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MLS5P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 1470 0 1 {name=lLS5Ps lab=HAP}
C {lab_pin.sym} 780 1500 0 0 {name=lLS5Pg lab=P1H}
C {lab_pin.sym} 820 1530 0 1 {name=lLS5Pd lab=GPP}
C {lab_pin.sym} 820 1500 0 1 {name=lLS5Pb lab=VSS}
T {minimum, its gate on the boosted phase} 840 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MLS6P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 1470 0 1 {name=lLS6Ps lab=HAP}
C {lab_pin.sym} 980 1500 0 0 {name=lLS6Pg lab=P2H}
C {lab_pin.sym} 1020 1530 0 1 {name=lLS6Pd lab=VBPS}
C {lab_pin.sym} 1020 1500 0 1 {name=lLS6Pb lab=VSS}
T {minimum, its gate on the boosted phase} 1040 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MLS7P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1470 0 1 {name=lLS7Ps lab=HBP}
C {lab_pin.sym} 1180 1500 0 0 {name=lLS7Pg lab=P2H}
C {lab_pin.sym} 1220 1530 0 1 {name=lLS7Pd lab=GPP}
C {lab_pin.sym} 1220 1500 0 1 {name=lLS7Pb lab=VSS}
T {minimum, its gate on the boosted phase} 1240 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MLS8P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 1470 0 1 {name=lLS8Ps lab=HBP}
C {lab_pin.sym} 1380 1500 0 0 {name=lLS8Pg lab=P1H}
C {lab_pin.sym} 1420 1530 0 1 {name=lLS8Pd lab=VBPS}
C {lab_pin.sym} 1420 1500 0 1 {name=lLS8Pb lab=VSS}
T {minimum, its gate on the boosted phase} 1440 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CLSN model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=lCLSNa lab=GPN}
C {lab_pin.sym} 0 1830 0 1 {name=lCLSNb lab=AN}
T {matched to CLSP} 20 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=CRAN model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=lCRANa lab=HAN}
C {lab_pin.sym} 200 1830 0 1 {name=lCRANb lab=LAN}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CRBN model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=lCRBNa lab=HBN}
C {lab_pin.sym} 400 1830 0 1 {name=lCRBNb lab=LBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MLS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1970 0 1 {name=lLS1Nd lab=LAN}
C {lab_pin.sym} -20 2000 0 0 {name=lLS1Ng lab=P1H}
C {lab_pin.sym} 20 2030 0 1 {name=lLS1Ns lab=AN}
C {lab_pin.sym} 20 2000 0 1 {name=lLS1Nb lab=VSS}
T {minimum, small injection, its gate on the boosted phase} 40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MLS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 1970 0 1 {name=lLS2Nd lab=LAN}
C {lab_pin.sym} 180 2000 0 0 {name=lLS2Ng lab=P2H}
C {lab_pin.sym} 220 2030 0 1 {name=lLS2Ns lab=VBNS}
C {lab_pin.sym} 220 2000 0 1 {name=lLS2Nb lab=VSS}
T {minimum, small injection, its gate on the boosted phase} 240 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MLS3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1970 0 1 {name=lLS3Nd lab=LBN}
C {lab_pin.sym} 380 2000 0 0 {name=lLS3Ng lab=P2H}
C {lab_pin.sym} 420 2030 0 1 {name=lLS3Ns lab=AN}
C {lab_pin.sym} 420 2000 0 1 {name=lLS3Nb lab=VSS}
T {minimum, small injection, its gate on the boosted phase} 440 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MLS4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 1970 0 1 {name=lLS4Nd lab=LBN}
C {lab_pin.sym} 580 2000 0 0 {name=lLS4Ng lab=P1H}
C {lab_pin.sym} 620 2030 0 1 {name=lLS4Ns lab=VBNS}
C {lab_pin.sym} 620 2000 0 1 {name=lLS4Nb lab=VSS}
T {minimum, small injection, its gate on the boosted phase} 640 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MLS5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 1970 0 1 {name=lLS5Ns lab=HAN}
C {lab_pin.sym} 780 2000 0 0 {name=lLS5Ng lab=P1H}
C {lab_pin.sym} 820 2030 0 1 {name=lLS5Nd lab=GPN}
C {lab_pin.sym} 820 2000 0 1 {name=lLS5Nb lab=VSS}
T {minimum, its gate on the boosted phase} 840 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=MLS6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 1970 0 1 {name=lLS6Ns lab=HAN}
C {lab_pin.sym} 980 2000 0 0 {name=lLS6Ng lab=P2H}
C {lab_pin.sym} 1020 2030 0 1 {name=lLS6Nd lab=VBPS}
C {lab_pin.sym} 1020 2000 0 1 {name=lLS6Nb lab=VSS}
T {minimum, its gate on the boosted phase} 1040 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MLS7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1970 0 1 {name=lLS7Ns lab=HBN}
C {lab_pin.sym} 1180 2000 0 0 {name=lLS7Ng lab=P2H}
C {lab_pin.sym} 1220 2030 0 1 {name=lLS7Nd lab=GPN}
C {lab_pin.sym} 1220 2000 0 1 {name=lLS7Nb lab=VSS}
T {minimum, its gate on the boosted phase} 1240 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=MLS8N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 1970 0 1 {name=lLS8Ns lab=HBN}
C {lab_pin.sym} 1380 2000 0 0 {name=lLS8Ng lab=P1H}
C {lab_pin.sym} 1420 2030 0 1 {name=lLS8Nd lab=VBPS}
C {lab_pin.sym} 1420 2000 0 1 {name=lLS8Nb lab=VSS}
T {minimum, its gate on the boosted phase} 1440 2010 0 0 0.2 0.2 {}
