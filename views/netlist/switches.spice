* switches, written by lervik_sizer from a Sizes instance
.subckt switches inp inn outp outn sense_p sense_n cx_drive cref_drive bal_up_drive bal_down_drive dac_p_drive dac_n_drive icm_p_drive icm_n_drive vcmi vicm vcm cmfb vbn vrefp vrefn phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down dac_n_up_b dac_n_down reset reset_b vdd vss
Xsample_p0 sense_p phi1e vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xsample_n0 sense_n phi1e vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xtransfer_p0 sense_p phi2e inp vss sky130_fd_pr__nfet_01v8 w=2.65 l=0.15 nf=1 ad=1.113 as=1.113 pd=6.14 ps=6.14
Xtransfer_n0 sense_n phi2e inn vss sky130_fd_pr__nfet_01v8 w=2.65 l=0.15 nf=1 ad=1.113 as=1.113 pd=6.14 ps=6.14
Xcx_down0 cx_drive phi1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.725 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.29 ps=2.29
Xcx_up0 cx_drive phi2_b vrefp vdd sky130_fd_pr__pfet_01v8 w=2.145 l=0.15 nf=1 ad=0.9009 as=0.9009 pd=5.13 ps=5.13
Xcref_up0 cref_drive phi1_b vrefp vdd sky130_fd_pr__pfet_01v8 w=2.145 l=0.15 nf=1 ad=0.9009 as=0.9009 pd=5.13 ps=5.13
Xcref_down0 cref_drive phi2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.725 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.29 ps=2.29
Xbal_up_down0 bal_up_drive phi1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.725 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.29 ps=2.29
Xbal_up_up0 bal_up_drive phi2_b vrefp vdd sky130_fd_pr__pfet_01v8 w=2.145 l=0.15 nf=1 ad=0.9009 as=0.9009 pd=5.13 ps=5.13
Xbal_down_up0 bal_down_drive phi1_b vrefp vdd sky130_fd_pr__pfet_01v8 w=2.145 l=0.15 nf=1 ad=0.9009 as=0.9009 pd=5.13 ps=5.13
Xbal_down_down0 bal_down_drive phi2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.725 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.29 ps=2.29
Xdac_p_up0 dac_p_drive dac_p_up_b vrefp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
Xdac_p_down0 dac_p_drive dac_p_down vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xdac_n_up0 dac_n_drive dac_n_up_b vrefp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
Xdac_n_down0 dac_n_drive dac_n_down vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xicm_p_vicm_n0 icm_p_drive phi1 vicm vss sky130_fd_pr__nfet_01v8 w=34.22 l=0.15 nf=4 ad=7.1862 as=10.7793 pd=35.9 ps=53.85
Xicm_p_vicm_p0 icm_p_drive phi1_b vicm vdd sky130_fd_pr__pfet_01v8 w=34.22 l=0.15 nf=4 ad=7.1862 as=10.7793 pd=35.9 ps=53.85
Xicm_n_vicm_n0 icm_n_drive phi1 vicm vss sky130_fd_pr__nfet_01v8 w=34.22 l=0.15 nf=4 ad=7.1862 as=10.7793 pd=35.9 ps=53.85
Xicm_n_vicm_p0 icm_n_drive phi1_b vicm vdd sky130_fd_pr__pfet_01v8 w=34.22 l=0.15 nf=4 ad=7.1862 as=10.7793 pd=35.9 ps=53.85
Xicm_p_vcm_n0 icm_p_drive phi2 vcm vss sky130_fd_pr__nfet_01v8 w=34.22 l=0.15 nf=4 ad=7.1862 as=10.7793 pd=35.9 ps=53.85
Xicm_p_vcm_p0 icm_p_drive phi2_b vcm vdd sky130_fd_pr__pfet_01v8 w=34.22 l=0.15 nf=4 ad=7.1862 as=10.7793 pd=35.9 ps=53.85
Xicm_n_vcm_n0 icm_n_drive phi2 vcm vss sky130_fd_pr__nfet_01v8 w=34.22 l=0.15 nf=4 ad=7.1862 as=10.7793 pd=35.9 ps=53.85
Xicm_n_vcm_p0 icm_n_drive phi2_b vcm vdd sky130_fd_pr__pfet_01v8 w=34.22 l=0.15 nf=4 ad=7.1862 as=10.7793 pd=35.9 ps=53.85
Xreset_p0 inp reset vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xreset_n0 inn reset vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xreset_outp_n0 outp reset vcm vss sky130_fd_pr__nfet_01v8 w=7.16 l=0.15 nf=1 ad=3.0072 as=3.0072 pd=15.16 ps=15.16
Xreset_outp_p0 outp reset_b vcm vdd sky130_fd_pr__pfet_01v8 w=7.16 l=0.15 nf=1 ad=3.0072 as=3.0072 pd=15.16 ps=15.16
Xreset_outn_n0 outn reset vcm vss sky130_fd_pr__nfet_01v8 w=7.16 l=0.15 nf=1 ad=3.0072 as=3.0072 pd=15.16 ps=15.16
Xreset_outn_p0 outn reset_b vcm vdd sky130_fd_pr__pfet_01v8 w=7.16 l=0.15 nf=1 ad=3.0072 as=3.0072 pd=15.16 ps=15.16
Xreset_cmfb0 cmfb reset vbn vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 nf=1 ad=1.2348 as=1.2348 pd=6.72 ps=6.72
.ends switches
