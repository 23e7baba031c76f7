* icmfb, written by lervik_sizer from a Sizes instance
* The sense pair compares the mean of inp and inn with vcmi, and its current flows into the integrator's summing node
* x through the window in phase 2 and into vcmi in phase 1. The amplifier holds x at vcmi, because the kit's pfet
* needs about 1.2 V from gate to source at -40 C and a pair with its gates near the mirror's 0.65 V starves its tail
* at 1.62 V. While rst is high, x is held at vcmi and vicm at vcm, so that the ICMFB starts from the level that
* balances Cx = Cref. The amplifier's inputs are then equal and its output draws little from vcm.
.subckt icmfb inp inn vcmi vcm vicm ibias phi1 phi1_b phi2 phi2_b reset reset_b vdd vss
Xbias_sink0 bias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.16 l=5.6 nf=1 ad=0.4872 as=0.4872 pd=3.16 ps=3.16
Xbias_diode0 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.68 as=1.68 pd=8.84 ps=8.84
Xsense_tail0 sense_tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=3.95 l=2 nf=1 ad=1.659 as=1.659 pd=8.74 ps=8.74
Xsense_p0 sense inp sense_tail vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 nf=1 ad=1.05 as=1.05 pd=5.84 ps=5.84
Xsense_n0 sense inn sense_tail vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 nf=1 ad=1.05 as=1.05 pd=5.84 ps=5.84
Xreference_p0 mirror vcmi sense_tail vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 nf=1 ad=1.05 as=1.05 pd=5.84 ps=5.84
Xreference_n0 mirror vcmi sense_tail vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 nf=1 ad=1.05 as=1.05 pd=5.84 ps=5.84
Xmirror_diode0 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xmirror_out0 sense mirror vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xwindow0 sense phi2 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xdump0 sense phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xamplifier_tail0 amplifier_tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=3.36 as=3.36 pd=16.84 ps=16.84
Xamplifier_x0 a x amplifier_tail vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=2.1 as=2.1 pd=10.84 ps=10.84
Xamplifier_reference0 b vcmi amplifier_tail vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=2.1 as=2.1 pd=10.84 ps=10.84
Xdiode_a0 a a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.84 as=0.84 pd=4.84 ps=4.84
Xdiode_b0 b b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.84 as=0.84 pd=4.84 ps=4.84
Xreturn0 c a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.84 as=0.84 pd=4.84 ps=4.84
Xoutput_diode0 c c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.68 as=1.68 pd=8.84 ps=8.84
Xoutput_source0 vicm c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.68 as=1.68 pd=8.84 ps=8.84
Xoutput_source1 vicm c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.68 as=1.68 pd=8.84 ps=8.84
Xoutput_source2 vicm c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.68 as=1.68 pd=8.84 ps=8.84
Xoutput_source3 vicm c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.68 as=1.68 pd=8.84 ps=8.84
Xoutput_sink0 vicm b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.84 as=0.84 pd=4.84 ps=4.84
Xoutput_sink1 vicm b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.84 as=0.84 pd=4.84 ps=4.84
Xoutput_sink2 vicm b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.84 as=0.84 pd=4.84 ps=4.84
Xoutput_sink3 vicm b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.84 as=0.84 pd=4.84 ps=4.84
Xpreset_x0 x reset vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xpreset_vicm_n0 vicm reset vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.84 ps=2.84
Xpreset_vicm_p0 vicm reset_b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.84 ps=2.84
Xintegrator0 x vicm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xintegrator1 x vicm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xintegrator2 x vicm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xintegrator3 x vicm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends icmfb
