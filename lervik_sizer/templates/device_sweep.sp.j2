both devices and the switches at {{ corner }} and {{ temperature }} C, swept by lervik_sizer
.lib {{ library }} {{ corner }}
.temp {{ temperature }}
* The pfet's gate and drain follow the nfet's with the opposite sign, so that one sweep serves both. Every device
* has its drain current turned into a voltage of 1 V/A, and their sum is the noise output, so that each device's
* share of the output noise is its own drain-current noise. Each device is one finger of a row, with half of
* each diffusion beside it, so that its capbd is the junction that the drawn rows give a finger.
Vg g 0 0 ac 1
Egp gp 0 g 0 -1
Vd d 0 {{ volts(vds[0]) }}
Edp dp 0 d 0 -1
{%- for bulk in vsb %}
Vbn{{ loop.index0 }} bn{{ loop.index0 }} 0 {{ volts(-bulk) }}
Vbp{{ loop.index0 }} bp{{ loop.index0 }} 0 {{ volts(bulk) }}
{%- endfor %}
{%- for kind, gate, drain in (("nfet_01v8", "g", "d"), ("pfet_01v8", "gp", "dp")) %}
{%- set letter = kind[0] %}
{%- for device_name, width, length, bulk in devices %}
X{{ letter }}{{ device_name }} dd{{ letter }}{{ device_name }} {{ gate }} 0 b{{ letter }}{{ bulk }} sky130_fd_pr__{{ kind }} w={{ width }} l={{ length }} nf=1 {{ junction(width) }}
Vm{{ letter }}{{ device_name }} {{ drain }} dd{{ letter }}{{ device_name }} 0
H{{ letter }}{{ device_name }} o{{ letter }}{{ device_name }} 0 Vm{{ letter }}{{ device_name }} 1
{%- endfor %}
{%- endfor %}
Esum out 0 vol='{{ output_sum }}'
* Each switch has its source on the node and its drain a small step above it, and the current over the step is its
* on-conductance there. The operating point's gds is not used, because it leaves out the series resistance of the
* drain and source, about 9 % of a narrow switch's resistance. The kit bins its models by width, so the switches
* are swept at each finger width that they may be drawn with.
Vx x 0 0
Vgate gate 0 {{ drives[0] }}
Vbulk bulk 0 {{ drives[0] }}
{%- for width in switch_widths %}
Vsn{{ loop.index0 }} dn{{ loop.index0 }} x {{ switch_step_voltage }}
Xsn{{ loop.index0 }} dn{{ loop.index0 }} gate x 0 sky130_fd_pr__nfet_01v8 w={{ width }} l={{ switch_length }} nf=1
Vsp{{ loop.index0 }} dp{{ loop.index0 }} x {{ switch_step_voltage }}
Xsp{{ loop.index0 }} dp{{ loop.index0 }} 0 x bulk sky130_fd_pr__pfet_01v8 w={{ width }} l={{ switch_length }} nf=1
{%- endfor %}
* Each switch has a closed copy with both ends on the node and an open copy with its gate off, each one finger with
* both diffusions its own, whose capacitances are the load that a switch puts on a node.
{%- for width in switch_widths %}
Xcn{{ loop.index0 }} x gate x 0 sky130_fd_pr__nfet_01v8 w={{ width }} l={{ switch_length }} nf=1 {{ switch_junction(width) }}
Xcp{{ loop.index0 }} x 0 x bulk sky130_fd_pr__pfet_01v8 w={{ width }} l={{ switch_length }} nf=1 {{ switch_junction(width) }}
Xon{{ loop.index0 }} x 0 x 0 sky130_fd_pr__nfet_01v8 w={{ width }} l={{ switch_length }} nf=1 {{ switch_junction(width) }}
Xop{{ loop.index0 }} x bulk x bulk sky130_fd_pr__pfet_01v8 w={{ width }} l={{ switch_length }} nf=1 {{ switch_junction(width) }}
{%- endfor %}
.control
set num_threads=1
set filetype=binary
set wr_singlescale
set appendwrite
{%- for part in dc_vectors | batch(100) %}
save {{ part | join(" ") }}
{%- endfor %}
{%- for drain in vds %}
alter Vd dc={{ volts(drain) }}
dc Vg 0 {{ volts(vgs_stop) }} {{ volts(vgs_step) }}
write dc.raw
destroy all
{%- endfor %}
delete all
alter Vd dc={{ volts(vds[0]) }}
{%- for part in switch_vectors | batch(100) %}
save {{ part | join(" ") }}
{%- endfor %}
{%- for drive in drives %}
alter Vgate dc={{ drive }}
alter Vbulk dc={{ drive }}
dc Vx 0 {{ drive }} {{ switch_step }}
wrdata switch.txt {{ switch_vectors | join(" ") }}
destroy all
{%- endfor %}
delete all
alter Vgate dc=0
alter Vbulk dc=0
alter Vd dc={{ volts(noise_vds) }}
{%- for gate in noise_vgs %}
alter Vg dc={{ volts(gate) }}
noise v(out) Vg lin 1 {{ frequency }} {{ frequency }} 1
wrdata noise.txt {{ noise_vectors | join(" ") }}
destroy all
{%- endfor %}
echo sweep finished
.endc
.end
