loop: differential and common-mode phase margin of the ota with its cmfb in unity-gain feedback, in both clock phases
.include harness.inc
.csparam level_nominal = {vdd/2 - vcmi}
.csparam level_step = {bench_shift}
.csparam supply = {vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vcm vcm 0 {vdd/2}
Vchop chop 0 {vdd}
Vchop_b chop_b 0 0
Vphi1 phi1 0 0
Vphi1_b phi1_b 0 {vdd}
Vphi2 phi2 0 {vdd}
Vphi2_b phi2_b 0 0
Xota inp inn outp outn cmfb vbn ibias chop chop_b vdd vss ota
Xcmfb outp outn sense vcm vbn phi1 phi1_b phi2 phi2_b vdd vss cmfb
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}

* unity-gain feedback through the level shift, with a Tian probe in each path
Vprobe_p outn probed_p dc 0 ac 0
Iprobe_p 0 outn dc 0 ac 0
Vlevel_p probed_p inp {vdd/2 - vcmi}
Vprobe_n outp probed_n dc 0 ac 0
Iprobe_n 0 outp dc 0 ac 0
Vlevel_n probed_n inn {vdd/2 - vcmi}

* common-mode loop broken between the cmfb capacitors and the sinks
Vprobe_cm sense cmfb dc 0 ac 0
Iprobe_cm 0 sense dc 0 ac 0

* output common-mode servo on cmfb, closed only at DC
Bservo servo 0 v = {vdd} / (1 + exp(-1e3 * (v(outp) + v(outn) - 2 * v(vcm))))
Lservo servo cmfb 1G

* Each operating point starts from the levels below, those inside the ota near their values at -40 C. Without
* them the operating point of an extracted netlist falls back on gmin stepping, which takes about 30 times as long.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cmfb)=0.7 v(vbn)=0.7 v(servo)=0.7 v(ibias)=0.7 v(xota.tail)={vcmi+1.14}
+ v(xota.fold_p)=0.19 v(xota.fold_n)=0.19 v(xota.csource_p)=0.195 v(xota.csource_n)=0.195 v(xota.top_p)={vdd-0.205}
+ v(xota.top_n)={vdd-0.205}
.control
set num_threads=1
set margin_worst = 1e3
set cm_margin_worst = 1e3
* Cr loads the outputs only in phase 2, so both phases are run.
foreach phase 2 1
  let second = ($phase - 1) * supply
  let first = (2 - $phase) * supply
  alter Vphi1 dc = $&first
  alter Vphi1_b dc = $&second
  alter Vphi2 dc = $&second
  alter Vphi2_b dc = $&first
  foreach delta 0 1 -1
    let level = level_nominal - $delta * level_step
    alter Vlevel_p dc = $&level
    alter Vlevel_n dc = $&level
    op
    let input = (v(inp) + v(inn)) / 2
    let output = (v(outp) - v(outn)) * 1e3
    let tail_vsd = v(vdd) - v(xota.tail)
    set input_now = $&input
    if $delta = 0
      if $phase = 2
        echo input_cm_v = $&input
        echo tail_vsd_v = $&tail_vsd
        echo output_diff_mv = $&output
      end
    end
    * differential loop, antisymmetric injection: voltage, then current
    alter Vprobe_p ac = 1
    alter Vprobe_n ac = -1
    ac dec 20 1k 1G
    set voltage_run = $curplot
    alter Vprobe_p ac = 0
    alter Vprobe_n ac = 0
    alter Iprobe_p ac = 1
    alter Iprobe_n ac = -1
    ac dec 20 1k 1G
    set current_run = $curplot
    alter Iprobe_p ac = 0
    alter Iprobe_n ac = 0
    let vv = ({$voltage_run}.v(outn) - {$voltage_run}.v(outp)) / 2
    let iv = ({$voltage_run}.i(vprobe_p) - {$voltage_run}.i(vprobe_n)) / 2
    let vi = ({$current_run}.v(outn) - {$current_run}.v(outp)) / 2
    let ii = ({$current_run}.i(vprobe_p) - {$current_run}.i(vprobe_n)) / 2
    * loop gain by Tian's method from the voltage and the current injection
    let loop = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac crossing_hz when loop_db=0 fall=1
    meas ac phase_deg find loop_phase when loop_db=0 fall=1
    let margin = 180 + phase_deg
    set margin_now = $&margin
    set crossing_now = $&crossing_hz
    * common-mode loop: voltage, then current
    alter Vprobe_cm ac = 1
    ac dec 20 1k 1G
    set cm_voltage_run = $curplot
    alter Vprobe_cm ac = 0
    alter Iprobe_cm ac = 1
    ac dec 20 1k 1G
    set cm_current_run = $curplot
    alter Iprobe_cm ac = 0
    let vv = ({$cm_voltage_run}.v(sense))
    let iv = ({$cm_voltage_run}.i(vprobe_cm))
    let vi = ({$cm_current_run}.v(sense))
    let ii = ({$cm_current_run}.i(vprobe_cm))
    let loop = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac cm_crossing_hz when loop_db=0 fall=1
    meas ac cm_phase_deg find loop_phase when loop_db=0 fall=1
    let cm_margin = 180 + cm_phase_deg
    echo phase $phase, input common mode $input_now V: phase margin $margin_now deg at $crossing_now Hz, common-mode $&cm_margin deg at $&cm_crossing_hz Hz
    if $margin_now < $margin_worst
      set margin_worst = $margin_now
    end
    if cm_margin < $cm_margin_worst
      set cm_margin_worst = $&cm_margin
    end
  end
end
echo pm_deg = $margin_worst
echo cm_pm_deg = $cm_margin_worst
.endc
.end
