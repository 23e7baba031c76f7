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
