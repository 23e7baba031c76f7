* The cells of bench noise
* input_pair, an extracted netlist written by hand in the form that signoff extract gives
.subckt input_pair inp inn drain_p drain_n tail
X0 drain_n__1 inn tail__1 tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X1 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=2.961 pd=14.94 as=0 ps=0 w=7.05 l=0.5
X2 tail__1 inp__1 drain_p tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X3 drain_p inp tail tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X4 drain_n inn__1 tail tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X5 drain_p__1 inp tail__1 tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X6 tail inn drain_n tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X7 drain_p inp__1 tail tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X8 drain_n__1 inn tail tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
Rw0 inp inp__1 3.25
Rw1 inn inn__1 3.25
Rw2 drain_p drain_p__1 1.9
Rw3 drain_n drain_n__1 1.9
Rw4 tail tail__1 0.8
Cw0 drain_p tail 3.4e-15
Cw1 drain_n tail 3.4e-15
Rsubstrate tail 0 1e15
.ends input_pair

.subckt ota inp inn outp outn vdd vss
Xchop_in_pp0 inp vdd gate_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xchop_in_nn0 inn vdd gate_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xpair gate_p gate_n outp outn tail input_pair
Xtail0 tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
.ends ota
