psrr: rejection of the supply at 1 kHz in the differential output of the ota with its cmfb
.include harness.inc
.csparam level_nominal = {vdd/2 - vcmi}
.csparam level_step = {bench_shift}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vcm vcm 0 {vdd/2}
* the high levels of the control lines follow vdd, as their drivers do
Vchop chop vdd 0
Vchop_b chop_b 0 0
Vphi1 phi1 0 0
Vphi1_b phi1_b vdd 0
Vphi2 phi2 vdd 0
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

* Each operating point starts from the levels below, those inside the ota near their values at -40 C. Without
* them the operating point of an extracted netlist falls back on gmin stepping, which takes about 30 times as long.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cmfb)=0.7 v(vbn)=0.7 v(servo)=0.7 v(ibias)=0.7 v(xota.tail)={vcmi+1.14}
+ v(xota.fold_p)=0.19 v(xota.fold_n)=0.19 v(xota.csource_p)=0.195 v(xota.csource_n)=0.195 v(xota.top_p)={vdd-0.205}
+ v(xota.top_n)={vdd-0.205}
.control
set num_threads=1
set rejection_worst = 1e3
foreach delta 0 1 -1
  let level = level_nominal - $delta * level_step
  alter Vlevel_p dc = $&level
  alter Vlevel_n dc = $&level
  op
  if $delta = 0
    let input = (v(inp) + v(inn)) / 2
    let tail_vsd = v(vdd) - v(xota.tail)
    let output = v(outp, outn) * 1e3
    echo input_cm_v = $&input
    echo tail_vsd_v = $&tail_vsd
    echo output_diff_mv = $&output
  end
  alter Vdrive ac = 1
  alter Vdd ac = 0
  ac lin 1 1k 1k
  let gain = mag(v(outp, outn))
  set gain_now = $&gain
  alter Vdrive ac = 0
  alter Vdd ac = 1
  ac lin 1 1k 1k
  let supply_gain = mag(v(outp, outn))
  let rejection = 20 * log10($gain_now / supply_gain)
  set rejection_now = $&rejection
  echo input common mode shifted by $delta steps: $rejection_now dB
  if $rejection_now < $rejection_worst
    set rejection_worst = $rejection_now
  end
end
echo psrr_db = $rejection_worst
.endc
.end
