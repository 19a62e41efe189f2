{%- import "benches/common.j2" as c -%}
* saving: {{ circuits | map(attribute="cell") | join(", ") }}, each on its own sink_load at {{ pulses | map(attribute="ghz") | join(" and ") }} GHz
* Rendered by ormer_bridge.benches.decks from {{ design }}; do not edit.
{{ c.grid_comment(grid) }}

* the sinks and the bench inverters have supplies of their own, which are not counted
Vsink vdd_sink 0 dc {vdd}
Vbench vdd_bench 0 dc {vdd}
{%- for pulse in pulses %}
{%- for circuit in circuits %}
{%- set tag = "_" ~ circuit.name ~ "_" ~ pulse.tag %}

* {{ circuit.cell }} at {{ pulse.ghz }} GHz
{{ c.supply(tag, grid) }}
{{ c.input(tag, "in_" ~ pulse.tag, pulse, inverters, loop.first) }}
{%- if circuit.stop %}
X{{ circuit.name }}_{{ pulse.tag }} clk_in{{ tag }} 0 clk_out{{ tag }} vdd{{ tag }} 0 {{ circuit.cell }}
{%- else %}
X{{ circuit.name }}_{{ pulse.tag }} clk_in{{ tag }} clk_out{{ tag }} vdd{{ tag }} 0 {{ circuit.cell }}
{%- endif %}
Vload{{ tag }} clk_out{{ tag }} clk{{ tag }} dc 0
Xload{{ tag }} clk{{ tag }} vdd_sink 0 {{ load }}
{%- endfor %}
{%- endfor %}

* Start state: clk_in high. Each driver's int is held at clk's level for the operating
* point, so that L_F starts with no current instead of the full supply across it.
.ic{% for pulse in pulses %}{% for circuit in circuits if circuit.stop %} {{ c.running("x" ~ circuit.name ~ "_" ~ pulse.tag) }}{% endfor %}{% endfor %}

.control
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ max_step }}
{%- for pulse in pulses %}
wrdata saving_{{ pulse.tag }}.dat{% for circuit in circuits %}{% set tag = "_" ~ circuit.name ~ "_" ~ pulse.tag %} v(src{{ tag }}) i(vsupply{{ tag }}) v(clk_in{{ tag }}) v(clk{{ tag }}) i(vload{{ tag }}){% endfor %}
{%- endfor %}
echo "measured_periods = {{ measured }}" > saving.settings
{%- for pulse in pulses %}
echo "period_{{ pulse.tag }} = {{ pulse.period }}" >> saving.settings
{%- endfor %}
echo "inverting = {{ inverting }}" >> saving.settings
echo "reference_extra_pf = {{ reference_extra_pf }}" >> saving.settings
.endc
.end
