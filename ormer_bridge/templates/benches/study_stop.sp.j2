{%- import "benches/common.j2" as c -%}
* study_stop: {{ cell }} clocking at {{ pulse.ghz }} GHz, stop raised {{ phase }} of a period into period {{ warmup + 1 }}
* Rendered by ormer_bridge.studies.stop from {{ design }}; do not edit.
{{ c.grid_comment(grid) }}

{{ c.supply("", grid) }}

* the sinks and the bench inverters have supplies of their own, which are not counted
Vsink vdd_sink 0 dc {vdd}
Vbench vdd_bench 0 dc {vdd}
{{ c.input("", "in", pulse, inverters, true) }}

* stop rises once, with the input's edge
Vstop stop 0 pwl(0 0 {{ stop_at }} 0 {{ stop_end }} {vdd})
Xdut clk_in stop clk_out vdd 0 {{ cell }}
Vload clk_out clk dc 0
Xload clk vdd_sink 0 {{ load }}

* Start state: clk_in high, int held at clk's level for the operating point
.ic {{ c.running("xdut") }}

.control
set wr_singlescale
set wr_vecnames
save v(clk_in) v(clk) v(stop) v(src) v(xdut.vg) v(xdut.int){% if arrangement == "zvs" %} v(xdut.gp) v(xdut.gn){% endif %} @n.xdut.xmns.nsg13_lv_nmos[ide] i(vsupply)
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata study_stop.dat v(clk_in) v(clk) v(stop) v(src) v(xdut.vg) v(xdut.int){% if arrangement == "zvs" %} v(xdut.gp) v(xdut.gn){% endif %} @n.xdut.xmns.nsg13_lv_nmos[ide]
echo "period = {{ pulse.period }}" > study_stop.settings
echo "stop_at = {{ stop_at }}" >> study_stop.settings
echo "window = {{ window }}" >> study_stop.settings
.endc
.end
