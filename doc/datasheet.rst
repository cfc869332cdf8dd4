jalcmx datasheet
================

jalcmx is a fully differential switched-capacitor amplifier with a gain of 2 for a 10-bit ADC
at 10 MHz, which a gain bank also sets to 1, 4 or 8 (see Gain bank). It is a flip-around stage with a hold capacitor, so its output is never reset and
keeps its value through the sample phase within 0.5%. The amplifier's input offset moves the
held value by a few millivolts, so sample the output at the end of the amplify phase, where
the specification holds. In the sample phase (P1, CLK low) the input is sampled onto Cs and
Cf while the amplifier holds the last result through Ch. In the amplify phase (P2, CLK high)
the Cs plates are shorted across the pair, Cf flips onto the output, and the output settles
to twice the sampled input. Per side, Cs = Cf = 0.5 pF and Ch = 0.25 pF at gain 2.

The amplifier is a PMOS-input folded cascode followed by a class-AB common-source stage whose
PMOS gate follows the NMOS gate through a two-bank switched-capacitor level shift, with 1.8 pF
of Miller capacitance at gain 2. Its output common mode is held by a dual-bank switched-capacitor CMFB. The
held capacitors (200 fF a side) sit between each output and VCTRL, and two refresh banks of
40 fF a side are charged to VCM - VBCM on opposite phases. VCTRL drives a PMOS control pair
whose VBCM-side drains feed the fold nodes with about 0.4 mS a node. The fold sinks are biased
from a replica of one fold node at VCTRL = VBCM, so the control pair sits at its balance point,
and the output common mode at VCM, at every corner without a trimmed width.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
   * - INP, INN
     - input
     - +/-0.25 V differential full scale, common mode 0.6 V +/- 0.1 V
   * - OUTP, OUTN
     - output
     - +/-0.5 V differential full scale, common mode 0.6 V, for 1 pF a side
   * - CLK
     - input
     - 10 MHz, 50% duty, amplify phase while high
   * - EN
     - input
     - asynchronous enable, low is power-down
   * - IREF
     - input
     - 10 uA sunk into the stage
   * - VCM
     - input
     - 0.6 V common-mode reference
   * - READY
     - output
     - high 32 cycles after the clock generator starts
   * - G1, G0
     - input
     - gain code, gain 2^G, asynchronous; applied at the second falling CLK edge

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VDD (V)
     - 1.14
     - 1.2
     - 1.26
   * - Temperature (C)
     - -40
     - 27
     - 125
   * - Clock frequency (MHz)
     -
     - 10
     -
   * - Reference current into IREF (uA)
     -
     - 10
     -
   * - VCM (V)
     -
     - 0.6
     -
   * - ADC sampling load per side (pF)
     -
     - 1
     -

Electrical characteristics
--------------------------

The figures are at gain 2 (G = 1), the specification's stage; the gain bank's figures
follow under Gain bank. Minimum and maximum are taken over the corners tt, slow and fast, and
typical is tt. The slow_cold column gives the fourth corner (ss, 1.14 V, -40 C), where the
stage misses several rows (see Slow and cold). The source says whether a figure comes from
the drawn core's extraction with the other blocks' schematics, from the schematics alone or
from the real-number model. Every figure comes from the CI run named in the README's results
table (``bash .ci/run`` on commit 952037a). Figures that miss the specification are in bold.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - slow_cold
     - Specification
     - Source
   * - Gain error at full scale (% of 1.0 V)
     - 0.0982
     - 0.0991
     - 0.115
     - **1.032**
     - at most 0.5
     - extracted
   * - Settling error 40 ns after a 1.0 V step (% of final)
     - 0.0010
     - 0.0077
     - 0.0391
     - **2.425**
     - at most 0.1
     - extracted
   * - Settling time to 0.1% (ns)
     - 22.31
     - 25.73
     - 38.23
     - 315.2
     - 
     - extracted
   * - Output common mode less 0.6 V (mV)
     - 2.003
     - 2.248
     - 3.833
     - -3.168
     - within +/-10
     - extracted
   * - The same, 20 mismatch samples at tt (mV)
     - 0.229
     - mean 2.466, sigma 1.126
     - 4.158
     - 
     - within +/-10
     - extracted
   * - Held output change over the sample phase (%)
     - 0.116
     - 0.147
     - 0.169
     - 0.134
     - at most 0.5 (own row)
     - extracted
   * - Common mode 30 cycles after enable, from either rail (mV)
     - -0.0924
     - -0.0792
     - -0.0131
     - -0.0729, -0.165
     - within +/-5
     - extracted
   * - Common mode from the rise of READY on, from either rail (mV)
     - -0.318
     - -0.102
     - 0.0573
     - 0.142, 0.142
     - within +/-5 (own row)
     - extracted
   * - Differential phase margin, amplify and hold (deg)
     - 76.01
     - 77.67 (amplify), 89.76 (hold)
     - 92.20
     - 63.68, **33.00**
     - at least 60
     - extracted
   * - Common-mode phase margin, amplify and hold (deg)
     - 84.06
     - 84.71 (amplify), 84.59 (hold)
     - 85.56
     - 94.73, 94.04
     - at least 50
     - extracted
   * - Supply current at tt, logic as transistors (mA)
     - 
     - 1.201
     - 
     - 
     - at most 2
     - extracted
   * - Input-referred noise with kT/C (uVrms, estimate)
     - 154.2
     - 164.5
     - 185.6
     - **254.6**
     - at most 200
     - extracted
   * - SFDR at 1.0 Vpp differential output (dB)
     - 86.75
     - 98.83
     - 98.83
     - 72.64
     - at least 66
     - model
   * - Model against transistors, error at 40 ns on the predicted 1.0 V step (% of 1.0 V)
     - 0.00004
     - 0.0431
     - 0.0431
     - 0.690
     - at most 0.05 at tt
     - model
   * - Differential offset sigma, 20 samples at tt (mV)
     - 
     - 2.690
     - 
     - 
     - at most 3 (stretch)
     - extracted
   * - Settling 20 ns into amplify at 20 MHz (%)
     - 0.0713
     - **3.680**
     - **20.36**
     - **5.891**
     - at most 0.1 (stretch)
     - extracted



Operation
---------

EN enables the bias at once. The control logic passes EN through three flip-flops on the
falling clock edge to RUN, so the clock generator starts 2 to 3 cycles after EN with the rest
of a sample phase and a full amplify phase. While RUN is low the clock generator holds the
sample phase. READY rises 32 cycles after RUN, at the 35th falling edge after EN rises.
When EN falls, READY falls at once. RUN falls only while CLK is low, so an amplify phase is
never cut short: at once if CLK is low, otherwise at the next falling edge. In power-down
every bias branch is off except the IREF diode, so the IREF pin stays at its running level
(0.42 V at typical).

The control logic is checked in Icarus by the ``logic`` bench, which runs it around the
real-number model, raises EN in the middle of each clock phase and 0.5 ns from each edge, and
drops it in an amplify phase and raises it again. The ``logic_reset`` test holds EN low
across a falling edge and fails on any unknown output. You can run both with ``make logic``.

Gain bank
---------

G1 and G0 select the gain. Each side's eight units of 125 fF form groups of 1, 1, 2 and 4
units (G1 to G4), and the code decides which group flips onto the output in the amplify phase.
The Miller capacitance of the amplify phase follows the feedback factor, so the loop's
crossover and margins stay near those of gain 2. Every hold phase has the full 1.8 pF.

.. list-table::
   :header-rows: 1

   * - G1, G0
     - Gain
     - Full-scale input (V differential, peak to peak)
     - Units that sample
     - Group that flips
     - Miller capacitance in amplify (pF)
   * - 0, 0
     - 1
     - 1.0
     - 4 (G4)
     - G4, the others shorted in both phases
     - 1.8
   * - 0, 1
     - 2
     - 0.5
     - 8
     - G4
     - 1.8
   * - 1, 0
     - 4
     - 0.25
     - 8
     - G3
     - 0.9
   * - 1, 1
     - 8
     - 0.125
     - 8
     - G1
     - 0.45

The control logic samples G on a falling CLK edge and applies its decoded selects on the next
one, which starts a sample phase, so a code never changes inside a phase and the first
amplify phase after a change is valid. A G change that meets a falling edge can apply a code
that mixes its old and new bits for one cycle. While EN is low the selects rest at gain 2, and
a code set then takes effect before RUN rises. jalcmx_gdrv gates the selects with P1 and P2.

The gain bank's figures, from the same CI run on the drawn core's extraction, at gains 1, 4
and 8. Gain 2 is the stage of the electrical characteristics above. These limits are the
project's own rows, not the specification's. Minimum and maximum are taken over tt, slow and
fast, and slow_cold has a column of its own.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Gain
     - Min
     - Typ
     - Max
     - slow_cold
     - Limit
   * - Settling error 40 ns after a full-scale step (% of final)
     - 1, 4, 8
     - 0.00015, 0.00082, 0.00096
     - 0.0081, 0.0036, 0.0061
     - 0.0305, 0.0694, 0.0221
     - **2.043**, **1.190**, 0.0680
     - at most 0.1
   * - Worst settling error from 40 ns on (%)
     - 1, 4, 8
     - 0.00033, 0.00082, 0.0010
     - 0.0081, 0.0036, 0.0061
     - 0.0305, 0.0694, 0.0397
     - **2.043**, **1.190**, 0.0680
     - at most 0.1
   * - Settling time to 0.1% (ns)
     - 1, 4, 8
     - 23.92, 18.73, 23.00
     - 24.96, 26.88, 30.08
     - 38.15, 38.92, 37.74
     - 186.9, 183.9, 32.79
     - 
   * - Gain error at full scale (% of 1.0 V)
     - 1, 4, 8
     - 0.0867, 0.171, 0.332
     - 0.0892, 0.175, 0.341
     - 0.108, 0.235, 0.456
     - **1.057**, **0.916**, **0.745**
     - at most 0.5
   * - Error of the first amplify phase after a change of G (%)
     - 8 to 1, 1 to 8
     - 0.00013, 0.00048
     - 0.00015, 0.0012
     - 0.0014, 0.0234
     - 0.0122, **0.364**
     - at most 0.1
   * - Differential phase margin, amplify (deg)
     - 1, 4, 8
     - 76.02, 78.91, 80.05
     - 77.68, 80.42, 81.09
     - 79.80, 81.71, 81.09
     - 63.71, 79.03, 84.83
     - at least 60
   * - Differential phase margin, hold (deg)
     - 1
     - 88.67
     - 89.76
     - 92.21
     - **33.00**
     - at least 60
   * - Common-mode phase margin, amplify (deg)
     - 1, 4, 8
     - 84.64, 82.51, 72.81
     - 84.71, 83.58, 75.88
     - 84.71, 84.59, 77.48
     - 94.72, 89.57, 88.30
     - at least 50
   * - Common-mode phase margin, hold (deg)
     - 1
     - 84.43
     - 84.93
     - 85.85
     - 94.27
     - at least 50
   * - Input-referred noise with kT/C (uVrms, estimate)
     - 4, 8
     - 146.6, 137.5
     - 156.1, 147.2
     - 175.2, 164.7
     - 182.5, 138.0
     - at most 200
   * - The same at gain 1 (uVrms, estimate)
     - 1
     - **286.9**
     - **302.8**
     - **340.1**
     - **495.4**
     - at most 200 (stretch)
   * - Supply current at tt with a full-scale input, logic as transistors (mA)
     - 8
     -
     - 1.202
     -
     -
     - at most 2
   * - SFDR of the model at 1.0 Vpp output (dB, printed)
     - 1, 8
     - 86.75, 79.06
     - 98.83, 87.37
     - 98.83, 87.37
     - 72.64, 60.55
     - 


The hold phase at gains 4 and 8 has the switch states of gain 2, whose figures stand for it. At
gain 1 only four units sample, so kT/C is twice that of gain 2 at twice the full-scale input,
and the input-referred noise misses the stretch row; it is 303 uVrms against a full-scale
input of 1.0 V peak to peak. The gain error grows as 1/b2 with the loop gain's share (0.341% at
gain 8 at typical). At slow_cold the Miller switches are nearly off, and gains 1 and 4 miss
their settling there (see Slow and cold).

The plot shows the error of the differential output after the full-scale step of each code
in the gain bench at typical, as a share of its final value.

.. image:: plots/gain_settling.png

Slow and cold
-------------

At slow_cold (ss, 1.14 V, -40 C) VDD is about two NMOS thresholds, and the switches whose
node sits near mid-rail with their gate at a rail are nearly off. The switch bench reads each
of them at its node's own level. The gain bank's Miller switches sit at the first-stage
output, 0.656 V there, and read 91.78 and 45.89 kOhm (10 and 20 um) against 553.3 and 276.7 Ohm at tt, so
Miller branches B and C hang behind a time constant of about one phase. The level shift's
refresh switches read 9.048 and 3.463 MOhm, so each refresh takes about 10 to 25 phases, and the level
shift holds its charge from many cycles of partial refresh. The sampling network's
transmission gates read up to 3.052 kOhm between 0.35 and 0.85 V, yet the sampled input settles
to 4.0e-06% of 0.25 V in 45 ns.

The stage therefore misses at slow_cold: the settling error at 40 ns reads 2.425% and the gain
error 1.032% at gain 2, the differential phase margin of the hold phase 33.00 degrees, which also
raises the noise estimate to 254.6 uVrms, and gains 1 and 4 settle to 2.043 and 1.190% at 40 ns. The
common mode, start-up, amplify-phase margins and the model's SFDR hold there. These rows are
open in the project's pending list and wait for a boosted gate drive for these switches.

Performance
-----------

Figures are from ngspice with the drawn core's extraction (capacitance only) and the other
blocks' schematics, at the corners tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives),
slow_cold (ss, 1.14 V, -40 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives). The SFDR is the real-number model's, with its
parameters fitted to the extracted stage at the same corner. The README's results table names the bench of each
figure, and the sign-off report ``build/signoff/jalcmx/report.json`` holds every run.

.. image:: plots/settling.png

.. image:: plots/startup.png

.. image:: plots/loop_gain.png

.. image:: plots/noise.png

.. image:: plots/model_spectrum.png

The model's common mode 30 cycles after RUN rises is within 0.0023 mV of its steady state
from either rail, against -0.0924 to -0.0131 mV for the transistors 30 cycles after EN. The
model's recursion is linear and leaves out the bias start-up, so it only bounds the
transistors' start-up from below.

The plots are made by ``make datasheet-plots`` (``scripts/plots.py``) from the typical runs of
the ``settle``, ``gain``, ``startup``, ``loop``, ``noise`` and ``model`` benches in the CI run
named above (commit 952037a). The model's spectrum is a coherently sampled sine of 1024 points
in bin 211 at gain 2, with a rectangular window.

The README's results table gives every figure at each corner. On the extraction, settling to
0.1% takes 25.73 ns at typical, 38.23 ns at slow and 22.31 ns at fast, and the error 40 ns after a
full-scale step is at most 0.0391% at those three corners. The output common mode settles from
either rail within 1.5 us of enable.

Supply current is 1.201 mA at typical with a full-scale input, with the control logic as its
cells' transistors (supply bench). The replica that biases the fold sinks takes about 0.2 mA
of it.

The input-referred noise is an estimate: the differential output noise of .noise in the held
amplify phase, integrated from 1 kHz to 1 GHz and divided by the gain, is added in quadrature
to the sampled kT/C of 1 pF a side.

Dual-bank common-mode feedback
------------------------------

The two refresh banks load the outputs alike in both phases, so the amplifier's load, feedback
factor and common-mode loop gain do not change from one phase to the next. This is the
SC-CMFB with symmetric loading of the differential loop in "Analysis of Switched-Capacitor
Common-Mode Feedback Circuit", Section V-D. The table compares
the CMFB with a conventional single-bank SC-CMFB of the same capacitance, in which the same
200 fF held capacitors are refreshed by one bank of 80 fF a side (a 7.23 um cap_cmim square,
the capacitance of both 40 fF banks). The single bank is charged to VCM - VBCM in the sample
phase and joins the outputs in the amplify phase, so that its charge-sharing step settles out
before the ADC samples. Its switches are twice as wide as those of one dual bank, which keeps
the bank's RC time constant. The circuit is ``benches/comparison/jalcmx_cmfb_single.spice``.

Both were simulated at tt and at slow_cold (ss, 1.14 V, -40 C) on the core's schematic, with
the other blocks' schematics, by ``make cmfb-comparison`` and ``make cmfb-comparison
CMFB_CORNER=slow_cold`` on commit 3b7a100 (2026-12-26). These are schematic figures, not those
of the drawn core. The ripple is the peak-to-peak output common mode over one clock cycle of
the function bench, at zero input in steady state and in the worst full-scale cycle. Over the
whole cycle it is set by switching transients of the whole stage, which last well under 1 ns
after each clock edge and are about the same with either CMFB, so the table also gives it from
5 ns after each clock edge on. The convergence is the factor by which the common-mode error at
the end of amplify shrinks each cycle after enable from 0 V, read between 10 and 0.1 mV of
error in the start-up bench.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Dual bank, tt
     - Single bank, tt
     - Dual bank, slow_cold
     - Single bank, slow_cold
   * - Differential settling error 40 ns into amplify (% of final)
     - 0.0101
     - 0.0093
     - **2.33**
     - **2.31**
   * - Settling time to 0.1% (ns)
     - 32.1
     - 31.9
     - 364
     - 364
   * - Gain error at full scale (% of 1.0 V)
     - 0.048
     - 0.048
     - **0.96**
     - **0.95**
   * - Common-mode ripple at zero input, whole cycle (mV pp)
     - 104.8
     - 108.5
     - 113.0
     - 114.1
   * - The same from 5 ns after each clock edge (mV pp)
     - 2.3
     - 5.9
     - 3.1
     - 5.0
   * - Common-mode ripple at full scale, worst cycle from 5 ns after each edge (mV pp)
     - 5.9
     - 5.9
     - 39.6
     - 39.2
   * - Output common mode less 0.6 V at the end of amplify and of sample, 40 cycles on (mV)
     - 1.65, 1.46
     - 0.60, 6.28
     - -0.03, -0.18
     - -0.97, 3.24
   * - Common mode from the rise of READY on, less its steady state, worst (mV)
     - -0.20
     - 5.71
     - -0.19
     - 4.21
   * - Common-mode error kept each cycle after enable
     - 0.716
     - 0.721
     - 0.772
     - 0.804
   * - cap_cmim area of the CMFB (um2)
     - 368.5
     - 369.0
     - 368.5
     - 369.0
   * - Switches of the CMFB, and their total width (um)
     - 24, 16
     - 12, 16
     - 24, 16
     - 12, 16

Settling at 40 ns is inside the specification with either CMFB at tt, and the 40 fF that the
single bank adds to each output in the amplify phase is small beside the 1 pF ADC load. At
slow_cold both miss it alike, because the Miller switches are nearly off there (see
Corners), so the CMFB plays no part in that miss. The gain is in the common mode. At tt the
single bank leaves the output common mode 5.7 mV higher at the end of the sample phase than at
the end of amplify, against 0.2 mV with two banks, so with one bank the stage would miss the
project's own +/-5 mV row on the common mode from the rise of READY on. At slow_cold the
single bank's step is 4.2 mV, still over four fifths of that row. The settled ripple at zero
input is about half of the single bank's at both corners, and the common-mode error shrinks a
little faster with two banks. The cost is 12 more switches at the same total width, and so
the same clock load, and two more capacitors a side at the same cap_cmim area. The spacing
and wiring of the extra plates in the drawn core are not part of this comparison, and in the
drawn core every capacitance on a refresh capacitor's VCTRL-side plate other than to its own
other plate multiplies the control path's offset by (1 + Cpv/Cr) in either CMFB.

You can run the comparison with ``make cmfb-comparison``, which writes
``build/comparison/CORNER/table.rst`` in about 5 minutes with two simulations at a time. The
decks start from each corner's steady state with EN high and run the control logic's Icarus
model. The figures of the earlier run on commit 0fc73c1, whose decks started from power-down,
read 6.4 mV for the single bank's step and 0.45 mV for the dual bank's.

Area
----

The drawn core (amplifier with its Miller bank, CMFB and gain capacitors) measures 186.7 um by
515.5 um (96,230 um2, against 79,968 um2 before the gain bank). The sampling network, the
gain-bank switch driver, the bias, the clock generator and the control logic are not drawn yet.
Each refresh capacitor of the CMFB is drawn in the row of its own switches, so that its
VCTRL-side plate carries no more than about 7 fF besides the capacitor itself, which keeps the
output common mode within 1.2 times the control path's offset.

.. image:: plots/jalcmx_core_layout.png
