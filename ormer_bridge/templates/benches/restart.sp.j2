{%- import "benches/common.j2" as c -%}
* restart: {{ cell }} at {{ pulse.ghz }} GHz stopped and released in {{ cases | length }} cases of phase and length
* Rendered by ormer_bridge.benches.decks from {{ design }}; do not edit.
{{ c.grid_comment(grid) }}

{{ c.supply("", grid) }}

* the sinks and the bench inverters have supplies of their own, which are not counted
Vsink vdd_sink 0 dc {vdd}
Vbench vdd_bench 0 dc {vdd}
{{ c.input("", "in", pulse, inverters, true) }}

* stop is high from its 50 % point stop_at to its 50 % point release_at; stop_start = 1
* holds it high from the start, which stands for a stop long enough for vg to settle
.param stop_at={{ reference }} release_at={{ release }} stop_start=0
Bhalf half 0 v={vdd/2}
Vstop stop 0 pwl(0 {vdd*stop_start} {stop_at-{{ stop_edge_half }}} {vdd*stop_start} {stop_at+{{ stop_edge_half }}} {vdd} {release_at-{{ stop_edge_half }}} {vdd} {release_at+{{ stop_edge_half }}} 0)
Xdut clk_in stop clk_out vdd 0 {{ cell }}
Vload clk_out clk dc 0
Xload clk vdd_sink 0 {{ load }}

* Start state: clk_in high, so int is high and clk low. int is held at clk's level for the
* operating point, so that L_F starts with no current instead of the full supply across it,
* and the latches of the stop logic start running, or stopped when stop starts high.
.ic {{ c.running("xdut", stopped="stop_start") }}

.control
set wr_singlescale
set wr_vecnames

* the input's rising edge after the warm-up, which the phases count from
tran {{ step }} {{ reference }} 0 {{ max_step }}
meas tran edge when v(clk_in)=v(half) rise={{ edge_count }}
{%- for case in cases %}
let stop_at_{{ loop.index }} = edge + {{ case.offset }}{% if not case.periods %} - {{ pulse.period }}{% endif %}
set stop_at_{{ loop.index }} = $&stop_at_{{ loop.index }}
let release_at_{{ loop.index }} = edge + {{ case.offset }} + {{ case.length }}
set release_at_{{ loop.index }} = $&release_at_{{ loop.index }}
{%- endfor %}
{%- for case in cases %}
{%- if case.periods %}

* stop {{ case.offset_ps }} ps after the input's rising edge, for {{ case.periods }} periods
alterparam stop_start=0
{%- else %}

* stopped from the operating point on, released {{ case.offset_ps }} ps after the input's rising edge
alterparam stop_start=1
{%- endif %}
alterparam stop_at=$stop_at_{{ loop.index }}
alterparam release_at=$release_at_{{ loop.index }}
reset
tran {{ step }} {{ case.stop }} 0 {{ max_step }}
wrdata restart_{{ loop.index }}.dat v(clk_in) v(stop) v(clk) v(src) v(xdut.vg) v(xdut.int){% if arrangement == "zvs" %} v(xdut.gp) v(xdut.gn){% endif %}
{%- endfor %}
echo "period = {{ pulse.period }}" > restart.settings
echo "cases = {{ cases | length }}" >> restart.settings
echo "inverting = {{ inverting }}" >> restart.settings
.endc
.end
