* capacitor_array, written by lervik_sizer from a Sizes instance
{%- macro capacitor(name, one, top, bottom) %}
{%- for index in range(one.units) %}
X{{ name }}{{ index }} {{ top }} {{ bottom }} {{ model(one) }} w={{ one.width | um }} l={{ one.length | um }}
{%- endfor %}
{%- endmacro %}
* The top plate of every unit faces the sense plate or the OTA input, and the bottom plate, with its larger
* parasitic to the substrate, a driven node.
.subckt capacitor_array inp inn outp outn sense_p sense_n cref_drive bal_up_drive bal_down_drive dac_p_drive dac_n_drive icm_p_drive icm_n_drive
{{- capacitor("cref", cref, "sense_p", "cref_drive") }}
{{- capacitor("bal_up", balance_up, "sense_n", "bal_up_drive") }}
{{- capacitor("bal_down", balance_down, "sense_n", "bal_down_drive") }}
{{- capacitor("dac_p", dac, "sense_p", "dac_p_drive") }}
{{- capacitor("dac_n", dac, "sense_n", "dac_n_drive") }}
{{- capacitor("icm_p", icmfb, "sense_p", "icm_p_drive") }}
{{- capacitor("icm_n", icmfb, "sense_n", "icm_n_drive") }}
{{- capacitor("cf_p", feedback, "inp", "outn") }}
{{- capacitor("cf_n", feedback, "inn", "outp") }}
.ends capacitor_array
