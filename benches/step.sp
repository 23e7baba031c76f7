step: start-up, settling and supply current of the first integrator under the bench's comparator
.include harness.inc
.param ramp = 100n
.param vcm = {vdd / 2}
* first rising edge of clk, after the supplies have ramped up
.param first = 300n
* rst falls inside phase 1 of the third period
.param release = {first + 2 * period + period / 4}
* the step is taken in the first period from search_from on that starts below zero with the bit low
.param search_from = 9
.param periods = 13
* the comparator samples the output this long before each rising edge of clk
.param sample_lead = 20n
.param cx = 1.2p
.param stray = 1p
.param output_range = 0.6
.param accuracy = 1e-3
.param residual_limit = 20m
.csparam stop = {first + periods * period + period / 20}

* The truncation-error tolerance stays at ngspice's default, reltol times trtol of 7e-3, because at the harness's
* 7e-4 a run took 2.6 times as long. It reads the settling at ss, -40 C and 1.62 V as 300.0 ns, where 7e-4 gives
* 291.6 ns and 7e-5 gives 290.4 ns.
.options trtol=70

* Every source rises from zero with the supply, and the run skips the operating point, so that it shows the bias,
* the CMFB, the ICMFB and the integrator starting from power-up.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vrefp vrefp 0 pwl(0 0 {ramp} {vdd})
Vrefn vrefn 0 0
Vcm vcm 0 pwl(0 0 {ramp} {vcm})
Vcmi vcmi 0 pwl(0 0 {ramp} {vcmi})
Ibias vdd ibias pwl(0 0 {ramp} {ibias})
Vclk clk 0 pulse(0 {vdd} {first - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Vrst rst 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + edge} 0)
Ven fb_en 0 pwl(0 0 {ramp} {vdd})
Ccx cx_drive cx_sense {cx}
Cstray cx_sense 0 {stray}
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Xdut vdd vss ibias vcm vcmi vrefp vrefn clk rst fb_en fb_bit cx_drive cx_sense outp outn first_integrator

* The bench's comparator holds the sign of the differential output, sampled just before each rising edge of clk,
* as fb_bit, which the block latches on that edge. A high bit gives D = +1, which steps the output down.
Ediff difference 0 outp outn 1
Vsample sample 0 pulse(0 1 {first - sample_lead} {edge} {edge} {sample_lead / 2} {period})
Shold difference held sample 0 hold
.model hold sw vt=0.5 vh=0.1 ron=100 roff=1e12
Cheld held 0 1p
Bbit fb_bit 0 v = {vdd} * 0.5 * (1 + tanh(v(held) * 2000))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n $&stop uic
wrdata step.txt v(clk) v(xdut.phi2e) v(outp) v(outn) v(xdut.inp) v(xdut.inn) v(fb_bit) v(xdut.vicm) i(vdd)
+ i(vrefp)
listing param
.endc
.end
