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
jalcmx_core) is drawn in Magic by `layout/jalcmx_core.tcl` and measures 185.2 um by 422.6 um
(78,241 um2, the figure of `signoff run signoff/jalcmx_core.toml`). The drawn core passes DRC
and LVS, and its own loop-gain bench runs on its extraction. The stage's benches still simulate
the core's schematic, because the gain array's wiring in the extraction couples each output to
its summing node and moves the gain by 2.3 to 2.95% (listed in `signoff/pending`).

![Core layout](doc/plots/jalcmx_core_layout.png)

## Results

The figures below come from one run of `bash .ci/run` on a clean clone of commit 1011820
(`signoff run signoff/jalcmx_core.toml`, then `signoff run signoff/jalcmx.toml`). The core's
phase margin is from its extraction (capacitance only). Every other figure is from the stage
with the core's schematic, because the stage does not yet simulate the extraction (see below
and `signoff/pending`). The bench of each figure is named in the last column. The noise
figure is an estimate from .noise, because ngspice has no periodic noise analysis.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Gain error at full scale (% of 1.0 V) | 0.5 | 0.073 | 0.123 | 0.065 | function |
| Settling error 40 ns into amplify (% of final) | 0.1 | 0.0013 | 0.044 | 0.0004 | settle |
| Worst settling error from 40 ns on (% of final, own row) | 0.1 | 0.0013 | 0.044 | 0.0004 | settle |
| Settling time to 0.1% (ns, printed) | | 29.4 | 36.7 | 24.1 | settle |
| Output common mode less 0.6 V (mV) | +/-10 | 1.43 | 1.63 | 1.41 | function |
| The same, 20 mismatch samples at tt (mV) | +/-10 | -5.40 to 5.29 (sigma 2.7) | | | function |
| Common mode 30 cycles after enable, from 0 V (mV) | +/-5 | -0.028 | -0.028 | -0.030 | startup |
| Common mode 30 cycles after enable, from VDD (mV) | +/-5 | -0.050 | -0.053 | -0.045 | startup |
| Differential phase margin, amplify (deg) | 60 | 82.2 | 80.8 | 82.5 | loop |
| Differential phase margin, hold (deg) | 60 | 93.4 | 90.8 | 94.5 | loop |
| Common-mode phase margin, amplify (deg) | 50 | 86.9 | 85.7 | 87.3 | loop |
| Common-mode phase margin, hold (deg) | 50 | 88.4 | 87.4 | 88.8 | loop |
| Common-mode over differential crossover (own row) | 1.8 | 0.58 | 0.58 | 0.57 | loop |
| Core differential phase margin, extracted (deg) | 60 | 79.4 | 78.5 | 79.4 | core |
| Supply current (mA) | 2 | 1.10 | | | function |
| Input-referred noise with kT/C (uVrms, estimate) | 200 | 164 | 184 | 155 | noise |
| Settling 20 ns into amplify at 20 MHz (% of final, stretch) | 0.1 | **4.0** | **21.5** | **0.65** | settle20 |
| Differential offset sigma, 20 samples (mV, stretch) | 3 | **3.39** | | | function |

Figures in bold miss their limit. The tt, slow and fast corners are those of
`signoff/jalcmx.limits.toml`. The open rows and the parts not built yet are listed in
`signoff/pending`, which CI prints. That CI run took 1257 s of wall time on 8 cores, and a
second run on commit c340b8e, which changed only documents and the pending list's reasons,
took 1585 s with the same verdicts. The
datasheet is `doc/datasheet.rst`, and the design notes (`doc/design_notes.rst`) hold the runs
at the crossings of the ranges.

The drawn core passes DRC (zero errors in the kit's KLayout deck) and LVS. Its extraction is
not yet used by the stage's benches: with it, the gain error read 2.3 to 2.95% at the crossing
corners (a run of `make crossings`), because the gain array's wiring couples each output to its
own summing node by up to 22.7 fF. No stage row therefore has an extracted figure yet.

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
picture. `make crossings` runs the shortest benches once at the crossings of the supply,
temperature and passive ranges and at input common modes of 0.5 and 0.7 V, outside CI, and
writes `build/crossings/table.rst`.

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
