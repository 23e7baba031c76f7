Design review of the first integrator
=====================================

This table holds the findings against the plan of the first integrator and the test or run that covers each one.
Findings 1 to 10 come from the review of the plan made before any design work. Cases B1 to B5 come from the second
review of the plan, which read the plan and the specification without simulating. Cases T1 to T4 were found by the
first device tables. Findings R1 to R4 come from the review of the revised plan, which worked cases by hand and with
short ngspice runs on the kit's models. Cases S1 to S6 were found by the tables and the sizer. Findings C1, J1, P1,
P2 and P4 come from the third review of the plan, made after the OTA was drawn, and L1 and P3 from the review of its
changes. Findings W1 and I1 were found by the sizing of the integrator's switches and capacitors, G1 to G3 by the
step bench on the whole integrator, and G4 by starts of the integrator without rst. Findings M1, M2, C2, P5, B6, O1
and the fourth review's T1 come from the fourth review of the plan; its T1 is a finding of its own, not case T1 of
the tables. A row whose test does not exist yet says so and names the step of the plan that adds it. Step numbers
are those of the plan's order of work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Shorting Cf during reset pulls both inputs to vcm. There the PMOS pair is cut off, with 16 nA of its 50 uA
       left at ss, -40 C and 1.62 V, and Cf holds no charge, so the first periods after reset recover slowly.
     - serious
     - In reset the OTA inputs go to vcmi through NMOS switches and a transmission gate shorts outp to outn, so
       each Cf takes its working charge Cf (vcmi - vcm). Benches take their step at least 10 periods after release.
     - test_reset_keeps_the_tail_current_and_the_inputs_at_vcmi in tests/test_step_bench.py runs the step bench at
       ss, -40 C and 1.62 V on the schematic: both inputs lie within 4 mV of vcmi at each end of phase 2 in reset, and
       the tail keeps all of its 54.6 uA from the second period. At the end of the first phase 2, 1.2 us after the
       supplies ramp up, the bias has reached 46 % of it, and test_the_tail_current_is_there_in_the_first_period
       stays as a listed miss (xfail). Reset now also holds each output at vcm (finding G1).
   * - 2
     - An OTA bench in plain unity-gain feedback puts the inputs at vcm, where the tail is in triode and the loop
       probe reads a false phase margin near 90 degrees. An open-loop bench lets a mismatch offset of a few mV drive
       both outputs to their limits.
     - serious
     - Every OTA bench biases the inputs at vcmi and closes the differential DC loop through a level shift of
       vcm - vcmi. The open-loop benches close it through 1 GH, so that it acts only at DC.
     - The benches in benches/ (design document, OTA benches). On the extracted cells, in the CI run of the drawn
       OTA, loop at ss, -40 C and 1.62 V prints an input common mode of 0.1499 V and a tail
       source-drain voltage of 0.316 V, and its worst phase margin there is 60.9 degrees, in phase 1 at
       vcmi + 50 mV, with the loop crossing near 28 MHz.
   * - 3
     - The plan's charge-balance formula treats both inputs as equally loaded. They are equal only at Cx = Cref, so
       the common-mode step of the sense plates turns partly into differential charge, about 4 % at the ends of the
       sensor range. The antiphase feedback capacitors move the output by twice the planned DAC term.
     - serious
     - The formula is derived in sympy for this network, with the factor (1 - (Cx - Cref)/SumC) and the DAC term
       2 D Vref Cdac / Cf, and both the balance bench and the behavioural loop use the derived form.
     - Not built yet. A pytest case compares the derivation with an ideal-switch ngspice deck at Cx of 0.8, 1.1 and
       1.2 pF and D of +1 and -1, and the balance bench then runs on the extracted netlist, in step 10.
   * - 4
     - With the pair on the weak-inversion plateau (gm/ID 16 to 18), a quarter of the width barely lowers gm, so the
       input_width fault stays above the 20 MHz UGF row and escapes.
     - serious
     - The pair sits at the edge of moderate inversion, near gm/ID 15 at 27 C. The sizer predicts the quartered pair's
       UGF at every 125 C point and rejects a sizing above 17.5 MHz. The sized pair is 56.4 um at L = 0.5 um for
       28.75 uA, at gm/ID 15.3 at tt and 27 C.
     - The sizer's quartered-width constraint, and two tests on the committed table slice in tests/test_sizing.py,
       where a pair of 160 um passes and one of 320 um is refused. The input_width fault, a patch that quarters each
       pair finger after sizing, is caught by spec:ugf on the extracted faulted layout with 14.96 MHz at ss, 125 C
       and 1.62 V (design document, OTA layout).
   * - 5
     - Sinks and top sources sized from their cold saturation voltage leave too little headroom at 125 C, where the
       OTA loses DC gain, UGF and gain at the swing ends.
     - serious
     - Sinks and top sources are sized for their saturation voltage at 125 C, near gm/ID 13 at 27 C with L of 4 um or
       more, and the cascodes near gm/ID 16. The sized sinks have L = 5.6 um and the top sources L = 4 um.
     - The sizer's DC gain and gain at the swing ends at their worst points, with 2 dB of margin over the rows. On the
       extracted cells, in the CI run of the drawn OTA, ac gives 70.52 dB and 21.18 MHz at
       ss, 125 C and 1.62 V, and swing gives 1.503 Vpp and 63.95 dB there. The hot points sf and fs at 125 C and
       1.62 V give 70.19 and 70.06 dB, 21.43 and 21.39 MHz, 1.522 and 1.511 Vpp, and 64.12 and 63.84 dB.
   * - 6
     - Raising Cref towards the voltage-domain kT/C bound adds sampled noise charge and no signal, because the sensor
       fixes the signal charge, and it breaks the match of Cdac to the sensor range.
     - serious
     - Cref and both balance capacitors equal the nominal Cx. The noise relation is written for charge, where it bounds
       SumC from above and sets the oversampling ratio. The voltage-domain form is derived beside it.
     - Not built yet. A unit test that the derived SNR falls as Cref rises, that Cref stays at the nominal Cx, and that
       an unreachable target is reported with the reachable figure comes with the noise derivation in step 7.
   * - 7
     - The settling budget left out the pair's gate capacitance, the CMFB load and the switches, so the feedback
       factor is lower and the load higher than planned, and the step takes longer than the 250 ns row allows margin
       for.
     - major
     - Cf of about 3 pF and a pair gate capacitance near 0.3 pF (L = 0.5 um) raise the feedback factor to about 0.52.
       The budget counts switch resistance and clock delays.
     - The sizer's settling target, which counts Cdac, Cicm, the pair's gate capacitance, the CMFB load and the
       switches' junctions and sets Cf from them, with test_one_unit_fewer_of_cf_misses_the_settling_target in
       tests/test_network.py. The step bench runs at all 20 points with Cx = 1.2 pF, 1 pF of stray and the bit
       adding to the step. At its worst point on the schematic, ss, -40 C and 1.62 V, it settles in 304.7 ns in
       tests/test_step_bench.py against the sizer's 167.1 ns there, so
       test_the_predicted_settling_lies_within_20_percent_of_the_bench stays as a listed miss (xfail) and the settling
       row stays in signoff/pending (finding G3).
   * - 8
     - On an extracted netlist the devices are renumbered, so a bench that reads a device's gm fails, a plain deck
       can't read the predictions file, and a signed error against a lone maximum fails whenever the prediction is
       high.
     - major
     - The predict bench measures the OTA's short-circuit transconductance in AC, which the sizer predicts. A post
       script reads the predictions at the run's corner, fails when the row is missing, and prints absolute errors.
     - The predict bench and benches/predict.py, with post-script cases in tests/test_benches.py for a missing row, a
       garbled file and errors of both signs. test_short_circuit_gm_against_the_pair_devices_gm compares the Gm with
       the pair's @m gm on the schematic within 5 %. On the extracted cells the predictions hold within 2.0 % for Gm,
       7.3 % for GBW and 0.6 % for the supply current.
   * - 9
     - With short sinks and top sources their flicker noise sets the input noise at 100 kHz near 66 to 70 nV/rtHz,
       far above the 25 nV/rtHz stretch row.
     - major (stretch row)
     - Sinks and top sources get L of 4 um or more, and 8 um is in the tables. If the row stays out of reach at 125 C it
       is printed unmet with its best figure.
     - The noise bench. At tt and 1.8 V it gives 24.8 nV/rtHz at 27 C and 30.7 nV/rtHz at 125 C, where the channel
       noise of the sinks is 57 % of the output noise power and the input chopper 13 %. The row misses at every
       125 C point and stays printed as unmet.
   * - 10
     - A failing crossing case could go neither into the locked limits nor onto the pending list.
     - major
     - Crossing rows live in the project's configuration under names starting cross\_, with corners of their own, and
       the locked pending list keeps a row for them. Signoff refuses a pending row under which nothing fails, so until
       the first crossing row exists that row stands as a comment in signoff/pending.
     - Not built yet. The first crossing row comes with the crossing runs in step 12.
   * - B1
     - The MiM capacitors of Cref and Cdac spread with the process, and Cx is off chip. With MiM 10 % low and
       Cx = 1.2 pF the input charge is about 0.28 pF times Vref against a feedback of 0.225 pF, so the loop saturates
       inside the sensor range. The kit's low and high capacitance corners move the MiM capacitance by about 11 %.
       The locked corners all have typical passives.
     - serious
     - Cdac is sized so that the sensor range, widened by Cref's spread at the low and high capacitance corners,
       stays within 80 % of the feedback full scale, about 0.2 pF for a 10 % spread. Cf, noise and settling follow.
     - The sizer's feedback use constraint, 74.3 % at the low capacitance corner with Cx = 1.2 pF against 80 %, and
       test_a_sensor_range_just_past_the_feedback_use_is_refused in tests/test_network.py. A cross\_ row runs the
       balance bench at the low and high capacitance corners with Cx at both ends of its range, with the balance
       bench in step 10.
   * - B2
     - The sense pin cx_sense carries the stray capacitance of pad, bond wire and board. Because the OTA inputs move
       with the input common mode in phase 2, a stray there takes charge from inp alone. With 2 pF of stray the gain
       near Cx = Cref falls to about 0.68, and the feedback factor falls enough to push settling past the row. The
       plan gives no stray range.
     - serious
     - A stray range for cx_sense is stated in the specification, and the input common-mode feedback that holds the
       sense plates at vcmi is built in this release of the integrator. The balance and step benches run at both ends
       of the stray range.
     - The stray range is a key of the specification, and the ICMFB is built. The step bench runs at 1 pF in the
       sign-off, and test_the_bench_runs_with_no_stray_and_settles_sooner in tests/test_step_bench.py runs it at 0 pF
       at ss, -40 C and 1.62 V: 194.1 ns against 304.7 ns with 1 pF (finding G3). The balance bench at both ends of
       the range comes in step 10.
   * - B3
     - The OTA's input noise is sampled in every phase 2 and not cancelled, because phase 1 samples vcmi and not the
       OTA input. Its flicker part, scaled from 25 nV/rtHz at 100 kHz, gives about 22 uV rms in a 2 kHz band, about
       77 dB against the signal charge, while the thermal budget aims at 84 dB.
     - serious
     - The OTA is chopped at fs/2 by an input and an output chopper, and the flicker noise that chopping leaves joins
       the noise budget and the transient noise study.
     - The input and output choppers are in the sized OTA's netlist. The budget and the study come with the noise
       derivation in step 7.
   * - B4
     - No bench drives the feedback branch, so a Cdac branch of the wrong sign or with one side dead passes every row,
       and the plan fixes no time at which fb_bit may change. A bit that changes at the start of phase 2 leaves the
       drive plates where they were and delivers no feedback charge.
     - serious
     - fb_bit is latched inside the block at the start of phase 1, with the clock polarity and the setup and hold times
       stated. The balance bench adds cases with D = +1, D = -1 and a changing bit.
     - The latch is in the ``clock_generator`` netlist, and the clocks bench holds its setup and hold times to the
       rows clock_setup and clock_hold, at most 0.23 ns over the 20 points on the schematic. With a bit that falls
       between phase 1 and phase 2 of one period, each Cdac still delivers the charge of the latched D = +1 in that
       period, within 0.3 % (test_the_feedback_charge_follows_the_latched_bit in tests/test_clock_generator.py). The
       balance cases come with the balance bench in step 10.
   * - B5
     - The OTA benches hold the inputs at vcmi, which gives the tail more headroom than use leaves when the input common
       mode rises with Cx = 1.2 pF. The step bench's 0.6 V step can't arise from any Cx in range, since at 1.62 V and
       Cf = 3 pF the sensor and the bit together move the output by at most about 0.24 V a period.
     - major
     - The OTA benches run also at vcmi plus and minus the budgeted common-mode shift of 50 mV and print the worst
       figure. Settling and balance run from steady state at Cx of 0.8 and 1.2 pF. The sizer's window of vcmi covers
       vcmi plus 50 mV, 0.200 V against the window's high end of 0.222 V, a margin of 0.022 V in its bench common
       mode row, which refuses nothing (python3 -m lervik_sizer size).
     - Open. Every OTA bench runs at vcmi and 50 mV above and below it and prints the worst figure. The steady-state
       step and balance cases come with steps 6 and 10.
   * - T1
     - The plan takes ss as the worst process corner of the tail headroom and of the hot output stage. In the kit's
       tables the pfet is slowest at sf and the nfet at fs: at gm/ID 15, L = 0.5 um and -40 C the pair's VSG is
       1.234 V at sf against 1.197 V at ss.
     - major
     - The sizer takes the worst corner of each budget from the tables over all five corners. The signed-off rows
       already run at all five corners.
     - The worst-corner helper and its tests in tests/test_tables.py. The sizer takes every constraint at its worst
       point over the five corners.
   * - T2
     - The pfet's gm/ID curve has a shoulder near gm/ID 17 at L of 2 um and more, and folds back at L = 0.15 um, so a
       gm/ID there names two inversion levels.
     - minor
     - The lookup walks each curve from strong inversion and refuses a gm/ID inside a fold, naming the gm_id axis.
     - tests/test_tables.py, with a drawn fold in a copy of the slice.
   * - T3
     - The tables are swept with 5 um fingers, and the kit's binned models give a 10 um finger about 5 % more current
       per um at L = 4 um, so widths sized for other finger widths are off by that much.
     - minor
     - Closed. The tables hold a finger-width axis, a narrow finger of 2.5 um and a span of 7.05 to 14.1 um inside
       the kit's widest W bin, and the sizer takes each width from the table of the finger that it draws. Between
       grid points the lookup is cubic in log L and in VDS, and linear in 1/W. Against direct ngspice operating points
       at 12 points between grid points, for both devices at a cold and a hot corner, 44 of the 48 cases hold their
       bounds.
     - tests/test_lookup_accuracy.py, which lists the four other cases as misses with their figures. The design
       document gives them in its section on the device and switch tables.
   * - T4
     - The plan budgets 0.2 V of tail headroom at ss, -40 C and 1.62 V with Cx = 1.2 pF, from a pair VSG of 1.16 V. The
       tables give the pair (gm/ID 15, L = 0.5 um, VSB = 0) a VSG of 1.197 V at ss and 1.234 V at sf, -40 C, which
       leaves 1.62 - 0.15 - 0.11 - 1.234 = 0.126 V. A tail at gm/ID 10 to 12 needs about 0.18 V plus the plan's
       50 mV of margin. Lowering vcmi to 0.1 V, the plan's answer to this risk, gains only 50 mV.
     - serious
     - Closed. The input common-mode feedback removes the common-mode shift, and its residual of 20 mV is in the
       budget. At the worst point, sf, -40 C and 1.62 V, the tail keeps 0.263 V against 0.191 V, its saturation
       voltage and the 50 mV margin, a margin of 0.072 V (python3 -m lervik_sizer size).
     - The sizer's tail headroom constraint, which refuses a sizing that misses it, and
       test_headroom_budget_just_past_and_just_inside in tests/test_sizing.py. The OTA benches at vcmi plus and minus
       50 mV (case B5) come in step 4.
   * - R1
     - The input common-mode feedback corrects one period late. When Cx steps from 1.2 to 1.1 pF at 1.62 V with
       Cf = 5 pF, 1 pF of stray and D = +1, the input common mode falls by 9.2 mV in that phase 2, and the unequal
       capacitance of the two inputs turns it into 2.0 mV of output error, 1.8 % of the step. The next periods carry
       2.4 to 3.0 %, and 3.2 to 5.2 % with 2 pF of stray.
     - serious
     - The per-period input common-mode feedback stays, because a loop that settled within phase 2 would need about
       60 MHz of gain-bandwidth and 30 uA. A signal in the 2 kHz band changes Cx by under 3 fF per period, where the
       error is under 0.1 %. The balance bench measures the step once the loop has settled and prints the worst error
       of the first five periods after the step as step_transient_pct, which the datasheet states.
     - Not built yet. The ideal-switch check of the derived formula with a Cx step at 1 pF of stray, which must give
       the 2.0 mV of the first period within 10 %, and step_transient_pct at 0, 1 and 2 pF of stray come with the
       balance bench in step 10.
   * - R2
     - The kit models the MiM capacitor with an area and an edge term, so a small unit spreads more than the area
       term alone gives. A 10.46 um unit moves by -12.6 and +13.5 % at the low and high capacitance corners, a 3.4 um
       unit by -15.7 and +17.6 %. With 25 fF units and Cx = 1.2 pF the sensor took 94 % of the feedback full scale at
       the low corner, and vicm came within 0.12 V of vdd at 1.62 V.
     - serious
     - One MiM unit of 0.25 pF, about 11 by 11 um, with Cdac of one unit, Cicm of two, Cref and each balance capacitor
       of four and Cf of twenty. The unit and the counts are keys of the specification. The sizer takes the unit's
       spread from the kit's model at the drawn size, and the sensor then takes 75 % of the full scale at the low
       corner and 59 % at the high corner.
     - test_spread_of_the_drawn_units_agrees_with_the_kit in tests/test_mim.py, which draws a unit of 0.25 pF and one
       of the cmfb's 0.1 pF, measures them from the written GDS and holds an ngspice run of them at the kit's tt, ll
       and hh sections against mim.spread within 1 %. The sizer takes the drawn unit of 11.03 um, which spreads by
       -12.5 and +13.4 %, and the sensor takes 74.3 % of the full scale at the low corner (tests/test_network.py).
       The cross\_ balance rows at both capacitance corners with Cx at both ends of its range come with the balance
       bench in step 10.
   * - R3
     - The phase 1 sense switch samples its noise onto Cx and the stray on cx_sense together, and phase 2 moves that
       charge to Cf, so the noise charge is kT (Cx + Cs). At Cx = 1.2 pF and 1 pF of stray SumC is 6.65 pF, not
       5.4 pF, which costs 0.9 dB of SNR, and 1.5 dB with 2 pF of stray.
     - serious
     - SumC in the derivation holds the stray at the top of its range and the junction capacitance of the sense node,
       and the oversampling ratio is set from it.
     - Not built yet. A unit test in which SumC and the predicted SNR move with the stray by the worked figures, 0.9 dB
       at 1 pF, and the ktc bench with the stray in place come with the noise derivation in step 7.
   * - R4
     - The new order of work left the step numbers of this table and of the pending list naming the wrong steps.
     - minor
     - Every step number in this table and in signoff/pending follows the plan's new order of work.
     - This renumbering.
   * - S1
     - The kit models narrow devices differently with nf. One 5 um device of two 2.5 um fingers and two single-finger
       devices of 2.5 um are 14 % apart in gds/ID, so a table of single fingers does not hold for a narrow device of
       several fingers.
     - major
     - Every narrow finger is drawn as a single-finger instance of its own, as the tables sweep it.
     - test_narrow_fingers_hold_on_the_grid_as_single_finger_instances in tests/test_lookup_accuracy.py.
   * - S2
     - A 10 uA NMOS diode of fingers of 7 um or more, at L up to 8 um, gives vcn of about 0.83 to 0.90 V, too low for
       the folding node.
     - serious
     - Both cascode biases are wide-swing stacks, a replica diode of the cascode at its current density on a device
       in triode that shares its gate. The sizer sets the triode device so that the two budgets that the bias
       voltage trades have equal margins at their worst points.
     - The sizer's folding-node and top-source headroom budgets at their worst points, with the figures in the design
       document's OTA sizing section, and test_headroom_budget_just_past_and_just_inside in tests/test_sizing.py.
   * - S3
     - A subcircuit can't join its ibias and vbn ports, so the sinks can't take vbn from the diode on ibias.
     - minor
     - vbn comes from a replica branch of its own, a replica of the sinks at 5 uA under a replica of the NMOS cascode.
       The branch costs 5 uA of the supply margin.
     - The sizer's supply current constraint, which counts the branch.
   * - S4
     - The matched arrays share sources between neighbouring units, so every unit takes an even finger count. With
       fingers of at least 7.05 um the smallest drawable pair is 56.4 um, and each part of a folding sink is 56.4 um
       as well. Four rows of the sink array put N-diffusion more than 15 um from a P-tap, which breaks the kit's
       latch-up rule LU.2.
     - major
     - The sinks take L = 5.6 um, the shortest length of their choice at which that width keeps gm/ID inside its
       choice of 12 to 14. The sink array has two rows, ABCDDCBA over DCBAABCD, with one dummy at each row end.
     - The layout writer, which refuses a unit with an odd finger count, and the kit's DRC of sink_mirror in the
       sign-off.
   * - S5
     - The UGF target, 10 % over the row, and the quartered-width limit, 12.5 % under it, leave the pair a window of
       about 2 %. The sized pair gives 22.74 MHz against 22.00 MHz and 16.67 MHz against 17.50 MHz at their worst
       125 C points.
     - major
     - The wiring allowance of 0.1 pF on each output is counted in both, because the faults and the rows run on
       extracted netlists.
     - Superseded by C1, which removed the quartered-width limit. The unity-gain target is held by
       test_unity_gain_target_just_past_and_just_inside in tests/test_sizing.py.
   * - S6
     - The CMFB part of the sinks puts its gate capacitance on the cmfb node against 2 x 0.2 pF of Cc, which divides
       the gain of the common-mode loop. An estimate from W L and Cox, not a simulation, gives 2 x 56.4 um x 5.6 um at
       about 8.5 fF/um2, about 5.4 pF, so that an output common-mode change reaches the gate divided by about 14.
     - serious
     - None needed for stability. With phase 2 held, the common-mode loop crosses 0 dB near 3 MHz and keeps 82.4
       degrees of margin at its worst point, fs, -40 C and 1.62 V. The CMFB's settling in the switched loop is shown
       by the step bench.
     - The loop bench's cm_pm_deg at 20 points. The settling of the output common mode comes with the step bench in
       step 6.
   * - C1
     - The sizer refused any pair that would still reach 17.5 MHz with a quarter of its width, so the specification
       with a 1 pF load was refused, the unity-gain margin on the extracted OTA was 5.9 % and the pair lacked the gm
       and gate area that the input noise and offset rows ask for.
     - serious
     - The bound and the specification's fault_ugf margin are gone. The pair is sized for the unity-gain target,
       the settling need and the supply limit alone, and the quartered-width figure is printed. The pair grew from
       56.4 to 80.4 um, the extracted ugf from 21.18 to 21.95 MHz and the offset now holds at 4.47 mV. The
       input_width fault still reaches only 16.82 MHz on the extracted cells and is caught.
     - test_a_one_picofarad_load_sizes_though_its_quartered_figure_passes_the_row,
       test_a_four_picofarad_load_is_refused_with_the_current_it_needs_and_the_limit and
       test_the_quartered_width_figure_is_printed_and_binds_nothing in tests/test_sizing.py, and the faults step of
       the sign-off. The 1 pF sizing predicts a phase margin of 41 degrees, which the sizer does not bound, a listed
       miss in the same file.
   * - J1
     - No netlist, table sweep or prediction carried drain and source junction capacitance, and the GBW prediction
       erred by 7.3 % on the extracted cells.
     - serious
     - ``lervik_sizer/layout/junctions.py`` gives every drawn row's areas and perimeters to the netlists and the
       table sweeps, and the tables store cdd plus capbd. The GBW prediction, with the junctions and a wiring
       allowance measured from the extraction, errs by 2.53 % on the extracted cells. The phase margin on the
       extracted OTA, 57.5 degrees, stays 8 degrees under the schematic's 65.5, against the 3 degrees that the review
       asked, because the folding nodes' wiring of 145 fF is not on the schematic. That miss is listed in
       ``signoff/pending``.
     - tests/test_junctions.py, whose GDS measurement of an even and an odd row gives the rule's areas within 0.01 %
       and whose direct operating point gives capbd within 0.3 % of CJ AD + CJSW PD, and the predict bench in the
       sign-off.
   * - P1
     - The extracted benches spent most of their time factoring the tap-ring mesh.
     - serious
     - The benches take ``.options klu rshunt=1e12`` from their shared include, ``benches/harness.inc``. The offset
       deck sets the default solver back, against the plan, because KLU sent 29 of its 30 extracted samples to gmin
       stepping. On two cores the spec step took 679 s and the faults 153 s, against 1446 s and 332 s before.
     - tests/test_solver.py, which runs each bench at tt, 27 C and 1.8 V on the schematic with and without the
       options line, and the per-bench core-seconds that ``.ci/run`` prints.
   * - L1
     - With a fixed bit the integrator leaves its output range within 2 to 9 periods, long before the ICMFB settles,
       so step and balance benches with a fixed bit measure a clipped integrator.
     - serious
     - The step bench takes fb_bit from a comparator of the bench that samples the sign of the output before each
       rising edge of clk, and takes its step in a chosen period from the far side of the range.
     - benches/step.py refuses a run whose output left +-0.6 V at an end of phase 2 between the release of rst and
       the step, tested on synthetic traces in tests/test_step.py. The balance bench comes in step 10.
   * - P2
     - ngspice 45 refuses ``.noise`` under KLU.
     - serious
     - The noise deck sets the default solver back after the include, and the configuration's ``[spice] options`` sets
       none.
     - tests/test_solver.py runs the noise deck under the configuration's options.
   * - P3
     - The integrator's benches at the plan's run times would need 37 to 60 minutes of the spec step on two cores.
     - serious
     - The step bench's time per period was measured before its length was fixed: 0.83 s on the schematic and
       3.5 s (2.75 to 4.6 s) with the extracted ``ota`` and ``cmfb`` at three points, with about 1.7 s to load the
       netlist. The bench runs 13 periods from power-up, once per point.
     - The step bench's core-seconds, which ``.ci/run`` prints.
   * - P4
     - An escaped width fault could not be listed.
     - serious once the pair passes about 170 um
     - The locked pending list holds ``first_integrator:faults:*``. The input_width fault is caught at 16.82 MHz, so
       the project's list names no fault row.
     - The faults step of the sign-off, which prints the figure that each fault reached.
   * - W1
     - The switch tables took each switch's on-conductance from the operating point's gds of a 10 um finger. The
       kit bins its models by width, and gds leaves out the series resistance of the drain and source. The sense
       switch's table resistance lay 17 % under a direct ngspice operating point of the drawn 2.2 um device at its
       weakest point, and 9 % under it with the table taken at that width.
     - serious
     - The switch tables are swept at ten finger widths from 0.42 to 10 um, by the current over a drain 1 mV above
       the source, and every switch takes the conductance of its drawn finger. A switch wider than 10 um is drawn in
       fingers of at most 10 um. The choppers and the CMFB switches grew with it, chopper_output from 3 to 3.45 um
       and the CMFB switches from 1.415 to 2.545 um.
     - test_the_transfer_switch_resistance_against_a_direct_operating_point in tests/test_switches.py, within 5 %.
   * - I1
     - The plan's two units of Cicm left out the charge that the ICMFB's residual leaves on the sense plates. With
       the 20 mV residual on the 6.1 pF of both sense plates, Cx and the stray at the top of their ranges and the low
       capacitance corner at 1.62 V, vicm comes within 0.068 V of vdd against the plan's 0.15 V.
     - serious
     - The sizer takes the fewest Cicm units that keep vicm 0.15 V inside the rails with the residual of either
       sign, three units, with vicm 0.308 V from vdd at that point.
     - test_vicm_by_hand_at_its_worst_point and test_a_vicm_budget_just_past_its_rail_margin_is_refused in
       tests/test_network.py.
   * - G1
     - With outp shorted to outn in reset, as the plan has it, the output common mode stayed between 1.5 and 1.8 V
       through reset and took about 20 periods after power-up to reach vcm, because the CMFB's capacitors start
       empty and its refresh moves them by a third of their error per period.
     - serious
     - In reset each output goes to vcm through a transmission gate and the CMFB's gate to vbn through an NMOS
       switch, so each Cc holds its working charge when rst falls. The ICMFB is preset with vicm at vcm.
     - The step bench from power-up at all 20 points, whose table of the ends of phase 2 shows the output common
       mode within 1 mV of vcm at the end of the second period of reset at 18 points on the schematic, and within
       64 mV at ss, -40 C and 1.62 V.
   * - G2
     - In the drawn ``ota`` the chop_b trunk ran beside the cmfb trunk and coupled 12.9 fF into that floating node,
       against 0.05 fF from chop. Each toggle of the chopper then moved the integrator's output common mode by about
       47 mV, alternating from period to period, and the ICMFB's residual passed 20 mV on the extracted cells.
     - serious
     - The chopper clocks take the outermost trunks of the ``ota``, beyond vss.
     - The step bench on the extracted ``ota`` and ``cmfb`` in the sign-off, whose cm_error and icmfb_residual show
       the output and input common modes.
   * - G3
     - The CMFB's refresh in phase 2 kicks the output common mode, which the OTA's common-mode loop restores with a
       time constant near 100 ns, because Cc of 0.2 pF per side drives about 4 pF of CMFB sink gates. The input
       common mode follows through Cf, and the stray on cx_sense, which only inp carries, turns that drift into
       differential error of 0.3 to 0.5 mV late in phase 2. At ss, -40 C and 1.62 V the step then settles in
       299.8 ns on the schematic and 326.3 ns with the extracted ``ota`` and ``cmfb``.
     - serious
     - None yet. The settling row stays in signoff/pending with its worst figure. Three changes were run on the
       schematic with the bench's first form of 18 periods, which settled in 313 ns at ss, -40 C and 1.62 V: CMFB
       switches four times wider gave 292 ns, the refresh moved to phase 1 gave 142 ns there but 305 ns at sf, -40 C
       and 1.98 V, where the common-mode loop then lacked Cr in phase 2, and Cicm gates four times wider gave 320 ns.
       With no stray the same run settled in 203.6 ns. The fix lies in the OTA's CMFB, a larger Cc against the sink
       gates, which the OTA's sizing must then carry. A probe with Cc of 0.4 pF per side, in a copy of the project,
       sized the pair to 80.4 um and Cf to 18 units, and the bench of 13 periods settled there in 249.7 ns at ss,
       -40 C and 1.62 V, 243.3 ns at sf, -40 C and 1.62 V and 252.7 ns at sf, 125 C and 1.62 V on the schematic, so
       that change alone does not meet the row either.
     - The settling row of the step bench, and test_the_bench_runs_with_no_stray_and_settles_sooner in
       tests/test_step_bench.py.
   * - G4
     - Without rst, the output common mode lay 122 mV off vcm ten periods on at ss, -40 C, 1.62 V.
     - medium
     - rst must be high for two periods of clk from power-up.
     - No step of the plan tests it.
   * - P5
     - The clocks bench loaded chop and chop_b with the extracted ``ota``, about 1800 equations at every time step,
       and each transient of its latch search took an operating point of it. The bench took 3552 of the spec step's
       core-seconds in the CI run of commit ddbd823, and the search was cut to five halvings to fit.
     - serious
     - The clock benches never hold the ``ota``. The tool writes ``clock_loads.spice`` from the sizes, whose
       ``chop_load`` holds the chopper switches as kit devices at their widths and drawn junctions with the
       specification's chop wiring allowance of 96 fF on each line, measured from the extraction of that run. The
       latch search is a bench of its own, ``latch``, under the drive lines' load alone, with seven halvings.
     - test_the_clock_loads_follow_the_chopper_width in tests/test_netlist.py; test_the_latch_search_agrees_with_a_direct_sweep
       in tests/test_clock_generator.py; the generator under the extracted ``ota`` and under ``chop_load`` at fs,
       -40 C and 1.98 V, 7.2702 against 7.2704 ns of non-overlap, in the design document.
   * - B6
     - The plan's CI budget did not add up and had no line for Monte Carlo.
     - serious
     - The design document's budget table gives the measured figures of one CI run, step by step and bench by bench.
     - The wall times and core-seconds that ``.ci/run`` prints, and the closing note of each issue.
   * - T1 (fourth review)
     - At ngspice's default tolerances a bench figure moved between neighbouring conditions by more than the
       conditions moved it: the predict bench's Gm lay up to 1.0 % off the line through its neighbours 50 mV apart.
     - medium
     - The harness sets reltol to 1e-4 for every deck. The clocks bench's non-overlap at fs, -40 C and 1.98 V rose with
       it from 7.27 to 7.60 ns. The step and latch decks keep ngspice's default truncation-error tolerance (trtol of
       70), because the tighter one took the CI run past 60 minutes, so the step bench reads 300.0 ns at ss, -40 C
       and 1.62 V where the tighter steps give 291.6 ns.
     - test_gm_at_three_neighbouring_input_common_modes_lies_on_a_line in tests/test_benches.py, within 0.2 %.
   * - O1
     - The chop allowance came from one extraction, and nothing held any wiring allowance against a later one. The
       fault cmfb_short waited for the integrator's layout, though the ``cmfb`` was drawn in step 5.
     - medium
     - ``python3 -m lervik_sizer symmetry`` holds every wiring allowance of the specification against the extracted
       ``ota`` and ``cmfb`` of the last sign-off run, and fails where one lies more than 10 % under the larger side of
       its nets. The fault cmfb_short of ``signoff/first_integrator.toml`` draws metal 4 and a via3 across the outp
       side's Cc in the built ``cmfb`` GDS of the fault's copy.
     - tests/test_symmetry.py, with an allowance 10.1 % and 9.9 % under the figure of written netlists for each
       allowance, the larger side in both orders, and a missing net or cmfb netlist; ``make symmetry`` in the CI run.
       The fault cmfb_short is caught by lvs:cmfb, "the ports outp and cmfb are shorted", in ``signoff run --only
       faults`` on commit 3aba086. Its script is tested by test_cmfb_short_joins_the_plates_of_the_outp_cc,
       test_cmfb_short_refuses_a_gds_without_the_cc (no cmfb cell, no capm, no outp label) and
       test_cmfb_short_refuses_a_missing_file in tests/test_cmfb_short.py.
   * - M1
     - The output common-mode loop, not the differential settling, set the step's last 0.1 % at the cold points:
       299.8, 287.1 and 259.2 ns on the schematic at ss, -40 C, sf, -40 C and sf, 125 C, all at 1.62 V.
     - serious
     - Cr is one unit of 0.05 pF and Cc four, and the sinks' part on cmfb is 2.8 um long at the density at which it
       carries its current at vbn. ``lervik_sizer/sizing/common_mode.py`` models the loop's time constant, and the
       design document gives the bench study that chose the three. The sizer does not choose them yet, because the
       model gives no kick, and signoff/pending says so.
     - The settling row on the schematic at 20 points, worst 226.6 ns, in the ``signoff run`` on commit 22ed9fa;
       test_a_common_mode_step_recovers_within_a_fifth_of_the_model in tests/test_common_mode.py, 23.5 against
       19.8 ns; test_the_predicted_settling_lies_within_20_percent_of_the_bench in tests/test_step_bench.py; the
       step bench on the extracted cells of that run at the three points and at ss, 125 C, 1.62 V, 209.1 to
       226.4 ns, in the design document.
   * - M2
     - The controlled share of the sinks is no lever, because the part's gm and its gate capacitance grow together.
     - serious
     - The part's length is the lever. At equal W/L a shorter part has a quarter of the gate area at half the
       length, and at sf, 125 C and 1.62 V, where the refresh's kick does not set the figure, the length moved the
       settling from 256.8 to 220.7 ns while Cr and Cc left it between 248.9 and 254.7 ns.
     - The bench study in the design document (section Common-mode loop) and the row above.
   * - C2
     - The sizer bounded nothing with its phase margin estimate, and a 1 pF load sized with 41 degrees predicted.
     - serious
     - The estimate refuses a sizing under the row plus the specification's 3.5 degrees, which covers its largest
       error above the loop bench on the extracted cells, 3.2 degrees. A refusal names the load that the estimate
       would need at its worst point.
     - test_the_phase_margin_bound_just_past_and_just_inside, test_the_needed_load_by_hand and
       test_a_one_picofarad_load_is_refused_with_the_load_that_its_phase_margin_needs in tests/test_sizing.py; the
       loop bench on the extracted cells at 20 points, worst 62.4 degrees, in the ``signoff run`` on commit 22ed9fa.
