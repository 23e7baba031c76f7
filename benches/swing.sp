swing: differential output swing at 54 dB of gain, and the gain at 1.2 Vpp, of the ota with its cmfb
.param vcmi = 0.15
.param ibias = 10u
.param bench_shift = 0.05
.csparam gain_floor = 54
.csparam swing_target = 1.2
.csparam level_nominal = {vdd/2 - vcmi}
.csparam level_step = {bench_shift}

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
Xcmfb outp outn cmfb vcm vbn phi1 phi1_b phi2 phi2_b vdd vss cmfb
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}

* level-shifted feedback, closed only at DC
Vlevel_p outn level_p {vdd/2 - vcmi}
Vlevel_n outp level_n {vdd/2 - vcmi}
Lfeedback_p level_p inp 1G
Lfeedback_n level_n inn 1G

* one differential source, coupled only at AC
Vdrive drive 0 dc 0 ac 1
Edrive_p drive_p 0 drive 0 0.5
Edrive_n drive_n 0 drive 0 -0.5
Cdrive_p drive_p inp 1
Cdrive_n drive_n inn 1

* output common-mode servo on cmfb, closed only at DC
Bservo servo 0 v = {vdd} / (1 + exp(-1e3 * (v(outp) + v(outn) - 2 * v(vcm))))
Lservo servo cmfb 1G

* The outputs are moved apart by a differential step in the level shift, which the DC loop follows.
.control
set num_threads=1
set swing_worst = 1e3
let half = swing_target / 2
set half_swing = $&half
set gain_worst = 1e3
foreach delta 0 1 -1
  set swing_now = 0
  foreach side 1 -1
    set previous_gain = 1e3
    set previous_offset = 0
    set edge = 0
    foreach offset 0 0.2 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.1 1.2 1.3 1.4
      let low = level_nominal - $delta * level_step - $side * $offset / 2
      let high = level_nominal - $delta * level_step + $side * $offset / 2
      alter Vlevel_p dc = $&low
      alter Vlevel_n dc = $&high
      ac lin 1 1 1
      let gain = vdb(outp, outn)
      let output = v(outp, outn)
      set gain_now = $&gain
      if $offset = $half_swing
        if $gain_now < $gain_worst
          set gain_worst = $gain_now
        end
      end
      if $edge = 0
        if $gain_now < $&gain_floor
          let edge = $previous_offset + ($offset - $previous_offset) * ($previous_gain - gain_floor) / ($previous_gain - $gain_now)
          set edge = $&edge
        end
      end
      set previous_gain = $gain_now
      set previous_offset = $offset
    end
    if $edge = 0
      echo the gain stays above the floor up to 1.4 V of output offset on side $side
      set edge = 1.4
    end
    let swing = $swing_now + $edge
    set swing_now = $&swing
  end
  echo input common mode shifted by $delta steps: swing $swing_now Vpp
  if $swing_now < $swing_worst
    set swing_worst = $swing_now
  end
end
echo swing_vpp = $swing_worst
echo gain_at_swing_db = $gain_worst
.endc
.end
