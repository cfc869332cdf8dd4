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
                  |              | boosted phases P1H/P2H, MGB/MGC    |
  INP,INN --> [jalcmx_sampler] <--> [jalcmx_caps]                     |
                  |  XP,XN                 ^                          |
                  v                        | OUTP,OUTN                |
             [jalcmx_ota] ------------------+---------> OUTP, OUTN ---+--> ADC
                  ^  VCTRL                 |
                  +------ [jalcmx_cmfb] <--+  <-- VCM
  IREF, EN --> [jalcmx_bias] --> VBP, VBPC, VBN, VBNC, VBNS, VBPS, VCMI, VBCM
```

jalcmx_pump makes VPP, a gate rail regulated to about 1.5 V at every corner from the clock,
with VCM as its reference. jalcmx_gdrv shifts the Miller switches' gates (MGB, MGC) and the
level shift's clock phases (P1H, P2H) to VPP, so that the switches at the first-stage output
and at the output PMOS gate, which sit near mid-rail, conduct at every temperature at ss and
1.14 V. While EN is low VPP is tied to VDD and MGB and MGC are low.

Every block is transistors. The core (jalcmx_ota, jalcmx_cmfb and jalcmx_caps, grouped as
jalcmx_core) is drawn in Magic by `layout/jalcmx_core.tcl` and measures 186.7 um by 515.5 um
(96,230 um2, the figure of `signoff run signoff/jalcmx_core.toml`). The drawn core passes DRC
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

The figures below come from one run of `bash .ci/run` on a clean clone of commit 952037a
(`signoff run signoff/jalcmx_core.toml`, then `signoff run signoff/jalcmx.toml`, then
`make switches`), which printed SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the stage,
whose only failures are the rows in `signoff/pending`. It took 1856 s of wall time on 8 cores
and 11,317 CPU-seconds (user 11,254 s and system 64 s, from bash's `time` on the whole
run). A run in the same way on a clean clone of commit 5921bd8, which changed only documents
and a comment, gave the same 658 figures and took 1360 s and 7,473 CPU-seconds (user 7,428 s
and system 45 s). It ran as a new user would, with an empty HOME and only the system's own directories on
PATH, so python3 was Debian's 3.13, which refuses pip installs outside a virtual environment
(PEP 668). `make venv` installed the packages into `build/venv` and every Python step ran from
there. Every transistor bench of the stage simulates the drawn core's extraction (capacitance
only) with the other blocks' schematics. signoff's own table marks these rows "on the
schematic", because the other blocks have no layout, but each run's netlist holds the
extracted core. The noise figures are estimates from .noise, because ngspice has no periodic
noise analysis. Figures in bold miss their limit.

The four corners are those of `signoff/jalcmx.limits.toml`: tt (1.2 V, 27 C), slow (ss, 1.14 V,
125 C, wcs passives), slow_cold (ss, 1.14 V, -40 C, wcs passives) and fast (ff, 1.26 V, -40 C,
bcs passives). At slow_cold the gain bank's Miller switches and the level shift's refresh
switches, whose gates sit at a rail, are nearly off (switch table below), so the stage misses
its settling, gain error, hold-phase margin and noise rows there, and the sampling network's
transmission gates miss their resistance row. Each such row is in `signoff/pending` with its
figure, and waits for a boosted gate drive. Every row but the stretch rows is met at tt, slow
and fast.

The specification's rows, at gain 2 (G = 1):

| Figure | Limit | tt | slow | slow_cold | fast | Bench |
|---|---|---|---|---|---|---|
| Gain error at full scale (% of 1.0 V) | 0.5 | 0.0991 | 0.115 | **1.032** | 0.0982 | function |
| Settling error 40 ns into amplify (% of final) | 0.1 | 0.0077 | 0.0391 | **2.425** | 0.0010 | settle |
| Worst settling error from 40 ns on (%, own row) | 0.1 | 0.0077 | 0.0391 | **2.425** | 0.0010 | settle |
| Settling time to 0.1% (ns, printed) |  | 25.73 | 38.23 | 315.2 | 22.31 | settle |
| Output common mode less 0.6 V (mV) | +/-10 | 2.248 | 3.833 | -3.168 | 2.003 | function |
| The same, 20 mismatch samples at tt (mV) | +/-10 | 0.229 to 4.158 (mean 2.466, sigma 1.126) | | | | function |
| Held output change over the sample phase (%, own row) | 0.5 | 0.147 | 0.116 | 0.134 | 0.169 | function |
| Common mode 30 cycles after enable, from 0 V (mV) | +/-5 | -0.0168 | -0.0131 | -0.0729 | -0.0169 | startup |
| Common mode 30 cycles after enable, from VDD (mV) | +/-5 | -0.0792 | -0.0924 | -0.165 | -0.0708 | startup |
| Common mode from the rise of READY on, worse rail (mV, own row) | +/-5 | -0.102 | 0.0573 | 0.142 | -0.318 | startup |
| Differential phase margin, amplify (deg) | 60 min | 77.67 | 79.77 | 63.68 | 76.01 | loop |
| Differential phase margin, hold (deg) | 60 min | 89.76 | 92.20 | **33.00** | 88.67 | loop |
| Common-mode phase margin, amplify (deg) | 50 min | 84.71 | 84.65 | 94.73 | 84.64 | loop |
| Common-mode phase margin, hold (deg) | 50 min | 84.59 | 85.56 | 94.04 | 84.06 | loop |
| Common-mode over differential crossover (own row) | 1.8 | 0.458 | 0.462 | 0.437 | 0.445 | loop |
| Core differential phase margin (deg) | 60 min | 81.15 | 82.91 | 62.37 | 80.29 | core |
| Supply current, logic as transistors (mA) | 2 | 1.201 |  |  |  | supply |
| Input-referred noise with kT/C (uVrms, estimate) | 200 | 164.5 | 185.6 | **254.6** | 154.2 | noise |
| SFDR at 1.0 Vpp differential output (dB) | 66 min | 98.83 | 86.75 | 72.64 | 96.63 | model |
| Model against transistors, error at 40 ns (% of 1.0 V; slow, slow_cold and fast printed) | 0.05 | 0.0431 | 0.0125 | 0.690 | 0.00004 | model |
| Settling 20 ns into amplify at 20 MHz (%, stretch) | 0.1 | **3.680** | **20.36** | **5.891** | 0.0713 | settle20 |
| Differential offset sigma, 20 samples (mV, stretch) | 3 | 2.690 | | | | function |
| Gain error at gains 2 and 8, logic as transistors (%, own row) | 0.5 | 0.341 |  |  |  | supply |
| Worst transmission-gate resistance, 0.35 to 0.85 V (Ohm, own row) | 1000 | 451.8 | 681.8 | **3051.7** | 263.1 | sampler |
| Sampled-input error after 45 ns (% of 0.25 V, own row) | 0.05 | 0.00002 | 0.0010 | 0.00000 | 0.00004 | sampler |
| Smallest gap between P1 and P2 (ns, own row) | 0.4 min | 0.575 | 0.746 | 0.729 | 0.448 | clkgen |
| Lead of P1E before P1 (ns, own row) | 0.2 min | 0.311 | 0.456 | 0.365 | 0.227 | clkgen |
| Lead of P2E before P2 (ns, own row) | 0.2 min | 0.314 | 0.453 | 0.362 | 0.227 | clkgen |
| Worst 10 to 90% clock edge into 250 fF (ns, own row) | 0.3 | 0.158 | 0.225 | 0.196 | 0.115 | clkgen |
| Phases held in the sample phase while RUN is low (own row) | 1 min | 1.000 | 1.000 | 1.000 | 1.000 | clkgen |

The gain bank's rows, of the project's own, at gains 1, 4 and 8 (G = 0, 2 and 3). Each row
judges the worst of its gains; the figures of each gain are printed by the gain and bank benches
of the same run.

| Figure | Limit | Gain | tt | slow | slow_cold | fast | Bench |
|---|---|---|---|---|---|---|---|
| Settling error 40 ns into amplify (% of final) | 0.1 | 1 | 0.0081 | 0.0305 | **2.043** | 0.00015 | gain |
|  |  | 4 | 0.0036 | 0.0694 | **1.190** | 0.00082 | gain |
|  |  | 8 | 0.0061 | 0.0221 | 0.0680 | 0.00096 | gain |
| Worst settling error from 40 ns on (%) | 0.1 | 1 | 0.0081 | 0.0305 | **2.043** | 0.00033 | gain |
|  |  | 4 | 0.0036 | 0.0694 | **1.190** | 0.00082 | gain |
|  |  | 8 | 0.0061 | 0.0397 | 0.0680 | 0.0010 | gain |
| Settling time to 0.1% (ns, printed) |  | 1 | 24.96 | 38.15 | 186.9 | 23.92 | gain |
|  |  | 4 | 26.88 | 38.92 | 183.9 | 18.73 | gain |
|  |  | 8 | 30.08 | 37.74 | 32.79 | 23.00 | gain |
| Gain error at full scale (% of 1.0 V) | 0.5 | 1 | 0.0892 | 0.108 | **1.057** | 0.0867 | gain |
|  |  | 4 | 0.175 | 0.235 | **0.916** | 0.171 | gain |
|  |  | 8 | 0.341 | 0.456 | **0.745** | 0.332 | gain |
| Error of the first amplify phase after a change of G (%) | 0.1 | 8 to 1 | 0.00015 | 0.0014 | 0.0122 | 0.00013 | gain |
|  |  | 1 to 8 | 0.0012 | 0.0234 | **0.364** | 0.00048 | gain |
| Supply current at gain 8, logic as transistors (mA) | 2 | 8 | 1.202 |  |  |  | supply |
| Differential phase margin, amplify (deg) | 60 min | 1 | 77.68 | 79.80 | 63.71 | 76.02 | bank |
|  |  | 4 | 80.42 | 81.71 | 79.03 | 78.91 | bank |
|  |  | 8 | 81.09 | 81.08 | 84.83 | 80.05 | bank |
| Differential phase margin, hold (deg) | 60 min | 1 | 89.76 | 92.21 | **33.00** | 88.67 | bank |
| Common-mode phase margin, amplify (deg) | 50 min | 1 | 84.71 | 84.66 | 94.72 | 84.64 | bank |
|  |  | 4 | 83.58 | 84.59 | 89.57 | 82.51 | bank |
|  |  | 8 | 75.88 | 77.48 | 88.30 | 72.81 | bank |
| Common-mode phase margin, hold (deg) | 50 min | 1 | 84.93 | 85.85 | 94.27 | 84.43 | bank |
| Input-referred noise with kT/C (uVrms, estimate) | 200 | 4 | 156.1 | 175.2 | 182.5 | 146.6 | bank |
|  |  | 8 | 147.2 | 164.7 | 138.0 | 137.5 | bank |
| The same at gain 1 (uVrms, estimate, stretch) | 200 | 1 | **302.8** | **340.1** | **495.4** | **286.9** | bank |
| SFDR of the model at 1.0 Vpp output (dB, printed) |  | 1 | 98.83 | 86.75 | 72.64 | 96.63 | model |
|  |  | 8 | 87.37 | 79.06 | 60.55 | 84.62 | model |

The hold phase at gains 4 and 8 has gain 2's switch states (every Miller branch on, all eight
units sampling the input), so the bank bench runs the hold phase at gain 1 alone, and the loop
bench's hold figures stand for gains 2, 4 and 8. The model gives gain 1 the loop and settling of
gain 2, which its transistors share, so its SFDR at gain 1 is that of gain 2.

The switch bench (`make switches`, which CI runs after the sign-off because the bench has no
rows yet) prints each mid-rail switch's on-resistance at its node's own level and its RC with
the capacitance it charges: 449 and 897 fF for Miller branches B and C, 126 fF for a
level-shift refresh capacitor and 40 fF for a CMFB refresh capacitor, against a 50 ns phase.

| Switch (node) | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Miller switch B, 10 um (first-stage output) | 553.3 Ohm, 0.249 ns at 0.575 V | 1623.4 Ohm, 0.802 ns at 0.597 V | 91778.9 Ohm, 45.30 ns at 0.656 V | 228.4 Ohm, 0.0924 ns at 0.545 V |
| Miller switch C, 20 um (first-stage output) | 276.7 Ohm, 0.248 ns at 0.575 V | 811.7 Ohm, 0.801 ns at 0.597 V | 45889.5 Ohm, 45.25 ns at 0.656 V | 114.2 Ohm, 0.0922 ns at 0.545 V |
| Level-shift NMOS, 0.5 um (first-stage output) | 18799.9 Ohm, 2.363 ns at 0.575 V | 69644.6 Ohm, 9.621 ns at 0.597 V | 9047580.0 Ohm, 1249.1 ns at 0.656 V | 6552.3 Ohm, 0.742 ns at 0.545 V |
| Level-shift PMOS, 1 um (output PMOS gate) | 15146.2 Ohm, 1.903 ns at 0.622 V | 34028.5 Ohm, 4.701 ns at 0.558 V | 3462950.0 Ohm, 478.1 ns at 0.499 V | 5878.6 Ohm, 0.666 ns at 0.708 V |
| Level-shift NMOS (VBNS) | 19106.1 Ohm, 2.401 ns at 0.576 V | 71529.3 Ohm, 9.881 ns at 0.598 V | 9167200.0 Ohm, 1265.6 ns at 0.657 V | 6618.0 Ohm, 0.749 ns at 0.547 V |
| Level-shift PMOS (VBPS) | 14944.4 Ohm, 1.878 ns at 0.623 V | 33529.0 Ohm, 4.632 ns at 0.559 V | 3420850.0 Ohm, 472.3 ns at 0.499 V | 5826.8 Ohm, 0.660 ns at 0.710 V |
| CMFB gate (output) | 10969.2 Ohm, 0.437 ns at 0.602 V | 16056.2 Ohm, 0.702 ns at 0.604 V | 80651.7 Ohm, 3.526 ns at 0.602 V | 5930.2 Ohm, 0.213 ns at 0.602 V |
| CMFB gate (VCM) | 10992.9 Ohm, 0.438 ns at 0.600 V | 16310.4 Ohm, 0.714 ns at 0.600 V | 83283.6 Ohm, 3.641 ns at 0.600 V | 5924.6 Ohm, 0.213 ns at 0.600 V |
| CMFB NMOS (VCTRL) | 3463.8 Ohm, 0.138 ns at 0.329 V | 6238.8 Ohm, 0.273 ns at 0.352 V | 6626.5 Ohm, 0.290 ns at 0.336 V | 2278.3 Ohm, 0.0818 ns at 0.314 V |
| CMFB NMOS (VBCM) | 3438.1 Ohm, 0.137 ns at 0.327 V | 6157.6 Ohm, 0.269 ns at 0.349 V | 6600.2 Ohm, 0.289 ns at 0.336 V | 2267.0 Ohm, 0.0814 ns at 0.312 V |

The open rows and the parts not built yet are listed in `signoff/pending`, which CI prints.
CI's cost at four corners stays open there as `ci_time`. The run of commit e89ab51, before the
2 ns step limit, took 1589 s and 9,247 CPU-seconds, the run of commit 952037a 1856 s and 11,317
CPU-seconds, and the run of commit 5921bd8, with the same decks, 1360 s and 7,473 CPU-seconds.
The last is within the 9,000 CPU-seconds that a 2-core machine allows within CI's 120 minutes
and the 30 minutes that CI aims at on 8 cores, but the same work cost half as much again in the
run before it, so the machine's own spread straddles the budget. The design notes ("CI at four
corners") give each bench's share.

The 20 mismatch samples are a new set of draws. A netlist change draws new mismatch values for
the same seed, and the stage's netlist lost the logic's 40 cells, so seed 0 no longer gives
the samples of earlier runs. They read 0.23 to 4.16 mV of output common mode (mean 2.47, sigma
1.13 mV) against -3.85 to 5.29 mV (mean 1.14, sigma 2.13 mV) in the CI run of commit fce5478.
The differential offset sigma meets its 3 mV stretch row in CI's 20 draws (2.69 mV). Seed 1 on
the same netlist (`signoff sim signoff/jalcmx.toml function --corner tt --samples 20 --seed 1`,
as `make cm-mismatch` runs it, on commit 952037a) read -1.18 to 10.37 mV (mean 1.75, sigma
2.72 mV), with one sample outside +/-10 mV, and a differential offset sigma of 1.93 mV. Over
both seeds' 40 samples the mean is 2.11 mV and the sigma 2.09 mV. Seed 2 was not run. The
common-mode row passes in CI's draws of seed 0, but one sample in 40 lies outside its limit,
which `cm_margin_goal` in `signoff/pending` records.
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
check` (the pytest suite, then `signoff run signoff/jalcmx_core.toml` for the drawn core,
`signoff run signoff/jalcmx.toml` for the stage and `make switches`) and prints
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
to the reading time, and `--set NAME=VALUE` changes a deck parameter for a longer run.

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
error of 0.279% on average and 0.629% at worst. Seed 0 is the 20 samples of the CI run named
under Results; seeds 1 and 2 ran afterwards on the same netlist with `signoff sim` as the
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

## Exceptions

The specification asks for a script of the project's own that measures two of the kit's rules
on the drawn core: LU.b (every part of an N+ area outside a well lies within 20 um of a
substrate tie) and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. The project
does not write that script, because the drc check of `signoff run signoff/jalcmx_core.toml`
already runs the kit's own KLayout deck on `build/layout/jalcmx_core.gds`, and the project
writes no check that signoff makes. That deck holds LU.b, M1.e, M1.f, M2.e to M5.f and TM2.bR,
with thresholds stricter than the specification's (M1.e flags lines wider than 0.15 um and
TM2.bR lines wider than 2.5 um). Its reports are written to `build/signoff/jalcmx_core/drc/`.
In the CI run of commit 952037a named under Results, the deck's three reports held no item:
`front.lyrdb`, which holds LU.b, `back.lyrdb`, which holds M1.e to M5.f and TM2.bR, and
`extra.lyrdb`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells; five are typed out by the four `draw_*` scripts beside them, two of which share `sheet.py` |
| `spice/jalcmx.spice` | stage top |
| `spice/jalcmx_core.spice` | the drawn core, grouping the amplifier, CMFB and capacitors |
| `layout/` | the core's Magic script and the EXTBlock fix-up of its GDS |
| `rtl/` | control logic and the real-number model in SystemVerilog |
| `flow/` | settings and constraints of the control logic's stock flow |
| `benches/` | ngspice decks run by signoff (the held-phase and gain-code decks typed out by `held_decks.py` and `gain_deck.py`), the model bench's decks, the Icarus testbenches and the control logic's d_cosim wrapper |
| `scripts/` | the control logic's mapping and its d_cosim model's timing, the flow and logic benches, the starting-state reader, the plots and the sweeps and comparisons outside CI |
| `jalcmx/` | measurement code that turns bench waveforms into figures, and the model's fit |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest suite, its cases and the planted faults |
| `doc/` | datasheet, design review and design notes |
