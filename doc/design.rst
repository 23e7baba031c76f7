Design of the first integrator
==============================

This document describes what the project has built of the first integrator and the rules that the parts not built
yet must follow. The plan of the whole block is the project's architecture. Findings against the plan, and the test
or run that covers each one, are in the design review.

First-cut sizes
---------------

The two matched cells are drawn from first-cut sizes, ahead of the sizer. ``make first-cut`` runs
``benches/first_cut.sp``, a DC sweep of one 10 um device of each kind at tt and 27 C, and prints the width at which
each device reaches its gm/ID target at its design current.

.. list-table::
   :header-rows: 1

   * - Group
     - Device
     - Bias of the sweep
     - Target
     - Width from the sweep
     - First-cut W, L, fingers
   * - input_pair
     - pfet_01v8
     - VSD 0.4 V, VSB 0
     - gm/ID 15 at 27.5 uA
     - 53.2 um, at VSG 1.03 V
     - 56 um, 0.5 um, 8 per device
   * - sink_fixed and sink_cmfb
     - nfet_01v8
     - VDS 0.25 V, VSB 0
     - gm/ID 13 at 47.5 uA per sink
     - 74.2 um per sink, at VGS 0.68 V
     - 36 um each part, 4 um, 8 per part

Each sink is split evenly between a fixed part on ``vbn`` and a part on ``cmfb`` that the CMFB drives. The fixed
part must stay below the current that the top source and the pair deliver, so that the CMFB can pull the output
common mode up to vcm. The plan's pair of 160 um at L = 1 um, or the same W/L at L = 0.5 um, lies near gm/ID 16 at
25 uA in the same sweep, at the edge of the weak-inversion plateau, so the first cut is narrower.

The sizes live in ``lervik_sizer/sizing/first_cut.py``. A ``Transistor`` holds the width of all fingers of one device,
its length, its finger count and the number of repeated instances (units) it is drawn as. A width that does not
divide into its fingers on the 5 nm grid is refused.

Matched cells
-------------

Both cells are drawn by ``lervik_sizer/layout/cells.py`` from the same primitive, a row of fingers on one diffusion
(``mosfet_row``), and share one scheme.

* A unit is two fingers of one device under a poly head, with its drain between them and its sources at both ends,
  so that neighbouring units share a source.
* Each row is closed by one dummy finger at each end. A dummy's gate, source and drain are tied to the array's
  source by the outer diffusion strip.
* Each row carries its source and drain buses on met2 over the diffusion and its gate buses on met2 above the
  heads. Every net has one met3 column across the whole cell, tied by via2 to its bus in every row, which is also
  the cell's port.
* A tap ring with contacts along its whole length on li and met1 encloses the array, 0.5 um from it. The ring is on
  the array's source net and is tied to the source column by via1 and via2 where the column crosses it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pattern, row by row
     - Ring and well
     - Size
   * - input_pair
     - ABBA, BAAB (A on inp, B on inn), 7 um fingers
     - n-tap on tail, n-well over the whole cell, so that the pair's body is its common source
     - 12.24 by 20.87 um
   * - sink_mirror
     - ABCD, DCBA, DCBA, ABCD (A and C drive drain_p, B and D drain_n; A and B on vbn, C and D on cmfb),
       4.5 um fingers
     - p-tap on vss
     - 47.24 by 29.27 um

The sizes are those of the LEF that ``make`` writes. The netlist writer renders each unit and each dummy as a kit
device with its W, L and nf, repeated as instances, and never with a multiplier.

Device and switch tables
------------------------

``make tables`` sweeps both kit transistors in ngspice with the kit's ``sky130.lib.spice`` at the five process
corners and at -40, 27 and 125 C, one ngspice process and run folder for each corner and temperature, and writes
``build/tables`` and the plots in ``build/plots``. A table that is already current is not swept again.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - VGS (VSG for the pfet)
     - 0 to 1.8 V in 10 mV steps
   * - L
     - 0.15, 0.25, 0.5, 1, 2, 4 and 8 um, each a 5 um wide single finger
   * - VDS
     - 0.1, 0.2, 0.3, 0.4, 0.6 and 0.9 V
   * - VSB
     - 0, 0.2 and 0.4 V

Each point holds ID/W, gm/ID, gds/ID, cgg/W, cdd/W, the threshold, and the gate-referred noise density at 100 kHz
times W L, in V\ :sup:`2` um\ :sup:`2`/Hz. All are magnitudes. The noise comes from one noise analysis at each VGS
and VDS, in which every device's drain current is turned into the output at 1 V/A, so that each device's share of
the output noise is its own drain-current noise. The swept devices have no drain or source area, so cdd/W holds
no junction capacitance. The switch tables hold the on-conductance per um of width of a
0.15 um nfet, a 0.15 um pfet and their transmission gate against node voltage, at gate drives of 1.62 and 1.98 V.

``lervik_sizer.tables.lookup.Tables.lookup`` returns the quantities of a point at a given gm/ID. Along gm/ID it
interpolates each curve with a monotonic cubic (PCHIP) on the branch from the top of the VGS sweep down to the
gm/ID peak. Between grid points it interpolates linearly in log L, VDS, VSB and temperature. A query outside a swept
range raises an error that names its axis. Where a curve folds back, so that one gm/ID is reached at two
inversion levels, a query inside the fold raises an error that names gm_id. ``Tables.worst`` returns the corner and
temperature at which a quantity is worst, least for ID/W and greatest for the others unless told.

``python3 -m lervik_sizer.tables.report`` prints the figures below from the built tables.

.. list-table::
   :header-rows: 1

   * - Device at tt
     - VGS at gm/ID 12, L = 1 um, VDS = 0.4 V, VSB = 0, at -40, 27 and 125 C
   * - nfet_01v8
     - 0.788, 0.731 and 0.654 V
   * - pfet_01v8
     - 1.257, 1.125 and 0.910 V

The tables show four things that the sizer must take into account.

* The kit's ``sf`` section gives the slowest pfet and ``fs`` the slowest nfet. At gm/ID 15, L = 0.5 um and -40 C
  the pfet's VSG is 1.234 V at sf against 1.197 V at ss, and the nfet's VGS is 0.809 V at fs against 0.795 V at ss.
  The worst point of a headroom budget is therefore found by ``Tables.worst`` over all five corners, not taken to be
  ss.
* The pfet's gm/ID against ID/W has a shoulder near gm/ID 17 at 27 C for L of 2 um and more, and at L = 0.15 um the
  curve folds back between gm/ID 14.2 and 15.6 (tt, 27 C, VDS = 0.4 V, VSB = 0), where the lookup refuses.
* The tables are per um of a 5 um finger. At L = 4 um, VDS = 0.25 V and gm/ID 13 a sink of 10 um fingers needs
  74.2 um (``make first-cut``) where the lookup gives 77.8 um, so a width for another finger width carries an error
  of about 5 %.
* The weakest transmission gate at 1.62 V is 0.83 uS/um, at a node of 0.92 V at ss and -40 C, as the plan expects.

Rules for the parts not built yet
---------------------------------

These rules come from the design review and bind the parts when they are built.

* Reset holds the OTA inputs at vcmi through NMOS switches and shorts outp to outn through a transmission gate.
* Every OTA bench biases the inputs at vcmi through a level shift of vcm - vcmi, and runs also at vcmi plus and minus
  the budgeted input common-mode shift, printing the worst figure.
* Cdac is sized so that the sensor range, widened by the spread of Cref at the kit's low and high capacitance
  corners, stays within 80 % of the feedback full scale.
* The specification states a stray capacitance range for cx_sense, and the input common-mode feedback holds the
  sense plates at vcmi.
* The OTA's input error is stored in phase 1 or the OTA is chopped, and its sampled flicker noise is part of the
  noise budget.
* fb_bit is latched inside the block at the start of phase 1, with the clock polarity and the setup and hold times
  stated in the datasheet.
* Settling and balance benches start from steady state at Cx of 0.8 and 1.2 pF, and the balance bench drives the
  feedback branch with D = +1, D = -1 and a changing bit.
