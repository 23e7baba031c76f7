* ota, a small extracted netlist written by hand in the form that signoff extract gives, with no capacitor on outn
.subckt ota inp inn outp outn cmfb vbn ibias chop chop_b vdd vss
X0 inp__1 chop gate_p vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 gate_n chop inn__1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 fold_p__1 gate_p tail__1 tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X3 tail__1 gate_n fold_n__1 tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X4 fold_p__2 vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=5.6
X5 vss vbn fold_n__2 vss sky130_fd_pr__nfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=5.6
X6 outp__1 vcn fold_p vss sky130_fd_pr__nfet_01v8 ad=2.2794 pd=16.3 as=2.2794 ps=16.3 w=7.86 l=0.5
X7 fold_n vcn outn__1 vss sky130_fd_pr__nfet_01v8 ad=2.2794 pd=16.3 as=2.2794 ps=16.3 w=7.86 l=0.5
X8 outp_sense cmfb vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=1 l=1
Rw0 inp inp__1 3.1
Rw1 inn inn__1 3.1
Rw2 fold_p fold_p__1 5.2
Rw3 fold_p fold_p__2 4.05
Rw4 fold_n fold_n__1 5.2
Rw5 fold_n fold_n__2 4.05
Rw6 outp outp__1 2.2
Rw7 outn outn__1 2.2
Rw8 tail tail__1 0.8
Cw0 inp vss 2.0e-15
Cw1 inp__1 chop 1.5e-15
Cw2 inp inn 5.0e-16
Cw3 inn vss 2.0e-15
Cw4 inn__1 chop_b 1.5e-15
Cw5 fold_p vss 1.0e-14
Cw6 fold_p__1 tail 5.0e-15
Cw7 fold_p__2 fold_n__2 1.0e-15
Cw8 fold_n vss 1.0e-14
Cw9 fold_n__1 tail 5.0e-15
Cw10 outp vss 2.0e-14
Cw11 outp__1 cmfb 4.0e-15
Cw14 tail__1 vdd 7.4e-15
Cw16 top_p vdd 1.2e-14
Cw17 top_n vdd 1.2e-14
Cw15 outp_sense vss 9.0e-15
.ends ota
