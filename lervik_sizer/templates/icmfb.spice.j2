* icmfb, written by lervik_sizer from a Sizes instance
* The sense pair compares the mean of inp and inn with vcmi, and its current flows into the integrator's summing node
* x through the window in phase 2 and into vcmi in phase 1. The amplifier holds x at vcmi, because the kit's pfet
* needs about 1.2 V from gate to source at -40 C and a pair with its gates near the mirror's 0.65 V starves its tail
* at 1.62 V. While rst is high, x is held at vcmi and vicm at vcm, so that the ICMFB starts from the level that
* balances Cx = Cref. The amplifier's inputs are then equal and its output draws little from vcm.
{%- macro devices(name, one, drain, gate, source, bulk) %}
{%- for index in range(one.units) %}
X{{ name }}{{ index }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model(one) }} w={{ one.unit_width | um }} l={{ one.length | um }} nf={{ one.unit_fingers }} {{ junction(one) }}
{%- endfor %}
{%- endmacro %}
.subckt icmfb inp inn vcmi vcm vicm ibias phi1 phi1_b phi2 phi2_b reset reset_b vdd vss
{{- devices("bias_sink", bias_sink, "bias", "ibias", "vss", "vss") }}
{{- devices("bias_diode", bias_diode, "bias", "bias", "vdd", "vdd") }}
{{- devices("sense_tail", sense_tail, "sense_tail", "bias", "vdd", "vdd") }}
{{- devices("sense_p", sense_pair, "sense", "inp", "sense_tail", "vdd") }}
{{- devices("sense_n", sense_pair, "sense", "inn", "sense_tail", "vdd") }}
{{- devices("reference_p", sense_reference, "mirror", "vcmi", "sense_tail", "vdd") }}
{{- devices("reference_n", sense_reference, "mirror", "vcmi", "sense_tail", "vdd") }}
{{- devices("mirror_diode", sense_mirror, "mirror", "mirror", "vss", "vss") }}
{{- devices("mirror_out", sense_mirror, "sense", "mirror", "vss", "vss") }}
{{- devices("window", window, "sense", "phi2", "x", "vss") }}
{{- devices("dump", window, "sense", "phi1", "vcmi", "vss") }}
{{- devices("amplifier_tail", amplifier_tail, "amplifier_tail", "bias", "vdd", "vdd") }}
{{- devices("amplifier_x", amplifier_pair, "a", "x", "amplifier_tail", "vdd") }}
{{- devices("amplifier_reference", amplifier_pair, "b", "vcmi", "amplifier_tail", "vdd") }}
{{- devices("diode_a", amplifier_mirror, "a", "a", "vss", "vss") }}
{{- devices("diode_b", amplifier_mirror, "b", "b", "vss", "vss") }}
{{- devices("return", amplifier_mirror, "c", "a", "vss", "vss") }}
{{- devices("output_diode", output_diode, "c", "c", "vdd", "vdd") }}
{{- devices("output_source", output_source, "vicm", "c", "vdd", "vdd") }}
{{- devices("output_sink", output_sink, "vicm", "b", "vss", "vss") }}
{{- devices("preset_x", window, "x", "reset", "vcmi", "vss") }}
{{- devices("preset_vicm_n", preset_n, "vicm", "reset", "vcm", "vss") }}
{{- devices("preset_vicm_p", preset_p, "vicm", "reset_b", "vcm", "vdd") }}
{%- for index in range(integrator.units) %}
Xintegrator{{ index }} x vicm {{ model(integrator) }} w={{ integrator.width | um }} l={{ integrator.length | um }}
{%- endfor %}
.ends icmfb
