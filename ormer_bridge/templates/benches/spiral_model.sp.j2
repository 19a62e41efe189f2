{%- macro cell_line(name, subcircuit, nodes) -%}
{{ name }}{% for port in order %} {{ nodes[port] }}{% endfor %} {{ subcircuit }}
{%- endmacro -%}
{%- macro model_line(name, nodes, parameters) -%}
{{ name }} {{ nodes }} {{ model }}{% for key, value in parameters.items() %} {{ key }}={{ value }}{% endfor %}
{%- endmacro -%}
{%- set bare = cell ~ "_without_" ~ model -%}
* spiral_model: the spiral cell as signed off, its parts and its model instance
.include "{{ header }}"
.include "{{ netlist }}"

* Magic's values are nominal, so the corner's temperature is overridden here.
.temp {{ temp }}

* the cell less its model instance
.subckt {{ bare }} {{ ports }}
{%- for line in body %}
{{ line }}
{%- endfor %}
.ends {{ bare }}

* DC: LA driven, LB and vss grounded
{{ cell_line("Xcell_r", cell, {"la": "cell_r", "lb": "0", "vss": "0"}) }}
Vcell_r cell_r 0 dc 1
{{ model_line("Xinstance_r", "instance_r 0 0", instance) }}
Vinstance_r instance_r 0 dc 1

* AC: LA and LB tied, vss grounded
{{ cell_line("Xcell_c", cell, {"la": "cell_c", "lb": "cell_c", "vss": "0"}) }}
Vcell_c cell_c 0 dc 0 ac 1
{{ model_line("Xinstance_c", "instance_c instance_c 0", instance) }}
Vinstance_c instance_c 0 dc 0 ac 1
{{ model_line("Xoxide_c", "oxide_c oxide_c 0", oxide) }}
Voxide_c oxide_c 0 dc 0 ac 1

* AC: the cell less its instance, one terminal driven, the other and vss grounded
{{ cell_line("Xbeside_la", bare, {"la": "beside_la", "lb": "0", "vss": "0"}) }}
Vbeside_la beside_la 0 dc 0 ac 1
{{ cell_line("Xbeside_lb", bare, {"la": "0", "lb": "beside_lb", "vss": "0"}) }}
Vbeside_lb beside_lb 0 dc 0 ac 1

.control
op
let r_cell = -1 / i(vcell_r)
print r_cell
let r_instance = -1 / i(vinstance_r)
print r_instance
ac lin 1 {{ frequency }} {{ frequency }}
{%- for name, source in (("cell", "vcell_c"), ("instance", "vinstance_c"), ("oxide", "voxide_c"),
                          ("beside_la", "vbeside_la"), ("beside_lb", "vbeside_lb")) %}
let c_{{ name }} = imag(-i({{ source }})) / (2 * pi * {{ frequency }})
print c_{{ name }}
{%- endfor %}
.endc
.end
