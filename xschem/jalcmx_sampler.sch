v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {jalcmx sampling network with the gain bank's group switches} 0 -350 0 0 0.4 0.4 {}
T {Written by xschem/draw_sampler_caps.py, edit that script instead} 0 -390 0 0 0.3 0.3 {}
T {Each group's switches are driven by jalcmx_gdrv: S (input, sample phase), F (flip to the output, amplify phase) and R (short across the pair).} 0 -320 0 0 0.2 0.2 {}
C {ipin.sym} -400 -250 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -190 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -160 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -130 0 0 {name=p5 lab=XP}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=XN}
C {iopin.sym} -400 -70 0 0 {name=p7 lab=B1P}
C {iopin.sym} -400 -40 0 0 {name=p8 lab=B2P}
C {iopin.sym} -400 -10 0 0 {name=p9 lab=B3P}
C {iopin.sym} -400 20 0 0 {name=p10 lab=B4P}
C {iopin.sym} -400 50 0 0 {name=p11 lab=B1N}
C {iopin.sym} -400 80 0 0 {name=p12 lab=B2N}
C {iopin.sym} -400 110 0 0 {name=p13 lab=B3N}
C {iopin.sym} -400 140 0 0 {name=p14 lab=B4N}
C {iopin.sym} -400 170 0 0 {name=p15 lab=TP}
C {iopin.sym} -400 200 0 0 {name=p16 lab=TN}
C {iopin.sym} -400 230 0 0 {name=p17 lab=HP}
C {iopin.sym} -400 260 0 0 {name=p18 lab=HN}
C {ipin.sym} -400 290 0 0 {name=p19 lab=VCMI}
C {ipin.sym} -400 320 0 0 {name=p20 lab=P1}
C {ipin.sym} -400 350 0 0 {name=p21 lab=P1B}
C {ipin.sym} -400 380 0 0 {name=p22 lab=P1E}
C {ipin.sym} -400 410 0 0 {name=p23 lab=P2}
C {ipin.sym} -400 440 0 0 {name=p24 lab=P2E}
C {ipin.sym} -400 470 0 0 {name=p25 lab=S1H}
C {ipin.sym} -400 500 0 0 {name=p26 lab=S1B}
C {ipin.sym} -400 530 0 0 {name=p27 lab=S4H}
C {ipin.sym} -400 560 0 0 {name=p28 lab=F1}
C {ipin.sym} -400 590 0 0 {name=p29 lab=F1B}
C {ipin.sym} -400 620 0 0 {name=p30 lab=F3}
C {ipin.sym} -400 650 0 0 {name=p31 lab=F3B}
C {ipin.sym} -400 680 0 0 {name=p32 lab=F4}
C {ipin.sym} -400 710 0 0 {name=p33 lab=F4B}
C {ipin.sym} -400 740 0 0 {name=p34 lab=R1}
C {ipin.sym} -400 770 0 0 {name=p35 lab=R1B}
C {ipin.sym} -400 800 0 0 {name=p36 lab=R2}
C {ipin.sym} -400 830 0 0 {name=p37 lab=R2B}
C {ipin.sym} -400 860 0 0 {name=p38 lab=R3}
C {ipin.sym} -400 890 0 0 {name=p39 lab=R3B}
C {ipin.sym} -400 920 0 0 {name=p40 lab=R4}
C {ipin.sym} -400 950 0 0 {name=p41 lab=R4B}
C {iopin.sym} -400 980 0 0 {name=p42 lab=VDD}
C {iopin.sym} -400 1010 0 0 {name=p43 lab=VSS}
T {side P, P1} -40 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI1P l=0.13u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=11.44u pd=11.44u}
C {lab_pin.sym} 20 -30 2 0 {name=l44 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 20 30 2 0 {name=l45 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l46 sig_type=std_logic lab=S1H}
C {lab_pin.sym} 20 0 2 0 {name=l47 sig_type=std_logic lab=VSS}
T {7.5u on VPP: the gate's overdrive at mid-rail, half the PMOS} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPI1P l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 220 30 2 0 {name=l48 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 220 -30 2 0 {name=l49 sig_type=std_logic lab=INP}
C {lab_pin.sym} 180 0 0 0 {name=l50 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 220 0 2 0 {name=l51 sig_type=std_logic lab=VDD}
T {15u for one unit: about 630 Ohm at slow, under the 1 kOhm row, RC under the 4-unit group's} 160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNI2P l=0.13u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=11.44u pd=11.44u}
C {lab_pin.sym} 420 -30 2 0 {name=l52 sig_type=std_logic lab=B2P}
C {lab_pin.sym} 420 30 2 0 {name=l53 sig_type=std_logic lab=INP}
C {lab_pin.sym} 380 0 0 0 {name=l54 sig_type=std_logic lab=S1H}
C {lab_pin.sym} 420 0 2 0 {name=l55 sig_type=std_logic lab=VSS}
T {7.5u on VPP: the gate's overdrive at mid-rail, half the PMOS} 360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPI2P l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 620 30 2 0 {name=l56 sig_type=std_logic lab=B2P}
C {lab_pin.sym} 620 -30 2 0 {name=l57 sig_type=std_logic lab=INP}
C {lab_pin.sym} 580 0 0 0 {name=l58 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 620 0 2 0 {name=l59 sig_type=std_logic lab=VDD}
T {15u for one unit: about 630 Ohm at slow, under the 1 kOhm row, RC under the 4-unit group's} 560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNI3P l=0.13u w=11.25u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.7p ad=2.7p ps=16.44u pd=16.44u}
C {lab_pin.sym} 820 -30 2 0 {name=l60 sig_type=std_logic lab=B3P}
C {lab_pin.sym} 820 30 2 0 {name=l61 sig_type=std_logic lab=INP}
C {lab_pin.sym} 780 0 0 0 {name=l62 sig_type=std_logic lab=S1H}
C {lab_pin.sym} 820 0 2 0 {name=l63 sig_type=std_logic lab=VSS}
T {11.25u on VPP: the gate's overdrive at mid-rail, half the PMOS} 760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPI3P l=0.13u w=22.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=31.44u pd=31.44u}
C {lab_pin.sym} 1020 30 2 0 {name=l64 sig_type=std_logic lab=B3P}
C {lab_pin.sym} 1020 -30 2 0 {name=l65 sig_type=std_logic lab=INP}
C {lab_pin.sym} 980 0 0 0 {name=l66 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 1020 0 2 0 {name=l67 sig_type=std_logic lab=VDD}
T {22.5u for two units: half the 4-unit group's, equal RC} 960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNI4P l=0.13u w=22.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.95p ad=4.95p ps=29.2u pd=29.2u}
C {lab_pin.sym} 1220 -30 2 0 {name=l68 sig_type=std_logic lab=B4P}
C {lab_pin.sym} 1220 30 2 0 {name=l69 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1180 0 0 0 {name=l70 sig_type=std_logic lab=S4H}
C {lab_pin.sym} 1220 0 2 0 {name=l71 sig_type=std_logic lab=VSS}
T {22.5u on VPP: the gate's overdrive at mid-rail, half the PMOS} 1160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPI4P l=0.13u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 1420 30 2 0 {name=l72 sig_type=std_logic lab=B4P}
C {lab_pin.sym} 1420 -30 2 0 {name=l73 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1380 0 0 0 {name=l74 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1420 0 2 0 {name=l75 sig_type=std_logic lab=VDD}
T {45u in five fingers: under 1 kOhm at mid-rail, ss 1.14 V -40 C, clock load under 250 fF} 1360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNTVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 -30 2 0 {name=l76 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1620 30 2 0 {name=l77 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1580 0 0 0 {name=l78 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1620 0 2 0 {name=l79 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 1560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNHXP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1820 -30 2 0 {name=l80 sig_type=std_logic lab=HP}
C {lab_pin.sym} 1820 30 2 0 {name=l81 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1780 0 0 0 {name=l82 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1820 0 2 0 {name=l83 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 1760 45 0 0 0.15 0.15 {}
T {side P, P2} -40 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNF1P l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 20 220 2 0 {name=l84 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 280 2 0 {name=l85 sig_type=std_logic lab=B1P}
C {lab_pin.sym} -20 250 0 0 {name=l86 sig_type=std_logic lab=F1}
C {lab_pin.sym} 20 250 2 0 {name=l87 sig_type=std_logic lab=VSS}
T {15u: as the group's input gate, in the feedback path} -40 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MPF1P l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 220 280 2 0 {name=l88 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 220 220 2 0 {name=l89 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 180 250 0 0 {name=l90 sig_type=std_logic lab=F1B}
C {lab_pin.sym} 220 250 2 0 {name=l91 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS for balanced injection} 160 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNF3P l=0.13u w=22.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=31.44u pd=31.44u}
C {lab_pin.sym} 420 220 2 0 {name=l92 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 280 2 0 {name=l93 sig_type=std_logic lab=B3P}
C {lab_pin.sym} 380 250 0 0 {name=l94 sig_type=std_logic lab=F3}
C {lab_pin.sym} 420 250 2 0 {name=l95 sig_type=std_logic lab=VSS}
T {22.5u: as the group's input gate, in the feedback path} 360 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPF3P l=0.13u w=22.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=31.44u pd=31.44u}
C {lab_pin.sym} 620 280 2 0 {name=l96 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 220 2 0 {name=l97 sig_type=std_logic lab=B3P}
C {lab_pin.sym} 580 250 0 0 {name=l98 sig_type=std_logic lab=F3B}
C {lab_pin.sym} 620 250 2 0 {name=l99 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS for balanced injection} 560 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MNF4P l=0.13u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 820 220 2 0 {name=l100 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 820 280 2 0 {name=l101 sig_type=std_logic lab=B4P}
C {lab_pin.sym} 780 250 0 0 {name=l102 sig_type=std_logic lab=F4}
C {lab_pin.sym} 820 250 2 0 {name=l103 sig_type=std_logic lab=VSS}
T {45u: as the group's input gate, in the feedback path} 760 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MPF4P l=0.13u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 1020 280 2 0 {name=l104 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 220 2 0 {name=l105 sig_type=std_logic lab=B4P}
C {lab_pin.sym} 980 250 0 0 {name=l106 sig_type=std_logic lab=F4B}
C {lab_pin.sym} 1020 250 2 0 {name=l107 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS for balanced injection} 960 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNTXP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 220 2 0 {name=l108 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1220 280 2 0 {name=l109 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1180 250 0 0 {name=l110 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1220 250 2 0 {name=l111 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 1160 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MNHVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 220 2 0 {name=l112 sig_type=std_logic lab=HP}
C {lab_pin.sym} 1420 280 2 0 {name=l113 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1380 250 0 0 {name=l114 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1420 250 2 0 {name=l115 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 1360 295 0 0 0.15 0.15 {}
T {side N, P1} 1960 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNI1N l=0.13u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=11.44u pd=11.44u}
C {lab_pin.sym} 2020 -30 2 0 {name=l116 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 2020 30 2 0 {name=l117 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1980 0 0 0 {name=l118 sig_type=std_logic lab=S1H}
C {lab_pin.sym} 2020 0 2 0 {name=l119 sig_type=std_logic lab=VSS}
T {7.5u on VPP: the gate's overdrive at mid-rail, half the PMOS} 1960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPI1N l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 2220 30 2 0 {name=l120 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 2220 -30 2 0 {name=l121 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2180 0 0 0 {name=l122 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 2220 0 2 0 {name=l123 sig_type=std_logic lab=VDD}
T {15u for one unit: about 630 Ohm at slow, under the 1 kOhm row, RC under the 4-unit group's} 2160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNI2N l=0.13u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=11.44u pd=11.44u}
C {lab_pin.sym} 2420 -30 2 0 {name=l124 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 2420 30 2 0 {name=l125 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2380 0 0 0 {name=l126 sig_type=std_logic lab=S1H}
C {lab_pin.sym} 2420 0 2 0 {name=l127 sig_type=std_logic lab=VSS}
T {7.5u on VPP: the gate's overdrive at mid-rail, half the PMOS} 2360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPI2N l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 2620 30 2 0 {name=l128 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 2620 -30 2 0 {name=l129 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2580 0 0 0 {name=l130 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 2620 0 2 0 {name=l131 sig_type=std_logic lab=VDD}
T {15u for one unit: about 630 Ohm at slow, under the 1 kOhm row, RC under the 4-unit group's} 2560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNI3N l=0.13u w=11.25u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.7p ad=2.7p ps=16.44u pd=16.44u}
C {lab_pin.sym} 2820 -30 2 0 {name=l132 sig_type=std_logic lab=B3N}
C {lab_pin.sym} 2820 30 2 0 {name=l133 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2780 0 0 0 {name=l134 sig_type=std_logic lab=S1H}
C {lab_pin.sym} 2820 0 2 0 {name=l135 sig_type=std_logic lab=VSS}
T {11.25u on VPP: the gate's overdrive at mid-rail, half the PMOS} 2760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPI3N l=0.13u w=22.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=31.44u pd=31.44u}
C {lab_pin.sym} 3020 30 2 0 {name=l136 sig_type=std_logic lab=B3N}
C {lab_pin.sym} 3020 -30 2 0 {name=l137 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2980 0 0 0 {name=l138 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 3020 0 2 0 {name=l139 sig_type=std_logic lab=VDD}
T {22.5u for two units: half the 4-unit group's, equal RC} 2960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MNI4N l=0.13u w=22.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.95p ad=4.95p ps=29.2u pd=29.2u}
C {lab_pin.sym} 3220 -30 2 0 {name=l140 sig_type=std_logic lab=B4N}
C {lab_pin.sym} 3220 30 2 0 {name=l141 sig_type=std_logic lab=INN}
C {lab_pin.sym} 3180 0 0 0 {name=l142 sig_type=std_logic lab=S4H}
C {lab_pin.sym} 3220 0 2 0 {name=l143 sig_type=std_logic lab=VSS}
T {22.5u on VPP: the gate's overdrive at mid-rail, half the PMOS} 3160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MPI4N l=0.13u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 3420 30 2 0 {name=l144 sig_type=std_logic lab=B4N}
C {lab_pin.sym} 3420 -30 2 0 {name=l145 sig_type=std_logic lab=INN}
C {lab_pin.sym} 3380 0 0 0 {name=l146 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 3420 0 2 0 {name=l147 sig_type=std_logic lab=VDD}
T {45u in five fingers: under 1 kOhm at mid-rail, ss 1.14 V -40 C, clock load under 250 fF} 3360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MNTVN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3620 -30 2 0 {name=l148 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3620 30 2 0 {name=l149 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 3580 0 0 0 {name=l150 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 3620 0 2 0 {name=l151 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 3560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=MNHXN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3820 -30 2 0 {name=l152 sig_type=std_logic lab=HN}
C {lab_pin.sym} 3820 30 2 0 {name=l153 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3780 0 0 0 {name=l154 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3820 0 2 0 {name=l155 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 3760 45 0 0 0.15 0.15 {}
T {side N, P2} 1960 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MNF1N l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 2020 220 2 0 {name=l156 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2020 280 2 0 {name=l157 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 1980 250 0 0 {name=l158 sig_type=std_logic lab=F1}
C {lab_pin.sym} 2020 250 2 0 {name=l159 sig_type=std_logic lab=VSS}
T {15u: as the group's input gate, in the feedback path} 1960 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 250 0 0 {name=MPF1N l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 2220 280 2 0 {name=l160 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2220 220 2 0 {name=l161 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 2180 250 0 0 {name=l162 sig_type=std_logic lab=F1B}
C {lab_pin.sym} 2220 250 2 0 {name=l163 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS for balanced injection} 2160 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MNF3N l=0.13u w=22.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=31.44u pd=31.44u}
C {lab_pin.sym} 2420 220 2 0 {name=l164 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2420 280 2 0 {name=l165 sig_type=std_logic lab=B3N}
C {lab_pin.sym} 2380 250 0 0 {name=l166 sig_type=std_logic lab=F3}
C {lab_pin.sym} 2420 250 2 0 {name=l167 sig_type=std_logic lab=VSS}
T {22.5u: as the group's input gate, in the feedback path} 2360 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 250 0 0 {name=MPF3N l=0.13u w=22.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=31.44u pd=31.44u}
C {lab_pin.sym} 2620 280 2 0 {name=l168 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2620 220 2 0 {name=l169 sig_type=std_logic lab=B3N}
C {lab_pin.sym} 2580 250 0 0 {name=l170 sig_type=std_logic lab=F3B}
C {lab_pin.sym} 2620 250 2 0 {name=l171 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS for balanced injection} 2560 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 250 0 0 {name=MNF4N l=0.13u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 2820 220 2 0 {name=l172 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2820 280 2 0 {name=l173 sig_type=std_logic lab=B4N}
C {lab_pin.sym} 2780 250 0 0 {name=l174 sig_type=std_logic lab=F4}
C {lab_pin.sym} 2820 250 2 0 {name=l175 sig_type=std_logic lab=VSS}
T {45u: as the group's input gate, in the feedback path} 2760 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 250 0 0 {name=MPF4N l=0.13u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 3020 280 2 0 {name=l176 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3020 220 2 0 {name=l177 sig_type=std_logic lab=B4N}
C {lab_pin.sym} 2980 250 0 0 {name=l178 sig_type=std_logic lab=F4B}
C {lab_pin.sym} 3020 250 2 0 {name=l179 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS for balanced injection} 2960 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 250 0 0 {name=MNTXN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3220 220 2 0 {name=l180 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3220 280 2 0 {name=l181 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3180 250 0 0 {name=l182 sig_type=std_logic lab=P2}
C {lab_pin.sym} 3220 250 2 0 {name=l183 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 3160 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 250 0 0 {name=MNHVN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3420 220 2 0 {name=l184 sig_type=std_logic lab=HN}
C {lab_pin.sym} 3420 280 2 0 {name=l185 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 3380 250 0 0 {name=l186 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 3420 250 2 0 {name=l187 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 3360 295 0 0 0.15 0.15 {}
T {Group bottom plates shorted across the pair (Cs in P2, and groups 1 to 3 at gain 1)} -40 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MNR1 l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 20 520 2 0 {name=l188 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 20 580 2 0 {name=l189 sig_type=std_logic lab=B1N}
C {lab_pin.sym} -20 550 0 0 {name=l190 sig_type=std_logic lab=R1}
C {lab_pin.sym} 20 550 2 0 {name=l191 sig_type=std_logic lab=VSS}
T {same TG as the group's others, odd ng keeps both sides' junctions equal} -40 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 550 0 0 {name=MPR1 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 220 580 2 0 {name=l192 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 220 520 2 0 {name=l193 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 180 550 0 0 {name=l194 sig_type=std_logic lab=R1B}
C {lab_pin.sym} 220 550 2 0 {name=l195 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS} 160 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=MNR2 l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 420 520 2 0 {name=l196 sig_type=std_logic lab=B2P}
C {lab_pin.sym} 420 580 2 0 {name=l197 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 380 550 0 0 {name=l198 sig_type=std_logic lab=R2}
C {lab_pin.sym} 420 550 2 0 {name=l199 sig_type=std_logic lab=VSS}
T {same TG as the group's others, odd ng keeps both sides' junctions equal} 360 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 550 0 0 {name=MPR2 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {lab_pin.sym} 620 580 2 0 {name=l200 sig_type=std_logic lab=B2P}
C {lab_pin.sym} 620 520 2 0 {name=l201 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 580 550 0 0 {name=l202 sig_type=std_logic lab=R2B}
C {lab_pin.sym} 620 550 2 0 {name=l203 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS} 560 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=MNR3 l=0.13u w=22.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=31.44u pd=31.44u}
C {lab_pin.sym} 820 520 2 0 {name=l204 sig_type=std_logic lab=B3P}
C {lab_pin.sym} 820 580 2 0 {name=l205 sig_type=std_logic lab=B3N}
C {lab_pin.sym} 780 550 0 0 {name=l206 sig_type=std_logic lab=R3}
C {lab_pin.sym} 820 550 2 0 {name=l207 sig_type=std_logic lab=VSS}
T {same TG as the group's others, odd ng keeps both sides' junctions equal} 760 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 550 0 0 {name=MPR3 l=0.13u w=22.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=31.44u pd=31.44u}
C {lab_pin.sym} 1020 580 2 0 {name=l208 sig_type=std_logic lab=B3P}
C {lab_pin.sym} 1020 520 2 0 {name=l209 sig_type=std_logic lab=B3N}
C {lab_pin.sym} 980 550 0 0 {name=l210 sig_type=std_logic lab=R3B}
C {lab_pin.sym} 1020 550 2 0 {name=l211 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS} 960 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=MNR4 l=0.13u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 1220 520 2 0 {name=l212 sig_type=std_logic lab=B4P}
C {lab_pin.sym} 1220 580 2 0 {name=l213 sig_type=std_logic lab=B4N}
C {lab_pin.sym} 1180 550 0 0 {name=l214 sig_type=std_logic lab=R4}
C {lab_pin.sym} 1220 550 2 0 {name=l215 sig_type=std_logic lab=VSS}
T {same TG as the group's others, odd ng keeps both sides' junctions equal} 1160 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 550 0 0 {name=MPR4 l=0.13u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 1420 580 2 0 {name=l216 sig_type=std_logic lab=B4P}
C {lab_pin.sym} 1420 520 2 0 {name=l217 sig_type=std_logic lab=B4N}
C {lab_pin.sym} 1380 550 0 0 {name=l218 sig_type=std_logic lab=R4B}
C {lab_pin.sym} 1420 550 2 0 {name=l219 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS} 1360 595 0 0 0.15 0.15 {}
T {Wire estimates (not MIM)} -40 750 0 0 0.25 0.25 {}
C {capa.sym} 0 850 0 0 {name=CWP1 m=1 value=6f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 820 0 0 {name=l220 sig_type=std_logic lab=P1}
C {lab_pin.sym} 0 880 0 0 {name=l221 sig_type=std_logic lab=VSS}
T {wire estimate} 20 885 0 0 0.15 0.15 {}
C {capa.sym} 160 850 0 0 {name=CWP1B m=1 value=6f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 160 820 0 0 {name=l222 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 160 880 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {wire estimate} 180 885 0 0 0.15 0.15 {}
C {capa.sym} 320 850 0 0 {name=CWP2 m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 320 820 0 0 {name=l224 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 880 0 0 {name=l225 sig_type=std_logic lab=VSS}
T {wire estimate} 340 885 0 0 0.15 0.15 {}
C {capa.sym} 480 850 0 0 {name=CWP1E m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 480 820 0 0 {name=l226 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 480 880 0 0 {name=l227 sig_type=std_logic lab=VSS}
T {wire estimate} 500 885 0 0 0.15 0.15 {}
C {capa.sym} 640 850 0 0 {name=CWP2E m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 640 820 0 0 {name=l228 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 640 880 0 0 {name=l229 sig_type=std_logic lab=VSS}
T {wire estimate} 660 885 0 0 0.15 0.15 {}
C {capa.sym} 800 850 0 0 {name=CWTP m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 820 0 0 {name=l230 sig_type=std_logic lab=TP}
C {lab_pin.sym} 800 880 0 0 {name=l231 sig_type=std_logic lab=VSS}
T {wire estimate} 820 885 0 0 0.15 0.15 {}
C {capa.sym} 960 850 0 0 {name=CWTN m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 820 0 0 {name=l232 sig_type=std_logic lab=TN}
C {lab_pin.sym} 960 880 0 0 {name=l233 sig_type=std_logic lab=VSS}
T {wire estimate} 980 885 0 0 0.15 0.15 {}
C {capa.sym} 1120 850 0 0 {name=CWXP m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1120 820 0 0 {name=l234 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1120 880 0 0 {name=l235 sig_type=std_logic lab=VSS}
T {wire estimate} 1140 885 0 0 0.15 0.15 {}
C {capa.sym} 1280 850 0 0 {name=CWXN m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 820 0 0 {name=l236 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1280 880 0 0 {name=l237 sig_type=std_logic lab=VSS}
T {wire estimate} 1300 885 0 0 0.15 0.15 {}
C {capa.sym} 1440 850 0 0 {name=CWHP m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 820 0 0 {name=l238 sig_type=std_logic lab=HP}
C {lab_pin.sym} 1440 880 0 0 {name=l239 sig_type=std_logic lab=VSS}
T {wire estimate} 1460 885 0 0 0.15 0.15 {}
C {capa.sym} 1600 850 0 0 {name=CWHN m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 820 0 0 {name=l240 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1600 880 0 0 {name=l241 sig_type=std_logic lab=VSS}
T {wire estimate} 1620 885 0 0 0.15 0.15 {}
