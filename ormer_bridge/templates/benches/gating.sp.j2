{%- import "benches/common.j2" as c -%}
* gating: {{ cell }} at {{ pulse.ghz }} GHz stopped at {{ phases | length }} phases, and its stopped supply current
* Rendered by ormer_bridge.benches.decks from {{ design }}; do not edit.
{{ c.grid_comment(grid) }}

{{ c.supply("", grid) }}

* the sinks and the bench inverters have supplies of their own, which are not counted
Vsink vdd_sink 0 dc {vdd}
Vbench vdd_bench 0 dc {vdd}

* The input clocks until freeze_at and then holds freeze_level; the operating points set
* freeze_at below 0 to hold clk_in at one level. stop rises with its 50 % point at
* stop_at, and stop_start = 1 holds it high from the start.
.param freeze_at=1 freeze_level=1 stop_start=0 stop_at={{ reference }}
{{ c.frozen_input("in", pulse) }}
{{ c.input("", "in", pulse, inverters, false) }}
Bhalf half 0 v={vdd/2}
Vstop stop 0 pwl(0 {vdd*stop_start} {stop_at-{{ stop_edge_half }}} {vdd*stop_start} {stop_at+{{ stop_edge_half }}} {vdd})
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

* Supply current with stop high and clk_in held high, from an operating point, where the
* open park latch makes the stopped state the only one. With clk_in low the latch holds,
* and an operating point can settle in the running state, which a stop never reaches while
* clk_in runs; so clk_in falls once after that operating point, and the current is the
* average over the last {{ stopped_tail.average }} s of {{ stopped_tail.run }} s.
alterparam stop_start=1
alterparam freeze_at=-1
alterparam freeze_level=1
reset
op
let stopped_high = -i(vsupply)
echo "stopped_high = $&stopped_high" > gating.op
alterparam freeze_at={{ stopped_tail.freeze_at }}
alterparam freeze_level=0
reset
tran {{ step }} {{ stopped_tail.run }} 0 {{ max_step }}
meas tran supply_low avg i(vsupply) from={{ stopped_tail.start }} to={{ stopped_tail.run }}
let stopped_low = -supply_low
echo "stopped_low = $&stopped_low" >> gating.op
alterparam stop_start=0
alterparam freeze_at=1
alterparam freeze_level=1

* the input's rising edge after the warm-up, which the phases count from
reset
tran {{ step }} {{ reference }} 0 {{ max_step }}
meas tran edge when v(clk_in)=v(half) rise={{ edge_count }}
{%- for phase in phases %}
let stop_at_{{ loop.index }} = edge + {{ phase.offset }}
set stop_at_{{ loop.index }} = $&stop_at_{{ loop.index }}
{%- endfor %}
{%- for phase in phases %}

* stop {{ phase.offset_ps }} ps after the input's rising edge
alterparam stop_at=$stop_at_{{ loop.index }}
reset
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata gating_{{ loop.index }}.dat v(clk_in) v(stop) v(clk) v(src) v(xdut.vg) v(xdut.int){% if arrangement == "zvs" %} v(xdut.gp) v(xdut.gn){% endif %}
{%- endfor %}
{%- if tail %}

* stop at the first phase, clk_in held high from {{ tail.freeze_at }} s on, and a long run for
* the supply current once vg has settled
alterparam stop_at=$stop_at_1
alterparam freeze_at={{ tail.freeze_at }}
reset
tran {{ tail.step }} {{ tail.stop }} 0 {{ tail.max_step }}
wrdata gating_tail.dat v(src) v(xdut.vg) i(vsupply)
{%- endif %}
echo "period = {{ pulse.period }}" > gating.settings
echo "phases = {{ phases | length }}" >> gating.settings
echo "window_periods = {{ window }}" >> gating.settings
echo "tail = {{ 1 if tail else 0 }}" >> gating.settings
echo "inverting = {{ inverting }}" >> gating.settings
.endc
.end
