cm_step: output common-mode recovery of the ota with its cmfb in phase 2 after a common-mode charge on both outputs
.include harness.inc
.param kick = 1u
.param kick_at = 200n
.param kick_width = 10n
.csparam kick_time = {kick_at}
.csparam observe_from = {kick_at + kick_width}
.csparam stop = {kick_at + 1u}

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
Vlevel_p outn inp {vdd/2 - vcmi}
Vlevel_n outp inn {vdd/2 - vcmi}

* The servo sets the operating point of cmfb and is open within the run, so that the capacitive loop alone
* restores the output common mode.
Bservo servo 0 v = {vdd} / (1 + exp(-1e3 * (v(outp) + v(outn) - 2 * v(vcm))))
Lservo servo cmfb 1G

* equal charges taken from both outputs
Ikick_p outp 0 pulse(0 {kick} {kick_at} 1n 1n {kick_width} 10)
Ikick_n outn 0 pulse(0 {kick} {kick_at} 1n 1n {kick_width} 10)

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cmfb)=0.7 v(vbn)=0.7 v(servo)=0.7 v(ibias)=0.7 v(xota.tail)={vcmi+1.14}
+ v(xota.fold_p)=0.19 v(xota.fold_n)=0.19 v(xota.csource_p)=0.195 v(xota.csource_n)=0.195 v(xota.top_p)={vdd-0.205}
+ v(xota.top_n)={vdd-0.205}
.control
set num_threads=1
tran 0.5n $&stop
let common = (v(outp) + v(outn)) / 2
meas tran before find common at=$&kick_time
meas tran after find common at=$&observe_from
let excess = after - before
let target = before + excess * exp(-1)
meas tran recovered when common=$&target cross=1 from=$&observe_from
let time_constant_ns = (recovered - $&observe_from) * 1e9
let kick_mv = excess * 1e3
echo kick_mv = $&kick_mv
echo time_constant_ns = $&time_constant_ns
.endc
.end
