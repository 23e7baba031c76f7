block = "first_integrator"

[supply]
vdd = ["1.62 V", "1.98 V"]
nominal = "1.8 V"

[temperature]
range = ["-40 C", "125 C"]
nominal = "27 C"
noise = "125 C"

[load]
cload = "4 pF"
# the parasitic capacitance of outp in the extracted ota and cmfb, 69.5 fF and 17.2 fF, from the pex step of
# signoff run --only pex on commit 439dfea
wiring = "87 fF"
# fold_p and top_p in the same run, on the folding nodes and the PMOS cascodes' sources
fold_wiring = "145 fF"
top_wiring = "146 fF"
# chop and chop_b in the extracted ota, 95.4 fF and 84.3 fF, from the pex step of signoff run on commit ddbd823; the
# clock benches load each chop line with it
chop_wiring = "96 fF"

[levels]
vcm_fraction = "50 %"
vcmi = "0.15 V"
ibias = "10 uA"
icmfb_residual = "20 mV"
bench_shift = "50 mV"

[clock]
frequency = "1 MHz"
phase = "480 ns"
non_overlap = "5 ns"
early_edge = "2 ns"

[sensor]
cx_nominal = "1.0 pF"
cx_range = ["0.8 pF", "1.2 pF"]
feedback_use = "80 %"
oversampling = 256
stray = ["0 pF", "1 pF"]

[capacitors]
unit = "0.25 pF"
# the most units of each Cf, and of each Cicm, that the sizer may choose
feedback_most = 20
dac = 1
icmfb_most = 4
input_parasitic = "0.2 pF"
vicm_rail = "0.15 V"

[switches]
# time constants of each phase 1 branch within a phase, and the time constant of each phase 2 branch, a third
# of the switching allowance of the settling budget
sample_time_constants = 10
transfer_time_constant = "5 ns"

[cmfb]
# The unit, Cr and the controlled part's length set how far each refresh kicks the output common mode and how fast
# the loop restores it, which decides the step's last 0.1 % at the cold points (design document, common-mode loop).
unit = "0.05 pF"
cc = "0.2 pF"
cr = "0.05 pF"
controlled_length = "2.8 um"
time_constants = 10

[chopper]
drop = "10 mV"
input_pole = 10

[icmfb]
# The least loop gain per period over the gain at which the loop's poles turn complex. From there on the input common-
# mode error falls per period by the square root of the input nodes' share of its capacitance.
damping_margin = "100 %"
integrator_units = 4
bias = "0.5 uA"
amplifier = "1 uA"
output_ratio = 4

[settling]
accuracy = "0.1 %"
slewing = "20 ns"
switching = "15 ns"

[margins]
ugf = "10 %"
settling = "10 %"
gain = "2 dB"
headroom = "50 mV"
# The phase margin estimate's largest error above the loop bench, 3.2 degrees at ss, 125 C, 1.62 V on the extracted
# cells of the signoff run on commit 22ed9fa; on the schematic the estimate lies 5.1 to 10.4 degrees under the bench.
phase = "3.5 deg"

[noise]
snr = "84 dB"
quantization_margin = "9 dB"

[current]
sizing_limit = "180 uA"
icmfb = "10 uA"
drive = "9 uA"
clock = "5 uA"
bias_branch = "10 uA"
bias_voltage_branch = "5 uA"
cascode = "20 uA"
pair = ["25 uA", "30 uA"]
