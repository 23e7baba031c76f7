offset: input offset of the ota with its cmfb in unity-gain feedback, in both chopper states
.include harness.inc
.csparam level_nominal = {vdd/2 - vcmi}
.csparam level_step = {bench_shift}
.csparam supply = {vdd}

* This deck goes back to the default solver, because on the extracted cells KLU sent 29 of 30 mismatch samples to
* gmin stepping and took 1058 s against 144 s.
.options sparse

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

* unity-gain feedback through the level shift
Vlevel_p outn inp {vdd/2 - vcmi}
Vlevel_n outp inn {vdd/2 - vcmi}

* output common-mode servo on cmfb, closed only at DC
Bservo servo 0 v = {vdd} / (1 + exp(-1e3 * (v(outp) + v(outn) - 2 * v(vcm))))
Lservo servo cmfb 1G

* In unity-gain feedback the differential output equals the input offset within 1/gain.
* Each operating point starts from the levels below, those inside the ota near their values at -40 C. Without
* them the operating point of an extracted netlist falls back on gmin stepping, which takes about 30 times as long.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cmfb)=0.7 v(vbn)=0.7 v(servo)=0.7 v(ibias)=0.7 v(xota.tail)={vcmi+1.14}
+ v(xota.fold_p)=0.19 v(xota.fold_n)=0.19 v(xota.csource_p)=0.195 v(xota.csource_n)=0.195 v(xota.top_p)={vdd-0.205}
+ v(xota.top_n)={vdd-0.205}
.control
set num_threads=1
set offset_worst = 0
set magnitude_worst = -1
foreach state 1 0
  let high = $state * supply
  let low = (1 - $state) * supply
  alter Vchop dc = $&high
  alter Vchop_b dc = $&low
  foreach delta 0 1 -1
    let level = level_nominal - $delta * level_step
    alter Vlevel_p dc = $&level
    alter Vlevel_n dc = $&level
    op
    let offset = v(outp, outn) * 1e3
    let magnitude = abs(offset)
    set offset_now = $&offset
    echo chopper state $state, input common mode shifted by $delta steps: offset $offset_now mV
    if $&magnitude > $magnitude_worst
      set magnitude_worst = $&magnitude
      set offset_worst = $offset_now
    end
    if $delta = 0
      if $state = 1
        let input = (v(inp) + v(inn)) / 2
        let tail_vsd = v(vdd) - v(xota.tail)
        echo input_cm_v = $&input
        echo tail_vsd_v = $&tail_vsd
        echo output_diff_mv = $&offset
      end
    end
  end
end
echo offset_mv = $offset_worst
.endc
.end
