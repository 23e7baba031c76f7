# Table slice

These files are a slice of the built gm/ID and switch tables, for the fast unit tests. They were written by

    make tables
    python3 -m lervik_sizer.tables.slice build/tables tests/cases/tables

The slice holds both devices and the switch tables at tt and ss, 27 and 125 C. The device tables keep L of 0.5 and 1 um, VDS of 0.2 and 0.4 V and VSB of 0 and 0.2 V, with every VGS point, in single precision.
