Spiral inductor
===============

L_F is an octagonal spiral on TopMetal2, the kit's 3 um top metal. The sign-off cell
``spiral`` is drawn near 8 nH. The driver's L_F is chosen later by the K and helper study,
so the generator covers roughly 1 to 10 nH by its turn count, width, space and outer
diameter.

Geometry
--------

Turn k (0 is the outermost) fills the band between two regular octagons, with flat-to-flat
sizes d_out - 2k(w + s) and that less 2w. Each octagon's corner cut is rounded to the 5 nm
grid, so every diagonal stays at exactly 45 degrees with its vertices on the grid. A
horizontal band of height w + s cuts all turns on the east side, and a 45 degree jog in that
band steps each turn to the next one inward. The outer end leaves east on TopMetal2 as LA.
The inner end drops through a TopVia2 array to a TopMetal1 underpass, which leaves east
under the turns as LB.

A jog is a parallelogram, so its width and the space between two jogs are the drawn ones
over the square root of two. The generator therefore refuses a width or space under
2.83 um (TM2.a and TM2.b), an underpass under TM1.a, and an inner diameter too small to
hold the band and the via.

.. list-table:: Sign-off cell
   :header-rows: 1

   * - Turns
     - w
     - s
     - d_out
     - d_in
     - Underpass
     - Keep-out to the shield ring
   * - 4
     - 10 um
     - 3 um
     - 336 um
     - 238 um
     - 10 um on TopMetal1
     - 15 um

The cell is 370 by 370 um (0.137 mm²) with its ring.

Patterned ground shield
-----------------------

The shield is a comb of Metal1 strips, 1 um wide at a 2 um pitch, in four quadrants split
along the diagonals by a 1 um slot. North and south strips run north-south and east and
west strips run east-west, so each strip is perpendicular to the winding above it and
carries no loop current. Every strip ends on a 2 um Metal1 ring outside the winding, which
sits on p+ substrate diffusion with a row of contacts and is the cell's vss. The ring, its
Metal1 and its diffusion, is cut at the south-west corner. Closed, it would be a one-turn
shorted secondary around the spiral (case R2-3 of the design review). Strips stay 4 um away
from the ring's corners so that none lands in the cut.

The generator holds the shield to the kit's Metal1 and contact rules. A strip is at least
M1.a wide. Every strip ends on the ring, so the space between two strips is a notch of one
shape and must be M1.b. Across a diagonal the corners of two strips are a slot apart in x
and in y, so the slot must be M1.b over the square root of two (0.13 um on the grid). The
ring must hold a contact with its Activ enclosure, and where two sides meet, the contact
row of one side comes within half a ring width plus Cnt.c of the other's, so the ring is at
least Cnt.a + 2·Cnt.b - 2·Cnt.c (0.38 um) wide.

The cell carries the kit's inductor recognition: IND over the whole cell, which Magic writes
together with the no-RC marker and every no-fill layer, a PWell block inside the ring, and
the pin rectangles (IND:pin) and texts (LA, LB on IND:text, inductor2 on TEXT) that
KLayout adds to Magic's GDS.

The shield check (``make rings``) counts the strips of each quadrant against its own formula
from the design file, 2·floor((R - corner_clear - strip_width/2)/strip_pitch) + 1 with R the
ring's inner half size (179 per quadrant here), requires each strip to end on the ring and
every side of the ring to hold contacts to p+ diffusion (Activ and pSD outside NWell), and
rejects any hole in a conductor layer under or around IND, and any loop that closes through
vias. The shield_segment fault drops one strip from the generator, and the check catches it.

Model
-----

The model is a subcircuit named ``inductor2``, the kit's device name, with pins LA, LB and
SUB. Its instance carries w, s, d and nr_r as the kit's LVS deck measures them, which are
not the drawn sizes: the deck takes the narrowest width and space of TopMetal2 with
projection metrics (the jogs, 7.071 and 2.121 um), counts the TopMetal2 pieces as turns
(one, since the underpass is on TopMetal1), and forms d from the sides of the bounding box
that no pin touches. The generator computes these with the deck's own KLayout calls.

.. list-table::
   :header-rows: 1

   * - Element
     - Expression
   * - L
     - current-sheet expression of "Simple Accurate Expressions for Planar Spiral
       Inductances" (Mohan, Hershenson, Boyd, Lee), octagon coefficients c1 = 1.07,
       c2 = 2.29, c3 = 0, c4 = 0.19; 8.03 nH
   * - R_dc
     - TopMetal2 squares along the centre line (jogs counted at their true width) times the
       sheet resistance of the corner's Magic extraction style, plus the TopMetal1 underpass
       and the 25 TopVia2 cuts; tc1 = 3800 ppm/K from "SG13G2 Process Specification",
       section 2.13
   * - AC excess
     - three R||L sections in series, which add nothing at DC and follow
       (t/δ)/(1 - exp(-t/δ)) for the 3 um strip within 0.7 % from 1 to 4 GHz
   * - C_ox
     - the turns as one plate over the shield (9.77 um of oxide at εr = 4.1), with fringe on
       the outer and inner edges from Sakurai and Tamaru, "Simple formulas for two- and
       three-dimensional capacitances", section II; half at each terminal, scaled by the
       kit's cap_cpara
   * - C_p
     - the underpass under the turns it crosses, 2.8 um of oxide; 3.9 fF

The subcircuit picks the extraction style from ``rsh_rsil``, which the kit's resistor corner
library sets (6.02, 7.0 and 7.98 for bcs, typical and wcs). Each ladder section looks
inductive below its corner, so the series inductor is lowered by the ladder's reactance at
2 GHz, and the branch shows 8.03 nH there. It shows 8.5 nH near 1 GHz and more at DC, which
the driver's benches should keep in mind at 1.5 GHz.

.. list-table:: Model figures (``make models``)
   :header-rows: 1

   * - Style
     - R_dc at 27 C
     - R_ac/R_dc at 1, 2, 4 GHz
   * - typical
     - 4.39 Ω
     - 1.61, 1.91, 2.37
   * - wcs
     - 5.99 Ω
     - 1.51, 1.76, 2.14
   * - bcs
     - 2.81 Ω
     - 1.79, 2.19, 2.81

The skin-effect ratio was compared with the analytic value in ``tests/test_spiral_model.py``.
L was compared with a hand calculation there too. No field solver is available on this
machine, so no field solver checked L, the ladder or the capacitances.

Extraction and LVS
------------------

Magic cannot extract an inductor: it sees the winding as a wire that shorts LA to LB. The
netlist that sign-off simulates (``make extract``, ``build/extracted/spiral.spice``) is
composed from Magic's capacitance of the cell with the winding removed, Magic's capacitance
of the winding itself in the typical style (318 fF, split between LA and LB), and one
inductor2 instance whose own capacitance is turned off (cox=0).

The kit's KLayout LVS deck (``run_lvs.py``, deep mode) runs on the GDS with the winding in
place, as part of ``make extract``, and the build fails unless it passes. It recognises the
inductor with w = 7.071 um, s = 2.121 um, d = 321.858 um and nr_r = 1, exactly the
schematic's values. Two details of the deck shape the schematic it is given
(``build/klayout/spiral.cdl``): it extracts the device under the class name ``inductor``,
and it numbers the terminals by position, LB first.

Signoff runs the same deck for the spiral, but relabels the cell's ports first while the
deck names the two nets after their IND texts, so signoff finds no label on LA or LB. That
item stands in ``signoff/pending`` with a 'tool:' reason, and the KLayout run above stands
in for it.

Calibration
-----------

The spiral_model bench measures the model with ngspice at 27 C (Magic's values are nominal),
the DC resistance from LA to LB and the capacitance of LA and LB tied to SUB, and divides by
Magic's extraction in the corner's style.

.. list-table:: ``signoff run signoff/primitives.toml``, at the landing of the spiral
   :header-rows: 1

   * - Corner
     - Style
     - R model
     - R Magic
     - r_ratio
     - R polygons
     - r_ratio_polygons
     - C model
     - C Magic
     - c_ratio
   * - typical
     - ngspice()
     - 4.391 Ω
     - 13.10 Ω
     - 0.335
     - 4.327 Ω
     - 1.015
     - 275.4 fF
     - 317.8 fF
     - 0.867
   * - slow_hot
     - ngspice(hrhc)
     - 5.994 Ω
     - 17.80 Ω
     - 0.337
     - 5.908 Ω
     - 1.015
     - 302.9 fF
     - 343.7 fF
     - 0.881
   * - fast_cold
     - ngspice(lrlc)
     - 2.808 Ω
     - 8.41 Ω
     - 0.334
     - 2.766 Ω
     - 1.015
     - 247.9 fF
     - 291.9 fF
     - 0.849

spiral_c is met at every corner. spiral_r is not: Magic's extresist runs on the winding, but
it takes each diagonal side of the octagon as a stack of thin horizontal tiles, each read as
a sideways resistor, and reports about three times the drawn resistance. On Manhattan test
wires it agrees with a nodal solve within 0.7 %. Two workarounds were needed to get that
far: extresist crashes (exit 139) when LA and LB are both ports of one net, so LB is given
as a plain label, and Magic reads the no-fill markers as obstructions that remove the
fringe capacitance, so they are dropped from the copy it extracts. spiral_r stays in
``signoff/pending``, and the resistance of the drawn polygons stands in, from a nodal solve
on 0.25 and 0.5 um pixels extrapolated to zero size, which the model matches within 1.5 %.

The model's C_ox sits 12 to 15 % under Magic's. Magic gives each turn's edges their own
fringe, while the model treats the closely spaced turns as one plate. No field solver
decides between them.
