* source_mirror, written by lervik_sizer from a Sizes instance
.subckt source_mirror top_p top_n tail vbp vbt vdd
Xtop_p0 top_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xtop_p1 top_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xtop_p2 top_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xtop_p3 top_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xtop_p4 top_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xtop_p5 top_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xtop_n0 top_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xtop_n1 top_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xtop_n2 top_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xtop_n3 top_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xtop_n4 top_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xtop_n5 top_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xtail0 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=26.98 l=1 nf=2 ad=5.6658 as=5.6658 pd=27.82 ps=27.82
Xtail1 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=26.98 l=1 nf=2 ad=5.6658 as=5.6658 pd=27.82 ps=27.82
Xtail2 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=26.98 l=1 nf=2 ad=5.6658 as=5.6658 pd=27.82 ps=27.82
Xtop_dummy0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=13.02 l=4 nf=1 ad=4.1013 as=4.1013 pd=20.16 ps=20.16
Xtop_dummy1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=13.02 l=4 nf=1 ad=4.1013 as=4.1013 pd=20.16 ps=20.16
Xtop_dummy2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=13.02 l=4 nf=1 ad=4.1013 as=4.1013 pd=20.16 ps=20.16
Xtop_dummy3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=13.02 l=4 nf=1 ad=4.1013 as=4.1013 pd=20.16 ps=20.16
Xtail_dummy0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=13.49 l=1 nf=1 ad=4.24935 as=4.24935 pd=20.865 ps=20.865
Xtail_dummy1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=13.49 l=1 nf=1 ad=4.24935 as=4.24935 pd=20.865 ps=20.865
.ends source_mirror
