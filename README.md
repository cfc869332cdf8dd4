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
jalcmx_core) is drawn in Magic by `layout/jalcmx_core.tcl` and measures 185.2 um by 451.6 um
(83,611 um2, the figure of `signoff run signoff/jalcmx_core.toml`). The drawn core passes DRC
and LVS, and every bench of the stage simulates its extraction (capacitance only). The other
blocks are simulated from their schematics with estimated wire loads.

![Core layout](doc/plots/jalcmx_core_layout.png)

## Results

The figures below come from one run of `bash .ci/run` on a clean clone of commit 6e75f3a
(`signoff run signoff/jalcmx_core.toml`, then `signoff run signoff/jalcmx.toml`), which took
2299 s of wall time on 8 cores. Every transistor bench of the stage simulates the drawn core's
extraction (capacitance only) with the other blocks' schematics. signoff's own table marks
these rows "on the schematic", because the other blocks have no layout, but each run's
netlist holds the extracted core. The schematic figures beside them come from the CI run of
commit 1011820, where the stage simulated the core's schematic. The noise figure is an
estimate from .noise, because ngspice has no periodic noise analysis. Figures in bold miss
their limit.

| Figure | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Gain error at full scale (% of 1.0 V) | 0.5 | 0.174 | 0.183 | 0.182 | extracted | function |
| The same on the schematic | 0.5 | 0.073 | 0.123 | 0.065 | schematic | function |
| Settling error 40 ns into amplify (% of final) | 0.1 | 0.016 | **0.84** | 0.004 | extracted | settle |
| The same on the schematic | 0.1 | 0.0013 | 0.044 | 0.0004 | schematic | settle |
| Worst settling error from 40 ns on (%, own row) | 0.1 | 0.019 | **0.84** | 0.004 | extracted | settle |
| Settling time to 0.1% (ns, printed) | | 35.3 | 46.8 | 27.6 | extracted | settle |
| The same on the schematic | | 29.4 | 36.7 | 24.1 | schematic | settle |
| Output common mode less 0.6 V (mV) | +/-10 | 5.77 | 6.08 | 5.05 | extracted | function |
| The same on the schematic | +/-10 | 1.43 | 1.63 | 1.41 | schematic | function |
| The same, 20 mismatch samples at tt (mV) | +/-10 | -7.57 to **13.27** (sigma 6.1) | | | extracted | function |
| The same on the schematic | +/-10 | -5.40 to 5.29 (sigma 2.7) | | | schematic | function |
| Common mode 30 cycles after enable, from 0 V (mV) | +/-5 | -0.0031 | -0.0060 | 0.0033 | extracted | startup |
| Common mode 30 cycles after enable, from VDD (mV) | +/-5 | -0.0068 | -0.0189 | -0.0069 | extracted | startup |
| Common mode from the rise of READY on, either rail (mV, own row) | +/-5 | 0.196 | -0.035 | 0.197 | extracted | startup |
| The same on the schematic, from 0 V and from VDD (mV) | +/-5 | -0.028, -0.050 | -0.028, -0.053 | -0.030, -0.045 | schematic | startup |
| Differential phase margin, amplify (deg) | 60 | 75.8 | 75.4 | 75.2 | extracted | loop |
| Differential phase margin, hold (deg) | 60 | 86.3 | 84.6 | 86.7 | extracted | loop |
| Common-mode phase margin, amplify (deg) | 50 | 82.0 | 80.6 | 83.0 | extracted | loop |
| Common-mode phase margin, hold (deg) | 50 | 82.2 | 81.5 | 82.6 | extracted | loop |
| Common-mode over differential crossover (own row) | 1.8 | 0.41 | 0.42 | 0.41 | extracted | loop |
| Core differential phase margin (deg) | 60 | 78.2 | 77.4 | 78.3 | extracted | core |
| Supply current (mA) | 2 | 1.10 | | | extracted | function |
| Input-referred noise with kT/C (uVrms, estimate) | 200 | 161 | 181 | 150 | extracted | noise |
| SFDR at 1.0 Vpp differential output (dB) | 66 | 88.1 | 77.8 | 87.2 | model | model |
| Model against transistors, error at 40 ns (% of 1.0 V) | 0.05 | 0.0031 | | | model | model |
| Failed checks of the logic bench | 0 | 0 | | | logic | logic |
| Unknown outputs after reset | 0 | 0 | | | logic | logic_reset |
| Routed DRC violations of the control logic | 0 | 0 | | | flow | flow |
| Setup slack at the slow corner, 5% derate (ns) | 0 | 4.23 | | | flow | flow |
| Hold slack at the fast corner, 5% derate (ns) | 0 | 0.126 | | | flow | flow |
| Settling 20 ns into amplify at 20 MHz (%, stretch) | 0.1 | **7.7** | **40.6** | **0.77** | extracted | settle20 |
| Differential offset sigma, 20 samples (mV, stretch) | 3 | 2.59 | | | extracted | function |

The tt, slow and fast corners are those of `signoff/jalcmx.limits.toml`. The open rows and
the parts not built yet are listed in `signoff/pending`, which CI prints. A second CI run, on
commit 9ee4bb1 (documents, plots and a Makefile target added), gave the same figures and
verdicts in 2452 s, which is over the 40 minutes that CI aims at. The datasheet is
`doc/datasheet.rst`, and the design notes (`doc/design_notes.rst`) hold the failures met on
the way and the runs at the crossings of the ranges.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic,
Yosys with read_slang, the klayout Python module, and `signoff`, the project's sign-off
command. Only a run whose last line is
`SIGNOFF PASS` is signed off.

Install the Python packages, build everything and run the whole stage once at typical:

```
python3 -m pip install numpy scipy pytest matplotlib klayout && make typical
```

Run the tests and the whole sign-off, as CI does:

```
bash .ci/run
```

`.ci/run` installs numpy, scipy, pytest, matplotlib and klayout with pip, builds the
netlists, the control logic and the core's layout, runs `make check` (the pytest suite, then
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
