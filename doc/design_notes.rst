Design notes
============

Each note gives a failure met while the stage was designed, its cause and its fix. The notes
after the first cut's come from the redesign of the common-mode path, the drawing of the core
and the gain bank, and those of the boosted gate rail come last.

Fold sinks 16% above their design current
   The first bias reference was a single 0.78 um NMOS, copied by 4 um fingers in the fold
   sinks. The kit's narrow-width effect gives the narrow device a higher threshold, so the
   sinks carried 116 uA instead of 100 uA and the common-mode loop ran out of range. Every
   mirror is now built from whole unit fingers (NMOS 2 um by 1 um, PMOS 4 um by 0.5 um at
   10 uA).

Channel-length modulation sets the common-mode balance
   The fold balance is the sink current less the pair, control-pair and load shares. Between
   0.25 and 0.5 V of drain voltage an NMOS unit changes its current by 11% and a PMOS unit by
   6%, so mirrors at unequal drain voltages leave a balance error of several microamps that
   the control pair must absorb. The fold-sink reference is now a low-voltage cascode that
   copies the fold-node drain voltage, and the PMOS load width is trimmed at typical. The
   remaining spread over corners is the largest term in the common-mode offset.

Starved fold cascode
   A 1 um by 1 um diode gave VBNC = 0.51 V, which put the fold cascodes in triode and held the
   first-stage outputs low. The VBNC diode is now 0.5 um by 2 um, which gives about 0.74 V
   and a fold node near 0.28 V.

Clock phases overlapped in the first prototype
   The prototype's P1 source had its levels swapped, so P1 and P2 were high together and the
   stage gained only 0.12. The clock generator now makes every phase, and its own testbench
   checks the gap at every corner.

Non-overlap spread over the corners
   A gate-delay non-overlap ran from 0.28 ns at fast to 0.56 ns at slow. The cross-coupled
   NORs now feed back through about 6 kOhm of rppd and a small gate load, which gives 0.45 to
   0.75 ns.

Clock generator operating point at slow and cold
   Newton, gmin stepping and source stepping all failed for the generator alone at ss,
   1.14 V and -40 C. The clock testbench gives a .nodeset of the outputs in their hold state.

Transmission gates above 1 kOhm at slow and cold
   36 um gates in 4 um fingers read 1369 Ohm at mid-rail, ss, 1.14 V and -40 C, where both
   devices are in weak inversion and narrow NMOS fingers have a higher threshold. The gates
   are now 45 um in 9 um fingers (825 Ohm). PMOS fingers above about 12 um lose conductance
   in the kit model, so every finger stays at 10 um or less.

Settling read 4.5% after three cycles
   The settle deck started in power-down, where the level-shift capacitors charge to the full
   supply, and three cycles were too few for the refresh banks to recover, so the output
   common mode sat near 0.1 V. The deck now runs eight cycles before the first step and starts
   the level-shift plates at their bias.

Held operating point on the wrong solution
   Ties of 1 GOhm from each floating node to a source left the loops open at DC, so the
   operating point hung on the open-loop gain and also fell onto a second solution with both
   outputs at the supply. The ties now sit across the capacitor that holds each node, which
   keeps both loops closed at DC, the deck gives a .nodeset of normal operation, and three
   passes move each tie source by the error that leakage leaves. The operating point then
   agrees with the transient within 0.1 mV at typical.

.noise aborted
   ngspice stops a noise analysis whose input source has no AC value, and reports it as a
   convergence failure. The held decks give .noise an unconnected source with an AC value.

Long function runs
   The first function deck took 3 min 50 s for 30 cycles at a 0.2 ns step limit. A 1 ns limit
   with KLU, which keeps every clock edge resolved, brought it to 2 min 40 s with the same
   figures within 0.001%.

Noise at slow just over its limit
   With Cm = 1 pF the noise estimate at slow read 201.2 uVrms against 200. The OTA's
   integrated noise falls with the Miller capacitance, and settling had margin (0.012% at
   slow), so Cm is now 1.2 pF. Noise at slow is then 193.7 uVrms and settling at slow
   0.075%, both from single-corner runs of the noise and settle benches.

Common-mode offset spread over the corners
   The steady-state common-mode error equals the control pair's input difference needed to
   balance the fold currents. With a 40 uA control pair, 0.2 um of load width moved it by
   14 mV, and the corners spread it from -29 mV (slow) to +24 mV (fast). Doubling the control
   pair to 80 uA, which keeps its gm below gm1, halved the spread to -8.6 mV (slow) and
   +13.5 mV (fast) around +3.1 mV at typical, and the fast corner still missed the +/-10 mV
   limit.

Single-unit fold-sink reference
   Twenty mismatch samples at typical spread the common mode from -72 to +26 mV. Every fold
   sink copies one NMOS unit (M5 of jalcmx_bias), fed by one PMOS unit (M3), so the mismatch
   of those two 2 um2 devices shifts every sink against every PMOS source at once. M3 and M5
   are now ten units each at 100 uA, the same as the tail and the fold sinks. With the load
   retrimmed to 14.2 um the common mode reads +1.8 mV at typical, -4.5 mV at slow and +6.4 mV
   at fast (function bench, one corner each), for 0.1 mA more supply current.

Held operating point in power-down
   The first loop deck's .op ran with EN, RUN and the clock at zero, because an operating
   point takes each PWL source at time zero. The stage was then in power-down and .op missed
   the transient by 570 mV. EN and RUN are now plain DC sources in the held decks, and the
   clock level for .op comes from a DC source that the control block switches before .op.

Noise spectrum not found
   ngspice numbers its noise plots after every earlier analysis, so a fixed plot name such as
   noise1 found nothing. The noise deck now reads the spectrum from the plot just before the
   integrated one.

Loop gain with the wrong current sign
   The first double-injection formula took the current ratio with the wrong sign. It gave the
   right answer for an ideal break, where that ratio is infinite, and 1111 instead of 909 for
   a break with 1 kOhm output and 10 kOhm load resistance. The test case with the non-ideal
   break caught it, and the formula now follows Middlebrook's ratios term by term.

Control pair unbalanced by its own drains
   The first run of the redesigned control path read +6.5 mV of common mode at typical. MC1
   drained into VSS while MC2 and MC3 drained into the fold nodes at about 0.27 V, and at
   0.3 um length the drain-voltage difference moved several microamps from the VBCM side to
   the VCTRL side, which the replica did not copy. MC1 now drains into a diode at the fold
   sink's density (MCD), which sits at the fold-node level, and the common mode read +2.2 mV.

Replica cascode in triode at slow
   The replica first copied the fold cascode between the sink copy's gate (VBN) and its
   drain. Both can only be saturated when the sink's Vgs exceeds both saturation voltages,
   which fails at slow and hot, so the replica's drain sat 49 mV below the fold node at slow
   and the common mode read +8.1 mV there. The sink copy is now a plain diode, and VBNC comes
   from a diode at the fold cascode's density stacked on one at the sink's density (M7 and M7B
   of jalcmx_bias), so the fold node sits at VBN. The common mode then read +1.1, +1.3 and
   -1.0 mV at typical, slow and fast (function bench, schematic, one run a corner).

Falling step slew-limited at slow
   With a 120 uA tail, 38 uA loads and Cm of 1.5 pF, the settle bench read 0.158% at slow on
   the falling step and 0.03% on the rising one. When one input device takes the whole tail,
   its fold node gets more current than the sink takes, the fold cascode cuts off, and that
   side's first-stage output rises only with the load current. The loads now carry half the
   tail (72 uA of 144 uA), so both sides slew at 40 V/us, and Cm is 1.8 pF to hold the noise.
   Settling at slow then read 0.044% and noise at slow 184 uVrms (settle and noise benches,
   schematic).

Held decks without the core
   When the three leaves were grouped as jalcmx_core, the held-phase decks kept their
   instance of the core but not the include of its subcircuit, so loop and noise stopped with
   an unknown subcircuit. The held-phase body now includes the core.

Odd finger counts in interdigitated arrays
   The layout script refused the fold sinks at 9 fingers and the input pair at 5, because an
   interdigitated array with a dummy at each end needs an even count on each device. The
   sinks are now 12 fingers and the input pair 6.

Circuit fault in a drawn leaf
   The first planted circuit fault swapped the control pair's gates in the OTA schematic. A
   schematic change to a drawn leaf stops reaching the benches once they simulate its
   extraction, so the circuit fault now sits in the bias block, which stays a schematic, where
   the replica's load copy takes its gate from VBPC.

Core bench on the wrong class-AB bias
   The core's own loop-gain bench first tied its floating nodes through 1 GOhm to typed
   levels, and read 37 degrees at slow. Junction leakage at 125 C lifted the output-stage gate
   by 0.26 V on its tie, so the class-AB stage ran far from its bias. The ties are now 10 MOhm
   to the levels that the switched capacitors set (VBPS - VBNS across the level shift, VBCM
   and VCMI for an output at VCM), and the bench's operating point agrees with the stage's
   held transient within 2 mV at slow. The core then reads 79 degrees at every corner.

Step limit of the settle bench
   The settle bench limits the time step to 0.5 ns. One run at slow with the step limited to
   0.05 ns (the settle deck with only its tran line changed, schematic) read 0.0465% at 40 ns
   and a settling time of 36.9 ns, against 0.0436% and 36.7 ns with the bench's own limit,
   so the figure moves by 0.003% of the final value. On the extraction, with the present
   bench, the same change at slow read 0.053% (rising step) and 0.039% (falling step) with the
   ADC load reset, and settling times of 38.5 and 38.1 ns, against 0.048 and 0.034% and
   38.3 ns in the CI run of commit 0cdae8f, so the figure moves by 0.005% of the final value.

Inner nets lost in the extraction
   The extracted core is flat, so its inner nets are named after their schematic path with
   underscores (xota_tail), and a bench that named Xdut.Xcore.Xota.TAIL stopped, while an
   .ic on such a name was skipped without a word by ngspice. The inner nets that the benches
   probe or start at a rail (TAIL, the Miller nulling nodes, the level-shift and CMFB bank
   plates) are now ports of jalcmx_ota, jalcmx_cmfb and jalcmx_core, labelled in the layout,
   and the benches reach them as nets of the stage top.

Gain error on the extracted core
   With the stage simulating the drawn core's extraction, the function bench read a gain
   error of 2.3 to 2.95% at the crossing corners. The wiring channels took their tracks in
   alphabetical order, which put OUTN beside TN over two channels (22.7 fF) and OUTP beside
   TP (5.9 fF), against 500 fF of Cf. A capacitor from an output to its own summing node adds
   to Cf and also carries the previous output's charge into the next amplify phase, so its
   error counts about twice. Two free tracks on each side of the summing-node and output
   tracks brought the couplings to 2.8 and 2.2 fF and the error to 0.535% at typical.
   The layout script now orders every channel and the trunk columns from one list, as
   mirror images about the axis, and puts each summing node between its own Cs and Cf bottom
   plates. Those two couplings (57 fF each) then add to Cs and Cf alike and leave the ratio,
   and the function bench read 0.157% at typical on the extraction. VSS shield tracks on
   each side of the summing nodes were tried first. They cut the output coupling to 0.9 fF
   but added 130 fF from each summing node to VSS, which lowers the feedback factor.

Clock edges in the bias lines
   On the extraction the output common mode sat 3.5 mV higher in the amplify phase than in
   the sample phase, and rose through each amplify phase with a time constant near 20 ns.
   P2B ran beside VBP in one channel (6.9 fF), so every clock edge moved VBP by about 1.4 mV,
   and VBP recovers only through the gate capacitance of every current source on it. VBN and
   VBNC moved with it. The bias lines and VBCM now run between VSS shield tracks, and the
   two phases then read within 0.3 mV of each other.

Shield trunks between every trunk column
   A trial layout put a VSS trunk between every two trunk columns, so that no two nets' trunks
   ran side by side. It widened the core by 42 um and added 90 to 100 fF to VSS on every
   trunked net (VCTRL, the output-stage gates, the first-stage outputs). The output common
   mode rose by about 1 mV and the settling at slow grew worse, so the trunks now follow the
   channel order instead, which gives them the same neighbours as their tracks.

Held output moves on the extraction
   On the schematic the held output keeps its value through the sample phase within 0.3%.
   On the extraction it moved from 0.499 to 0.570 V at typical (CI run of commit 6e75f3a),
   which the function bench does not see, because it judges the end of each amplify phase.
   The channel order ran the hold node HP beside the Cf input plate BFP (32 fF) and near BSP
   (19 fF), against 250 fF of Ch, so each new input sample couples into the hold loop. A trial
   layout with HP beside its own Ch plate OUTP kept the held output at 0.498 V, and the
   output common mode fell from 5.77 to 3.68 mV at typical (function bench, one run). The
   layout now runs HP beside OUTP, and the function bench's own row ``hold_output`` judges
   the change of the differential output over each sample phase that follows a full-scale
   amplify phase. It read 0.05% at typical on that layout, and at the crossings of the ranges
   up to 0.19% (ff, 1.14 V, 125 C). In two sets of 20 mismatch samples at typical it reached 0.70%,
   because the amplifier's input offset enters the output with a different gain in the two
   phases. The row's limit is 0.5%, which a coupling of the kind found here (14%) exceeds many
   times over.

Refresh plates beside the other bank
   In one trial order, bank B's VCTRL-side plate ran beside bank A's output-side plate
   (17.5 fF, against about 40 fF of refresh capacitor). That plate samples the output in one
   phase and hands the charge to VCTRL in the other, with the opposite sense to the refresh
   capacitor, so it lowers the CMFB's gain and scales up every offset on VCTRL. The channel
   order keeps each refresh plate beside its own capacitor's other plate.

Loop sweeps below the dominant pole
   The loop-gain benches first swept from 10 kHz and refused a loop whose phase there was
   more than 45 degrees from zero, to catch a wrong sign. On the extraction the dominant
   pole fell below 10 kHz and the core's bench stopped. Both loop benches now sweep from
   100 Hz.

Overshoot at slow on the extraction
   At slow the extracted stage overshot by 1.7% about 35 ns after a full-scale step and rang
   out by 50 ns, so the error at 40 ns read 0.84% against 0.1% (settle bench on the
   extraction, 2026-12-25). On the schematic the error was 0.17% at 35 ns and 0.044% at
   40 ns. Dropping the extracted capacitance of one group of nets at a time (the gain array,
   the amplifier's inner nets, the outputs, the CMFB and level-shift plates, the bias lines)
   lowered the error at 40 ns to between 0.23 and 0.75%, and Cm at 1.4 and 1.15 pF moved the
   ring in time without damping it.

   A step of 20 mV in place of full scale, on the same extraction, overshot by 2.2% against
   0.3% on the schematic, so the fault was linear and not a recovery from slewing. The
   extraction lowers the output stage's pole, and Rz of about 1/gm2 only moved the
   right-half-plane zero out of the way. The settle bench also stepped after only eight
   cycles, before the level shift and the common mode had settled, and its rising and falling
   steps then differed by a factor of two. With twenty cycles before the steps, both steps
   agree, and the schematic itself read 0.15% at slow. Rz and the bias current were then
   swept on the extraction at slow (the settle deck with Rz edited in the extracted netlist
   and IREF scaled, twenty cycles before the steps):

   .. list-table::
      :header-rows: 1

      * - Rz length (um)
        - Bias current
        - Error at 40 ns, rise and fall (%)
      * - 3
        - nominal
        - 0.25, 0.26 (overshoot)
      * - 3.5
        - nominal
        - 0.083, 0.095 (overshoot)
      * - 4
        - nominal
        - 0.099, 0.085
      * - 5
        - nominal
        - 0.50, 0.49 (slow tail, on a core drawn with it)
      * - 3.5
        - +10%
        - 0.080, 0.093 (overshoot)
      * - 4
        - +10%
        - 0.050, 0.036
      * - 4.5
        - +10%
        - 0.20, 0.18 (slow tail)
      * - 4
        - +20%
        - 0.023, 0.008

   Rz is now 4 um long, which puts the zero in the left half plane on the lowered pole, and
   every bias current is 8% up (M1, M8 and M12 of the bias 8% wide), which keeps the supply
   current at 1.19 mA at typical. On the redrawn core the settle bench read 0.021% at
   typical, 0.048% at slow and 0.0008% at fast, with a settling time of 38.3 ns at slow, and
   the loop bench read 81.2 degrees of differential phase margin in amplify at slow (one run
   of each bench and corner, commit 0fc73c1). Noise at slow rose from 181 to 184 uVrms.

Circuit fault for the model's rows
   The fault that the model's SFDR row must catch at every corner took four tries, each
   applied to a copy and run through the model bench at the three corners. The P-side Cs
   input switch as an NMOS alone moved the SFDR by 2 dB. Bank B of the level shift on the
   other phase gave 71.6, 65.6 and 78.2 dB, caught at slow only. The P-side feedback switch
   as an NMOS alone gave 55.0, 57.5 and 81.1 dB, because at fast the NMOS still passes the top
   of the output range. The same switch with its PMOS on P2 made the bench stop, since the
   gain it fitted (1.4) cannot come from a finite loop gain, so no figure moved. The
   feedback switch as a PMOS alone gave 37.7, 59.1 and 35.6 dB, and is the planted fault.

RUN cleared in an amplify phase
   The control logic first cleared RUN as soon as EN fell. With EN dropped while CLK was
   high, RUN fell in the middle of an amplify phase, and the clock generator, which gates
   CLK with RUN, cut that phase short. The logic bench caught it 12 times around the model.
   RUN is now cleared only while CLK and EN are both low, and READY still falls at once. The
   READY counter also waits for the second synchroniser stage, because a short EN drop had
   let READY rise one edge early.

Crossing runs with mismatch samples
   The first ``make crossings`` ran 20 mismatch samples of the function bench at each crossing
   corner, because the 20-sample row also holds at a non-typical corner that ``signoff sim``
   is given, and each of four runs at once used every core. The runs crawled and were
   stopped. The script now asks each run for the nominal sample only, on one core.

Tail headroom measure refused
   ``meas ... min v(VDD,Xdut.Xcore.Xota.TAIL)`` stopped the function bench, because ngspice
   takes no node pair with a hierarchical name there. The deck now forms the difference with
   ``let`` and measures that vector.

Spare bank nets of the single-bank CMFB
   The first single-bank CMFB for ``make cmfb-comparison`` left the four nets of the second
   bank unconnected inside the leaf. The start-up bench starts every refresh plate at a rail,
   and ngspice, after a warning about an .ic on a net with no device, stopped with an .ic
   syntax error. Each spare net is now tied to VSS through 1 GOhm.

Common-mode ripple set by the clock edges
   Over a whole cycle the output common mode of the function bench swings by 60 to 80 mV with
   either CMFB, in spikes that last well under 1 ns after each clock edge and come from the
   switching of the whole stage. The comparison therefore also gives the ripple from 5 ns after
   each clock edge on, which shows the difference between the two CMFBs (2.4 against 7.0 mV at
   zero input, schematic, tt).

Single-bank common mode not settled in the function bench
   With the single-bank CMFB the function bench's common mode still moved by 0.225 mV a cycle
   after its 25 zero-input cycles, over the 0.2 mV that the bench allows, so the bench gave no
   figures (``make cmfb-comparison``, 2026-12-25). The bench and its check are the stage's own
   and were left as they are. The comparison reads the single bank's common mode at both phase
   ends from the last cycle of the start-up bench. On commit 0fc73c1, with the 8% higher bias
   currents and the 1 TOhm node shunt, the single bank's common mode settled within the
   bench's limit and the bench gave its gain error and common mode.

Crossings of the ranges
   ``make crossings`` ran the sampler, clock-generator and function benches once at the
   crossings of the supply, temperature and passive ranges, and the function bench at input
   common modes of 0.5 and 0.7 V at slow and at slow and cold, on the drawn core's extraction
   (commit 0fc73c1, 2026-12-25). Every row of those benches held, and every clock-generator
   row held at each crossing. The run judged the held output against an earlier limit of
   0.1%, which three cases missed (0.11 to 0.19%). The row's limit is now 0.5%, for the
   reason given under the held output above. The output common mode at slow and cold with a
   0.7 V input common mode is -9.9 mV, the closest figure to its limit of +/-10 mV. The table
   gives the function bench's figures, the input tail's least source-drain voltage over the
   full-scale cycles, and the sampler's worst transmission-gate resistance. An earlier run
   on the core's schematic, before the core was drawn, gave gain errors of 0.05 to 0.2% and
   common modes of -3.3 to 4 mV.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Input CM (V)
        - Gain error (%)
        - Output CM (mV)
        - Supply (mA)
        - Tail Vsd (V)
        - Worst TG (Ohm)
        - Held output change (%)
      * - ss, 1.14 V, -40 C, wcs
        - 0.6
        - 0.16
        - -6.05
        - 1.02
        - 0.34
        - 825
        - 0.072
      * - ff, 1.14 V, 125 C, bcs
        - 0.6
        - 0.37
        - 5.69
        - 1.20
        - 0.54
        - 81.3
        - 0.19
      * - ss, 1.14 V, 125 C, bcs
        - 0.6
        - 0.29
        - 3.86
        - 1.12
        - 0.46
        - 210
        - 0.068
      * - ff, 1.26 V, -40 C, wcs
        - 0.6
        - 0.17
        - 3.62
        - 1.29
        - 0.51
        - 83.4
        - 0.027
      * - ss, 1.14 V, 125 C, wcs
        - 0.5
        - 0.24
        - 8.80
        - 1.11
        - 0.33
        - not run
        - 0.095
      * - ss, 1.14 V, 125 C, wcs
        - 0.7
        - 0.26
        - 3.16
        - 1.11
        - 0.42
        - not run
        - 0.11
      * - ss, 1.14 V, -40 C, wcs
        - 0.5
        - 0.18
        - 4.18
        - 1.02
        - 0.27
        - not run
        - 0.14
      * - ss, 1.14 V, -40 C, wcs
        - 0.7
        - 0.18
        - -9.88
        - 1.02
        - 0.35
        - not run
        - 0.067

Bench time on the extraction
   On the extraction a whole ``signoff run`` of the stage took over 40 minutes on 8 cores,
   and the settle, loop and noise benches spent most of it before the part they judge. The
   settle bench's stretched amplify phases, which give the final value, were cut from 1 us to
   400 ns. At slow the error at 40 ns moved from 0.6202 to 0.6215% (settle bench on the
   extraction, both lengths), because the output still drifts by about 0.001% between 400 ns
   and 1 us. The held benches of the loop gain and the noise now hold the clock after 20
   cycles instead of 25. A first try with 15 cycles was refused by the benches' own check,
   because the level-shift plates still moved by 0.75 mV per cycle at slow. With 20 cycles
   the loop bench at slow and the noise bench at fast passed that check and read 75.7 and
   84.6 degrees of differential phase margin and 149.9 uVrms, against 75.4, 84.6 and
   150 uVrms in the CI run of commit 6e75f3a, whose core differs only in its channel order. The function bench
   keeps its 25 cycles, because with 20 its common mode still moved by 0.24 mV per cycle at
   typical. The generator of the held decks also wrote the loop sweeps from 10 kHz, which
   the committed decks had already changed to 100 Hz; it now writes 100 Hz. The settle bench
   later spent the time it had saved on twenty cycles before its steps, as the note on the
   overshoot at slow explains. The CI run of commit 0cdae8f took 1715 s on 8 cores.

Operating point at slow and cold with a 0.5 V input
   On the extraction the function bench at slow and cold with a 0.5 V input common mode
   stopped before its first time point, with the Newton iteration stuck in a cell of the
   control logic (``make crossings``, 2026-12-25). A 1 TOhm shunt from every node to ground
   (``rshunt``) lets it converge. It moves the figures at typical by less than 0.001 mV and
   0.0001% (function bench before and after), because 1 pA through 200 fF of Cc is 0.5 uV a
   cycle.

Common mode under mismatch on the extraction
   On commit f4199cf (HP beside OUTP) 20 mismatch samples at typical spread the output common
   mode from -3.7 to 10.6 mV, with a sigma of 4.0 mV around 3.7 mV, and one sample outside
   +/-10 mV (function bench on the extraction). On commit 0fc73c1 (Rz and bias changed) 20
   samples read -5.6 to 9.9 mV, with a sigma of 4.8 mV around 3.7 mV, so the row is met, by
   0.13 mV. A change in any netlist gives every sample other device values, so the two runs
   are two different sets of 20 draws. With a mean of 3.7 mV and a sigma of 4 to 5 mV, about
   one part in ten would lie outside +/-10 mV. The nominal 3.7 mV follows the parasitic
   capacitance on the CMFB plates, which the schematic does not have (1.4 mV there). The
   differential offset sigma of the same samples rose from 2.1 to 3.0 mV between the two
   runs, which misses the 3 mV stretch row.

   A 5 mV source in series with the gates of the VCTRL-side control device moved the output
   common mode by 10.5 mV at typical, so the output carries about twice the control path's
   offset, because Cc drives VCTRL against the control pair's gates. With every extracted
   capacitance on VCTRL removed, the same source moved it by 9.5 mV and the nominal common
   mode fell from 3.7 to 3.0 mV (function bench on the extraction of commit 0fc73c1, netlist
   edited). Wiring on VCTRL therefore explains only a tenth of the spread. Wider spacing of
   the VCTRL tracks was not tried for that reason.


Control-path offset multiplied by the refresh plates
   On the extraction of commit a1967c7 the output common mode carried about 1.5 times any
   offset of the control path. Charge balance at each bank swap gives
   Vocm - VCM = (1 + Cpv/Cr) (VCTRL - VBCM), where Cpv is the capacitance on a refresh
   capacitor's VCTRL-side plate to anything but its own other plate, because the plate carries
   Cpv from VBCM to VCTRL at every swap. Each such plate had 23 to 29 fF of it (15 fF to OUTP,
   21 fF to bank B's level-shift plates, the rest to VSS, VBCM and VCTRL), besides 22 fF to its
   own other plate, because the plate ran through two channels and a trunk column. A 5 mV source
   in series with the gates of MC1 moved the output common mode by 7.25 mV at the end of
   amplify and 7.56 mV at the end of sample (the function deck with zero input for 25 cycles,
   tt). With every extracted capacitance on those plates removed except that to their own other
   plate, the same source moved it by 5.01 and 5.17 mV, and with all of it removed by 5.04 mV,
   which leaves no other candidate. The nominal common mode also fell from 2.46 to 1.66 mV.

   The refresh capacitors are now drawn in the row of their switches, with both plates leaving
   upward into the switches' channel, and the CMFB's PMOS switches moved into that row too, so
   neither plate of a refresh capacitor needs a trunk. Bank A's VCTRL-side plates run at the
   middle of each channel, beside their mirror twin, which carries no charge between them, and
   bank B's beside the closing shield. Each VCTRL-side plate now has 5.4 to 7.4 fF besides
   1.5 to 1.9 fF to its own other plate, the output-side plates fell from about 107 to 17 to
   21 fF, and OUTP from 147 to 130 fF. The 5 mV test now reads 5.80 mV at the end of amplify
   and 6.00 mV at the end of sample in the zero-input deck, and 6.00 mV at the end of amplify
   over the full-scale cycles of the function deck (extraction of commit 812056b, tt). The
   10.5 mV of the earlier note came from the function bench's worst common mode over both
   phases, which also held the side-to-side imbalance of the next note.

Hold units on one side beside the dummy rows
   Over the full-scale cycles of the function bench the output common mode at the end of
   amplify alternated with the output's sign, +2.8 and +0.2 mV at tt, where the zero-input
   cycles read +1.5 mV (extraction, with the refresh plates already redrawn). The P side swung
   by 250.3 mV and the N side by 247.8 mV. The centre column of the gain array put both P-side
   hold units in the rows beside the dummies and both N-side units inside, so HP coupled
   35.5 fF to OUTP and HN only 26.9 fF to OUTN. With the extracted capacitance on HP and HN
   removed, both sides swung by 248.8 to 249.2 mV. The centre column now alternates the
   sides, so each side holds one outer and one inner unit, and the two couplings agree within
   1.2 fF. The alternation fell to +1.2 to +1.7 mV, and the worst common mode of the function
   bench from 2.80 to about 2.0 mV, now set by the end of the sample phase.

Model agreement read on the fitted step
   The model bench fitted the step parameters to the stretched 1.0 V step and then compared the
   model's error 40 ns into that same step, so its agreement (0.0021% at typical) was a fit
   residual. The bench now fits one set of step parameters to steps of +0.25, -0.25, +0.5 and
   -0.5 V from zero output and predicts the 1.0 V step at the end of the same transient. The
   prediction agreed within 0.0113% at typical, 0.0105% at slow and 0.00013% at fast (model
   bench on the extraction of commit a1967c7, one run a corner). The model's shape in the middle
   of the full-scale step is poor: it lags the transistors by up to about 110 mV between 3 and
   20 ns, because it leaves out the kick of the ADC load and the small steps slew only gently.
   The curves meet by 30 ns, and the bench prints the gap as ``step_prediction_residual_mv``.

Model SFDR set by the staircase's history
   The model's SFDR at typical was 86.1 dB, and both spurs came from the cubic fitted to the
   staircase: K2 (-0.20e-3 /V) set the second harmonic at -86.1 dB and K3 (-0.76e-3 /V2) the
   third at -86.5 dB. With K3 at zero the third harmonic fell to -132 dB, so slewing and settling
   added nothing. The staircase did not read settling residue, because a rerun with 100 ns
   amplify phases read the same cubic at 49 ns as at 99 ns. It read the phases before each
   level. Each output keeps about 1e-3 of the output at the end of the phase before, and that
   share grows towards the ends of the range. The first level followed the stretched step at
   the same level and alone missed the 0.1 mV that the -0.1 V step left in every other level,
   all other levels came after the same -0.1 V step, so the growing share looked like an
   even-order term, and the common mode was still settling through the staircase. A
   transistor-level sine of the extracted stage at typical (1.0 Vpp, 2.03 MHz, 64 coherent
   samples, a deck outside the project) read 91.4 dB, limited by its third harmonic, with the
   second at -129 dB. The staircase now runs up and down, so that each level is reached from
   both sides, and the fit takes the output of the phase before each level as well, as
   c(ideal) + MEMORY (last - ideal) + MEMORY3 (last^3 - ideal^3). At typical it gives K2 5e-6 /V,
   K3 2e-5 /V2, MEMORY 0.73e-3 and MEMORY3 0.30e-3 /V2, with a worst residual of 6 uV over the
   16 levels against 137 uV for a cubic alone. MEMORY3 sets the third harmonic, and the model
   reads 89.3 dB at typical, 77.2 dB at slow and 91.4 dB at fast. The planted fault
   ``sampler_feedback_nmos_tied`` reads 36.4, 53.7 and 34.5 dB (model bench on copies with the
   patch applied, one run a corner).

Wider control pair
   The control pair's gm divides every current error at the fold nodes, so a pair of twice the
   width at the same current (MC1 192 um, MC2 and MC3 96 um each, with M3M of the bias to
   match) was tried on the redrawn core. A DC deck of the amplifier and bias with ideal
   differential and common-mode loops read the control path's offset sigma falling from 1.78 to
   1.42 mV and its systematic offset from 1.73 to 1.37 mV at tt. The stage then missed two
   margins. The noise estimate at slow rose from 184.6 to 185.2 uVrms, because MC2 and MC3
   feed the fold nodes with uncorrelated noise that grows with their gm, and the common mode of
   the function bench still moved by 0.232 mV per cycle after 25 cycles at tt, against 0.2 mV
   allowed. MC1's gate doubles the capacitance on VCTRL, which slows the refresh of the
   common-mode loop. The pair stays at its first size (noise and function benches on the
   extraction, 2026-12-25).

Settling at slow after the refresh capacitors moved
   With the refresh capacitors and the CMFB's PMOS switches redrawn, the settle bench read
   0.085% at slow against 0.048% on the core before, with a settling time of 39.6 ns. The
   output approached its final value from below and then overshot by 0.03% near 50 ns. The
   output-side plates of the banks lost about 90 fF each, most of which had coupled OUTP to VCM
   in one phase, so the output stage's pole rose above the zero that Rz had been tuned onto.
   Rz was swept on the extraction at slow (the settle deck with Rz edited in the extracted
   netlist):

   .. list-table::
      :header-rows: 1

      * - Rz length (um)
        - Error at 40 ns (%)
        - Worst from 40 ns on (%)
        - Settling time (ns)
      * - 4
        - 0.085
        - 0.085
        - 39.6
      * - 3.75
        - 0.017
        - 0.041
        - 37.6
      * - 3.5
        - 0.060
        - 0.069
        - 35.6
      * - 3
        - 0.171
        - 0.171
        - 44.6

   Rz is now 3.75 um long.

Shares of the common-mode spread
   ``make cm-shares`` gives each device group's share of the control path's offset sigma, from
   DC sensitivities and the kit's Pelgrom coefficients (threshold terms only). The output
   carries that offset times (1 + Cpv/Cr), about 1.2 on the redrawn core. At tt on the
   schematics of commit 9b6a831:

   .. list-table::
      :header-rows: 1

      * - Group
        - Devices
        - Sigma at VCTRL (mV)
        - Share (%)
      * - VBN replica diode
        - M5 of the bias
        - 0.975
        - 29.9
      * - Replica copies
        - M3, M3C, M3T, M3I, M3K, M3M of the bias
        - 0.787
        - 19.5
      * - Fold sinks
        - MS1, MS2
        - 0.713
        - 16.0
      * - VBNC diodes
        - M6, M7, M7B of the bias
        - 0.629
        - 12.4
      * - Control pair
        - MC1, MC2, MC3
        - 0.583
        - 10.7
      * - Input tail
        - MT
        - 0.352
        - 3.9
      * - PMOS loads
        - ML1, ML2
        - 0.350
        - 3.9
      * - Cascodes
        - MNC1, MNC2, MPC1, MPC2
        - 0.240
        - 1.8
      * - Control tail
        - MTC
        - 0.220
        - 1.5
      * - Rest
        - output stage, input pair, MCD, other bias devices
        - 0.11
        - 0.3
      * - Total
        -
        - 1.783
        - 100

   The totals at slow and fast are 1.706 and 1.850 mV, with the same order. The bias replica
   (M5, its copies and the VBNC diodes) holds 62% of the variance, because its error moves both
   fold sinks at once. A replica device can only be scaled with the core device that it copies:
   M5 alone at twice its width and length moved the control path's systematic offset from
   1.7 mV to the end of its range, the replica's PMOS copies alone at 1.41 times added 13 mV,
   and M7 alone at twice its size took 12 mV off, because their thresholds at the longer lengths
   no longer match the core's. The fold sinks with M5, all at 1.41 times, lowered the sigma to
   1.55 mV but raised the systematic offset by 2 mV and the fold nodes' capacitance by about a
   third. The groups were therefore left at their sizes, and the margin comes from the refresh
   plates and the symmetry of the hold units instead.

Common-mode goal missed after three attempts
   The goal for the output common mode on the extraction was a sigma of at most 2.5 mV, a mean
   within +/-2 mV and every one of 60 mismatch samples within +/-10 mV at tt, with the nominal
   figure within +/-2 mV at tt, slow and fast. Three attempts were made, all on 2026-12-25:

   1. The refresh capacitors were drawn in the row of their own switches (commit 75e951c), which
      cut the capacitance on their VCTRL-side plates. The 5 mV test fell from 7.25 to 5.80 mV
      and the function bench's nominal common mode at tt from 3.70 to 2.80 mV (function bench
      on the extraction).
   2. The centre column of the hold units alternated its sides (commit 75e951c), which took the
      P/N alternation out of the full-scale cycles. The nominal common mode read 2.10, 2.33
      and 1.82 mV at tt, slow and fast (function bench on the extraction of commit 9b6a831,
      which also holds Rz at 3.75 um).
   3. A control pair of twice the width lowered the control path's offset sigma from 1.78 to
      1.42 mV in the DC deck, but the noise estimate at slow rose to 185.2 uVrms and the
      function bench's common mode moved by 0.232 mV per cycle after 25 cycles (note "Wider
      control pair"). It was not kept.

   ``make cm-mismatch`` on the final netlist (the core of commit 9b6a831, which later commits
   did not change; run of 2026-12-25, 63 simulations, 6 at a time, with the function deck of
   commit d016f5e, which started from power-down) wrote:

   .. list-table::
      :header-rows: 1

      * - Figure (mV unless given)
        - All 60
        - Seed 0
        - Seed 1
        - Seed 2
      * - Output common mode less 0.6 V, mean
        - 2.257
        - 1.84
        - 2.336
        - 2.595
      * - The same, sigma (n - 1)
        - 2.468
        - 2.941
        - 2.12
        - 2.336
      * - The same, least
        - -4.177
        - -4.177
        - -2.039
        - -2.539
      * - The same, greatest
        - 7.765
        - 6.039
        - 5.476
        - 7.765
      * - Samples outside -10 to 10 mV
        - 0
        - 0
        - 0
        - 0
      * - Differential offset, sigma (n - 1)
        - 3.11
        - 2.819
        - 3.578
        - 3.007
      * - Gain error at full scale, mean (%)
        - 0.4554
        - 0.4225
        - 0.4944
        - 0.4494
      * - Gain error at full scale, worst (%)
        - 0.8934
        - 0.8024
        - 0.8934
        - 0.7917

   The nominal run of each seed read 2.096 mV, a differential offset of 0.018 mV and a gain
   error of 0.198%. Against the 40 draws of commit a1967c7 (CI's 20 and the 20 of seed 7:
   sigma 4.0 mV, mean +3.1 mV), the sigma fell to 2.47 mV and meets its goal, and no sample
   lies outside +/-10 mV. The mean of 2.26 mV misses +/-2 mV by 0.26 mV, and the nominal
   figure misses at tt (2.10 mV, 2.14 mV in the CI run of commit 3e0a389) and slow (2.33 mV).
   The mean follows the systematic offset of the control path: 1.73 mV at VCTRL at tt in the DC
   deck of ``make cm-shares``, which the factor of about 1.2 turns into 2.07 mV at the output. That offset comes from the bias
   replica's copies, whose thresholds at their lengths differ from the core's, and scaling a
   replica device alone moved it by 2 to 13 mV (note "Shares of the common-mode spread"). The
   goal stays in ``signoff/pending`` as ``cm_margin_goal`` with these figures.
   The locked 20-sample row reads -4.18 to 6.04 mV at seed 0, CI's seed (-4.12 to 6.12 mV in
   the CI run of commit 3e0a389, whose function deck starts from the steady state).

   The differential offset sigma reads 2.82 mV over CI's 20 draws, under the 3 mV stretch row,
   but 3.11 mV over the 60 draws, so the stretch row stays in ``signoff/pending``. The gain
   error at full scale carries that offset: its mean over the 60 samples is 0.455% and its worst
   0.893%, against 0.198% at the nominal point. The locked gain row judges the corners only.

Stock flow without PyYAML in the virtual environment
   The first CI run of commit d016f5e, with only the system's directories on PATH, gave the
   flow bench no figures. The stock flow's own scripts run on the python3 that PATH gives,
   which was now the virtual environment's, and one of them imports yaml, which that
   environment did not hold. The virtual environment now installs pyyaml too, and is rebuilt
   whenever the Makefile changes. The flow bench then read 0 violations, 4.23 ns of setup
   slack and 0.126 ns of hold slack, as before (``signoff sim`` of the flow bench, 43 s).

CI over 30 minutes on the redrawn core
   The same CI run took 2106 s on 8 cores: 1687 s for the stage's rows and 342 s for its
   planted faults. Each transistor run took about a fifth longer than in the CI run of commit
   a1967c7, which took 1672 s, and the model bench had grown with its out-of-sample fit. Three
   changes bring it back:

   - The model bench ran its stage and common-mode decks one after the other. It now runs them
     side by side, one ngspice each. At typical it read the same figures to the last digit as
     in the CI run, in 143 s instead of 202 s. The planted fault of the model's row runs this
     bench at every corner, two at a time, so that part of CI shortens by about a minute.
   - The function and settle benches started from power-down and clocked the stage for 25 and
     20 cycles until the common mode and the level shift had settled, because the common-mode
     loop removes only about a third of its error each cycle. They now start with EN high,
     from the sample phase's state that longer runs of the same deck left at each corner, and
     the supply picks the corner's set. The settle benches then need 6 cycles before their
     steps. A mismatch sample of the function bench still starts up to about 40 mV away. With
     14 cycles two of CI's first four samples still moved by up to 0.68 mV a cycle, and
     with 19 cycles sample 4 of CI's 20 still moved by 0.197 mV a cycle at the end of the
     sample phase, just under the 0.2 mV that the bench allows, so the function bench runs 21.
     The start-up from power-down stays the startup bench's.
   - The settle20 deck ran to 2960 ns, the settle deck's end, though its last stretched phase
     ends at 1850 ns. Each settle deck now ends 60 ns after its last stretched phase.

   The figures before (CI run of commit d016f5e) and after (the function bench with 19 cycles
   and the settle benches, ``signoff sim`` at each corner on the same netlist; the CI run in
   the README has the function bench with 21):

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before
        - After
      * - Gain error at full scale (%)
        - tt, slow, fast
        - 0.19844, 0.21554, 0.20332
        - 0.19844, 0.21463, 0.20333
      * - Output common mode less 0.6 V (mV)
        - tt, slow, fast
        - 2.096, 2.328, 1.821
        - 2.137, 2.330, 1.911
      * - Held output change (%)
        - tt, slow, fast
        - 0.0301, 0.0090, 0.1215
        - 0.0298, 0.0095, 0.1193
      * - Supply current (mA)
        - tt
        - 1.1928
        - 1.1918
      * - Settling error at 40 ns (%)
        - tt, slow, fast
        - 0.01242, 0.01666, 0.00185
        - 0.01242, 0.01818, 0.00189
      * - Worst settling error from 40 ns on (%)
        - tt, slow, fast
        - 0.01242, 0.04119, 0.00185
        - 0.01242, 0.04069, 0.00189
      * - Settling error at 20 ns, 20 MHz (%)
        - tt, slow, fast
        - 5.062, 20.070, 0.9407
        - 5.086, 20.071, 0.9417
      * - Output common mode, 20 samples at tt (mV)
        - tt
        - -4.177 to 6.039, sigma 2.94
        - -4.148 to 6.159, sigma 2.94
      * - Differential offset sigma, 20 samples (mV)
        - tt
        - 2.818589
        - 2.818588

   The common mode moved by up to 0.11 mV. The old deck read it while it still approached
   from below, at 0.05 mV a cycle at fast, and the new deck reads it from nearer its steady
   state. The gain and settling figures moved by at most 0.0015% of full scale. The planted
   fault ``replica_load_gate`` still reads a gain error of 50.0% at tt on the new deck.

   With 21 cycles the CI run of commit 3e0a389 read a gain error of 0.1984, 0.2158 and 0.2033%
   and a common mode of 2.137, 2.335 and 1.889 mV at tt, slow and fast, -4.12 to 6.12 mV with
   a sigma of 2.90 mV over the 20 samples, and a differential offset sigma of 2.819 mV. It took
   1653 s, with 1331 s for the stage's rows and 269 s for its planted faults. A second CI run,
   on commit 72cd5d6, which changed only the mismatch tests' inputs, read the same figures but
   took 2154 s, with 1728 s for the rows and 361 s for the faults, because every simulation ran
   about 30% longer (a function sample about 260 s against 205 s) with nothing else running.
   The margin of the first run does not cover that spread, so CI's time stays open in
   ``signoff/pending``. The held decks of the loop and noise benches still clock the stage for
   20 cycles from a partial start, and the model's stage record runs as one deck of 3.2 us,
   which sets the time of the planted fault on the model's row.

Switch drivers that doubled the stage's simulation time
   The first gain-bank driver gave each group signal a three-stage splitter with keepers, as
   the clock generator does (214 transistors), and the control logic registered all eight
   selects (21 flip-flops in all). A function run at typical on the core's schematic took
   500 s, against about 150 s before. Timing 500 ns of the control logic, the clock generator
   and the driver alone showed that they took 63 to 77 s of it, and an ideal driver took
   28 s off. The driver is now an AOI21 and three inverters a signal (112 transistors), group
   4's input gates take P1 and P1B directly, and only the four selects GSH, GF1, GF3 and GF4
   are registered (15 flip-flops), with their complements from inverters. The function run
   then took 360 s.

Miller segments of unequal time constant
   The first Miller bank gave each segment its own nulling resistor, chosen so that each
   code's Cm (Rz - 1/gm2) held the gain-2 value. The three segments then had time constants of
   1.1, 1.8 and 3.1 ns, and at gains 1 and 2, where all three are on, they formed pole-zero
   doublets. The settle bench read 0.88% at slow on the schematic and 0.80% on the extraction
   (54 ns to settle), and the gain bench read 0.89% at gain 1. The bank now has one common
   resistor from the first-stage output to the branches, and the three branches are sized for
   one time constant, so the branches that are on act nearly as one capacitor with one resistor
   at every code (next notes for the switches' share).

Nulling resistors swept on the extraction
   On the schematic the stage before the gain bank read 0.23% at slow, against 0.018% on its
   extraction, because Rz had been tuned onto the extracted output pole. The common resistor
   and the branch time constant were therefore swept on the extraction at slow, with the
   settle bench (gain 2) and the gain bench (gains 1, 4 and 8):

   .. list-table::
      :header-rows: 1

      * - Common resistor (um, Ohm)
        - Branch A (um, time constant)
        - Rz at gain 2, gain 8 (Ohm)
        - Gain 2 at 40 ns (%)
        - Gains 1, 4, 8 at 40 ns (%)
      * - 2.6, 742
        - 4.4, 0.54 ns
        - 1044, 1949
        - 0.20
        -
      * - 3.6, 1000
        - 4.4, 0.54 ns
        - 1302, 2207
        - 0.56
        -
      * - 1.6, 483
        - 4.4, 0.54 ns
        - 785, 1690
        - 0.085
        - 0.099, 0.130, 0.292
      * - 0.8, 277
        - 4.4, 0.54 ns
        - 579, 1484
        - 0.25
        -
      * - 1.6, 483
        - 3.0, 0.38 ns
        - 694, 1328
        - 0.17
        -
      * - 2.0, 587
        - 4.4, 0.54 ns
        - 889, 1794
        - 0.020
        - 0.008, 0.102, 0.267
      * - 1.6, 483
        - 5.5, 0.67 ns
        - 856, 1974
        - 0.008
        - 0.019, 0.087, 0.228
      * - 0.95, 315
        - 8.33, 1.00 ns
        - 870, 2537
        - 0.023
        - 0.013, 0.013, 0.081
      * - 0.5, 199
        - 10.9, 1.30 ns
        - 921, 3086
        - 0.092
        - 0.084, 0.085, 0.098
      * - 0.62, 230
        - 9.62, 1.15 ns
        - 869, 2786
        - 0.029
        - 0.019, 0.023, 0.009

   Gains 4 and 8 overshot by 0.2 to 0.5% near 35 ns and then crept back with a time constant
   near 12 ns, so the error there fell as the branch time constant grew, while gain 2 wanted Rz
   near 870 Ohm. The common resistor is now 0.62 um (230 Ohm) and the branches 1.15 ns
   (branch A 9.62 um, B 9.39 um, C 4.56 um), which read at most 0.029% at 40 ns and 0.048%
   from 40 ns on over the four gains at slow. The bias of that sweep still had the fold node
   60 mV under VBN (next note); with it restored the same sizes read 0.033% at gain 2 and at
   most 0.028% and 0.042% over gains 1, 4 and 8.

Fold node moved off VBN
   To give the longer fold cascode more drain voltage, its bias diode was first made 12 um at
   L 0.2 on a 23.2 um sink diode, which put the fold node about 40 mV under VBN. The core bench
   read 73.4 dB of loop gain at typical against 72.6 dB with the fold node at VBN, but the
   function bench read an output common mode of -5.28 mV at typical on the extraction, against
   +2.24 mV with the fold node at VBN. The replica that biases the fold sinks holds its own sink
   at VBN, so a sink at another drain voltage carries another current, which the control pair
   must absorb. The diode is again at the fold cascode's density (7.5 um at L 0.5) on the
   original 11.6 um sink diode.

DC gain for the gain bank
   Errors referred to the summing node grow as 1/b2, so the plan asked for about 12 dB more
   DC gain. The fold cascode's gm/gds was 10 at L 0.2, with 0.195 V of drain against 0.156 V of
   saturation, and the NMOS side set the first stage's output resistance (85 kOhm against
   955 kOhm on the PMOS side). Both cascodes at L 0.5 with W/L kept raised the core bench's
   loop gain at typical from 68.7 to 72.6 dB (core bench on the schematic). The output stage at
   L 0.4 added 1.9 dB more at four times the gate area on the level shift, and a gain-boosted
   cascode has no room at a first-stage output near 0.55 V, so neither was taken. At gain 8
   the gain bench reads a gain error of 0.34% at typical and 0.45% at slow on the extraction,
   under the 0.5% row, and the shortfall is symmetric in sign, the mark of finite loop gain.

Miller switches at slow and cold
   The Miller switches sit at the first-stage output, which idles at 0.55 to 0.60 V at the three
   corners, not near 0.45 V as planned, and the branch resistors were sized for 60 and 30 Ohm
   of switch. At each corner's idle level (a DC operating point of the device alone, runs of
   2026-12-26) the 10 um switch of branch B reads 556 Ohm at typical, 1.64 kOhm at slow and
   229 Ohm at fast, and the 20 um switch of branch C 278, 819 and 114 Ohm, so B and C are
   about a fifth slower than A at typical. The sweep on the extraction, which holds the real
   switches, set the resistors so that every row holds at the three corners. A 20 um NMOS at
   0.62 V reads 10.8 kOhm at ss, 1.14 V and -40 C, so at slow and cold
   branches B and C hang on a resistance many times their own, and their time constants split
   from branch A's. The settle bench at slow and cold (20 warm-up cycles, reset load) read
   2.58% at 40 ns and 131 ns to settle, against 0.036% for the core before the gain bank.
   Restoring the L 0.2 cascodes gave 2.64%, which rules them out. The crossing corner is not
   one of the three signed-off corners. A transmission gate does not cure it (10 um NMOS with
   30 um PMOS reads 2.47 kOhm there), nor does a first-stage output at 0.45 V (521 Ohm), while
   gates bootstrapped to VDD above their source would hold a 10 um switch at 57 to 102 Ohm
   (single-device decks of the review of the bank as built). It stood in signoff/pending as
   slow_cold_settling until the boosted gate rail (note "Boosted gate rail") mended it.

   The sweep of the common resistor and the branch time constant at slow and cold is
   ``make miller-sweep``. ``scripts/miller_sweep.py`` extracts the drawn core, writes one netlist a
   variant with the resistors' lengths or the Miller switches' widths, junction areas and
   perimeters scaled, and runs the gain bench on each at slow_cold. The first run, on the
   extraction of commit fce5478 with the logic's transistors and the gain deck started from
   slow's state read at 125 C, read 2.27, 0.71 and 0.18% at 40 ns at gains 1, 4 and 8 as built,
   1.71% at best over the resistor variants and 0.33, 0.17 and 0.18% with switches twice as
   wide. The same target on commit 3b7a100, whose gain deck starts from slow_cold's own state
   and runs the logic's Icarus model, wrote:

   .. list-table::
      :header-rows: 1

      * - Variant
        - Error 40 ns into amplify at gains 1, 4, 8 (%)
        - Settling time to 0.1% at gains 1, 4, 8 (ns)
        - Gain error at gains 1, 4, 8 (%)
      * - As built
        - 2.04, 1.19, 0.068
        - 187, 184, 32.8
        - 1.06, 0.92, 0.75
      * - Common resistor halved (0.31 um)
        - 2.04, 1.19, 0.066
        - 185, 184, 27.9
        - 1.03, 0.91, 0.75
      * - Common resistor doubled (1.24 um)
        - 2.01, 1.18, 0.074
        - 189, 182, 35.8
        - 1.10, 0.93, 0.74
      * - Branch resistors at 0.6 times
        - 1.99, 1.14, 0.062
        - 187, 184, 31.1
        - 1.03, 0.90, 0.74
      * - Branch resistors at 1.5 times
        - 2.10, 1.24, 0.145
        - 187, 183, 43.2
        - 1.08, 0.94, 0.76
      * - Miller switches twice as wide
        - 1.74, 1.68, 0.068
        - 72.6, 72.8, 26.6
        - 0.50, 0.80, 0.85

   No resistor of the sweep brings gain 1 or 4 under 0.1% at 40 ns there, and switches twice
   as wide still leave them near 73 ns to settle. Gain 8, whose amplify phase has branches B
   and C off and so no switch in its Miller path, now meets 0.1% at 40 ns as built (0.068%)
   and settles in 33 ns. Its 0.18% and slow tail in the first run came with the start from
   slow's state: the level shift's PMOS-gate plates started about 50 mV from their levels at
   -40 C and their refresh switches take microseconds there (switch bench), so the tail was
   the level shift still relaxing. Its gain error (0.75%) still misses.

   The core bench (all Miller branches on, as at gains 1 and 2) at slow and cold reads a
   differential phase margin of 62.4 degrees against 82.9 at slow, and its loop gain shows the
   doublet of the switched branches: the phase climbs back from -85 to -62 degrees between
   100 kHz and 3 MHz, and the crossover is at 130 MHz against 27 MHz at slow. Above about
   1/(2 pi Rsw Cbranch), branches B and C drop out behind their switches, so the full Miller
   capacitance acts only at low frequencies. The bank bench could not run at this corner,
   because its held decks started from the slow corner's state and its drift check stopped the
   run with GPP still moving 1.5 mV a cycle (runs of 2026-12-26 on the extraction of commit
   fce5478). With slow_cold's own starting state (note "Starting states at slow and cold") it
   runs, and its hold loop at gain 1 has 33 degrees of margin there.

   A fix that drives MGB and MGC from a pumped rail VPP = VDD + VREF was reviewed before any
   design work. With its gates at VPP, a 20 um switch reads 34 to 45 Ohm at every corner, but
   the pump as planned cannot feed the switch gates that toggle at gains 4 and 8, kicks its
   reference below ground, and puts 1.8 V across its level shifter's PMOS (design review, rows
   B10 to B15). The fix is not built. The settle deck at gain 2 of the as-built core, with its slow corner's
   starting state or with none and 40 warm-up cycles, stopped in its operating point at this
   corner ('timestep too small') in a cell of the control logic, so its 2.58% above stood for
   it. With the logic's Icarus model and slow_cold's own state the settle bench runs there
   and reads 2.43% at 40 ns (``signoff sim`` at slow_cold on commit 3b7a100).

Summing node beside one group's trunk
   With TP's trunk three columns from the next group trunk and nothing between them, TP coupled
   2.7 fF more to B4P than its unit share, about 0.27% of gain at gains 2 and 8. Moving B3P
   first moved the excess to B3P, which showed the trunk-to-trunk coupling as the cause. A VSS
   guard trunk between them, tied to the shield tracks, brings the excess to about 0.1 fF.

Summing nodes side by side
   With TN and TP adjacent at the middle of each array channel they coupled 14.7 fF, about
   29 fF of differential input capacitance. Two free tracks between them bring this to 2.3 fF.

Hold node beside a group trunk
   Drawing every array-only trunk next to the array put HP's trunk beside B3P's (10.7 fF), and
   HP to OUTP fell from 34 to 16 fF. Only TP and TN take the trunks next to the array now,
   which gives back 33.9 fF from HP to OUTP and 0.17 fF from HP to B3P.

Model step fit without slewing
   On the gain-bank core a 0.5 V step from zero slews for only about 2 ns after a 1.5 ns delay,
   so with the fit's kick window at 4 ns it saw no slewing, fitted 9 V/us and predicted the
   1.0 V step far too slow: an agreement of 64.6% and an SFDR of 74.8 dB from the unsettled
   sine (model bench at typical on the schematic core). The kick window is now 2 ns, and the
   fit gives 77.6 V/us and an agreement of 0.025% on that netlist, 0.043% on the extraction.
   The 1.0 V step from -0.5 V jumps by 0.22 V within about 1 ns of the rising clock, which the
   model leaves out and which makes most of the step's prediction residual.

Held decks started from the function bench's levels
   The shortened held decks first started from the function bench's starting levels. At slow
   their drift check failed with GPP still moving 2.1 mV a cycle, because GPP started at
   0.6167 V against 0.558 V in this bench's steady state and VCTRL at 0.3589 V against
   0.341 V. The held decks now start from levels read in the 30th sample phase of a clocked
   run of their own deck at each corner.

Charge tolerance
   Half of a function run's time points fell at the control logic's and clock generator's
   edges. At ngspice's default charge tolerance of 0.01 pC, 500 ns of the logic, the clock
   generator and the switch driver alone took 2269 time points and 70 s, and at 0.1 pC 1220
   points and 41 s. A voltage tolerance of 10 uV changed nothing. On the extraction with the
   final Miller sizes, the function bench at typical read a gain error of 0.09251 and 0.09249%,
   an output common mode of -5.2793 and -5.2812 mV and a held output change of 0.1493 and
   0.1500% at the two tolerances, and the settle bench at slow 0.02916 and 0.02960% (runs of
   2026-12-26 with the fold node still 40 mV under VBN). The function, settle, start-up and
   gain decks use 0.1 pC.

Time for the gain rows in CI
   The gain bank adds a gain bench and a bank bench at every corner, a planted fault, and a
   switch driver and six flip-flops to every run of the stage. The time came from four changes,
   each measured on one netlist before and after.

   The held loop and noise decks now clock 8 cycles from each corner's steady state, read from
   a 30-cycle run of the same deck, instead of 20 cycles from power-down levels, and hold for
   95 ns instead of 295 ns. On the core's schematic (netlist of 02:55, 2026-12-26) the figures
   before and after were:

   .. list-table::
      :header-rows: 1

      * - Bench, corner
        - DM margin amplify, hold (deg), before and after
        - CM margin amplify, hold (deg), before and after
        - Noise (uVrms), before and after
        - CPU (s), before and after
      * - loop, tt
        - 87.890, 103.68 and 87.896, 103.69
        - 90.299, 92.75 and 90.303, 92.753
        -
        - 254 and 123
      * - loop, slow
        - 88.905, 105.10 and 88.906, 105.10
        - 90.287, 93.16 and 90.287, 93.159
        -
        - 296 and 125
      * - noise, tt
        -
        -
        - 170.33 and 170.34
        - 261 and 111
      * - noise, slow
        -
        -
        - 192.96 and 192.93
        - 233 and 123

   The settle20 deck, whose stretch row is printed only, runs the reset load alone. In the CI
   run of commit 3e0a389 the reset load alone read 0.9397, 20.071 and 5.0857% at fast, slow and
   tt against 0.9417, 20.071 and 5.0857% for the worse of both loads.

   The planted gain-bank fault is judged by a row at typical alone (bank_gain_error_typical),
   as the stage's replica fault is, so it costs one run of the gain bench instead of three.

   The charge tolerance of the function, settle, start-up and gain decks (previous note)
   halves the time points at the logic's edges.

   With these four changes, ``bash .ci/run`` on a clean clone of commit fce5478 took 1965 s,
   of which the stage's rows took 1488 s and its four planted faults 398 s, against 1653 and
   2154 s for two runs of the stage before the gain bank. One run took, from its deck's
   writing to its figures, 184 to 194 s for the function bench (23 runs with the 20 mismatch
   samples), 173 to 198 s for settle, 158 to 175 s for gain, 272 to 282 s for bank, 128 to
   167 s for loop, 146 to 162 s for noise, 84 to 103 s for settle20 and 240 to 255 s for the
   model bench. A second run on a clean clone of commit 34aef0d, whose changes from fce5478
   were in the documents, the pending list and the datasheet's plots and their script, gave the same figures in 1748 s (rows 1296 s, faults 364 s). CI's time
   stays open in ``signoff/pending`` as ``ci_time``, because the machine's own spread between
   runs (1748 to 1965 s here) is larger than the margin under 30 minutes.

Common mode under mismatch on the gain-bank core
   ``make cm-mismatch``'s three seeds were read on the netlist of commit fce5478: seed 0 is the
   20 samples of that commit's CI run, and seeds 1 and 2 ran afterwards with ``signoff sim`` as
   the target runs them (runs of 2026-12-26, 8 at a time). ``scripts/cm_mismatch.py`` wrote:

   .. list-table::
      :header-rows: 1

      * - Figure (mV unless given)
        - All 60
        - Seed 0
        - Seed 1
        - Seed 2
      * - Output common mode less 0.6 V, mean
        - 1.867
        - 1.135
        - 2.472
        - 1.993
      * - The same, sigma (n - 1)
        - 2.183
        - 2.131
        - 2.197
        - 2.115
      * - The same, least
        - -3.853
        - -3.853
        - -0.7801
        - -3.005
      * - The same, greatest
        - 8.199
        - 5.291
        - 8.199
        - 4.964
      * - Samples outside -10 to 10 mV
        - 0
        - 0
        - 0
        - 0
      * - Differential offset, sigma (n - 1)
        - 2.198
        - 2.174
        - 2.287
        - 2.074
      * - Gain error at full scale, mean (%)
        - 0.2793
        - 0.269
        - 0.2814
        - 0.2875
      * - Gain error at full scale, worst (%)
        - 0.629
        - 0.6192
        - 0.629
        - 0.5004

   The nominal run read 2.243 mV, a differential offset of 0.024 mV and a gain error of
   0.099%. Against the core before the gain bank (2.257 mV mean, 2.468 mV sigma, 3.11 mV
   differential offset sigma, note above) the mean now meets its +/-2 mV goal and the
   differential offset sigma its 3 mV stretch row over all 60 samples, so that row left
   ``signoff/pending``. The nominal figure at slow rose from 2.33 to 3.82 mV and still misses
   the +/-2 mV goal, as does tt (2.24 mV), so ``cm_margin_goal`` stays open. The runs did not
   separate the causes of these changes; the fold node's bias and the longer cascodes of the
   gain bank are the changes to the common-mode path's devices.

Control logic as a register model in the stage decks
   At four corners the CI run would have cost about 15,600 CPU-seconds (design review, D3),
   and the control logic's 40 cells are about half of the transistors in every run of the
   stage. Every stage deck but the supply bench now includes
   ``build/ctrl/jalcmx_ctrl_cosim.spice``, in which ngspice's d_cosim runs the SystemVerilog of
   ``rtl/jalcmx_ctrl.sv`` in Icarus behind input bridges at half supply and a buffer and a
   ramp on each output. ``scripts/ctrl_cosim.py`` takes each output's delay from the falling
   CLK edge and its edge rate from the kit's Liberty at the nearest corner (slow_1p08V_125C for
   slow and slow_cold, which the kit does not cover, typ_1p20V_25C and fast_1p32V_m40C), through
   the mapped netlist's own cells: the clock inverter, the flip-flop and, for the complements,
   the output inverter, into 10 fF. The input pins carry the mapped cells' pin capacitance.
   The supply bench includes the mapped cells instead (``build/ctrl/jalcmx_ctrl.spice``), which
   share the subcircuit's name, so the logic is no library cell of ``signoff/jalcmx.toml``.

   Three things went wrong on the way. The function deck at tt took 238 s of CPU with the
   logic's transistors (deck of commit bd36ab0) and still 180 s with the model, because
   ngspice cuts the truncation-error tolerance trtol from 7 to 1 wherever an XSPICE device is
   present ('Reducing trtol to 1 for xspice A devices'). ``set xtrtol=7`` in the
   configuration's ``[spice]`` init keeps the tolerance that the transistor logic ran at, and
   the gain deck at tt then took 83 s against 158 to 175 s before. Second, the register model's
   flip-flops are unknown until EN falls, and the decks hold EN high from the start, so every
   select came out at half supply. The Icarus wrapper (``benches/jalcmx_ctrl_cosim.sv``) now
   waits for the first inputs and, where EN is high, starts the registers in the running state
   at the code on G. Third, Icarus runs once in an ngspice process ('This VVP simulation has
   already run and can not be reused'), so the settle deck's second transient after ``reset``
   had no logic. That deck now runs both ADC loads in one transient (below).

   On the same extraction, the gain bench at tt read 0.3407% of gain error at gain 8, 0.0061,
   0.0036 and 0.0081% at 40 ns at gains 8, 4 and 1 and 0.0012% after a change of code, against
   0.341, 0.0061, 0.0036, 0.0081 and 0.0033% in the CI run of commit fce5478, and the start-up
   bench read -0.024 and -0.085 mV 30 cycles after EN and -0.101 mV from READY on, against
   -0.020, -0.082 and -0.102 mV (``signoff sim`` at tt, 2026-12-26). The supply bench, with the
   logic's transistors, read 1.2012 mA at gain 2 and 1.2019 mA at gain 8, and a gain error of
   0.0992 and 0.3416%.

Track load at fast held beyond full scale
   The settle bench's warm-up at fast, with the logic's transistors, put the output at about
   -1.05 V of differential output from 200 to 300 ns, twice its steady -0.5 V, with either
   load. A short run of that deck (commit bd36ab0) that saved the selects showed the cause:
   the operating point left the flip-flops with GF1 and GF3 high and GF4 low, a code that
   flips two groups, so the first amplify phases ran near gain 4, and RUN then fell for one
   cycle while the synchroniser filled, so the clock generator held the sample phase and the
   output kept that level until about 320 ns. The register model starts in the running state
   at G (previous note), and the same deck at fast now holds -0.4992 to -0.4996 V from 299 ns
   to the first step. The amplifier played no part in it.

Settle bench in one transient
   Because Icarus runs once in an ngspice process, the settle deck runs the reset load's two
   steps, then four normal cycles with the load tracking, then the tracking load's two steps,
   in one transient of 2860 ns at 10 MHz. ``jalcmx.post_settle`` reads the steps of each load in
   order. The settle20 deck keeps the reset load's steps alone. The two runs of the former
   deck took 3120 ns of simulated time between them. In the CI run of commit 952037a the bench
   read 0.00102 and 0.00099% at 40 ns for the rising steps of the reset and tracking loads at
   fast, against 0.00084 and 0.00082% in the CI run of commit fce5478, and 22.3 ns to settle to
   0.1% against 19.2 ns, a printed figure.

Starting states at slow and cold
   The decks chose their starting states by supply alone, so slow_cold (1.14 V, -40 C) took
   slow's state, read at 125 C. The first-stage output sits about 50 mV higher at -40 C and
   the level shift's PMOS gate about 50 mV lower, and the level shift's refresh switches
   take microseconds there (switch bench), so the held decks' drift check stopped the bank
   bench. ngspice's ``.if`` sees parameters only, not the temperature, so each deck's control
   section raises ``corner_cold`` when ``$temp`` is below zero and resets the circuit before its
   transient. The held decks' generator writes the same lines.

   Each set is read by ``scripts/read_state.py`` from a run folder that ``signoff sim`` wrote for
   the deck at that corner: it runs the deck's first transient up to the reading time and
   writes the node values into that corner's branch. The function sets were read at 2049 ns
   and the settle sets at 549 ns at tt, slow and fast. At slow and cold the level shift
   settles slowly, so the held set was read after 120 clocked cycles of the loop deck
   (``--set cycles=120``). Even there its plates stood 3 mV from the first-stage output. The
   function set then started from the held set's levels and was read at 2049 ns, and the
   settle set, started from the function set with slow's differential levels, was read after
   40 cycles (``--set t1=4000n``). The sets at tt, slow and fast moved by at most 0.1 mV
   against the earlier ones.

Sampler transient at slow and cold
   The sampler bench's transient ran for over 10 minutes at slow_cold without reaching 10 ns,
   where it takes 8 s at tt. Its tolerances are tight because the sampled-input error is read at
   the 1e-6 V level, and at -40 C no time point met the absolute current tolerance of 1e-14 A.
   At 1e-13 A the first 10 ns took 1 s and the whole bench 7 s. At tt the bench read the same
   figures at both tolerances (a sampled-input error of 1.7735e-05% and 452 Ohm, ``signoff sim``
   at tt). At slow_cold the transmission gates read 3.05 kOhm at their worst point between 0.35
   and 0.85 V, against the 1 kOhm of the project's own row, while the sampled input still
   settles to 4.0e-6% of 0.25 V in 45 ns. The row stands in ``signoff/pending``.

Switch resistance at each corner
   The switch bench holds the stage in the amplify phase at gain 2 with every Miller branch on,
   finds each mid-rail node's level from the stage's own operating point at the corner, and
   biases a copy of each switch there, with its gate at its on level, 5 mV either side of the
   node. The copies have the core's W, L, fingers, junction areas and bulk. At slow_cold the
   first-stage output sits at 0.656 V and the output PMOS gate at 0.499 V (``make switches`` in
   the CI run of commit 952037a):

   .. list-table::
      :header-rows: 1

      * - Switch, node
        - tt (Ohm, ns)
        - slow (Ohm, ns)
        - slow_cold (Ohm, ns)
        - fast (Ohm, ns)
      * - Miller switch B, 10 um, first-stage output
        - 553, 0.25
        - 1,623, 0.80
        - 91,800, 45.3
        - 228, 0.09
      * - Miller switch C, 20 um, first-stage output
        - 277, 0.25
        - 812, 0.80
        - 45,900, 45.2
        - 114, 0.09
      * - Level-shift NMOS, 0.5 um, first-stage output
        - 18,800, 2.36
        - 69,600, 9.62
        - 9.05 M, 1,249
        - 6,552, 0.74
      * - Level-shift PMOS, 1 um, output PMOS gate
        - 15,200, 1.90
        - 34,000, 4.70
        - 3.46 M, 478
        - 5,879, 0.67
      * - Level-shift NMOS at VBNS
        - 19,100, 2.40
        - 71,500, 9.88
        - 9.17 M, 1,266
        - 6,618, 0.75
      * - Level-shift PMOS at VBPS
        - 14,900, 1.88
        - 33,500, 4.63
        - 3.42 M, 472
        - 5,827, 0.66
      * - CMFB transmission gate at the output
        - 11,000, 0.44
        - 16,100, 0.70
        - 80,700, 3.53
        - 5,930, 0.21
      * - CMFB transmission gate at VCM
        - 11,000, 0.44
        - 16,300, 0.71
        - 83,300, 3.64
        - 5,925, 0.21
      * - CMFB NMOS at VCTRL
        - 3,464, 0.14
        - 6,239, 0.27
        - 6,626, 0.29
        - 2,278, 0.08
      * - CMFB NMOS at VBCM
        - 3,438, 0.14
        - 6,158, 0.27
        - 6,600, 0.29
        - 2,267, 0.08

   The RC is each switch's resistance with the capacitance it charges: 449 and 897 fF for the
   Miller branches B and C, 126 fF for a level-shift refresh capacitor and 40 fF for a CMFB
   refresh capacitor. At slow_cold the level shift's refresh takes 25 phases and the Miller
   branches about one, and the level-shift NMOS is already near a fifth of a phase at slow.
   The design review's estimate for slow and cold (D4: 2.4 and 0.57 MOhm, 70 to 300 ns) took
   nodes at 0.62 and 0.55 V, and the stage's own levels put them 4 to 6 times higher.

Step limit of the stage decks
   With the logic's model and ``xtrtol``, the CI run of commit e89ab51 cost 9,247 CPU-seconds,
   just over the 9,000 that CI's time allows on a 2-core machine. Most of a cycle between the
   clock edges is quiet, and there the transient's 1 ns step limit set the time points. At 2 ns
   the function deck at tt took 88 s against 99 s and read a gain error of 0.099086% against
   0.099202%, an output common mode of 2.2479 against 2.2471 mV and a held output change of
   0.14722 against 0.14711%. The start-up bench at tt took 303 s against 337 s for its two runs
   and read -0.0168 and -0.0792 mV 30 cycles after EN from 0 V and from VDD against -0.0235
   and -0.0853 mV, and -0.1024 against -0.1007 mV from READY on. The loop bench's clocked runs
   read the same margins to 0.001 degree and took 181 against 187 s, because most of that bench
   is its operating points and sweeps (``signoff sim`` at tt, both step limits side by side,
   2026-12-26). The function, start-up, supply and held decks use 2 ns. The settle, settle20,
   gain and model decks keep their limits, because they read settling errors inside the
   amplify phase.

   Clocking the held decks 4 cycles instead of 8 from their starting states was tried first.
   The benches' own check refused it, because it reads the drift over the last five amplify
   phases before the hold, and the loop bench still took 116 s at tt and 143 s at slow_cold
   against 187 and 180 s, since its operating points and sweeps do not shrink with the cycles.
   The decks keep 8 cycles.

CI at four corners
   CI's cost is counted in CPU-seconds, the user and system time that bash's ``time`` gives for
   the whole of ``bash .ci/run``, because CI may run on a 2-core machine and is cut off at 120
   minutes. The table gives, for each bench, its runs and the sum of their times from the
   deck's writing to the last figure, each run on one core (the model bench runs its two decks
   side by side, so its CPU time is up to twice its figure). The first column is the CI run of
   commit e89ab51, with the logic's Icarus model, the settle deck in one transient and the
   model's fault at typical; the second is the run of commit 952037a, which added the 2 ns step
   limit and ``make switches``; the third is the run of commit 5921bd8, whose decks are those of
   952037a.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - e89ab51 (s)
        - 952037a (s)
        - 5921bd8 (s)
      * - function, 4 corners and 20 samples at tt
        - 24
        - 2,332
        - 2,598
        - 1,809
      * - model
        - 4
        - 1,199
        - 1,607
        - 950
      * - startup, both rails
        - 8
        - 1,111
        - 1,545
        - 900
      * - bank
        - 4
        - 1,268
        - 1,312
        - 1,007
      * - noise
        - 4
        - 789
        - 999
        - 542
      * - loop
        - 4
        - 646
        - 969
        - 491
      * - gain
        - 4
        - 340
        - 497
        - 295
      * - settle
        - 4
        - 368
        - 441
        - 312
      * - settle20
        - 4
        - 204
        - 287
        - 188
      * - supply, logic as transistors
        - 1
        - 148
        - 182
        - 115
      * - flow, logic, logic_reset, sampler, clkgen, core
        - 15
        - 130
        - 179
        - 119
      * - the stage's four planted faults (wall time, side by side)
        -
        - 249
        - 250
        - 270
      * - whole of ``bash .ci/run``: wall time
        -
        - 1,589
        - 1,856
        - 1,360
      * - whole of ``bash .ci/run``: CPU-seconds (user + system)
        -
        - 9,247
        - 11,317
        - 7,473

   The CI run of commit bd36ab0, before this work, took 2172 s at three corners, and its run
   folders added up to about 11,200 s of the stage's benches. The gain, settle20 and model
   decks did not change between the two runs above, yet took 46, 41 and 34% longer in the
   second, and the function and start-up decks, whose step limit went from 1 to 2 ns and which
   took 11 and 10% less at tt side by side (note "Step limit of the stage decks"), took 11 and
   39% longer. The machine ran that much slower during the second run, with nothing else of
   this work on it. The third run, of the same decks and figures as the second to the last
   digit, took 66% of the second's CPU-seconds, so one run's CPU-seconds carry a spread of
   about half as much again. The 9,000 CPU-seconds of CI's budget are met in the third run and
   missed in the first two, so ``ci_time`` stays open in ``signoff/pending`` with the three
   attempts and each run.

   On one netlist the figures moved far less than a tenth of their margins. Against the CI run
   of commit fce5478 (transistor logic, the same extracted core), the run of commit 952037a read
   at tt, slow and fast:

   .. list-table::
      :header-rows: 1

      * - Row
        - Before (fce5478)
        - After (952037a)
        - Largest move, share of margin
      * - Gain error at full scale (% of 1.0 V)
        - 0.099, 0.118, 0.098
        - 0.09909, 0.1147, 0.09816
        - 0.009
      * - Settling error 40 ns into amplify (% of final)
        - 0.0076, 0.0393, 0.0008
        - 0.007652, 0.03909, 0.001016
        - 0.003
      * - Worst settling error from 40 ns on (%, own row)
        - 0.0076, 0.0393, 0.0008
        - 0.007652, 0.03909, 0.001016
        - 0.003
      * - Output common mode less 0.6 V (mV)
        - 2.24, 3.82, 2.00
        - 2.248, 3.833, 2.003
        - 0.002
      * - Held output change over the sample phase (%, own row)
        - 0.148, 0.116, 0.169
        - 0.1472, 0.1162, 0.1686
        - 0.002
      * - Differential phase margin, amplify (deg)
        - 77.7, 79.8, 76.0
        - 77.67, 79.77, 76.01
        - 0.001
      * - Differential phase margin, hold (deg)
        - 89.8, 92.2, 88.7
        - 89.76, 92.2, 88.67
        - 0.001
      * - Common-mode phase margin, amplify (deg)
        - 84.7, 84.6, 84.6
        - 84.71, 84.65, 84.64
        - 0.001
      * - Common-mode phase margin, hold (deg)
        - 84.6, 85.6, 84.1
        - 84.59, 85.56, 84.06
        - 0.001
      * - Common-mode over differential crossover (own row)
        - 0.46, 0.46, 0.45
        - 0.4577, 0.4621, 0.4454
        - 0.003
      * - Input-referred noise with kT/C (uVrms, estimate)
        - 165, 186, 154
        - 164.5, 185.6, 154.2
        - 0.029
      * - SFDR at 1.0 Vpp differential output (dB)
        - 98.8, 86.8, 96.6
        - 98.83, 86.75, 96.63
        - 0.002
      * - Settling error 40 ns into amplify (% of final), gain 1
        - 0.0081, 0.0298, 0.0001
        - 0.00811, 0.03051, 0.0001506
        - 0.010
      * - Settling error 40 ns into amplify (% of final), gain 4
        - 0.0036, 0.0694, 0.0008
        - 0.003602, 0.06942, 0.0008167
        - 0.001
      * - Settling error 40 ns into amplify (% of final), gain 8
        - 0.0061, 0.0226, 0.0010
        - 0.006095, 0.02207, 0.0009595
        - 0.007
      * - Gain error at full scale (% of 1.0 V), gain 1
        - 0.089, 0.108, 0.086
        - 0.08918, 0.1084, 0.08667
        - 0.002
      * - Gain error at full scale (% of 1.0 V), gain 4
        - 0.175, 0.233, 0.171
        - 0.1753, 0.2346, 0.1715
        - 0.006
      * - Gain error at full scale (% of 1.0 V), gain 8
        - 0.341, 0.454, 0.331
        - 0.3407, 0.4561, 0.3316
        - 0.045
      * - Differential phase margin, amplify (deg), gain 1
        - 77.7, 79.8, 76.0
        - 77.68, 79.8, 76.02
        - 0.002
      * - Differential phase margin, amplify (deg), gain 8
        - 81.1, 81.1, 80.1
        - 81.09, 81.08, 80.05
        - 0.002
      * - Common-mode phase margin, amplify (deg), gain 8
        - 75.9, 77.5, 72.8
        - 75.88, 77.48, 72.81
        - 0.001
      * - Input-referred noise with kT/C (uVrms, estimate), gain 4
        - 156, 175, 147
        - 156.1, 175.2, 146.6
        - 0.010

   The before figures are the README's of that run, rounded to three or four digits, which
   accounts for part of each move. The largest, 0.045 of the margin, is the gain-8 gain error at
   slow (0.454 before, 0.4561 after). The mismatch rows are not in the table, because the 20
   samples are a new set of draws on the changed netlist (README, Results).

   The settle20 bench at fast, whose stretch row is printed only, moved from 0.044% in the run
   of commit fce5478 to 0.0713% at 20 ns, more than a tenth of its margin. The same deck with
   twelve warm-up cycles instead of six (``t1`` at 24 half periods) also read 0.0713% (a run of
   ``benches/settle20.sp`` at fast with that one change, 2026-12-26), so 0.0713% is the settled
   figure, and 0.044% came from the transistor logic's start at fast, which ran the first
   cycles near gain 4 and then held the sample phase (note "Track load at fast held beyond full
   scale").

Common mode under mismatch with the logic's model
   The stage's netlist lost the logic's 40 cells, so seed 0 draws a new set of mismatch
   values. CI's 20 samples of commit 952037a read 0.23 to 4.16 mV of output common mode less
   0.6 V (mean 2.47, sigma 1.13 mV) and seed 1 (``signoff sim signoff/jalcmx.toml function
   --corner tt --samples 20 --seed 1`` on the same commit) -1.18 to 10.37 mV (mean 1.75, sigma
   2.72 mV), one sample outside +/-10 mV. Over the 40 samples the mean is 2.11 mV and the sigma
   2.09 mV, against 1.867 and 2.183 mV over the 60 samples of the earlier netlist, so the spread
   is the same, yet one sample in 40 lies outside the row's limit, 3.8 sigma from the mean.
   Seed 2 was not run, and ``make cm-mismatch`` has not been rerun on this netlist.

Mid-rail switches at ss and 1.14 V between the temperatures
   The signed-off corners pair ss at 1.14 V with 125 C and -40 C only. The Miller switches of
   branches B and C and the level shift's refresh switches, whose gates sat at a rail, conduct
   best at 125 C, so slow passed, and the miss at slow_cold was read as a cold-only effect. The
   rows ``settling_low_supply``, ``settling_tail_low_supply``, ``hold_margin_low_supply`` and
   ``amplify_margin_low_supply`` run the settle bench at ss and 1.14 V at 0, 27, 60 and 90 C and
   the loop bench at -10 and 0 C. On the circuit of commit 353e5b8 (``signoff sim
   signoff/jalcmx.toml settle loop --corner slow --at temp=...``) the error 40 ns into amplify
   read 3.520% at -10 C, 1.268% at 0 C, 0.912% at 27 C, 0.500% at 60 C and 0.212% at 90 C
   against 0.1%, and the hold-phase margin 47.5 degrees at -10 C against 60. At 0 C the loop
   bench refused the run, because GPP still moved 2.6 mV a cycle behind the level shift's
   refresh switches. The gain bench at slow read 0.0221% at gain 8 at 40 ns, but its worst
   error from 40 ns on was 0.0397%, and the static error behind it 0.476%: the 40 ns reading
   fell on a zero crossing of the slow tail.

Boosted gate rail
   The switches now take their gates from VPP, a rail regulated to about 1.5 V at every corner
   (jalcmx architecture, "Every corner of the range"). ``jalcmx_pump`` makes it: a cross-coupled doubler
   whose two 0.8 pF flying capacitors are each precharged from VDD while the other is up; a
   divider to 0.4 VPP; a preamplifier and two clocked comparators, one deciding at each clock
   edge against VCM, each of whose decisions toggles a flip-flop, so that the bottom plates swap
   exactly at the edges where VPP was found low; a switch that holds VPP at VDD in power-down;
   and four 4.5 pF capacitors of reservoir. The pump
   bench runs the block alone at each corner with the stage's gate load and load steps, and
   prints the rail's lowest and highest level, its start from power-down, the comparators'
   decisions, and the largest voltage across any of its devices and forward bias of any
   junction (rows ``pump_low`` to ``pump_junction``). ``jalcmx_gdrv`` shifts MGB, MGC and the
   boosted phases P1H and P2H to VPP through cross-coupled shifters whose pull-downs sit behind
   NMOS cascodes with their gates at VDD, with 10 fF on each latch node. MGB and MGC are low
   in power-down. The level shift's eight refresh switches a side are all NMOS of 0.5 um on
   P1H and P2H; the four that were PMOS of 1 um on the output PMOS gate's side are replaced.
   The switch bench reads the
   Miller switch of branch B at 95 to 209 Ohm over the four corners and the level shift's NMOS
   at the first-stage output at 2.4 to 6.7 kOhm, against 228 Ohm to 91.8 kOhm and 6.6 kOhm to
   9.05 MOhm before (switch tables of the README and of the CI run of commit 952037a). The
   architecture asks each Miller switch to stay within 50 Ohm of the resistance its branch is
   tuned for: around the 163 Ohm at slow, where the resistors were tuned, the 10 um switch lies
   68 Ohm below at fast and 46 Ohm above at slow_cold, and every settling row holds there.

Nulling resistors tuned with the boosted switches
   With switches of a few hundred Ohm in place of kilo-ohms the old branch resistors gave a
   smaller Rz at every code (design review, row D1). The branches were tuned again on the
   extraction at slow, with the level shift's switches on the boosted phases: 2.0 kOhm for
   branch A (7.5 um), 3.3 kOhm for branch B (12.5 um) and 1.7 kOhm for branch C (6.25 um), with
   the 230 Ohm common resistor unchanged. ``make miller-sweep MILLER_CORNER=slow`` on commit
   d37b6b4, the same circuit with the gain deck's earlier starting states, reads, at gains 1, 4
   and 8:

   .. list-table::
      :header-rows: 1

      * - Variant
        - Error 40 ns into amplify at gains 1, 4, 8 (%)
        - Settling time to 0.1% at gains 1, 4, 8 (ns)
        - Gain error at gains 1, 4, 8 (%)
      * - As built
        - 0.0222, 0.0425, 0.00616
        - 34.3, 36.8, 35.1
        - 0.113, 0.226, 0.449
      * - Common resistor halved
        - 0.0876, 0.0164, 0.0162
        - 39.3, 34.5, 33.8
        - 0.112, 0.224, 0.450
      * - Common resistor doubled
        - 0.140, 0.104, 0.0520
        - 41.3, 40.2, 37.8
        - 0.124, 0.231, 0.457
      * - Branch resistors at 0.6 times
        - 0.209, 0.0759, 0.150
        - 42.2, 39.0, 42.0
        - 0.120, 0.222, 0.445
      * - Branch resistors at 0.8 times
        - 0.137, 0.0338, 0.0817
        - 41.3, 29.0, 38.5
        - 0.113, 0.221, 0.446
      * - Branch resistors at 1.2 times
        - 0.127, 0.150, 0.109
        - 41.0, 42.0, 40.4
        - 0.123, 0.236, 0.459
      * - Branch resistors at 1.5 times
        - 0.404, 0.361, 0.292
        - 47.3, 47.4, 45.7
        - 0.151, 0.263, 0.484
      * - Miller switches twice as wide
        - 0.0644, 0.0175, 0.0300
        - 32.4, 34.7, 33.1
        - 0.112, 0.223, 0.448

   As built gives the smallest error at its worst gain (0.0425% at gain 4). Halving the common
   resistor or doubling the switches' width also meets 0.1%, with less margin at the worst gain
   (0.0876 and 0.0644%); every change of the branch resistors misses at one gain or more. The
   resistors stay as drawn. The sweep was not run at slow_cold on this circuit; there the gain
   bench as built reads the figures of the README's gain-bank table.

Bank plates beside the output trunk
   The first drawing with the new resistor lengths kept the old order of the channel columns,
   which ran the hold-bank plates HBP and HBN beside the output trunks, 18 fF each. At gain 8,
   where the feedback factor is 0.11, that coupling raised the static gain error at slow to
   0.51% against 0.5%. The layout script's column list now puts the summing node, its hold
   plate and the Miller segments' nets between the output trunk and the bank plates, and the
   gain error at gain 8 reads 0.449% at slow (gain bench in the CI run named in the README).

Held decks' operating point with the pump
   The held decks hold the clock, so the pump stops with one comparator evaluating and the
   doubler's switches off. The top plates of the flying capacitors are then reached only by
   off transistors, and at ss from -40 to 0 C the operating point failed after gmin and source
   stepping, or passed one tie round and failed the next. The comparator under evaluation sees
   its inputs a few millivolts apart, and gmin stepping found its metastable solution with both
   outputs at 0.56 V. The decks now tie the two top plates through 1 MOhm (1 GOhm failed again in
   a later round at slow_cold) and the comparators' outputs through 1 kOhm at the levels that the
   transient reached, open in the transient, and start the comparators' outputs from a decided
   state. At slow (125 C) the held pump then drove the rail 67 mV above its level through its
   1 kOhm tie, and the loop bench's own check refused the operating point, so the rail's tie is
   1 Ohm. The switch bench takes the same ties. The flying capacitors' top plates are also part
   of each held starting state, because without them the transient's own operating point failed
   at slow_cold.

Starting states of the held decks between the temperatures
   With the mid state read at 27 C, the loop bench at ss, 1.14 V and 0 C was refused by its own
   check: GPP started at 0.574 V and relaxed towards 0.508 V, still moving 2.15 mV a cycle after
   8 cycles. GPP sits 50 to 70 mV lower at 0 C than at 27 C and -40 C. The held decks' mid set is
   now read at 0 C (``scripts/read_state.py`` on a loop run at slow with ``--at temp=0``, after
   30 clocked cycles), and their control section takes the cold set below -20 C only, so -10 C
   starts from the 0 C set. The settle deck keeps its mid set from 27 C, because its rows read
   settling, not drift. The other corners' held sets were read again on the final circuit.

Start-up from the high rail at slow and cold
   With the boosted rail the start-up bench from VDD at slow_cold stopped 16 ns after EN rose
   (timestep too small, at node CLK). Without the 0.1 pC charge tolerance, or with a 0.5 ns step
   limit, the run passed that point (runs of the bench's deck to 700 ns); the deck keeps the
   2 ns limit and drops the charge tolerance, and both start-up runs at slow_cold then met their
   rows (-0.110 and -0.015 mV, ``signoff sim`` at slow_cold).

Stress on the boosted nets
   The stress bench runs the stage at ss and ff, 1.26 V, -40 and 125 C through power-down, a
   start, twice full-scale inputs at gain 1, a change to gain 8, power-down and a restart, and
   prints the largest gate-source, gate-drain and drain-source voltage and junction forward
   bias of every device on VPP, MGB, MGC, P1H or P2H and of the pump. It misses both of its
   rows (``boosted_stress``, ``boosted_junction``; figures in the README's stress table). Three
   causes, in decreasing size (the bench's log at ss, 1.26 V and 125 C):

   - In the overload at gain 8 the first-stage plates of the open Miller segments (YBP, YCP)
     float and follow the output's swing through their capacitors, below ground and up to
     about 2 V, so the open switch of branch C sees 2.02 V from its drain to its grounded gate
     (1.94 to 2.06 V over the four conditions), and its junction is forward-biased by up to
     0.44 V (ss, -40 C). The plates floated in the same way before the boosted rail
     (design review, row B9): the switch's gate was already at VSS when open.
   - At a start from power-down the output PMOS gates overshoot: GPN reaches 1.78 V about
     100 ns after EN rises again (ss, 1.26 V, 125 C), because the level shift's plates charge
     to VDD in power-down, and the refresh NMOS at the output PMOS gate sees that across its
     open gate.
   - The gate driver's output inverters and latches see up to 1.61 V: VPP reaches about
     1.56 V in the stage at 1.26 V, and the boosted phases undershoot ground at a toggle. The
     first cut of the shifters, without cascodes and latch capacitors, read 1.835 V.

   The pump's own devices meet their 1.55 V and 0.3 V rows on the pump bench. Clamping the open
   segments' plates and holding the level shift's plates at mid-rail in power-down are the
   fixes; neither is built, and both rows stand in ``signoff/pending``.

Model decks with the pump
   The model bench's decks start the clocked stage from a few initial values. With the pump and
   the gate driver in the stage, the step deck's operating point at slow_cold failed on a
   singular matrix at an open Miller segment's plate and on the pump, and at fast the
   common-mode deck's transient stopped where RUN falls (timestep too small at the clock
   generator's RUN gate, with KLU; without KLU, or with a 0.2 ns step limit, the run passed,
   runs of the deck alone to 1.6 us). The model's body now gives VPP, the flying capacitors' top
   plates and the Miller segments' plates initial values and starts the pump's and the gate
   driver's latches from the sample phase's state, and the common-mode deck runs without KLU.

CI time with the pump
   The CI run of commit 7efe789 took 31,896 CPU-seconds and 5081 s on 8 cores, with other
   simulations on the machine for its first 35 minutes, and the CI run of commit f56b26e, alone
   on the machine, 21,160 CPU-seconds and 3317 s, against 7,473 to 11,317 CPU-seconds before the
   boosted rail and CI's budget of 9,000. Every stage deck now holds the pump's 171 transistors,
   whose comparators decide at every clock edge, and the gate driver's shifters; the start-up
   bench runs with the default charge tolerance and the model's common-mode deck without KLU. In
   the run of f56b26e the run folders' times (from each folder's first file to its last, one core
   a run, the model bench's two decks side by side) add up to 19,585 s: start-up 3,821 (eight
   runs), function with its 20 samples 3,738, model 2,843, bank 2,360, loop 1,693, noise 1,196,
   settle 1,052, stress 671, gain 629, pump 565, sine 386 and settle20 305, the rest under 250;
   the four faults took 546 s of wall time. The cost stays open as ``ci_time``; the attempts on
   it since the pump are in "Charge tolerance of the held decks". The CI run of commit 255e7a7,
   with the sine row at every corner from 8 cycles, took 21,162 CPU-seconds and 3314 s. The CI
   run of commit 89c1305, which added the noise bench at ff, 1.26 V and 125 C and eight tie
   corrections in the held decks, took 5247 s of wall time for
   the stage's rows alone and was stopped during its planted faults (see "Noise at ff, 1.26 V and
   125 C"). The CI run of commit 97f77d2, whose decks but the held ones are those of 255e7a7,
   took 48,168 CPU-seconds and 7464 s on a clean clone, past CI's 120 minutes; its model bench
   ran its stage deck for 1608 to 1714 s a corner and went past its 30-minute time-out at slow
   and slow_cold, so ``sfdr`` and ``model_agreement_corners`` had no value there. The growth is
   the machine's: on 2026-12-29 the settle deck of commit 7c61d76, whose decks and netlists are
   255e7a7's, took 297 s at tt alone on this machine (``signoff sim signoff/jalcmx.toml settle
   --corner tt -j 1``), against 131 s a run, eight at a time, in the CI run of f56b26e.

Time-out of the model bench
   After the run of 97f77d2 the model bench was given ``minutes = 15``, read as a third of its
   time-out, but the key sets the time-out itself, so the bench was stopped after 15 minutes at
   every corner. The CI runs of 54486c0 and 8cb96a3 failed: ``sfdr_typical`` had no value at tt,
   so the planted fault aimed at it could catch nothing. The bench now has ``minutes = 60``.

Planted sampler fault on the function bench
   The sampler's planted fault (the group-4 feedback switch's NMOS gate tied to VSS) was aimed at
   the model's SFDR at typical, which reruns the model bench, the longest run of CI. On
   2026-12-29, on a copy of commit 7c61d76 with the fault's patch applied, the sine bench at tt
   stopped at 2.36 us (timestep too small at node clk), and the function bench at tt
   (``signoff sim signoff/jalcmx.toml function --corner tt``, 306 s alone) read an error of
   6.47% against 0.5%, and a held-output change of 0.73% against 0.5%. The fault is now aimed at
   ``function_typical``, as the replica fault is, and the project's row ``sfdr_typical``, which
   repeated the locked ``sfdr`` row at tt for the fault alone, is gone.

Model SFDR without the sampling network's tracking
   The model's SFDR at slow_cold read 87.41 dB in the CI run of commit 7efe789, while a sine on
   the transistors read 58.44 dB there (``make sine`` on commit f56b26e, whose circuit is that of
   7efe789: the stage with the drawn core's extraction, 32 samples 40 ns into amplify of a 1.5625
   MHz sine at 1.0 Vpp, 5/32 of the clock). The spur was the third harmonic (-57.3 dB at the end
   of amplify), with the fifth at -65.3 dB, while the model's static transfer at slow_cold is all
   but linear (its cubic read -4e-6 /V2 in that CI run). The sampling network's transmission
   gates keep their gates at VDD, and at slow_cold they read up to 3.05 kOhm near mid-rail, so
   the charge that the input leaves on the capacitors falls short of a moving input by its slope
   times a delay that depends on the level, and a sine is distorted in proportion to its
   frequency. The model bench had fitted the transfer to held inputs and the settling to steps
   from a held input, so the model never saw a moving input. Its settling agreement held at every
   corner (0.0095% at slow_cold), and the project's new row ``model_agreement_corners`` holds
   that figure to 0.05% at slow, slow_cold and fast; it would have caught the residue that the
   Miller switches left before the boosted rail (0.690% at slow_cold in the CI run of commit
   952037a), but not this fault.

   The stage record of the model bench now ramps the input through nine levels at the rising
   clock, each side 0 to 125 mV from VCM in steps of 31.25 mV, at +4 and -4 V/us of differential
   input, and reads what each ramp's output falls short of the fitted transfer's. At slow_cold
   the delay is 1.040 ns at VCM, 0.899, 0.711 and 0.602 ns at 31.25, 62.5 and 93.75 mV and 0.544
   ns at 125 mV, and the ramps at each distance agree within 17 ps. The model samples each side
   short by its slope times that delay, linear between the five values. A first cut fitted an
   even quartic in the distance from VCM to five levels, and the model read 51.98 dB at its own
   tone at slow_cold, against 54.85 dB with the table, because the delay is sharply peaked at VCM
   and a quartic through three distances misdraws it between them. The model bench also runs the
   model at the sine bench's tone: it reads 91.73, 78.26, 57.44 and 107.98 dB at tt, slow,
   slow_cold and fast against the transistors' 92.23, 78.79, 57.29 and 103.75 dB at the end of
   amplify (91.55, 80.05, 58.44 and 103.87 dB at 40 ns). At its own 2.06 MHz tone the model reads
   89.41, 74.46, 54.85 and 107.06 dB, so the locked SFDR row now misses at slow_cold (model bench
   and make sine on commit f56b26e, the model's figures also those of the CI run of that commit).
   The circuit is not repaired: the fix is the sampler's gate drive, the cause of
   ``sampler_gate_resistance`` too.

   The sine bench first ran 21 cycles before its record, as the function bench does, and at
   slow_cold alone in CI. It now runs at all four corners and starts its record after 8 cycles,
   as the starting state is the running stage's and no mismatch sample moves it. ``make sine``
   read 91.55, 80.05, 58.44 and 103.87 dB at tt, slow, slow_cold and fast 40 ns into amplify with
   the deck of commit f56b26e, and 91.54, 80.19, 58.43 and 102.59 dB with the shorter deck
   (92.16, 78.67, 57.28 and 102.52 dB at the end of amplify), in 853 CPU-seconds for the four
   corners, so no figure moved by more than 0.2 dB but at fast, where 1.3 dB went above 100 dB.

Noise at ff, 1.26 V and 125 C
   The specification's supply and temperature ranges meet at fast transistors, 1.26 V and 125 C,
   which none of the four corners pairs: fast runs ff at -40 C. The project's row
   ``noise_fast_hot`` runs the noise bench there with the fast corner's bcs passives. Its kT/C
   had taken a nominal 1 pF a side at every corner, while the bcs capacitors are about 10%
   smaller, so the noise and bank decks now read one sampling unit at the corner from its current
   at 1 MHz and take eight units a side at gain 2. In the CI run of commit 03dff24 the units
   read 0.9008 pF a side at fast, 1.000 pF at tt and 1.099 pF at slow, and fast reads 157.5
   uVrms (132.9 uV of amplifier noise at the input and 84.5 uV of kT/C). ``signoff sim`` of the
   noise bench at ff, 1.26 V and 125 C on that commit reads 208.5 uVrms against 200: 176.9 uV of
   amplifier noise and 110.4 uV of kT/C of 0.9014 pF a side, so the temperature and the wider
   band add about 44 uV of amplifier noise.

   The bench first gave no figure there. From the other corners' levels the held operating point
   found the rail solution, with both outputs near 40 mV: the power-down pull-ups on the output
   PMOS gates (0.5 um at L 0.13) leak a few nanoamperes at 125 C into the level-shift node, which
   the bench ties through 1 GOhm to the value the transient reached. The held decks now start
   their operating point from this corner's levels and their transient from a state read at this
   corner (``scripts/read_state.py``, 30 cycles of the noise deck), take a first operating point
   with 1 MOhm ties and move each tie source by its tie's current times 1 GOhm before the ties go
   to 1 GOhm. The operating point then stood 10.9 mV from the transient at XP after three tie
   corrections, because the summing nodes' gate leakage conducts about as much as their ties
   and each correction moves the node by about half the error; the decks take eight. Pull-ups at
   L 1 um, which leak about a tenth as much, were tried first and read 206.75 uVrms here
   (signoff sim on commit 89c1305), but in the CI run of that commit five transients of other
   benches stopped with "timestep too small" (function at tt sample 10, start-up at slow_cold,
   gain at slow_cold, sine at fast and stress at ss, 1.26 V, -40 C), which the CI run of commit
   255e7a7 had run, so the pull-ups stay at L 0.13 um.

   Three attempts at the circuit were run on 2026-12-27 with the noise bench's deck at this
   corner, on the stage with the pull-ups at L 1 um. The control pair MC1 to MC3, with the
   replica's M3M, at L 0.6 and 1 um and their widths kept read 203.4 and 202.3 uVrms, with the
   change made in the deck's extracted netlist (206.1 uVrms without it). The same pair at L 1 um
   with Miller segment C at 1.08 pF against 0.90 pF (its nulling resistor scaled to keep the
   branch's time constant), drawn and extracted, read 198.3 uVrms, but gain 1 then took 40.28 ns
   to settle to 0.1% at slow and read 0.109% at 40 ns (gain bench), so ``bank_settling``
   missed. The fold sinks and their replica diodes at L 6 um read 202.7 uVrms in the extracted
   netlist, but the fold node rose to 0.406 V, 74 mV under the first-stage output, which takes
   the fold cascode out of saturation. A transfer switch of twice the width read 209.7 uVrms, as
   its gate leakage's noise grows with its width. None was kept, and the row stays in
   ``signoff/pending`` with the figure of the CI run. The fold sinks and loads have no drain
   voltage to spare for a lower gm, and the Miller and sampling capacitances are held by settling
   at slow. A breakdown of the noise by device at this corner, run outside the project's
   scripts, is in the message of commit 89c1305.

Held transient stopped by the sampling-unit probe
   The CI run of commit 1501ae7 failed: the bank bench at tt stopped with "timestep too small"
   at 313 ns of its clocked sample-and-hold run (``hold_g1``), with trouble at the clock
   generator's ``clk_run_b``, and one more corner, which the printed note does not name, gave
   no bank figures either. ``signoff sim`` of the bank bench at tt on that commit stopped at
   the same time, and that run alone, cut from its deck, stopped there too; without the two
   lines of the unit probe (a cap_cmim unit and its AC source, which the noise and bank decks
   had gained for kT/C) it ran through. The probe's node changed the order of the matrix, and
   the transient, which runs through the same edges as before, was on the edge of ngspice's
   step control: with a step limit of 1 ns, a print step of 0.1 ns, gmin of 1e-13, rshunt of
   1e15 or trtol of 1 the same run went past 313 ns (those runs were stopped before their end).
   The unit now joins the circuit only for a 1 ns run at the end of each deck, from
   the first held state, and its capacitance is read from the model's set-up value
   (``@c.xcunit.c1[capacitance]``) in place of its current at 1 MHz, so the held runs see the
   circuit of commit 255e7a7 again. ``signoff sim`` of the bank bench at tt, slow, slow_cold and
   fast and of the noise bench at the four corners and at ff, 1.26 V and 125 C then gave every
   figure; the noise figures and the units (0.901392 pF a side at ff, 1.26 V, 125 C) are those
   of commit 03dff24.

Charge tolerance of the held decks
   The CI run of commit 97f77d2 went past CI's 120 minutes, and its landing run failed with no
   value for ``sfdr_typical``. Two ways to a shorter run were tried on 2026-12-28, each on the
   decks that ``signoff run`` wrote in the CI run of 97f77d2 (same netlists), run by hand with
   ngspice, one thread a run, up to ten runs on the machine's 8 cores.

   A relative tolerance of 1e-3 in place of 1e-4 took 400 ns of the function deck at tt through
   4685 Newton iterations against 9668 (37 against 66 s, alone on the machine), but the start-up
   run from 0 V at tt then stopped at 1.91 us (timestep too small). Not kept.

   The held decks (loop, noise and bank) had kept ngspice's default charge tolerance of 0.01 pC,
   while the function, settle, gain and stress decks use 0.1 pC (see "Charge tolerance"). At
   0.1 pC the loop bench at tt took 566 against 819 CPU-seconds side by side, and read the
   amplify and hold margins within 0.04 degree:

   .. list-table::
      :header-rows: 1

      * - Loop bench, corner
        - DM amplify, CM amplify, DM hold, CM hold (deg), 0.01 pC
        - the same, 0.1 pC
      * - tt
        - 78.948, 85.371, 91.237, 85.590
        - 78.925, 85.360, 91.202, 85.574
      * - slow_cold
        - 84.001, 88.033, 97.467, 86.502
        - 84.000, 88.031, 97.474, 86.506
      * - fast
        - 78.594, 85.988, 92.036, 85.812
        - 78.596, 85.989, 92.039, 85.813

   The 0.01 pC figures at slow_cold and fast are those of the CI run of 97f77d2. The held
   operating point's largest difference from the transient's last point rose from 0.014 to
   0.088 mV at tt (the bench refuses over 2 mV). The bank bench at tt at 0.1 pC read 304.55,
   156.39 and 147.29 uVrms at gains 1, 4 and 8 against 304.57, 156.39 and 147.30, and margins
   within 0.04 degree of the CI run's. The held decks now use 0.1 pC. Not run at 0.1 pC: the
   noise bench, the bank bench at slow, slow_cold and fast, and the loop bench at slow and at
   its two temperatures; the figures in the README and the datasheet are still those of the CI
   run of 97f77d2, at 0.01 pC.

   The model bench's two decks at 0.1 pC took 946 s at tt against 1417 s side by side, but the
   fitted sampling delay at VCM moved from 0.3017 to 0.3103 ns, with a track-fit residual of
   2.67 ps against 1.43 ps. That delay sets the model's SFDR at slow_cold (signoff/pending,
   ``sfdr``), so the model decks keep 0.01 pC.

Relative tolerance of 3e-4
   On 2026-12-29 this machine ran the settle deck of commit 7c61d76 at tt in 297 s alone, against
   131 s a run in the CI run of f56b26e, and a CI run of commit 2a96001 was stopped after 85
   minutes with the bank, pump, stress and low-supply runs of its stage rows not yet begun, on
   course for over 120 minutes with its planted faults. The stage's decks
   ran at a relative tolerance of 1e-4. On an 800 ns cut of the settle deck at tt, run side by
   side with CI (ngspice's rusage), 3e-4 took 15,426 Newton iterations and 3,777 accepted time
   points against 20,282 and 4,769 (147 against 201 s of CPU), and its differential output 40 and
   49 ns into each amplify phase was within 0.47 uV of the output at 1e-4; trtol = 20 and gear of
   order 2 left every count unchanged. Commit f1e66e3 ran the function, settle, settle20, gain,
   sine, supply, stress, loop, noise, bank and model decks at 3e-4, and kept 1e-4 for the
   start-up deck, which had stopped at 1e-3 (timestep too small). ``signoff sim`` on commit
   2a96001 with the decks at 3e-4, against the CI run of the same commit at 1e-4:

   .. list-table::
      :header-rows: 1

      * - Bench, corner
        - Figures at 1e-4
        - The same at 3e-4
      * - function, tt
        - error 0.0925%, common mode 2.355 mV, held change 0.152%
        - 0.0924%, 2.344 mV, 0.154%
      * - sine, slow_cold
        - SFDR 58.43 dB, at the end of amplify 57.28 dB
        - 58.72 dB, 57.47 dB
      * - noise, ff, 1.26 V, 125 C
        - 208.56 uVrms
        - 208.57 uVrms
      * - loop, tt
        - DM and CM margins, amplify and hold, 78.925, 85.360, 91.202, 85.574 deg
        - 78.925, 85.360, 91.200, 85.574 deg
      * - bank, tt
        - noise 304.55, 156.39, 147.29 uVrms at gains 1, 4, 8 (2026-12-28, 0.1 pC)
        - 304.55, 156.39, 147.29 uVrms; DM amplify margin 78.94 deg at gain 1
      * - model, tt
        - SFDR 89.41 dB, at the sine bench's tone 91.73 dB, agreement 0.0205%, delay at VCM
          0.3017 ns, track-fit residual 1.43 ps
        - 89.12 dB, 91.43 dB, 0.0191%, 0.3023 ns, 1.11 ps

   The CI run of f1e66e3 on a clean clone ended in 5398 s (90 minutes, 40,593 CPU-seconds), its
   four planted faults caught, but at slow, where the figures above were not compared, its
   figures moved: the gain bench's error at gain 8 read 0.523% against 0.5
   (``bank_gain_error`` failed), where the CI run of 255e7a7 read 0.449%, at gains 4 and 1
   0.264 and 0.124% against 0.226 and 0.113%; the function bench's error 0.136 against 0.120%;
   and the sine's SFDR 77.47 against 80.19 dB. At tt, slow_cold and fast the same gain figures
   stayed within 0.002%. The model's agreement at slow read 0.0328% against 0.0215%, and the
   settle deck at slow_cold stopped at 0.50 us (timestep too small). At 125 C the tolerance
   changes the stage's static error. The held decks stopped too: the bank bench at fast at
   0.26 us (timestep too small at the clock generator's node clk_run_b), so the bank's rows had
   no value there, while the loop bench at slow_cold read its margins up to 0.11 degree from the
   README's. Every deck is back at 1e-4; this sixth attempt on ``ci_time`` is not kept.

SFDR at ss and 1.14 V between the signed-off temperatures
   The sine bench on the transistors (commit 7c61d76's decks, at a relative tolerance of 1e-4),
   run at ss, 1.14 V and wcs passives with ``signoff sim signoff/jalcmx.toml sine --corner slow
   --at temp=0,27,60`` on 2026-12-29, read 69.10 dB at 27 C (66.13 dB at the end of amplify) and
   74.70 dB at 60 C (70.32 dB), against 66 dB and 58.43 dB at slow_cold. At 0 C the transient
   stopped at 3.37 us of 4.0 (timestep too small), so the bench gave no figure there. These runs
   shared the machine with a CI run at the lowest priority; they went past signoff's 30 minutes
   and were finished by hand with ngspice on the decks that it wrote, then read with
   ``jalcmx.post_sine``. The rows ``sfdr_low_supply`` (0 and 27 C) and
   ``sfdr_typical_low_cold`` (tt, 1.14 V, -40 C) now run these crossings.

Sampling network's input gates on the boosted rail
   At ss, 1.14 V and -40 C the input transmission gates, with their gates at VDD and VSS, read
   3.05 kOhm near 0.6 V, and the delay of the sampled input fell from 1.04 ns at VCM to 0.54 ns
   125 mV away, which set the SFDR at 58.43 dB on the transistors (see the two notes above).
   The input NMOS of every group now takes its gate from VPP through two new shifters in
   ``jalcmx_gdrv``: S1H (P1 and the group select, groups 1 to 3) and S4H (P1, group 4). The
   PMOS keep S1B and P1B. With full-width NMOS the sampler bench read 297 Ohm for group 1 at
   slow_cold and the sine bench 71.77 dB there, but the review of the change showed that the
   pump could not hold VPP in its band: the new gates take their charge at the start of every
   sample phase, just after the comparators have decided, so the droop lasts through the
   sample. The pump bench with a 250 fF line for these gates read 1.425 V at slow_cold against
   1.45, and 1.429 to 1.545 V with flying capacitors of 1.6 pF. The NMOS are therefore half the
   PMOS's width (7.5, 7.5, 11.25 and 22.5 um), which halves the load to 104 fF at slow_cold
   (sampler bench) and still gives 111 to 384 Ohm for group 1 from 0.35 to 0.85 V there (the
   sampler bench's deck at slow_cold, copied to print each gate), and
   the reservoir grows from 4 x 4.5 to 4 x 6.5 pF. The pump bench gained the line (150 fF
   behind a driver of 6 and 13.8 um) and read 1.457 to 1.513 V over the four corners, start
   within 1730 ns. The sine bench then read 72.05 dB at slow_cold and 74.03 dB at ss, 1.14 V
   and 0 C (runs of ``signoff sim``, the second finished by hand at a lower XSPICE truncation
   tolerance, see the next note). The flip and short gates keep their gates at VDD and still
   read 3.05 kOhm at slow_cold, so ``sampler_gate_resistance`` stays open; they sit in the
   amplify phase's feedback path, where settling is met.

Pump's precharge edge in the stage decks
   With the sampling network's gates on VPP the pump strokes nearly every cycle, and its
   precharge enable (the timer's inverter and the OAI behind it, some 15 to 18 ns after a clock
   edge) stopped the function deck at tt (1.26 us) and the sine deck at ss, 1.14 V and 0 C
   (0.42 us) with timestep too small, where Newton no longer converged at any step. The same
   stop had ended the sine deck at 0 C on the earlier netlist, when the pump stroked rarely. The
   decks were rerun by hand on the netlists that ``signoff sim`` wrote, with its XSPICE
   truncation tolerance of 7. A charge tolerance of 3e-14 instead of 1e-13 cleared the function
   deck but took 38% longer, and neither ``itl4=100``, gear of order 2, a relative
   pivot tolerance of 1e-2 nor 50 fF on CLK helped. A gmin of 1e-11 S cleared the function deck
   at tt at no cost (243 s against 250 s, with its gain error, common mode and held change
   within 0.0003%, 0.011 mV and 0.0001% of the 3e-14 run's), but the sine deck then stopped at
   3.72 us at slow_cold and at 3.32 us at 0 C, and an abstol of 1e-10 A with it or alone
   stopped one of them too. At a gmin of 1e-10 S both sine decks ran to the end in about 400 s
   alone and read 72.25 and 74.16 dB, against 72.05 dB at the default gmin and 74.03 dB at a
   truncation tolerance of 4. Each stop fell on a different stroke as the options changed, so
   these runs show no more than that the stop became rare. The CI run of commit 7dd5fe4, with
   that gmin, then had six of the function deck's 20 mismatch samples at tt and the sine deck
   at ss, 1.14 V and 27 C stop the same way, and was stopped after 40 minutes. Each stop named
   CLK, the first node in the matrix, as the node that did not converge, which points at the
   linear solution near the stroke rather than at CLK: a node near 0 V must settle to the
   default vntol of 1 uV, where every node away from 0 V already has reltol times its level,
   some 60 uV at the outputs. At a vntol of 10 uV the two samples that had stopped first
   (samples 2 and 17) ran to their end in about 185 s each, and the sine deck at 27 C read
   75.57 dB, each rerun by hand on the decks of that CI run. The transient stage decks with
   the pump running (function, settle, settle20, gain, supply, stress and sine) now run at a
   gmin of 1e-10 S and a vntol of 1e-5 V. The gmin leaks 25 pA from a 0.25 V hold node, some
   5 uV over a 50 ns phase on 0.25 pF. The model decks and the start-up deck, at the default
   charge tolerance, and the held decks, whose clock stands still, keep the defaults, because
   the model decks' operating point at slow_cold did not converge at a gmin of 1e-11; the eight
   start-up runs of the stopped CI run ended normally.

   The CI run of commit 2aa759a, at that vntol, still had four of the 20 mismatch samples stop
   (samples 3, 4, 14 and 20, at 0.52 to 2.21 us, each 14 to 15 ns after a clock edge). A saved
   run of sample 3 showed the accepted step before the stop taking the OAI output of the
   precharge enable from 0.06 to 0.57 V in 0.49 ns: at 0.1 pC the charge tolerance lets a node
   of a few femtofarads jump in one step, and Newton then fails from that state. The function
   deck, which runs the 20 samples, and the sine deck, written from it, therefore run at the
   default charge tolerance of 0.01 pC, which costs more time than the 0.03 pC that ran 38%
   longer at tt. Samples 3, 14 and 20, rerun by hand on that CI run's decks at these settings,
   ran to their end. The same CI run also had the sine deck at tt, 1.14 V and -40 C and the
   stress deck at ss, 1.26 V and -40 C stop the same way, so the settle, gain, supply and stress
   decks take the default charge tolerance too. On the final decks sample 4 ran to its end by
   hand in 389 s alone, and ``signoff sim`` ran the sine deck at tt, 1.14 V and -40 C
   (97.00 dB) and all four stress runs to their end. No CI run with these settings has ended,
   and what they add to CI's time is not measured.

   The CI run of commit 7edb83f, at these settings, ran all 20 mismatch samples and every sine
   and stress run to their end, in 5931 s and 42,189 CPU-seconds, but the gain deck at fast
   stopped at 1.761 us, on the rising edge of the precharge timer's second half (timer_b
   crossing 0.64 V, late_b falling through 1.0 V). Rerun by hand on that run's deck from its own
   netlist, it stopped at the same time, and ran past it at a truncation tolerance of 1, with
   the trapezoidal method, or with a step limit of 0.25 ns, each a run to 1.8 us. A second
   transient in the same deck, run where the first stopped short, ended, but ``signoff sim``
   read the first one's abort in the log and gave the bench no value, as it should. The gain
   deck's step limit is now 0.25 ns against 1 ns. ``signoff sim signoff/jalcmx.toml gain
   --corner fast`` then ran to its end in about 10 minutes alone, against 6 minutes to the stop
   before, and met the bank rows there (settling 0.00065%, gain error 0.307%, code change
   0.0044%).

Model step fit weighed in volts at slow
   With the sampling network's input gates on VPP the model's error 40 ns into its predicted
   1.0 V step at slow read -0.113% against the transistors' 0.003% (CI runs of commits 2aa759a
   and 7edb83f). The step fit weighed each point in volts, so the first 10 ns of the 0.25 and
   0.5 V steps, which hardly slew, set it: a complex pair of 4.5 ns and 17 MHz and a slew rate
   of 33.7 V/us, where the transistors' 1.0 V step moves 0.40 V between 4 and 12 ns, some
   50 V/us. The fit now divides each point's residual by its distance from the step's end plus
   1 mV (0.1% of full scale), so the tail that the rows read counts as much as the start. On the
   transistor records of the CI run of commit 7edb83f (``python3 -m jalcmx.model_bench
   --reuse`` in a copy of each corner's folder) the agreement reads 0.0013, 0.0100, 0.0108 and
   0.0003% at tt, slow, slow_cold and fast against 0.0157, 0.116, 0.0246 and 0.0004% before,
   the slew rate 62.7, 52.6, 70.0 and 79.0 V/us, and the model's SFDR 99.09, 87.41, 87.43 and
   101.71 dB.
