* cmfb, written by lervik_sizer from a Sizes instance
{%- macro gate(name, a, b, phase) %}
{%- for index in range(switch_n.units) %}
X{{ name }}_n{{ index }} {{ a }} {{ phase }} {{ b }} vss {{ model(switch_n) }} w={{ switch_n.unit_width | um }} l={{ switch_n.length | um }} nf={{ switch_n.unit_fingers }} {{ junction(switch_n) }}
{%- endfor %}
{%- for index in range(switch_p.units) %}
X{{ name }}_p{{ index }} {{ a }} {{ phase }}_b {{ b }} vdd {{ model(switch_p) }} w={{ switch_p.unit_width | um }} l={{ switch_p.length | um }} nf={{ switch_p.unit_fingers }} {{ junction(switch_p) }}
{%- endfor %}
{%- endmacro %}
{%- macro capacitor(name, one, top, bottom) %}
{%- for index in range(one.units) %}
X{{ name }}{{ index }} {{ top }} {{ bottom }} {{ model(one) }} w={{ one.width | um }} l={{ one.length | um }}
{%- endfor %}
{%- endmacro %}
.subckt cmfb outp outn cmfb vcm vbn phi1 phi1_b phi2 phi2_b vdd vss
{{- capacitor("cc_p", cc, "outp", "cmfb") }}
{{- capacitor("cc_n", cc, "outn", "cmfb") }}
{{- capacitor("cr_p", cr, "refresh_top_p", "refresh_bottom_p") }}
{{- capacitor("cr_n", cr, "refresh_top_n", "refresh_bottom_n") }}
{{- gate("top_p_vcm", "refresh_top_p", "vcm", "phi1") }}
{{- gate("bottom_p_vbn", "refresh_bottom_p", "vbn", "phi1") }}
{{- gate("top_n_vcm", "refresh_top_n", "vcm", "phi1") }}
{{- gate("bottom_n_vbn", "refresh_bottom_n", "vbn", "phi1") }}
{{- gate("top_p_out", "refresh_top_p", "outp", "phi2") }}
{{- gate("bottom_p_cmfb", "refresh_bottom_p", "cmfb", "phi2") }}
{{- gate("top_n_out", "refresh_top_n", "outn", "phi2") }}
{{- gate("bottom_n_cmfb", "refresh_bottom_n", "cmfb", "phi2") }}
.ends cmfb
