* load_cap: charge per cycle into clk of {{ cell }} at {{ ghz }} GHz
* Rendered by ormer_bridge.benches.load; do not edit. The run folder's .spiceinit loads
* the kit's OSDI models, so the deck runs by hand there with ngspice -b load_cap.sp.
{%- for line in models %}
{{ line }}
{%- endfor %}
.include "{{ netlist }}"

Xload {{ nodes }} {{ cell }}
Vsink vdd_sink 0 dc {{ vdd }}

* each edge starts just after a half-period boundary, so that every window holds
* one edge and all the settling after it
Vclk clk 0 pulse(0 {{ vdd }} {{ delay }} {{ edge }} {{ edge }} {{ width }} {{ period }})

.control
tran {{ step }} {{ stop }}
{%- for window in windows %}
meas tran q_rise_{{ window.cycle }} integ i(vclk) from={{ window.start }} to={{ window.middle }}
meas tran q_fall_{{ window.cycle }} integ i(vclk) from={{ window.middle }} to={{ window.end }}
{%- endfor %}
.endc
.end
