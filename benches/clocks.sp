clocks: phases, feedback drive, chopping and supply current of the clock_generator under the switch gates
.include harness.inc
* first rising edge of clk
.param first = 500n
.param periods = 5
.param t1 = {first + period}
* The output chopper's switches sit on the folding nodes, near 0.19 V at -40 C and 0.29 V at 125 C in the offset
* bench's operating point.
.param fold = 0.24
.csparam stop = {first + periods * period + period / 20}
.csparam supply_from = {first + period}
.csparam supply_to = {first + periods * period}

* Gear integration at 2 ns steps gave the non-overlap within 0.05 ns of Gear at 0.5 ns and of the trapezoidal rule at
* 0.1 ns steps, at ff, -40 C and 1.98 V, where the trapezoidal rule at 1 ns steps moved it by 0.6 ns.
.options method=gear

* The generator alone runs from vdd, and every load from vdd_loads, so that supply_ua is the generator's own current.
Vdd vdd 0 {vdd}
Vloads vdd_loads 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {first - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Vrst rst 0 pwl(0 {vdd} {first + 3 * period / 4} {vdd} {first + 3 * period / 4 + edge} 0)

* The patterns give D = 0, +1, 0, -1, +1 in the periods from the first edge, with changes of fb_bit in mid
* phase 1, just after a falling edge of clk and 20 ns after a rising one, and of fb_en in mid phase 2 and 20 ns
* before a rising edge.
Vbit fb_bit 0 pwl(0 {vdd} {t1 + 250n} {vdd} {t1 + 250n + edge} 0 {t1 + 2.502u} 0 {t1 + 2.502u + edge} {vdd}
+ {t1 + 3.02u} {vdd} {t1 + 3.02u + edge} 0)
Ven fb_en 0 pwl(0 {vdd} {t1 + 750n} {vdd} {t1 + 750n + edge} 0 {t1 + 1.98u} 0 {t1 + 1.98u + edge} {vdd})

* The slaves of the latches start from a chosen state, so that no run starts metastable.
.ic v(xclock.plus_slave)=0 v(xclock.minus_slave)=0 v(xclock.chop_slave)=0
Xclock clk rst fb_en fb_bit phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down dac_n_up_b dac_n_down reset
+ reset_b chop chop_b vdd vss clock_generator

* the loads: every switch gate of the integrator, each analog terminal held by a bench source or a plate capacitor,
* the ICMFB's output on a node of its own, and the ota's choppers with the chop wiring
Xswitches inp inn outp outn sense_p sense_n cx_drive cref_drive bal_up_drive bal_down_drive dac_p_drive dac_n_drive
+ icm_p_drive icm_n_drive vcmi vicm vcm cmfb vbn vrefp vrefn phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down
+ dac_n_up_b dac_n_down reset reset_b vdd_loads vss switches
Xcmfb outp outn cmfb vcm vbn phi1 phi1_b phi2 phi2_b vdd_loads vss cmfb
Xchop chop chop_b vcmi fold vss chop_load
.include ../build/netlist/clock_loads.spice
Xicmfb inp inn vcmi vcm icmfb_vicm ibias phi1 phi1_b phi2 phi2_b reset reset_b vdd_loads vss icmfb
Vinp inp 0 {vcmi}
Vinn inn 0 {vcmi}
Vsense_p sense_p 0 {vcmi}
Vsense_n sense_n 0 {vcmi}
Vcmi vcmi 0 {vcmi}
Vfold fold 0 {fold}
Voutp outp 0 {vdd / 2}
Voutn outn 0 {vdd / 2}
Vcm vcm 0 {vdd / 2}
Vicm vicm 0 {vdd / 2}
Vcmfb cmfb 0 0.6
Vvbn vbn 0 0.6
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
* the gate of the ota's reference diode, which biases the ICMFB, near its level in the OTA benches
Vreference ibias 0 0.7
Ccx cx_drive 0 1p
Ccref cref_drive 0 1p
Cbal_up bal_up_drive 0 1p
Cbal_down bal_down_drive 0 1p
Cdac_p dac_p_drive 0 0.25p
Cdac_n dac_n_drive 0 0.25p
Cicm_p icm_p_drive 0 0.5p
Cicm_n icm_n_drive 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n $&stop
meas tran supply_average avg i(Vdd) from=$&supply_from to=$&supply_to
let supply_ua = -supply_average * 1e6
wrdata clocks.txt v(clk) v(rst) v(fb_en) v(fb_bit) v(phi1) v(phi1_b) v(phi1e) v(phi2) v(phi2_b) v(phi2e)
+ v(dac_p_up_b) v(dac_p_down) v(dac_n_up_b) v(dac_n_down) v(chop) v(chop_b)
echo supply_ua = $&supply_ua
listing param
.endc
.end
