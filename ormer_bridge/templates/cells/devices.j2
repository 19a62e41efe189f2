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
