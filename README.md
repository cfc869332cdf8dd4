# jalcmx

jalcmx is a fully differential switched-capacitor gain-of-2 stage for the 10-bit ADC of a
motor-inverter current-sense chip. It is built on IHP SG13G2 with sg13_lv transistors and
cap_cmim capacitors, runs from 1.14 to 1.26 V over -40 to 125 C, and is clocked at 10 MHz.
Its output common mode is held by a dual-bank switched-capacitor CMFB whose two refresh banks
work on opposite phases, so the amplifier sees the same load in both phases.

```
              P1/P2, P1E/P2E                   +--------------------+
  CLK --> [jalcmx_clkgen] <-- RUN -- [jalcmx_ctrl] <-- EN   READY <--+
                  |                                                   |
  INP,INN --> [jalcmx_sampler] <--> [jalcmx_caps]                     |
                  |  XP,XN                 ^                          |
                  v                        | OUTP,OUTN                |
             [jalcmx_ota] ------------------+---------> OUTP, OUTN ---+--> ADC
                  ^  VCTRL                 |
                  +------ [jalcmx_cmfb] <--+  <-- VCM
  IREF, EN --> [jalcmx_bias] --> VBP, VBPC, VBN, VBNC, VBNS, VBPS, VCMI, VBCM
```

Every block is transistors. The core (jalcmx_ota, jalcmx_cmfb and jalcmx_caps, grouped as
jalcmx_core) is drawn in Magic by `layout/jalcmx_core.tcl` and measures 180.4 um by 443.4 um
(79,968 um2, the figure of `signoff run signoff/jalcmx_core.toml`). The drawn core passes DRC
and LVS, and every bench of the stage simulates its extraction (capacitance only). The other
blocks are simulated from their schematics with estimated wire loads.

![Core layout](doc/plots/jalcmx_core_layout.png)

## Results

The figures below come from one run of `bash .ci/run` on a clean clone of commit 3e0a389
(`signoff run signoff/jalcmx_core.toml`, then `signoff run signoff/jalcmx.toml`), which
printed SIGNOFF PASS for both and took 1653 s of wall time on 8 cores. It ran as a new user
would, with an empty HOME and only the system's own directories on PATH, so python3 was
Debian's 3.13, which refuses pip installs outside a virtual environment (PEP 668). `make venv`
installed the packages into `build/venv` and every Python step ran from there. Every
transistor bench of the stage simulates the drawn core's extraction (capacitance only) with
the other blocks' schematics. signoff's own table marks these rows "on the schematic", because
the other blocks have no layout, but each run's netlist holds the extracted core. The schematic
figures beside them come from the CI run of commit 1011820, where the stage simulated the
core's schematic with Rz 3 um long, bias currents 8% lower and a settle bench that stepped after
eight cycles. The noise figure is an estimate from .noise, because ngspice has no periodic
noise analysis. Figures in bold miss their limit.

| Figure | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Gain error at full scale (% of 1.0 V) | 0.5 | 0.198 | 0.216 | 0.203 | extracted | function |
| The same on the schematic | 0.5 | 0.073 | 0.123 | 0.065 | schematic | function |
| Settling error 40 ns into amplify (% of final) | 0.1 | 0.0124 | 0.0182 | 0.0019 | extracted | settle |
| Worst settling error from 40 ns on (%, own row) | 0.1 | 0.0124 | 0.0407 | 0.0019 | extracted | settle |
| Settling time to 0.1% (ns, printed) | | 32.2 | 37.6 | 25.7 | extracted | settle |
| Output common mode less 0.6 V (mV) | +/-10 | 2.14 | 2.33 | 1.89 | extracted | function |
| The same on the schematic | +/-10 | 1.43 | 1.63 | 1.41 | schematic | function |
| The same, 20 mismatch samples at tt (mV) | +/-10 | -4.12 to 6.12 (mean 1.94, sigma 2.90) | | | extracted | function |
| The same on the schematic | +/-10 | -5.40 to 5.29 (sigma 2.7) | | | schematic | function |
| Held output change over the sample phase (%, own row) | 0.5 | 0.030 | 0.009 | 0.120 | extracted | function |
| Common mode 30 cycles after enable, from 0 V (mV) | +/-5 | -0.019 | -0.010 | -0.016 | extracted | startup |
| Common mode 30 cycles after enable, from VDD (mV) | +/-5 | -0.083 | -0.095 | -0.069 | extracted | startup |
| Common mode from the rise of READY on, either rail (mV, own row) | +/-5 | 0.542 | 0.492 | 0.477 | extracted | startup |
| Differential phase margin, amplify (deg) | 60 | 81.9 | 81.0 | 81.7 | extracted | loop |
| Differential phase margin, hold (deg) | 60 | 94.1 | 92.0 | 94.8 | extracted | loop |
| Common-mode phase margin, amplify (deg) | 50 | 86.9 | 85.3 | 87.5 | extracted | loop |
| Common-mode phase margin, hold (deg) | 50 | 86.8 | 85.9 | 87.0 | extracted | loop |
| Common-mode over differential crossover (own row) | 1.8 | 0.44 | 0.45 | 0.42 | extracted | loop |
| Core differential phase margin (deg) | 60 | 84.7 | 83.3 | 85.2 | extracted | core |
| Supply current (mA) | 2 | 1.19 | | | extracted | function |
| Input-referred noise with kT/C (uVrms, estimate) | 200 | 164 | 184 | 152 | extracted | noise |
| SFDR at 1.0 Vpp differential output (dB) | 66 | 85.2 | 86.4 | 84.5 | model | model |
| Model against transistors, error at 40 ns on the predicted 1.0 V step (% of 1.0 V; slow and fast printed) | 0.05 | 0.0071 | 0.0130 | 0.0008 | model | model |
| Failed checks of the logic bench | 0 | 0 | | | logic | logic |
| Unknown outputs after reset | 0 | 0 | | | logic | logic_reset |
| Routed DRC violations of the control logic | 0 | 0 | | | flow | flow |
| Setup slack at the slow corner, 5% derate (ns) | 0 | 4.23 | | | flow | flow |
| Hold slack at the fast corner, 5% derate (ns) | 0 | 0.126 | | | flow | flow |
| Settling 20 ns into amplify at 20 MHz (%, stretch) | 0.1 | **5.09** | **20.07** | **0.94** | extracted | settle20 |
| Differential offset sigma, 20 samples (mV, stretch) | 3 | 2.82 | | | extracted | function |
| Gain error at typical, first gate of the stage (%) | 0.5 | 0.198 | | | extracted | function |
| Worst transmission-gate resistance, 0.35 to 0.85 V (Ohm, own row) | 1000 | 141 | 210 | 83 | schematic | sampler |
| Sampled-input error after 45 ns (% of 0.25 V, own row) | 0.05 | 0.00002 | 0.0007 | 0.00004 | schematic | sampler |
| Smallest gap between P1 and P2 (ns, own row) | 0.4 min | 0.575 | 0.746 | 0.448 | schematic | clkgen |
| Lead of P1E before P1 (ns, own row) | 0.2 min | 0.312 | 0.456 | 0.227 | schematic | clkgen |
| Lead of P2E before P2 (ns, own row) | 0.2 min | 0.314 | 0.453 | 0.227 | schematic | clkgen |
| Worst 10 to 90% clock edge into 250 fF (ns, own row) | 0.3 | 0.158 | 0.225 | 0.115 | schematic | clkgen |
| Phases held in the sample phase while RUN is low (own row) | 1 min | 1 | 1 | 1 | schematic | clkgen |

A second run of `bash .ci/run` in the same way, on a fresh clone of commit 72cd5d6, which
changed only the mismatch tests' inputs, gave the same figures and verdicts to the last digit
but took 2154 s, over the 30 minutes that CI aims at. Every simulation took about 30% longer
than in the first run (a function sample about 260 s against 205 s), with nothing else running
on the machine, so the first run's 147 s of margin does not cover the machine's own spread.
`signoff/pending` keeps CI's time open as `ci_time`.

The tt, slow and fast corners are those of `signoff/jalcmx.limits.toml`. The open rows and the
parts not built yet are listed in `signoff/pending`, which CI prints. The differential offset
sigma meets its 3 mV stretch row in CI's 20 draws, but reads 3.11 mV over the 60 draws of
`make cm-mismatch` below, so it stays open. The full-scale gain error carries that offset: its
worst over the 20 draws is 0.80%, against 0.198% at the nominal point, and the locked row
judges the corners only. The datasheet is `doc/datasheet.rst`, and the design notes
(`doc/design_notes.rst`) hold the failures met on the way and the runs at the crossings of the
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

The Python packages (numpy, scipy, pytest, matplotlib and klayout) are installed by `make venv`
into a virtual environment under `build/venv`, on which every target depends, and every Python
step of make and of signoff runs from there, with its `bin` first on `PATH`. A current Debian
python3 refuses pip installs outside a virtual environment.

Run the tests and the whole sign-off, as CI does:

```
bash .ci/run
```

`.ci/run` installs make and python3-venv from Debian where they are missing, runs `make venv`,
builds the netlists, the control logic and the core's layout, runs `make check` (the pytest suite, then
`signoff run signoff/jalcmx_core.toml` for the drawn core and `signoff run
signoff/jalcmx.toml` for the stage) and prints `signoff/pending`.

`make layout` draws the core into `build/layout/jalcmx_core.gds`, and `make plots` draws its
picture. After a `signoff run` of the stage, `make datasheet-plots` draws the datasheet's
curves from its typical runs into `doc/plots/`. `make crossings` runs the shortest benches once at the crossings of the supply,
temperature and passive ranges and at input common modes of 0.5 and 0.7 V, outside CI, and
writes `build/crossings/table.rst`.

`make cmfb-comparison` runs the settle, function and start-up benches at typical on the core's
schematic twice, once with the dual-bank CMFB and once with a conventional single-bank CMFB of
the same capacitance (`benches/comparison/jalcmx_cmfb_single.spice`), two simulations at a
time, and writes `build/comparison/table.rst`. The datasheet gives its result.
The datasheet's result comes from the run of commit 0fc73c1, whose function and settle decks
started from power-down. Those decks now start with EN high from the dual-bank core's steady
state at each corner (design notes, "CI over 30 minutes on the redrawn core"), and the
comparison has not been run with them.

`make cm-mismatch` runs the function bench at tt on the core's extraction with 20 mismatch
samples at each of three seeds, one seed after another: seed 0, which `signoff run` uses, and
seeds 1 and 2. Each seed's run goes to `build/cm-mismatch/seed-N`. `scripts/cm_mismatch.py`
then reads the figures of every sample and writes `build/cm-mismatch/table.rst`, which it also
prints. The table gives the mean, sigma (sample standard deviation, n - 1), least and greatest
output common mode less 0.6 V, and the count of samples outside the limits of the
cm_offset_mismatch row, with the differential offset sigma and the mean and worst gain error,
over all 60 samples and for each seed, beside the nominal run's figures. A missing run, a
sample without figures or an unreadable line fails the target. `CM_SAMPLES` sets the samples
of each seed (2 or more) and `CM_JOBS` the cores (default 8). Each simulation takes about 4
minutes of one core, so the 63 simulations (a nominal run and 20 samples for each seed) take
about 35 minutes on 8 cores. The target is not part of CI or of `make check`.

On the final netlist (the core of commit 9b6a831, which later commits did not change; run of
2026-12-25, six simulations at a time, with the function deck of commit d016f5e, which started
from power-down) `make cm-mismatch` read, over the 60 samples, a mean
output common mode less 0.6 V of 2.257 mV with a sigma of 2.468 mV, a least of -4.177 mV and a
greatest of 7.765 mV, no sample outside +/-10 mV, a differential offset sigma of 3.11 mV, and a
full-scale gain error of 0.455% on average and 0.893% at worst. The goal of the common-mode
work (sigma at most 2.5 mV, mean within +/-2 mV, all 60 samples within +/-10 mV, and the
nominal figure within +/-2 mV at tt, slow and fast) is met for the sigma and the count and
missed for the mean and for the nominal figure at tt (2.14 mV) and slow (2.33 mV) in the CI run
of commit 3e0a389. It stands in `signoff/pending` as `cm_margin_goal`, and the design notes give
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
In the CI run of commit 3e0a389 named under Results, the deck's three reports held no item:
`front.lyrdb`, which holds LU.b, `back.lyrdb`, which holds M1.e to M5.f and TM2.bR, and
`extra.lyrdb`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells; three are typed out by the `draw_*` scripts beside them |
| `spice/jalcmx.spice` | stage top |
| `spice/jalcmx_core.spice` | the drawn core, grouping the amplifier, CMFB and capacitors |
| `layout/` | the core's Magic script and the EXTBlock fix-up of its GDS |
| `rtl/` | control logic and the real-number model in SystemVerilog |
| `flow/` | settings and constraints of the control logic's stock flow |
| `benches/` | ngspice decks run by signoff, the model bench's decks and the Icarus testbenches |
| `jalcmx/` | measurement code that turns bench waveforms into figures, and the model's fit |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest suite, its cases and the planted faults |
| `doc/` | datasheet, design review and design notes |
