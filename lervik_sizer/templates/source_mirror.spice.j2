* source_mirror, written by lervik_sizer from a Sizes instance
.subckt source_mirror top_p top_n tail vbp vbt vdd
{%- for index in range(top.units) %}
Xtop_p{{ index }} top_p vbp vdd vdd {{ model(top) }} w={{ top.unit_width | um }} l={{ top.length | um }} nf={{ top.unit_fingers }} {{ junction(top) }}
{%- endfor %}
{%- for index in range(top.units) %}
Xtop_n{{ index }} top_n vbp vdd vdd {{ model(top) }} w={{ top.unit_width | um }} l={{ top.length | um }} nf={{ top.unit_fingers }} {{ junction(top) }}
{%- endfor %}
{%- for index in range(tail.units) %}
Xtail{{ index }} tail vbt vdd vdd {{ model(tail) }} w={{ tail.unit_width | um }} l={{ tail.length | um }} nf={{ tail.unit_fingers }} {{ junction(tail) }}
{%- endfor %}
{%- for index in range(top_dummy.units) %}
Xtop_dummy{{ index }} vdd vdd vdd vdd {{ model(top_dummy) }} w={{ top_dummy.unit_width | um }} l={{ top_dummy.length | um }} nf=1 {{ junction(top_dummy) }}
{%- endfor %}
{%- for index in range(tail_dummy.units) %}
Xtail_dummy{{ index }} vdd vdd vdd vdd {{ model(tail_dummy) }} w={{ tail_dummy.unit_width | um }} l={{ tail_dummy.length | um }} nf=1 {{ junction(tail_dummy) }}
{%- endfor %}
.ends source_mirror
