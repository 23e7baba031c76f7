Design of the first integrator
==============================

This document describes what the project has built of the first integrator and the rules that the parts not built
yet must follow. The plan of the whole block is the project's architecture. Findings against the plan, and the test
or run that covers each one, are in the design review.

OTA sizing
----------

``python3 -m lervik_sizer size``, which ``make`` runs, sizes the whole OTA from the specification, the limits and the
device tables. It writes ``build/sizing/report.md`` and ``build/predictions.csv`` and prints the report. The sizes,
constraints and predictions in this section were made by ``python3 -m lervik_sizer size`` on the default
specification, and are copied from ``build/sizing/report.md`` of that run.

Circuit
~~~~~~~

The OTA is the fully differential folded cascode of the plan, with a PMOS input pair. The pair takes its gates from
the input ports through an input chopper of four NMOS switches. Each folding sink is split into a fixed part on
``vbn`` and a part on ``cmfb`` that the CMFB drives. An output chopper of four NMOS switches sits between the folding
nodes and the sources of the NMOS cascodes. PMOS cascodes join each output to its top source. The pair is the
``input_pair`` cell, the sinks are ``sink_mirror``, and the two top sources with the tail are ``source_mirror``. The
``ota`` cell holds these three, the choppers, the cascodes and the bias network.

.. list-table::
   :header-rows: 1

   * - Port of ota
     - Use
   * - inp, inn
     - inputs, to the pair's gates through the input chopper
   * - outp, outn
     - outputs
   * - cmfb
     - gate of the CMFB part of the sinks, driven by the cmfb cell
   * - vbn
     - gate of the fixed part of the sinks, out to the cmfb cell's refresh capacitors
   * - ibias
     - 10 uA into the pin
   * - chop, chop_b
     - chopper clocks, in antiphase
   * - vdd, vss
     - supply

The bias comes from ``ibias``, which feeds an NMOS diode. NMOS mirrors of that diode pull 10 uA each from the PMOS
diode of the top sources (``vbp``), from the PMOS diode of the tail (``vbt``) and from the PMOS cascode bias. A PMOS
source on ``vbp`` feeds the NMOS cascode bias with 10 uA. Each mirror's reference runs at the current density of the
devices that it biases.

Each cascode bias is a wide-swing stack, a replica diode of its cascode at the cascode's current density on a device
in triode that shares its gate. The triode device sets how far the cascode's source sits from its rail. The sizer
chooses it so that the two budgets that the bias voltage trades have equal margins at their worst points. For the
PMOS cascodes these are the top-source headroom and the output high budget. For the NMOS cascodes they are the
folding node's headroom against the lower of the pair drain and output low budgets.

The sinks and the CMFB take ``vbn`` from a replica of the sinks at 5 uA, fed by a PMOS source on ``vbp``, under a
replica of the NMOS cascode, so that the replica's drain sits near the folding node. ``vbn`` can't be taken from the
diode on ``ibias``, because a subcircuit can't join its ``ibias`` and ``vbn`` ports (case S3).

Bias devices narrower than the wide finger span of the tables are drawn as single-finger instances of the narrow
finger, 2.5 um, because the kit models narrow devices differently with nf (case S1).

The ``cmfb`` cell is the switched-capacitor CMFB of the plan. On each side Cc is four and Cr one MiM unit of
0.05 pF, a square of 4.85 um, chosen for the common-mode loop (see Common-mode loop). Its transmission gates are sized
from the switch tables at their weakest point over the corners and both temperature ends at 1.62 V, so that Cc and Cr
together settle within ten time constants in one phase through two gates in series.

.. list-table::
   :header-rows: 1

   * - Port of cmfb
     - Use
   * - outp, outn
     - OTA outputs, on Cc and, in phase 2, on Cr
   * - cmfb
     - control node, to the CMFB part of the sinks
   * - vcm, vbn
     - the levels between which Cr is charged in phase 1
   * - phi1, phi1_b, phi2, phi2_b
     - the two phases and their complements
   * - vdd, vss
     - supply

Method
~~~~~~

The sizer, ``Sizer`` in ``lervik_sizer/sizing/ota.py``, takes each group's width from ID/W at tt and 27 C at its
gm/ID target, on the table of the finger width that it draws.

.. list-table::
   :header-rows: 1

   * - Group
     - gm/ID target
     - L
     - VDS of the lookup
   * - tail
     - 12
     - 1 um
     - 0.2 V
   * - input pair, first guess
     - 15
     - 0.5 um
     - 1.0 V
   * - folding sinks
     - 13
     - chosen, see below
     - 0.25 V
   * - top sources
     - 13
     - 4 um
     - 0.25 V
   * - NMOS and PMOS cascodes
     - 16
     - 0.5, 0.7 or 1 um
     - 0.5 V

The cascodes carry 20 uA. Each sink carries the pair's current and the cascode's, split evenly between its fixed
and its CMFB part. The matched arrays share a source between neighbouring units, so every unit of the pair and of
the sinks has an even finger count. The sinks take the shortest length of their choice whose drawable width keeps
their gm/ID inside the choice, which is 5.6 um here (case S4). The part on cmfb takes the specification's
controlled length, 2.8 um, at the width described under Common-mode loop.

The pair's current and width are chosen together, for the specification alone. The current runs from 25 to 30 uA in
steps of 1.25 uA, and the width is four units of two or four fingers, each finger from 7.05 to 14.1 um in steps of
0.25 um. Of the pairs whose gm/ID at tt and 27 C lies inside their choice and whose supply current, with the
allowances, stays within 180 uA at every 125 C point, the sizer keeps the one with the best least margin of the
unity-gain target and the settling need over every 125 C point. When no pair meets the target, the refusal names
the pair current and the supply current that the target would need, scaled from the fastest pair of the range at
its gm/ID, and the limit. With a 4 pF load that is about 48 uA in each side of the pair and 217 uA of supply. The
pair and the rest of the OTA depend on each other, so they are sized again in turn, up to four rounds, until the pair
no longer changes. The cascode lengths are tried from 0.5 um up, and the first length
whose sizing meets every constraint is kept.

The output chopper is sized for a drop of 10 mV at the cascode current and the input chopper for a pole at ten times
the unity-gain target with the pair's gate capacitance, both at the weakest switch over the corners and temperature
ends, and neither under the smallest switch of 0.42 um.

The operating point of every condition is solved from the tables. The conditions are the five corners at 1.62 and
1.98 V and at -40 and 125 C, and 1.8 V at 27 C for each corner. Each solution holds the bias network, the output
branches with the outputs at vcm and at vcm plus and minus a quarter of the swing row, the tail and the pair with the
inputs at ``vcmi``, and the CMFB gate that balances each output branch. Node voltages are taken to the nearest
10 mV. The saturation voltage of a device is 2/(gm/ID). Every constraint is then taken at its worst point with
``pick_worst``.

Junctions and wiring
~~~~~~~~~~~~~~~~~~~~

Every diffusion stripe of a finger row is 0.42 um wide, at the row's ends as between gates, and as tall as the
finger. Its area is 0.42 W and its perimeter 2 (W + 0.42), gate edges included, as the kit's models take it with
permod = 1 and as Magic extracts it. A stripe between two units is shared equally by them, and a stripe at a row end
or between two fingers of one unit is the unit's own. A unit's stripes alternate from a source at its left, so an
odd unit ends on its drain.

``lervik_sizer/layout/junctions.py`` holds the rule. Each drawing records its finger rows, and ``of_sizes`` draws
every cell of the sizes and gives each group its drawn drain and source areas and perimeters, shared by fingers among
the group's netlist devices. The netlist writer puts them on every kit MOSFET as ad, as, pd and ps. The table sweeps
give each swept device one finger between two others, half of each stripe beside it, and store cdd_w as ngspice's
cdd plus capbd and cgdo, because ngspice keeps the drain junction and the gate-drain overlap out of cdd. The sizer's
loads take cdd_w, so the outputs, the folding nodes and the PMOS cascode sources carry the junctions and overlaps.

Extraction adds the wiring. The specification's allowances are the parasitic capacitance of each net in the extracted
``ota`` and ``cmfb`` of ``signoff run signoff/first_integrator.toml --only pex`` on commit 439dfea, summed over every
capacitor on the net.

=============  ================  ==========  ==============
Allowance      Net               Extracted   Specification
=============  ================  ==========  ==============
wiring         outp, ota + cmfb  86.7 fF     87 fF
fold_wiring    fold_p            145.2 fF    145 fF
top_wiring     top_p             145.7 fF    146 fF
chop_wiring    chop              95.4 fF     96 fF
=============  ================  ==========  ==============

chop_wiring is the larger of chop (95.4 fF) and chop_b (84.3 fF) in the extracted ``ota`` of the ``signoff run`` on
commit ddbd823, and loads the chop lines of the clock benches. ``python3 -m lervik_sizer symmetry`` holds every
allowance against the extraction of the last ``signoff run``: each side of its nets summed over the extracted ``ota``
and, for the outputs, the ``cmfb``, and it fails where an allowance lies more than 10 % under the larger side, so
that an allowance measured once cannot go stale unnoticed (finding O1 of the fourth review). In the CI run on commit
f17c2c4 it gave these figures.

===========  ======================  ===============  =============  ================
Allowance    Nets                    Extracted        Specification  Under the larger
===========  ======================  ===============  =============  ================
wiring       outp, outn, ota + cmfb  87.9, 88.2 fF    87 fF          1.3 %
fold_wiring  fold_p, fold_n          153.7, 151.7 fF  145 fF         5.7 %
top_wiring   top_p, top_n            144.8, 145.3 fF  146 fF         0.5 % over
chop_wiring  chop, chop_b            95.4, 84.3 fF    96 fF          0.6 % over
===========  ======================  ===============  =============  ================

The folding nodes carry 8.5 fF more than in the extraction of commit 439dfea that set their allowance, which is
inside the band.

Sizes
~~~~~

W is the width of all fingers of one device, and units are the repeated instances that it is drawn as. The pair and
each part of the sinks have one device on each side, and their rows give the size of one device, as do the top
sources and the PMOS cascodes. The tail, the top sources, the PMOS cascodes and the two bias sources on vbp are drawn
in units of two fingers, so that their rows interdigitate. A dummy row gives all the dummies of its rows, one finger
at each row end.

==================  ============  ======  ======  =======  =====  ============  =================
Group               Device        W (um)  L (um)  Fingers  Units  Current (uA)  gm/ID at tt, 27 C
==================  ============  ======  ======  =======  =====  ============  =================
tail                pfet_01v8     80.94   1       6        3      57.50         11.9
input_pair          pfet_01v8     80.4    0.5     8        4      28.75         16.0
sink_fixed          nfet_01v8     56.4    5.6     8        4      24.37         13.2
sink_cmfb           nfet_01v8     33.12   2.8     4        2      24.37         13.2
nmos_cascode        nfet_01v8     7.86    0.5     1        1      20.00         16.1
pmos_cascode        pfet_01v8     51.6    0.5     4        2      20.00         16.0
top_source          pfet_01v8     156.24  4       12       6      20.00         13.0
bias_reference      nfet_01v8     23.14   5.6     2        1      10.00         13.3
bias_sink_top       nfet_01v8     23.14   5.6     2        1      10.00         13.3
bias_sink_tail      nfet_01v8     23.14   5.6     2        1      10.00         13.3
bias_sink_cascode   nfet_01v8     23.14   5.6     2        1      10.00         13.3
bias_top            pfet_01v8     78.12   4       6        3      10.00         13.1
bias_source         pfet_01v8     78.12   4       6        3      10.00         13.1
bias_tail           pfet_01v8     14.075  1       1        1      10.00         11.9
bias_vbn_source     pfet_01v8     39.06   4       3        1      5.00          13.1
bias_vbn            nfet_01v8     11.57   5.6     1        1      5.00
bias_nmos_cascode   nfet_01v8     5       0.5     2        2      10.00         16.4
bias_pmos_cascode   pfet_01v8     25.8    0.5     2        1      10.00         15.8
bias_vbn_cascode    nfet_01v8     2.5     0.5     1        1      5.00
bias_pmos_triode    pfet_01v8     2.5     0.805   1        1      10.00
bias_nmos_triode    nfet_01v8     2.5     4.425   1        1      10.00
chopper_input       nfet_01v8     0.48    0.15    1        1
chopper_output      nfet_01v8     3.45    0.15    1        1
cmfb_switch_n       nfet_01v8     2.215   0.15    1        1
cmfb_switch_p       pfet_01v8     2.215   0.15    1        1
input_pair_dummy    pfet_01v8     40.2    0.5     4        4
sink_dummy          nfet_01v8     14.1    5.6     2        2
sink_cmfb_dummy     nfet_01v8     16.56   2.8     2        2
top_source_dummy    pfet_01v8     52.08   4       4        4
tail_dummy          pfet_01v8     26.98   1       2        2
pmos_cascode_dummy  pfet_01v8     25.8    0.5     2        2
nmos_cascode_dummy  nfet_01v8     15.72   0.5     2        2
bias_mirror_dummy   nfet_01v8     23.14   5.6     2        2
bias_source_dummy   pfet_01v8     26.04   4       2        2
cmfb_cc             cap_mim_m3_1  4.85    4.85             4
cmfb_cr             cap_mim_m3_1  4.85    4.85             1
==================  ============  ======  ======  =======  =====  ============  =================

Constraints
~~~~~~~~~~~

Each constraint compares a figure with its limit at every condition and is reported at the point of least margin.
The headroom budgets keep 50 mV of margin and the gain rows 2 dB. A constraint that refuses fails the sizing when it
is missed, and one that refuses nothing is only reported.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Figure and limit
   * - tail headroom
     - the tail's VSD with the inputs at vcmi plus the ICMFB's residual of 20 mV, against the tail's saturation
       voltage and the margin
   * - folding node
     - the folding node after the chopper's drop, against the sink's saturation voltage and the margin
   * - pair drain
     - the folding node, against vcmi less the residual plus the pair's threshold, less the margin
   * - top source headroom
     - the top source's VSD, against its saturation voltage and the margin
   * - output high
     - the output at vcm plus a quarter of the swing row, against the PMOS cascode's source less its saturation
       voltage and the margin
   * - output low
     - the output at vcm less a quarter of the swing row, against the NMOS cascode's source plus its saturation
       voltage and the margin
   * - vcmi window, low end and high end
     - vcmi, against the lowest vcmi at which the pair's drains stay saturated and the highest at which the tail
       does, the two ends of the window that the budgets allow
   * - bench common mode, low end and high end
     - vcmi less and plus the 50 mV of case B5, against the same two ends
   * - supply current
     - the OTA, its bias and ibias, with allowances of 10 uA for the ICMFB, 9 uA for the drive plates and 5 uA for
       the clock, against the specification's sizing budget of 180 uA
   * - unity-gain frequency
     - the short-circuit transconductance over 2 pi times the load of the GBW prediction, at every 125 C point,
       against the ugf row plus 10 %
   * - quartered-width UGF
     - the same with a quarter of the pair's width at the same current, at every 125 C point, against the ugf row.
       It refuses nothing, because a design is never made weaker so that a fault gets caught
   * - phase margin
     - 90 degrees less the phase of the poles at the folding node and at the PMOS cascode's source at the unity-gain
       frequency, each node with its junctions, gate capacitance and wiring allowance, against the phase_margin row
       plus the specification's allowance for the estimate's error (finding C2). A refusal names the load on each
       output at which the estimate would meet the bound at its worst point
   * - settling
     - the plan's settling budget with Cx and the stray at the top of their ranges, against the settling row
   * - DC gain
     - the transconductance times the output resistance at vcm, against the dc_gain row plus the gain margin
   * - gain at the swing ends
     - the same with the mean output resistance at the two swing ends, against the swing_gain row plus the gain
       margin
   * - CMFB fixed part
     - the fixed part's share of the current that the pair and the top source deliver, against 100 %
   * - output common-mode offset
     - the CMFB gate's distance from vbn, against the cm_error stretch row

The settling budget takes the time constant to 0.1 % and adds 20 ns of slewing and 15 ns of switching. The time
constant is the load, with Cf and Cin in series added to it, over the feedback factor Cf/(Cf + Cin) times the
transconductance. Cin counts Cx and the stray at the top of their ranges, Cref, Cdac, Cicm, the input parasitic of
0.2 pF, the pair's gate capacitance and the junctions of the switches on the input and its sense plates. Cf, Cdac and
Cicm are those that the integrator's sizing chooses (see Integrator capacitors and switches), and the pair search
takes the most Cf units that the specification allows.

===========================  ============  ===============  =================  ===========  =======
Constraint                   Figure        Limit            Worst point        Margin       Refuses
===========================  ============  ===============  =================  ===========  =======
tail headroom                0.280 V       >= 0.191 V       sf, -40 C, 1.62 V  0.088 V      yes
folding node                 0.182 V       >= 0.179 V       ff, -40 C, 1.62 V  0.003 V      yes
pair drain                   0.293 V       <= 0.859 V       fs, 125 C, 1.98 V  0.566 V      yes
top source headroom          0.204 V       >= 0.178 V       sf, -40 C, 1.62 V  0.026 V      yes
output high                  1.110 V       <= 1.140 V       fs, 125 C, 1.62 V  0.030 V      yes
output low                   0.510 V       >= 0.499 V       ss, 125 C, 1.62 V  0.011 V      yes
vcmi window, low end         0.150 V       >= -0.416 V      fs, 125 C, 1.98 V  0.566 V      yes
vcmi window, high end        0.150 V       <= 0.238 V       sf, -40 C, 1.62 V  0.088 V      yes
bench common mode, low end   0.100 V       >= -0.416 V      fs, 125 C, 1.98 V  0.516 V      no
bench common mode, high end  0.200 V       <= 0.238 V       sf, -40 C, 1.62 V  0.038 V      no
supply current               177.9 uA      <= 180.0 uA      fs, 125 C, 1.98 V  2.1 uA       yes
unity-gain frequency         24.04 MHz     >= 22.00 MHz     ss, 125 C, 1.62 V  2.04 MHz     yes
quartered-width UGF          18.77 MHz     <= 20.00 MHz     ff, 125 C, 1.98 V  1.23 MHz     no
phase margin                 63.2 degrees  >= 58.5 degrees  ff, -40 C, 1.62 V  4.7 degrees  yes
settling                     224.2 ns      <= 250.0 ns      ss, 125 C, 1.62 V  25.8 ns      yes
DC gain                      69.5 dB       >= 62.0 dB       ff, 125 C, 1.62 V  7.5 dB       yes
gain at the swing ends       67.1 dB       >= 56.0 dB       ff, 125 C, 1.62 V  11.1 dB      yes
CMFB fixed part              51.3 %        <= 100.0 %       sf, -40 C, 1.62 V  48.7 %       yes
output common-mode offset    0.006 V       <= 0.020 V       sf, 125 C, 1.62 V  0.014 V      no
===========================  ============  ===============  =================  ===========  =======

The budgets allow vcmi from -0.416 V, bound at fs, 125 C and 1.98 V, to 0.238 V, bound at sf, -40 C and 1.62 V. The
folding node has the least margin of the budgets, 3 mV over its 50 mV of headroom margin.

Predictions
~~~~~~~~~~~

The predictions go to ``build/predictions.csv`` with one row for each condition and the columns process, vdd, temp,
gm_us, gbw_mhz, supply_ua and quartered_gbw_mhz. They predict what the predict bench measures.

* gm_us is the short-circuit transconductance, one output's AC current over half the differential input, so that it
  compares with one pair device's gm.
* gbw_mhz is that transconductance over 2 pi times the load on each output in phase 2, which the predict bench
  holds. The load is the 2 pF of the bench, the CMFB capacitors, the closed switch from the output to its refresh
  capacitor with the open switch on that capacitor's plate, the cascode drains with their junctions and overlaps,
  and the wiring allowance, because signoff runs the predict bench on the extracted cells. Each cascode's source
  follows the output by the cascode's gds over its source conductance, about 1 %, so the load also holds that share
  of the folding node's and the PMOS cascode source's capacitance.
* supply_ua is the current from vdd of the OTA with its bias and the 10 uA of ibias drawn from vdd.
* quartered_gbw_mhz is the GBW with a quarter of the pair's width, given at 125 C only. It shows whether the ugf
  row can catch the input_width fault, and refuses nothing.

======  =======  ===============  =======  =========  ===========  ===================
Corner  VDD (V)  Temperature (C)  Gm (uS)  GBW (MHz)  Supply (uA)  Quartered GBW (MHz)
======  =======  ===============  =======  =========  ===========  ===================
tt      1.62     125              361.2    24.15      151.3        18.26
tt      1.98     125              369.0    24.69      153.6        18.59
ss      1.62     125              359.9    24.04      151.1        18.08
ss      1.98     125              367.7    24.59      153.5        18.42
ff      1.62     125              361.7    24.20      151.5        18.38
ff      1.98     125              370.4    24.81      153.9        18.77
sf      1.62     125              360.0    24.07      151.0        18.19
sf      1.98     125              368.0    24.62      153.4        18.53
fs      1.62     125              362.5    24.23      151.6        18.31
fs      1.98     125              370.0    24.76      153.9        18.64
======  =======  ===============  =======  =========  ===========  ===================

Three second calculations in ``tests/test_sizing.py`` check the predictions at tt, 27 C and 1.8 V.

.. list-table::
   :header-rows: 1

   * - Test
     - Compares
     - Bound
   * - test_predicted_gbw_against_gm_over_two_pi_c_worked_by_hand
     - the predicted GBW and transconductance against a hand sum from the tables
     - 1 %
   * - test_predicted_pair_gm_against_a_direct_operating_point
     - the pair's gm against a direct ngspice operating point
     - 3 %
   * - test_predictions_against_the_sized_ota_in_ngspice
     - the sized OTA in ngspice, with the CMFB gate swept to balance and the outputs at vcm, against the predicted
       supply current and transconductance
     - 3 %, with 0.02 % for the supply current and 0.2 % for the transconductance measured

Common-mode loop
~~~~~~~~~~~~~~~~

The output common-mode loop decides the step's last 0.1 % at the cold points (findings M1 and M2 of the design
review). Each refresh in phase 2 kicks the output common mode, the input common mode follows through Cf, and the
stray on cx_sense, which only inp carries, turns the recovery into differential error.
``lervik_sizer/sizing/common_mode.py`` models the loop of one side. The control node sees Cc, with Cr beside it in
phase 2, in series with the gates of the part on cmfb and the CMFB's switches on that node, so that an output step
reaches it divided by k = C_coupling / (C_coupling + C_gate). The part turns the node's movement into output current through the
folded cascode, and the time constant is

  tau = (C_output + C_coupling C_gate / (C_coupling + C_gate)) / (gm k)

where gm is the part's transconductance from the tables at its operating point and C_output the sizer's load
without the CMFB's capacitors, with Cf in series with the input. The sizing report prints the slowest point of each
phase, 47.1 ns in phase 2 and 53.9 ns in phase 1 with the sizes above. The model gives no kick, so the settling
budget still leaves the recovery out.

``tests/test_common_mode.py`` holds the model to a second simulation, ``tests/cases/cm_step.sp``: the ``ota`` with
its ``cmfb`` in phase 2, in unity-gain feedback through the benches' level shift, loses equal charges from both
outputs, and the output common mode recovers to 1/e of its step. At ss, -40 C and 1.62 V on the schematic the bench
gave 23.5 ns against the model's 19.8 ns, inside the test's 20 %. The sizes before this change gave 55.0
against 48.6 ns.

The levers were found on the step bench at the three points where the schematic missed the settling row, with the
netlists of commit fd03d05 copied and the CMFB's capacitors and the part on cmfb edited by hand, its W/L kept, each
with ``signoff sim signoff/first_integrator.toml step --schematic``. The figures are settle_ns.

===========================================  =================  =================  =================
Change against Cc 0.2 pF, Cr 0.1 pF, 5.6 um  ss, -40 C, 1.62 V  sf, -40 C, 1.62 V  sf, 125 C, 1.62 V
===========================================  =================  =================  =================
none                                         300.0              278.8              256.8
Cc 0.4 pF                                    270.3              245.8              248.9
Cc 0.6 pF                                    250.5              234.4              248.9
Cc 0.4 pF, Cr 0.2 pF                         350.5              296.7              249.5
part on cmfb at 4.0 um                       287.2              256.5              242.3
part on cmfb at 2.8 um                       259.0              228.3              227.2
part on cmfb at 2.0 um                       242.0              209.6              220.7
part on cmfb at 1.4 um                       228.0              193.2              219.0
Cr 0.05 pF                                   223.1              205.1              254.7
Cr 0.025 pF                                  180.5              163.3              253.1
Cr 0.05 pF, 4.0 um                           236.6              240.1              250.0
Cr 0.05 pF, 2.8 um                           205.8              208.9              228.6
Cr 0.05 pF, 2.0 um                           189.7              191.0              220.0
Cr 0.025 pF, 2.8 um                          191.3              197.1              229.8
Cr 0.025 pF, 2.0 um                          173.9              187.4              219.9
Cc 0.4 pF, 4.0 um                            250.1              225.7              236.8
Cc 0.4 pF, 2.8 um                            228.2              212.0              230.8
Cc 0.3 pF, 2.0 um                            226.7              205.7              225.1
Cc 0.3 pF, 2.8 um                            243.0              215.7              229.0
===========================================  =================  =================  =================

At the cold points the refresh's kick sets the figure. It follows Cr / (Cc + Cr): a smaller Cr helps most, a larger
one hurts, and a larger Cc helps less because it also loads the outputs. At sf, 125 C and 1.62 V the kick does not
set it: Cr of 0.05 and 0.025 pF and Cc of 0.4 and 0.6 pF leave it between 248.9 and 254.7 ns, while the part's
length alone moves it from 256.8 to 220.7 ns. The hot point is therefore set by the loop's bandwidth, which the
part's gate capacitance, falling with the square of its length, limits there.

The design takes Cr of one unit of 0.05 pF, Cc of four such units, still 0.2 pF, and the part on cmfb at 2.8 um in
two units a side. The specification holds the three as inputs of its ``[cmfb]`` table, chosen from the study above,
so they are not yet sizing variables that the model chooses. At the fixed part's current density a 2.8 um part
needs about 12 mV more gate voltage than vbn, the gate voltage of the fixed part's replica, so with W/L kept the
refresh left the output common mode 13 to 51 mV off vcm and the reset held it up to 190 mV high at ss, -40 C and
1.62 V. The sizer therefore takes the part's width at the density at which it carries its current at the fixed
part's gate voltage at tt and 27 C, 33.12 um in fingers of 8.28 um, and the output common mode then stays within
the cm_error row.

In the ``signoff run`` on commit 22ed9fa the settling row holds at all 20 points on the schematic, worst 226.6 ns at
sf, 125 C and 1.62 V, and cm_error lies between 1.6 and 7.4 mV. The sizer's settling budget, 166.7 ns at ss, -40 C
and 1.62 V, lies 18.7 % under the step bench's 205.0 ns there in the last run of ``tests/test_step_bench.py``.
Once, outside CI, the step bench ran with the extracted ``ota`` and ``cmfb`` of that run in place of their schematics
(``signoff sim signoff/first_integrator.toml step --schematic`` in a copy of the project with those two netlists
copied over the built ones) at the three points where the schematic missed before and the two slowest after.

==================  ==================  ==================  ==================
Point               Schematic (ns)      Extracted (ns)      cm_error (mV)
==================  ==================  ==================  ==================
ss, -40 C, 1.62 V   205.3               219.4               12.0
sf, -40 C, 1.62 V   213.8               209.1               0.9
sf, 125 C, 1.62 V   226.6               226.4               6.1
ss, 125 C, 1.62 V   218.0               219.9               2.7
==================  ==================  ==================  ==================

The shorter part costs input noise at 100 kHz: its flicker noise on 92.7 um2 of gate, against 316 um2 before, takes
38.2 % of the output noise at ss, 125 C and 1.62 V in that run's noise post, and input_noise rose from 30.5 to
33.2 nV/rtHz, a stretch row missed before and after.

Phase margin
~~~~~~~~~~~~

The phase margin estimate refuses a sizing under the phase_margin row plus the specification's ``margins.phase`` of
3.5 degrees (finding C2). That allowance covers the estimate's largest error above the loop bench, 3.2 degrees at
ss, 125 C and 1.62 V on the extracted cells of the ``signoff run`` on commit 22ed9fa. On the schematic, in
``signoff sim signoff/first_integrator.toml loop --schematic`` on the same commit, the estimate lies 5.1 to
10.4 degrees under the bench, because the schematic has no wiring on the folding nodes. The sizes give 63.2 degrees
at ff, -40 C and 1.62 V against the bound of 58.5, and the loop bench 62.4 degrees on the extracted cells at fs,
-40 C and 1.62 V. A 1 pF load, ``tests/cases/specifications/load_1pf.toml``, is refused with 45.4 degrees and the
load that the estimate would need there, 2.004 pF on each output against 1.377 pF.

Refusal and speed
~~~~~~~~~~~~~~~~~

A refused sizing prints every missed constraint with its figure, limit, worst point and margin, removes any earlier
report and predictions, writes nothing and exits with status 1. ``make bench-size`` runs the sizing step five times
on one core from built tables and prints the median, 5.44 s in its last run with the integrator's capacitors and
switches, with single runs of 4.34 to 6.02 s.

Integrator capacitors and switches
----------------------------------

The same run of ``python3 -m lervik_sizer size`` sizes the capacitors and switches of the integrator around the OTA,
and ``python3 -m lervik_sizer netlist`` writes them as the cells ``capacitor_array`` and ``switches``. The figures in
this section are copied from ``build/sizing/report.md`` of that run. Neither cell is drawn yet, so each device of
``switches`` takes the junctions of a row of its own. The ICMFB that sets ``vicm`` has a section of its own below.

Circuit
~~~~~~~

Both plates of every input capacitor are switched. All sense plates of one input are joined, on inp as ``sense_p``,
which is the pin ``cx_sense``, and on inn as ``sense_n``. In phase 1 the sense plates sit at vcmi and the drive plates
at their phase 1 levels. In phase 2 the sense plates join the OTA inputs and the drive plates move. The sense-plate
switches take the early phases, so that they open before the drive switches (bottom-plate sampling).

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Plates, top and bottom
     - Drive plate in phase 1 and phase 2
   * - Cx (off the chip)
     - sense_p, cx_drive
     - vrefn through drive_down on phi1, vrefp through drive_up on phi2_b
   * - Cref
     - sense_p, cref_drive
     - vrefp through drive_up on phi1_b, vrefn through drive_down on phi2
   * - Cbal_up
     - sense_n, bal_up_drive
     - as Cx
   * - Cbal_down
     - sense_n, bal_down_drive
     - as Cref
   * - Cdac, one on each input
     - sense_p or sense_n, dac_p_drive or dac_n_drive
     - vrefp through dac_up or vrefn through dac_down, on the four lines that the clock generator sets from the
       latched bit
   * - Cicm, one on each input
     - sense_p or sense_n, icm_p_drive or icm_n_drive
     - vicm through a transmission gate on phi1, vcm through one on phi2
   * - Cf, one on each side
     - inp and outn, inn and outp
     - none

Each unit's top plate faces the sense plate or the OTA input, and its bottom plate, with the larger parasitic to the
substrate, a driven node. ``sample_switch`` holds each sense plate at vcmi on phi1e, and ``transfer_switch`` joins it
to its input on phi2e. While ``reset`` is high, ``reset_input`` holds both inputs at vcmi, a ``reset_output``
transmission gate holds each output at vcm and ``reset_cmfb`` holds the CMFB's gate at vbn, so that each Cf takes its
working charge Cf (vcmi - vcm) (finding 1) and the CMFB starts at its working point (finding G1 of the design
review).

Capacitors
~~~~~~~~~~

Every capacitor is a whole number of one MiM unit of 11.03 by 11.03 um, 0.2500 pF at the kit's typical corner. The
kit's model of the unit gives -12.5 % at its low capacitance corner and +13.4 % at its high one (R2). Cref and both
balance capacitors equal the nominal Cx, four units. Cdac is the plan's one unit. Cicm is the fewest units, up to
``capacitors.icmfb_most``, that keep vicm at least ``capacitors.vicm_rail`` inside the rails. Cf is the fewest units,
up to ``capacitors.feedback_most``, that meet both the output step and the settling target.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Figure and limit
   * - feedback use
     - the sensor range's share of the feedback full scale, \|Cx - Cref\| / (2 Cdac), at each end of the Cx range and
       each capacitance corner, where Cref and Cdac spread together and Cx does not, against
       ``sensor.feedback_use``
   * - vicm rail distance
     - the least distance of vicm from either rail. The ICMFB balances the charge Vref (Cx - Cref) that Cx and Cref
       inject, and the charge that its residual of either sign leaves on every capacitor of the sense plates with the
       stray, by 2 Cicm (vicm - vcm). It is taken at both supply ends, each capacitance corner and both ends of the Cx
       and stray ranges, against ``capacitors.vicm_rail``
   * - output step
     - the largest differential output step of a period, Vref (\|Cx - Cref\| + 2 Cdac) / Cf, against half the swing
       row. A bit that follows the output's sign keeps the output within one such step of zero (finding L1)
   * - settling target
     - the settling budget of the OTA sizing with these capacitors, the switches' junctions on the input and its
       sense plates, and Cx and the stray at the top of their ranges, against the settling row less
       ``margins.settling``

============  =====  ============  ===============  ================  =============================================
Capacitor     Units  Typical (pF)  Low corner (pF)  High corner (pF)  Set by
============  =====  ============  ===============  ================  =============================================
cref          4      1.000         0.875            1.134             the nominal Cx
balance_up    4      1.000         0.875            1.134             equal to Cref
balance_down  4      1.000         0.875            1.134             equal to Cref
dac           1      0.250         0.219            0.283             the plan's one unit, held to the feedback use
icmfb         3      0.750         0.656            0.850             the vicm rail distance
feedback      15     3.750         3.281            4.252             the output step and the settling target
============  =====  ============  ===============  ================  =============================================

==================  ========  ===========  ================================================  =======  =======
Constraint          Figure    Limit        Worst point                                       Margin   Refuses
==================  ========  ===========  ================================================  =======  =======
feedback use        74.3 %    <= 80.0 %    low capacitance, Cx = 1.2 pF                      5.7 %    yes
vicm rail distance  0.308 V   >= 0.150 V   1.62 V, low capacitance, Cx = 1.2 pF, stray 1 pF  0.158 V  yes
output step         0.460 V   <= 0.600 V   1.98 V, low capacitance                           0.140 V  yes
settling target     224.5 ns  <= 225.0 ns  ss, 125 C, 1.62 V                                 0.5 ns   yes
==================  ========  ===========  ================================================  =======  =======

Two results differ from the plan. Cicm takes three units, not two, because the plan left out the charge that the
ICMFB's residual of 20 mV leaves on the 6.1 pF of the sense plates at the top of the Cx and stray ranges. With two
units vicm comes within 0.068 V of vdd at 1.62 V and the low capacitance corner. Cf takes 15 units, not 20, because
the sized OTA's gm of 361 uS at ss, 125 C and 1.62 V meets the settling target with 3.75 pF. With 14 units the
budget misses it.

Switches
~~~~~~~~

Each switch takes the least on-conductance per um of the switch tables over the five corners and both temperature
ends, at 1.62 V of gate drive, at the node where it works and at its drawn finger width. Its width is the least at
which its branch meets its share of the phase's time constant, found again from the finger of each width for up to
eight rounds. A switch wider than 10 um is drawn in equal fingers of at most 10 um, the widest finger of the tables.
Every capacitance is taken at the high capacitance corner, with Cx and the stray at the top of their ranges.

* A phase 2 branch settles through its sense-plate switch and its drive switch, each of which takes half of the
  transfer time constant of 5 ns, a third of the settling budget's switching allowance.
* A phase 1 branch takes half of a tenth of a phase (``switches.sample_time_constants``), 24 ns.
* The Cicm drive carries common-mode charge alone, which the differential settling does not wait for, so it takes
  the phase 1 share in both phases.
* The reset switches settle within a tenth of a clock period, since a reset lasts at least one period. Each output's
  gate to vcm carries the charge of its load and Cf, and the gate of the CMFB node that of Cc and Cr, judged at vcm,
  which lies over vbn.

===============  =========  ======  =========================================  ===================  ================  ==================  ===========
Switch           Device     W (um)  Weakest point                              Conductance (uS/um)  Capacitance (pF)  Time constant (ns)  Budget (ns)
===============  =========  ======  =========================================  ===================  ================  ==================  ===========
sample_switch    nfet_01v8  0.42    ss, 125 C, 1.62 V, vcmi                    496.1                4.468             21.44               24.00
transfer_switch  nfet_01v8  2.65    ss, 125 C, 1.62 V, vcmi plus the residual  675.1                4.468             2.50                2.50
drive_up         pfet_01v8  2.145   sf, -40 C, 1.62 V, vrefp                   224.0                1.200             2.50                2.50
drive_down       nfet_01v8  0.725   ss, 125 C, 1.62 V, vrefn                   667.4                1.200             2.48                2.50
dac_up           pfet_01v8  0.6     sf, -40 C, 1.62 V, vrefp                   190.6                0.283             2.48                2.50
dac_down         nfet_01v8  0.42    ss, 125 C, 1.62 V, vrefn                   587.7                0.283             1.15                2.50
icmfb_switch_n   nfet_01v8  34.22   ss, -40 C, 1.62 V, node 0.891 V            1.0                  0.850             24.00               24.00
icmfb_switch_p   pfet_01v8  34.22   ss, -40 C, 1.62 V, node 0.891 V            1.0                  0.850             24.00               24.00
reset_input      nfet_01v8  0.42    ss, 125 C, 1.62 V, vcmi                    496.1                4.452             21.37               100.00
reset_output_n   nfet_01v8  6.965   fs, -40 C, 1.62 V, vcm                     9.1                  6.252             98.91               100.00
reset_output_p   pfet_01v8  6.965   fs, -40 C, 1.62 V, vcm                     9.1                  6.252             98.91               100.00
reset_cmfb       nfet_01v8  2.94    fs, -40 C, 1.62 V, vcm                     4.3                  0.600             48.00               100.00
===============  =========  ======  =========================================  ===================  ================  ==================  ===========

``tests/test_switches.py`` compares the table's on-resistance of the transfer switch at its weakest point, ss, 125 C
and 1.62 V at vcmi plus the residual, with a direct ngspice operating point of the drawn device, 1 mV across it,
against a bound of 5 %. In its last run the table gave 559.0 ohm and the operating point 558.3 ohm.

Clock generator
---------------

The same run of ``python3 -m lervik_sizer size`` sizes the clock generator for the switch gates that it drives
(``lervik_sizer/sizing/clocks.py``), and ``python3 -m lervik_sizer netlist`` writes it as the cell
``clock_generator`` from ``lervik_sizer/templates/clock_generator.spice.j2``. The cell is not drawn yet, so each device
takes the junctions of a row of its own. Every gate is a static CMOS inverter, a two-input NAND gate or a
transmission gate of the kit's nfet_01v8 and pfet_01v8.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - clk
     - phase 1 follows its rising edge and phase 2 its falling edge
   * - rst
     - held high, it gives D = 0 from the next rising edge of clk and clears chop low there
   * - fb_en, fb_bit
     - taken at the rising edge of clk, and setting the Cdac drive of that period's phase 1 and phase 2
   * - phi1, phi1_b, phi2, phi2_b
     - the late lines of each phase and their complements
   * - phi1e, phi2e
     - the early lines, which turn off before the late lines of their phase
   * - dac_p_up_b, dac_p_down, dac_n_up_b, dac_n_down
     - the gates of the Cdac drive switches, the up lines low when on
   * - chop, chop_b
     - the chopper phases, which toggle inside every phase 1
   * - reset, reset_b
     - rst buffered for the reset switches
   * - vdd, vss
     - supply

Circuit
~~~~~~~

Each phase starts from a NAND gate, phase 1's of clk and the end of phase 2, and phase 2's of the complement of clk
and the end of phase 1. Two inverters after the NAND gate drive the early line. Two inverters 2.8 um long, then two
short ones, give the phase's late node, which drives the late line through two inverters, its complement through one
and the gates of the four drive lines. Three inverters from the late node, the first two 4 um long, give the end of
the phase, which opens the other phase's NAND gate. A phase therefore starts only after every line of the other phase
is off. The long inverters are slow only in the edge that ends a phase, because each first stage is loaded by the gate
of the long stage after it.

The latch holds D in two master-slave flip-flops, one for D = +1 (fb_en high, rst low and fb_bit high) and one for
D = -1 (fb_en high, rst low and fb_bit low). Each latch is a pass gate into an inverter, with a keeper 1 um long and a
clocked pass gate closing the loop. The master is open while clk is low and closes on clk through four inverters. The
slave opens when phase 1's NAND gate starts phase 1, and closes at the falling edge of clk through that NAND gate,
before the master opens again. D thus changes only after every line of phase 2 is off and before the late lines of
phase 1 turn on, and holds until the next phase 1.

.. list-table::
   :header-rows: 1

   * - D
     - Phase 1
     - Phase 2
   * - +1
     - dac_p at vrefp (dac_p_up_b low), dac_n at vrefn (dac_n_down high)
     - dac_p at vrefn, dac_n at vrefp
   * - -1
     - dac_p at vrefn, dac_n at vrefp
     - dac_p at vrefp, dac_n at vrefn
   * - 0
     - both at vrefn
     - both at vrefn

Each drive line is a NAND gate of the NAND gates of the latched values with each phase's late node, with an
inverter after it on the up lines. Between the phases every drive switch is off. The divider is a third flip-flop,
whose input is high when chop and rst are both low. Its slave opens two inverters after phi1 and closes with clk, so
that chop and chop_b toggle once all lines of phase 1 are on. ``reset_b`` is rst inverted, and ``reset`` is
``reset_b`` inverted.

Every pfet is at least 0.18 um long. At ff, 125 C and 1.98 V the kit's pfet leaks 224 nA per um of width when off at
0.15 um and 8.2 nA at 0.18 um, and with 0.15 um pfets the generator drew 17.4 uA at that point. A device wider than
2 um is drawn as repeated instances of one finger, because the kit's pfet of 3 to 5 um in fingers near 1.4 um stops
ngspice at ff and -40 C (Vsat at current temperature is not positive).

Sizing
~~~~~~

The gate area on each output line is that of the switch devices that ``switches.GATE_LINES`` lists for it, each the
width of its group (all its instances) times its length. Every gate drives at most four times its own input gate
area, and is at least the smallest gate of its kind (nfet 0.42 um, pfet 0.84 um, both nfets of a NAND gate 0.84 um).
The sizes are found backwards from the lines in a few rounds. The delay inverters, the keepers and the pass gates keep
their smallest size. The delay chains are fixed, and the sizer refuses a specification that asks for more than the
5 ns of non-overlap and 2 ns of early lead that the clocks bench holds them to.

============  ==================  ======================  ==========
Line          Switch gate (um2)   Driver nfet, pfet (um)  Instances
============  ==================  ======================  ==========
phi1, phi2    12.01               5.985, 11.97            3, 6
phi1_b        12.44               6.1, 12.18              4, 7
phi1e         0.13                0.42, 0.84              1, 1
phi2e         0.79                0.42, 0.84              1, 1
chop, chop_b  1.18                0.58, 1.155             1, 1
reset         0.92                0.455, 0.905            1, 1
reset_b       0.80                0.775, 1.55             1, 1
============  ==================  ======================  ==========

The Cicm transmission gates, 34.22 um each, set the load of the late lines. The cell holds 267 instances and 238.6 um
of gate width.

Clocks bench
~~~~~~~~~~~~

``benches/clocks.sp`` runs the generator from its own supply under the real switch gates, ``switches``, ``cmfb`` and
``icmfb``, all three on a bench supply of their own, and under ``chop_load`` on chop and chop_b. Bench sources hold
every analog terminal of the loads, and bench capacitors of the plates' size hold the drive plates. A source of 0.7 V
stands for the gate of the ``ota``'s reference diode, which biases the ICMFB. The main run has five periods of 1 MHz
from a first rising edge at 500 ns, with rst high at that edge, and fb_bit and fb_en patterns that give D = 0, +1, 0,
-1 and +1. fb_bit changes in mid phase 1, 2 ns after a falling edge of clk and 20 ns after a rising one, and fb_en in
mid phase 2 and 20 ns before a rising edge. The deck prints supply_ua, the generator's mean current over the four
whole periods after rst, and writes every line with wrdata.

The bench never holds the ``ota``. ``python3 -m lervik_sizer netlist`` writes ``build/netlist/clock_loads.spice``
from the sizes (template ``lervik_sizer/templates/clock_loads.spice.j2``), beside the cells' netlists and committed
with them in ``views/netlist``. Its ``chop_load`` holds the ``ota``'s eight chopper switches as kit devices at their
widths, fingers and drawn junctions, the input chopper's with both ends at vcmi and the output chopper's at a bench
level of 0.24 V for the folding nodes (0.19 V at -40 C and 0.29 V at 125 C in the offset bench's operating point), and
the specification's ``load.chop_wiring`` of 96 fF from each chop line to vss. That allowance is the larger of chop
(95.4 fF) and chop_b (84.3 fF) in the extracted ``ota`` of the ``signoff run`` on commit ddbd823, summed over every
capacitor on the net, and ``make symmetry`` holds it against each new extraction. Its ``drive_load`` holds the Cdac
switches of ``switches`` on the four drive lines, each plate with the capacitance of its Cdac.

With the extracted ``ota`` as the chop load, each clocks run solved about 1800 equations at every time step, and the
bench took 3552 of the spec step's 5400 core-seconds in the CI run of commit ddbd823 (finding P5 of the design review).
At fs, -40 C and 1.98 V, the point of the least non-overlap in that run, the generator under ``chop_load`` gave
7.2704 ns of non-overlap and 4.1502 ns of early lead against 7.2702 and 4.1502 ns under the extracted ``ota`` of that
run, both at ngspice's default tolerance, and 7.6035 and 4.2215 ns against 7.6031 and 4.2208 ns at the harness's
tolerance. The change of the rows' figures since that run therefore comes from the tolerance, not the load.

``benches/clocks.py`` reads that file and takes each crossing of half the run's vdd, interpolated between points. It
gives each line's on time to the half period of clk in which it starts. nonoverlap_ns is the least time, over the
run, from the last line of one phase turning off to the first line of the next turning on, with complements and
drive lines counted in their phase. early_ns is the least time by which an early line turns off before each late line
of its phase, complement and drive lines included. The script fails the run when a line expected in a half period
has no edge there, when a drive line does not follow the D latched at that period's edge, when chop or chop_b does
not toggle exactly once inside phase 1 (or, with rst high at the edge, does not go low), and when the file is
missing, empty or garbled.

The deck integrates with the Gear method at steps of up to 2 ns. At ff, -40 C and 1.98 V that gave the non-overlap
within 0.05 ns of Gear at 0.5 ns and of the trapezoidal rule at 0.1 ns, where the trapezoidal rule at 1 ns moved it
by 0.6 ns.

Latch bench
~~~~~~~~~~~

A setup or hold figure is the time before or after the rising edge of clk for which fb_bit must be stable. The plan's
5 ns means that a bit stable from 5 ns before to 5 ns after the edge is taken, so each figure must be at most 5 ns,
and a figure below zero is a margin beyond the edge, listed in the bench's ``as_printed``.

``benches/latch.sp`` holds the generator under ``drive_load`` alone, with rst low, fb_en high and the rising edge of
clk 10 ns after the operating point. For a rising and a falling bit it moves one change of fb_bit against that edge,
runs one transient of 65 ns for each step, reads the drive line that phase 1 drives 50 ns after the edge, and halves
the interval from 6 ns before to 6 ns after the edge seven times, to 0.094 ns. At the slowest points, sf and ss at
-40 C and 1.62 V, the last drive line moves 32 ns after the edge. The setup figure is the larger of the two boundaries
before the edge, and the hold figure the larger after it. The search halved only five times, to 0.375 ns, while it
ran inside the clocks bench with the extracted ``ota``, where each halving took an operating point of that cell.

The clock rows' worst figures over their 20 points, on the schematic of the generator and its loads, from the
``signoff run`` of the CI run on commit f17c2c4, are below. A non-overlap or lead is read from crossings
interpolated between time steps of up to 2 ns. The generator drew at most 3.22 uA, at ff, 125 C and 1.98 V.

=================  ========  ==================  ===========  ==========
Row                Worst     Point               Resolution   Limit
=================  ========  ==================  ===========  ==========
clock_nonoverlap   7.458 ns  ff, -40 C, 1.98 V   crossing     >= 5 ns
clock_early        4.107 ns  ff, -40 C, 1.98 V   crossing     >= 2 ns
clock_setup        0.234 ns  sf, -40 C, 1.98 V   0.094 ns     <= 5 ns
clock_hold         0.234 ns  ss, -40 C, 1.62 V   0.094 ns     <= 5 ns
=================  ========  ==================  ===========  ==========

The CI run of commit ddbd823, with the extracted ``ota`` on the chop lines, ngspice's default tolerance and the
search inside the clocks bench at 0.375 ns, gave 7.270 ns of non-overlap at fs, -40 C and 1.98 V, 4.097 ns of early
lead, and 0.188 ns for both setup and hold.

``tests/test_clocks.py`` holds the post script to synthetic edges written by the test: a gap and a lead 0.01 ns on
either side of each row's limit, unequal gaps in both orders, a complement that turns off late or early, a missing
edge, a wrong drive line, a chop that misses a toggle or moves before phase 1, and a missing, empty, short or garbled
file or a run log without vdd. ``tests/test_clock_generator.py`` checks the sizing and the netlist, and runs the latch
bench and two decks of its own at tt, 27 C and 1.8 V. ``tests/test_netlist.py`` holds the clock loads to the sizes: a
wider input chopper gives wider load devices, each load device is the device of its cell with its nets renamed, and a
missing group is refused.

.. list-table::
   :header-rows: 1

   * - Test
     - Compares
     - Last run
   * - test_the_latch_search_agrees_with_a_direct_sweep
     - the bench's boundaries against one run of the bench's circuit for each change of fb_bit, rising and then
       falling, from 0.5 ns before to 0.5 ns after the edge in steps of 0.1 ns. Each boundary's interval of
       0.094 ns must meet the sweep's interval from its last change taken to its first change missed
     - at tt, 27 C and 1.8 V, a rising bit's boundary 0.047 ns after the edge against a sweep that took it at
       0.0 ns and missed it at 0.1 ns, and a falling bit's boundary 0.047 ns after the edge against a sweep that
       took it at -0.1 ns and missed it at 0.0 ns, which the boundary's interval meets at its start
   * - test_the_feedback_charge_follows_the_latched_bit (case B4)
     - the charge into a virtual ground through each Cdac of 0.25 pF, driven by ``switches``, in phase 2 of four
       periods, against D times Cdac (vrefp - vrefn), within 1 %. fb_bit falls between phase 1 and phase 2 of the
       first period, rises 20 ns before the third edge, and fb_en is low in the fourth period
     - -1.002, +0.997, -1.002 and 0.000 on dac_p for D = +1, -1, +1 and 0

Input common-mode feedback
--------------------------

The same run of ``python3 -m lervik_sizer size`` sizes the ICMFB (``lervik_sizer/sizing/icmfb.py``), and
``python3 -m lervik_sizer netlist`` writes it as the cell ``icmfb`` from ``lervik_sizer/templates/icmfb.spice.j2``. The
cell is not drawn yet, so each device takes the junctions of a row of its own.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - inp, inn
     - the OTA inputs, whose mean the ICMFB holds at vcmi at the end of each phase 2
   * - vcmi, vcm
     - the input common-mode level, and the level that vicm takes in reset
   * - vicm
     - the level of the Cicm drive plates in phase 1
   * - ibias
     - the gate of the OTA's reference device, which the bias sink mirrors
   * - phi1, phi2
     - the window of the sense pair's current, phase 2, and its dump, phase 1
   * - phi1_b, phi2_b
     - not used inside the cell, kept for the phase lines of the plan's port list
   * - reset, reset_b
     - the preset of the integrator while rst is high
   * - vdd, vss
     - supply

Circuit
~~~~~~~

A PMOS sense pair compares the mean of inp and inn with vcmi. One side has a device on inp and one on inn, the other
two devices on vcmi, all of 2.5 um by 2 um with their wells at vdd. An NMOS mirror 4 um long turns the difference of
the two sides into one current. In phase 2 that current flows through the window switch into the summing node x of
an integrator, and in phase 1 into vcmi. The integrator's amplifier is a symmetrical OTA: a PMOS pair on x and vcmi,
NMOS diodes under it, and output mirrors of ratio 4 that drive vicm, with Cint of four MiM units from vicm to x. The
amplifier holds x at vcmi, because the kit's pfet needs about 1.2 V from gate to source at -40 C. A first form held x
at the mirror's diode voltage, near 0.65 V, and its pair starved its tail at 1.62 V and -40 C. A pfet diode carries
the bias current from an nfet that mirrors the OTA's reference device, and every current source mirrors that diode.
While rst is high, x is held at vcmi and vicm at vcm, so that the ICMFB starts where Cx equals Cref. Without the
preset, vicm came out of power-up near 0.16 V and the input common mode rose 167 mV over vcmi after the release.

A rising input common mode lowers the current of the inp and inn side, so the summing node loses charge in phase 2
and vicm rises. In the next phase 2 the Cicm drive plates then step from a higher vicm to vcm and take charge off the
inputs, which lowers the input common mode.

Loop
~~~~

An error e of the input common mode at the end of phase 2 moves vicm by gm e T / Cint in the next phase 2, where gm is
the sense pair's transconductance and T the phase. That moves the next error by 2 Cicm / C times the step, where C
is the common-mode capacitance of both input nodes and both sense plates. The input nodes also keep their share m of
the error from one phase 2 to the next, because they float in phase 1 while the sense plates are reset. With g the
loop gain per period, the error follows e(k) = (1 + m - g) e(k - 1) - m e(k - 2). Its poles are complex once g passes
(1 - sqrt(m))^2, and from there on the error falls by sqrt(m) per period whatever the gain, which is the fastest that
the input nodes' memory allows. With m near 0.58, sqrt(m) is about 0.76, so a common-mode error falls to a tenth in
about 8 periods after a change of Cx.

The sizer takes the sense pair's tail current at which g at every corner, temperature end, capacitance corner and end
of the Cx and stray ranges lies at least ``icmfb.damping_margin`` (100 %) over that point's (1 - sqrt(m))^2. Below
about 20 nA/um the pfet's gm/ID curve folds back in the tables, and there the curve's highest gm/ID stands in.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Point
   * - sense pair's tail current
     - 0.49 uA
     -
   * - loop gain against its least, 2 (1 - sqrt(m))^2
     - 14.7 %, at its least
     - ss, 125 C, high capacitance, Cx = 1.2 pF, stray 1 pF
   * - slowest fall of the error per period
     - 0.761
     - tt, -40 C, high capacitance, Cx = 0.8 pF, stray 0 pF
   * - current of bias, sense pair, amplifier and output branches
     - 4.5 uA, against 10 uA
     - at the tables' currents

``tests/test_icmfb.py`` compares the loop gain with a hand calculation at one point, the fall per period with the
roots worked by hand on both sides of (1 - sqrt(m))^2, and the device widths with the mirror ratios. It checks that
the weakest point sets the current whichever corner comes first, that a current just over the allowance is refused
and that a missing or garbled key is refused.

Integrator netlist and step bench
---------------------------------

``python3 -m lervik_sizer netlist`` writes the whole integrator as ``first_integrator``, which joins ``ota``,
``cmfb``, ``icmfb``, ``switches``, ``capacitor_array`` and ``clock_generator`` and holds no element but theirs. Its
ports are those of the plan's Ports table. Cx lies off the chip between cx_drive and cx_sense, so cx_sense is the sense
plate of inp.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - vdd, vss
     - supply, 1.62 to 1.98 V
   * - ibias
     - 10 uA into the pin
   * - vcm, vcmi
     - output and input common-mode levels, vdd/2 and 0.15 V
   * - vrefp, vrefn
     - excitation levels, vdd and vss
   * - clk, rst
     - sampling clock, and the reset, high, which must be high from power-up for at least two periods of clk
   * - fb_en, fb_bit
     - feedback enable and bit, latched on the rising edge of clk
   * - cx_drive, cx_sense
     - the sensor capacitor, with its stray on cx_sense
   * - outp, outn
     - the integrator's output

Reset
~~~~~

While rst is high, the inputs sit at vcmi, each output at vcm, the CMFB's gate at vbn and the ICMFB is preset. rst must
be high from power-up for at least two periods of clk. Without it the CMFB's capacitors start empty, and the output
common mode comes up far from vcm and takes many periods to reach it, failing the integrator's rows in that time. The
plan shorted outp to outn in reset instead of holding each at vcm. On the first runs of the step bench the output common
mode then stayed between 1.5 and 1.8 V through reset and took about 20 periods to come down, because the CMFB's refresh
moves its capacitors by a third of their error per period. With the outputs at vcm and the gate at vbn, each Cc holds
its working charge when rst falls (finding G1 of the design review). In the run of the results below, the output common
mode lies within 1 mV of vcm at the end of the second period of reset at 18 of the 20 points, and within 12.8 mV at fs
and 64 mV at ss, -40 C and 1.62 V, where the gates to vcm conduct least. After the release it moves by at most 21 mV and
falls from there by about a third per period.

Step bench
~~~~~~~~~~

``benches/step.sp`` runs the integrator with a load of {cload} on each output, Cx of 1.2 pF and 1 pF of stray on
cx_sense. Every source rises from zero in 100 ns and the run skips the operating point, so it shows the bias, the
CMFB, the ICMFB and the integrator starting from power-up. rst falls in phase 1 of the third period. A comparator of
the bench, an ideal switch and capacitor with a tanh of the held voltage, samples the sign of the output 20 ns before
each rising edge of clk and gives fb_bit, so that the output stays within about +-0.3 V (finding L1). From period 10
on, the first period that starts with the output below zero and the bit low is the step: the sensor and the bit then
both step the output up, by about 0.30 V at 1.62 V and 0.37 V at 1.98 V. The run holds 13 periods.

``benches/step.py`` takes the deck's settings (vdd, vcm, vcmi, the period, the first edge, the release, the period
that the search for the step starts from, the output range, the accuracy and the ICMFB's residual limit) from the
parameters that the deck lists in its run log. It finds each phase 2 from the falling edge of clk to the falling edge
of phi2e, which ends the transfer, and reads the output and input common modes there. It refuses a run whose output left +-0.6 V at an end of
phase 2 between the release and the step, or that misses a phase edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - settle_ns
     - time from the falling edge of clk in the step period to the last moment that the differential output lies
       further than 0.1 % of the step from its value at the end of phase 2
   * - supply_ua
     - average current from vdd and vrefp, ibias included, over the whole periods from period 10 on
   * - cm_error_mv
     - largest distance of the output common mode from vcm at the ends of phase 2 from period 10 on
   * - icmfb_residual_mv
     - largest distance of the input common mode from vcmi at the ends of phase 2 from period 10 on
   * - icmfb_settling
     - periods from the release of rst until the input common mode stays within 20 mV of vcmi
   * - reset_supply_ua, reset_input_mv
     - the supply current over the second period, in reset, and the largest input common-mode distance in reset
   * - step_mv
     - the step of the measured period

``tests/test_step.py`` holds the post script to synthetic traces: a settling just inside and just past 0.1 % at
250 ns against tau ln(1000) by hand, a missing edge of clk or phi2e, an output that leaves the range before the step
and one that leaves it after, unequal errors in both orders, the supply current against a hand average, and missing,
short or garbled files and settings. ``tests/test_step_bench.py`` runs the bench on the schematic at ss, -40 C and
1.62 V.

Results
~~~~~~~

``signoff run`` holds the schematic of ``first_integrator`` to the rows as ROW/schematic items until the integrator is
drawn, and the step bench then runs every cell on its schematic, the ``ota`` and ``cmfb`` too. The figures below are
from the ``signoff run`` on commit 22ed9fa at all 20 points, with the step deck's truncation-error tolerance of the
Bench harness section.

================  ==========  =====================  ========  =========
Row               Worst       Point                  Margin    Limit
================  ==========  =====================  ========  =========
settling          226.6 ns    sf, 125 C, 1.62 V      23.4      <= 250
supply_current    170.4 uA    ff, 125 C, 1.98 V      29.6      <= 200
icmfb_residual    15.3 mV     ss, 125 C, 1.98 V      4.7       <= 20
icmfb_settling    6 periods   tt, 125 C, 1.62 V      14        <= 20
cm_error          7.4 mV      sf, -40 C, 1.98 V      12.6      <= 20, stretch
================  ==========  =====================  ========  =========

Settling holds at every point, from 153.1 to 226.6 ns. Before the common-mode loop's repair (see Common-mode loop)
it missed at three points, 300.0 ns at ss, -40 C and 1.62 V, 278.7 ns at sf, -40 C and 1.62 V and 256.8 ns at sf,
125 C and 1.62 V, in the CI run on commit f17c2c4. The miss came from the output common mode, not from the OTA's
differential settling (finding G3 of the design review).

The ICMFB's residual is its largest distance at the ends of phase 2 from period 10 on, where at 125 C it is still
falling by about 2 mV per period. Its settling is 5 to 6 periods after the release of rst. The supply current in
reset is higher, at most 198.8 uA at ff, 125 C and 1.98 V, because the outputs are then held at vcm. No row judges
it.

.. list-table::
   :header-rows: 1

   * - Test, tests/test_step_bench.py
     - Result in its last run, ss, -40 C and 1.62 V, on the schematic
   * - the tail current and the inputs in reset (finding 1)
     - both inputs within 4 mV of vcmi at each end of phase 2 in reset. The tail carries 54.6 uA once the integrator
       runs and all of it from the second period, but 46 % at the end of the first phase 2, 1.2 us after the supplies
       ramp up, which stays as a listed miss
   * - the predicted settling against the bench (finding 7)
     - 167.1 ns from the sizer against 305.5 ns from the bench, a listed miss
   * - the bench with no stray (case B2)
     - 194.2 ns with no stray against 305.5 ns with 1 pF
   * - the output range and the ICMFB at the worst point (finding L1)
     - every end of phase 2 after the release within +-0.6 V, the ICMFB settled and its residual under 20 mV

The test runs ngspice without the sign-off's start-up file, so its 305.5 ns differs from the sign-off's 300.0 ns at
the same point.

Bench budget
~~~~~~~~~~~~

The step bench's length was chosen from its time per period (finding P3), measured on single runs with ngspice's
own timing. On the schematic a period takes about 0.83 s. With the ``ota`` and ``cmfb`` of an earlier sign-off run, extracted before the chopper clocks moved
(finding G2), in place of their schematics, at ss, -40 C and 1.62 V, ss, 125 C and 1.62 V and tt, 125 C and 1.98 V,
a period took 2.75 to 4.6 s, median 3.5 s, in three repeats, and loading the netlist about 1.7 s. The bench therefore
runs 13 periods from power-up, once per point. On the extracted cells of the sign-off run of commit b8b84b2, with
five runs at once on five cores, one run took 42.2 to 60.5 s.

.. list-table::
   :header-rows: 1

   * - Point, extracted ``ota`` and ``cmfb``
     - settle_ns
     - icmfb_residual_mv
     - cm_error_mv
     - Wall time (s)
   * - ss, -40 C, 1.62 V
     - 326.3
     - 9.6
     - 2.0
     - 54.8
   * - sf, -40 C, 1.62 V
     - 288.2
     - 3.8
     - 3.9
     - 59.4
   * - ss, 125 C, 1.62 V
     - 234.6
     - 12.9
     - 2.0
     - 42.2
   * - ss, 125 C, 1.98 V
     - 216.9
     - 13.7
     - 3.5
     - 60.5
   * - tt, 125 C, 1.98 V
     - 220.9
     - 12.4
     - 2.5
     - 52.3

On the extracted cells the slowest point settles 26.5 ns later than on the schematic. Before the chopper clocks moved
to the outermost trunks of the ``ota`` (finding G2), the output common mode alternated by about 47 mV from period to
period on the extracted cells, the ICMFB's residual passed 20 mV and one point's run was refused.

Bench harness
-------------

Every bench deck includes ``benches/harness.inc``, which holds what the decks share.

==================  ==================================================================================================
Setting             Value
==================  ==================================================================================================
vcmi, ibias         0.15 V and 10 uA, the specification's levels
bench_shift         50 mV, the input common-mode shift of the OTA benches above and below vcmi (case B5)
period, edge        1 us and 1 ns, the clock of the specification and the edges of the bench's clk
reltol              1e-4, where ngspice's default is 1e-3
solver              KLU with rshunt=1e12, never one without the other
==================  ==================================================================================================

KLU never runs without rshunt here, because without it KLU aborted on a node that only a B source and an inductor
touch and elsewhere ended with status 0 and wrong figures.

At ngspice's default tolerance a figure moved between neighbouring conditions by more than the conditions moved it
(finding T1 of the fourth review). The predict bench's Gm at input common modes 50 mV apart lay off the straight line
through its neighbours by up to 1.0 % at sf, -40 C and 1.62 V, and by 0.19 to 0.73 % at four of the six other points
run on the schematic. At reltol of 1e-4 it lay within 0.05 % at each of the five points run, and within 0.05 % of its
value at 1e-6.
The transient benches needed the same tolerance for their own figures. The step bench's settling at ss, -40 C and
1.62 V is 299.8 ns at 1e-3, 291.6 ns at 1e-4 and 290.4 ns at 1e-5, because its 0.1 % band of 0.3 mV lies under the
1e-3 tolerance of about 0.9 mV on each output. The clocks bench's non-overlap at tt, 27 C and 1.8 V is 10.11 ns at 1e-3,
10.98 ns at 1e-4 and 11.00 ns at 1e-5. Each figure above is from single runs of the decks on the schematic, outside
the sign-off, the Gm figures without the sign-off's ngspice start-up file and the transient figures with it.

The tighter tolerance costs time in the transient benches, because it tightens the truncation-error tolerance of each
time step, reltol times trtol, with it. With every deck at 1e-4 the CI run took 64 minutes on two cores, past the 60
that CI allows, and the step bench took 1927 of the spec step's 5423 core-seconds. The step and latch decks therefore
set trtol to 70, which keeps that product at ngspice's default of 7e-3 while the operating points and each step's
iterations converge to 1e-4. A step run then takes about as long as at the default tolerance and reads the settling
at ss, -40 C and 1.62 V as 300.0 ns, where the tighter steps give 291.6 ns, so its figure errs towards a miss by about
3 %. A latch run takes half as long with the same boundaries at that point. The clocks deck keeps the full tolerance,
which cost it about a fifth more time and moves its non-overlap by 0.34 ns at fs, -40 C and 1.98 V.

The post scripts share ``benches/harness.py``. It reads wrdata files into columns by name, finds crossings of a level
in either direction by linear interpolation and reads a run's settings. Every deck with a post script ends with
``listing param``, which prints each parameter of the run with its value into the run log, the corner's vdd and
cload among them. A post script asks for the settings that it needs by name and takes them from there, and the
process, temperature and corner from signoff's environment. A missing run log, setting or trace, and a garbled line,
stop it with status 1. ``tests/test_harness.py`` holds the module to written logs and traces, and the rising and
falling crossings of a pulse and of its complement.

CI budget
~~~~~~~~~

``.ci/run`` prints the wall time of each step and, from the run folders of the spec step, each bench's runs and
core-seconds. A run's span starts when signoff writes its command file and ends with the last file that it or its
post script writes, and since at most two runs overlap on two cores, that span is its core time. The figures below
are from ``.ci/run`` on a clean clone of commit f17c2c4, with an empty HOME and held to two cores by
``taskset -c 0,1``, against the CI run of commit ddbd823 on two cores of a slower host, before the clock benches left
the ``ota`` out and pytest ran on both cores.

==========================  ============  ============  ==============
CI step                     ddbd823 (s)   f17c2c4 (s)   Plan's budget
==========================  ============  ============  ==============
install and build           302           236           5 min
pytest                      464           236           4 min
signoff, all checks         2876          1310
of which the spec step      2771          1198          35 min
of which the faults         103           110           5 min
total                       3643          1783          52 min
==========================  ============  ============  ==============

=========  ==================  ==================
Bench      ddbd823 (core-s)    f17c2c4 (core-s)
=========  ==================  ==================
clocks     3552                542
step       468                 436
loop       388                 365
swing      484                 302
latch      in clocks           211
offset     113                 144
noise      131                 126
ac         106                 83
psrr       76                  78
predict    56                  60
=========  ==================  ==================

The clock benches together take 753 core-seconds against the plan's 300 for the whole integrator. A clocks run still
solves 2060 equations, with the extracted ``cmfb`` on the phase lines and 359 kit MOSFETs in the generator and its
loads. A single run at ff, -40 C and 1.98 V, outside CI, took 24.4 s of analysis for 7939 time points, 16.7 s of it in
evaluating the devices, and 53 s without the KLU solver.

OTA benches
-----------

The benches in ``benches/`` hold the sized ``ota`` with its ``cmfb`` cell to the rows of the specification. Each is a
plain ngspice deck with one thread, which ``signoff run`` simulates at the 20 points of each row (five corners, 1.62
and 1.98 V, -40 and 125 C) or, for offset and psrr, in 30 mismatch samples at tt. The ``ota`` and ``cmfb`` cells are
drawn, so signoff runs every row on their netlists extracted with wire resistance and capacitance.

Operating point
~~~~~~~~~~~~~~~

Every bench biases the OTA inputs at ``vcmi`` through a level shift of vcm - vcmi in each feedback path, from outn to
inp and from outp to inn, which closes the differential DC loop.

* The open-loop benches ac, swing, predict, noise and psrr close that loop through 1 GH, so that it acts only at DC,
  and drive the inputs from one differential source through 1 F.
* loop and offset close it directly, so that the OTA works in unity-gain feedback.
* ``cmfb`` is held at DC by a servo of bench elements, vdd / (1 + exp(-1000 (outp + outn - 2 vcm))), fed through 1 GH.
  The bounded form lets the operating point converge at -40 C, where a linear servo of gain 1000 or more did not.
  It holds the output common mode within 0.2 mV of vcm.
* The CMFB cell stays in as load, with phase 2 held, so that Cr lies in parallel with Cc as in the integrating phase.
  loop runs phase 1 as well, where Cr leaves the outputs, and prints the worst of both. The choppers are held in one
  state, with chop at vdd.
* ``ibias`` is a 10 uA source from vdd, so that the supply current includes it. Each output carries ``cload`` to ground.

Each bench runs three times, with the input common mode at vcmi and 50 mV above and below it (case B5), and prints
the worst figure of the three. loop, offset and psrr also print the operating point at vcmi, as input_cm_v, tail_vsd_v
and output_diff_mv. tail_vsd_v is the source-drain voltage of the tail source, vdd less v(xota.tail), which shows its
headroom. These lines read only nets of the ota, which keep their schematic names in an extracted netlist, so they run
on the schematic and on the extracted cells alike.

Each deck gives the operating point starting levels with ``.nodeset``: the outputs at vdd/2, cmfb, vbn and ibias at
0.7 V, and the tail, folding, cascode-source and top-source nodes of the ota near their values at -40 C. Without them
every operating point of the extracted netlist fell back on gmin stepping, about 10 s against 0.3 s, because the
extraction's resistor meshes of the substrate and the wells hold about 9000 of its 10000 resistors. The levels only
start the solution. ngspice stops with a syntax error on a nodeset of a net that the netlist lacks, so the
behavioural OTA of the tests names these nets too.

Benches
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - ac
     - open-loop AC from 1 Hz to 1 GHz. The gain is read at 1 Hz and the ugf where the differential gain falls
       through 0 dB. The supply is the operating point's current from vdd.
     - dc_gain_db, ugf_mhz, supply_ua
   * - loop
     - a Tian probe in each feedback path, injected in antiphase for the differential loop gain, and a Tian probe
       between the CMFB capacitors and the sinks' cmfb port for the common-mode loop, in each clock phase. The phase
       margin is read where each loop gain falls through 0 dB.
     - pm_deg, cm_pm_deg
   * - swing
     - the outputs moved apart by a differential step in the level shift, which the DC loop follows. Each point is
       set by ``alterparam`` and ``reset``, so that the starting levels of the outputs follow the offset. The gain at
       1 Hz is read with no offset, at 0.6 V and at 1.4 V on each side, and the offset where it falls through 54 dB
       is bisected to within 50 mV and interpolated. The swing is the sum of both sides' offsets, and 2.8 Vpp where
       the gain stays above 54 dB to 1.4 V.
     - swing_vpp, gain_at_swing_db at 0.6 V on each side
   * - predict
     - the short-circuit transconductance with both outputs at AC ground through 1 F, as one output's current at
       1 kHz over half the differential input, the gain-bandwidth product as the gain at 1 MHz times 1 MHz at the
       bench load, and the supply current. ``benches/predict.py`` reads ``build/predictions.csv`` at
       SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP and prints the largest absolute error of each figure over the
       three runs, in percent of the simulation. A missing row, file or figure, or a garbled file, stops it with
       status 1.
     - gm_error_pct, gbw_error_pct, current_error_pct
   * - noise
     - .noise of the differential output against the differential source, read at 100 kHz. At vcmi the bench also
       writes each device's contribution and the spectrum from 100 Hz to 100 MHz, and
       ``benches/noise_contributors.py`` prints the six largest groups by their share of the output noise power.
       On an extracted cell it finds each device's group from the schematic device of the same model, size and nets,
       puts the wire resistors in a group of their own and the tied-off dummies, which look alike in every array, in
       one group.
     - input_nv
   * - offset
     - the differential output in unity-gain feedback, with chop at vdd and then at vss, in 30 mismatch samples. The
       figure is the largest of the six values in magnitude, with its sign.
     - offset_mv
   * - psrr
     - the differential gain and the gain from vdd to the differential output at 1 kHz, in 30 mismatch samples. The
       high levels of chop and the phases follow vdd.
     - psrr_db

The benches take the KLU solver from the harness. The noise deck sets the default solver back with ``.options
sparse``, because ngspice 45 refuses ``.noise`` under KLU. The offset deck does too, against the plan, because on the
extracted cells KLU sent 29 of its 30 mismatch samples to gmin stepping and took 1058 s against 144 s without it. The
configuration sets no solver in ``[spice] options``, which reaches every deck.

``tests/test_solver.py`` runs each bench at tt, 27 C and 1.8 V on the schematic, the KLU decks once as committed and
once with a copy of the harness without its solver line, and requires every printed figure to agree within 0.1 %, or within 1 uV for an
offset or an output difference near zero. The sampled benches run as signoff's first mismatch sample. The largest
relative differences were 1.4e-6 for ac, 1.9e-6 for loop, 0 for swing, 6.6e-6 for predict and 3.2e-5 for psrr. On the
extracted cells, in run folders of the sign-off run again outside it with and without the line, ac agreed as closely, while
predict's transconductance and GBW differed by up to 0.43 % at 6 of 20 points and loop's crossing frequency by
0.45 % with its phase margin within 0.02 %. Both solvers scatter by as much from one input common mode to the next, so
these measurements' own conditioning, not KLU alone, bounds the agreement there.

Results on the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the worst figure of each row over its points, from ``signoff run signoff/first_integrator.toml`` on
commit 22ed9fa on six cores, on the ``ota`` and ``cmfb`` extracted with wire resistance and capacitance. The column
before is the CI run on commit f17c2c4, before the common-mode loop's repair and the output load's missing terms.
The margins are those of the extracted figures.

==================  =============  =============  ============  =================  =================
Row                 Extracted      Before         Limit         Extracted point    Margin
==================  =============  =============  ============  =================  =================
dc_gain             69.48 dB       70.17 dB       at least 60   ff, 125 C, 1.62 V  9.48 dB
ugf                 22.68 MHz      22.04 MHz      at least 20   ss, 125 C, 1.62 V  2.68 MHz
phase_margin        62.4 deg       58.9 deg       at least 55   fs, -40 C, 1.62 V  7.4 deg
cm_phase_margin     83.1 deg       84.3 deg       at least 45   fs, -40 C, 1.62 V  38.1 deg
swing               1.497 Vpp      1.514 Vpp      at least 1.2  ss, 125 C, 1.62 V  0.297 Vpp
swing_gain          63.58 dB       64.29 dB       at least 54   fs, 125 C, 1.62 V  9.58 dB
ota_current         153.6 uA       153.6 uA       at most 200   fs, 125 C, 1.98 V  46.4 uA
gm_prediction       1.81 %         1.76 %         at most 25    sf, -40 C, 1.62 V  23.2 %
gbw_prediction      1.57 %         2.76 %         at most 25    sf, -40 C, 1.62 V  23.4 %
current_prediction  0.55 %         0.55 %         at most 25    sf, -40 C, 1.62 V  24.4 %
input_noise         33.19 nV/rtHz  30.51 nV/rtHz  at most 25    ss, 125 C, 1.62 V  missed (stretch)
offset              4.78 mV        5.76 mV        -6 to 6       3 sigma at tt      1.22 mV (stretch)
psrr                86.2 dB        88.4 dB        at least 60   tt, sample 18      26.2 dB (stretch)
==================  =============  =============  ============  =================  =================

Every binding row holds on the extracted cells. The GBW prediction errs by 1.6 % on the extracted cells, against
2.8 % before the load took the CMFB's refresh switches, the drains' overlap and the share that the cascodes pass on.
The phase margin rose by 3.5 degrees, because the CMFB loads the outputs with 0.25 pF of Cc and Cr against 0.3 pF,
and the folding nodes carry the smaller drains of the part on cmfb. The sizer's estimate gives 63.2 degrees at ff,
-40 C and 1.62 V against 62.4 extracted at fs, -40 C and 1.62 V.

In the same run the input_width fault reaches 17.22 MHz at ss, 125 C and 1.62 V and is caught by the ugf row,
cascode_length reaches 54.53 dB at ff, 125 C and 1.62 V and is caught by the dc_gain row, and cmfb_short is caught by
lvs:cmfb.

The input noise row misses at each of the ten 125 C points, and stays in ``signoff/pending`` as a comment line with
its figure. The offset row holds at 3 sigma of the 30 samples.

The common-mode loop crosses 0 dB near 3 MHz in phase 2 and near 2 MHz in phase 1, because the gates of the sinks'
CMFB part put an estimated 5 pF on the cmfb node against 0.6 pF of Cc and Cr (case S6). The noise floor above
100 kHz is thermal. At tt and 1.8 V the run ``signoff sim signoff/first_integrator.toml noise --corner tt
--schematic --at temp=27,125 --at vdd=1.8`` of the earlier sizes gave 24.8 nV/rtHz at 27 C and 30.7 nV/rtHz at 125 C,
with these shares. On the extracted cells at ss, 125 C and 1.62 V the CI run's noise post gives the fixed and the
CMFB part of the sinks 26.3 and 26.2 %, the input chopper 17.6 %, each side of the pair 10.0 % and the top sources
6.7 %.

============================  ======  =======
Group, share of output noise  27 C    125 C
============================  ======  =======
folding sinks, fixed part     28.4 %  28.6 %
folding sinks, CMFB part      28.1 %  28.6 %
input pair, each side         12.0 %  11.1 %
input chopper                 11.9 %  13.1 %
top sources                   7.0 %   7.2 %
============================  ======  =======

The sinks' share is their channel noise, which grows with their gm against the pair's. The input chopper's is the
channel noise of its 0.42 um switches in series with the pair's gates.

.. figure:: ota_bode.png

   Open-loop differential gain and phase at ss, 125 C and 1.62 V, the worst point of the ugf row.

.. figure:: ota_noise.png

   Input-referred noise at ss, 125 C and 1.62 V, the worst point of the input noise row.

``make datasheet-plots`` made both figures. It runs ``signoff sim`` of ac and noise on the schematic at that point and
plots ``bode.txt`` and ``spectrum.txt`` from the run folders with ``python3 -m lervik_sizer.datasheet``.

Checks of the benches
~~~~~~~~~~~~~~~~~~~~~

``tests/test_benches.py`` runs the decks in ngspice with the same models and conditions that signoff gives them.

.. list-table::
   :header-rows: 1

   * - Test
     - Compares
     - Last run
   * - test_loop_bench_on_a_behavioural_ota_against_the_loops_in_closed_form
     - loop on a behavioural OTA and CMFB (``tests/cases/behavioural_ota.spice``) against both loop gains worked in
       closed form, within 0.5 degree
     - 67.00 against 67.01 deg, 90.11 against 90.11 deg
   * - test_ac_bench_on_a_behavioural_ota_against_the_gain_in_closed_form
     - ac on the same OTA, within 0.05 dB and 1 %
     - 72.04 against 72.04 dB, 25.49 against 25.48 MHz
   * - test_short_circuit_gm_against_the_pair_devices_gm
     - predict's Gm at tt, 125 C, 1.62 V against the sum of @m gm of one side's pair devices, within 5 %
     - 343.6 against 355.7 uS
   * - test_ugf_against_the_bench_gm_over_the_load_worked_by_hand
     - ac's ugf at the same point against predict's Gm over 2 pi times 2 pF and the CMFB capacitors of the netlist,
       within 10 %
     - 23.22 against 23.77 MHz

The Gm that reaches an output is 3.4 % below the pair's gm, the share that the sinks and the output chopper take at
the folding node, which the sizer predicts as 0.966 to 0.970.

Matched cells
-------------

Both cells are drawn by ``lervik_sizer/layout/cells.py`` from the sizes that the sizer gives, with the same
primitive, a row of fingers on one diffusion (``mosfet_row``), and share one scheme.

* A unit is an even number of fingers of one device, two in the sized OTA, with its drains between them and its
  sources at both ends, so that neighbouring units share a source. The writer refuses a unit with an odd count.
* Each row has one finger width and length, and is closed by one dummy finger of them at each end, from a dummy
  group of its row. A dummy's gate, source and drain are tied to the array's source by the outer diffusion strip.
* Each row carries its source and drain buses on met2 over the diffusion and the gate bus of each gate net of its
  units on met2 above the heads. Each row is centred on the longest. Every net has one met3 column across the whole
  cell, over the span of the shortest row, tied by via2 to its bus in every row that has one, which is also the
  cell's port.
* Every other row swaps the order of the two sides' drain buses and gate buses, so that each side has the same
  neighbours.
* A tap ring with contacts along its whole length on li and met1 encloses the array, 0.5 um from it. The ring is on
  the array's source net and is tied to the source column by via1 and via2 where the column crosses it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pattern, row by row
     - Ring and well
     - Size
   * - input_pair
     - ABBA, BAAB (A on inp, B on inn), units of two 7.05 um fingers at L = 0.5 um
     - n-tap on tail, n-well over the whole cell, so that the pair's body is its common source
     - 12.24 by 20.97 um
   * - sink_mirror
     - ABBAABBA, CDDC (A and C drive drain_p, B and D drain_n, A and B on vbn, C and D on cmfb), units of two
       7.05 um fingers at L = 5.6 um in the first row and of two 8.28 um fingers at L = 2.8 um in the second, the
       dummies of the first row sink_dummy and of the second sink_cmfb_dummy
     - p-tap on vss
     - 111.4 by 20.8 um

Each row of the sink array holds one part, the fixed part below and the part on cmfb above, with its two sides
interdigitated and symmetric about the row's middle, so that the two sides of each part share a centroid. The array
has two rows, because four rows put N-diffusion more than 15 um from a P-tap, which breaks the kit's latch-up rule
LU.2 (case S4).

Each row's pattern repeats as often as its part's units ask, so that the part on cmfb, in two units a side,
holds one CDDC. The part may be shorter than the fixed part and of another finger width, which ``controlled`` in
``lervik_sizer/sizing/ota.py`` gives from the specification's controlled length. The shorter row's met2 buses run
the width of the longer row, because the second row swaps the order of the drain buses and in rows of unequal length
the two orders otherwise load the two sides unequally. Without that the folding nodes of the extracted ``ota`` lay
134.1 and 131.3 fF apart, 2.08 %, against 148.9 and 148.1 fF, 0.50 %, with it, in the extractions of
``signoff run signoff/first_integrator.toml --only drc,lvs,pex`` before and after the change.

The sizes are those of the LEF that ``make`` writes. The netlist writer renders each unit and each dummy as a kit
device with its W, L and nf, repeated as instances, and never with a multiplier. The layout tests draw both cells
from hand-written sizes in ``lervik_sizer/sizing/first_cut.py``, so that they run without the tables, and
``make first-cut`` reruns the single-device sweep at tt and 27 C behind those sizes.

CMFB cell
---------

``lervik_sizer/layout/cmfb.py`` draws the ``cmfb`` cell from the sizes with the MOSFET row and tap ring of the
matched cells and the MiM unit of ``lervik_sizer/layout/capacitors.py``. The outp half lies left of a vertical axis,
and the outn half mirrors it.

* Each of the 16 switches is a row of one finger. The eight nfets lie side by side in a p-tap ring on vss, and the
  eight pfets lie above them in the same places, in an n-tap ring on vdd inside an n-well. From the cell's edge to
  the axis each half holds the gates from out to refresh_top, from refresh_top to vcm, from vbn to refresh_bottom and
  from refresh_bottom to cmfb, so that neighbours share the net between them on one met2 bus.
* Each net has a met3 column in each half, tied by via2 to its bus in both rings, so that the column also joins the
  nfet and the pfet of each transmission gate. cmfb has one column on the axis. The vcm and vbn columns of the two
  halves are joined by met2 between the rings. The gate buses of each ring are met2 lines across the whole cell.
* The MiM units lie above the rings, Cr of each side on a bottom plate of its own and Cc of both sides above them on
  one cmfb plate. Units on one plate are 0.84 um apart (capm.2a), and plates of different nets 1.2 um (capm.2b).
  The refresh_bottom column runs into its Cr plate. Metal 4 takes refresh_top, the outputs and the cmfb plate down
  to their columns, which end 1.2 um below the Cr plates.
* No MiM lies over the switch rings, so that no clock line runs under the cmfb plate or a refresh plate.

.. list-table::
   :header-rows: 1

   * - Ports
     - Metal
     - Edge
   * - outp, outn, cmfb, vcm, vbn
     - met3, the foot of each column
     - bottom
   * - phi1, phi2, phi1_b, phi2_b
     - met2, the gate lines
     - left
   * - vdd, vss
     - met1, a stub from each ring
     - left

A MiM unit is capm of the unit's width along x and length along y, on a met3 plate 0.14 um larger on each side
(capm.3), with via3 cuts over all of capm 0.14 um inside its edge (capm.4) up to a met4 top plate as large as capm.
The writer refuses a side under 2 um, the smallest that the kit's MiM generators in Magic and KLayout draw, which is
above the 1 um of capm.1. ``capacitors.units`` measures every unit of a GDS with the port labels of its plates,
tracing a via3 inside capm to the top plate and one outside it between met3 and met4. From the sizer's sizes the
cell is 13.74 by 42.4 um and passes drc, lvs (22 devices and 11 ports), pex and lef in the ``signoff run`` on commit
22ed9fa.

Magic's extraction adds about 4.5 fF between the plates of each unit to the MiM device, as much as the tech file's
met4 over met3 overlap of 84 aF/um2 gives under capm (4.0 fF) with its edge. The kit's model already holds that
capacitance, so the extracted netlist loads each output with about 11 fF more toward cmfb than Cc, about 5 % of it.

``mim.spread`` gives the ratio of a unit's capacitance at the kit's low or high capacitance corner to the typical
one (case R2). The test draws a unit of the plan's 0.25 pF and one of the cmfb's 0.1 pF, measures them from the
written GDS and runs them in ngspice at the tt, ll and hh sections of the kit. The run agrees with ``mim.spread``
within 0.001 %.

.. list-table::
   :header-rows: 1

   * - Drawn unit
     - Typical
     - Low corner
     - High corner
   * - 11.03 by 11.03 um
     - 249.99 fF
     - -12.51 %
     - +13.40 %
   * - 6.92 by 6.92 um
     - 99.97 fF
     - -13.38 %
     - +14.52 %

OTA layout
----------

``lervik_sizer/layout/ota.py`` draws the ``ota`` cell from the sizes. Its blocks are stacked about one vertical
axis, the PMOS blocks under vdd at the top and the NMOS blocks over vss at the bottom, 2 um apart. The left half
holds inp, gate_p, fold_p, csource_p, outn and top_n, and the right half their mirrors.

.. list-table::
   :header-rows: 1

   * - Block, top to bottom
     - Devices and pattern
     - Ring
     - Size (um)
   * - bias_pmos
     - the diodes of vbp and the source of vcn interdigitated (ABABAB) with a dummy at each end, the source of vbn,
       the tail diode, the PMOS cascode replica and its triode device, each in a row of its own
     - n-tap on vdd, with two tap strips across
     - 79.2 by 53.6
   * - source_mirror
     - the tail (three units and two dummies) and the two top sources in two rows, ABABAB and BABABA, with a
       dummy at each row end
     - n-tap on vdd, with one tap strip across
     - 64.9 by 47.9
   * - pmos_cascode
     - ABAB, one island of two fingers a unit, since the sides have sources of their own, and a dummy at each end
     - n-tap on vdd
     - 15.3 by 16.9
   * - input_pair
     - the matched cell above
     - n-tap on tail
     - 12.2 by 21.0
   * - nmos_cascode
     - one finger a side, the right side drawn as the mirror of the left, with a dummy at each end
     - p-tap on vss
     - 9.6 by 11.8
   * - choppers
     - the four input switches in a row and the four output switches in a row, those on inp and fold_p left and
       their mirrors right
     - p-tap on vss
     - 15.6 by 13.2
   * - sink_mirror
     - the matched cell above
     - p-tap on vss
     - 111.4 by 20.8
   * - bias_nmos
     - the reference diode and its three mirrors (BADC) with a dummy at each end, the vbn replica, and the NMOS
       cascode replica with its triode device and the vbn cascode
     - p-tap on vss
     - 70.3 by 24.5

``lervik_sizer/layout/blocks.py`` draws every block but the two matched cells. A block is rows of islands, each
island units on one diffusion with its own source, and every bus of a row runs across the whole block, so that one
met3 column of each net reaches its bus in every row. A row may end on a device's drain, a reversed row is the
mirror of the same row, and a finger too narrow for its buses, the 0.42 um input switch, takes them below its
diffusion. A tap strip across the ring keeps a stack of tall rows within 15 um of a tap (LU.3). The writer refuses a
pattern that draws more or fewer fingers of a device or dummy than the sizes give, and a row of two finger widths.

Every block's columns sit in mirrored pairs. Over each block one metal 4 track is taken for each pair, and joins the
left column to a metal 3 trunk of its net beside the stack on the left and the right column to one on the right. The
right lane of trunks is the mirror of the left. A net shared by both halves has a trunk on each side that needs one.
The trunks lie in the order of their nets' names, with chop and chop_b outermost, beyond vss. In that order chop_b ran
beside cmfb, coupled 12.9 fF into it and moved the integrator's output common mode with each toggle (finding G2).
The ports are labelled on their trunks at the top edge. The blocks inside the ``ota`` carry no labels, so that only
the ports name nets. The writer refuses a port that reaches no column, and a net of one half whose column lies in
the other.

The cell is 151.0 by 231.1 um, 34897 um2, and passes drc, lvs (with sizes and ports), pex and lef in the
``signoff run`` on commit 22ed9fa. In the ``signoff run`` of the CI run on commit
f17c2c4, with the sinks' earlier pattern of both parts in each row, it was 231.3 um tall and passed them, as did
``source_mirror`` (3110.3 um2). ``make layout-png`` made the picture from the built GDS with the kit's layer
properties, by ``python3 -m lervik_sizer.layout.render``.

.. figure:: ota_layout.png

   The ``ota`` cell. The trunks of the left and right lanes run beside the stack of blocks.

``python3 -m lervik_sizer symmetry``, which ``make symmetry`` and ``.ci/run`` run after ``signoff run``, sums the
parasitic capacitance of inp and inn, of the folding nodes and of outp and outn in the extracted ``ota`` of that run,
writes ``build/sizing/symmetry.md`` and exits with status 1 when a pair differs by more than 2 %. The matched cells
swap the order of the two sides' buses in every other row, which took the folding nodes from 3.1 % apart to 1.4 %.
The CI run on commit f17c2c4 gave these pairs.

===============  ==========  ===========  ==========
Pair             First (fF)  Second (fF)  Difference
===============  ==========  ===========  ==========
inp, inn         44.10       44.71        1.36 %
fold_p, fold_n   153.73      151.66       1.35 %
outp, outn       69.39       69.66        0.38 %
===============  ==========  ===========  ==========

Three planted faults guard the layout and the rows. cascode_length and input_width are patches in ``tests/faults/``
that say in their first lines that they are deliberate test bugs. Their build, ``make netlist layout lef``, remakes
the netlists, the GDS and the LEF from the patched sizer, so that the faulted layout is extracted. cmfb_short is the
script ``tests/faults/cmfb_short.py``, whose first lines say the same. It finds the lowest MiM unit of the Cc from
outp to cmfb in the built ``cmfb`` GDS of the fault's copy, by the nets of its plates as
``lervik_sizer/layout/capacitors.py`` measures them. It draws a via3 on the bottom plate 0.14 um right of the unit's
capm, toward the cell's axis, and metal 4 from the middle of the top plate over it. It remakes nothing else, so LVS
compares the shorted layout with the clean schematic. The script exits with status 1 and says why when the file is
missing or unreadable, holds no ``cmfb`` cell or no MiM unit, or has no Cc from outp to cmfb.

================  ==============================================  ============  =======================================
Fault             What it plants                                  Caught by     Figure
================  ==============================================  ============  =======================================
cascode_length    both cascode groups and their dummies at        spec:dc_gain  55.48 dB at ff, 125 C, 1.62 V, 14 of
                  L = 0.15 um after sizing                                      20 points under 60
input_width       a quarter of each input pair finger and of its  spec:ugf      16.80 MHz at ss, 125 C, 1.62 V, 10 of
                  dummies after sizing, 1.76 um                                 20 points under 20
cmfb_short        metal 4 of 4.0 by 0.4 um and one via3 from the  lvs:cmfb      "the ports outp and cmfb are shorted"
                  top plate of the outp side's Cc to its bottom
                  plate
================  ==============================================  ============  =======================================

The first two figures are those of the CI run. ``signoff run signoff/first_integrator.toml --only faults`` on commit
3aba086 gave the same two and the message of cmfb_short, and caught all three. It took 2745 s on two cores, because
with ``--only faults`` signoff runs the whole spec check once without a fault to compare with.

``tests/test_cmfb_short.py`` runs the script on a ``cmfb`` drawn from the fixed sizes of ``tests/conftest.py``. The
plates of the outp side's Cc must then measure as one net, and the new via3 must lie outside capm on that Cc's bottom
plate, under metal 4 that reaches its top plate. The script must refuse, and leave the file as it was, a copy without
the ``cmfb`` cell, one without capm and one without the outp label, and it must refuse a missing file.

``tests/test_ota_layout.py`` draws the blocks and the ``ota`` from the sizes that the sizer gives on the built
tables. It measures every gate from the written GDS and compares the fingers by device, width and length with the
netlist of the ``ota`` flattened through its subcircuits, and by gate net as well for ``source_mirror`` and the
ports of the ``ota``, so that a dummy too many or too few fails. It checks that every block sits in one closed tap
ring, that the ``ota`` labels each port at its top edge and nothing inside, and that the refusals above hold.

Device and switch tables
------------------------

``make tables`` sweeps both kit transistors and the switches in ngspice with the kit's ``sky130.lib.spice``. One
ngspice run in its own folder covers each process corner at each of -40, 27 and 125 C, 15 runs in all, which take
about 3.5 to 4 min on two cores with the plots. It writes ``build/tables`` and the plots in ``build/plots``. A table
that is already current is not swept again.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - Finger width
     - 2.5 um, the narrow finger of the bias devices, and 7.05 and 14.1 um, the ends of a span inside the kit's
       widest W bin
   * - L
     - 0.15, 0.18, 0.21, 0.25, 0.3, 0.35, 0.42, 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 5.6 and 8 um, which hold the kit's bin
       edges in L
   * - VDS
     - 0.05 to 0.5 V in steps of 50 mV, then 0.6, 0.75, 0.9, 1.2, 1.5 and 1.8 V
   * - VSB
     - 0, 0.2 and 0.4 V
   * - VGS (VSG for the pfet)
     - 0 to 1.8 V in 10 mV steps

Every swept device is one finger of its finger width, and the tables hold values per um of that finger. Within the
wide span the model's parameters move smoothly with 1/W. The span starts at 7.05 um and not at the bin edge of 7 um,
because at 7 um and L = 8 um the kit's pfet falls into the bin below, whose ff section gives a negative Pclm under
body bias and stops the run. It ends at twice its start, so that any width from 7.05 um up is drawn in fingers
inside it. The narrow finger is drawn only at its own width, each finger as an instance of its own, because the
kit's narrow devices change with nf (case S1).

Each point holds ID/W, gm/ID, gds/ID, gmb/ID, cgg/W, cdd/W, the threshold, and the gate-referred noise density at
100 kHz times W L, in V\ :sup:`2` um\ :sup:`2`/Hz. All are magnitudes. The noise comes from one noise analysis at
VDS = 0.3 V for every 80 mV of VGS, in which every device's drain current is turned into the output at 1 V/A, so
that each device's share of the output noise is its own drain-current noise. It is interpolated onto the VGS grid
and held along VDS, since the gate noise hardly moves with VDS in saturation. The quantities of each device table are
stored in a ``.npy`` beside the ``.npz`` of its axes, and the lookup maps them into memory. The switch tables hold
the on-conductance per um of width of a 0.15 um nfet, a 0.15 um pfet and their transmission gate against node
voltage, at gate drives of 1.62 and 1.98 V. They also hold the capacitance per um that each switch puts on the node,
closed with both ends on it and open with one end on it, for one finger with both stripes its own, as the ``cmfb``
cell draws its switches. The closed switch's channel is taken as its cgg, which an AC analysis of a 10 um switch at
tt, 27 C and 0.9 V matches within 2.1 % (``test_switch_capacitance_agrees_with_an_ac_analysis``).

``lervik_sizer.tables.lookup.Tables.curve`` gives every quantity along gm/ID at a point of the other axes, looked up
by gm/ID, by current density or by VGS, and ``Tables.lookup`` returns the quantities at one gm/ID. Each swept curve
is walked from the top of the VGS sweep down to its gm/ID peak and resampled once by a monotonic cubic (PCHIP) onto a
grid of 0.1 in gm/ID. Between grid points of the other axes the lookup is cubic in log L and in VDS, and never spans
one of the kit's bin edges in L, and it is linear in 1/W, VSB and temperature. It interpolates the logarithm of every
positive quantity, and VGS and the threshold as they are. A query outside a swept range raises an error that names
its axis. Where a curve folds back, so that one gm/ID is reached at two inversion levels, a query inside the fold
raises an error that names gm_id. ``Tables.worst`` returns the corner and temperature at which a quantity is worst,
least for ID/W and greatest for the others unless told.

``tests/test_lookup_accuracy.py`` compares the lookup with direct ngspice operating points of a two-finger device at
12 points between grid points of L, VDS, VSB and finger width, for both devices at a cold and a hot corner, the nfet
at ss, -40 C and fs, 125 C, and the pfet at sf, -40 C and tt, 125 C. ID/W at the lookup's VGS and cgg/W must agree
within 2 %, gds/ID within 5 %, and VGS at the lookup's current within 5 mV. 44 of the 48 cases hold. The test lists
the other four as misses.

.. list-table::
   :header-rows: 1

   * - Device and point
     - L and VDS
     - Miss
   * - nfet_01v8, ss, -40 C
     - 0.2 um, 0.5 V
     - the short-channel roll-off bends the curves more than the cubic between the swept lengths follows
   * - pfet_01v8, tt, 125 C
     - 0.2 um, 0.5 V
     - the pfet's curve folds back (case T2)
   * - nfet_01v8, ss, -40 C
     - 0.27 um, 0.45 V
     - ID/W at the lookup's VGS reads 2.3 % low
   * - pfet_01v8, sf, -40 C
     - 0.6 um, 1.05 V
     - gds/ID reads 5.2 % low

The tables show three things that the sizer takes into account.

* The kit's ``sf`` section gives the slowest pfet and ``fs`` the slowest nfet (case T1). The worst point of every
  constraint is therefore found over all five corners, not taken to be ss.
* The pfet's gm/ID against ID/W has a shoulder near gm/ID 17 at 27 C for L of 2 um and more, and at L = 0.15 um the
  curve folds back, where the lookup refuses (case T2).
* The kit's narrow devices change with nf, so a narrow device is only drawn as the single fingers that the tables
  sweep (case S1).

``python3 -m lervik_sizer.tables.report`` prints, from the built tables, the VGS at gm/ID 12 at each temperature, the
worst corner of VGS and ID/W at the pair's point, the weakest transmission gate at each drive and the speed of the
lookup.

Rules for the parts not built yet
---------------------------------

These rules come from the design review and bind the parts when they are built.

* Reset holds the OTA inputs at vcmi through NMOS switches, each output at vcm through a transmission gate and the
  CMFB's gate at vbn, and presets the ICMFB.
* Every OTA bench biases the inputs at vcmi through a level shift of vcm - vcmi, and runs also at vcmi plus and minus
  the budgeted input common-mode shift, printing the worst figure.
* The loop bench shows the common-mode phase margin and the CMFB's settling with the gate capacitance of the sinks'
  CMFB part on the cmfb node (case S6).
* Cdac is sized so that the sensor range, widened by the spread of Cref at the kit's low and high capacitance
  corners, stays within 80 % of the feedback full scale.
* The specification states a stray capacitance range for cx_sense, and the input common-mode feedback holds the
  sense plates at vcmi.
* The flicker noise that the OTA's choppers leave, that of the top sources and the cascodes, is part of the noise
  budget.
* The setup and hold times of fb_bit against the rising edge of clk are stated in the datasheet.
* The step bench starts from power-up. The balance bench starts from steady state at Cx of 0.8 and 1.2 pF and drives the
  feedback branch with D = +1, D = -1 and a changing bit.
