* clock_generator, written by lervik_sizer from a Sizes instance
{%- macro device(name, one, drain, gate, source, bulk) %}
{%- for index in range(one.units) %}
X{{ name }}{{ index }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model(one) }} w={{ one.unit_width | um }} l={{ one.length | um }} nf={{ one.unit_fingers }} {{ junction(one) }}
{%- endfor %}
{%- endmacro %}
.subckt clock_generator {{ ports | join(" ") }}
{%- for gate in gates %}
{%- set n = groups[gate.name ~ "_n"] %}
{%- set p = groups[gate.name ~ "_p"] %}
{%- if gate.kind == "inverter" %}
{{- device(gate.name ~ "_n", n, gate.output, gate.inputs[0], "vss", "vss") }}
{{- device(gate.name ~ "_p", p, gate.output, gate.inputs[0], "vdd", "vdd") }}
{%- elif gate.kind == "nand" %}
{{- device(gate.name ~ "_na", n, gate.output, gate.inputs[0], gate.name ~ "_stack", "vss") }}
{{- device(gate.name ~ "_nb", n, gate.name ~ "_stack", gate.inputs[1], "vss", "vss") }}
{{- device(gate.name ~ "_pa", p, gate.output, gate.inputs[0], "vdd", "vdd") }}
{{- device(gate.name ~ "_pb", p, gate.output, gate.inputs[1], "vdd", "vdd") }}
{%- else %}
{{- device(gate.name ~ "_n", n, gate.output, gate.inputs[1], gate.inputs[0], "vss") }}
{{- device(gate.name ~ "_p", p, gate.output, gate.inputs[2], gate.inputs[0], "vdd") }}
{%- endif %}
{%- endfor %}
.ends clock_generator
