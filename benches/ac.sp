ac: open-loop gain, unity-gain frequency and supply current of the ota with its cmfb
.include harness.inc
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

* Each operating point starts from the levels below, those inside the ota near their values at -40 C. Without
* them the operating point of an extracted netlist falls back on gmin stepping, which takes about 30 times as long.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cmfb)=0.7 v(vbn)=0.7 v(servo)=0.7 v(ibias)=0.7 v(xota.tail)={vcmi+1.14}
+ v(xota.fold_p)=0.19 v(xota.fold_n)=0.19 v(xota.csource_p)=0.195 v(xota.csource_n)=0.195 v(xota.top_p)={vdd-0.205}
+ v(xota.top_n)={vdd-0.205}
.control
set num_threads=1
set gain_worst = 1e9
set ugf_worst = 1e12
set supply_worst = 0
foreach delta 0 1 -1
  let level = level_nominal - $delta * level_step
  alter Vlevel_p dc = $&level
  alter Vlevel_n dc = $&level
  op
  let supply = -i(Vdd)
  let input = (v(inp) + v(inn)) / 2
  let output = (v(outp) + v(outn)) / 2
  set supply_now = $&supply
  set input_now = $&input
  set output_now = $&output
  ac dec 20 1 1G
  let gain = vdb(outp, outn)
  meas ac gain_low find gain at=1
  meas ac ugf when gain=0 fall=1
  if $delta = 0
    let phase = 180 / pi * cph(v(outp, outn))
    wrdata bode.txt gain phase
  end
  echo input common mode $input_now V: gain $&gain_low dB, ugf $&ugf Hz, supply $supply_now A, output common mode $output_now V
  if gain_low < $gain_worst
    set gain_worst = $&gain_low
  end
  if ugf < $ugf_worst
    set ugf_worst = $&ugf
  end
  if $supply_now > $supply_worst
    set supply_worst = $supply_now
  end
end
let dc_gain_db = $gain_worst
let ugf_mhz = $ugf_worst / 1e6
let supply_ua = $supply_worst * 1e6
echo dc_gain_db = $&dc_gain_db
echo ugf_mhz = $&ugf_mhz
echo supply_ua = $&supply_ua
.endc
.end
