* clock_generator, written by lervik_sizer from a Sizes instance
.subckt clock_generator clk rst fb_en fb_bit phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down dac_n_up_b dac_n_down reset reset_b chop chop_b vdd vss
Xclock_input_n0 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xclock_input_p0 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xclock_buffer_n0 clk_buffered clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xclock_buffer_p0 clk_buffered clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xmaster_delay_n0 master_delayed_b clk_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xmaster_delay_p0 master_delayed_b clk_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xmaster_delay_buffer_n0 master_delayed master_delayed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xmaster_delay_buffer_p0 master_delayed master_delayed_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xmaster_clock_inverter_n0 master_clock_b master_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xmaster_clock_inverter_p0 master_clock_b master_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xmaster_clock_n0 master_clock master_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xmaster_clock_p0 master_clock master_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase1_start_na0 phase1_start_b clk_buffered phase1_start_stack vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 nf=1 ad=0.4074 as=0.4074 pd=2.78 ps=2.78
Xphase1_start_nb0 phase1_start_stack phase2_ended vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 nf=1 ad=0.4074 as=0.4074 pd=2.78 ps=2.78
Xphase1_start_pa0 phase1_start_b clk_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=0.97 l=0.18 nf=1 ad=0.4074 as=0.4074 pd=2.78 ps=2.78
Xphase1_start_pb0 phase1_start_b phase2_ended vdd vdd sky130_fd_pr__pfet_01v8 w=0.97 l=0.18 nf=1 ad=0.4074 as=0.4074 pd=2.78 ps=2.78
Xphase1_started_n0 phase1_on phase1_start_b vss vss sky130_fd_pr__nfet_01v8 w=1.97 l=0.15 nf=1 ad=0.8274 as=0.8274 pd=4.78 ps=4.78
Xphase1_started_p0 phase1_on phase1_start_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.97 l=0.18 nf=1 ad=0.8274 as=0.8274 pd=4.78 ps=4.78
Xphase1_started_p1 phase1_on phase1_start_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.97 l=0.18 nf=1 ad=0.8274 as=0.8274 pd=4.78 ps=4.78
Xphase1_early_buffer_n0 phase1_early_b phase1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase1_early_buffer_p0 phase1_early_b phase1_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase1_early_n0 phi1e phase1_early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase1_early_p0 phi1e phase1_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase1_delay_1_n0 phase1_delay_1 phase1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase1_delay_1_p0 phase1_delay_1 phase1_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.8 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase1_delay_2_n0 phase1_delayed phase1_delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase1_delay_2_p0 phase1_delayed phase1_delay_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.8 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase1_late_buffer_n0 phase1_late_b phase1_delayed vss vss sky130_fd_pr__nfet_01v8 w=1.23 l=0.15 nf=1 ad=0.5166 as=0.5166 pd=3.3 ps=3.3
Xphase1_late_buffer_p0 phase1_late_b phase1_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1.23 l=0.18 nf=1 ad=0.5166 as=0.5166 pd=3.3 ps=3.3
Xphase1_late_buffer_p1 phase1_late_b phase1_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1.23 l=0.18 nf=1 ad=0.5166 as=0.5166 pd=3.3 ps=3.3
Xphase1_late_n0 phase1_late phase1_late_b vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 nf=1 ad=0.6888 as=0.6888 pd=4.12 ps=4.12
Xphase1_late_n1 phase1_late phase1_late_b vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 nf=1 ad=0.6888 as=0.6888 pd=4.12 ps=4.12
Xphase1_late_n2 phase1_late phase1_late_b vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 nf=1 ad=0.6888 as=0.6888 pd=4.12 ps=4.12
Xphase1_late_p0 phase1_late phase1_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.965 l=0.18 nf=1 ad=0.8253 as=0.8253 pd=4.77 ps=4.77
Xphase1_late_p1 phase1_late phase1_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.965 l=0.18 nf=1 ad=0.8253 as=0.8253 pd=4.77 ps=4.77
Xphase1_late_p2 phase1_late phase1_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.965 l=0.18 nf=1 ad=0.8253 as=0.8253 pd=4.77 ps=4.77
Xphase1_late_p3 phase1_late phase1_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.965 l=0.18 nf=1 ad=0.8253 as=0.8253 pd=4.77 ps=4.77
Xphase1_late_p4 phase1_late phase1_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.965 l=0.18 nf=1 ad=0.8253 as=0.8253 pd=4.77 ps=4.77
Xphase1_complement_n0 phi1_b phase1_late vss vss sky130_fd_pr__nfet_01v8 w=1.525 l=0.15 nf=1 ad=0.6405 as=0.6405 pd=3.89 ps=3.89
Xphase1_complement_n1 phi1_b phase1_late vss vss sky130_fd_pr__nfet_01v8 w=1.525 l=0.15 nf=1 ad=0.6405 as=0.6405 pd=3.89 ps=3.89
Xphase1_complement_n2 phi1_b phase1_late vss vss sky130_fd_pr__nfet_01v8 w=1.525 l=0.15 nf=1 ad=0.6405 as=0.6405 pd=3.89 ps=3.89
Xphase1_complement_n3 phi1_b phase1_late vss vss sky130_fd_pr__nfet_01v8 w=1.525 l=0.15 nf=1 ad=0.6405 as=0.6405 pd=3.89 ps=3.89
Xphase1_complement_p0 phi1_b phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase1_complement_p1 phi1_b phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase1_complement_p2 phi1_b phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase1_complement_p3 phi1_b phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase1_complement_p4 phi1_b phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase1_complement_p5 phi1_b phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase1_complement_p6 phi1_b phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase1_buffer_n0 phase1_late_buffered phase1_late vss vss sky130_fd_pr__nfet_01v8 w=1.505 l=0.15 nf=1 ad=0.6321 as=0.6321 pd=3.85 ps=3.85
Xphase1_buffer_p0 phase1_late_buffered phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.505 l=0.18 nf=1 ad=0.6321 as=0.6321 pd=3.85 ps=3.85
Xphase1_buffer_p1 phase1_late_buffered phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.505 l=0.18 nf=1 ad=0.6321 as=0.6321 pd=3.85 ps=3.85
Xphase1_true_n0 phi1 phase1_late_buffered vss vss sky130_fd_pr__nfet_01v8 w=1.505 l=0.15 nf=1 ad=0.6321 as=0.6321 pd=3.85 ps=3.85
Xphase1_true_n1 phi1 phase1_late_buffered vss vss sky130_fd_pr__nfet_01v8 w=1.505 l=0.15 nf=1 ad=0.6321 as=0.6321 pd=3.85 ps=3.85
Xphase1_true_n2 phi1 phase1_late_buffered vss vss sky130_fd_pr__nfet_01v8 w=1.505 l=0.15 nf=1 ad=0.6321 as=0.6321 pd=3.85 ps=3.85
Xphase1_true_n3 phi1 phase1_late_buffered vss vss sky130_fd_pr__nfet_01v8 w=1.505 l=0.15 nf=1 ad=0.6321 as=0.6321 pd=3.85 ps=3.85
Xphase1_true_p0 phi1 phase1_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.72 l=0.18 nf=1 ad=0.7224 as=0.7224 pd=4.28 ps=4.28
Xphase1_true_p1 phi1 phase1_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.72 l=0.18 nf=1 ad=0.7224 as=0.7224 pd=4.28 ps=4.28
Xphase1_true_p2 phi1 phase1_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.72 l=0.18 nf=1 ad=0.7224 as=0.7224 pd=4.28 ps=4.28
Xphase1_true_p3 phi1 phase1_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.72 l=0.18 nf=1 ad=0.7224 as=0.7224 pd=4.28 ps=4.28
Xphase1_true_p4 phi1 phase1_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.72 l=0.18 nf=1 ad=0.7224 as=0.7224 pd=4.28 ps=4.28
Xphase1_true_p5 phi1 phase1_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.72 l=0.18 nf=1 ad=0.7224 as=0.7224 pd=4.28 ps=4.28
Xphase1_true_p6 phi1 phase1_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.72 l=0.18 nf=1 ad=0.7224 as=0.7224 pd=4.28 ps=4.28
Xphase1_end_1_n0 phase1_end_1 phase1_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase1_end_1_p0 phase1_end_1 phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase1_end_2_n0 phase1_end_2 phase1_end_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase1_end_2_p0 phase1_end_2 phase1_end_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase1_end_3_n0 phase1_ended phase1_end_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase1_end_3_p0 phase1_ended phase1_end_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase2_start_na0 phase2_start_b clk_b phase2_start_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase2_start_nb0 phase2_start_stack phase1_ended vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase2_start_pa0 phase2_start_b clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase2_start_pb0 phase2_start_b phase1_ended vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase2_started_n0 phase2_on phase2_start_b vss vss sky130_fd_pr__nfet_01v8 w=1.835 l=0.15 nf=1 ad=0.7707 as=0.7707 pd=4.51 ps=4.51
Xphase2_started_p0 phase2_on phase2_start_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.835 l=0.18 nf=1 ad=0.7707 as=0.7707 pd=4.51 ps=4.51
Xphase2_started_p1 phase2_on phase2_start_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.835 l=0.18 nf=1 ad=0.7707 as=0.7707 pd=4.51 ps=4.51
Xphase2_early_buffer_n0 phase2_early_b phase2_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase2_early_buffer_p0 phase2_early_b phase2_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase2_early_n0 phi2e phase2_early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase2_early_p0 phi2e phase2_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase2_delay_1_n0 phase2_delay_1 phase2_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase2_delay_1_p0 phase2_delay_1 phase2_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.8 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase2_delay_2_n0 phase2_delayed phase2_delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase2_delay_2_p0 phase2_delayed phase2_delay_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.8 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase2_late_buffer_n0 phase2_late_b phase2_delayed vss vss sky130_fd_pr__nfet_01v8 w=1.225 l=0.15 nf=1 ad=0.5145 as=0.5145 pd=3.29 ps=3.29
Xphase2_late_buffer_p0 phase2_late_b phase2_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1.225 l=0.18 nf=1 ad=0.5145 as=0.5145 pd=3.29 ps=3.29
Xphase2_late_buffer_p1 phase2_late_b phase2_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1.225 l=0.18 nf=1 ad=0.5145 as=0.5145 pd=3.29 ps=3.29
Xphase2_late_n0 phase2_late phase2_late_b vss vss sky130_fd_pr__nfet_01v8 w=1.635 l=0.15 nf=1 ad=0.6867 as=0.6867 pd=4.11 ps=4.11
Xphase2_late_n1 phase2_late phase2_late_b vss vss sky130_fd_pr__nfet_01v8 w=1.635 l=0.15 nf=1 ad=0.6867 as=0.6867 pd=4.11 ps=4.11
Xphase2_late_n2 phase2_late phase2_late_b vss vss sky130_fd_pr__nfet_01v8 w=1.635 l=0.15 nf=1 ad=0.6867 as=0.6867 pd=4.11 ps=4.11
Xphase2_late_p0 phase2_late phase2_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.965 l=0.18 nf=1 ad=0.8253 as=0.8253 pd=4.77 ps=4.77
Xphase2_late_p1 phase2_late phase2_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.965 l=0.18 nf=1 ad=0.8253 as=0.8253 pd=4.77 ps=4.77
Xphase2_late_p2 phase2_late phase2_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.965 l=0.18 nf=1 ad=0.8253 as=0.8253 pd=4.77 ps=4.77
Xphase2_late_p3 phase2_late phase2_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.965 l=0.18 nf=1 ad=0.8253 as=0.8253 pd=4.77 ps=4.77
Xphase2_late_p4 phase2_late phase2_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.965 l=0.18 nf=1 ad=0.8253 as=0.8253 pd=4.77 ps=4.77
Xphase2_complement_n0 phi2_b phase2_late vss vss sky130_fd_pr__nfet_01v8 w=1.525 l=0.15 nf=1 ad=0.6405 as=0.6405 pd=3.89 ps=3.89
Xphase2_complement_n1 phi2_b phase2_late vss vss sky130_fd_pr__nfet_01v8 w=1.525 l=0.15 nf=1 ad=0.6405 as=0.6405 pd=3.89 ps=3.89
Xphase2_complement_n2 phi2_b phase2_late vss vss sky130_fd_pr__nfet_01v8 w=1.525 l=0.15 nf=1 ad=0.6405 as=0.6405 pd=3.89 ps=3.89
Xphase2_complement_n3 phi2_b phase2_late vss vss sky130_fd_pr__nfet_01v8 w=1.525 l=0.15 nf=1 ad=0.6405 as=0.6405 pd=3.89 ps=3.89
Xphase2_complement_p0 phi2_b phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase2_complement_p1 phi2_b phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase2_complement_p2 phi2_b phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase2_complement_p3 phi2_b phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase2_complement_p4 phi2_b phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase2_complement_p5 phi2_b phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase2_complement_p6 phi2_b phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=4.32 ps=4.32
Xphase2_buffer_n0 phase2_late_buffered phase2_late vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 nf=1 ad=0.6216 as=0.6216 pd=3.8 ps=3.8
Xphase2_buffer_p0 phase2_late_buffered phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.48 l=0.18 nf=1 ad=0.6216 as=0.6216 pd=3.8 ps=3.8
Xphase2_buffer_p1 phase2_late_buffered phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.48 l=0.18 nf=1 ad=0.6216 as=0.6216 pd=3.8 ps=3.8
Xphase2_true_n0 phi2 phase2_late_buffered vss vss sky130_fd_pr__nfet_01v8 w=1.975 l=0.15 nf=1 ad=0.8295 as=0.8295 pd=4.79 ps=4.79
Xphase2_true_n1 phi2 phase2_late_buffered vss vss sky130_fd_pr__nfet_01v8 w=1.975 l=0.15 nf=1 ad=0.8295 as=0.8295 pd=4.79 ps=4.79
Xphase2_true_n2 phi2 phase2_late_buffered vss vss sky130_fd_pr__nfet_01v8 w=1.975 l=0.15 nf=1 ad=0.8295 as=0.8295 pd=4.79 ps=4.79
Xphase2_true_p0 phi2 phase2_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.975 l=0.18 nf=1 ad=0.8295 as=0.8295 pd=4.79 ps=4.79
Xphase2_true_p1 phi2 phase2_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.975 l=0.18 nf=1 ad=0.8295 as=0.8295 pd=4.79 ps=4.79
Xphase2_true_p2 phi2 phase2_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.975 l=0.18 nf=1 ad=0.8295 as=0.8295 pd=4.79 ps=4.79
Xphase2_true_p3 phi2 phase2_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.975 l=0.18 nf=1 ad=0.8295 as=0.8295 pd=4.79 ps=4.79
Xphase2_true_p4 phi2 phase2_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.975 l=0.18 nf=1 ad=0.8295 as=0.8295 pd=4.79 ps=4.79
Xphase2_true_p5 phi2 phase2_late_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.975 l=0.18 nf=1 ad=0.8295 as=0.8295 pd=4.79 ps=4.79
Xphase2_end_1_n0 phase2_end_1 phase2_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase2_end_1_p0 phase2_end_1 phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase2_end_2_n0 phase2_end_2 phase2_end_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase2_end_2_p0 phase2_end_2 phase2_end_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xphase2_end_3_n0 phase2_ended phase2_end_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xphase2_end_3_p0 phase2_ended phase2_end_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xreset_complement_n0 reset_b rst vss vss sky130_fd_pr__nfet_01v8 w=1.755 l=0.15 nf=1 ad=0.7371 as=0.7371 pd=4.35 ps=4.35
Xreset_complement_p0 reset_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.755 l=0.18 nf=1 ad=0.7371 as=0.7371 pd=4.35 ps=4.35
Xreset_complement_p1 reset_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.755 l=0.18 nf=1 ad=0.7371 as=0.7371 pd=4.35 ps=4.35
Xreset_n0 reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=1.435 l=0.15 nf=1 ad=0.6027 as=0.6027 pd=3.71 ps=3.71
Xreset_p0 reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.435 l=0.18 nf=1 ad=0.6027 as=0.6027 pd=3.71 ps=3.71
Xreset_p1 reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.435 l=0.18 nf=1 ad=0.6027 as=0.6027 pd=3.71 ps=3.71
Xenable_input_na0 enable_b fb_en enable_input_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xenable_input_nb0 enable_input_stack reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xenable_input_pa0 enable_b fb_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xenable_input_pb0 enable_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xenable_n0 enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xenable_p0 enable enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xbit_complement_n0 bit_b fb_bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xbit_complement_p0 bit_b fb_bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xplus_input_na0 plus_data enable plus_input_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xplus_input_nb0 plus_input_stack fb_bit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xplus_input_pa0 plus_data enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xplus_input_pb0 plus_data fb_bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xminus_input_na0 minus_data enable minus_input_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xminus_input_nb0 minus_input_stack bit_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xminus_input_pa0 minus_data enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xminus_input_pb0 minus_data bit_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xplus_master_pass_n0 plus_master master_clock_b plus_data vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xplus_master_pass_p0 plus_master master_clock plus_data vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xplus_master_inverter_n0 plus_master_b plus_master vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 nf=1 ad=0.2604 as=0.2604 pd=2.08 ps=2.08
Xplus_master_inverter_p0 plus_master_b plus_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.235 l=0.18 nf=1 ad=0.5187 as=0.5187 pd=3.31 ps=3.31
Xplus_master_keeper_n0 plus_master_kept plus_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xplus_master_keeper_p0 plus_master_kept plus_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xplus_master_hold_n0 plus_master master_clock plus_master_kept vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xplus_master_hold_p0 plus_master master_clock_b plus_master_kept vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xplus_slave_pass_n0 plus_slave phase1_on plus_master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xplus_slave_pass_p0 plus_slave phase1_start_b plus_master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xplus_slave_inverter_n0 plus_b plus_slave vss vss sky130_fd_pr__nfet_01v8 w=0.995 l=0.15 nf=1 ad=0.4179 as=0.4179 pd=2.83 ps=2.83
Xplus_slave_inverter_p0 plus_b plus_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.18 nf=1 ad=0.8358 as=0.8358 pd=4.82 ps=4.82
Xplus_slave_keeper_n0 plus_slave_kept plus_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xplus_slave_keeper_p0 plus_slave_kept plus_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xplus_slave_hold_n0 plus_slave phase1_start_b plus_slave_kept vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xplus_slave_hold_p0 plus_slave phase1_on plus_slave_kept vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xplus_slave_output_n0 plus plus_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xplus_slave_output_p0 plus plus_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xminus_master_pass_n0 minus_master master_clock_b minus_data vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xminus_master_pass_p0 minus_master master_clock minus_data vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xminus_master_inverter_n0 minus_master_b minus_master vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 nf=1 ad=0.2604 as=0.2604 pd=2.08 ps=2.08
Xminus_master_inverter_p0 minus_master_b minus_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.235 l=0.18 nf=1 ad=0.5187 as=0.5187 pd=3.31 ps=3.31
Xminus_master_keeper_n0 minus_master_kept minus_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xminus_master_keeper_p0 minus_master_kept minus_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xminus_master_hold_n0 minus_master master_clock minus_master_kept vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xminus_master_hold_p0 minus_master master_clock_b minus_master_kept vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xminus_slave_pass_n0 minus_slave phase1_on minus_master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xminus_slave_pass_p0 minus_slave phase1_start_b minus_master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xminus_slave_inverter_n0 minus_b minus_slave vss vss sky130_fd_pr__nfet_01v8 w=0.995 l=0.15 nf=1 ad=0.4179 as=0.4179 pd=2.83 ps=2.83
Xminus_slave_inverter_p0 minus_b minus_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.18 nf=1 ad=0.8358 as=0.8358 pd=4.82 ps=4.82
Xminus_slave_keeper_n0 minus_slave_kept minus_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xminus_slave_keeper_p0 minus_slave_kept minus_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xminus_slave_hold_n0 minus_slave phase1_start_b minus_slave_kept vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xminus_slave_hold_p0 minus_slave phase1_on minus_slave_kept vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xminus_slave_output_n0 minus minus_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xminus_slave_output_p0 minus minus_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_phase1_na0 dac_p_up_phase1_b plus dac_p_up_phase1_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_phase1_nb0 dac_p_up_phase1_stack phase1_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_phase1_pa0 dac_p_up_phase1_b plus vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_phase1_pb0 dac_p_up_phase1_b phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_phase2_na0 dac_p_up_phase2_b minus dac_p_up_phase2_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_phase2_nb0 dac_p_up_phase2_stack phase2_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_phase2_pa0 dac_p_up_phase2_b minus vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_phase2_pb0 dac_p_up_phase2_b phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_na0 dac_p_up dac_p_up_phase1_b dac_p_up_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_nb0 dac_p_up_stack dac_p_up_phase2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_pa0 dac_p_up dac_p_up_phase1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_pb0 dac_p_up dac_p_up_phase2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_up_b_n0 dac_p_up_b dac_p_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xdac_p_up_b_p0 dac_p_up_b dac_p_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_down_phase1_na0 dac_p_down_phase1_b plus_b dac_p_down_phase1_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_down_phase1_nb0 dac_p_down_phase1_stack phase1_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_down_phase1_pa0 dac_p_down_phase1_b plus_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_down_phase1_pb0 dac_p_down_phase1_b phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_down_phase2_na0 dac_p_down_phase2_b minus_b dac_p_down_phase2_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_down_phase2_nb0 dac_p_down_phase2_stack phase2_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_down_phase2_pa0 dac_p_down_phase2_b minus_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_down_phase2_pb0 dac_p_down_phase2_b phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_down_na0 dac_p_down dac_p_down_phase1_b dac_p_down_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_down_nb0 dac_p_down_stack dac_p_down_phase2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_down_pa0 dac_p_down dac_p_down_phase1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_p_down_pb0 dac_p_down dac_p_down_phase2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_phase1_na0 dac_n_up_phase1_b minus dac_n_up_phase1_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_phase1_nb0 dac_n_up_phase1_stack phase1_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_phase1_pa0 dac_n_up_phase1_b minus vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_phase1_pb0 dac_n_up_phase1_b phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_phase2_na0 dac_n_up_phase2_b plus dac_n_up_phase2_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_phase2_nb0 dac_n_up_phase2_stack phase2_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_phase2_pa0 dac_n_up_phase2_b plus vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_phase2_pb0 dac_n_up_phase2_b phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_na0 dac_n_up dac_n_up_phase1_b dac_n_up_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_nb0 dac_n_up_stack dac_n_up_phase2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_pa0 dac_n_up dac_n_up_phase1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_pb0 dac_n_up dac_n_up_phase2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_up_b_n0 dac_n_up_b dac_n_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xdac_n_up_b_p0 dac_n_up_b dac_n_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_down_phase1_na0 dac_n_down_phase1_b minus_b dac_n_down_phase1_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_down_phase1_nb0 dac_n_down_phase1_stack phase1_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_down_phase1_pa0 dac_n_down_phase1_b minus_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_down_phase1_pb0 dac_n_down_phase1_b phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_down_phase2_na0 dac_n_down_phase2_b plus_b dac_n_down_phase2_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_down_phase2_nb0 dac_n_down_phase2_stack phase2_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_down_phase2_pa0 dac_n_down_phase2_b plus_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_down_phase2_pb0 dac_n_down_phase2_b phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_down_na0 dac_n_down dac_n_down_phase1_b dac_n_down_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_down_nb0 dac_n_down_stack dac_n_down_phase2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_down_pa0 dac_n_down dac_n_down_phase1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xdac_n_down_pb0 dac_n_down dac_n_down_phase2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_wait_b_n0 chop_wait_b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_wait_b_p0 chop_wait_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_wait_n0 chop_wait chop_wait_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_wait_p0 chop_wait chop_wait_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_enable_input_na0 chop_enable_b chop_wait chop_enable_input_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_enable_input_nb0 chop_enable_input_stack clk_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_enable_input_pa0 chop_enable_b chop_wait vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_enable_input_pb0 chop_enable_b clk_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_enable_n0 chop_enable chop_enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_enable_p0 chop_enable chop_enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_next_na0 chop_next_b chop_state_b chop_next_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_next_nb0 chop_next_stack reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_next_pa0 chop_next_b chop_state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_next_pb0 chop_next_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_master_pass_n0 chop_master master_clock_b chop_next_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_master_pass_p0 chop_master master_clock chop_next_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_master_inverter_n0 chop_master_b chop_master vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 nf=1 ad=0.2604 as=0.2604 pd=2.08 ps=2.08
Xchop_master_inverter_p0 chop_master_b chop_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.235 l=0.18 nf=1 ad=0.5187 as=0.5187 pd=3.31 ps=3.31
Xchop_master_keeper_n0 chop_master_kept chop_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_master_keeper_p0 chop_master_kept chop_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_master_hold_n0 chop_master master_clock chop_master_kept vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_master_hold_p0 chop_master master_clock_b chop_master_kept vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_slave_pass_n0 chop_slave chop_enable chop_master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_slave_pass_p0 chop_slave chop_enable_b chop_master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_slave_inverter_n0 chop_state_b chop_slave vss vss sky130_fd_pr__nfet_01v8 w=1.005 l=0.15 nf=1 ad=0.4221 as=0.4221 pd=2.85 ps=2.85
Xchop_slave_inverter_p0 chop_state_b chop_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.005 l=0.18 nf=1 ad=0.4221 as=0.4221 pd=2.85 ps=2.85
Xchop_slave_inverter_p1 chop_state_b chop_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.005 l=0.18 nf=1 ad=0.4221 as=0.4221 pd=2.85 ps=2.85
Xchop_slave_keeper_n0 chop_slave_kept chop_state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_slave_keeper_p0 chop_slave_kept chop_state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_slave_hold_n0 chop_slave chop_enable_b chop_slave_kept vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_slave_hold_p0 chop_slave chop_enable chop_slave_kept vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_slave_output_n0 chop_state chop_state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1764 as=0.1764 pd=1.68 ps=1.68
Xchop_slave_output_p0 chop_state chop_state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.3528 as=0.3528 pd=2.52 ps=2.52
Xchop_true_n0 chop chop_state_b vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2 ps=2
Xchop_true_p0 chop chop_state_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.155 l=0.18 nf=1 ad=0.4851 as=0.4851 pd=3.15 ps=3.15
Xchop_complement_n0 chop_b chop_state vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2 ps=2
Xchop_complement_p0 chop_b chop_state vdd vdd sky130_fd_pr__pfet_01v8 w=1.155 l=0.18 nf=1 ad=0.4851 as=0.4851 pd=3.15 ps=3.15
.ends clock_generator
