{%- import "benches/common.j2" as c -%}
* study_loss: {{ cell }} at {{ pulse.ghz }} GHz on its own sink_load, with every device's terminal currents
* Rendered by ormer_bridge.studies.losses from {{ design }}; do not edit.
{{ c.grid_comment(grid) }}

{{ c.supply("", grid) }}

* the sinks and the bench inverters have supplies of their own, which are not counted
Vsink vdd_sink 0 dc {vdd}
Vbench vdd_bench 0 dc {vdd}
{{ c.input("", "in", pulse, inverters, true) }}

Vstop stop 0 dc 0
Xdut clk_in stop clk_out vdd 0 {{ cell }}
Vload clk_out clk dc 0
Xload clk vdd_sink 0 {{ load }}

* Start state: clk_in high, int held at clk's level for the operating point
.ic {{ c.running("xdut") }}

.control
set wr_singlescale
set wr_vecnames
save {{ vectors | join(" ") }}
tran {{ step }} {{ stop }} 0 {{ max_step }}
{%- for group in vectors | batch(40) %}
wrdata study_loss_{{ loop.index }}.dat {{ group | join(" ") }}
{%- endfor %}
echo "period = {{ pulse.period }}" > study_loss.settings
echo "measured_periods = {{ measured }}" >> study_loss.settings
echo "files = {{ (vectors | length / 40) | round(0, 'ceil') | int }}" >> study_loss.settings
.endc
.end
