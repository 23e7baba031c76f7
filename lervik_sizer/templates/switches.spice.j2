* switches, written by lervik_sizer from a Sizes instance
{%- macro devices(name, one, drain, gate, source, bulk) %}
{%- for index in range(one.units) %}
X{{ name }}{{ index }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model(one) }} w={{ one.unit_width | um }} l={{ one.length | um }} nf={{ one.unit_fingers }} {{ junction(one) }}
{%- endfor %}
{%- endmacro %}
{%- macro gate(name, n, p, a, b, phase, phase_b) %}
{{- devices(name ~ "_n", n, a, phase, b, "vss") }}
{{- devices(name ~ "_p", p, a, phase_b, b, "vdd") }}
{%- endmacro %}
.subckt switches inp inn outp outn sense_p sense_n cx_drive cref_drive bal_up_drive bal_down_drive dac_p_drive dac_n_drive icm_p_drive icm_n_drive vcmi vicm vcm cmfb vbn vrefp vrefn phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down dac_n_up_b dac_n_down reset reset_b vdd vss
{{- devices("sample_p", sample, "sense_p", "phi1e", "vcmi", "vss") }}
{{- devices("sample_n", sample, "sense_n", "phi1e", "vcmi", "vss") }}
{{- devices("transfer_p", transfer, "sense_p", "phi2e", "inp", "vss") }}
{{- devices("transfer_n", transfer, "sense_n", "phi2e", "inn", "vss") }}
{{- devices("cx_down", drive_down, "cx_drive", "phi1", "vrefn", "vss") }}
{{- devices("cx_up", drive_up, "cx_drive", "phi2_b", "vrefp", "vdd") }}
{{- devices("cref_up", drive_up, "cref_drive", "phi1_b", "vrefp", "vdd") }}
{{- devices("cref_down", drive_down, "cref_drive", "phi2", "vrefn", "vss") }}
{{- devices("bal_up_down", drive_down, "bal_up_drive", "phi1", "vrefn", "vss") }}
{{- devices("bal_up_up", drive_up, "bal_up_drive", "phi2_b", "vrefp", "vdd") }}
{{- devices("bal_down_up", drive_up, "bal_down_drive", "phi1_b", "vrefp", "vdd") }}
{{- devices("bal_down_down", drive_down, "bal_down_drive", "phi2", "vrefn", "vss") }}
{{- devices("dac_p_up", dac_up, "dac_p_drive", "dac_p_up_b", "vrefp", "vdd") }}
{{- devices("dac_p_down", dac_down, "dac_p_drive", "dac_p_down", "vrefn", "vss") }}
{{- devices("dac_n_up", dac_up, "dac_n_drive", "dac_n_up_b", "vrefp", "vdd") }}
{{- devices("dac_n_down", dac_down, "dac_n_drive", "dac_n_down", "vrefn", "vss") }}
{{- gate("icm_p_vicm", icmfb_n, icmfb_p, "icm_p_drive", "vicm", "phi1", "phi1_b") }}
{{- gate("icm_n_vicm", icmfb_n, icmfb_p, "icm_n_drive", "vicm", "phi1", "phi1_b") }}
{{- gate("icm_p_vcm", icmfb_n, icmfb_p, "icm_p_drive", "vcm", "phi2", "phi2_b") }}
{{- gate("icm_n_vcm", icmfb_n, icmfb_p, "icm_n_drive", "vcm", "phi2", "phi2_b") }}
{{- devices("reset_p", reset_input, "inp", "reset", "vcmi", "vss") }}
{{- devices("reset_n", reset_input, "inn", "reset", "vcmi", "vss") }}
{{- gate("reset_outp", reset_output_n, reset_output_p, "outp", "vcm", "reset", "reset_b") }}
{{- gate("reset_outn", reset_output_n, reset_output_p, "outn", "vcm", "reset", "reset_b") }}
{{- devices("reset_cmfb", reset_cmfb, "cmfb", "reset", "vbn", "vss") }}
.ends switches
