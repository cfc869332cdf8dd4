v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=IREF}
C {ipin.sym} -600 -780 0 0 {name=p2 lab=EN}
C {opin.sym} -500 -800 0 0 {name=p3 lab=VBN}
C {opin.sym} -500 -780 0 0 {name=p4 lab=VBP}
C {opin.sym} -500 -760 0 0 {name=p5 lab=VBNC}
C {opin.sym} -500 -740 0 0 {name=p6 lab=VBPC}
C {opin.sym} -500 -720 0 0 {name=p7 lab=VBNS}
C {opin.sym} -500 -700 0 0 {name=p8 lab=VBPS}
C {opin.sym} -500 -680 0 0 {name=p9 lab=VCMI}
C {opin.sym} -500 -660 0 0 {name=p10 lab=VBCM}
C {opin.sym} -500 -640 0 0 {name=p11 lab=PD}
C {opin.sym} -500 -620 0 0 {name=p12 lab=PDB}
C {iopin.sym} -600 -760 0 0 {name=p13 lab=VDD}
C {iopin.sym} -600 -740 0 0 {name=p14 lab=VSS}
T {Enable} 0 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -830 0 1 {name=lI1Ps lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=lI1Pg lab=EN}
C {lab_pin.sym} 20 -770 0 1 {name=lI1Pd lab=PD}
C {lab_pin.sym} 20 -800 0 1 {name=lI1Pb lab=VDD}
T {drives a few switch gates} 40 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -680 0 1 {name=lI1Nd lab=PD}
C {lab_pin.sym} -20 -650 0 0 {name=lI1Ng lab=EN}
C {lab_pin.sym} 20 -620 0 1 {name=lI1Ns lab=VSS}
C {lab_pin.sym} 20 -650 0 1 {name=lI1Nb lab=VSS}
T {drives a few switch gates} 40 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -830 0 1 {name=lI2Ps lab=VDD}
C {lab_pin.sym} 280 -800 0 0 {name=lI2Pg lab=PD}
C {lab_pin.sym} 320 -770 0 1 {name=lI2Pd lab=PDB}
C {lab_pin.sym} 320 -800 0 1 {name=lI2Pb lab=VDD}
T {drives a few switch gates} 340 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -650 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -680 0 1 {name=lI2Nd lab=PDB}
C {lab_pin.sym} 280 -650 0 0 {name=lI2Ng lab=PD}
C {lab_pin.sym} 320 -620 0 1 {name=lI2Ns lab=VSS}
C {lab_pin.sym} 320 -650 0 1 {name=lI2Nb lab=VSS}
T {Reference input} 0 -500 0 0 0.4 0.4 {}
T {The IREF diode stays on in power-down, so the pin keeps its level and the bench source does not pull it to the rail.} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -380 0 1 {name=lM0d lab=IREF}
C {lab_pin.sym} -20 -350 0 0 {name=lM0g lab=IREF}
C {lab_pin.sym} 20 -320 0 1 {name=lM0s lab=VSS}
C {lab_pin.sym} 20 -350 0 1 {name=lM0b lab=VSS}
T {10 uA bias unit, gm/ID 10} 40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -350 0 0 {name=MT0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -380 0 1 {name=lT0Nd lab=IREF}
C {lab_pin.sym} 280 -350 0 0 {name=lT0Ng lab=PDB}
C {lab_pin.sym} 320 -320 0 1 {name=lT0Ns lab=GN}
C {lab_pin.sym} 320 -350 0 1 {name=lT0Nb lab=VSS}
T {gate line pass gate} 340 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -350 0 0 {name=MT0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -380 0 1 {name=lT0Ps lab=IREF}
C {lab_pin.sym} 580 -350 0 0 {name=lT0Pg lab=PD}
C {lab_pin.sym} 620 -320 0 1 {name=lT0Pd lab=GN}
C {lab_pin.sym} 620 -350 0 1 {name=lT0Pb lab=VDD}
T {gate line pass gate} 640 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -350 0 0 {name=MPD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 -380 0 1 {name=lPD0d lab=GN}
C {lab_pin.sym} 880 -350 0 0 {name=lPD0g lab=PD}
C {lab_pin.sym} 920 -320 0 1 {name=lPD0s lab=VSS}
C {lab_pin.sym} 920 -350 0 1 {name=lPD0b lab=VSS}
T {off in power-down} 940 -340 0 0 0.2 0.2 {}
T {PMOS reference VBP} 0 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7344p ad=0.7344p ps=5u pd=5u}
C {lab_pin.sym} 20 -30 0 1 {name=lM1d lab=VBP}
C {lab_pin.sym} -20 0 0 0 {name=lM1g lab=GN}
C {lab_pin.sym} 20 30 0 1 {name=lM1s lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=lM1b lab=VSS}
T {one unit 8% wide, 10.8 uA into VBP, so every current of the stage is 8% up for settling at slow on the drawn core} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 -30 0 1 {name=lM2s lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=lM2g lab=VBP}
C {lab_pin.sym} 320 30 0 1 {name=lM2d lab=VBP}
C {lab_pin.sym} 320 0 0 1 {name=lM2b lab=VDD}
T {PMOS unit, 10.8 uA at gm/ID 10, finger of every PMOS source} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 -30 0 1 {name=lPU1s lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=lPU1g lab=PDB}
C {lab_pin.sym} 620 30 0 1 {name=lPU1d lab=VBP}
C {lab_pin.sym} 620 0 0 1 {name=lPU1b lab=VDD}
T {NMOS reference VBN, a replica of one fold node at VCTRL = VBCM, with the sink copy as a diode} 0 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3 l=1u w=53u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.72p ad=10.07p ps=73.55u pd=55.28u}
C {lab_pin.sym} 20 270 0 1 {name=lM3s lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=lM3g lab=VBP}
C {lab_pin.sym} 20 330 0 1 {name=lM3d lab=RL}
C {lab_pin.sym} 20 300 0 1 {name=lM3b lab=VDD}
T {copy of the load ML1} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M5 l=3u w=116u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=24.94p ad=22.04p ps=140.5u pd=120.6u}
C {lab_pin.sym} 620 270 0 1 {name=lM5d lab=VBN}
C {lab_pin.sym} 580 300 0 0 {name=lM5g lab=VBN}
C {lab_pin.sym} 620 330 0 1 {name=lM5s lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=lM5b lab=VSS}
T {diode copy of the fold sink MS1, carries load, half tail and control share} 640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 270 0 1 {name=lPD1d lab=VBN}
C {lab_pin.sym} 880 300 0 0 {name=lPD1g lab=PD}
C {lab_pin.sym} 920 330 0 1 {name=lPD1s lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=lPD1b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M3C l=0.5u w=47.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.59p ad=9.025p ps=73.37u pd=49.02u}
C {lab_pin.sym} 1220 270 0 1 {name=lM3Cd lab=RL}
C {lab_pin.sym} 1180 300 0 0 {name=lM3Cg lab=VBPC}
C {lab_pin.sym} 1220 330 0 1 {name=lM3Cs lab=VBN}
C {lab_pin.sym} 1220 300 0 1 {name=lM3Cb lab=VDD}
T {copy of the load cascode MPC1 (47.5 um, L 0.5)} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M3T l=1u w=53u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.72p ad=10.07p ps=73.55u pd=55.28u}
C {lab_pin.sym} 1520 270 0 1 {name=lM3Td lab=VDD}
C {lab_pin.sym} 1480 300 0 0 {name=lM3Tg lab=VBP}
C {lab_pin.sym} 1520 330 0 1 {name=lM3Ts lab=RT}
C {lab_pin.sym} 1520 300 0 1 {name=lM3Tb lab=VDD}
T {half-tail copy, half of MT} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M3I l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.52p ad=9.12p ps=66.88u pd=50.28u}
C {lab_pin.sym} 1820 270 0 1 {name=lM3Id lab=RT}
C {lab_pin.sym} 1780 300 0 0 {name=lM3Ig lab=VCMI}
C {lab_pin.sym} 1820 330 0 1 {name=lM3Is lab=VBN}
C {lab_pin.sym} 1820 300 0 1 {name=lM3Ib lab=RT}
T {copy of the input device M1 at the input common mode} 1840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=M3K l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 2120 270 0 1 {name=lM3Kd lab=VDD}
C {lab_pin.sym} 2080 300 0 0 {name=lM3Kg lab=VBP}
C {lab_pin.sym} 2120 330 0 1 {name=lM3Ks lab=RK}
C {lab_pin.sym} 2120 300 0 1 {name=lM3Kb lab=VDD}
T {control-share copy, a quarter of MTC} 2140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M3M l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.52p ad=9.12p ps=66.88u pd=50.28u}
C {lab_pin.sym} 2420 270 0 1 {name=lM3Md lab=RK}
C {lab_pin.sym} 2380 300 0 0 {name=lM3Mg lab=VBCM}
C {lab_pin.sym} 2420 330 0 1 {name=lM3Ms lab=VBN}
C {lab_pin.sym} 2420 300 0 1 {name=lM3Mb lab=RK}
T {copy of MC2 at VCTRL = VBCM} 2440 310 0 0 0.2 0.2 {}
T {Cascode gates} 0 450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 20 570 0 1 {name=lM6s lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=lM6g lab=VBP}
C {lab_pin.sym} 20 630 0 1 {name=lM6d lab=VBNC}
C {lab_pin.sym} 20 600 0 1 {name=lM6b lab=VDD}
T {two PMOS units, 21.6 uA} 40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M7 l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.55p ad=2.55p ps=15.68u pd=15.68u}
C {lab_pin.sym} 320 570 0 1 {name=lM7d lab=VBNC}
C {lab_pin.sym} 280 600 0 0 {name=lM7g lab=VBNC}
C {lab_pin.sym} 320 630 0 1 {name=lM7s lab=SB}
C {lab_pin.sym} 320 600 0 1 {name=lM7b lab=VSS}
T {diode at the fold cascode's density (7.5 um at L 0.5), so the fold node sits one sink Vgs up, at VBN} 340 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 570 0 1 {name=lPD2d lab=VBNC}
C {lab_pin.sym} 580 600 0 0 {name=lPD2g lab=PD}
C {lab_pin.sym} 620 630 0 1 {name=lPD2s lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=lPD2b lab=VSS}
T {off in power-down, minimum} 640 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M8 l=1u w=2.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7344p ad=0.7344p ps=5u pd=5u}
C {lab_pin.sym} 920 570 0 1 {name=lM8d lab=VBPC}
C {lab_pin.sym} 880 600 0 0 {name=lM8g lab=GN}
C {lab_pin.sym} 920 630 0 1 {name=lM8s lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=lM8b lab=VSS}
T {8% wide like M1} 940 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 570 0 1 {name=lM9s lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=lM9g lab=VBPC}
C {lab_pin.sym} 1220 630 0 1 {name=lM9d lab=VBPC}
C {lab_pin.sym} 1220 600 0 1 {name=lM9b lab=VDD}
T {weak diode, leaves 0.25 V across the PMOS loads} 1240 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 570 0 1 {name=lPU2s lab=VDD}
C {lab_pin.sym} 1480 600 0 0 {name=lPU2g lab=PDB}
C {lab_pin.sym} 1520 630 0 1 {name=lPU2d lab=VBPC}
C {lab_pin.sym} 1520 600 0 1 {name=lPU2b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M7B l=3u w=11.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.944p ad=2.204p ps=24.56u pd=12.36u}
C {lab_pin.sym} 2120 570 0 1 {name=lM7Bd lab=SB}
C {lab_pin.sym} 2080 600 0 0 {name=lM7Bg lab=SB}
C {lab_pin.sym} 2120 630 0 1 {name=lM7Bs lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=lM7Bb lab=VSS}
T {diode at the fold sink's density, sits at VBN} 2140 610 0 0 0.2 0.2 {}
T {Class-AB replica} 0 750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 870 0 1 {name=lM10s lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=lM10g lab=VBP}
C {lab_pin.sym} 20 930 0 1 {name=lM10d lab=VBNS}
C {lab_pin.sym} 20 900 0 1 {name=lM10b lab=VDD}
T {one PMOS unit} 40 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M11 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 870 0 1 {name=lM11d lab=VBNS}
C {lab_pin.sym} 280 900 0 0 {name=lM11g lab=VBNS}
C {lab_pin.sym} 320 930 0 1 {name=lM11s lab=VSS}
C {lab_pin.sym} 320 900 0 1 {name=lM11b lab=VSS}
T {one finger of MN2P, 108 uA quiescent} 340 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MPD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 870 0 1 {name=lPD3d lab=VBNS}
C {lab_pin.sym} 580 900 0 0 {name=lPD3g lab=PD}
C {lab_pin.sym} 620 930 0 1 {name=lPD3s lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=lPD3b lab=VSS}
T {off in power-down, minimum} 640 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M12 l=1u w=2.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7344p ad=0.7344p ps=5u pd=5u}
C {lab_pin.sym} 920 870 0 1 {name=lM12d lab=VBPS}
C {lab_pin.sym} 880 900 0 0 {name=lM12g lab=GN}
C {lab_pin.sym} 920 930 0 1 {name=lM12s lab=VSS}
C {lab_pin.sym} 920 900 0 1 {name=lM12b lab=VSS}
T {8% wide like M1} 940 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M13 l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 1220 870 0 1 {name=lM13s lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=lM13g lab=VBPS}
C {lab_pin.sym} 1220 930 0 1 {name=lM13d lab=VBPS}
C {lab_pin.sym} 1220 900 0 1 {name=lM13b lab=VDD}
T {one finger of MP2P} 1240 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MPU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 870 0 1 {name=lPU3s lab=VDD}
C {lab_pin.sym} 1480 900 0 0 {name=lPU3g lab=PDB}
C {lab_pin.sym} 1520 930 0 1 {name=lPU3d lab=VBPS}
C {lab_pin.sym} 1520 900 0 1 {name=lPU3b lab=VDD}
T {Sampling and CMFB references} 0 1050 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M14 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1170 0 1 {name=lM14s lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=lM14g lab=VBP}
C {lab_pin.sym} 20 1230 0 1 {name=lM14d lab=VBCM}
C {lab_pin.sym} 20 1200 0 1 {name=lM14b lab=VDD}
T {one PMOS unit} 40 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=R1 w=0.5u l=13.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 1 {name=lR1a lab=VBCM}
C {lab_pin.sym} 300 1230 0 1 {name=lR1b lab=VCMI}
T {8 kOhm, VBCM about 0.30 V} 320 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=R2 w=0.5u l=38.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 1 {name=lR2a lab=VCMI}
C {lab_pin.sym} 600 1230 0 1 {name=lR2b lab=VSS}
T {22 kOhm, VCMI about 0.22 V} 620 1210 0 0 0.2 0.2 {}
T {Decoupling} 0 1350 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CD1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=lCD1a lab=VCMI}
C {lab_pin.sym} 0 1530 0 1 {name=lCD1b lab=VSS}
T {1 pF, holds VCMI against the top-plate switches} 20 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=CD2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 1 {name=lCD2a lab=VBCM}
C {lab_pin.sym} 300 1530 0 1 {name=lCD2b lab=VSS}
T {1 pF, 25 times Cr} 320 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=CD3 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 1 {name=lCD3a lab=VBN}
C {lab_pin.sym} 600 1530 0 1 {name=lCD3b lab=VSS}
T {0.5 pF} 620 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1500 0 0 {name=CD4 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1470 0 1 {name=lCD4a lab=VDD}
C {lab_pin.sym} 900 1530 0 1 {name=lCD4b lab=VBP}
T {0.5 pF, to VDD so VBP tracks the supply} 920 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CD5 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=lCD5a lab=VBNS}
C {lab_pin.sym} 1200 1530 0 1 {name=lCD5b lab=VSS}
T {0.5 pF, four times C_LR} 1220 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1500 0 0 {name=CD6 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 1 {name=lCD6a lab=VDD}
C {lab_pin.sym} 1500 1530 0 1 {name=lCD6b lab=VBPS}
T {0.5 pF, four times C_LR} 1520 1510 0 0 0.2 0.2 {}
