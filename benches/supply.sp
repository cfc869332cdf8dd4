jalcmx supply bench

* stage, with the control logic as its cells' transistors
.include $ROOT/build/ctrl/jalcmx_ctrl.spice
.include $ROOT/spice/jalcmx_core.spice
.include $ROOT/spice/jalcmx.spice
Xdut VDD 0 INP INN OUTP OUTN CLK EN IREF VCM READY G1 G0 jalcmx

* supply and clock with 0.2 ns edges through 100 Ohm
VDD VDD 0 {vdd}
VCLK CLKS 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
RCLK CLKS CLK 100

* EN high from the start
* The flip-flops come out of the operating point in any state. Two falling edges shift EN into
* the synchroniser and G into the selects, and RUN follows at the third.
VEN ENS 0 {vdd}
REN ENS EN 100

* gain 2, then gain 8 from 950 ns, which the selects take at the second falling edge after it
VG1 G1 0 PWL(0 0 950n 0 950.2n {vdd})
VG0 G0 0 {vdd}

* references: 10 uA sunk with a 10 MOhm shunt, VCM through 100 Ohm
IREF VDD IREF 10u
RIREF VDD IREF 10meg
VCMS VCMS 0 0.6
RVCM VCMS VCM 100

* inputs: four cycles at zero, six of full scale at gain 2, one at zero, six of full scale at
* gain 8, of alternating sign about 0.6 V
.param g2=0.125 g8=0.03125
VINP INPS 0 PWL(0 0.6 400n 0.6 401n {0.6+g2} 500n {0.6+g2} 501n {0.6-g2} 600n {0.6-g2}
+ 601n {0.6+g2} 700n {0.6+g2} 701n {0.6-g2} 800n {0.6-g2} 801n {0.6+g2} 900n {0.6+g2}
+ 901n {0.6-g2} 1000n {0.6-g2} 1001n 0.6 1100n 0.6 1101n {0.6+g8} 1200n {0.6+g8}
+ 1201n {0.6-g8} 1300n {0.6-g8} 1301n {0.6+g8} 1400n {0.6+g8} 1401n {0.6-g8} 1500n {0.6-g8}
+ 1501n {0.6+g8} 1600n {0.6+g8} 1601n {0.6-g8})
VINN INNS 0 PWL(0 0.6 400n 0.6 401n {0.6-g2} 500n {0.6-g2} 501n {0.6+g2} 600n {0.6+g2}
+ 601n {0.6-g2} 700n {0.6-g2} 701n {0.6+g2} 800n {0.6+g2} 801n {0.6-g2} 900n {0.6-g2}
+ 901n {0.6+g2} 1000n {0.6+g2} 1001n 0.6 1100n 0.6 1101n {0.6-g8} 1200n {0.6-g8}
+ 1201n {0.6+g8} 1300n {0.6+g8} 1301n {0.6-g8} 1400n {0.6-g8} 1401n {0.6+g8} 1500n {0.6+g8}
+ 1501n {0.6-g8} 1600n {0.6-g8} 1601n {0.6+g8})
RINP INPS INP 100
RINN INNS INN 100

* ADC sampling load: 1 pF a side, tracking in P2 and reset to VCM in P1
VADC ADC 0 PULSE(0 {vdd} 51n 0.2n 0.2n 48.3n 100n)
VADCB ADCB 0 PULSE({vdd} 0 51n 0.2n 0.2n 48.3n 100n)
VRST RST 0 PULSE(0 {vdd} 1n 0.2n 0.2n 48.3n 100n)
VRSTB RSTB 0 PULSE({vdd} 0 1n 0.2n 0.2n 48.3n 100n)
XSNP OUTP ADC SAMPP 0 sg13_lv_nmos w=4u l=0.13u
XSPP OUTP ADCB SAMPP VDD sg13_lv_pmos w=8u l=0.13u
XSNN OUTN ADC SAMPN 0 sg13_lv_nmos w=4u l=0.13u
XSPN OUTN ADCB SAMPN VDD sg13_lv_pmos w=8u l=0.13u
XRNP SAMPP RST VCM 0 sg13_lv_nmos w=2u l=0.13u
XRPP SAMPP RSTB VCM VDD sg13_lv_pmos w=4u l=0.13u
XRNN SAMPN RST VCM 0 sg13_lv_nmos w=2u l=0.13u
XRPN SAMPN RSTB VCM VDD sg13_lv_pmos w=4u l=0.13u
XCSP SAMPP 0 cap_cmim w=25.8u l=25.8u
XCSN SAMPN 0 cap_cmim w=25.8u l=25.8u

* start from the function bench's steady state at typical, where both supply rows are stated
.ic v(OUTP)=0.6021 v(OUTN)=0.6021 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3290
+ v(Xdut.XP)=0.2391 v(Xdut.XN)=0.2391 v(Xdut.TP)=0.2389 v(Xdut.TN)=0.2389 v(Xdut.HP)=0.2391
+ v(Xdut.HN)=0.2391 v(Xdut.B1P)=0.6000 v(Xdut.B2P)=0.6000 v(Xdut.B3P)=0.6000 v(Xdut.B4P)=0.6000
+ v(Xdut.B1N)=0.6000 v(Xdut.B2N)=0.6000 v(Xdut.B3N)=0.6000 v(Xdut.B4N)=0.6000 v(Xdut.GPP)=0.6221
+ v(Xdut.GPN)=0.6221 v(Xdut.ZP)=0.5744 v(Xdut.ZN)=0.5744 v(Xdut.ZBP)=0.5744 v(Xdut.ZBN)=0.5744
+ v(Xdut.ZCP)=0.5744 v(Xdut.ZCN)=0.5744 v(Xdut.LAP)=0.5744 v(Xdut.HAP)=0.6221 v(Xdut.LBP)=0.5762
+ v(Xdut.HBP)=0.6230 v(Xdut.LAN)=0.5744 v(Xdut.HAN)=0.6221 v(Xdut.LBN)=0.5762 v(Xdut.HBN)=0.6230
+ v(Xdut.RAPC)=0.3290 v(Xdut.RAPO)=0.6021 v(Xdut.RANC)=0.3290 v(Xdut.RANO)=0.6021
+ v(Xdut.RBPC)=0.3272 v(Xdut.RBPO)=0.6000 v(Xdut.RBNC)=0.3272 v(Xdut.RBNO)=0.6000 v(Xdut.VPP)=1.5028

* default charge tolerance, gmin 1e-10 S and vntol 10 uV: at 0.1 pC Newton stalled on the pump's
* precharge edge
.option method=gear reltol=1e-4 klu rshunt=1e12 gmin=1e-10 vntol=1e-5
.control
set num_threads=1
save v(CLK) v(INP) v(INN) v(OUTP) v(OUTN) i(VDD) v(READY) v(Xdut.RUN)
tran 0.2n 1705n 0 2n
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(CLK) v(INP) v(INN) v(OUTP) v(OUTN) i(VDD) v(Xdut.RUN)
.endc
.end
