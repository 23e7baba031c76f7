* A behavioural ota and cmfb with the ports of the drawn cells, for checking the benches' methods against a loop
* gain worked in closed form: a differential transconductance of 400 uS behind a pole at 60 MHz, 10 MOhm on each
* output, a common-mode transconductance of 300 uS on each output from the cmfb port, and 3 pF on that port.
.subckt ota inp inn outp outn cmfb vbn ibias chop chop_b vdd vss
Einput drive 0 inp inn 1
Rpole drive delayed 1k
Cpole delayed 0 {1 / (2 * 3.141592654 * 1e3 * 60e6)}
Gp 0 outp delayed 0 200u
Gn outn 0 delayed 0 200u
Rp outp rest 10meg
Rn outn rest 10meg
Erest rest 0 vdd 0 0.6
Gcm_p outp 0 cmfb 0 300u
Gcm_n outn 0 cmfb 0 300u
Cgate cmfb 0 3p
Ebias vbn 0 vdd 0 0.4
Rbias ibias 0 100k
* the tail net, whose voltage below vdd the benches print as tail_vsd_v
Xtail0 tail tail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1
Rtail tail vss 20k
* the inner nets that the benches give starting levels, held near those levels
Vfold_p fold_p vss 0.19
Vfold_n fold_n vss 0.19
Vcsource_p csource_p vss 0.195
Vcsource_n csource_n vss 0.195
Vtop_p top_p vss 1.6
Vtop_n top_n vss 1.6
.ends ota
.subckt cmfb outp outn cmfb vcm vbn phi1 phi1_b phi2 phi2_b vdd vss
Cc_p outp cmfb 0.3p
Cc_n outn cmfb 0.3p
.ends cmfb
