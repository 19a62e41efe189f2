{%- import "benches/common.j2" as c -%}
* contract: {{ cell }} with clk_in frozen and stop low, and powered up with stop high
* Rendered by ormer_bridge.benches.decks from {{ design }}; do not edit.
{{ c.grid_comment(grid) }}

* The supplies and stop start at ramp times their final value and reach it {{ ramp_time }} s
* later: ramp = 1 holds them there, and the power-up runs start them from 0.
.param ramp=1 stop_high=0 freeze_at=1 freeze_level=1
{{ c.supply("", grid, "pwl(0 {vdd*ramp} " ~ ramp_time ~ " {vdd})") }}

* the sinks and the bench inverters have supplies of their own, which are not counted
Vsink vdd_sink 0 pwl(0 {vdd*ramp} {{ ramp_time }} {vdd})
Vbench vdd_bench 0 pwl(0 {vdd*ramp} {{ ramp_time }} {vdd})

* The input clocks until freeze_at and then holds freeze_level.
{{ c.frozen_input("in", pulse) }}
{{ c.input("", "in", pulse, inverters, false) }}
Vstop stop 0 pwl(0 {vdd*ramp*stop_high} {{ ramp_time }} {vdd*stop_high})
Xdut clk_in stop clk_out vdd 0 {{ cell }}
Vload clk_out clk dc 0
Xload clk vdd_sink 0 {{ load }}

* Start state of the frozen runs: clk_in high, so int is high and clk low, with int held at
* clk's level for the operating point, so that L_F starts with no current. The power-up
* runs start from every node at 0, the latches of the stop logic included.
.ic {{ c.running("xdut", "{vdd*ramp}") }}

.control
set wr_singlescale
set wr_vecnames

* stop low, clk_in clocking and then frozen high, then low
{%- for run in frozen %}
alterparam freeze_at={{ run.time }}
alterparam freeze_level={{ run.level }}
reset
tran {{ step }} {{ frozen_stop }} 0 {{ max_step }}
wrdata contract_frozen_{{ loop.index }}.dat v(clk_in) v(src) i(vsupply)
{%- endfor %}

* power-up with stop high: clk_in clocking, frozen high, frozen low
alterparam ramp=0
alterparam stop_high=1
{%- for run in powerups %}
alterparam freeze_at={{ run.time }}
alterparam freeze_level={{ run.level }}
reset
tran {{ step }} {{ powerup_stop }} 0 {{ max_step }} uic
wrdata contract_{{ loop.index }}.dat v(clk_in) v(stop) v(clk) v(src) v(xdut.vg)
{%- endfor %}
echo "period = {{ pulse.period }}" > contract.settings
echo "frozen_periods = {{ frozen_periods }}" >> contract.settings
echo "powerups = {{ powerups | length }}" >> contract.settings
.endc
.end
