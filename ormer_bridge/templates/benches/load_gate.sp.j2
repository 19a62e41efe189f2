{%- set scale = "(2 * pi * " ~ frequency ~ ") / " ~ width -%}
* gate capacitance of one {{ kind }}, W = {{ width }} um in {{ fingers }} fingers, L = {{ length }} um, pre_layout = {{ pre_layout }}
* Rendered by ormer_bridge.benches.load; do not edit. It runs by hand in its folder with
* ngspice -b gate_{{ kind }}.sp.
{%- for line in models %}
{{ line }}
{%- endfor %}
Vrail rail 0 dc {{ vdd }}
Vg g 0 dc 0 ac 1
Vd d {{ rail }} dc 0
Xdevice d g {{ rail }} {{ rail }} {{ model }} w={{ width }}u l={{ length }}u ng={{ fingers }} m=1 pre_layout={{ pre_layout }}
.control
let gate = 0
while gate le {{ steps }}
  alter vg dc = {{ vdd }} * gate / {{ steps }}
  ac lin 1 {{ frequency }} {{ frequency }}
  let cgg = imag(-i(vg)) / {{ scale }}
  let cgd = imag(i(vd)) / {{ scale }}
  echo cgg_$&gate = $&cgg
  echo cgd_$&gate = $&cgd
  let gate = gate + 1
end
.endc
.end
