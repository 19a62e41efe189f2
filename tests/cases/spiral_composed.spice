* spiral: the composed netlist of the design file's spiral in the form that
* ormer_bridge.extract.compose writes, with Magic's typical winding capacitance
.subckt spiral LA LB vss
Cwinding_la LA vss 1.5888e-13
Cwinding_lb LB vss 1.5888e-13
XL1 LA LB vss inductor2 w=7.071u s=2.121u d=321.858u nr_r=1 cox=0
.ends spiral
