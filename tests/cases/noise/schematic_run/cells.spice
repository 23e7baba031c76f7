* The cells of bench noise
* ota
.subckt input_pair inp inn drain_p drain_n tail
Xa0 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=14.1 l=0.5 nf=2
Xa1 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=14.1 l=0.5 nf=2
Xb0 drain_n inn tail tail sky130_fd_pr__pfet_01v8 w=14.1 l=0.5 nf=2
Xb1 drain_n inn tail tail sky130_fd_pr__pfet_01v8 w=14.1 l=0.5 nf=2
Xdummy0 tail tail tail tail sky130_fd_pr__pfet_01v8 w=7.05 l=0.5 nf=1
.ends input_pair

.subckt ota inp inn outp outn vdd vss
Xchop_in_pp0 inp vdd gate_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xchop_in_nn0 inn vdd gate_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xpair gate_p gate_n outp outn tail input_pair
Xtail0 tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
.ends ota
