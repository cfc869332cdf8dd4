jalcmx gain-code bench
* Written by benches/gain_deck.py, edit that script instead

* stage
.include $ROOT/build/ctrl/jalcmx_ctrl_cosim.spice
.include $ROOT/spice/jalcmx_core.spice
.include $ROOT/spice/jalcmx.spice
Xdut VDD 0 INP INN OUTP OUTN CLK EN IREF VCM READY G1 G0 jalcmx

* supply, enable and references as in the function bench
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 100
IREF VDD IREF 10u
RIREF VDD IREF 10meg
VCMS VCMS 0 0.6
RVCM VCMS VCM 100

* clock: a stretched amplify phase ends each code's block
VCLK CLKS 0 PWL(0n 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0
+ 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0 250n 0
+ 250.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd}
+ 400n {vdd} 400.2n 0 450n 0 450.2n {vdd} 500n {vdd}
+ 500.2n 0 550n 0 550.2n {vdd} 600n {vdd} 600.2n 0
+ 650n 0 650.2n {vdd} 850n {vdd} 850.2n 0 900n 0
+ 900.2n {vdd} 950n {vdd} 950.2n 0 1000n 0 1000.2n {vdd}
+ 1050n {vdd} 1050.2n 0 1100n 0 1100.2n {vdd} 1150n {vdd}
+ 1150.2n 0 1200n 0 1200.2n {vdd} 1400n {vdd} 1400.2n 0
+ 1450n 0 1450.2n {vdd} 1500n {vdd} 1500.2n 0 1550n 0
+ 1550.2n {vdd} 1600n {vdd} 1600.2n 0 1650n 0 1650.2n {vdd}
+ 1700n {vdd} 1700.2n 0 1750n 0 1750.2n {vdd} 1950n {vdd}
+ 1950.2n 0 2000n 0 2000.2n {vdd} 2050n {vdd} 2050.2n 0
+ 2100n 0 2100.2n {vdd} 2150n {vdd} 2150.2n 0 2200n 0
+ 2200.2n {vdd} 2250n {vdd} 2250.2n 0 2300n 0 2300.2n {vdd}
+ 2500n {vdd} 2500.2n 0)
RCLK CLKS CLK 100

* gain code, changed one cycle ahead of each block
VG1 G1 0 PWL(0n 0 175n 0 175.2n {vdd} 575n {vdd} 575.2n {vdd}
+ 1125n {vdd} 1125.2n 0 1675n 0 1675.2n {vdd})
VG0 G0 0 PWL(0n {vdd} 175n {vdd} 175.2n 0 575n 0 575.2n {vdd}
+ 1125n {vdd} 1125.2n 0 1675n 0 1675.2n {vdd})

* full-scale inputs of each code through 100 Ohm
VINP INPS 0 PWL(0n 0.6 0.5n 0.6 1.5n 0.6 100.5n 0.6 101.5n 0.6
+ 200.5n 0.6 201.5n 0.6 300.5n 0.6 301.5n 0.6625 400.5n 0.6625
+ 401.5n 0.5375 500.5n 0.5375 501.5n 0.6625 600.5n 0.6625 601.5n 0.5375
+ 850.5n 0.5375 851.5n 0.63125 950.5n 0.63125 951.5n 0.56875 1050.5n 0.56875
+ 1051.5n 0.63125 1150.5n 0.63125 1151.5n 0.56875 1400.5n 0.56875 1401.5n 0.85
+ 1500.5n 0.85 1501.5n 0.35 1600.5n 0.35 1601.5n 0.85 1700.5n 0.85
+ 1701.5n 0.35 1950.5n 0.35 1951.5n 0.63125 2050.5n 0.63125 2051.5n 0.56875
+ 2150.5n 0.56875 2151.5n 0.63125 2250.5n 0.63125 2251.5n 0.56875)
VINN INNS 0 PWL(0n 0.6 0.5n 0.6 1.5n 0.6 100.5n 0.6 101.5n 0.6
+ 200.5n 0.6 201.5n 0.6 300.5n 0.6 301.5n 0.5375 400.5n 0.5375
+ 401.5n 0.6625 500.5n 0.6625 501.5n 0.5375 600.5n 0.5375 601.5n 0.6625
+ 850.5n 0.6625 851.5n 0.56875 950.5n 0.56875 951.5n 0.63125 1050.5n 0.63125
+ 1051.5n 0.56875 1150.5n 0.56875 1151.5n 0.63125 1400.5n 0.63125 1401.5n 0.35
+ 1500.5n 0.35 1501.5n 0.85 1600.5n 0.85 1601.5n 0.35 1700.5n 0.35
+ 1701.5n 0.85 1950.5n 0.85 1951.5n 0.56875 2050.5n 0.56875 2051.5n 0.63125
+ 2150.5n 0.63125 2151.5n 0.56875 2250.5n 0.56875 2251.5n 0.63125)
RINP INPS INP 100
RINN INNS INN 100

* ADC sampling load: 1 pF a side, tracking in P2 and reset to VCM in P1
VADC ADC 0 PWL(0n 0 51n 0 51.2n {vdd} 99.5n {vdd} 99.7n 0
+ 151n 0 151.2n {vdd} 199.5n {vdd} 199.7n 0 251n 0
+ 251.2n {vdd} 299.5n {vdd} 299.7n 0 351n 0 351.2n {vdd}
+ 399.5n {vdd} 399.7n 0 451n 0 451.2n {vdd} 499.5n {vdd}
+ 499.7n 0 551n 0 551.2n {vdd} 599.5n {vdd} 599.7n 0
+ 651n 0 651.2n {vdd} 849.5n {vdd} 849.7n 0 901n 0
+ 901.2n {vdd} 949.5n {vdd} 949.7n 0 1001n 0 1001.2n {vdd}
+ 1049.5n {vdd} 1049.7n 0 1101n 0 1101.2n {vdd} 1149.5n {vdd}
+ 1149.7n 0 1201n 0 1201.2n {vdd} 1399.5n {vdd} 1399.7n 0
+ 1451n 0 1451.2n {vdd} 1499.5n {vdd} 1499.7n 0 1551n 0
+ 1551.2n {vdd} 1599.5n {vdd} 1599.7n 0 1651n 0 1651.2n {vdd}
+ 1699.5n {vdd} 1699.7n 0 1751n 0 1751.2n {vdd} 1949.5n {vdd}
+ 1949.7n 0 2001n 0 2001.2n {vdd} 2049.5n {vdd} 2049.7n 0
+ 2101n 0 2101.2n {vdd} 2149.5n {vdd} 2149.7n 0 2201n 0
+ 2201.2n {vdd} 2249.5n {vdd} 2249.7n 0 2301n 0 2301.2n {vdd}
+ 2499.5n {vdd} 2499.7n 0)
VRST RST 0 PWL(0n 0 1n 0 1.2n {vdd} 49.5n {vdd} 49.7n 0
+ 101n 0 101.2n {vdd} 149.5n {vdd} 149.7n 0 201n 0
+ 201.2n {vdd} 249.5n {vdd} 249.7n 0 301n 0 301.2n {vdd}
+ 349.5n {vdd} 349.7n 0 401n 0 401.2n {vdd} 449.5n {vdd}
+ 449.7n 0 501n 0 501.2n {vdd} 549.5n {vdd} 549.7n 0
+ 601n 0 601.2n {vdd} 649.5n {vdd} 649.7n 0 851n 0
+ 851.2n {vdd} 899.5n {vdd} 899.7n 0 951n 0 951.2n {vdd}
+ 999.5n {vdd} 999.7n 0 1051n 0 1051.2n {vdd} 1099.5n {vdd}
+ 1099.7n 0 1151n 0 1151.2n {vdd} 1199.5n {vdd} 1199.7n 0
+ 1401n 0 1401.2n {vdd} 1449.5n {vdd} 1449.7n 0 1501n 0
+ 1501.2n {vdd} 1549.5n {vdd} 1549.7n 0 1601n 0 1601.2n {vdd}
+ 1649.5n {vdd} 1649.7n 0 1701n 0 1701.2n {vdd} 1749.5n {vdd}
+ 1749.7n 0 1951n 0 1951.2n {vdd} 1999.5n {vdd} 1999.7n 0
+ 2051n 0 2051.2n {vdd} 2099.5n {vdd} 2099.7n 0 2151n 0
+ 2151.2n {vdd} 2199.5n {vdd} 2199.7n 0 2251n 0 2251.2n {vdd}
+ 2299.5n {vdd} 2299.7n 0)
EADCB ADCB 0 VDD ADC 1
ERSTB RSTB 0 VDD RST 1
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

* start from the function bench's steady state at gain 2
* start from the sample phase's steady state, read at 2049 ns of a run of this deck at each
* corner by scripts/read_state.py
* The common-mode loop removes only about a third of its error each cycle, so a start from
* power-down needed 25 cycles. A mismatch sample still starts up to about 40 mV away and takes
* most of the 21 cycles. The supply picks the corner's set, and the control section raises
* corner_cold at -40 C to tell slow and cold from slow.
.param corner_cold=0
.if (vdd > 1.23)
.ic v(OUTP)=0.6017 v(OUTN)=0.6017 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3145
+ v(Xdut.XP)=0.2282 v(Xdut.XN)=0.2282 v(Xdut.TP)=0.2284 v(Xdut.TN)=0.2284 v(Xdut.HP)=0.2282
+ v(Xdut.HN)=0.2282 v(Xdut.B1P)=0.6000 v(Xdut.B2P)=0.6000 v(Xdut.B3P)=0.6000 v(Xdut.B4P)=0.6000
+ v(Xdut.B1N)=0.6000 v(Xdut.B2N)=0.6000 v(Xdut.B3N)=0.6000 v(Xdut.B4N)=0.6000 v(Xdut.GPP)=0.7083
+ v(Xdut.GPN)=0.7083 v(Xdut.ZP)=0.5452 v(Xdut.ZN)=0.5452 v(Xdut.ZBP)=0.5452 v(Xdut.ZBN)=0.5452
+ v(Xdut.ZCP)=0.5452 v(Xdut.ZCN)=0.5452 v(Xdut.LAP)=0.5452 v(Xdut.HAP)=0.7083 v(Xdut.LBP)=0.5465
+ v(Xdut.HBP)=0.7099 v(Xdut.LAN)=0.5452 v(Xdut.HAN)=0.7083 v(Xdut.LBN)=0.5465 v(Xdut.HBN)=0.7099
+ v(Xdut.RAPC)=0.3145 v(Xdut.RAPO)=0.6017 v(Xdut.RANC)=0.3145 v(Xdut.RANO)=0.6017
+ v(Xdut.RBPC)=0.3128 v(Xdut.RBPO)=0.6000 v(Xdut.RBNC)=0.3128 v(Xdut.RBNO)=0.6000
+ v(Xdut.VPP)=1.4900
.elseif (vdd > 1.17)
.ic v(OUTP)=0.6021 v(OUTN)=0.6021 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3290
+ v(Xdut.XP)=0.2391 v(Xdut.XN)=0.2391 v(Xdut.TP)=0.2389 v(Xdut.TN)=0.2389 v(Xdut.HP)=0.2391
+ v(Xdut.HN)=0.2391 v(Xdut.B1P)=0.6000 v(Xdut.B2P)=0.6000 v(Xdut.B3P)=0.6000 v(Xdut.B4P)=0.6000
+ v(Xdut.B1N)=0.6000 v(Xdut.B2N)=0.6000 v(Xdut.B3N)=0.6000 v(Xdut.B4N)=0.6000 v(Xdut.GPP)=0.6221
+ v(Xdut.GPN)=0.6221 v(Xdut.ZP)=0.5744 v(Xdut.ZN)=0.5744 v(Xdut.ZBP)=0.5744 v(Xdut.ZBN)=0.5744
+ v(Xdut.ZCP)=0.5744 v(Xdut.ZCN)=0.5744 v(Xdut.LAP)=0.5744 v(Xdut.HAP)=0.6221 v(Xdut.LBP)=0.5762
+ v(Xdut.HBP)=0.6230 v(Xdut.LAN)=0.5744 v(Xdut.HAN)=0.6221 v(Xdut.LBN)=0.5762 v(Xdut.HBN)=0.6230
+ v(Xdut.RAPC)=0.3290 v(Xdut.RAPO)=0.6021 v(Xdut.RANC)=0.3290 v(Xdut.RANO)=0.6021
+ v(Xdut.RBPC)=0.3272 v(Xdut.RBPO)=0.6000 v(Xdut.RBNC)=0.3272 v(Xdut.RBNO)=0.6000 v(Xdut.VPP)=1.5028
.elseif (corner_cold == 1)
.ic v(OUTP)=0.6009 v(OUTN)=0.6009 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3454
+ v(Xdut.XP)=0.2516 v(Xdut.XN)=0.2516 v(Xdut.TP)=0.2517 v(Xdut.TN)=0.2517 v(Xdut.HP)=0.2516
+ v(Xdut.HN)=0.2516 v(Xdut.B1P)=0.6000 v(Xdut.B2P)=0.6000 v(Xdut.B3P)=0.6000 v(Xdut.B4P)=0.6000
+ v(Xdut.B1N)=0.6000 v(Xdut.B2N)=0.6000 v(Xdut.B3N)=0.6000 v(Xdut.B4N)=0.6000 v(Xdut.GPP)=0.5578
+ v(Xdut.GPN)=0.5578 v(Xdut.ZP)=0.6597 v(Xdut.ZN)=0.6597 v(Xdut.ZBP)=0.6597 v(Xdut.ZBN)=0.6597
+ v(Xdut.ZCP)=0.6597 v(Xdut.ZCN)=0.6597 v(Xdut.LAP)=0.6597 v(Xdut.HAP)=0.5578 v(Xdut.LBP)=0.6596
+ v(Xdut.HBP)=0.5573 v(Xdut.LAN)=0.6597 v(Xdut.HAN)=0.5578 v(Xdut.LBN)=0.6596 v(Xdut.HBN)=0.5573
+ v(Xdut.RAPC)=0.3454 v(Xdut.RAPO)=0.6009 v(Xdut.RANC)=0.3454 v(Xdut.RANO)=0.6009
+ v(Xdut.RBPC)=0.3446 v(Xdut.RBPO)=0.6000 v(Xdut.RBNC)=0.3446 v(Xdut.RBNO)=0.6000 v(Xdut.VPP)=1.5062
.else
.ic v(OUTP)=0.6031 v(OUTN)=0.6031 v(SAMPP)=0.6000 v(SAMPN)=0.6000 v(Xdut.VCTRL)=0.3584
+ v(Xdut.XP)=0.2601 v(Xdut.XN)=0.2601 v(Xdut.TP)=0.2600 v(Xdut.TN)=0.2600 v(Xdut.HP)=0.2601
+ v(Xdut.HN)=0.2601 v(Xdut.B1P)=0.6000 v(Xdut.B2P)=0.6000 v(Xdut.B3P)=0.6000 v(Xdut.B4P)=0.6000
+ v(Xdut.B1N)=0.6000 v(Xdut.B2N)=0.6000 v(Xdut.B3N)=0.6000 v(Xdut.B4N)=0.6000 v(Xdut.GPP)=0.6169
+ v(Xdut.GPN)=0.6169 v(Xdut.ZP)=0.6002 v(Xdut.ZN)=0.6002 v(Xdut.ZBP)=0.6002 v(Xdut.ZBN)=0.6002
+ v(Xdut.ZCP)=0.6002 v(Xdut.ZCN)=0.6002 v(Xdut.LAP)=0.6002 v(Xdut.HAP)=0.6169 v(Xdut.LBP)=0.6011
+ v(Xdut.HBP)=0.6171 v(Xdut.LAN)=0.6002 v(Xdut.HAN)=0.6169 v(Xdut.LBN)=0.6011 v(Xdut.HBN)=0.6171
+ v(Xdut.RAPC)=0.3584 v(Xdut.RAPO)=0.6031 v(Xdut.RANC)=0.3584 v(Xdut.RANO)=0.6031
+ v(Xdut.RBPC)=0.3558 v(Xdut.RBPO)=0.6000 v(Xdut.RBNC)=0.3558 v(Xdut.RBNO)=0.6000 v(Xdut.VPP)=1.5076
.endif

* default charge tolerance, gmin 1e-10 S and vntol 10 uV: at 0.1 pC Newton stalled on the pump's
* precharge edge
.option method=gear reltol=1e-4 klu rshunt=1e12 gmin=1e-10 vntol=1e-5
.control
set num_threads=1

* take slow and cold's starting state
if $temp < 0
  alterparam corner_cold=1
  reset
end

save v(CLK) v(INP) v(INN) v(OUTP) v(OUTN) i(VDD)
* step limit 0.25 ns: at 1 ns the transient stopped at fast on the precharge timer's edge
tran 0.2n 2500n 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata gain.txt v(CLK) v(INP) v(INN) v(OUTP) v(OUTN) i(VDD)
.endc
.end
