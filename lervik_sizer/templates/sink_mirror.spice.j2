* sink_mirror, written by lervik_sizer from a Sizes instance
.subckt sink_mirror drain_p drain_n vbn cmfb vss
{%- for index in range(fixed.units) %}
Xfixed_p{{ index }} drain_p vbn vss vss {{ model(fixed) }} w={{ fixed.unit_width | um }} l={{ fixed.length | um }} nf={{ fixed.unit_fingers }} {{ junction(fixed) }}
{%- endfor %}
{%- for index in range(fixed.units) %}
Xfixed_n{{ index }} drain_n vbn vss vss {{ model(fixed) }} w={{ fixed.unit_width | um }} l={{ fixed.length | um }} nf={{ fixed.unit_fingers }} {{ junction(fixed) }}
{%- endfor %}
{%- for index in range(cmfb.units) %}
Xcmfb_p{{ index }} drain_p cmfb vss vss {{ model(cmfb) }} w={{ cmfb.unit_width | um }} l={{ cmfb.length | um }} nf={{ cmfb.unit_fingers }} {{ junction(cmfb) }}
{%- endfor %}
{%- for index in range(cmfb.units) %}
Xcmfb_n{{ index }} drain_n cmfb vss vss {{ model(cmfb) }} w={{ cmfb.unit_width | um }} l={{ cmfb.length | um }} nf={{ cmfb.unit_fingers }} {{ junction(cmfb) }}
{%- endfor %}
{%- for index in range(fixed_dummy.units) %}
Xfixed_dummy{{ index }} vss vss vss vss {{ model(fixed_dummy) }} w={{ fixed_dummy.unit_width | um }} l={{ fixed_dummy.length | um }} nf={{ fixed_dummy.unit_fingers }} {{ junction(fixed_dummy) }}
{%- endfor %}
{%- for index in range(cmfb_dummy.units) %}
Xcmfb_dummy{{ index }} vss vss vss vss {{ model(cmfb_dummy) }} w={{ cmfb_dummy.unit_width | um }} l={{ cmfb_dummy.length | um }} nf={{ cmfb_dummy.unit_fingers }} {{ junction(cmfb_dummy) }}
{%- endfor %}
.ends sink_mirror
