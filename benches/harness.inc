* levels of the bench sources
.param vcmi = 0.15
.param ibias = 10u
* the shift of the input common mode above and below vcmi in the OTA benches
.param bench_shift = 0.05

* clock
.param period = 1u
.param edge = 1n

* At ngspice's default reltol of 1e-3 the predict bench's Gm lay up to 1 % off a straight line through its three
* input common modes 50 mV apart, at 1e-4 within 0.05 %.
.options reltol=1e-4

* KLU runs only with rshunt, because without it KLU aborted on a node that only a B source and an inductor touch
* and elsewhere ended with status 0 and wrong figures.
.options klu rshunt=1e12
