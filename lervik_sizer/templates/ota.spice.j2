* ota, written by lervik_sizer from a Sizes instance
{%- macro devices(name, one, drain, gate, source, bulk) %}
{%- for index in range(one.units) %}
X{{ name }}{{ index }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model(one) }} w={{ one.unit_width | um }} l={{ one.length | um }} nf={{ one.unit_fingers }}
{%- endfor %}
{%- endmacro %}
.subckt ota inp inn outp outn cmfb vbn ibias chop chop_b vdd vss
{{- devices("chop_in_pp", chopper_input, "inp", "chop", "gate_p", "vss") }}
{{- devices("chop_in_nn", chopper_input, "inn", "chop", "gate_n", "vss") }}
{{- devices("chop_in_pn", chopper_input, "inp", "chop_b", "gate_n", "vss") }}
{{- devices("chop_in_np", chopper_input, "inn", "chop_b", "gate_p", "vss") }}
Xpair gate_p gate_n fold_p fold_n tail input_pair
Xsinks fold_p fold_n vbn cmfb vss sink_mirror
{{- devices("chop_out_pp", chopper_output, "fold_p", "chop", "csource_p", "vss") }}
{{- devices("chop_out_nn", chopper_output, "fold_n", "chop", "csource_n", "vss") }}
{{- devices("chop_out_pn", chopper_output, "fold_p", "chop_b", "csource_n", "vss") }}
{{- devices("chop_out_np", chopper_output, "fold_n", "chop_b", "csource_p", "vss") }}
* A rise of inp takes current from fold_p, so the cascode from csource_p drives outn.
{{- devices("ncas_n", nmos_cascode, "outn", "vcn", "csource_p", "vss") }}
{{- devices("ncas_p", nmos_cascode, "outp", "vcn", "csource_n", "vss") }}
{{- devices("pcas_p", pmos_cascode, "outp", "vcp", "top_p", "vdd") }}
{{- devices("pcas_n", pmos_cascode, "outn", "vcp", "top_n", "vdd") }}
Xsources top_p top_n tail vbp vbt vdd source_mirror
* The reference diode takes ibias on its drain and gate, and the mirrors are biased from vbn. A subcircuit can't
* join two of its ports without a device, so whoever instances ota ties vbn to ibias.
{{- devices("reference", bias_reference, "ibias", "ibias", "vss", "vss") }}
{{- devices("sink_top", bias_sink_top, "vbp", "vbn", "vss", "vss") }}
{{- devices("sink_tail", bias_sink_tail, "vbt", "vbn", "vss", "vss") }}
{{- devices("sink_cascode", bias_sink_cascode, "vcp", "vbn", "vss", "vss") }}
{{- devices("diode_top", bias_top, "vbp", "vbp", "vdd", "vdd") }}
{{- devices("diode_tail", bias_tail, "vbt", "vbt", "vdd", "vdd") }}
{{- devices("diode_pmos_cascode", bias_pmos_cascode, "vcp", "vcp", "vdd", "vdd") }}
{{- devices("source", bias_source, "vcn", "vbp", "vdd", "vdd") }}
{{- devices("diode_nmos_cascode", bias_nmos_cascode, "vcn", "vcn", "vss", "vss") }}
.ends ota
