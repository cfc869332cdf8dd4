Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. Each row gives the failing case, its severity, the fix and the test or run that covers
it. Rows R1 to R12 come from the first review of the plan and rows S1 to S3 from a second
review, which was also done by reading alone. Rows C1 to C4 come from the review of the
redesigned common-mode path, which worked its cases with single-device ngspice decks at the
worst corners. Rows F1 to F4 are faults that the first cut's own figures showed, and rows F5 to F11
faults that the extracted core, the model and the control logic's bench showed. Rows B1 to B5
come from the review, by reading and hand analysis against the extracted stage's figures, of
the work beyond the specification: the gain bank, the start-up sequencer, the 20 MHz mode and
the common mode with margin. B1 to B4 guard the gain bank. Rows B6 onwards come from the gain
bank as built: B6 is a fault that the sweep at slow and cold showed, F12 and F13 faults that the
extraction showed while the bank was designed, and B7 to B9 come from a review of the bank as
built by a reviewer who had only the specification and the changed plan and worked its cases
with single-device and half-circuit ngspice decks at the worst corners. That review also found
B6 and the gain-8 margin under B2. Rows B10 to B15 come from a review, before design work, of a
proposed fix for B6 that is not built: MGB and MGC would be driven to a rail VPP = VDD + VREF
when on, with VREF a diode bias near the first-stage output's level, made by a charge pump in
the switch driver (0.5 pF flying and 2 pF reservoir capacitor) and applied through
cross-coupled PMOS level shifters with cascoded NMOS pull-downs. The reviewer had only the
specification and that plan and worked its cases with pump, level-shifter and single-device
ngspice decks, with ideal 100 Ohm pump switches. The same decks read 34 to 45 Ohm for a 20 um
switch with its gate at VPP at every corner, 3 to 8% of the branch resistors. Rows D1 to D5
come from the review of the plan for every corner of the range, a fourth signed-off corner at
ss, 1.14 V and -40 C (slow_cold), by reading, hand analysis and single-device operating points
at ss, against the stage as built on its extraction. D1 and D3 to D5 are built, and D2 in part.
Row D6 is the fault that the project's own rows at ss and 1.14 V between the signed-off
temperatures showed, row D7 the fault that a sine on the transistors showed at slow_cold, and
row D8 the noise estimate at ff, 1.26 V and 125 C, where no locked corner runs. Row D10 comes
from the review of the change that puts the sampling network's input NMOS gates on VPP, by a
reviewer who had only the specification and that plan and worked its cases with shifter,
switch and rail decks at ss, 1.14 V and -40 C and at 1.26 V. It found no fault in the switches'
resistance, their timing against P1E and P2 or their voltages while VPP stays within 1.52 V,
and found that the bench line of the plan was about a quarter light.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VCTRL on a fold device gives positive common-mode feedback, because the class-AB stage
       inverts once more. A +10 mV output error raises VCTRL and drives the outputs further
       up, so they latch at a rail.
     - Serious
     - VCTRL drives a PMOS control pair whose VBCM-side drains feed the fold nodes.
     - ``startup`` from both rails, ``function`` cm_offset_mv, the sign check in ``loop``,
       and the planted fault ``control_pair_swapped``
   * - R2
     - With the shorted Cs plates carrying no common-mode charge, X moves by 0.875 times the
       input common-mode error. With VCMI at 0.30 V, X reaches 0.39 V at 0.5 V input common
       mode, 1.14 V and -40 C, and the tail needs 1.19 V.
     - Serious
     - VCMI is set to about 0.22 V, and X is budgeted from 0.13 to 0.31 V.
     - ``make crossings``: ``function`` at input common modes of 0.5 and 0.7 V at slow and at
       slow and cold, with the tail's source-drain voltage printed (table in the design notes)
   * - R3
     - X, T, H, VCTRL and the level-shift plates connect only through capacitors, so .op
       places them by leakage and .ac linearises about a bias the circuit never has.
     - Serious
     - The held decks tie each floating node through 1 GOhm across the capacitor that holds
       it, servo the tie sources onto the transient's values, and fail unless .op agrees
       with the transient within 2 mV.
     - ``loop`` and ``noise`` at every corner
   * - R4
     - With a whole fold sink as the control device, the common-mode crossover lies 2 to 3
       times above the differential one and its margin falls to 47 degrees.
     - Serious
     - The control pair's gm is kept at or below gm1.
     - ``loop`` cm_pm_amplify_deg and cm_pm_hold_deg
   * - R5
     - A 150 V/us slew target forces gm/ID = 4.6 in the input pair and puts the noise at
       about 250 uVrms at 125 C.
     - Serious
     - Slewing is budgeted for 7 ns, Cm is 1 pF and the input pair sits at gm/ID 14.
     - ``noise`` input_uvrms and ``settle`` error_pct at slow
   * - R6
     - The CPU budget left out the planted faults, the tools and the step size.
     - Serious
     - Function, common mode, supply current and offset share one deck, every deck starts
       from typed initial conditions, and the step limit stays at 0.1 ns or more.
     - The CI wall time in the README
   * - R7
     - A scaled VBCM replica misses the 20-sample common-mode row by mismatch alone.
     - Moderate
     - The control pair replaces the replica.
     - ``function`` cm_offset_mv with 20 samples
   * - R8
     - The capacitively coupled PMOS gate loses second-stage gain through Cgd and the bank
       parasitics.
     - Moderate
     - C_LS is 0.5 pF a side, four times C_LR.
     - ``function`` error_pct
   * - R9
     - Opening the IREF diode in power-down lets the bench source push the pin to the rail.
     - Moderate
     - The IREF diode stays connected in power-down.
     - ``startup`` iref_powerdown_v
   * - R10
     - RUN could rise one cycle after EN, before the bias has settled.
     - Moderate
     - Three synchroniser flip-flops on the falling clock edge, and a bias that settles
       within two cycles.
     - ``startup``, with EN raised 0.5 ns before a falling clock edge
   * - R11
     - The ADC capacitor, reset in P1, charge-shares with the held output, so the amplifier
       drives only part of the step.
     - Moderate
     - ``settle`` also runs with the ADC capacitor tracking, and reports the worse case.
     - ``settle``
   * - R12
     - The load was a typical figure, and a 1 MOhm IREF shunt took 0.6 uA.
     - Moderate
     - Sizing for 2.1 pF a side and a 10 MOhm shunt.
     - ``settle`` at slow
   * - S1
     - The function deck read the common mode after a few cycles. With 2.1 mV of injection
       a half cycle the true steady state is 12.5 mV, but the deck reads 6.5 mV.
     - Serious
     - ``function`` starts from each corner's steady state with EN high, runs 21 cycles
       before the common mode is judged, and fails when the common mode still moves by more
       than 0.2 mV a cycle.
     - ``function`` at every corner and sample
   * - S2
     - The held decks kept a typed class-AB bias, so gm2 and the phase margin read high.
     - Serious
     - ``loop`` and ``noise`` clock the stage for 25 cycles, fail unless VCTRL and both
       level-shift plates move by less than 0.2 mV a cycle, and then hold the phase.
     - ``loop`` and ``noise``
   * - S3
     - No run holds the extracted-transistor rows to the extracted netlist.
     - Serious
     - A configuration of kind analog for the drawn core, running every transistor bench on
       the stage with the extracted core.
     - ``signoff/jalcmx_core.toml`` (DRC, LVS and the core's phase margin on its extraction),
       and every bench of ``signoff/jalcmx.toml``, which simulates the extracted core through
       its layout key
   * - C1
     - The control tail of the changed plan, 176 um by 0.5 um, is a 44 times copy of the
       4 um VBP diode and carries 417 uA, not 220 uA. Each fold sink then carries 209 uA and
       leaves saturation at ss, 1.14 V and 125 C, and the supply takes the whole 1.2 mA target.
     - Serious
     - The control tail is 160 um by 1 um (220 uA) with a 40 um by 1 um quarter copy in the
       replica, both at one length.
     - ``function`` idd_ma and cm_offset_mv at every corner
   * - C2
     - The replica's cascode copy drained into VBN, which needs the sink's Vgs to exceed both
       saturation voltages. At ss and 125 C the sink Vgs is 0.384 V against 0.434 V, the
       replica node sits 49 mV below the fold node, and the common mode moves by +8 mV at slow
       and +7.5 mV at ff, 1.14 V and 125 C.
     - Serious
     - The replica's sink copy is a plain diode at VBN, and VBNC comes from a diode at the
       fold cascode's density stacked on one at the sink's density, so the fold node sits at
       VBN at every corner (3 mV apart at typical and at slow).
     - ``function`` cm_offset_mv at every corner and ``make crossings``
   * - C3
     - At ss, 1.14 V and 125 C the fold node sat at 0.24 to 0.29 V against a sink saturation
       voltage of 0.247 V, and VBNC did not track the fold cascode's Vgs.
     - Moderate
     - With the fold node at VBN, the sinks' drain voltage equals their gate voltage, so they
       stay saturated at every corner.
     - ``function`` and ``settle`` at slow, ``make crossings``
   * - C4
     - The mismatch budget counted every replica error once and put the control gm too low;
       recomputed, the common-mode sigma is 1.76 mV against 1.7 mV.
     - Moderate
     - Tails, loads and their copies at 1 um length and the sinks at 3 um.
     - ``function`` cm_offset_mv with 20 samples
   * - F1
     - Twenty mismatch samples of the first cut spread the output common mode from -26.3 to
       +11.5 mV (sigma 11.3 mV), because the fold-current errors met a control gm of about
       0.12 mS a fold node, and the load width was trimmed at typical.
     - Serious
     - Control gm raised to about 0.4 mS a fold node, VBN from a replica of one fold node,
       larger gates in every current path, and MC1's drain held at the fold-node level.
     - ``function`` cm_offset_mv at every corner and with 20 samples
   * - F2
     - Settling (0.088%) and noise (193 uVrms) at slow left no room for the extracted wiring.
     - Moderate
     - Tail 144 uA, loads at half the tail so both sides slew alike, Cm 1.8 pF.
     - ``settle``, ``noise`` and ``loop`` at every corner
   * - F3
     - The settling error at 40 ns crossed zero at typical, so one sample at 40 ns hid a
       0.03% error just before it and a tail after it.
     - Moderate
     - ``settle`` also prints the settling time to 0.1% and the worst error from 40 ns to the
       end of the stretched phase, which a row of the project's own holds to 0.1%.
     - ``settle`` worst_error_pct (row ``settling_tail``) and the tests of the measurement
   * - F4
     - The corners had not been run at the crossings of the ranges, nor at input common
       modes of 0.5 and 0.7 V (R2).
     - Moderate
     - ``make crossings`` runs the shortest benches there and writes a table.
     - ``make crossings``, table in the design notes
   * - F5
     - On the extraction the gain error read 2.3 to 2.95%, because alphabetical wiring
       channels ran OUTN beside TN (22.7 fF against 500 fF of Cf).
     - Serious
     - Channels and trunk columns follow one order, as mirror images about the axis, with
       each summing node between its own Cs and Cf bottom plates.
     - ``function`` error_pct at every corner on the extraction
   * - F6
     - P2B ran beside VBP, so each clock edge moved the bias lines by about 1.4 mV and the
       output common mode differed by 3.5 mV between the phases.
     - Moderate
     - The bias lines and VBCM run between VSS shield tracks.
     - ``function`` cm_offset_mv at every corner and with 20 samples
   * - F7
     - At slow the extracted stage overshoots by 1.7% after a full-scale step, and the error
       at 40 ns reads 0.84%. A 20 mV step overshoots by 2.2%, so the loop itself is short of
       damping, and the settle bench stepped after eight cycles, before the level shift and
       the common mode had settled, which hid 0.15% at slow on the schematic too.
     - Serious
     - Rz is lengthened from 3 to 4 um, which places the zero on the second pole that the
       output wiring lowers, and every bias current is 8% up. The settle bench steps after
       twenty cycles.
     - ``settle`` error_pct and worst_error_pct (rows ``settling`` and ``settling_tail``) at
       every corner on the extraction
   * - F8
     - RUN was cleared at once when EN fell, so an EN drop while CLK was high cut the amplify
       phase short in the clock generator.
     - Moderate
     - RUN is cleared only while CLK and EN are both low, and READY falls at once.
     - ``logic`` (RUN changes only while CLK is low) and the fault
       ``ctrl_sync_stage_dropped``
   * - F9
     - READY could rise before the output common mode had settled.
     - Moderate
     - READY rises 35 falling edges after EN, and a row of the project's own holds the
       common mode from the rise of READY on to 5 mV of its steady state.
     - ``startup`` ready_error_mv (row ``ready_common_mode``) at every corner and from both
       rails, and the common-mode check of ``logic`` around the model
   * - M1
     - A one-pole fit of the amplify step left 14 to 18 mV of error after slewing, because
       the extracted stage overshoots.
     - Moderate
     - The model settles through a complex pole pair, fitted to the extracted step at each
       corner, where one pole does not fit.
     - ``model`` agreement_pct (row ``model_agreement``) and the tests of the fit
   * - M2
     - No planted fault showed that the model's rows see a circuit slip, and none that the
       logic bench sees a slip in the control logic.
     - Moderate
     - The fault ``sampler_feedback_nmos_tied`` leaves the P-side feedback switch a PMOS
       alone, and ``ctrl_sync_stage_dropped`` takes RUN from the first synchroniser stage.
     - ``signoff run`` faults: ``sfdr`` at every corner (37.7, 59.1 and 35.6 dB in trial
       runs of the model bench at tt, slow and fast) and ``logic_bench``
   * - F10
     - On the extraction the held output moves by 14% during the sample phase, because the
       hold node HP runs beside the input plates BFP and BSP.
     - Moderate
     - HP runs beside its own Ch plate OUTP in the channel order.
     - ``function`` hold_change_pct (row ``hold_output``) at every corner
   * - F11
     - At slow and cold with a 0.5 V input common mode the function bench's operating point
       did not converge on the extraction, so the crossing gave no figure.
     - Minor
     - The function bench shunts every node with 1 TOhm.
     - ``make crossings``, table in the design notes
   * - B1
     - A switch in series with a Miller capacitor at its output end adds about 105 Ohm at slow
       and 410 Ohm at slow and cold, which does not track the nulling resistor. At slow, gain
       2, settling rests on a zero tuned to the extracted pole (0.5 um more Rz took the error
       from 0.050 to 0.20%), so the 40 ns row would fail.
     - Serious
     - No switch at the output end. Each switched Miller branch is switched at its first-stage
       end by an NMOS counted inside its resistor. The branches are sized for one time constant
       behind a common resistor (the switches make B and C about a fifth slower at tt), whose value and the branch time constant were set by the sweep, so
       the rule Cm (Rz - 1/gm2) is not kept exactly (design notes).
     - The sweep of the common resistor and the branch time constant on the extraction at slow
       (settle at gain 2 and ``gain`` at gains 1, 4 and 8; table in the design notes, runs of
       2026-12-26), ``settle`` at gain 2 and ``gain`` (rows ``bank_settling`` and
       ``bank_settling_tail``) at every corner in the CI run of commit fce5478. The run at slow and cold showed B6.
   * - B2
     - With four group nets a side, the summing node can run beside only two of them, which
       reads a gain of 8.91 at gain 8 and 3.63 at gain 4. With balanced coupling the errors
       referred to X still grow as 1/b2, to about 0.8% at gain 8.
     - Serious
     - The summing node runs at the middle of each array channel between free tracks and
       reaches the group plates only inside the unit cells (0.96 to 1.19 fF a unit on every
       group, extracted). The fold cascodes at L 0.5 raise the loop gain by 3.9 dB, not 12 dB,
       and the gain error at gain 8 stays under its row (design notes).
     - ``gain`` error_g1, error_g4 and error_g8 (row ``bank_gain_error``) at every corner in
       the CI run of commit fce5478, and the planted fault ``gain_flip_selects_swapped``.
   * - B3
     - Gain 1 with all eight units flipped doubles the Miller capacitance, halves the slew rate
       and misses 40 ns at typical and slow, and X dips below ground at a 0.7 V input common
       mode.
     - Serious
     - At gain 1 four units sample and flip while the other four stay shorted across the pair,
       so the loop is that of gain 2. The gain-1 noise (about 290 uVrms) is printed only.
     - ``gain`` at gain 1 (settle_g1, tail_g1 and error_g1) and ``bank`` at gain 1 in both
       phases at every corner in the CI run of commit fce5478. noise_g1 is the stretch row ``bank_noise_gain1``.
   * - B4
     - At gain 8 with the Miller capacitance cut to a quarter in both phases, the hold loop's
       crossover rises to about 200 MHz at typical and its margin falls to 50 to 65 degrees.
     - Serious
     - The Miller capacitance is chosen by phase as well as by code: every branch is on in the
       hold phase, whose switch states at gains 4 and 8 are those of gain 2.
     - ``loop`` (gain 2) and ``bank`` (amplify at gains 1, 4 and 8, hold at gain 1) at every
       corner in the CI run of commit fce5478.
   * - B5
     - The output common mode carried about 1.5 times the control path's offset on the
       extraction, and its mean was +3.7 mV against +1.4 mV on the schematic, so 20 mismatch
       samples passed the 10 mV row by a small margin.
     - Serious
     - The unswitched capacitance on each refresh capacitor's VCTRL-side plate was found to set
       the factor and is cut by drawing each refresh capacitor in the row of its own switches
       (factor about 1.2). The centre column of hold units alternates the sides, so that the
       P and N outputs carry the same capacitance. The device groups were not enlarged: the
       shares table of ``make cm-shares`` puts 62% of the variance in the bias replica, which
       can only be scaled with the devices it copies, and a wider control pair cost the noise
       margin at slow (design notes).
     - The 5 mV test on the extraction and ``make cm-mismatch`` (60 samples over three seeds),
       both in the design notes, and ``function`` cm_offset_mv with 20 samples in CI
   * - B6
     - At ss, 1.14 V and -40 C the first-stage output idles near 0.6 V, where a 20 um NMOS
       Miller switch reads 10.8 kOhm against 470 Ohm at typical. The switched branches then
       hang on far more than their own resistance, and a full-scale step at gain 2 reads 2.58%
       at 40 ns and settles in 131 ns.
     - Serious at that crossing, which is not one of the signed-off corners
     - Not fixed. The review of the bank as built found that a transmission gate (10 um NMOS
       with 30 um PMOS, 2.47 kOhm) or a first-stage output at 0.45 V (521 Ohm) does not cure it,
       and that gates bootstrapped to VDD above their source keep a 10 um switch at 57 to
       102 Ohm over the corners. The item stands in ``signoff/pending`` as
       ``slow_cold_settling``.
     - ``settle`` at ss, 1.14 V, -40 C on the extraction with 20 warm-up cycles, and ``gain``
       there with the resistors and switches swept (design notes, runs of 2026-12-26: 2.27, 0.71
       and 0.18% at gains 1, 4 and 8 as built), and the review's half-circuit decks (0.26 to 1.5%
       at gain 2)
   * - F12
     - A fold cascode bias that put the fold node 40 mV under VBN, for more cascode drain
       voltage, moved the output common mode from +2.24 to -5.28 mV at typical, because the
       replica holds its own sink at VBN.
     - Serious
     - The VBNC diode is again at the fold cascode's density, so the fold node sits at VBN.
     - ``function`` cm_offset_mv at every corner and with 20 samples in the CI run of commit fce5478, and
       ``make cm-mismatch``
   * - F13
     - Miller segments with their own nulling resistors had time constants of 1.1, 1.8 and
       3.1 ns, which formed doublets where they were on together: 0.80% at 40 ns at slow on
       the extraction at gain 2, 0.89% at gain 1 on the schematic.
     - Serious
     - A common resistor feeds branches sized for one time constant.
     - ``settle`` and ``gain`` at every corner in the CI run of commit fce5478
   * - B7
     - The select register takes the falling CLK edge that ends the amplify phase. Its
       clock-to-Q (0.12 ns at fast, 0.27 to 0.29 ns at slow) is close to the clock generator's
       delay to P2 falling, so after a change of G the flip and short gates can switch while P2
       is still high, and the output moves in the last fraction of a nanosecond of that phase.
     - Minor while the next stage samples ahead of the falling edge
     - Not changed. The output is valid until the falling CLK edge less the driver's delay, and
       the benches' ADC load opens 0.5 ns ahead of the edge, as the datasheet asks of the next
       stage. No bench reads the output inside that last half nanosecond.
     - Review of the gain bank as built (a flip-flop of the kit timed alone, 2026-12-26); the
       ``gain`` bench reads the phases on either side of each change
   * - B8
     - Each bit of G is sampled by its own flip-flop, so a change from 3 to 0 that meets an edge
       can apply 1 or 2 for one cycle.
     - Minor
     - Stated in the datasheet: G is a static setting, and a change that meets an edge can
       apply a code that mixes its old and new bits for one cycle.
     - ``logic`` bench, whose gain lane changes G 0.5 ns either side of each edge
   * - B9
     - In an overload at gain 8, the floating nodes of the Miller branches that are off follow
       the output and can fall to about -0.45 V, which forward-biases the off switch's drain.
       Within the full-scale range the lowest point is +0.05 V.
     - Minor
     - None. Overload is outside the specification.
     - Review of the gain bank as built (hand analysis, 2026-12-26)
   * - B10
     - With the plan's pump, VPP falls to 1.09 to 1.15 V at ss, 1.14 V, -40 C at gain 4 and to
       0.67 to 0.80 V at every corner at gain 8, because the toggled switch gates take 0.13 to
       0.15 pC a cycle, which is about all that 3 uA of VREF bias can give in 50 ns, and the
       0.5 pF flying capacitor returns too little even from an ideal VREF (VPP 1.15 V at
       gain 8). Branch C's switch then stays off at gain 8 in P1.
     - Serious
     - Not built. The flying capacitor's bottom plate must take its charge from a
       low-impedance source, and the flying capacitor must be sized to the toggled charge over
       the allowed droop (about 5 pF for 0.25 pC at 50 mV).
     - Review of the switch-drive plan (pump decks at every corner, 2026-12-26)
   * - B11
     - The pump kicks VREF every cycle: 25 mV at gain 2, and below ground (-0.02 to -0.46 V)
       at gains 4 and 8, where the reference mirror's current falls to zero. A 1 pF
       decoupling capacitor still leaves it at 0.49 V against 0.55 V.
     - Serious
     - Not built. The pump needs its own buffered reference, apart from any bias node.
     - Review of the switch-drive plan (pump decks, 2026-12-26)
   * - B12
     - Starting from VPP = 0, VREF and the flying capacitor's bottom plate fall to -0.86 to
       -1.07 V at every corner, which forward-biases the n+ diffusions on that node by about
       1 V.
     - Serious
     - Not built. VPP is precharged to VDD before the pump starts (lowest VREF then +0.03 V).
     - Review of the switch-drive plan (pump decks, 2026-12-26)
   * - B13
     - The cross-coupled PMOS of the level shifter sees VSG or VSD equal to VPP, 1.80 V at ss,
       1.26 V, 125 C, above the 1.65 V gate-source limit at 125 C of the thin-oxide devices
       (SG13G2 Process Specification, sections 2.1 and 2.2) and above the plan's own
       bound of VDD.
     - Serious
     - Not built. PMOS cascodes with their gates at VPP - VDD limit the latch's swing.
     - Review of the switch-drive plan (level-shifter decks, 2026-12-26)
   * - B14
     - From VPP = 0, VPP takes 33 to 35 cycles to reach 99% of its final value, against the 32
       cycles before READY, and the 20 um switch falls under 120 Ohm only after 15 to 19
       cycles.
     - Minor
     - Not built. The precharge of B12 brings this to 18 to 21 cycles, with the switch under
       120 Ohm within 1 to 5 cycles.
     - Review of the switch-drive plan (pump decks, 2026-12-26)
   * - B15
     - The plan does not say how the flying capacitor's top plate is switched to VDD in P1. In
       P2 that plate sits 0.42 to 0.55 V above VDD, which would forward-bias the drain of a
       PMOS whose n-well is on VDD.
     - Minor
     - Not built. The switch's well goes on the top plate or on VPP.
     - Review of the switch-drive plan (hand analysis and pump decks, 2026-12-26)
   * - D1
     - Strong Miller switches would break the 40 ns row at slow. The nulling resistors were
       tuned with the weak switches inside them, so the branches give about 1,130 Ohm at gain
       2 at slow, and about 880 Ohm with switches of 60 to 130 Ohm, which the resistor sweep
       puts near 0.18% at 40 ns.
     - Serious
     - Built. The branch resistors were tuned again on the extraction at slow with the boosted
       switches (2.0, 3.3 and 1.7 kOhm) and the core redrawn. The 10 um switch reads 95 to
       209 Ohm over the four corners, so it strays up to 68 Ohm from the 163 Ohm at slow,
       where its branch is tuned; every settling row holds at the four corners.
     - ``make miller-sweep MILLER_CORNER=slow`` (design notes, "Nulling resistors tuned with
       the boosted switches"; not rerun at slow_cold on this circuit); settle, gain and switch
       benches at the four corners in the CI run named in the README
   * - D2
     - A pumped rail of VDD + VREF reaches 1.8 to 1.9 V at 1.26 V, so a Miller switch whose node
       falls to about 0.05 V (overload at gains 1 and 2, the floating plate of an off branch
       at gains 4 and 8, power-down) sees 1.75 V of gate-source voltage, over the kit's 1.65 V
       at 125 C (SG13G2 Process Specification, sections 2.1 and 2.2).
     - Serious
     - Built in part. VPP is regulated to 1.46 to 1.52 V (pump bench), tied to VDD with MGB and
       MGC low while EN is low, and the pump's devices stay within 1.55 V. In the stage, the open
       Miller switches' floating plates still reach about 2.0 V at gain 8 in overload, and the
       level shift and gate driver up to 1.78 V; not mended.
     - ``pump`` bench at four corners and ``stress`` bench at ss and ff, 1.26 V, -40 and 125 C
       (rows ``boosted_stress`` and ``boosted_junction`` in ``signoff/pending``)
   * - D3
     - At four corners the CI budget reached about 15,600 CPU-seconds, past CI's 120 minutes on
       a 2-core machine. The supply rows cannot take the logic's current from another run, and
       the model's fault reran the model at every corner.
     - Serious
     - The control logic runs as its register model in Icarus through ngspice's d_cosim in every
       stage deck but the new supply bench, which runs it as its cells' transistors and feeds
       the supply rows. The sampler's fault is aimed at function_typical. Each bench's CPU share is
       tabulated in the design notes ("CI at four corners").
     - ``time bash .ci/run`` on clean clones of commits e89ab51 (9,247 CPU-seconds), 952037a
       (11,317) and 5921bd8 (7,473, the same decks and figures as 952037a). The machine's
       spread straddles the budget of 9,000, so ``ci_time`` stays open with three attempts
       (README and design notes, "CI at four corners")
   * - D4
     - The level shift's refresh switches are nearly off at slow and cold: 2.4 MOhm for the
       0.5 um NMOS at the first-stage output and 0.57 MOhm for the 1 um PMOS at the output PMOS
       gate, so each 125 fF refresh takes 70 to 300 ns against a 50 ns phase.
     - Serious
     - Built. Every refresh switch of the level shift is a 0.5 um NMOS on the boosted phases
       P1H and P2H; at slow_cold the switches at the first-stage output and the output PMOS gate
       read a few kOhm, an RC under 1 ns.
     - switch bench at the four corners (``make switches`` in the CI run named in the README)
   * - D5
     - Gain 8 misses at slow and cold with no switch in its amplify-phase Miller path, so
       mending the Miller switches alone may leave it at 0.18%.
     - Moderate
     - Built with D4. With the level shift's switches on the boosted phases, gain 8 settles to
       under 0.01% at 40 ns at slow_cold, and its gain error is within 0.5%.
     - gain bench at slow_cold in the CI run named in the README
   * - D6
     - ss, 1.14 V: settling missed 0.1% from -40 to 90 C, the hold margin 60 degrees up to 0 C;
       rail-gated switches conduct best at 125 C.
     - Serious
     - Boosted gate rail (D1, D2, D4).
     - The ``*_low_supply`` rows
   * - D7
     - slow_cold: transistors' SFDR 58.4 dB, model's 87.4; the model never saw a moving input.
     - Serious
     - Model fits the sampler's level-dependent delay from ramps; it now misses too (pending).
     - ``sfdr_transistors``, ``model_agreement_corners``, model bench's ``sfdr_tone_db``
   * - D8
     - ff, 1.26 V, 125 C, no locked corner: noise estimate 208.5 uVrms; kT/C took a nominal 1 pF.
     - Moderate
     - kT/C of the corner's units; three circuit attempts recorded, none kept (pending).
     - ``noise_fast_hot``
   * - D9
     - Datasheet named a bare 1 pF load, claimed the held output stays within 0.5% all sample
       phase, gave one seed's mismatch.
     - Minor
     - Names the switched load; claim moved to the phase's end; 952037a's 40 samples added.
     - Documents only
   * - D10
     - Input gates on VPP (boosted sampling): new gates take about 0.8 pC each sample phase, after
       the pump's decision, so VPP droops below its 1.46 V band through the sample.
     - Serious
     - Input NMOS at half the PMOS width on S1H and S4H, reservoir 26 pF; pump bench loads them.
     - ``pump_low``, ``sfdr_transistors``, ``sfdr_low_supply``, ``sfdr_typical_low_cold``
