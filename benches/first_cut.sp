first-cut bias points of the input pair and the folding sinks, tt and 27 C
.include models.spice
.temp 27
* pair device, 10 um wide, VSD = 0.4 V, source and bulk at 1.8 V
Xpair dp gp vp vp sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1
Vp vp 0 1.8
Vdp vp dp 0.4
* the plan's pair, 160 um at L = 1 um for 25 uA, as a 10 um slice
Xplan dq gp vp vp sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1
Vdq vp dq 0.4
Vsg vp gp 0
* sink device, 10 um wide, VDS = 0.25 V
Xsink dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1
Vdn dn 0 0.25
Vgs gn 0 0
.control
set num_threads=1
dc Vsg 0.3 1.3 0.002
let idw = -i(Vdp) / 10
let vsg = v(vp) - v(gp)
let gmid = deriv(idw) / idw
meas dc pair_id_per_um find idw when gmid=15 cross=last
meas dc pair_vsg find vsg when gmid=15 cross=last
let pair_width_um = 27.5e-6 / pair_id_per_um
print pair_width_um
meas dc plan_gmid_half find gmid when idw=0.3125e-6 cross=last
let idw = -i(Vdq) / 10
let gmid = deriv(idw) / idw
meas dc plan_gmid_whole find gmid when idw=0.15625e-6 cross=last
dc Vgs 0.3 1.3 0.002
let idw = -i(Vdn) / 10
let gmid = deriv(idw) / idw
meas dc sink_id_per_um find idw when gmid=13 cross=last
meas dc sink_vgs find v(gn) when gmid=13 cross=last
let sink_width_um = 47.5e-6 / sink_id_per_um
print sink_width_um
.endc
.end
