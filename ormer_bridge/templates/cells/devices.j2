{#- one sg13_lv transistor; size holds model, w (um), l (um) and ng #}
{%- macro fet(name, d, g, s, b, size) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ size.model }} w={{ size.w }}u l={{ size.l }}u ng={{ size.ng }}
{%- endmacro %}

{#- an inverter from in to out between the rails high and low #}
{%- macro inverter(name, in, out, high, low, stage) -%}
{{ fet(name ~ "N", out, in, low, low, stage.nmos) }}
{{ fet(name ~ "P", out, in, high, high, stage.pmos) }}
{%- endmacro %}

{#- a cap_cmim array, one instance per unit #}
{%- macro decap(name, top, bottom, array) -%}
{%- for row in range(array.rows) %}{% for column in range(array.columns) %}
X{{ name }}_{{ row }}_{{ column }} {{ top }} {{ bottom }} {{ array.model }} w={{ array.unit }}u l={{ array.unit }}u
{%- endfor %}{% endfor %}
{%- endmacro %}

{#- out = NOR(in1, in2) between the rails; in1's pmos is next to out #}
{%- macro nor2(name, in1, in2, out, high, low, stage) -%}
{{ fet(name ~ "N1", out, in1, low, low, stage.nmos) }}
{{ fet(name ~ "N2", out, in2, low, low, stage.nmos) }}
{{ fet(name ~ "P1", out, in1, name | lower ~ "_p", high, stage.pmos) }}
{{ fet(name ~ "P2", name | lower ~ "_p", in2, high, high, stage.pmos) }}
{%- endmacro %}

{#- out = NOR(in1, in2, in3) between the rails; in1's pmos is next to out #}
{%- macro nor3(name, in1, in2, in3, out, high, low, stage) -%}
{{ fet(name ~ "N1", out, in1, low, low, stage.nmos) }}
{{ fet(name ~ "N2", out, in2, low, low, stage.nmos) }}
{{ fet(name ~ "N3", out, in3, low, low, stage.nmos) }}
{{ fet(name ~ "P1", out, in1, name | lower ~ "_p1", high, stage.pmos) }}
{{ fet(name ~ "P2", name | lower ~ "_p1", in2, name | lower ~ "_p2", high, stage.pmos) }}
{{ fet(name ~ "P3", name | lower ~ "_p2", in3, high, high, stage.pmos) }}
{%- endmacro %}

{#- out = NAND(in1, in2) between the rails; in1's nmos is next to out #}
{%- macro nand2(name, in1, in2, out, high, low, stage) -%}
{{ fet(name ~ "N1", out, in1, name | lower ~ "_n", low, stage.nmos) }}
{{ fet(name ~ "N2", name | lower ~ "_n", in2, low, low, stage.nmos) }}
{{ fet(name ~ "P1", out, in1, high, high, stage.pmos) }}
{{ fet(name ~ "P2", out, in2, high, high, stage.pmos) }}
{%- endmacro %}

{#- out = NOT((a1 AND a2) OR (b1 AND b2)) between the rails #}
{%- macro aoi22(name, a1, a2, b1, b2, out, high, low, stage) -%}
{{ fet(name ~ "NA1", out, a1, name | lower ~ "_na", low, stage.nmos) }}
{{ fet(name ~ "NA2", name | lower ~ "_na", a2, low, low, stage.nmos) }}
{{ fet(name ~ "NB1", out, b1, name | lower ~ "_nb", low, stage.nmos) }}
{{ fet(name ~ "NB2", name | lower ~ "_nb", b2, low, low, stage.nmos) }}
{{ fet(name ~ "PA1", name | lower ~ "_p", a1, high, high, stage.pmos) }}
{{ fet(name ~ "PA2", name | lower ~ "_p", a2, high, high, stage.pmos) }}
{{ fet(name ~ "PB1", out, b1, name | lower ~ "_p", high, stage.pmos) }}
{{ fet(name ~ "PB2", out, b2, name | lower ~ "_p", high, stage.pmos) }}
{%- endmacro %}

{#- inverter from in to out that drives only while on is high and on_n low #}
{%- macro clocked(name, in, out, on, on_n, high, low, stage) -%}
{{ fet(name ~ "P1", name | lower ~ "_p", in, high, high, stage.pmos) }}
{{ fet(name ~ "P2", out, on_n, name | lower ~ "_p", high, stage.pmos) }}
{{ fet(name ~ "N2", out, on, name | lower ~ "_n", low, stage.nmos) }}
{{ fet(name ~ "N1", name | lower ~ "_n", in, low, low, stage.nmos) }}
{%- endmacro %}
