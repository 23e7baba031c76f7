* cmfb, written by lervik_sizer from a Sizes instance
.subckt cmfb outp outn cmfb vcm vbn phi1 phi1_b phi2 phi2_b vdd vss
Xcc_p0 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xcc_p1 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xcc_p2 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xcc_p3 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xcc_n0 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xcc_n1 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xcc_n2 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xcc_n3 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xcr_p0 refresh_top_p refresh_bottom_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xcr_n0 refresh_top_n refresh_bottom_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xtop_p_vcm_n0 refresh_top_p phi1 vcm vss sky130_fd_pr__nfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xtop_p_vcm_p0 refresh_top_p phi1_b vcm vdd sky130_fd_pr__pfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xbottom_p_vbn_n0 refresh_bottom_p phi1 vbn vss sky130_fd_pr__nfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xbottom_p_vbn_p0 refresh_bottom_p phi1_b vbn vdd sky130_fd_pr__pfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xtop_n_vcm_n0 refresh_top_n phi1 vcm vss sky130_fd_pr__nfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xtop_n_vcm_p0 refresh_top_n phi1_b vcm vdd sky130_fd_pr__pfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xbottom_n_vbn_n0 refresh_bottom_n phi1 vbn vss sky130_fd_pr__nfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xbottom_n_vbn_p0 refresh_bottom_n phi1_b vbn vdd sky130_fd_pr__pfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xtop_p_out_n0 refresh_top_p phi2 outp vss sky130_fd_pr__nfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xtop_p_out_p0 refresh_top_p phi2_b outp vdd sky130_fd_pr__pfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xbottom_p_cmfb_n0 refresh_bottom_p phi2 cmfb vss sky130_fd_pr__nfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xbottom_p_cmfb_p0 refresh_bottom_p phi2_b cmfb vdd sky130_fd_pr__pfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xtop_n_out_n0 refresh_top_n phi2 outn vss sky130_fd_pr__nfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xtop_n_out_p0 refresh_top_n phi2_b outn vdd sky130_fd_pr__pfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xbottom_n_cmfb_n0 refresh_bottom_n phi2 cmfb vss sky130_fd_pr__nfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
Xbottom_n_cmfb_p0 refresh_bottom_n phi2_b cmfb vdd sky130_fd_pr__pfet_01v8 w=2.215 l=0.15 nf=1 ad=0.9303 as=0.9303 pd=5.27 ps=5.27
.ends cmfb
