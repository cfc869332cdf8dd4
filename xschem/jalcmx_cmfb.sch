v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/draw_cmfb.sh, edit that script instead} 0 -600 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=OUTN}
C {opin.sym} -500 -400 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -600 -360 0 0 {name=p4 lab=VCM}
C {ipin.sym} -600 -340 0 0 {name=p5 lab=VBCM}
C {ipin.sym} -600 -320 0 0 {name=p6 lab=P1}
C {ipin.sym} -600 -300 0 0 {name=p7 lab=P1B}
C {ipin.sym} -600 -280 0 0 {name=p8 lab=P2}
C {ipin.sym} -600 -260 0 0 {name=p9 lab=P2B}
C {iopin.sym} -500 -380 0 0 {name=p10 lab=VDD}
C {iopin.sym} -500 -360 0 0 {name=p11 lab=VSS}
C {opin.sym} -400 -400 0 0 {name=p12 lab=RAPC}
C {opin.sym} -400 -380 0 0 {name=p13 lab=RAPO}
C {opin.sym} -400 -360 0 0 {name=p14 lab=RANC}
C {opin.sym} -400 -340 0 0 {name=p15 lab=RANO}
C {opin.sym} -400 -320 0 0 {name=p16 lab=RBPC}
C {opin.sym} -400 -300 0 0 {name=p17 lab=RBPO}
C {opin.sym} -400 -280 0 0 {name=p18 lab=RBNC}
C {opin.sym} -400 -260 0 0 {name=p19 lab=RBNO}
T {Held capacitors} 0 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CCP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=lCCPa lab=VCTRL}
C {lab_pin.sym} 0 -370 0 1 {name=lCCPb lab=OUTP}
T {Cc 200 fF, five times Cr} 20 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=CCN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 1 {name=lCCNa lab=VCTRL}
C {lab_pin.sym} 300 -370 0 1 {name=lCCNb lab=OUTN}
T {matched to CCP} 320 -390 0 0 0.2 0.2 {}
T {Refresh banks. Bank A joins the outputs in P1 and is charged to VCM - VBCM in P2, bank B the other way round, so the amplifier sees the same load in both phases.} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CRAP model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=lRAPa lab=RAPC}
C {lab_pin.sym} 0 30 0 1 {name=lRAPb lab=RAPO}
T {Cr 40 fF} 20 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MRAP1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 170 0 1 {name=lRAP1Nu lab=RAPO}
C {lab_pin.sym} -20 200 0 0 {name=lRAP1Ng lab=P1}
C {lab_pin.sym} 20 230 0 1 {name=lRAP1Nl lab=OUTP}
C {lab_pin.sym} 20 200 0 1 {name=lRAP1Nb lab=VSS}
T {gate to the output swing, minimum for low injection} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MRAP1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 270 0 1 {name=lRAP1Pu lab=RAPO}
C {lab_pin.sym} -20 300 0 0 {name=lRAP1Pg lab=P1B}
C {lab_pin.sym} 20 330 0 1 {name=lRAP1Pl lab=OUTP}
C {lab_pin.sym} 20 300 0 1 {name=lRAP1Pb lab=VDD}
T {twice the NMOS width for equal conductance} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MRAP2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 420 0 1 {name=lRAP2Nu lab=RAPO}
C {lab_pin.sym} -20 450 0 0 {name=lRAP2Ng lab=P2}
C {lab_pin.sym} 20 480 0 1 {name=lRAP2Nl lab=VCM}
C {lab_pin.sym} 20 450 0 1 {name=lRAP2Nb lab=VSS}
T {gate to VCM, minimum} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MRAP2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 520 0 1 {name=lRAP2Pu lab=RAPO}
C {lab_pin.sym} -20 550 0 0 {name=lRAP2Pg lab=P2B}
C {lab_pin.sym} 20 580 0 1 {name=lRAP2Pl lab=VCM}
C {lab_pin.sym} 20 550 0 1 {name=lRAP2Pb lab=VDD}
T {twice the NMOS width for equal conductance} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MRAP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 670 0 1 {name=lRAP3u lab=RAPC}
C {lab_pin.sym} -20 700 0 0 {name=lRAP3g lab=P1}
C {lab_pin.sym} 20 730 0 1 {name=lRAP3l lab=VCTRL}
C {lab_pin.sym} 20 700 0 1 {name=lRAP3b lab=VSS}
T {VCTRL sits near 0.3 V, so NMOS alone} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MRAP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 820 0 1 {name=lRAP4u lab=RAPC}
C {lab_pin.sym} -20 850 0 0 {name=lRAP4g lab=P2}
C {lab_pin.sym} 20 880 0 1 {name=lRAP4l lab=VBCM}
C {lab_pin.sym} 20 850 0 1 {name=lRAP4b lab=VSS}
T {minimum, matched to the VCTRL switch} 40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CRAN model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=lRANa lab=RANC}
C {lab_pin.sym} 400 30 0 1 {name=lRANb lab=RANO}
T {Cr 40 fF} 420 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MRAN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 170 0 1 {name=lRAN1Nu lab=RANO}
C {lab_pin.sym} 380 200 0 0 {name=lRAN1Ng lab=P1}
C {lab_pin.sym} 420 230 0 1 {name=lRAN1Nl lab=OUTN}
C {lab_pin.sym} 420 200 0 1 {name=lRAN1Nb lab=VSS}
T {gate to the output swing, minimum for low injection} 440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MRAN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 270 0 1 {name=lRAN1Pu lab=RANO}
C {lab_pin.sym} 380 300 0 0 {name=lRAN1Pg lab=P1B}
C {lab_pin.sym} 420 330 0 1 {name=lRAN1Pl lab=OUTN}
C {lab_pin.sym} 420 300 0 1 {name=lRAN1Pb lab=VDD}
T {twice the NMOS width for equal conductance} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MRAN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 420 0 1 {name=lRAN2Nu lab=RANO}
C {lab_pin.sym} 380 450 0 0 {name=lRAN2Ng lab=P2}
C {lab_pin.sym} 420 480 0 1 {name=lRAN2Nl lab=VCM}
C {lab_pin.sym} 420 450 0 1 {name=lRAN2Nb lab=VSS}
T {gate to VCM, minimum} 440 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 550 0 0 {name=MRAN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 520 0 1 {name=lRAN2Pu lab=RANO}
C {lab_pin.sym} 380 550 0 0 {name=lRAN2Pg lab=P2B}
C {lab_pin.sym} 420 580 0 1 {name=lRAN2Pl lab=VCM}
C {lab_pin.sym} 420 550 0 1 {name=lRAN2Pb lab=VDD}
T {twice the NMOS width for equal conductance} 440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MRAN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 670 0 1 {name=lRAN3u lab=RANC}
C {lab_pin.sym} 380 700 0 0 {name=lRAN3g lab=P1}
C {lab_pin.sym} 420 730 0 1 {name=lRAN3l lab=VCTRL}
C {lab_pin.sym} 420 700 0 1 {name=lRAN3b lab=VSS}
T {VCTRL sits near 0.3 V, so NMOS alone} 440 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 850 0 0 {name=MRAN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 820 0 1 {name=lRAN4u lab=RANC}
C {lab_pin.sym} 380 850 0 0 {name=lRAN4g lab=P2}
C {lab_pin.sym} 420 880 0 1 {name=lRAN4l lab=VBCM}
C {lab_pin.sym} 420 850 0 1 {name=lRAN4b lab=VSS}
T {minimum, matched to the VCTRL switch} 440 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CRBP model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=lRBPa lab=RBPC}
C {lab_pin.sym} 800 30 0 1 {name=lRBPb lab=RBPO}
T {Cr 40 fF} 820 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MRBP1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 170 0 1 {name=lRBP1Nu lab=RBPO}
C {lab_pin.sym} 780 200 0 0 {name=lRBP1Ng lab=P2}
C {lab_pin.sym} 820 230 0 1 {name=lRBP1Nl lab=OUTP}
C {lab_pin.sym} 820 200 0 1 {name=lRBP1Nb lab=VSS}
T {gate to the output swing, minimum for low injection} 840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MRBP1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 270 0 1 {name=lRBP1Pu lab=RBPO}
C {lab_pin.sym} 780 300 0 0 {name=lRBP1Pg lab=P2B}
C {lab_pin.sym} 820 330 0 1 {name=lRBP1Pl lab=OUTP}
C {lab_pin.sym} 820 300 0 1 {name=lRBP1Pb lab=VDD}
T {twice the NMOS width for equal conductance} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MRBP2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 420 0 1 {name=lRBP2Nu lab=RBPO}
C {lab_pin.sym} 780 450 0 0 {name=lRBP2Ng lab=P1}
C {lab_pin.sym} 820 480 0 1 {name=lRBP2Nl lab=VCM}
C {lab_pin.sym} 820 450 0 1 {name=lRBP2Nb lab=VSS}
T {gate to VCM, minimum} 840 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 550 0 0 {name=MRBP2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 520 0 1 {name=lRBP2Pu lab=RBPO}
C {lab_pin.sym} 780 550 0 0 {name=lRBP2Pg lab=P1B}
C {lab_pin.sym} 820 580 0 1 {name=lRBP2Pl lab=VCM}
C {lab_pin.sym} 820 550 0 1 {name=lRBP2Pb lab=VDD}
T {twice the NMOS width for equal conductance} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MRBP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 670 0 1 {name=lRBP3u lab=RBPC}
C {lab_pin.sym} 780 700 0 0 {name=lRBP3g lab=P2}
C {lab_pin.sym} 820 730 0 1 {name=lRBP3l lab=VCTRL}
C {lab_pin.sym} 820 700 0 1 {name=lRBP3b lab=VSS}
T {VCTRL sits near 0.3 V, so NMOS alone} 840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 850 0 0 {name=MRBP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 820 0 1 {name=lRBP4u lab=RBPC}
C {lab_pin.sym} 780 850 0 0 {name=lRBP4g lab=P1}
C {lab_pin.sym} 820 880 0 1 {name=lRBP4l lab=VBCM}
C {lab_pin.sym} 820 850 0 1 {name=lRBP4b lab=VSS}
T {minimum, matched to the VCTRL switch} 840 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CRBN model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=lRBNa lab=RBNC}
C {lab_pin.sym} 1200 30 0 1 {name=lRBNb lab=RBNO}
T {Cr 40 fF} 1220 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MRBN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 170 0 1 {name=lRBN1Nu lab=RBNO}
C {lab_pin.sym} 1180 200 0 0 {name=lRBN1Ng lab=P2}
C {lab_pin.sym} 1220 230 0 1 {name=lRBN1Nl lab=OUTN}
C {lab_pin.sym} 1220 200 0 1 {name=lRBN1Nb lab=VSS}
T {gate to the output swing, minimum for low injection} 1240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MRBN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 270 0 1 {name=lRBN1Pu lab=RBNO}
C {lab_pin.sym} 1180 300 0 0 {name=lRBN1Pg lab=P2B}
C {lab_pin.sym} 1220 330 0 1 {name=lRBN1Pl lab=OUTN}
C {lab_pin.sym} 1220 300 0 1 {name=lRBN1Pb lab=VDD}
T {twice the NMOS width for equal conductance} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=MRBN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 420 0 1 {name=lRBN2Nu lab=RBNO}
C {lab_pin.sym} 1180 450 0 0 {name=lRBN2Ng lab=P1}
C {lab_pin.sym} 1220 480 0 1 {name=lRBN2Nl lab=VCM}
C {lab_pin.sym} 1220 450 0 1 {name=lRBN2Nb lab=VSS}
T {gate to VCM, minimum} 1240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 550 0 0 {name=MRBN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 520 0 1 {name=lRBN2Pu lab=RBNO}
C {lab_pin.sym} 1180 550 0 0 {name=lRBN2Pg lab=P1B}
C {lab_pin.sym} 1220 580 0 1 {name=lRBN2Pl lab=VCM}
C {lab_pin.sym} 1220 550 0 1 {name=lRBN2Pb lab=VDD}
T {twice the NMOS width for equal conductance} 1240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MRBN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 670 0 1 {name=lRBN3u lab=RBNC}
C {lab_pin.sym} 1180 700 0 0 {name=lRBN3g lab=P2}
C {lab_pin.sym} 1220 730 0 1 {name=lRBN3l lab=VCTRL}
C {lab_pin.sym} 1220 700 0 1 {name=lRBN3b lab=VSS}
T {VCTRL sits near 0.3 V, so NMOS alone} 1240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=MRBN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 820 0 1 {name=lRBN4u lab=RBNC}
C {lab_pin.sym} 1180 850 0 0 {name=lRBN4g lab=P1}
C {lab_pin.sym} 1220 880 0 1 {name=lRBN4l lab=VBCM}
C {lab_pin.sym} 1220 850 0 1 {name=lRBN4b lab=VSS}
T {minimum, matched to the VCTRL switch} 1240 860 0 0 0.2 0.2 {}
