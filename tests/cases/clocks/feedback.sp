feedback: the charge that each Cdac delivers in phase 2 against the bit latched at the start of its period
.param period = 1u
.param edge = 1n
.param first = 100n
.param vcmi = 0.15
.param cdac = 0.25p
.options klu rshunt=1e12 method=gear

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {first - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Vrst rst 0 0
* D = +1 in period 0, with fb_bit falling 2 ns after the falling edge of clk, between that period's phases; D = -1 in
* period 1; D = +1 in period 2, with fb_bit rising 20 ns before its edge; D = 0 in period 3, with fb_en low
Vbit fb_bit 0 pwl(0 {vdd} {first + period / 2 + 2n} {vdd} {first + period / 2 + 2n + edge} 0
+ {first + 2 * period - 20n} 0 {first + 2 * period - 20n + edge} {vdd})
Ven fb_en 0 pwl(0 {vdd} {first + 2.75 * period} {vdd} {first + 2.75 * period + edge} 0)
.ic v(xclock.plus_slave)=0 v(xclock.minus_slave)=0 v(xclock.chop_slave)=0
Xclock clk rst fb_en fb_bit phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down dac_n_up_b dac_n_down reset
+ reset_b chop chop_b vdd vss clock_generator
Xswitches inp inn outp outn sense_p sense_n cx_drive cref_drive bal_up_drive bal_down_drive dac_p_drive dac_n_drive
+ icm_p_drive icm_n_drive vcmi vicm vcm cmfb vbn vrefp vrefn phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down
+ dac_n_up_b dac_n_down reset reset_b vdd vss switches
* each Cdac onto a virtual ground, whose source measures the charge
Cdac_p dac_p_drive ground_p {cdac}
Cdac_n dac_n_drive ground_n {cdac}
Vground_p ground_p 0 {vcmi}
Vground_n ground_n 0 {vcmi}
Vinp inp 0 {vcmi}
Vinn inn 0 {vcmi}
Vsense_p sense_p 0 {vcmi}
Vsense_n sense_n 0 {vcmi}
Vcmi vcmi 0 {vcmi}
Voutp outp 0 {vdd / 2}
Voutn outn 0 {vdd / 2}
Vcm vcm 0 {vdd / 2}
Vicm vicm 0 {vdd / 2}
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Ccx cx_drive 0 1p
Ccref cref_drive 0 1p
Cbal_up bal_up_drive 0 1p
Cbal_down bal_down_drive 0 1p
Cicm_p icm_p_drive 0 0.5p
Cicm_n icm_n_drive 0 0.5p
.csparam unit = {cdac * vdd}
.csparam phase2_from = {first + period / 2}
.csparam phase2_to = {first + period}
.csparam period_length = {period}
.csparam stop = {first + 4 * period + period / 20}

* The charge into each virtual ground over phase 2 of each period, from its falling edge of clk to the next rising
* one, is printed in units of Cdac times vrefp - vrefn.
.control
set num_threads=1
tran 2n $&stop
foreach index 0 1 2 3
  let from = phase2_from + $index * period_length
  let to = phase2_to + $index * period_length
  meas tran charge_p integ i(Vground_p) from=$&from to=$&to
  meas tran charge_n integ i(Vground_n) from=$&from to=$&to
  let share_p = charge_p / unit
  let share_n = charge_n / unit
  echo charge_p$index = $&share_p
  echo charge_n$index = $&share_n
end
.endc
.end
