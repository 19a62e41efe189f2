* {{ bench }} at {{ corner_name }} ({{ corner.process }}, {{ "%g" | format(corner.vdd) }} V, {{ "%g" | format(corner.temp) }} C), for a run by hand: cd here, then ngspice -b deck.sp
* Rendered by ormer_bridge.benches.decks; do not edit.
{%- for line in models %}
{{ line }}
{%- endfor %}
{%- for path in includes %}
.include {{ path }}
{%- endfor %}
.end
