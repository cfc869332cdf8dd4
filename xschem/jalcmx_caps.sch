v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {jalcmx gain capacitors} 0 -300 0 0 0.4 0.4 {}
T {Written by xschem/draw_sampler_caps.py, edit that script instead} 0 -340 0 0 0.3 0.3 {}
T {c0 is the MIM top plate (TopMetal1 side, no substrate parasitic) and goes to T and H.} 0 -250 0 0 0.2 0.2 {}
T {c1 is the Metal5 bottom plate and goes to the driven nodes.} 0 -225 0 0 0.2 0.2 {}
T {Units are 9.075u x 9.075u, 125 fF each. 20 active units in a 4 x 5 centroid, ringed to 6 x 7, so 22 dummies.} 0 -200 0 0 0.2 0.2 {}
T {Each side's eight units form the gain bank's groups of 1, 1, 2 and 4 units (G1 to G4).} 0 -175 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=B1P}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=B2P}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=B3P}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=B4P}
C {iopin.sym} -300 20 0 0 {name=p5 lab=B1N}
C {iopin.sym} -300 50 0 0 {name=p6 lab=B2N}
C {iopin.sym} -300 80 0 0 {name=p7 lab=B3N}
C {iopin.sym} -300 110 0 0 {name=p8 lab=B4N}
C {iopin.sym} -300 140 0 0 {name=p9 lab=TP}
C {iopin.sym} -300 170 0 0 {name=p10 lab=TN}
C {iopin.sym} -300 200 0 0 {name=p11 lab=HP}
C {iopin.sym} -300 230 0 0 {name=p12 lab=HN}
C {iopin.sym} -300 260 0 0 {name=p13 lab=OUTP}
C {iopin.sym} -300 290 0 0 {name=p14 lab=OUTN}
C {iopin.sym} -300 320 0 0 {name=p15 lab=VSS}
T {group 1 side P, 1 x 125f, flips at gain 8} -60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1P1 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 0 -30 0 0 {name=l16 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 30 0 0 {name=l17 sig_type=std_logic lab=B1P}
T {group 2 side P, 1 x 125f, never flips} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C2P1 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 0 120 0 0 {name=l18 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 180 0 0 {name=l19 sig_type=std_logic lab=B2P}
T {group 3 side P, 2 x 125f, flips at gain 4} -60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C3P1 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 0 270 0 0 {name=l20 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 330 0 0 {name=l21 sig_type=std_logic lab=B3P}
C {sg13g2_pr/cap_cmim.sym} 120 300 0 0 {name=C3P2 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 120 270 0 0 {name=l22 sig_type=std_logic lab=TP}
C {lab_pin.sym} 120 330 0 0 {name=l23 sig_type=std_logic lab=B3P}
T {group 4 side P, 4 x 125f, flips at gains 1 and 2} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 450 0 0 {name=C4P1 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 0 420 0 0 {name=l24 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 480 0 0 {name=l25 sig_type=std_logic lab=B4P}
C {sg13g2_pr/cap_cmim.sym} 120 450 0 0 {name=C4P2 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 120 420 0 0 {name=l26 sig_type=std_logic lab=TP}
C {lab_pin.sym} 120 480 0 0 {name=l27 sig_type=std_logic lab=B4P}
C {sg13g2_pr/cap_cmim.sym} 240 450 0 0 {name=C4P3 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 240 420 0 0 {name=l28 sig_type=std_logic lab=TP}
C {lab_pin.sym} 240 480 0 0 {name=l29 sig_type=std_logic lab=B4P}
C {sg13g2_pr/cap_cmim.sym} 360 450 0 0 {name=C4P4 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 360 420 0 0 {name=l30 sig_type=std_logic lab=TP}
C {lab_pin.sym} 360 480 0 0 {name=l31 sig_type=std_logic lab=B4P}
T {group 1 side N, 1 x 125f, flips at gain 8} -60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1N1 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 0 570 0 0 {name=l32 sig_type=std_logic lab=TN}
C {lab_pin.sym} 0 630 0 0 {name=l33 sig_type=std_logic lab=B1N}
T {group 2 side N, 1 x 125f, never flips} -60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C2N1 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 0 720 0 0 {name=l34 sig_type=std_logic lab=TN}
C {lab_pin.sym} 0 780 0 0 {name=l35 sig_type=std_logic lab=B2N}
T {group 3 side N, 2 x 125f, flips at gain 4} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C3N1 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 0 870 0 0 {name=l36 sig_type=std_logic lab=TN}
C {lab_pin.sym} 0 930 0 0 {name=l37 sig_type=std_logic lab=B3N}
C {sg13g2_pr/cap_cmim.sym} 120 900 0 0 {name=C3N2 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 120 870 0 0 {name=l38 sig_type=std_logic lab=TN}
C {lab_pin.sym} 120 930 0 0 {name=l39 sig_type=std_logic lab=B3N}
T {group 4 side N, 4 x 125f, flips at gains 1 and 2} -60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1050 0 0 {name=C4N1 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 0 1020 0 0 {name=l40 sig_type=std_logic lab=TN}
C {lab_pin.sym} 0 1080 0 0 {name=l41 sig_type=std_logic lab=B4N}
C {sg13g2_pr/cap_cmim.sym} 120 1050 0 0 {name=C4N2 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 120 1020 0 0 {name=l42 sig_type=std_logic lab=TN}
C {lab_pin.sym} 120 1080 0 0 {name=l43 sig_type=std_logic lab=B4N}
C {sg13g2_pr/cap_cmim.sym} 240 1050 0 0 {name=C4N3 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 240 1020 0 0 {name=l44 sig_type=std_logic lab=TN}
C {lab_pin.sym} 240 1080 0 0 {name=l45 sig_type=std_logic lab=B4N}
C {sg13g2_pr/cap_cmim.sym} 360 1050 0 0 {name=C4N4 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 360 1020 0 0 {name=l46 sig_type=std_logic lab=TN}
C {lab_pin.sym} 360 1080 0 0 {name=l47 sig_type=std_logic lab=B4N}
T {Ch side P, 2 x 125f} -60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CHP1 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 0 1170 0 0 {name=l48 sig_type=std_logic lab=HP}
C {lab_pin.sym} 0 1230 0 0 {name=l49 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 120 1200 0 0 {name=CHP2 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 120 1170 0 0 {name=l50 sig_type=std_logic lab=HP}
C {lab_pin.sym} 120 1230 0 0 {name=l51 sig_type=std_logic lab=OUTP}
T {Ch side N, 2 x 125f} -60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1350 0 0 {name=CHN1 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 0 1320 0 0 {name=l52 sig_type=std_logic lab=HN}
C {lab_pin.sym} 0 1380 0 0 {name=l53 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 120 1350 0 0 {name=CHN2 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 120 1320 0 0 {name=l54 sig_type=std_logic lab=HN}
C {lab_pin.sym} 120 1380 0 0 {name=l55 sig_type=std_logic lab=OUTN}
T {Dummy ring, both plates on VSS} -60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CD1 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 0 1470 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1530 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 1500 0 0 {name=CD2 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 120 1470 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1530 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 1500 0 0 {name=CD3 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 240 1470 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1530 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 1500 0 0 {name=CD4 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 360 1470 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 1530 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 1500 0 0 {name=CD5 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 480 1470 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1530 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=CD6 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 600 1470 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1530 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 1500 0 0 {name=CD7 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 720 1470 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1530 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 1500 0 0 {name=CD8 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 840 1470 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1530 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 1500 0 0 {name=CD9 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 960 1470 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1530 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1080 1500 0 0 {name=CD10 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 1080 1470 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1530 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CD11 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 1200 1470 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 1530 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1650 0 0 {name=CD12 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 0 1620 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1680 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 1650 0 0 {name=CD13 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 120 1620 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1680 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 1650 0 0 {name=CD14 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 240 1620 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1680 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 1650 0 0 {name=CD15 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 360 1620 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 1680 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 1650 0 0 {name=CD16 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 480 1620 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1680 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1650 0 0 {name=CD17 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 600 1620 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1680 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 1650 0 0 {name=CD18 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 720 1620 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1680 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 1650 0 0 {name=CD19 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 840 1620 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1680 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 1650 0 0 {name=CD20 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 960 1620 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1680 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1080 1650 0 0 {name=CD21 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 1080 1620 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1680 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1650 0 0 {name=CD22 model=cap_cmim w=9.075u l=9.075u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 1200 1620 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 1680 0 0 {name=l99 sig_type=std_logic lab=VSS}
