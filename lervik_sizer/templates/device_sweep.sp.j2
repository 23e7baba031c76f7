{{ device }} at {{ corner }} and {{ temperature }} C, swept by lervik_sizer
.lib {{ library }} {{ corner }}
.temp {{ temperature }}
* Every device has its drain current turned into a voltage of 1 V/A, and their sum is the noise output, so that
* each device's share of the output noise is its own drain-current noise.
Vg g 0 0 ac 1
Vd d 0 {{ volts(vds[0]) }}
{%- for bulk in vsb %}
Vb{{ loop.index0 }} b{{ loop.index0 }} 0 {{ volts(-bulk) }}
{%- endfor %}
{%- for device_name, length, bulk in devices %}
X{{ device_name }} dd{{ device_name }} g 0 b{{ bulk }} sky130_fd_pr__{{ device }} w={{ width }} l={{ length }} nf=1
Vm{{ device_name }} d dd{{ device_name }} 0
H{{ device_name }} o{{ device_name }} 0 Vm{{ device_name }} 1
{%- endfor %}
Esum out 0 vol='{{ output_sum }}'
.control
set num_threads=1
set wr_singlescale
set appendwrite
save {{ dc_vectors | join(" ") }}
{%- for drain in vds %}
alter Vd dc={{ volts(drain) }}
dc Vg 0 {{ volts(vgs_stop) }} {{ volts(vgs_step) }}
wrdata dc.txt {{ dc_vectors | join(" ") }}
destroy all
{%- endfor %}
delete all
{%- for drain in vds %}
alter Vd dc={{ volts(drain) }}
{%- for gate in vgs %}
alter Vg dc={{ volts(gate) }}
noise v(out) Vg lin 1 {{ frequency }} {{ frequency }} 1
wrdata noise.txt {{ noise_vectors | join(" ") }}
destroy all
{%- endfor %}
{%- endfor %}
echo sweep finished
.endc
.end
