latch: setup and hold of the clock_generator's bit latch against the rising edge of clk, under its drive lines' loads
.include harness.inc
* the rising edge of clk in each run, after the operating point
.param rise = 10n
* each search moves one change of fb_bit over this span before and after the edge, halving it a fixed number of times
.param span = 6n
.param halvings = 7
.csparam supply = {vdd}
.csparam clock_edge = {edge}
.csparam search_edge = {rise}
.csparam search_span = {span}
.csparam iterations = {halvings}
.csparam observe_at = {rise + 50n}
.csparam stop = {rise + 55n}

* Gear integration, as in the clocks bench. The truncation-error tolerance stays at ngspice's default, reltol times
* trtol of 7e-3, which halved a run's time against the harness's 7e-4 with the same boundaries at ss, -40 C and 1.62 V.
.options method=gear trtol=70

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vclk clk 0 pulse(0 {vdd} {rise - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Vrst rst 0 0
Ven fb_en 0 {vdd}
Vbit fb_bit 0 pwl(0 0 {rise} 0)

* The slaves of the latches start from a chosen state, so that no run starts metastable.
.ic v(xclock.plus_slave)=0 v(xclock.minus_slave)=0 v(xclock.chop_slave)=0
Xclock clk rst fb_en fb_bit phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down dac_n_up_b dac_n_down reset
+ reset_b chop chop_b vdd vss clock_generator
Xdrive dac_p_up_b dac_p_down dac_n_up_b dac_n_down vrefp vrefn vdd vss drive_load
.include ../build/netlist/clock_loads.spice

* A setup or hold figure is the time before or after the rising edge of clk for which the latch needs fb_bit stable.
* The plan's 5 ns means that a bit stable from 5 ns before to 5 ns after the edge is taken, so each figure must be at
* most 5 ns, and a negative figure is a margin beyond the edge. Each search moves one change of fb_bit against the
* edge, reads the bit that phase 1 drives, and halves the interval.
.control
set num_threads=1
set level = $&supply
set edge = $&clock_edge
set stop = $&stop
set observe = $&observe_at
set span = $&search_span
set at = $&search_edge
set iterations = $&iterations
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
