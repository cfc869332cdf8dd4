v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {jalcmx sampling network} 0 -350 0 0 0.4 0.4 {}
T {Written by xschem/draw_sampler_caps.py, edit that script instead} 0 -390 0 0 0.3 0.3 {}
C {ipin.sym} -400 -250 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -190 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -160 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -130 0 0 {name=p5 lab=XP}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=XN}
C {iopin.sym} -400 -70 0 0 {name=p7 lab=BSP}
C {iopin.sym} -400 -40 0 0 {name=p8 lab=BSN}
C {iopin.sym} -400 -10 0 0 {name=p9 lab=BFP}
C {iopin.sym} -400 20 0 0 {name=p10 lab=BFN}
C {iopin.sym} -400 50 0 0 {name=p11 lab=TP}
C {iopin.sym} -400 80 0 0 {name=p12 lab=TN}
C {iopin.sym} -400 110 0 0 {name=p13 lab=HP}
C {iopin.sym} -400 140 0 0 {name=p14 lab=HN}
C {ipin.sym} -400 170 0 0 {name=p15 lab=VCMI}
C {ipin.sym} -400 200 0 0 {name=p16 lab=P1}
C {ipin.sym} -400 230 0 0 {name=p17 lab=P1B}
C {ipin.sym} -400 260 0 0 {name=p18 lab=P1E}
C {ipin.sym} -400 290 0 0 {name=p19 lab=P2}
C {ipin.sym} -400 320 0 0 {name=p20 lab=P2B}
C {ipin.sym} -400 350 0 0 {name=p21 lab=P2E}
C {iopin.sym} -400 380 0 0 {name=p22 lab=VDD}
C {iopin.sym} -400 410 0 0 {name=p23 lab=VSS}
T {side P, P1} -40 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNISP l=0.13u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 20 -30 2 0 {name=l24 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 20 30 2 0 {name=l25 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 0 2 0 {name=l27 sig_type=std_logic lab=VSS}
T {45u in 9u fingers: under 1 kOhm at mid-rail, ss 1.14 V -40 C, clock load under 250 fF} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPISP l=0.13u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 220 30 2 0 {name=l28 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 220 -30 2 0 {name=l29 sig_type=std_logic lab=INP}
C {lab_pin.sym} 180 0 0 0 {name=l30 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 220 0 2 0 {name=l31 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS for balanced injection} 160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNIFP l=0.13u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 420 -30 2 0 {name=l32 sig_type=std_logic lab=BFP}
C {lab_pin.sym} 420 30 2 0 {name=l33 sig_type=std_logic lab=INP}
C {lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420 0 2 0 {name=l35 sig_type=std_logic lab=VSS}
T {45u in 9u fingers: under 1 kOhm at mid-rail, ss 1.14 V -40 C, clock load under 250 fF} 360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPIFP l=0.13u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 620 30 2 0 {name=l36 sig_type=std_logic lab=BFP}
C {lab_pin.sym} 620 -30 2 0 {name=l37 sig_type=std_logic lab=INP}
C {lab_pin.sym} 580 0 0 0 {name=l38 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 620 0 2 0 {name=l39 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS for balanced injection} 560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNTVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -30 2 0 {name=l40 sig_type=std_logic lab=TP}
C {lab_pin.sym} 820 30 2 0 {name=l41 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 780 0 0 0 {name=l42 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 820 0 2 0 {name=l43 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNHXP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1020 -30 2 0 {name=l44 sig_type=std_logic lab=HP}
C {lab_pin.sym} 1020 30 2 0 {name=l45 sig_type=std_logic lab=XP}
C {lab_pin.sym} 980 0 0 0 {name=l46 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1020 0 2 0 {name=l47 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 960 45 0 0 0.15 0.15 {}
T {side P, P2} -40 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNFOP l=0.13u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 20 220 2 0 {name=l48 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 280 2 0 {name=l49 sig_type=std_logic lab=BFP}
C {lab_pin.sym} -20 250 0 0 {name=l50 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 250 2 0 {name=l51 sig_type=std_logic lab=VSS}
T {45u in 9u fingers: under 1 kOhm at mid-rail, ss 1.14 V -40 C, clock load under 250 fF} -40 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MPFOP l=0.13u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 220 280 2 0 {name=l52 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 220 220 2 0 {name=l53 sig_type=std_logic lab=BFP}
C {lab_pin.sym} 180 250 0 0 {name=l54 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 220 250 2 0 {name=l55 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS for balanced injection} 160 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNTXP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 220 2 0 {name=l56 sig_type=std_logic lab=TP}
C {lab_pin.sym} 420 280 2 0 {name=l57 sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 250 0 0 {name=l58 sig_type=std_logic lab=P2}
C {lab_pin.sym} 420 250 2 0 {name=l59 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 360 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNHVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 220 2 0 {name=l60 sig_type=std_logic lab=HP}
C {lab_pin.sym} 620 280 2 0 {name=l61 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 580 250 0 0 {name=l62 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 620 250 2 0 {name=l63 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 560 295 0 0 0.15 0.15 {}
T {side N, P1} 1360 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNISN l=0.13u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 1420 -30 2 0 {name=l64 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 1420 30 2 0 {name=l65 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1380 0 0 0 {name=l66 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1420 0 2 0 {name=l67 sig_type=std_logic lab=VSS}
T {45u in 9u fingers: under 1 kOhm at mid-rail, ss 1.14 V -40 C, clock load under 250 fF} 1360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPISN l=0.13u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 1620 30 2 0 {name=l68 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 1620 -30 2 0 {name=l69 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1580 0 0 0 {name=l70 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1620 0 2 0 {name=l71 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS for balanced injection} 1560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNIFN l=0.13u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 1820 -30 2 0 {name=l72 sig_type=std_logic lab=BFN}
C {lab_pin.sym} 1820 30 2 0 {name=l73 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1780 0 0 0 {name=l74 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1820 0 2 0 {name=l75 sig_type=std_logic lab=VSS}
T {45u in 9u fingers: under 1 kOhm at mid-rail, ss 1.14 V -40 C, clock load under 250 fF} 1760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPIFN l=0.13u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 2020 30 2 0 {name=l76 sig_type=std_logic lab=BFN}
C {lab_pin.sym} 2020 -30 2 0 {name=l77 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1980 0 0 0 {name=l78 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2020 0 2 0 {name=l79 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS for balanced injection} 1960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNTVN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 -30 2 0 {name=l80 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2220 30 2 0 {name=l81 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2180 0 0 0 {name=l82 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 2220 0 2 0 {name=l83 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 2160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNHXN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 -30 2 0 {name=l84 sig_type=std_logic lab=HN}
C {lab_pin.sym} 2420 30 2 0 {name=l85 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2380 0 0 0 {name=l86 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2420 0 2 0 {name=l87 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 2360 45 0 0 0.15 0.15 {}
T {side N, P2} 1360 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MNFON l=0.13u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 1420 220 2 0 {name=l88 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1420 280 2 0 {name=l89 sig_type=std_logic lab=BFN}
C {lab_pin.sym} 1380 250 0 0 {name=l90 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1420 250 2 0 {name=l91 sig_type=std_logic lab=VSS}
T {45u in 9u fingers: under 1 kOhm at mid-rail, ss 1.14 V -40 C, clock load under 250 fF} 1360 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MPFON l=0.13u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 1620 280 2 0 {name=l92 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1620 220 2 0 {name=l93 sig_type=std_logic lab=BFN}
C {lab_pin.sym} 1580 250 0 0 {name=l94 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1620 250 2 0 {name=l95 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS for balanced injection} 1560 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MNTXN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1820 220 2 0 {name=l96 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1820 280 2 0 {name=l97 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1780 250 0 0 {name=l98 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1820 250 2 0 {name=l99 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 1760 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MNHVN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 220 2 0 {name=l100 sig_type=std_logic lab=HN}
C {lab_pin.sym} 2020 280 2 0 {name=l101 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1980 250 0 0 {name=l102 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 2020 250 2 0 {name=l103 sig_type=std_logic lab=VSS}
T {2u: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection} 1960 295 0 0 0.15 0.15 {}
T {P2, Cs bottom plates shorted across the pair} -40 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MNSH l=0.13u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 20 520 2 0 {name=l104 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 20 580 2 0 {name=l105 sig_type=std_logic lab=BSN}
C {lab_pin.sym} -20 550 0 0 {name=l106 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 550 2 0 {name=l107 sig_type=std_logic lab=VSS}
T {same TG as the others, odd ng keeps BSP and BSN junctions equal} -40 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 550 0 0 {name=MPSH l=0.13u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 220 580 2 0 {name=l108 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 220 520 2 0 {name=l109 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 180 550 0 0 {name=l110 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 220 550 2 0 {name=l111 sig_type=std_logic lab=VDD}
T {TG PMOS, equal to NMOS} 160 595 0 0 0.15 0.15 {}
T {Wire estimates (not MIM)} -40 750 0 0 0.25 0.25 {}
C {capa.sym} 0 850 0 0 {name=CWP1 m=1 value=8f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 820 0 0 {name=l112 sig_type=std_logic lab=P1}
C {lab_pin.sym} 0 880 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {wire estimate} 20 885 0 0 0.15 0.15 {}
C {capa.sym} 160 850 0 0 {name=CWP1B m=1 value=8f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 160 820 0 0 {name=l114 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 160 880 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {wire estimate} 180 885 0 0 0.15 0.15 {}
C {capa.sym} 320 850 0 0 {name=CWP2 m=1 value=8f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 320 820 0 0 {name=l116 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 880 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {wire estimate} 340 885 0 0 0.15 0.15 {}
C {capa.sym} 480 850 0 0 {name=CWP2B m=1 value=8f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 480 820 0 0 {name=l118 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 480 880 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {wire estimate} 500 885 0 0 0.15 0.15 {}
C {capa.sym} 640 850 0 0 {name=CWP1E m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 640 820 0 0 {name=l120 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 640 880 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {wire estimate} 660 885 0 0 0.15 0.15 {}
C {capa.sym} 800 850 0 0 {name=CWP2E m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 820 0 0 {name=l122 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 800 880 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {wire estimate} 820 885 0 0 0.15 0.15 {}
C {capa.sym} 960 850 0 0 {name=CWTP m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 820 0 0 {name=l124 sig_type=std_logic lab=TP}
C {lab_pin.sym} 960 880 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {wire estimate} 980 885 0 0 0.15 0.15 {}
C {capa.sym} 1120 850 0 0 {name=CWTN m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1120 820 0 0 {name=l126 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1120 880 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {wire estimate} 1140 885 0 0 0.15 0.15 {}
C {capa.sym} 1280 850 0 0 {name=CWXP m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 820 0 0 {name=l128 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1280 880 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {wire estimate} 1300 885 0 0 0.15 0.15 {}
C {capa.sym} 1440 850 0 0 {name=CWXN m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 820 0 0 {name=l130 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1440 880 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {wire estimate} 1460 885 0 0 0.15 0.15 {}
C {capa.sym} 1600 850 0 0 {name=CWHP m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 820 0 0 {name=l132 sig_type=std_logic lab=HP}
C {lab_pin.sym} 1600 880 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {wire estimate} 1620 885 0 0 0.15 0.15 {}
C {capa.sym} 1760 850 0 0 {name=CWHN m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1760 820 0 0 {name=l134 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1760 880 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {wire estimate} 1780 885 0 0 0.15 0.15 {}
