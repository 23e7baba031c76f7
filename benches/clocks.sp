clocks: phases, feedback drive, chopping, supply current and bit latch of the clock_generator under the switch gates
.param period = 1u
.param edge = 1n
.param vcmi = 0.15
.param ibias = 10u
* first rising edge of clk in the main run, and in each run of the latch search
.param first = 500n
.param first_search = 20n
.param periods = 5
.param t1 = {first + period}
.csparam supply = {vdd}
.csparam stop_main = {first + periods * period + period / 20}
.csparam supply_from = {first + period}
.csparam supply_to = {first + periods * period}
.csparam clock_delay = {first_search - edge / 2}
.csparam clock_edge = {edge}
.csparam clock_width = {period / 2 - edge}
.csparam clock_period = {period}
.csparam search_edge = {first_search}
.csparam stop_search = {first_search + 55n}
.csparam observe_at = {first_search + 50n}
.csparam search_span = 6n

* KLU runs only with rshunt, because without it KLU aborted on a node that only a B source and an inductor touch
* and elsewhere ended with status 0 and wrong figures.
.options klu rshunt=1e12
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
* and the ICMFB's output on a node of its own
Xswitches inp inn outp outn sense_p sense_n cx_drive cref_drive bal_up_drive bal_down_drive dac_p_drive dac_n_drive
+ icm_p_drive icm_n_drive vcmi vicm vcm cmfb vbn vrefp vrefn phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down
+ dac_n_up_b dac_n_down reset reset_b vdd_loads vss switches
Xcmfb outp outn cmfb vcm vbn phi1 phi1_b phi2 phi2_b vdd_loads vss cmfb
Xota inp inn outp outn cmfb ota_vbn ibias chop chop_b vdd_loads vss ota
Xicmfb inp inn vcmi vcm icmfb_vicm ibias phi1 phi1_b phi2 phi2_b reset reset_b vdd_loads vss icmfb
Vinp inp 0 {vcmi}
Vinn inn 0 {vcmi}
Vsense_p sense_p 0 {vcmi}
Vsense_n sense_n 0 {vcmi}
Vcmi vcmi 0 {vcmi}
Voutp outp 0 {vdd / 2}
Voutn outn 0 {vdd / 2}
Vcm vcm 0 {vdd / 2}
Vicm vicm 0 {vdd / 2}
Vcmfb cmfb 0 0.6
Vvbn vbn 0 0.6
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Ibias vdd_loads ibias {ibias}
Ccx cx_drive 0 1p
Ccref cref_drive 0 1p
Cbal_up bal_up_drive 0 1p
Cbal_down bal_down_drive 0 1p
Cdac_p dac_p_drive 0 0.25p
Cdac_n dac_n_drive 0 0.25p
Cicm_p icm_p_drive 0 0.5p
Cicm_n icm_n_drive 0 0.5p

* A setup or hold figure is the time before or after the rising edge of clk for which the latch needs fb_bit stable.
* The plan's 5 ns means that a bit stable from 5 ns before to 5 ns after the edge is taken, so each figure must be at
* most 5 ns, and a negative figure is a margin beyond the edge. Each search, with rst low, fb_en high and the first
* rising edge of clk at first_search, moves one change of fb_bit against that edge, reads the bit that phase 1
* drives, and halves the interval a fixed number of times.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n $&stop_main
meas tran supply_average avg i(Vdd) from=$&supply_from to=$&supply_to
let supply_ua = -supply_average * 1e6
wrdata clocks.txt v(clk) v(rst) v(fb_en) v(fb_bit) v(phi1) v(phi1_b) v(phi1e) v(phi2) v(phi2_b) v(phi2e)
+ v(dac_p_up_b) v(dac_p_down) v(dac_n_up_b) v(dac_n_down) v(chop) v(chop_b)
echo supply_ua = $&supply_ua
set iterations = 5
set level = $&supply
set edge = $&clock_edge
set stop = $&stop_search
set observe = $&observe_at
set span = $&search_span
set at = $&search_edge
alter @Vclk[pulse] = [ 0 $level $&clock_delay $edge $edge $&clock_width $&clock_period ]
alter @Vrst[pwl] = [ 0 0 $stop 0 ]
alter @Ven[pwl] = [ 0 $level $stop $level ]
set searched = 0
set setup_worst = -1e30
set hold_worst = -1e30
* direction 1, a rising bit, taken when phase 1 drives dac_p's up line; 0, a falling bit, taken when it drives dac_n's.
* Comparisons are written as lt, gt, eq and or, because ngspice reads < and > in a let as redirections.
foreach direction 1 0
  if $direction = 1
    set from = 0
    set to = $level
  else
    set from = $level
    set to = 0
  end
  let low = -$span
  set low = $&low
  set high = $span
  set step = 0
  while $step lt $iterations
    let middle = ($low + $high) / 2
    set middle = $&middle
    let before = $at + $middle - $edge / 2
    let after = $at + $middle + $edge / 2
    alter @Vbit[pwl] = [ 0 $from $&before $from $&after $to $stop $to ]
    tran 1n $stop
    if $direction = 1
      meas tran observed find v(dac_p_up_b) at=$observe
    else
      meas tran observed find v(dac_n_up_b) at=$observe
    end
    if observed lt $level / 2
      set low = $middle
    else
      set high = $middle
    end
    let next = $step + 1
    set step = $&next
  end
  * An end of the span that never moved means that the change was taken, or missed, everywhere in it.
  let unmoved = ($low eq -$span) or ($high eq $span)
  if unmoved
    echo latch search $direction: the bit is taken at every change within $span s of the edge, or at none
  else
    let boundary = ($low + $high) / 2
    let setup = -boundary * 1e9
    let hold = boundary * 1e9
    echo latch search $direction: the last change taken lies $&boundary s after the edge
    if setup gt $setup_worst
      set setup_worst = $&setup
    end
    if hold gt $hold_worst
      set hold_worst = $&hold
    end
    let searched = $searched + 1
    set searched = $&searched
  end
end
if $searched = 2
  echo setup_ns = $setup_worst
  echo hold_ns = $hold_worst
end
.endc
.end
