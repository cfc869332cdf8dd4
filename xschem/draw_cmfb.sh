#!/bin/sh
# jalcmx_cmfb schematic writer
# Types out xschem/jalcmx_cmfb.sch, whose four refresh banks are identical but for their phases.
set -eu
out=${1:-xschem/jalcmx_cmfb.sch}
F='format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'
N='l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X'
P='l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X'
JN='as=0.17p ad=0.17p ps=1.68u pd=1.68u'
JP='as=0.34p ad=0.34p ps=2.68u pd=2.68u'

# write ports and held capacitors
{
cat <<EOF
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
EOF

# write one switch: kind, name, y, upper node, gate, lower node, reason
switch() {
  if [ "$1" = nmos ]; then sizes=$N; areas=$JN; body=VSS; else sizes=$P; areas=$JP; body=VDD; fi
  cat <<EOF
C {sg13g2_pr/sg13_lv_$1.sym} $x $3 0 0 {name=M$2 $sizes
$F
$areas}
C {lab_pin.sym} $((x+20)) $(($3-30)) 0 1 {name=l$2u lab=$4}
C {lab_pin.sym} $((x-20)) $3 0 0 {name=l$2g lab=$5}
C {lab_pin.sym} $((x+20)) $(($3+30)) 0 1 {name=l$2l lab=$6}
C {lab_pin.sym} $((x+20)) $3 0 1 {name=l$2b lab=$body}
T {$7} $((x+40)) $(($3+10)) 0 0 0.2 0.2 {}
EOF
}

# write one refresh capacitor with its four switches per bank and side
x=0
for bank in A B; do
  for side in P N; do
    if [ $bank = A ]; then J=P1; JB=P1B; R=P2; RB=P2B; else J=P2; JB=P2B; R=P1; RB=P1B; fi
    n=R$bank$side
    port=OUT$side
    cat <<EOF
C {sg13g2_pr/cap_cmim.sym} $x 0 0 0 {name=C$n model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} $x -30 0 1 {name=l${n}a lab=${n}C}
C {lab_pin.sym} $x 30 0 1 {name=l${n}b lab=${n}O}
T {Cr 40 fF} $((x+20)) 10 0 0 0.2 0.2 {}
EOF
    switch nmos ${n}1N 200 ${n}O $J $port "gate to the output swing, minimum for low injection"
    switch pmos ${n}1P 300 ${n}O $JB $port "twice the NMOS width for equal conductance"
    switch nmos ${n}2N 450 ${n}O $R VCM "gate to VCM, minimum"
    switch pmos ${n}2P 550 ${n}O $RB VCM "twice the NMOS width for equal conductance"
    switch nmos ${n}3 700 ${n}C $J VCTRL "VCTRL sits near 0.3 V, so NMOS alone"
    switch nmos ${n}4 850 ${n}C $R VBCM "minimum, matched to the VCTRL switch"
    x=$((x+400))
  done
done
} > "$out"
echo "wrote $out"
