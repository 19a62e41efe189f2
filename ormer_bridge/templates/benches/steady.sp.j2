{%- import "benches/common.j2" as c -%}
* steady: {{ cell }} at {{ pulse.ghz }} GHz on its own sink_load, from its start state
* Rendered by ormer_bridge.benches.decks from {{ design }}; do not edit.
{{ c.grid_comment(grid) }}

{{ c.supply("", grid) }}

* the sinks and the bench inverters have supplies of their own, which are not counted
Vsink vdd_sink 0 dc {vdd}
Vbench vdd_bench 0 dc {vdd}
{{ c.input("", "in", pulse, inverters, true) }}

* the driver runs, and an ammeter gives the load's charge
Vstop stop 0 dc 0
Xdut clk_in stop clk_out vdd 0 {{ cell }}
Vload clk_out clk dc 0
Xload clk vdd_sink 0 {{ load }}

* Start state: clk_in high, so int is high and clk low. int is held at clk's level for the
* operating point, so that L_F starts with no current instead of the full supply across it,
* and the latches of the stop logic start running.
.ic {{ c.running("xdut") }}

.control
set wr_singlescale
set wr_vecnames
{%- if probes %}
save all @n.xdut.xmn1.nsg13_lv_nmos[ide] @n.xdut.xmp2.nsg13_lv_pmos[ide]
{%- endif %}
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata steady.dat v(clk_in) v(clk) v(vdd) v(src) v(xdut.vg) v(xdut.int){% if arrangement == "zvs" %} v(xdut.gp) v(xdut.gn){% endif %} i(vsupply) i(vload)
{%- if probes %}
wrdata steady_probe.dat @n.xdut.xmn1.nsg13_lv_nmos[ide] @n.xdut.xmp2.nsg13_lv_pmos[ide] i(l.xdut.xlf.lspiral)
{%- endif %}
echo "period = {{ pulse.period }}" > steady.settings
echo "measured_periods = {{ measured }}" >> steady.settings
echo "inverting = {{ inverting }}" >> steady.settings
.endc
.end
