jalcmx datasheet
================

jalcmx is a fully differential switched-capacitor amplifier with a gain of 2 for a 10-bit ADC
at 10 MHz, which a gain bank also sets to 1, 4 or 8 (see Gain bank). It is a flip-around stage
with a hold capacitor, so its output is never reset: it returns to within 0.5% of its
amplify-phase value by the end of the sample phase, though it leaves that value just after P2
falls, most at gains 4 and 8. The amplifier's input offset moves the held value by a few
millivolts, so sample the output at the end of the amplify phase, where the specification
holds. In the sample phase (P1, CLK low) the input is sampled onto Cs and Cf while the
amplifier holds the last result through Ch. In the amplify phase (P2, CLK high) the Cs plates
are shorted across the pair, Cf flips onto the output, and the output settles to twice the
sampled input. Per side, Cs = Cf = 0.5 pF and Ch = 0.25 pF at gain 2.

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
     - +/-0.5 V differential full scale, common mode 0.6 V, into 1 pF a side behind the ADC's
       sampling switch (see Operating conditions)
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
   * - ADC sampling load per side (pF), behind the ADC's sampling switch, a transmission gate
       of NMOS 4 um and PMOS 8 um at L 0.13 um, connected while CLK is high and reset to VCM
       while it is low, or tracking throughout
     -
     - 1
     -

Electrical characteristics
--------------------------

The figures are at gain 2 (G = 1), the specification's stage; the gain bank's figures
follow under Gain bank. Minimum and maximum are taken over the corners tt, slow and fast, and
typical is tt. The slow_cold column gives the fourth corner (ss, 1.14 V, -40 C), where the
switches at mid-rail nodes take their gates from the boosted rail (see Slow transistors at the
low supply). The source says whether a figure comes from
the drawn core's extraction with the other blocks' schematics, from the schematics alone or
from the real-number model. Every figure comes from the CI run named in the README's results
table (``bash .ci/run`` on commit 97f77d2), but the model's figures at slow and slow_cold, which
come from the CI run of commit 255e7a7 with the same model decks and netlists, and the 40 samples of commit 952037a, which are its
CI run's 20 and ``signoff sim signoff/jalcmx.toml function --corner tt --samples 20 --seed 1``
on that commit. The SFDR figures and the figures of the sampling network and the pump come
from the CI run of commit 2aa759a, which put the sampling network's input NMOS gates on the
boosted rail, but the model's SFDR and agreement, which come from its model bench refitted
(``python3 -m jalcmx.model_bench --reuse``) on the transistor records of the CI run of commit
7edb83f with the step fit that weighs each point by its distance from the step's end; the other
figures are those of the earlier netlist. Figures that miss the
specification are in bold.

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
     - 0.0918
     - 0.0925
     - 0.120
     - 0.0755
     - at most 0.5
     - extracted
   * - Settling error 40 ns after a 1.0 V step (% of final)
     - 0.0008
     - 0.0014
     - 0.0182
     - 0.0009
     - at most 0.1
     - extracted
   * - Settling time to 0.1% (ns)
     - 22.58
     - 28.69
     - 34.67
     - 28.46
     - 
     - extracted
   * - Output common mode less 0.6 V (mV)
     - 2.033
     - 2.355
     - 3.356
     - 1.039
     - within +/-10
     - extracted
   * - The same, 20 mismatch samples at tt, seed 0, the only seed run on this netlist (mV)
     - -3.027
     - mean 2.600, sigma 2.839
     - 7.268
     - 
     - within +/-10
     - extracted
   * - The same on the netlist of commit 952037a, 40 samples at tt, seeds 0 and 1 (mV)
     - -1.18
     - mean 2.11, sigma 2.09; one sample of 40 outside +/-10
     - **10.37**
     - 
     - within +/-10
     - extracted
   * - Held output's change by the end of the sample phase (%)
     - 0.121
     - 0.152
     - 0.171
     - 0.122
     - at most 0.5 (own row)
     - extracted
   * - Common mode 30 cycles after enable, from either rail (mV)
     - -0.0988
     - -0.0944
     - -0.0116
     - -0.0146, -0.110
     - within +/-5
     - extracted
   * - Common mode from the rise of READY on, from either rail (mV)
     - -0.312
     - -0.193
     - -0.111
     - -0.133, -0.152
     - within +/-5 (own row)
     - extracted
   * - Differential phase margin, amplify and hold (deg)
     - 77.95
     - 78.95 (amplify), 91.24 (hold)
     - 92.04
     - 84.00, 97.47
     - at least 60
     - extracted
   * - Common-mode phase margin, amplify and hold (deg)
     - 83.76
     - 85.37 (amplify), 85.59 (hold)
     - 85.99
     - 88.03, 86.50
     - at least 50
     - extracted
   * - Supply current at tt, logic as transistors (mA)
     - 
     - 1.215
     - 
     - 
     - at most 2
     - extracted
   * - Input-referred noise with kT/C (uVrms, estimate)
     - 157.5
     - 165.3
     - 182.5
     - 153.8
     - at most 200
     - extracted
   * - The same at ff, 1.26 V, 125 C, bcs passives (uVrms, estimate)
     - 
     - 
     - **208.5**
     - 
     - at most 200 (own row)
     - extracted
   * - SFDR at 1.0 Vpp differential output (dB)
     - 87.41
     - 99.09
     - 101.71
     - 87.43
     - at least 66
     - model
   * - SFDR on transistors, 32 samples 40 ns into amplify of a 1.5625 MHz sine at 1.0 Vpp (dB)
     - 77.42
     - 98.24
     - 98.24
     - 72.21
     - at least 66 (own row)
     - extracted
   * - Model against transistors, error at 40 ns on the predicted 1.0 V step (% of 1.0 V)
     - 0.0003
     - 0.0013
     - 0.0100
     - 0.0108
     - at most 0.05 (tt; slow, slow_cold and fast own row)
     - model
   * - Differential offset sigma, 20 samples at tt (mV)
     - 
     - 2.928
     - 
     - 
     - at most 3 (stretch)
     - extracted
   * - Settling 20 ns into amplify at 20 MHz (%)
     - **0.416**
     - **3.884**
     - **19.18**
     - **7.261**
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
     - 0.0006, 0.0002, 0.0006
     - 0.0010, 0.0027, 0.0007
     - 0.0240, 0.0411, 0.0056
     - 0.0004, 0.0025, 0.0077
     - at most 0.1
   * - Worst settling error from 40 ns on (%)
     - 1, 4, 8
     - 0.0006, 0.0004, 0.0006
     - 0.0010, 0.0027, 0.0007
     - 0.0242, 0.0411, 0.0090
     - 0.0004, 0.0025, 0.0077
     - at most 0.1
   * - Settling time to 0.1% (ns)
     - 1, 4, 8
     - 21.62, 21.33, 19.33
     - 28.10, 28.46, 26.60
     - 34.16, 36.64, 35.10
     - 27.77, 26.00, 31.36
     - 
   * - Gain error at full scale (% of 1.0 V)
     - 1, 4, 8
     - 0.0812, 0.159, 0.307
     - 0.0833, 0.163, 0.320
     - 0.113, 0.226, 0.449
     - 0.0686, 0.131, 0.261
     - at most 0.5
   * - Error of the first amplify phase after a change of G (%)
     - 8 to 1, 1 to 8
     - 0.0001, 0.0004
     - 0.0002, 0.0017
     - 0.0003, 0.0143
     - 0.0005, 0.0007
     - at most 0.1
   * - Differential phase margin, amplify (deg)
     - 1, 4, 8
     - 77.98, 79.67, 78.37
     - 78.96, 80.30, 79.15
     - 78.96, 80.30, 79.15
     - 84.01, 83.65, 82.75
     - at least 60
   * - Differential phase margin, hold (deg)
     - 1
     - 88.63
     - 91.24
     - 92.04
     - 97.47
     - at least 60
   * - Common-mode phase margin, amplify (deg)
     - 1, 4, 8
     - 83.77, 82.96, 71.62
     - 85.38, 83.89, 73.54
     - 85.99, 83.89, 74.31
     - 88.04, 90.20, 85.53
     - at least 50
   * - Common-mode phase margin, hold (deg)
     - 1
     - 84.94
     - 85.94
     - 86.20
     - 86.86
     - at least 50
   * - Input-referred noise with kT/C (uVrms, estimate)
     - 4, 8
     - 149.6, 140.2
     - 156.4, 147.3
     - 171.5, 161.6
     - 144.4, 132.3
     - at most 200
   * - The same at gain 1 (uVrms, estimate)
     - 1
     - **291.5**
     - **304.6**
     - **336.3**
     - **287.7**
     - at most 200 (stretch)
   * - Supply current at tt with a full-scale input, logic as transistors (mA)
     - 8
     -
     - 1.226
     -
     -
     - at most 2
   * - SFDR of the model at 1.0 Vpp output (dB, printed)
     - 1, 8
     - 84.20, 76.46
     - 96.70, 91.00
     - 97.05, 94.73
     - 87.65, 75.04
     - 


The bank bench takes kT/C of the sampling units at each corner, as the noise bench does.
The hold phase at gains 4 and 8 has the switch states of gain 2, whose figures stand for it. At
gain 1 only four units sample, so kT/C is twice that of gain 2 at twice the full-scale input,
and the input-referred noise misses the stretch row; it is 305 uVrms at typical against a full-scale
input of 1.0 V peak to peak. The gain error grows as 1/b2 with the loop gain's share (0.320% at
gain 8 at typical). At slow_cold every gain settles within 0.1% at 40 ns (see Slow transistors
at the low supply).

The plot shows the error of the differential output after the full-scale step of each code
in the gain bench at typical, as a share of its final value.

.. image:: plots/gain_settling.png

Slow transistors at the low supply
----------------------------------

At ss and 1.14 V VDD is about two NMOS thresholds at -40 C, and a switch whose node sits near
mid-rail cannot pass it with its gate at a rail. The gain bank's Miller switches sit at the
first-stage output (0.55 to 0.66 V over the corners) and the level shift's refresh switches at
the first-stage output and at the output PMOS gate, so their gates are on VPP, a rail that
jalcmx_pump regulates to 1.457 to 1.513 V at every corner (pump bench). The switch bench reads
each of them at its node's own level: at slow_cold the 10 um Miller switch reads 209.4 Ohm
and the level shift's NMOS at the first-stage output 6.65 kOhm, against 118.6 Ohm and
3.20 kOhm at tt (README, switch table). The NMOS of the sampling network's input transmission
gates take their gates from VPP as well (S1H and S4H), at half the PMOS's width, because with
their gates at VDD they read 3.05 kOhm near 0.6 V at slow_cold and sampled a moving input short
by a delay that changed with its level, which set the SFDR at 58.43 dB. With the boosted gates
the model's fitted sampling delay at slow_cold stays within 0.443 to 0.446 ns from VCM to 125 mV
from it (model bench), where it fell from 1.04 to 0.54 ns before. On
the transistors the SFDR at 1.0 Vpp then reads 72.21 dB at slow_cold, 74.15 dB at
ss, 1.14 V and 0 C and 75.57 dB at 27 C (CI run of commit 2aa759a), and the model 87.43 dB at
slow_cold (model bench refitted on the records of the CI run of commit 7edb83f). The flip and short gates of the network keep their gates at VDD and read
up to 3.05 kOhm at slow_cold; they carry no moving input, and settling is met there.

The stage meets every row of the specification at slow_cold. The project's own rows at ss and
1.14 V between the signed-off temperatures, which the settle bench runs at 0, 27, 60 and 90 C
and the loop bench at -10 and 0 C, read at most 0.0105% at 40 ns (at 90 C, 0.0106% from 40 ns
on) and at least 95.05 degrees of hold-phase margin and 83.03 degrees in amplify (at 0 C).

The rail's stress is not yet within its budget. In an overload at gain 8 the first-stage plates
of the open Miller segments float and follow the output, so the open switches see about 1.9 to
2.1 V between drain and gate at 1.26 V, over the kit's 1.65 V, and their junctions are
forward-biased by up to 0.44 V. The level shift's refresh switches see up to 1.78 V after a
start from power-down, and the gate driver up to 1.61 V (stress bench). These rows are open in
the project's pending list.

Performance
-----------

Figures are from ngspice with the drawn core's extraction (capacitance only) and the other
blocks' schematics, at the corners tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives),
slow_cold (ss, 1.14 V, -40 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives). The SFDR is the real-number model's, with its
parameters fitted to the extracted stage at the same corner, and the sine bench gives the
transistors' SFDR at 1.5625 MHz beside it: at that tone the model reads 100.33, 87.97, 86.55 and
103.04 dB at tt, slow, slow_cold and fast, and the transistors 97.71, 88.97, 84.08 and
98.01 dB, both read 1 ns before the end of amplify. The README's results table names the bench of each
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
named above. The model's spectrum is a coherently sampled sine of 1024 points
in bin 211 at gain 2, with a rectangular window.

The README's results table gives every figure at each corner. On the extraction, settling to
0.1% takes 28.69 ns at typical, 34.67 ns at slow, 28.46 ns at slow_cold and 22.58 ns at fast,
and the error 40 ns after a full-scale step is at most 0.0182% at the four corners, with the
ADC load of Operating conditions. A plain 1 pF capacitor on each output, with no switch,
misses the 0.1% settling at 40 ns at slow. The output common mode settles from either rail
within 1.5 us of enable.

Supply current is 1.215 mA at typical with a full-scale input, with the control logic as its
cells' transistors (supply bench). The charge pump takes 31.0 uA of it at typical, with the
input gates and the gate load of gain 8 (pump bench). The replica that biases the fold sinks takes about 0.2 mA
of it.

The input-referred noise is an estimate: the differential output noise of .noise in the held
amplify phase, integrated from 1 kHz to 1 GHz and divided by the gain, is added in quadrature
to the sampled kT/C of the sampling capacitance at the corner, eight units a side, each of the
capacitance that the kit's model gives it there, which the bench reads. At ff, 1.26 V and 125 C, where the supply and temperature
ranges meet and no signed-off corner runs, the estimate is 208.5 uVrms, over the 200 uVrms of
the specification (the project's row ``noise_fast_hot``, open).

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
CMFB_CORNER=slow_cold`` on commit 7efe789. These are schematic figures, not those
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
     - 0.0131
     - 0.0121
     - 0.0223
     - 0.0204
   * - Settling time to 0.1% (ns)
     - 32.9
     - 32.7
     - 34.3
     - 34.1
   * - Gain error at full scale (% of 1.0 V)
     - 0.047
     - 0.048
     - 0.037
     - 0.037
   * - Common-mode ripple at zero input, whole cycle (mV pp)
     - 103.6
     - 107.9
     - 103.2
     - 103.2
   * - The same from 5 ns after each clock edge (mV pp)
     - 2.6
     - 5.9
     - 2.9
     - 4.6
   * - Common-mode ripple at full scale, worst cycle from 5 ns after each edge (mV pp)
     - 6.3
     - 6.7
     - 5.4
     - 5.6
   * - Output common mode less 0.6 V at the end of amplify and of sample, 40 cycles on (mV)
     - 1.67, 1.46
     - 0.59, 6.30
     - 0.34, 0.18
     - -0.49, 3.81
   * - Common mode from the rise of READY on, less its steady state, worst (mV)
     - -0.22
     - 5.71
     - -0.17
     - 4.30
   * - Common-mode error kept each cycle after enable
     - 0.921
     - 1.004
     - 0.725
     - 0.747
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
single bank adds to each output in the amplify phase is small beside the 1 pF ADC load; the
same holds at slow_cold. The gain is in the common mode. At tt the
single bank leaves the output common mode 5.7 mV higher at the end of the sample phase than at
the end of amplify, against 0.2 mV with two banks, so with one bank the stage would miss the
project's own +/-5 mV row on the common mode from the rise of READY on. At slow_cold the
single bank's step is 4.3 mV, still over four fifths of that row. The settled ripple at zero
input is less than half of the single bank's at tt and about three fifths of it at slow_cold,
and the common-mode error shrinks faster with two banks; the single bank's error at tt kept
1.004 of itself each cycle over the cycles read, so it did not shrink there. The cost is 12 more switches at the same total width, and so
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

The drawn core (amplifier with its Miller bank, CMFB and gain capacitors) measures 196.2 um by
511.5 um (100,352 um2, the figure of ``signoff run signoff/jalcmx_core.toml``, against 79,968 um2
before the gain bank). The sampling network, the gate driver, the charge pump, the bias, the
clock generator and the control logic are not drawn yet. The pump's capacitors alone take
18,716 um2 of cap_cmim (pump bench), most of it the 26 pF reservoir.
Each refresh capacitor of the CMFB is drawn in the row of its own switches, so that its
VCTRL-side plate carries no more than about 7 fF besides the capacitor itself, which keeps the
output common mode within 1.2 times the control path's offset.

.. image:: plots/jalcmx_core_layout.png
