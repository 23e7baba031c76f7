* ota, written by lervik_sizer from a Sizes instance
.subckt ota inp inn outp outn cmfb vbn ibias chop chop_b vdd vss
Xchop_in_pp0 inp chop gate_p vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 nf=1 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
Xchop_in_nn0 inn chop gate_n vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 nf=1 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
Xchop_in_pn0 inp chop_b gate_n vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 nf=1 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
Xchop_in_np0 inn chop_b gate_p vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 nf=1 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
Xpair gate_p gate_n fold_p fold_n tail input_pair
Xsinks fold_p fold_n vbn cmfb vss sink_mirror
Xchop_out_pp0 fold_p chop csource_p vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.15 nf=1 ad=1.449 as=1.449 pd=7.74 ps=7.74
Xchop_out_nn0 fold_n chop csource_n vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.15 nf=1 ad=1.449 as=1.449 pd=7.74 ps=7.74
Xchop_out_pn0 fold_p chop_b csource_n vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.15 nf=1 ad=1.449 as=1.449 pd=7.74 ps=7.74
Xchop_out_np0 fold_n chop_b csource_p vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.15 nf=1 ad=1.449 as=1.449 pd=7.74 ps=7.74
* A rise of inp takes current from fold_p, so the cascode from csource_p drives outn.
Xncas_n0 outn vcn csource_p vss sky130_fd_pr__nfet_01v8 w=7.86 l=0.5 nf=1 ad=3.3012 as=1.6506 pd=16.56 ps=8.28
Xncas_p0 outp vcn csource_n vss sky130_fd_pr__nfet_01v8 w=7.86 l=0.5 nf=1 ad=3.3012 as=1.6506 pd=16.56 ps=8.28
Xpcas_p0 outp vcp top_p vdd sky130_fd_pr__pfet_01v8 w=25.8 l=0.5 nf=2 ad=5.418 as=9.4815 pd=26.64 ps=46.62
Xpcas_p1 outp vcp top_p vdd sky130_fd_pr__pfet_01v8 w=25.8 l=0.5 nf=2 ad=5.418 as=9.4815 pd=26.64 ps=46.62
Xpcas_n0 outn vcp top_n vdd sky130_fd_pr__pfet_01v8 w=25.8 l=0.5 nf=2 ad=5.418 as=9.4815 pd=26.64 ps=46.62
Xpcas_n1 outn vcp top_n vdd sky130_fd_pr__pfet_01v8 w=25.8 l=0.5 nf=2 ad=5.418 as=9.4815 pd=26.64 ps=46.62
* Each cascode row ends in a dummy tied to the source of the device beside it.
Xncas_dummy0 csource_p csource_p csource_p vss sky130_fd_pr__nfet_01v8 w=7.86 l=0.5 nf=1 ad=1.6506 as=3.3012 pd=8.28 ps=16.56
Xncas_dummy1 csource_n csource_n csource_n vss sky130_fd_pr__nfet_01v8 w=7.86 l=0.5 nf=1 ad=1.6506 as=3.3012 pd=8.28 ps=16.56
Xpcas_dummy0 top_n top_n top_n vdd sky130_fd_pr__pfet_01v8 w=12.9 l=0.5 nf=1 ad=4.0635 as=4.0635 pd=19.98 ps=19.98
Xpcas_dummy1 top_p top_p top_p vdd sky130_fd_pr__pfet_01v8 w=12.9 l=0.5 nf=1 ad=4.0635 as=4.0635 pd=19.98 ps=19.98
Xsources top_p top_n tail vbp vbt vdd source_mirror
* The mirrors take their gate from the diode on ibias. The sinks and the CMFB take vbn from a replica of the sinks
* at their current density, under a replica of the NMOS cascode, so that it sits at the folding node's voltage.
Xreference0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=23.14 l=5.6 nf=2 ad=4.8594 as=4.8594 pd=23.98 ps=23.98
Xsink_top0 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=23.14 l=5.6 nf=2 ad=4.8594 as=4.8594 pd=23.98 ps=23.98
Xsink_tail0 vbt ibias vss vss sky130_fd_pr__nfet_01v8 w=23.14 l=5.6 nf=2 ad=4.8594 as=4.8594 pd=23.98 ps=23.98
Xsink_cascode0 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=23.14 l=5.6 nf=2 ad=4.8594 as=4.8594 pd=23.98 ps=23.98
Xdiode_top0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xdiode_top1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xdiode_top2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xdiode_tail0 vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=14.075 l=1 nf=1 ad=5.9115 as=5.9115 pd=28.99 ps=28.99
* Each cascode bias is a replica diode of its cascode on a device in triode that shares its gate.
Xtriode_pmos_cascode0 middle_p vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.805 nf=1 ad=1.05 as=1.05 pd=5.84 ps=5.84
Xdiode_pmos_cascode0 vcp vcp middle_p vdd sky130_fd_pr__pfet_01v8 w=25.8 l=0.5 nf=2 ad=5.418 as=10.836 pd=26.64 ps=53.28
Xsource0 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xsource1 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xsource2 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=4 nf=2 ad=5.4684 as=5.4684 pd=26.88 ps=26.88
Xdiode_nmos_cascode0 vcn vcn middle_n vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.525 as=1.05 pd=2.92 ps=5.84
Xdiode_nmos_cascode1 vcn vcn middle_n vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.525 as=1.05 pd=2.92 ps=5.84
Xtriode_nmos_cascode0 middle_n vcn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4.425 nf=1 ad=1.05 as=1.05 pd=5.84 ps=5.84
Xsource_vbn0 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=39.06 l=4 nf=3 ad=10.9368 as=10.9368 pd=53.76 ps=53.76
Xcascode_vbn0 vbn vcn middle_vbn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=1.05 as=1.05 pd=5.84 ps=5.84
Xreplica_vbn0 middle_vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=11.57 l=5.6 nf=1 ad=4.8594 as=4.8594 pd=23.98 ps=23.98
Xmirror_dummy0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=11.57 l=5.6 nf=1 ad=3.64455 as=3.64455 pd=17.985 ps=17.985
Xmirror_dummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=11.57 l=5.6 nf=1 ad=3.64455 as=3.64455 pd=17.985 ps=17.985
Xsource_dummy0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=13.02 l=4 nf=1 ad=4.1013 as=4.1013 pd=20.16 ps=20.16
Xsource_dummy1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=13.02 l=4 nf=1 ad=4.1013 as=4.1013 pd=20.16 ps=20.16
.ends ota
