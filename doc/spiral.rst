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

The model holds the values of one geometry and ignores w, s, d and nr_r. The spiral cell's
model (8.03 nH) and L_F's (5.62 nH, "Clock driver", section "Sizes") are both named
``inductor2``, so a netlist that holds both spirals simulates both with whichever model it
includes. Such a netlist, for example a test tile with the driver beside the spiral cell or
two drivers of different K, needs one of the models renamed. Each configuration of this
project holds one spiral.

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
     - three R||L sections in series, which add nothing at DC, fitted to the filament
       solve of the drawn winding (below) from 0.5 to 6 GHz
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
2 GHz in the typical style, and the branch shows the current-sheet 8.03 nH there. The
ladder's inductors carry the fall of L with frequency that the filament solve shows, so the
branch rises only to 8.14 nH at DC and stays within 3 % of its 2 GHz value from DC to 4 GHz
in every style. A section's resistor scales with the style's sheet resistance and its corner
moves with it, as the winding's own skin and proximity effect do, so one fit serves every
style and temperature.

.. list-table:: Model figures at 27 C (``make models``)
   :header-rows: 1

   * - Style
     - R_dc
     - R_ac/R_dc at 1, 1.5, 2, 4 GHz
     - Branch L at DC, 1, 1.5, 2, 4 GHz
   * - typical
     - 4.39 Ω
     - 1.131, 1.235, 1.333, 1.646
     - 8.14, 8.09, 8.06, 8.03, 7.97 nH
   * - wcs
     - 5.99 Ω
     - 1.078, 1.151, 1.228, 1.490
     - 8.14, 8.11, 8.09, 8.06, 8.00 nH
   * - bcs
     - 2.81 Ω
     - 1.248, 1.395, 1.520, 1.935
     - 8.14, 8.06, 8.02, 7.99, 7.93 nH

Filament solve
~~~~~~~~~~~~~~

The ladder and the current-sheet L are compared with a second method of our own, a filament
partial-inductance solve of the drawn winding (``ormer_bridge.models.filament``). It chains
the generator's polygons from LA: the lead from the cell edge to the outer turn's centre
line, the nine pieces of each turn and the three jogs on TopMetal2, and the TopMetal1
underpass from the via's centre to the cell edge. Each of these 41 pieces is split into 12
filaments across its width and 5 through its thickness, on a cosine grid that is finest at
the faces, and every filament ends on the piece's drawn ends, mitred at the octagon's
corners. A filament's partial self inductance is that of its rectangle through the
rectangle's geometric mean distance. Parallel filaments couple through Neumann's integral in
closed form, filaments at 45 degrees through the closed-form integral along one and Gauss
quadrature along the other, and perpendicular ones not at all. Each filament's resistance
comes from the style's sheet resistance. The filaments of a piece are in parallel, the
pieces are in series, and the TopVia2 cuts add their resistance.

The solve is not a field solver. It is quasi-static and magnetic only, in free space, so it
has no substrate, no shield, no eddy loss in either, and no capacitance. Against hand
values it gives Rosa's inductance of a straight bar and Grover's of a square loop within the
1 and 2 % that ``tests/test_filament.py`` allows.

.. list-table:: Series branch, typical, 27 C (``build/venv/bin/python -m ormer_bridge.models.filament design/sg13g2/primitives.toml spiral``)
   :header-rows: 1

   * - f
     - R solve
     - L solve
     - Q solve
     - R model
     - L model
     - Q model
   * - DC
     - 4.389 Ω
     - 7.702 nH
     -
     - 4.391 Ω
     - 8.140 nH
     -
   * - 1 GHz
     - 4.963 Ω
     - 7.656 nH
     - 9.69
     - 4.965 Ω
     - 8.094 nH
     - 10.24
   * - 1.5 GHz
     - 5.420 Ω
     - 7.623 nH
     - 13.26
     - 5.422 Ω
     - 8.060 nH
     - 14.01
   * - 2 GHz
     - 5.849 Ω
     - 7.594 nH
     - 16.32
     - 5.851 Ω
     - 8.032 nH
     - 17.25
   * - 4 GHz
     - 7.225 Ω
     - 7.530 nH
     - 26.19
     - 7.227 Ω
     - 7.968 nH
     - 27.71

Each Q is 2πfL/R with its own L: the model's Q uses the model's L, which is the current-sheet
L at 2 GHz, and the solve's Q uses the solve's L. The model's R follows the solve within
0.05 % at every frequency, and its L is the solve's plus a constant 0.44 nH, so the
model's Q is 5.7 % above the solve's at 2 GHz, all of it from L. The same command prints
the branch's L from DC to 4 GHz within -0.80 % and +1.34 % of its 2 GHz value. At 2 GHz
the solve gives R_ac/R_dc = 1.33. The one-sided skin factor of a 3 um strip,
(t/δ)/(1 - exp(-t/δ)) with t/δ = 1.467 (``tests/test_spiral_model.py``), would give 1.91,
but the current crowds to both faces and to the edges of every strip rather than into one
face.

The current-sheet L is 5.8 % above the solve's partial inductance of the open path from LA
to LB. No field solver is available on this machine, so no field solver checked L, the
ladder or the capacitances, and the difference between the two methods stays open.
``tests/test_spiral_model.py`` recomputes both, checks the figures above, and requires the
model's R within 2 % of the solve at 1, 1.5, 2 and 4 GHz, R and Q within 10 % at 2 GHz, and
the branch L within 3 % of its 2 GHz value from DC to 4 GHz in every style.

Extraction and LVS
------------------

Magic cannot extract an inductor: it sees the winding as a wire that shorts LA to LB. The
netlist that sign-off simulates (``make extract``, ``build/extracted/spiral.spice``) is
composed from Magic's capacitance of the cell with the winding removed, Magic's capacitance
of the winding itself in the typical style (318 fF, split between LA and LB), and one
inductor2 instance whose own capacitance is turned off (cox=0). Its scratch folder
(``build/compose/spiral``) is emptied and the earlier netlist removed first, so a Magic run
that fails (with a wrong PDK_ROOT, for example) leaves no netlist rather than an old one.

The kit's KLayout LVS deck (``run_lvs.py``, deep mode) runs on the GDS with the winding in
place, as part of ``make extract``, and the build fails unless it passes. The run folder
(``build/klayout/spiral_lvs``) is emptied first, and the run passes only on the deck's
outcome "PASS (netlists match)", the match message in its layout log and a netlist extracted
in that run. Note that the deck's summary gives Status PASS even when it stopped before
comparing (KLayout missing, for example), so that line is never read.

The deck recognises the inductor with w = 7.071 um, s = 2.121 um, d = 321.858 um and
nr_r = 1, exactly the schematic's values. Two details of the deck shape the schematic it is
given (``build/klayout/spiral.cdl``): it extracts the device under the class name
``inductor``, and it numbers the terminals by position, LB first.

Signoff runs the same deck for the spiral, but relabels the cell's ports first while the
deck names the two nets after their IND texts, so signoff finds no label on LA or LB. That
item stands in ``signoff/pending`` with a 'tool:' reason, and the KLayout run above stands
in for it.

Calibration
-----------

The spiral_model bench simulates the spiral cell with ngspice exactly as sign-off gets it
(``$SIGNOFF_NETLIST``), at 27 C because Magic's values are nominal. It takes the DC
resistance from LA to LB and the capacitance of LA and LB tied to vss at 1 MHz, and divides
each by Magic's extraction in the corner's style. Magic's resistance is its lumped
resistance of the winding (see "Resistance of the winding in Magic" below), and the bench
prints the resistance of the drawn polygons beside it, from a nodal solve on 0.25 and 0.5 um
pixels extrapolated to zero size.

Before any ratio is printed, the bench checks that the netlist holds the spiral. The cell
must contain one inductor2 instance on LA, LB and vss with w, s, d and nr_r, and the cell's
resistance must be that instance's. The winding's capacitance must be counted exactly once.
For that the bench also simulates the instance alone, as placed and with cox=1, and the cell
less its instance with one terminal driven. With cox=0, as ``make extract`` writes it, the
capacitors beside the instance must hold 2/3 to 3/2 of the model's C_ox/2 at each
terminal. With the model's own capacitance on, there must be none beside it. A netlist
without the instance or its sizes, with cox=1 next to the winding capacitors, or with a
winding capacitor deleted fails the bench, and its message gives the reason.

.. list-table:: Resistance, ``signoff run signoff/primitives.toml --only spec``
   :header-rows: 1

   * - Corner
     - Style
     - R model
     - R Magic
     - r_ratio
     - R polygons
     - r_ratio_polygons
   * - typical
     - ngspice()
     - 4.391 Ω
     - 4.385 Ω
     - 1.001
     - 4.327 Ω
     - 1.015
   * - slow_hot
     - ngspice(hrhc)
     - 5.994 Ω
     - 5.984 Ω
     - 1.002
     - 5.908 Ω
     - 1.015
   * - fast_cold
     - ngspice(lrlc)
     - 2.808 Ω
     - 2.806 Ω
     - 1.001
     - 2.766 Ω
     - 1.015

spiral_c is the row's own comparison: the oxide capacitance of the pi model, as the
instance in the signed-off netlist would give it with cox=1, over Magic's capacitance from
the winding to the shield and substrate in the corner's style. The composed netlist carries
Magic's typical figure beside the instance at every corner, so the capacitance of the cell as
signed off over Magic's (printed as c_ratio_cell) is 1 at typical by construction, and the
bench uses it only to check that the netlist holds that capacitance once.

.. list-table:: Capacitance, ``signoff run signoff/primitives.toml --only spec``
   :header-rows: 1

   * - Corner
     - C_ox model
     - C Magic
     - c_ratio
     - C cell
     - c_ratio_cell
   * - typical
     - 275.4 fF
     - 317.8 fF
     - 0.867
     - 317.8 fF
     - 1.000
   * - slow_hot
     - 302.9 fF
     - 343.7 fF
     - 0.881
     - 317.8 fF
     - 0.925
   * - fast_cold
     - 247.9 fF
     - 291.9 fF
     - 0.849
     - 317.8 fF
     - 1.089

spiral_r and spiral_c are met at every corner. The model and Magic's lumped value both count
the winding's squares along its centre line, so they agree within 0.2 %. The drawn polygons
read 1.5 % under the model, mostly because the current takes the inside of each bend, which
a centre-line count does not see. r_ratio cannot show that difference, r_ratio_polygons
does.

Magic reads the no-fill markers as obstructions that remove the fringe capacitance, so they
are dropped from the copy it extracts for C. The model's C_ox sits 12 to 15 % under Magic's.
Magic gives each turn's edges their own fringe, while the model treats the closely spaced
turns as one plate. No field solver decides between them.

Resistance of the winding in Magic
----------------------------------

Three ways of getting the winding's resistance out of Magic 8.3.629 were tried. Each works
on a copy of the cell that holds only TopMetal2, TopVia2 and TopMetal1, with LA as a port
and LB as a plain label, because extresist crashes (exit 139) when two ports of one net are
shorted, and to Magic LA and LB are one net. The figures come from ::

    build/venv/bin/python -m ormer_bridge.extract.spiral_extract build/gds/spiral.gds spiral STYLE \
        --kit sg13g2 --work build/spiral_extract --r-route ROUTE

with STYLE typical, wcs and bcs, and each r_ratio is the bench's R model above over the
figure.

.. list-table:: Magic's resistance of the winding, by route
   :header-rows: 1

   * - Route
     - typical
     - wcs
     - bcs
     - r_ratio
   * - ``extresist``
     - 13.10 Ω
     - 17.80 Ω
     - 8.415 Ω
     - 0.335, 0.337, 0.334
   * - ``lumped``
     - 4.385 Ω
     - 5.984 Ω
     - 2.806 Ω
     - 1.001, 1.002, 1.001
   * - ``turned``
     - 6.046 Ω
     - 8.207 Ω
     - 3.905 Ω
     - 0.726, 0.730, 0.719
   * - ``polygons``
     - 4.327 Ω
     - 5.908 Ω
     - 2.766 Ω
     - 1.015, 1.015, 1.015

Only the lumped route reaches the row, and the bench uses it.

extresist on split tiles
~~~~~~~~~~~~~~~~~~~~~~~~

Magic already keeps the 45 degree edges as split tiles when it reads the GDS. After
``gds read``, ``load spiral`` and ``save``, the copy's metal7 holds 786 triangles (``tri``)
and 674 rectangles. The route runs ``extract all``, ``extresist tolerance 1``,
``extresist simplify off`` and ``extresist all``, and a nodal solve reduces the 5829
resistors of the network between LA and LB. The only GDS input option that concerns
non-Manhattan polygons, ``gds polygon subcells yes`` given before ``gds read``, puts them into
subcells and gives 12.79 Ω at typical (run by hand on the route's copy).

The figure is three times too high because extresist gives every tile, split or not, one
resistor along x or y of its bounding box between its breakpoints. Current along a 45
degree side crosses the tiles diagonally, and the four parallel diagonals of the winding
cut each other's tiles into strips down to 0.3 um high, each read as a resistor across
its width. On Manhattan wires the same route agrees with the polygons within 2 %
(``tests/test_spiral_extract.py``).

Lumped resistance
~~~~~~~~~~~~~~~~~

``extract all`` alone writes, for each net, the area A and perimeter P of every resistance
class and a lumped resistance that takes each class as the one rectangle with that area and
perimeter, (P + √(P² − 16A)) / (P − √(P² − 16A)) squares. For a band of constant width this
is its centre-line length over its width whatever its bends, so the 45 degree sides count
at their true length and the way they are cut into tiles does not matter. Magic prints the
result in whole ohms (4 Ω at typical). The route works it out again from the same areas
and perimeters, requires that it rounds to Magic's figure, that LA and LB are one net and
the only one, and that the net's area equals the drawn area of TopMetal2 and TopMetal1. The
lumped value leaves contacts out, so the route adds the 25 TopVia2 cuts in parallel at the
style's value per cut (1.1, 2.2 and 0.5 Ω).

The lumped value counts all of the net's metal, so it stands for the resistance between LA
and LB only when they sit at the two ends of the winding, and the cuts are in series only
when LA and LB are on different metals, which the route checks. A local neck changes the
area and perimeter little, so the lumped value counts only part of its resistance. The
polygons beside it in the bench would show one.

Turned copy
~~~~~~~~~~~

The winding is extracted with extresist twice, as drawn and turned by 45 degrees, so that
in the turned copy the diagonal sides and the jogs are Manhattan. The turn maps (x, y) to
(x − y, x + y). It scales the layout by √2 but keeps every vertex on the 5 nm grid and every
edge at exactly 0 or 45 degrees, and a sheet's squares do not change with the scale. Each
network is solved for one ampere from LA to LB, and the power of every resistor goes to the
region of its midpoint. The straight sides, the lead, the underpass and the vias are taken
from the drawn copy, the diagonal sides and the jogs from the turned one. The regions are cut
at the corners' bisectors, which are equipotentials of a bend between two sides of equal
width, so the pieces need no ports of their own along the slanted cut faces, where Magic
could not place one. In the turned copy LB moves onto an upright TopMetal1 stub past the end
of the underpass, because a point label on a split tile gives extresist no node.

The sum, 6.05 Ω at typical, is 2.86 Ω from the straight regions and 3.19 Ω from the diagonal
ones, where each should hold about half of the polygons' 4.33 Ω. Every bend joins a
Manhattan side to a diagonal one in either frame, and extresist's error sits in the split
tiles at the bends, so turning the copy cannot remove it.
