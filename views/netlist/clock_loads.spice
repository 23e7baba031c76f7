* clock_loads, written by lervik_sizer from a Sizes instance and the specification's chop wiring
* The chopper switches of the ota as its chop lines see them. Each switch of the input chopper has both ends at input,
* where the OTA's inputs and the pair's gates sit, and each of the output chopper both ends at fold.
.subckt chop_load chop chop_b input fold vss
Xinput_pp0 input chop input vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 nf=1 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
Xinput_nn0 input chop input vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 nf=1 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
Xinput_pn0 input chop_b input vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 nf=1 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
Xinput_np0 input chop_b input vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 nf=1 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
Xoutput_pp0 fold chop fold vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.15 nf=1 ad=1.449 as=1.449 pd=7.74 ps=7.74
Xoutput_nn0 fold chop fold vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.15 nf=1 ad=1.449 as=1.449 pd=7.74 ps=7.74
Xoutput_pn0 fold chop_b fold vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.15 nf=1 ad=1.449 as=1.449 pd=7.74 ps=7.74
Xoutput_np0 fold chop_b fold vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.15 nf=1 ad=1.449 as=1.449 pd=7.74 ps=7.74
Cwiring chop vss 9.6e-14
Cwiring_b chop_b vss 9.6e-14
.ends chop_load
* The Cdac plate switches of the switches cell on the drive lines, each plate with its Cdac.
.subckt drive_load dac_p_up_b dac_p_down dac_n_up_b dac_n_down vrefp vrefn vdd vss
Xdac_p_up0 dac_p_drive dac_p_up_b vrefp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
Xdac_p_down0 dac_p_drive dac_p_down vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xdac_n_up0 dac_n_drive dac_n_up_b vrefp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
Xdac_n_down0 dac_n_drive dac_n_down vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Cdac_p dac_p_drive vss 2.49985e-13
Cdac_n dac_n_drive vss 2.49985e-13
.ends drive_load
