* clock_loads, written by lervik_sizer from a Sizes instance and the specification's chop wiring
{%- macro devices(name, one, drain, gate, source, bulk) %}
{%- for index in range(one.units) %}
X{{ name }}{{ index }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model(one) }} w={{ one.unit_width | um }} l={{ one.length | um }} nf={{ one.unit_fingers }} {{ junction(one) }}
{%- endfor %}
{%- endmacro %}
* The chopper switches of the ota as its chop lines see them. Each switch of the input chopper has both ends at input,
* where the OTA's inputs and the pair's gates sit, and each of the output chopper both ends at fold.
.subckt chop_load chop chop_b input fold vss
{{- devices("input_pp", input, "input", "chop", "input", "vss") }}
{{- devices("input_nn", input, "input", "chop", "input", "vss") }}
{{- devices("input_pn", input, "input", "chop_b", "input", "vss") }}
{{- devices("input_np", input, "input", "chop_b", "input", "vss") }}
{{- devices("output_pp", output, "fold", "chop", "fold", "vss") }}
{{- devices("output_nn", output, "fold", "chop", "fold", "vss") }}
{{- devices("output_pn", output, "fold", "chop_b", "fold", "vss") }}
{{- devices("output_np", output, "fold", "chop_b", "fold", "vss") }}
Cwiring chop vss {{ chop_wiring | farad }}
Cwiring_b chop_b vss {{ chop_wiring | farad }}
.ends chop_load
* The Cdac plate switches of the switches cell on the drive lines, each plate with its Cdac.
.subckt drive_load dac_p_up_b dac_p_down dac_n_up_b dac_n_down vrefp vrefn vdd vss
{{- devices("dac_p_up", up, "dac_p_drive", "dac_p_up_b", "vrefp", "vdd") }}
{{- devices("dac_p_down", down, "dac_p_drive", "dac_p_down", "vrefn", "vss") }}
{{- devices("dac_n_up", up, "dac_n_drive", "dac_n_up_b", "vrefp", "vdd") }}
{{- devices("dac_n_down", down, "dac_n_drive", "dac_n_down", "vrefn", "vss") }}
Cdac_p dac_p_drive vss {{ dac | farad }}
Cdac_n dac_n_drive vss {{ dac | farad }}
.ends drive_load
