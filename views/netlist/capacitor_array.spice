* capacitor_array, written by lervik_sizer from a Sizes instance
* The top plate of every unit faces the sense plate or the OTA input, and the bottom plate, with its larger
* parasitic to the substrate, a driven node.
.subckt capacitor_array inp inn outp outn sense_p sense_n cref_drive bal_up_drive bal_down_drive dac_p_drive dac_n_drive icm_p_drive icm_n_drive
Xcref0 sense_p cref_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcref1 sense_p cref_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcref2 sense_p cref_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcref3 sense_p cref_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xbal_up0 sense_n bal_up_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xbal_up1 sense_n bal_up_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xbal_up2 sense_n bal_up_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xbal_up3 sense_n bal_up_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xbal_down0 sense_n bal_down_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xbal_down1 sense_n bal_down_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xbal_down2 sense_n bal_down_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xbal_down3 sense_n bal_down_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xdac_p0 sense_p dac_p_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xdac_n0 sense_n dac_n_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xicm_p0 sense_p icm_p_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xicm_p1 sense_p icm_p_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xicm_p2 sense_p icm_p_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xicm_n0 sense_n icm_n_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xicm_n1 sense_n icm_n_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xicm_n2 sense_n icm_n_drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p0 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p1 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p2 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p3 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p4 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p5 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p6 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p7 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p8 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p9 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p10 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p11 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p12 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p13 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_p14 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n0 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n1 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n2 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n3 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n4 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n5 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n6 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n7 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n8 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n9 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n10 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n11 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n12 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n13 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf_n14 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends capacitor_array
