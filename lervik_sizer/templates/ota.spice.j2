* ota, written by lervik_sizer from a Sizes instance
{%- macro dummies(name, one, nets, bulk) %}
{%- for index in range(one.units) %}
{%- set net = nets[index % nets | length] %}
X{{ name }}{{ index }} {{ net }} {{ net }} {{ net }} {{ bulk }} {{ model(one) }} w={{ one.unit_width | um }} l={{ one.length | um }} nf=1 {{ junction(one) }}
{%- endfor %}
{%- endmacro %}
{%- macro devices(name, one, drain, gate, source, bulk) %}
{%- for index in range(one.units) %}
X{{ name }}{{ index }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model(one) }} w={{ one.unit_width | um }} l={{ one.length | um }} nf={{ one.unit_fingers }} {{ junction(one) }}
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
* Each cascode row ends in a dummy tied to the source of the device beside it.
{{- dummies("ncas_dummy", nmos_cascode_dummy, ["csource_p", "csource_n"], "vss") }}
{{- dummies("pcas_dummy", pmos_cascode_dummy, ["top_n", "top_p"], "vdd") }}
Xsources top_p top_n tail vbp vbt vdd source_mirror
* The mirrors take their gate from the diode on ibias. The sinks and the CMFB take vbn from a replica of the sinks
* at their current density, under a replica of the NMOS cascode, so that it sits at the folding node's voltage.
{{- devices("reference", bias_reference, "ibias", "ibias", "vss", "vss") }}
{{- devices("sink_top", bias_sink_top, "vbp", "ibias", "vss", "vss") }}
{{- devices("sink_tail", bias_sink_tail, "vbt", "ibias", "vss", "vss") }}
{{- devices("sink_cascode", bias_sink_cascode, "vcp", "ibias", "vss", "vss") }}
{{- devices("diode_top", bias_top, "vbp", "vbp", "vdd", "vdd") }}
{{- devices("diode_tail", bias_tail, "vbt", "vbt", "vdd", "vdd") }}
* Each cascode bias is a replica diode of its cascode on a device in triode that shares its gate.
{{- devices("triode_pmos_cascode", bias_pmos_triode, "middle_p", "vcp", "vdd", "vdd") }}
{{- devices("diode_pmos_cascode", bias_pmos_cascode, "vcp", "vcp", "middle_p", "vdd") }}
{{- devices("source", bias_source, "vcn", "vbp", "vdd", "vdd") }}
{{- devices("diode_nmos_cascode", bias_nmos_cascode, "vcn", "vcn", "middle_n", "vss") }}
{{- devices("triode_nmos_cascode", bias_nmos_triode, "middle_n", "vcn", "vss", "vss") }}
{{- devices("source_vbn", bias_vbn_source, "vbn", "vbp", "vdd", "vdd") }}
{{- devices("cascode_vbn", bias_vbn_cascode, "vbn", "vcn", "middle_vbn", "vss") }}
{{- devices("replica_vbn", bias_vbn, "middle_vbn", "vbn", "vss", "vss") }}
{{- dummies("mirror_dummy", bias_mirror_dummy, ["vss"], "vss") }}
{{- dummies("source_dummy", bias_source_dummy, ["vdd"], "vdd") }}
.ends ota
