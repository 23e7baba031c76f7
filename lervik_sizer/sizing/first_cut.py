from ..sizes import Sizes, Transistor

# Hand-written sizes of the two matched cells, which the layout tests draw without the tables. The widths put each
# device near the gm/ID of the architecture's OTA table from a single-device ngspice sweep at tt and 27 C: the pair at 27.5 uA and gm/ID 15
# (L = 0.5 um, VSD = 0.4 V), each folding sink at 47.5 uA and gm/ID 13 (L = 4 um, VDS = 0.25 V), split evenly
# between the fixed part and the part that the CMFB drives.
FIRST_CUT = Sizes((
    Transistor("input_pair", "pfet_01v8", width=56.0, length=0.5, fingers=8, units=4, current=27.5e-6),
    Transistor("input_pair_dummy", "pfet_01v8", width=28.0, length=0.5, fingers=4, units=4, dummy_for="input_pair"),
    Transistor("sink_fixed", "nfet_01v8", width=36.0, length=4.0, fingers=8, units=4, current=23.75e-6),
    Transistor("sink_cmfb", "nfet_01v8", width=36.0, length=4.0, fingers=8, units=4, current=23.75e-6),
    Transistor("sink_dummy", "nfet_01v8", width=9.0, length=4.0, fingers=2, units=2, dummy_for="sink_fixed"),
    Transistor("sink_cmfb_dummy", "nfet_01v8", width=9.0, length=4.0, fingers=2, units=2, dummy_for="sink_cmfb"),
))
