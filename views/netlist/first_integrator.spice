* first_integrator, written by lervik_sizer from a Sizes instance
* Cx lies off the chip between cx_drive and cx_sense, so cx_sense is the sense plate of inp.
.subckt first_integrator vdd vss ibias vcm vcmi vrefp vrefn clk rst fb_en fb_bit cx_drive cx_sense outp outn
Xota inp inn outp outn cmfb vbn ibias chop chop_b vdd vss ota
Xcmfb outp outn cmfb vcm vbn phi1 phi1_b phi2 phi2_b vdd vss cmfb
Xicmfb inp inn vcmi vcm vicm ibias phi1 phi1_b phi2 phi2_b reset reset_b vdd vss icmfb
Xswitches inp inn outp outn cx_sense sense_n cx_drive cref_drive bal_up_drive bal_down_drive dac_p_drive dac_n_drive
+ icm_p_drive icm_n_drive vcmi vicm vcm cmfb vbn vrefp vrefn phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down
+ dac_n_up_b dac_n_down reset reset_b vdd vss switches
Xcapacitors inp inn outp outn cx_sense sense_n cref_drive bal_up_drive bal_down_drive dac_p_drive dac_n_drive
+ icm_p_drive icm_n_drive capacitor_array
Xclock clk rst fb_en fb_bit phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down dac_n_up_b dac_n_down reset
+ reset_b chop chop_b vdd vss clock_generator
.ends first_integrator
