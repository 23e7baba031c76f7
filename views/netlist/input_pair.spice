* input_pair, written by lervik_sizer from a Sizes instance
.subckt input_pair inp inn drain_p drain_n tail
Xa0 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=20.1 l=0.5 nf=2 ad=4.221 as=4.221 pd=20.94 ps=20.94
Xa1 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=20.1 l=0.5 nf=2 ad=4.221 as=4.221 pd=20.94 ps=20.94
Xa2 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=20.1 l=0.5 nf=2 ad=4.221 as=4.221 pd=20.94 ps=20.94
Xa3 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=20.1 l=0.5 nf=2 ad=4.221 as=4.221 pd=20.94 ps=20.94
Xb0 drain_n inn tail tail sky130_fd_pr__pfet_01v8 w=20.1 l=0.5 nf=2 ad=4.221 as=4.221 pd=20.94 ps=20.94
Xb1 drain_n inn tail tail sky130_fd_pr__pfet_01v8 w=20.1 l=0.5 nf=2 ad=4.221 as=4.221 pd=20.94 ps=20.94
Xb2 drain_n inn tail tail sky130_fd_pr__pfet_01v8 w=20.1 l=0.5 nf=2 ad=4.221 as=4.221 pd=20.94 ps=20.94
Xb3 drain_n inn tail tail sky130_fd_pr__pfet_01v8 w=20.1 l=0.5 nf=2 ad=4.221 as=4.221 pd=20.94 ps=20.94
Xdummy0 tail tail tail tail sky130_fd_pr__pfet_01v8 w=10.05 l=0.5 nf=1 ad=3.16575 as=3.16575 pd=15.705 ps=15.705
Xdummy1 tail tail tail tail sky130_fd_pr__pfet_01v8 w=10.05 l=0.5 nf=1 ad=3.16575 as=3.16575 pd=15.705 ps=15.705
Xdummy2 tail tail tail tail sky130_fd_pr__pfet_01v8 w=10.05 l=0.5 nf=1 ad=3.16575 as=3.16575 pd=15.705 ps=15.705
Xdummy3 tail tail tail tail sky130_fd_pr__pfet_01v8 w=10.05 l=0.5 nf=1 ad=3.16575 as=3.16575 pd=15.705 ps=15.705
.ends input_pair
