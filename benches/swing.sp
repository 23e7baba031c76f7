swing: differential output swing at 54 dB of gain, and the gain at 1.2 Vpp, of the ota with its cmfb
.include harness.inc
.csparam gain_floor = 54
.csparam swing_target = 1.2
* the largest output offset read on each side
.csparam swing_end = 1.4
.csparam level_step = {bench_shift}
* the input common-mode shift and half the output offset of the point being run
.param shift = 0
.param split = 0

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
Vlevel_p outn level_p {vdd/2 - vcmi - shift - split}
Vlevel_n outp level_n {vdd/2 - vcmi - shift + split}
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
* Each operating point starts from the levels below, which follow the outputs from point to point, so every point
* is set by alterparam and reset. Without them the operating point of an extracted netlist falls back on gmin
* stepping, which takes about 30 times as long.
.nodeset v(outp)={vdd/2 + split} v(outn)={vdd/2 - split} v(cmfb)=0.7 v(vbn)=0.7 v(servo)=0.7 v(ibias)=0.7
+ v(xota.tail)={vcmi+1.14} v(xota.fold_p)=0.19 v(xota.fold_n)=0.19 v(xota.csource_p)=0.195 v(xota.csource_n)=0.195
+ v(xota.top_p)={vdd-0.205} v(xota.top_n)={vdd-0.205}
.control
set num_threads=1
let half = swing_target / 2
set half_swing = $&half
set floor = $&gain_floor
set swing_worst = 1e3
set gain_worst = 1e3
* The gain falls with the output offset. Each side is read at no offset, at half the target swing and at the end of
* the range, and the offset where the gain crosses the floor is then bisected to within 50 mV and interpolated.
foreach delta 0 1 -1
  let shift = $delta * level_step
  alterparam shift = $&shift
  alterparam split = 0
  reset
  ac lin 1 1 1
  let gain = vdb(outp, outn)
  set gain_zero = $&gain
  set swing_now = 0
  foreach side 1 -1
    let split = $side * $half_swing / 2
    alterparam split = $&split
    reset
    ac lin 1 1 1
    let gain = vdb(outp, outn)
    set gain_half = $&gain
    if $gain_half < $gain_worst
      set gain_worst = $gain_half
    end
    let split = $side * swing_end / 2
    alterparam split = $&split
    reset
    ac lin 1 1 1
    let gain = vdb(outp, outn)
    set gain_end = $&gain
    if $gain_end >= $floor
      echo the gain stays above the floor up to $&swing_end V of output offset on side $side
      set edge = $&swing_end
    else
      if $gain_half >= $floor
        set low = $half_swing
        set gain_low = $gain_half
        set high = $&swing_end
        set gain_high = $gain_end
      else
        set low = 0
        set gain_low = $gain_zero
        set high = $half_swing
        set gain_high = $gain_half
      end
      let width = $high - $low
      set width = $&width
      while $width > 0.05
        let middle = ($low + $high) / 2
        set middle = $&middle
        let split = $side * $middle / 2
        alterparam split = $&split
        reset
        ac lin 1 1 1
        let gain = vdb(outp, outn)
        if gain >= $floor
          set low = $middle
          set gain_low = $&gain
        else
          set high = $middle
          set gain_high = $&gain
        end
        let width = $high - $low
        set width = $&width
      end
      let edge = $low + ($high - $low) * ($gain_low - $floor) / ($gain_low - $gain_high)
      set edge = $&edge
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
