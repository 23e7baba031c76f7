* sink_mirror, written by lervik_sizer from a Sizes instance
.subckt sink_mirror drain_p drain_n vbn cmfb vss
Xfixed_p0 drain_p vbn vss vss sky130_fd_pr__nfet_01v8 w=14.1 l=5.6 nf=2 ad=2.961 as=2.961 pd=14.94 ps=14.94
Xfixed_p1 drain_p vbn vss vss sky130_fd_pr__nfet_01v8 w=14.1 l=5.6 nf=2 ad=2.961 as=2.961 pd=14.94 ps=14.94
Xfixed_p2 drain_p vbn vss vss sky130_fd_pr__nfet_01v8 w=14.1 l=5.6 nf=2 ad=2.961 as=2.961 pd=14.94 ps=14.94
Xfixed_p3 drain_p vbn vss vss sky130_fd_pr__nfet_01v8 w=14.1 l=5.6 nf=2 ad=2.961 as=2.961 pd=14.94 ps=14.94
Xfixed_n0 drain_n vbn vss vss sky130_fd_pr__nfet_01v8 w=14.1 l=5.6 nf=2 ad=2.961 as=2.961 pd=14.94 ps=14.94
Xfixed_n1 drain_n vbn vss vss sky130_fd_pr__nfet_01v8 w=14.1 l=5.6 nf=2 ad=2.961 as=2.961 pd=14.94 ps=14.94
Xfixed_n2 drain_n vbn vss vss sky130_fd_pr__nfet_01v8 w=14.1 l=5.6 nf=2 ad=2.961 as=2.961 pd=14.94 ps=14.94
Xfixed_n3 drain_n vbn vss vss sky130_fd_pr__nfet_01v8 w=14.1 l=5.6 nf=2 ad=2.961 as=2.961 pd=14.94 ps=14.94
Xcmfb_p0 drain_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=16.56 l=2.8 nf=2 ad=3.4776 as=3.4776 pd=17.4 ps=17.4
Xcmfb_p1 drain_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=16.56 l=2.8 nf=2 ad=3.4776 as=3.4776 pd=17.4 ps=17.4
Xcmfb_n0 drain_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=16.56 l=2.8 nf=2 ad=3.4776 as=3.4776 pd=17.4 ps=17.4
Xcmfb_n1 drain_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=16.56 l=2.8 nf=2 ad=3.4776 as=3.4776 pd=17.4 ps=17.4
Xfixed_dummy0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=7.05 l=5.6 nf=1 ad=2.22075 as=2.22075 pd=11.205 ps=11.205
Xfixed_dummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=7.05 l=5.6 nf=1 ad=2.22075 as=2.22075 pd=11.205 ps=11.205
Xcmfb_dummy0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8.28 l=2.8 nf=1 ad=2.6082 as=2.6082 pd=13.05 ps=13.05
Xcmfb_dummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8.28 l=2.8 nf=1 ad=2.6082 as=2.6082 pd=13.05 ps=13.05
.ends sink_mirror
