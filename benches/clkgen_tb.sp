jalcmx clock generator testbench

* drive supply, clock and run
VDD vdd 0 {vdd}
VCLK clk_source 0 PULSE(0 {vdd} 80n 0.2n 0.2n 49.8n 100n)
RCLK clk_source clk 100
VRUN run_source 0 PWL(0 0 150n 0 150.2n {vdd})
RRUN run_source run 100

XDUT clk run p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 jalcmx_clkgen

* load each phase with its switch gates, taken as linear
CP1 p1 0 250f
CP1B p1b 0 250f
CP1E p1e 0 250f
CP1EB p1eb 0 250f
CP2 p2 0 250f
CP2B p2b 0 250f
CP2E p2e 0 250f
CP2EB p2eb 0 250f

* start from the hold state
* The operating point does not converge from zero at ss and -40 C without this hint.
.nodeset v(p1)={vdd} v(p1e)={vdd} v(p1b)=0 v(p1eb)=0 v(p2)=0 v(p2e)=0 v(p2b)={vdd} v(p2eb)={vdd}

.options method=gear

.control
set num_threads=1
save v(vdd) v(clk) v(run) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) i(vdd)
tran 10p 390n 0 0.1n

* set thresholds from the supply
let vsup = v(vdd)[0]
let vlow = 0.1 * vsup
let vmid = 0.5 * vsup
let vhigh = 0.9 * vsup
let missing = 0

* measure P1 and P2 gaps over two cycles with RUN high
* Preset every measure to a value it can't take, because a failed meas leaves the old value.
let gap = 1
foreach start 170n 270n
  let tfall = -1
  let trise = -1
  meas tran tfall when v(p1)=$&vmid fall=1 td=$start
  meas tran trise when v(p2)=$&vmid rise=1 td=$start
  if tfall < 0 | trise < 0
    let missing = missing + 1
  end
  let gap = min(gap, trise - tfall)
end
foreach start 220n 320n
  let tfall = -1
  let trise = -1
  meas tran tfall when v(p2)=$&vmid fall=1 td=$start
  meas tran trise when v(p1)=$&vmid rise=1 td=$start
  if tfall < 0 | trise < 0
    let missing = missing + 1
  end
  let gap = min(gap, trise - tfall)
end

* measure early phase leads
let lead1 = 1
let lead2 = 1
foreach start 170n 270n
  let tearly = -1
  let tlate = -1
  meas tran tearly when v(p1e)=$&vmid fall=1 td=$start
  meas tran tlate when v(p1)=$&vmid fall=1 td=$start
  if tearly < 0 | tlate < 0
    let missing = missing + 1
  end
  let lead1 = min(lead1, tlate - tearly)
end
foreach start 220n 320n
  let tearly = -1
  let tlate = -1
  meas tran tearly when v(p2e)=$&vmid fall=1 td=$start
  meas tran tlate when v(p2)=$&vmid fall=1 td=$start
  if tearly < 0 | tlate < 0
    let missing = missing + 1
  end
  let lead2 = min(lead2, tlate - tearly)
end

* measure complement skew
let skew = 0
foreach phase p1 p1e p2 p2e
  foreach start 170n 220n 270n 320n
    let ttrue = -1
    let tcomp = -1
    meas tran ttrue when v($phase)=$&vmid cross=1 td=$start
    meas tran tcomp when v({$phase}b)=$&vmid cross=1 td=$start
    if ttrue < 0 | tcomp < 0
      let missing = missing + 1
    end
    let skew = max(skew, abs(ttrue - tcomp))
  end
end

* measure 10-90% edges
let edge = 0
foreach node p1 p1b p1e p1eb p2 p2b p2e p2eb
  foreach start 170n 220n 270n 320n
    let tlow = -1
    let thigh = -1
    meas tran tlow when v($node)=$&vlow cross=1 td=$start
    meas tran thigh when v($node)=$&vhigh cross=1 td=$start
    if tlow < 0 | thigh < 0
      let missing = missing + 1
    end
    let edge = max(edge, abs(thigh - tlow))
  end
end

* average supply current over two cycles
let iavg = 1
meas tran iavg avg i(vdd) from=175n to=375n
if iavg > 0
  let missing = missing + 1
end
let idd = -1e6 * iavg

* check hold state while RUN is low
let held = 1
foreach node p1 p1e p2b p2eb
  let vmin = -1000
  meas tran vmin min v($node) from=1n to=150n
  if vmin < -100
    let missing = missing + 1
  end
  if vmin < vhigh
    let held = 0
  end
end
foreach node p2 p2e p1b p1eb
  let vmax = -1000
  meas tran vmax max v($node) from=1n to=150n
  if vmax < -100
    let missing = missing + 1
  end
  if vmax > vlow
    let held = 0
  end
end

* print figures
if missing > 0
  echo "measure failed, count = $&missing"
else
  let gap_ns = 1e9 * gap
  let lead1_ns = 1e9 * lead1
  let lead2_ns = 1e9 * lead2
  let skew_ns = 1e9 * skew
  let edge_ns = 1e9 * edge
  echo "nonoverlap_ns = $&gap_ns"
  echo "early_p1_ns = $&lead1_ns"
  echo "early_p2_ns = $&lead2_ns"
  echo "complement_skew_ns = $&skew_ns"
  echo "edge_ns = $&edge_ns"
  echo "idd_ua = $&idd"
  echo "hold_ok = $&held"
end
.endc

.end
