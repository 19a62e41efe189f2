{%- macro device(name, d, g, s, b, size) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ size.model }} w={{ size.w }}u l={{ size.l }}u ng={{ size.ng }}
{%- endmacro -%}
{%- macro inverter(name, node_in, node_out) -%}
{{ device(name ~ "N", node_out, node_in, "0", "0", stage.nmos) }}
{{ device(name ~ "P", node_out, node_in, "vdd", "vdd", stage.pmos) }}
{%- endmacro -%}
* input and drain charge per cycle of an sg13_lv inverter
{%- for line in models %}
{{ line }}
{%- endfor %}
Vdd vdd 0 dc {vdd}
Vin in 0 pulse(0 {vdd} {{ first }} {{ edge }} {{ edge }} {{ width }} {{ period }})
Vdrain drain 0 pulse(0 {vdd} {{ first }} {{ edge }} {{ edge }} {{ width }} {{ period }})
{{ inverter("I", "in", "out") }}
{%- for copy in range(fanout) %}
{{ inverter("L" ~ copy, "out", "load" ~ copy) }}
{%- endfor %}
{{ device("DN", "drain", "0", "0", "0", stage.nmos) }}
{{ device("DP", "drain", "vdd", "vdd", "vdd", stage.pmos) }}
.control
set wr_singlescale
set wr_vecnames
tran 1p {{ stop }} 0 1p
wrdata switching.dat v(in) v(drain) i(vin) i(vdrain)
.endc
.end
