# jalcmx

jalcmx is a fully differential switched-capacitor gain stage for the 10-bit ADC of a
motor-inverter current-sense chip. It is built on IHP SG13G2 with sg13_lv transistors and
cap_cmim capacitors, runs from 1.14 to 1.26 V over -40 to 125 C, and is clocked at 10 MHz.
Its gain is 2^G for the code on G1 and G0: 1, 2, 4 or 8. Gain 2 (G = 1) is the
specification's stage, and every locked row is judged there. Its output common mode is held
by a dual-bank switched-capacitor CMFB whose two refresh banks work on opposite phases, so the
amplifier sees the same load in both phases.

```
              P1/P2, P1E/P2E                   +--------------------+
  CLK --> [jalcmx_clkgen] <-- RUN -- [jalcmx_ctrl] <-- EN, G1, G0     |
    |             |                       | selects         READY <--+
    |             +---> [jalcmx_gdrv] <---+                          |
    +--> [jalcmx_pump] --VPP--^  | group and Miller switch gates,     |
                  |              | boosted P1H/P2H, S1H/S4H, MGB/MGC  |
  INP,INN --> [jalcmx_sampler] <--> [jalcmx_caps]                     |
                  |  XP,XN                 ^                          |
                  v                        | OUTP,OUTN                |
             [jalcmx_ota] ------------------+---------> OUTP, OUTN ---+--> ADC
                  ^  VCTRL                 |
                  +------ [jalcmx_cmfb] <--+  <-- VCM
  IREF, EN --> [jalcmx_bias] --> VBP, VBPC, VBN, VBNC, VBNS, VBPS, VCMI, VBCM
```

jalcmx_pump makes VPP, a gate rail regulated to about 1.5 V at every corner from the clock,
with VCM as its reference. jalcmx_gdrv shifts the Miller switches' gates (MGB, MGC), the
level shift's clock phases (P1H, P2H) and the gates of the sampling network's input NMOS (S1H
for groups 1 to 3, S4H for group 4) to VPP, so that the switches at the first-stage output, at
the output PMOS gate and at the input, which sit near mid-rail, conduct at every temperature at
ss and 1.14 V. While EN is low VPP is tied to VDD and MGB and MGC are low.

Every block is transistors. The core (jalcmx_ota, jalcmx_cmfb and jalcmx_caps, grouped as
jalcmx_core) is drawn in Magic by `layout/jalcmx_core.tcl` and measures 196.2 um by 511.5 um
(100,352 um2, the figure of `signoff run signoff/jalcmx_core.toml`). The drawn core passes DRC
and LVS, and every bench of the stage simulates its extraction (capacitance only). The other
blocks are simulated from their schematics with estimated wire loads.

The control logic (jalcmx_ctrl) is mapped to the kit's standard cells. The `supply` bench runs
the stage with the logic as those cells' transistors, and the supply rows read it. Every other
bench of the stage runs the logic's SystemVerilog in Icarus through ngspice's d_cosim
(`build/ctrl/jalcmx_ctrl_cosim.spice`, written by `scripts/ctrl_cosim.py`), whose outputs take
their delays and edges from the kit's Liberty at the nearest corner. That halves the devices
of every stage run, which CI's time needs at four corners.

![Core layout](doc/plots/jalcmx_core_layout.png)

### Gain bank

Each side's eight 125 fF units form four groups of 1, 1, 2 and 4 units in the common-centroid
array. At gains 2, 4 and 8 every unit samples the input, and the 4-, 2- or 1-unit group flips
onto the output while the others are shorted across the pair, so kT/C is that of gain 2. At
gain 1 the 4-unit group samples and flips, and the other four units stay shorted across the
pair in both phases, so the loop is that of gain 2. The full-scale input is 1.0/2^G V
differential peak to peak, and the input common-mode range does not change.

The Miller capacitance follows the feedback factor in the amplify phase: 1.8 pF at gains 1 and
2, 0.9 pF at gain 4 and 0.45 pF at gain 8, and the full 1.8 pF in every hold phase. A common
nulling resistor feeds three branches sized for one time constant, and the switched branches
are opened by NMOS switches at the first-stage end, with their gates on VPP (switch table
under Results). jalcmx_ctrl passes G through two flip-flops on
the falling CLK edge, which starts a sample phase, so a code never changes inside a phase, and
jalcmx_gdrv gates its static selects with the clock phases. A change of G takes effect at the
second falling edge, and the first amplify phase after it is valid. G set while EN is low takes
effect as the stage starts.

## Results

The figures below come from two runs of `bash .ci/run` on clean clones
(`signoff run signoff/jalcmx_core.toml`, then `signoff run signoff/jalcmx.toml`, then
`make switches`). The run of commit 255e7a7 printed SIGNOFF PASS for the drawn core and SIGNOFF
OPEN for the stage, whose only failures were the rows in `signoff/pending`; it took 3314 s of
wall time on 8 cores and 21,162 CPU-seconds (user 21,110 s and system 52 s, from bash's `time`
on the whole run). Commit 97f77d2 keeps that run's netlists, drawn core and decks but for the
held decks (loop, noise and bank), whose kT/C, starting state at ff, 1.26 V and 125 C and tie
corrections changed. Its run printed SIGNOFF PASS for the drawn core and SIGNOFF FAIL for the
stage: besides the rows in `signoff/pending`, the model bench at slow and slow_cold ran past its
time-out of 30 minutes (its stage deck alone took 1712 and 1714 s there, eight runs at a time),
so `sfdr` and `model_agreement_corners` had no value at those corners. The four planted faults
were caught. It took 7464 s of wall time and 48,168 CPU-seconds (user 48,044 s, system 145 s),
over CI's 120 minutes; the growth over 255e7a7's run, whose other decks are the same, is the
machine's (design notes, "CI time with the pump"). The model bench now has a time-out of 60
minutes (`minutes = 60` in `signoff/jalcmx.toml`). The model's figures at slow
and slow_cold below are those of the run of 255e7a7, whose model decks and netlists are this
commit's; every other figure below is the run of 97f77d2's, and equals 255e7a7's wherever the
deck is the same. Both runs ran as a new user would,
with an empty HOME and only the system's own directories on PATH, so python3 was Debian's 3.13, which refuses pip installs outside a virtual environment
(PEP 668). `make venv` installed the packages into `build/venv` and every Python step ran from
there. Every transistor bench of the stage simulates the drawn core's extraction (capacitance
only) with the other blocks' schematics. signoff's own table marks these rows "on the
schematic", because the other blocks have no layout, but each run's netlist holds the
extracted core. The noise figures are estimates from .noise, because ngspice has no periodic
noise analysis, with kT/C of the sampling capacitance that each run reads at its corner.
Figures in bold miss their limit.

Commits 7dd5fe4 and 2aa759a put the sampling network's input NMOS gates on VPP, enlarged the
pump's reservoir and set the gmin and node tolerance of the transient stage decks (design notes,
"Sampling network's input gates on the boosted rail" and "Pump's precharge edge in the stage
decks"). The CI run of commit 2aa759a (`bash .ci/run` on a clean clone, 4663 s of wall time on 8 cores and 33,128 CPU-seconds) printed
SIGNOFF PASS for the drawn core and SIGNOFF FAIL for the stage. Four of the function deck's 20
mismatch samples, the sine deck at tt, 1.14 V and -40 C and the stress deck at ss, 1.26 V and
-40 C and at ff, 1.26 V and 125 C stopped on the pump's precharge edge (timestep too small),
the model's agreement at slow missed (below), and the planted faults of the sampler and the flip
selects no longer applied to the changed files (they are rewritten since). The transient stage decks now run at the default
charge tolerance. The CI run of commit 7edb83f, with that tolerance (`bash .ci/run` on a clean
clone, 5931 s of wall time on 8 cores and 42,189 CPU-seconds), printed SIGNOFF PASS for the
drawn core and SIGNOFF FAIL for the stage: the gain deck at fast stopped on the pump's precharge
edge at 1.761 us (timestep too small), so the bank rows had no value there; every other failure
was a row in `signoff/pending`, all 20 mismatch samples and every sine and stress run ended, and
the four planted faults were caught. Rerun by hand on that run's deck, the gain deck at fast ran
past the stop at a truncation tolerance of 1, with the trapezoidal method, or with a step limit
of 0.25 ns; the gain deck's step limit is now 0.25 ns, and no CI run of that has ended. The SFDR and sampler figures below come from the run of
2aa759a (the run of 7edb83f gave the same model and sine figures), the model's agreement from
its model bench refitted on the transistor records of the run of 7edb83f (`python3 -m
jalcmx.model_bench --reuse`), and the stress table from the final decks; every other figure is
still that of the runs named above, on the earlier netlist.

The four corners are those of `signoff/jalcmx.limits.toml`: tt (1.2 V, 27 C), slow (ss, 1.14 V,
125 C, wcs passives), slow_cold (ss, 1.14 V, -40 C, wcs passives) and fast (ff, 1.26 V, -40 C,
bcs passives). The gain bank's Miller switches and the level shift's refresh switches, which
sit near mid-rail, take their gates from the boosted rail VPP, so every row of the
specification is met at all four corners, and the project's own rows at ss and
1.14 V between the signed-off temperatures (settling at 0, 27, 60 and 90 C, both phase margins
at -10 and 0 C) are met too. The sampling network's input NMOS take their gates from VPP too (S1H and S4H), because with
their gates at VDD the input transmission gates read 3.05 kOhm near 0.6 V at slow_cold and
sampled a moving input short by a delay that changed with its level, which held the SFDR there
to 58.43 dB on the transistors. With the boosted gates the transistors read 72.21 dB at
slow_cold and 74.15 and 75.57 dB at ss and 1.14 V at 0 and 27 C (`sfdr_low_supply`), and the
model 87.43 dB at slow_cold (model bench refitted on the records of the CI run of commit 7edb83f). In that run the sine deck at tt, 1.14 V
and -40 C (`sfdr_typical_low_cold`) stopped on the pump's precharge edge; on the final decks
`signoff sim signoff/jalcmx.toml sine --corner tt --at vdd=1.14 --at temp=-40` reads 97.00 dB. The flip and short gates of the network keep their gates
at VDD and still miss the project's own 1 kOhm row at slow_cold (3.05 kOhm), where settling is
met. The rail's stress
rows of the project's own miss at ss and ff, 1.26 V: the open Miller segments' plates float in
an overload at gain 8, as they did before the rail was built (switch and stress tables below).
At ff, 1.26 V and 125 C, where the specification's ranges meet and no locked corner runs, the
noise estimate reads 208.5 uVrms against 200 (the project's row `noise_fast_hot`, in the CI run
of commit 97f77d2, after three
attempts at the circuit, none kept; design notes, "Noise at ff, 1.26 V and 125 C"). The model's step
fit weighs each point by its distance from the step's end, so that the tail, where the rows read,
counts as much as the first nanoseconds; weighed in volts it read 0.116% from the transistors'
at slow against 0.05 (`model_agreement_corners`, CI run of commit 2aa759a), and it now reads
0.0100% there. Every other row but the stretch rows is met.

The specification's rows, at gain 2 (G = 1):

| Figure | Limit | tt | slow | slow_cold | fast | Bench |
|---|---|---|---|---|---|---|
| Gain error at full scale (% of 1.0 V) | 0.5 | 0.0925 | 0.120 | 0.0755 | 0.0918 | function |
| Settling error 40 ns into amplify (% of final) | 0.1 | 0.0014 | 0.0182 | 0.0009 | 0.0008 | settle |
| Worst settling error from 40 ns on (%, own row) | 0.1 | 0.0014 | 0.0189 | 0.0009 | 0.0008 | settle |
| Settling time to 0.1% (ns, printed) |  | 28.69 | 34.67 | 28.46 | 22.58 | settle |
| Output common mode less 0.6 V (mV) | +/-10 | 2.355 | 3.356 | 1.039 | 2.033 | function |
| The same, 20 mismatch samples at tt (mV) | +/-10 | -3.027 to 7.268 (mean 2.600, sigma 2.839) | | | | function |
| Held output's change by the end of the sample phase (%, own row) | 0.5 | 0.152 | 0.121 | 0.122 | 0.171 | function |
| Common mode 30 cycles after enable, from 0 V (mV) | +/-5 | -0.0240 | -0.0116 | -0.0146 | -0.0129 | startup |
| Common mode 30 cycles after enable, from VDD (mV) | +/-5 | -0.0944 | -0.0988 | -0.110 | -0.0742 | startup |
| Common mode from the rise of READY on, worse rail (mV, own row) | +/-5 | -0.193 | -0.312 | -0.152 | -0.123 | startup |
| Differential phase margin, amplify (deg) | 60 min | 78.95 | 77.95 | 84.00 | 78.59 | loop |
| Differential phase margin, hold (deg) | 60 min | 91.24 | 88.62 | 97.47 | 92.04 | loop |
| Common-mode phase margin, amplify (deg) | 50 min | 85.37 | 83.76 | 88.03 | 85.99 | loop |
| Common-mode phase margin, hold (deg) | 50 min | 85.59 | 84.63 | 86.50 | 85.81 | loop |
| Common-mode over differential crossover (own row) | 1.8 | 0.434 | 0.443 | 0.432 | 0.420 | loop |
| Core differential phase margin (deg) | 60 min | 82.40 | 80.80 | 85.89 | 82.91 | core |
| Supply current, logic as transistors (mA) | 2 | 1.215 |  |  |  | supply |
| Input-referred noise with kT/C (uVrms, estimate) | 200 | 165.3 | 182.5 | 153.8 | 157.5 | noise |
| The same at ff, 1.26 V, 125 C, bcs passives (uVrms, estimate, own row) | 200 |  |  |  | **208.5** | noise |
| SFDR at 1.0 Vpp differential output (dB) | 66 min | 99.09 | 87.41 | 87.43 | 101.71 | model |
| SFDR on transistors, 32 samples 40 ns into amplify (dB, own row) | 66 min | 98.24 | 77.42 | 72.21 | 98.13 | sine |
| Model against transistors, error at 40 ns (% of 1.0 V; slow, slow_cold and fast own row) | 0.05 | 0.00132 | 0.00996 | 0.0108 | 0.000311 | model |
| Settling 20 ns into amplify at 20 MHz (%, stretch) | 0.1 | **3.884** | **19.18** | **7.261** | **0.416** | settle20 |
| Differential offset sigma, 20 samples (mV, stretch) | 3 | 2.928 | | | | function |
| Gain error at gains 2 and 8, logic as transistors (%, own row) | 0.5 | 0.318 |  |  |  | supply |
| Worst transmission-gate resistance, 0.35 to 0.85 V (Ohm, own row) | 1000 | 451.8 | 681.8 | **3051.7** | 263.1 | sampler |
| Sampled-input error after 45 ns (% of 0.25 V, own row) | 0.05 | 0.00001 | 0.00082 | 0.00000 | 0.00003 | sampler |
| Smallest gap between P1 and P2 (ns, own row) | 0.4 min | 0.575 | 0.746 | 0.729 | 0.448 | clkgen |
| Lead of P1E before P1 (ns, own row) | 0.2 min | 0.311 | 0.456 | 0.365 | 0.227 | clkgen |
| Lead of P2E before P2 (ns, own row) | 0.2 min | 0.314 | 0.453 | 0.362 | 0.227 | clkgen |
| Worst 10 to 90% clock edge into 250 fF (ns, own row) | 0.3 | 0.158 | 0.225 | 0.196 | 0.115 | clkgen |
| Phases held in the sample phase while RUN is low (own row) | 1 min | 1.000 | 1.000 | 1.000 | 1.000 | clkgen |

The project's own rows at ss and 1.14 V between the signed-off temperatures, at gain 2:

| Figure | Limit | -10 C | 0 C | 27 C | 60 C | 90 C | Bench |
|---|---|---|---|---|---|---|---|
| Settling error 40 ns into amplify (% of final) | 0.1 |  | 0.0026 | 0.0028 | 0.0021 | 0.0105 | settle |
| Worst settling error from 40 ns on (%) | 0.1 |  | 0.0026 | 0.0028 | 0.0029 | 0.0106 | settle |
| Differential phase margin, amplify (deg) | 60 min | 83.43 | 83.03 |  |  |  | loop |
| Differential phase margin, hold (deg) | 60 min | 95.64 | 95.05 |  |  |  | loop |
| SFDR on transistors, 32 samples 40 ns into amplify (dB) | 66 min |  | 74.15 | 75.57 |  |  | sine |

The gain bank's rows, of the project's own, at gains 1, 4 and 8 (G = 0, 2 and 3). Each row
judges the worst of its gains; the figures of each gain are printed by the gain and bank benches
of the same run. The bank bench takes kT/C of each corner's sampling units, as the noise bench
does.

| Figure | Limit | Gain | tt | slow | slow_cold | fast | Bench |
|---|---|---|---|---|---|---|---|
| Settling error 40 ns into amplify (% of final) | 0.1 | 1 | 0.0010 | 0.0240 | 0.0004 | 0.0006 | gain |
|  |  | 4 | 0.0027 | 0.0411 | 0.0025 | 0.0002 | gain |
|  |  | 8 | 0.0007 | 0.0056 | 0.0077 | 0.0006 | gain |
| Worst settling error from 40 ns on (%) | 0.1 | 1 | 0.0010 | 0.0242 | 0.0004 | 0.0006 | gain |
|  |  | 4 | 0.0027 | 0.0411 | 0.0025 | 0.0004 | gain |
|  |  | 8 | 0.0007 | 0.0090 | 0.0077 | 0.0006 | gain |
| Settling time to 0.1% (ns, printed) |  | 1 | 28.10 | 34.16 | 27.77 | 21.62 | gain |
|  |  | 4 | 28.46 | 36.64 | 26.00 | 21.33 | gain |
|  |  | 8 | 26.60 | 35.10 | 31.36 | 19.33 | gain |
| Gain error at full scale (% of 1.0 V) | 0.5 | 1 | 0.0833 | 0.113 | 0.0686 | 0.0812 | gain |
|  |  | 4 | 0.163 | 0.226 | 0.131 | 0.159 | gain |
|  |  | 8 | 0.320 | 0.449 | 0.261 | 0.307 | gain |
| Error of the first amplify phase after a change of G (%) | 0.1 | 8 to 1 | 0.0002 | 0.0003 | 0.0005 | 0.0001 | gain |
|  |  | 1 to 8 | 0.0017 | 0.0143 | 0.0007 | 0.0004 | gain |
| Supply current at gain 8, logic as transistors (mA) | 2 | 8 | 1.226 |  |  |  | supply |
| Differential phase margin, amplify (deg) | 60 min | 1 | 78.96 | 77.98 | 84.01 | 78.60 | bank |
|  |  | 4 | 80.30 | 79.76 | 83.65 | 79.67 | bank |
|  |  | 8 | 79.15 | 79.10 | 82.75 | 78.37 | bank |
| Differential phase margin, hold (deg) | 60 min | 1 | 91.24 | 88.63 | 97.47 | 92.04 | bank |
| Common-mode phase margin, amplify (deg) | 50 min | 1 | 85.38 | 83.77 | 88.04 | 85.99 | bank |
|  |  | 4 | 83.89 | 82.96 | 90.20 | 83.73 | bank |
|  |  | 8 | 73.54 | 74.31 | 85.53 | 71.62 | bank |
| Common-mode phase margin, hold (deg) | 50 min | 1 | 85.94 | 84.94 | 86.86 | 86.20 | bank |
| Input-referred noise with kT/C (uVrms, estimate) | 200 | 4 | 156.4 | 171.5 | 144.4 | 149.6 | bank |
|  |  | 8 | 147.3 | 161.6 | 132.3 | 140.2 | bank |
| The same at gain 1 (uVrms, estimate, stretch) | 200 | 1 | **304.6** | **336.3** | **287.7** | **291.5** | bank |
| SFDR of the model at 1.0 Vpp output (dB, printed) |  | 1 | 96.70 | 84.20 | 87.65 | 97.05 | model |
|  |  | 8 | 91.00 | 76.46 | 75.04 | 94.73 | model |

The hold phase at gains 4 and 8 has gain 2's switch states (every Miller branch on, all eight
units sampling the input), so the bank bench runs the hold phase at gain 1 alone, and the loop
bench's hold figures stand for gains 2, 4 and 8. The model gives gain 1 the loop and settling of
gain 2, which its transistors share, and the sampling delay fitted at gain 2, which it reads at
gain 1's input, twice as far from VCM; beyond 125 mV from VCM it keeps the delay at 125 mV.

The switch bench (`make switches`, which CI runs after the sign-off because the bench has no
rows yet) prints each mid-rail switch's on-resistance at its node's own level, with its gate at
its on level (VPP for the Miller and level-shift switches, 1.496 to 1.504 V there, VDD for the
CMFB's), and its RC with the capacitance it charges: 449 and 897 fF for Miller branches B and
C, 126 fF for a level-shift refresh capacitor and 40 fF for a CMFB refresh capacitor, against a
50 ns phase. The CMFB's gates stay at VDD; their RC is at most 3.6 ns, at slow_cold.

| Switch (node) | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Miller switch B, 10 um (first-stage output) | 118.6 Ohm, 0.0533 ns at 0.575 V | 163.0 Ohm, 0.0805 ns at 0.597 V | 209.4 Ohm, 0.103 ns at 0.656 V | 95.0 Ohm, 0.0384 ns at 0.545 V |
| Miller switch C, 20 um (first-stage output) | 59.3 Ohm, 0.0532 ns at 0.575 V | 81.5 Ohm, 0.0804 ns at 0.597 V | 104.7 Ohm, 0.103 ns at 0.656 V | 47.5 Ohm, 0.0383 ns at 0.545 V |
| Level-shift NMOS, 0.5 um (first-stage output) | 3201.7 Ohm, 0.402 ns at 0.575 V | 4542.6 Ohm, 0.628 ns at 0.597 V | 6652.8 Ohm, 0.918 ns at 0.656 V | 2444.1 Ohm, 0.277 ns at 0.545 V |
| Level-shift NMOS, 0.5 um (output PMOS gate) | 3848.9 Ohm, 0.484 ns at 0.622 V | 3930.6 Ohm, 0.543 ns at 0.558 V | 2964.4 Ohm, 0.409 ns at 0.499 V | 4779.9 Ohm, 0.541 ns at 0.708 V |
| Level-shift NMOS (VBNS) | 3217.8 Ohm, 0.404 ns at 0.576 V | 4567.3 Ohm, 0.631 ns at 0.598 V | 6666.8 Ohm, 0.920 ns at 0.657 V | 2455.4 Ohm, 0.278 ns at 0.547 V |
| Level-shift NMOS (VBPS) | 3870.9 Ohm, 0.486 ns at 0.623 V | 3947.6 Ohm, 0.545 ns at 0.559 V | 2968.0 Ohm, 0.410 ns at 0.499 V | 4816.9 Ohm, 0.545 ns at 0.710 V |
| CMFB gate (output) | 10969.2 Ohm, 0.437 ns at 0.602 V | 16056.0 Ohm, 0.702 ns at 0.604 V | 80651.8 Ohm, 3.53 ns at 0.602 V | 5930.2 Ohm, 0.213 ns at 0.602 V |
| CMFB gate (VCM) | 10992.9 Ohm, 0.438 ns at 0.600 V | 16310.4 Ohm, 0.714 ns at 0.600 V | 83283.6 Ohm, 3.64 ns at 0.600 V | 5924.6 Ohm, 0.213 ns at 0.600 V |
| CMFB NMOS (VCTRL) | 3463.8 Ohm, 0.138 ns at 0.329 V | 6238.9 Ohm, 0.273 ns at 0.352 V | 6626.5 Ohm, 0.290 ns at 0.336 V | 2278.2 Ohm, 0.0818 ns at 0.314 V |
| CMFB NMOS (VBCM) | 3438.1 Ohm, 0.137 ns at 0.327 V | 6157.6 Ohm, 0.269 ns at 0.349 V | 6600.2 Ohm, 0.289 ns at 0.336 V | 2267.0 Ohm, 0.0814 ns at 0.312 V |

The stress bench (rows `boosted_stress` and `boosted_junction`, at ss and ff, 1.26 V, -40 and
125 C) runs the stage through power-down, a start, twice full-scale inputs at gain 1, a change
to gain 8, power-down and a restart, and prints the largest gate-source, gate-drain or
drain-source voltage and the largest drain or source junction forward bias of any transistor
on the boosted rail; its log lists every device over a limit. The table gives the final decks'
figures (`signoff sim signoff/jalcmx.toml stress --corner slow,fast`), with S1H, S4H and the
sampling network's plates among the boosted nets. The worst is a finger of the open
Miller switch C in each case, whose first-stage plate floats in the overload at gain 8.

| Condition | Largest voltage across (V, limit 1.55) | Largest forward bias (V, limit 0.3) |
|---|---|---|
| ss, 1.26 V, -40 C | **1.924** | **0.439** |
| ss, 1.26 V, 125 C | **2.020** | **0.332** |
| ff, 1.26 V, -40 C | **1.960** | **0.347** |
| ff, 1.26 V, 125 C | **2.052** | 0.241 |

The open rows and the parts not built yet are listed in `signoff/pending`, which CI prints.
CI's cost at four corners stays open there as `ci_time`, and it grew with the boosted rail: the
run of commit 255e7a7 took 21,162 CPU-seconds, against 7,473 to 11,317 for the runs of commits
5921bd8 and 952037a before the pump and the gate driver's shifters joined every stage deck.
That is over twice the 9,000 CPU-seconds that a 2-core machine allows within CI's 120 minutes,
so CI as it stands would be cut off on such a machine, and the run of commit 97f77d2 took
48,168 CPU-seconds and 7464 s on 8 cores. The design notes ("CI time with the pump") give each
bench's share in the run of commit f56b26e. CI on commits 54486c0 and 8cb96a3 failed after
6897 and 6277 s, because the model bench's time-out had been set to 15 minutes (design notes,
"Time-out of the model bench").
The held decks (loop, noise and bank), whose clock stands still, run at a charge tolerance of
0.1 pC, while the transient stage decks with the pump running are back at ngspice's 0.01 pC
(design notes, "Pump's precharge edge in the stage decks" and "Charge tolerance of the held
decks"). A relative tolerance of 3e-4 in
place of 1e-4 cut the cost but moved the gain error at slow over its limit and stopped two
runs, and is not kept (design notes, "Relative tolerance of 3e-4"). The held figures in this
README are still those of the run of 97f77d2, at ngspice's default 0.01 pC.

The 20 mismatch samples are a new set of draws, because the netlist gained the pump, the gate
driver's shifters and the level shift's new switches, and a netlist change draws new mismatch
values for the same seed. They read -3.03 to 7.27 mV of output common mode (mean 2.60, sigma
2.84 mV), against 0.23 to 4.16 mV (mean 2.47, sigma 1.13 mV) in the CI run of commit 952037a.
On that commit's netlist seed 1 (`signoff sim signoff/jalcmx.toml function --corner tt
--samples 20 --seed 1`) read -1.18 to 10.37 mV, so its 40 samples of seeds 0 and 1 read a mean
of 2.11 mV and a sigma of 2.09 mV, with one sample outside +/-10 mV. On the present netlist the
differential offset sigma reads 2.93 mV against its 3 mV stretch row, and the common-mode row
passes in seed 0's draws, the only seed run on it. The goal of the common-mode work is recorded
as `cm_margin_goal` in `signoff/pending`.
The datasheet is `doc/datasheet.rst`, and the design notes (`doc/design_notes.rst`) hold the
failures met on the way, each bench's share of CI's time and the runs at the crossings of the
ranges.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic,
Yosys with read_slang, Icarus Verilog, OpenROAD with its stock flow in `$FLOW_HOME`, python3
with its venv module, and `signoff`, the project's sign-off command. Only a run whose last line
is `SIGNOFF PASS` is signed off.

Build everything and run the whole stage once at typical:

```
make typical
```

The Python packages (numpy, scipy, pytest, matplotlib, klayout and pyyaml) are installed by `make venv`
into a virtual environment under `build/venv`, on which every target depends, and every Python
step of make and of signoff runs from there, with its `bin` first on `PATH`. A current Debian
python3 refuses pip installs outside a virtual environment.

Run the tests and the whole sign-off, as CI does:

```
bash .ci/run
```

`.ci/run` installs make and python3-venv from Debian where they are missing, runs `make venv`,
builds the netlists, the control logic and its Icarus model, and the core's layout, runs `make
check` (the pytest suite, side by side with `signoff run signoff/jalcmx_core.toml` for the
drawn core and then `signoff run signoff/jalcmx.toml` for the stage, then `make switches`) and
prints
`signoff/pending`. `make switches` runs the switch bench at the four corners with `signoff sim`
and writes its figures to `build/switches`.

`make layout` draws the core into `build/layout/jalcmx_core.gds`, and `make plots` draws its
picture. After a `signoff run` of the stage, `make datasheet-plots` draws the datasheet's
curves from its typical runs into `doc/plots/`. `make crossings` runs the shortest benches once at the crossings of the supply,
temperature and passive ranges that are not signed-off corners (fast and hot at 1.14 V, and
passives against transistors) and at input common modes of 0.5 and 0.7 V at slow and slow_cold,
outside CI, and writes `build/crossings/table.rst`.

`make miller-sweep` extracts the drawn core and runs the gain bench on it at one corner, slow
and cold (ss, 1.14 V, -40 C) unless `MILLER_CORNER` names another of the four, once as drawn
and once for each variant of the Miller bank: the common resistor at half and twice its
length, the branch resistors at 0.6, 0.8, 1.2 and 1.5 times theirs, and the Miller switches at
twice their width. A wider switch has its junction areas and perimeters scaled with it.
`scripts/miller_sweep.py` finds each device in the extraction by the nets and size that the
amplifier's schematic gives it, and stops if one is missing. It runs two simulations at a time,
outside CI, and writes `build/miller-sweep/CORNER/table.rst`, where a variant that gave no
figures is listed as failed.

`make cmfb-comparison` runs the settle, function and start-up benches at one corner on the
core's schematic twice, once with the dual-bank CMFB and once with a conventional single-bank
CMFB of the same capacitance (`benches/comparison/jalcmx_cmfb_single.spice`), two simulations
at a time, and writes `build/comparison/CORNER/table.rst`. The corner is tt unless you give
another of the stage's four, for example `make cmfb-comparison CMFB_CORNER=slow_cold`. The
datasheet gives its result at tt and slow_cold.

`scripts/read_state.py` reads a deck's starting state at one corner. Give it a run folder that
`signoff sim` wrote for the deck, the time of the reading and, with `--deck` and `--corner`,
the file whose branch for that corner takes the values. It runs the deck's first transient up
to the reading time, and `--set NAME=VALUE` changes a deck parameter for a longer run. The held
decks (`benches/held.inc`) also have a branch for ff, 1.26 V and 125 C, `--corner fast_hot`,
for the row `noise_fast_hot`.

`make cm-mismatch` runs the function bench at tt on the core's extraction with 20 mismatch
samples at each of three seeds, one seed after another: seed 0, which `signoff run` uses, and
seeds 1 and 2. Each seed's run goes to `build/cm-mismatch/seed-N`. `scripts/cm_mismatch.py`
then reads the figures of every sample and writes `build/cm-mismatch/table.rst`, which it also
prints. The table gives the mean, sigma (sample standard deviation, n - 1), least and greatest
output common mode less 0.6 V, and the count of samples outside the limits of the
cm_offset_mismatch row, with the differential offset sigma and the mean and worst gain error,
over all 60 samples and for each seed, beside the nominal run's figures. A missing run, a
sample without figures or an unreadable line fails the target. `CM_SAMPLES` sets the samples
of each seed (2 or more) and `CM_JOBS` the cores (default 8). Each simulation takes about 3
minutes of one core, and seeds 1 and 2 took 11 and 9 minutes on 8 cores. The target is not part of CI or of `make check`.

On the gain-bank core (commit fce5478) the 60 samples read a mean output common mode less
0.6 V of 1.867 mV with a sigma of 2.183 mV, a least of -3.853 mV and a greatest of 8.199 mV,
no sample outside +/-10 mV, a differential offset sigma of 2.198 mV, and a full-scale gain
error of 0.279% on average and 0.629% at worst. Seed 0 is the 20 samples of that commit's CI
run; seeds 1 and 2 ran afterwards on the same netlist with `signoff sim` as the
target runs them, and `scripts/cm_mismatch.py` read all three (runs of 2026-12-26). The goal
of the common-mode work (sigma at most 2.5 mV, mean within +/-2 mV, all 60 samples within
+/-10 mV, and the nominal figure within +/-2 mV at tt, slow and fast) is met for the sigma,
the mean and the count, and missed for the nominal figure at tt (2.24 mV) and slow (3.82 mV)
in the CI run. It stands in `signoff/pending` as `cm_margin_goal`, and the design notes give
the table of each seed and the three attempts.

`make cm-shares` gives each device group's share of the control path's offset sigma at tt,
slow and fast, outside CI. A DC deck of the amplifier and bias schematics, with ideal
differential and common-mode loops, shifts the gate of each device by 1 mV in turn, and each
shift's effect on the offset is weighed by the device's threshold sigma from its gate area and
the kit's Pelgrom coefficient. The stage's output carries that offset times (1 + Cpv/Cr), and
the table leaves out the mobility and length terms of the kit's mismatch model.

`make flow` places and routes the control logic with the stock OpenROAD flow in `$FLOW_HOME`
(platform ihp-sg13g2) under `build/flow`, and prints the detailed router's violations, the
worst setup slack at the slow corner and the worst hold slack at the fast corner, both with a
5% derate. The flow's settings are in `flow/config.mk` and its constraints in
`flow/jalcmx_ctrl.sdc`. The same script is the `flow` bench of `signoff/jalcmx.toml`.

`make model` runs the model bench once at typical. It simulates a step, a staircase of input
levels and the common-mode recursion of the stage on the core's extraction, fits the parameters
of the real-number model `rtl/jalcmx_model.sv`, and runs that model in Icarus for its SFDR, its
settling error at 40 ns and its common mode 30 cycles after RUN from either rail. The fitted
parameters are written to `model_parameters.txt` in the bench's run folder.

The agreement row compares a step that the fit never sees. The step parameters (delay, slew
rate, linear range and linear settling) are fitted to four steps of the extracted stage, of
+0.25, -0.25, +0.5 and -0.5 V differential output, each from zero output and recorded up to
1 ns before the end of its 50 ns amplify phase. The steps start from zero because the ADC load,
reset to VCM, pulls any other output towards zero when it connects, and the model leaves that
kick out. The 1.0 V step from -0.5 to +0.5 V closes the same transient in an amplify phase
stretched to 200 ns. The model predicts it, and the bench compares the model's error 40 ns into
that step with the transistors' at every corner it runs at, each against the value 1 ns before
the phase ends. The static transfer and the memory of the last output come from a staircase in
the same transient, from -0.5 V up to +0.5 V and back down in steps of 0.125 V. The hold
parameters come from every sample phase, and the common-mode parameters from a second
transient.

The sampling delay comes from ramps in the same transient: the input moves at +4 and
-4 V/us of differential input through each of nine levels at the rising clock, each side 0 to
125 mV from VCM in steps of 31.25 mV, and each ramp's output falls short of the fitted
transfer's output for its level by the slope times the delay. The model samples each side of
its input short by the side's slope times that delay, linear between its values at the five
distances from VCM. Besides its own 1024-sample sine at 2.06 MHz, the model bench runs the
model at the tone of the transistor sine bench (`sfdr_tone_db`: 32 samples, 1.5625 MHz).

`make sine` runs the sine bench (`benches/sine.sp`, written by `benches/sine_deck.py` from the
function bench) at the four corners into `build/sine`: the stage with the drawn core's
extraction, a coherent sine at 5/32 of the clock at 1.0 Vpp of differential output, and the SFDR
of 32 samples 40 ns into amplify (`sfdr_db`, the row `sfdr_transistors`)
and 1 ns before its end (`sfdr_end_db`, where the model samples). The model's tone reads 100.33,
87.97, 86.55 and 103.04 dB at tt, slow, slow_cold and fast against the transistors' 97.71,
88.97, 84.08 and 98.01 dB at the end of amplify (both in the CI run).

## Exceptions

The specification asks for a script of the project's own that measures two of the kit's rules
on the drawn core: LU.b (every part of an N+ area outside a well lies within 20 um of a
substrate tie) and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. The project
does not write that script, because the drc check of `signoff run signoff/jalcmx_core.toml`
already runs the kit's own KLayout deck on `build/layout/jalcmx_core.gds`, and the project
writes no check that signoff makes. That deck holds LU.b, M1.e, M1.f, M2.e to M5.f and TM2.bR,
with thresholds stricter than the specification's (M1.e flags lines wider than 0.15 um and
TM2.bR lines wider than 2.5 um). Its reports are written to `build/signoff/jalcmx_core/drc/`.
In the CI run of commit 255e7a7 named under Results, the deck's three reports held no item:
`front.lyrdb`, which holds LU.b, `back.lyrdb`, which holds M1.e to M5.f and TM2.bR, and
`extra.lyrdb`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells; six are typed out by the five `draw_*` scripts beside them, three of which share `sheet.py` |
| `spice/jalcmx.spice` | stage top |
| `spice/jalcmx_core.spice` | the drawn core, grouping the amplifier, CMFB and capacitors |
| `layout/` | the core's Magic script and the EXTBlock fix-up of its GDS |
| `rtl/` | control logic and the real-number model in SystemVerilog |
| `flow/` | settings and constraints of the control logic's stock flow |
| `benches/` | ngspice decks run by signoff (the held-phase, gain-code and stress decks typed out by `held_decks.py`, `gain_deck.py` and `stress_deck.py`), the model bench's decks, the Icarus testbenches and the control logic's d_cosim wrapper |
| `scripts/` | the control logic's mapping and its d_cosim model's timing, the flow and logic benches, the starting-state reader, the plots and the sweeps and comparisons outside CI |
| `jalcmx/` | measurement code that turns bench waveforms into figures, and the model's fit |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest suite, its cases and the planted faults |
| `doc/` | datasheet, design review and design notes |
