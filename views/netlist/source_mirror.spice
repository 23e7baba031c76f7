* source_mirror, written by lervik_sizer from a Sizes instance
.subckt source_mirror top_p top_n tail vbp vbt vdd
Xtop_p0 top_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=156.24 l=4 nf=12
Xtop_n0 top_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=156.24 l=4 nf=12
Xtail0 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=80.94 l=1 nf=6
.ends source_mirror
