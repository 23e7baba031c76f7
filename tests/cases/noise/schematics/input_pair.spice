* input_pair, a small schematic for the tests of the noise contributors
.subckt input_pair inp inn drain_p drain_n tail
Xa0 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=14.1 l=0.5 nf=2
Xa1 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=14.1 l=0.5 nf=2
Xb0 drain_n inn tail tail sky130_fd_pr__pfet_01v8 w=14.1 l=0.5 nf=2
Xb1 drain_n inn tail tail sky130_fd_pr__pfet_01v8 w=14.1 l=0.5 nf=2
Xdummy0 tail tail tail tail sky130_fd_pr__pfet_01v8 w=7.05 l=0.5 nf=1
.ends input_pair
