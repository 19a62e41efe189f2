{#- pieces every bench deck shares #}
{%- macro grid_comment(grid) -%}
* Grid model: {{ grid.resistance }} ohm and {{ grid.inductance }} H in series from each circuit's
* ideal source to its vdd, the same for every circuit.
{%- for line in grid.reason %}
* {{ line }}
{%- endfor %}
{%- endmacro %}

{#- ideal source, counted, and the grid model to the circuit's vdd #}
{%- macro supply(tag, grid, level="dc {vdd}") -%}
Vsupply{{ tag }} src{{ tag }} 0 {{ level }}
Rgrid{{ tag }} src{{ tag }} grid{{ tag }} {{ grid.resistance }}
Lgrid{{ tag }} grid{{ tag }} vdd{{ tag }} {{ grid.inductance }}
{%- endmacro %}

{#- an ideal pulse on node, high at the start and falling a quarter period in, shaped by
    two inverters on the bench supply into clk_in<tag> #}
{%- macro input(tag, node, pulse, inverters, with_source) -%}
{%- if with_source %}
Vin_{{ node }} {{ node }} 0 pulse({vdd} 0 {{ pulse.first }} {{ pulse.edge }} {{ pulse.edge }} {{ pulse.width }} {{ pulse.period }})
{%- endif %}
XB1N{{ tag }} in_b{{ tag }} {{ node }} 0 0 {{ inverters[0].nmos.model }} w={{ inverters[0].nmos.w }}u l={{ inverters[0].nmos.l }}u ng={{ inverters[0].nmos.ng }}
XB1P{{ tag }} in_b{{ tag }} {{ node }} vdd_bench vdd_bench {{ inverters[0].pmos.model }} w={{ inverters[0].pmos.w }}u l={{ inverters[0].pmos.l }}u ng={{ inverters[0].pmos.ng }}
XB2N{{ tag }} clk_in{{ tag }} in_b{{ tag }} 0 0 {{ inverters[1].nmos.model }} w={{ inverters[1].nmos.w }}u l={{ inverters[1].nmos.l }}u ng={{ inverters[1].nmos.ng }}
XB2P{{ tag }} clk_in{{ tag }} in_b{{ tag }} vdd_bench vdd_bench {{ inverters[1].pmos.model }} w={{ inverters[1].pmos.w }}u l={{ inverters[1].pmos.l }}u ng={{ inverters[1].pmos.ng }}
{%- endmacro %}

{#- start state of the stop logic's latches in the driver instance x: running, with park
    released, the header awake and ready set, or stopped when the parameter named by
    stopped is 1; int sits at clk's level, so that L_F starts with no current. high is the
    level of a high node. #}
{%- macro running(x, high="{vdd}", stopped=None) -%}
{%- if stopped %}{% set on = "{vdd*(1-" ~ stopped ~ ")}" %}{% set off = "{vdd*" ~ stopped ~ "}" %}
{%- else %}{% set on = high %}{% set off = "0" %}{% endif -%}
v({{ x }}.int)=0 v({{ x }}.park)={{ off }} v({{ x }}.park_b)={{ on }} v({{ x }}.wake)={{ on }} v({{ x }}.wake_b)={{ off }} v({{ x }}.wake_m)={{ on }} v({{ x }}.wake_mb)={{ off }} v({{ x }}.rdy)={{ on }} v({{ x }}.rdy_n)={{ off }} v({{ x }}.rdy_s)={{ on }} v({{ x }}.rdy_sn)={{ off }}
{%- endmacro %}

{#- the ideal pulse on raw, passed to node until freeze_at and held at freeze_level (1 high,
    0 low) from then on, scaled with the bench supply so that it ramps with it #}
{%- macro frozen_input(node, pulse) -%}
Vraw raw 0 pulse({vdd} 0 {{ pulse.first }} {{ pulse.edge }} {{ pulse.edge }} {{ pulse.width }} {{ pulse.period }})
B{{ node }} {{ node }} 0 v = (time < {freeze_at} ? v(raw) : {vdd*freeze_level}) * v(vdd_bench) / {vdd}
{%- endmacro %}
