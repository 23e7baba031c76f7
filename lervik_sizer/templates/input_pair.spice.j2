* input_pair, written by lervik_sizer from a Sizes instance
.subckt input_pair inp inn drain_p drain_n tail
{%- for index in range(pair.units) %}
Xa{{ index }} drain_p inp tail tail {{ model(pair) }} w={{ pair.unit_width | um }} l={{ pair.length | um }} nf={{ pair.unit_fingers }} {{ junction(pair) }}
{%- endfor %}
{%- for index in range(pair.units) %}
Xb{{ index }} drain_n inn tail tail {{ model(pair) }} w={{ pair.unit_width | um }} l={{ pair.length | um }} nf={{ pair.unit_fingers }} {{ junction(pair) }}
{%- endfor %}
{%- for index in range(dummy.units) %}
Xdummy{{ index }} tail tail tail tail {{ model(dummy) }} w={{ dummy.unit_width | um }} l={{ dummy.length | um }} nf={{ dummy.unit_fingers }} {{ junction(dummy) }}
{%- endfor %}
.ends input_pair
