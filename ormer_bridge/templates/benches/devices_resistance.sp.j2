{%- macro device(name, d, g, s, b, size) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ size.model }} w={{ size.w }}u l={{ size.l }}u ng={{ size.ng }}
{%- endmacro -%}
* drain current at VGS = VDD and a small VDS
{%- for line in models %}
{{ line }}
{%- endfor %}
Vdd vdd 0 dc {vdd}
Vn dn 0 dc {{ vds }}
Vp dp vdd dc -{{ vds }}
{{ device("N", "dn", "vdd", "0", "0", nmos) }}
{{ device("P", "dp", "0", "vdd", "vdd", pmos) }}
.control
op
let current_n = i(vn)
let current_p = i(vp)
print current_n current_p
.endc
.end
