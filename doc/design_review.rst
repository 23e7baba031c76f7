Design review of the first integrator
=====================================

This table holds the findings against the plan of the first integrator and the test or run that covers each one.
Findings 1 to 10 come from the review of the plan made before any design work. Cases B1 to B5 come from the second
review of the plan, which read the plan and the specification without simulating. Cases T1 to T4 were found by the
device tables of this release. Findings R1 to R4 come from the review of the revised plan, which worked cases by hand
and with short ngspice runs on the kit's models. A row whose test does not exist yet says so and names the step of the
plan that adds it. Step numbers are those of the plan's order of work.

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
     - Not built yet. The step bench at ss, -40 C and 1.62 V, which prints the tail current in reset and the input
       common mode of each phase 2, comes with the integrator in step 7.
   * - 2
     - An OTA bench in plain unity-gain feedback puts the inputs at vcm, where the tail is in triode and the loop
       probe reads a false phase margin near 90 degrees. An open-loop bench lets a mismatch offset of a few mV drive
       both outputs to their limits.
     - serious
     - Every OTA bench biases the inputs at vcmi and closes the differential DC loop through a level shift of
       vcm - vcmi. The open-loop benches close it through 1 GH, so that it acts only at DC.
     - Not built yet. The loop, offset and psrr benches print the input common mode, tail current and differential
       output at tt and at ss, -40 C, 1.62 V. They come with the OTA benches in step 4.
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
       UGF at every 125 C point and rejects a sizing above 17.5 MHz. The first-cut pair of this release is 56 um at
       L = 0.5 um for 27.5 uA, which a single-device sweep at tt and 27 C puts at gm/ID 15.
     - Not built yet. A sizing test on the committed table slice, where a narrow pair passes and one twice as wide is
       rejected, comes with the sizer in step 3, and the input_width fault with the OTA layout in step 5.
   * - 5
     - Sinks and top sources sized from their cold saturation voltage leave too little headroom at 125 C, where the
       OTA loses DC gain, UGF and gain at the swing ends.
     - serious
     - Sinks and top sources are sized for their saturation voltage at 125 C, near gm/ID 13 at 27 C with L of 4 um or
       more, and the cascodes near gm/ID 16. The first-cut sinks of this release have L = 4 um.
     - Not built yet. The ac and swing benches on the schematic at ss, 125 C and 1.62 V, within the 20 points of each
       row, come with the OTA benches in step 4.
   * - 6
     - Raising Cref towards the voltage-domain kT/C bound adds sampled noise charge and no signal, because the sensor
       fixes the signal charge, and it breaks the match of Cdac to the sensor range.
     - serious
     - Cref and both balance capacitors equal the nominal Cx. The noise relation is written for charge, where it bounds
       SumC from above and sets the oversampling ratio. The voltage-domain form is derived beside it.
     - Not built yet. A unit test that the derived SNR falls as Cref rises, that Cref stays at the nominal Cx, and that
       an unreachable target is reported with the reachable figure comes with the noise derivation in step 6.
   * - 7
     - The settling budget left out the pair's gate capacitance, the CMFB load and the switches, so the feedback
       factor is lower and the load higher than planned, and the step takes longer than the 250 ns row allows margin
       for.
     - major
     - Cf of about 3 pF and a pair gate capacitance near 0.3 pF (L = 0.5 um) raise the feedback factor to about 0.52.
       The budget counts switch resistance and clock delays.
     - Not built yet. The step bench at ss, 125 C and 1.62 V with Cx = 1.2 pF and the feedback bit adding to the step
       comes with the integrator in step 7.
   * - 8
     - On an extracted netlist the devices are renumbered, so a bench that reads a device's gm fails, a plain deck
       can't read the predictions file, and a signed error against a lone maximum fails whenever the prediction is
       high.
     - major
     - The predict bench measures the OTA's short-circuit transconductance in AC, which the sizer predicts. A post
       script reads the predictions at the run's corner, fails when the row is missing, and prints absolute errors.
     - Not built yet. The predict bench on the extracted netlist, a schematic run that compares the short-circuit Gm
       with the device gm within 5 %, and post-script cases for a missing corner row and a negative error come with
       the OTA benches in step 4.
   * - 9
     - With short sinks and top sources their flicker noise sets the input noise at 100 kHz near 66 to 70 nV/rtHz,
       far above the 25 nV/rtHz stretch row.
     - major (stretch row)
     - Sinks and top sources get L of 4 um or more, and 8 um is in the tables. If the row stays out of reach at 125 C it
       is printed unmet with its best figure.
     - Not built yet. The noise bench on the schematic at tt and 125 C comes with the OTA benches in step 4.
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
     - Not built yet. Cdac is sized in step 6. A cross\_ row runs the balance bench at the low and high capacitance
       corners with Cx at both ends of its range, with the balance bench in step 10.
   * - B2
     - The sense pin cx_sense carries the stray capacitance of pad, bond wire and board. Because the OTA inputs move
       with the input common mode in phase 2, a stray there takes charge from inp alone. With 2 pF of stray the gain
       near Cx = Cref falls to about 0.68, and the feedback factor falls enough to push settling past the row. The
       plan gives no stray range.
     - serious
     - A stray range for cx_sense is stated in the specification, and the input common-mode feedback that holds the
       sense plates at vcmi is built in this release of the integrator. The balance and step benches run at both ends
       of the stray range.
     - Not built yet. The stray range is a key of the specification. The input common-mode feedback comes with the
       integrator in step 7, and the step and balance benches at both ends of the range in steps 7 and 10.
   * - B3
     - The OTA's input noise is sampled in every phase 2 and not cancelled, because phase 1 samples vcmi and not the
       OTA input. Its flicker part, scaled from 25 nV/rtHz at 100 kHz, gives about 22 uV rms in a 2 kHz band, about
       77 dB against the signal charge, while the thermal budget aims at 84 dB.
     - serious
     - The OTA is chopped at fs/2 by an input and an output chopper, and the flicker noise that chopping leaves joins
       the noise budget and the transient noise study.
     - Not built yet. The choppers come with the OTA sizing in step 3, and the budget and study with the noise
       derivation in step 6.
   * - B4
     - No bench drives the feedback branch, so a Cdac branch of the wrong sign or with one side dead passes every row,
       and the plan fixes no time at which fb_bit may change. A bit that changes at the start of phase 2 leaves the
       drive plates where they were and delivers no feedback charge.
     - serious
     - fb_bit is latched inside the block at the start of phase 1, with the clock polarity and the setup and hold times
       stated. The balance bench adds cases with D = +1, D = -1 and a changing bit.
     - Not built yet. The latch comes with the clock generator in step 7 and the balance cases with the balance bench
       in step 10.
   * - B5
     - The OTA benches hold the inputs at vcmi, which gives the tail more headroom than use leaves when the input common
       mode rises with Cx = 1.2 pF. The step bench's 0.6 V step can't arise from any Cx in range, since at 1.62 V and
       Cf = 3 pF the sensor and the bit together move the output by at most about 0.24 V a period.
     - major
     - The OTA benches run also at vcmi plus and minus the budgeted common-mode shift and print the worst figure.
       Settling and balance run from steady state at Cx of 0.8 and 1.2 pF.
     - Not built yet. The shifted OTA benches come with step 4, and the steady-state step and balance cases with
       steps 7 and 10.
   * - T1
     - The plan takes ss as the worst process corner of the tail headroom and of the hot output stage. In the kit's
       tables the pfet is slowest at sf and the nfet at fs: at gm/ID 15, L = 0.5 um and -40 C the pair's VSG is
       1.234 V at sf against 1.197 V at ss.
     - major
     - The sizer takes the worst corner of each budget from the tables over all five corners. The signed-off rows
       already run at all five corners.
     - The worst-corner helper and its tests in tests/test_tables.py. The sizing that uses it comes in step 3.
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
     - None in this release. The sizer will either sweep the finger width it draws or size from a table of that
       width, and the predict rows check the result.
     - Not built yet. The predict bench comes with the OTA benches in step 4.
   * - T4
     - The plan budgets 0.2 V of tail headroom at ss, -40 C and 1.62 V with Cx = 1.2 pF, from a pair VSG of 1.16 V. The
       tables give the pair (gm/ID 15, L = 0.5 um, VSB = 0) a VSG of 1.197 V at ss and 1.234 V at sf, -40 C, which
       leaves 1.62 - 0.15 - 0.11 - 1.234 = 0.126 V. A tail at gm/ID 10 to 12 needs about 0.18 V plus the plan's
       50 mV of margin. Lowering vcmi to 0.1 V, the plan's answer to this risk, gains only 50 mV.
     - serious
     - Open. The input common-mode feedback of case B2 would remove the 0.11 V common-mode shift and leave 0.236 V at
       sf. Without it the pair needs a lower VSG or the tail a higher gm/ID, which the sizer must weigh against the
       width fault and the UGF row.
     - Not built yet. The headroom check of the sizer at its worst point comes in step 3, and the OTA benches at vcmi
       plus the shift (case B5) in step 4.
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
     - Not built yet. A simulation of one drawn unit at the typical, low and high capacitance corners, held against
       the sizer's spread factor within 1 %, comes with the MiM primitive and the capacitor sizing in step 6. The
       cross\_ balance rows at both capacitance corners with Cx at both ends of its range come with the balance bench
       in step 10.
   * - R3
     - The phase 1 sense switch samples its noise onto Cx and the stray on cx_sense together, and phase 2 moves that
       charge to Cf, so the noise charge is kT (Cx + Cs). At Cx = 1.2 pF and 1 pF of stray SumC is 6.65 pF, not
       5.4 pF, which costs 0.9 dB of SNR, and 1.5 dB with 2 pF of stray.
     - serious
     - SumC in the derivation holds the stray at the top of its range and the junction capacitance of the sense node,
       and the oversampling ratio is set from it.
     - Not built yet. A unit test in which SumC and the predicted SNR move with the stray by the worked figures, 0.9 dB
       at 1 pF, and the ktc bench with the stray in place come with the noise derivation in step 6.
   * - R4
     - The new order of work left the step numbers of this table and of the pending list naming the wrong steps.
     - minor
     - Every step number in this table and in signoff/pending follows the plan's new order of work.
     - This renumbering.
