Primitives
==========

The primitives are Python functions that take their sizes from ``design/sg13g2/primitives.toml``
and return a cell as Magic Tcl. Magic's sg13g2 device generator places the transistors, and our
code draws everything else: rings, straps, vias, rails and ports. Magic in batch mode turns the
Tcl into ``build/mag`` and ``build/gds``, and the schematic of each cell is rendered from the same
design file by a Jinja2 template.

Design file
-----------

Each generator module declares the keys of its cell table once (``PARAMETERS``), each with
its type, unit, the kit rule or minimum that bounds it and the grid it must sit on, and
gives ``layout(design, name)`` and ``schematic(design, name)``. A cell that is not drawn yet,
such as the clock driver, has ``layout = None``, and its module names the further tables of
the design file that it reads (``TABLES``). The registry (``ormer_bridge/generators.py``)
maps the generator name of a cell table to its module, and ``ormer_bridge.build`` finds every
cell's generator there, for the primitives' design file and the driver's alike. The ``[guard_ring]`` table (ring
width, contact pitch and device gap) is declared by the guard ring module and read by every
generator that places a device in a ring.

When a design file is read, the top level may hold only ``kit``, ``guard_ring``, ``cells``
and the tables that the generators of its cells name, and every table is checked against its declaration before anything is drawn or
rendered. An unknown or missing key, a boolean or a fraction where a count belongs, a string
where a number belongs, and a length off the grid or below its rule are refused, with the
table and the key named. ``make layout`` and ``make netlists`` make both views of every drawn cell
before they write any file, so they refuse the same sizes. ``build tcl`` refuses a cell that
is not drawn yet by name, and writes nothing. Each stage first removes
its earlier output, and ``make layout`` draws into ``build/layout.new``, which replaces
``build/tcl``, ``build/mag`` and ``build/gds`` only when every cell is drawn.

Inverter
--------

The inverter takes a total NMOS and PMOS width, a finger width for each, a number of groups and a
strap metal. The fingers are split evenly over the groups, and each group is a column with the
NMOS device at the bottom and the PMOS device above it, each inside its own guard ring. The
columns are placed side by side along the output strap.

Inside a column the wiring is as follows.

* The generator draws a Metal2 strip over every source and drain column. Drain strips drop
  through Via2 onto a Metal3 strap over the device, and a bar on the strap metal (Metal4 by
  default) joins the NMOS and PMOS straps with Via3. The output strap runs along all columns
  on the same metal, between the two rings.
* Source strips are extended on Metal2 to the outer side of their ring (the bottom for NMOS, the
  top for PMOS). A Via1 and Via2 row on that side ties the ring, the sources and the Metal3 rail
  together, so the body tie and the source share one low-resistance path.
* The generator's gate bars (Metal2 over the poly contact row) face each other across the middle
  of the column. Metal2 risers join them, and a Metal2 bus runs along all columns as the input.
  The risers are kept 0.3 um wide so that the wide-metal spacing rule does not apply where they
  meet a gate bar, and the gate bar is filled out to its via pads so that no notch is left
  beside a riser.

Input and output therefore run on separate metals (Metal2 and Metal4), and the input never
crosses a drain strap. The generator's geometry (strip positions, gate bar, Activ and bounding
box) is modelled in the kit table, and a test draws devices of six sizes with Magic and compares
them with the model.

The generator refuses a size off the 5 nm grid, a finger narrower than the kit minimum or too
narrow for a drain via with its end caps, a length below 0.13 um or from 0.42 um on (where the
generator places gate vias differently), fingers that do not split evenly over the groups, and
an unknown strap metal or kit.

Guard rings
-----------

A p+ ring (``psd`` in Magic, with pSD in the GDS) surrounds every NMOS group and ties the
substrate to vss. An n+ ring (``nsd``) inside NWell surrounds every PMOS group and ties the well
to vdd. The ring is 0.36 um wide, with single contacts on its centre line at 0.36 um pitch. The
box it surrounds is grown until each side of the centre line is a whole number of pitches, so
there is a contact on every corner and the spacing is the same all the way round.

The ring check (``make rings``) reads the GDS with KLayout. It takes the number of NMOS and PMOS
gate fingers from the schematic and the contact pitch from the design file, requires exactly
that many gate regions of each type, requires each gate to lie in the hole of a closed ring of
its own type, and measures the contact gaps along the ring's contact row.

The sign-off cells guard_ring_n and guard_ring_p each draw the ring around one small device of
its type (an sg13_lv_nmos, and an sg13_lv_pmos in its NWell), with the device's body on the
ring's net. The drain, gate and source are labelled d, g and s on their Metal2, and the ring's
net (vss or vdd) on its Metal1, so LVS shows that the ring is the body, and the ring check
treats these cells like every other.

A device sits at least the ``device_gap`` of the design file inside its ring. An NMOS
device's Activ reaches the edge of its generated box, so the gap must hold the Activ space
(Act.b) and the space from the ring's pSD, which Magic draws pSD.c1 beyond the ring's Activ,
to the N+ Activ (pSD.d). Both give 0.21 um, which every generator that places a device in a
ring checks.

Switch arrays
-------------

The header Mph (PMOS) and the shorting switch Mns (NMOS) come from one generator. It splits
the fingers into groups, each one generated device in its own guard ring, and places the
groups in rows and columns. In every group the drains go to a Metal3 strap over the device
and up to a Metal4 bar, and the bars of a column join in a Metal4 stripe that runs to the
drain bus above the array. Sources drop on Metal2 to the ring side away from the gate, where
a via row ties them and the ring (the body) to a Metal3 source rail. The rails meet in a
Metal3 spine on the right, and the gate buses (Metal2, under each PMOS row or over each NMOS
row) in a Metal2 spine on the left. Every strip stays under the kit's 30 um limit for metal
without slits (Slt.c). The ports are ``d g s``, and the body is the source.

Decap array
-----------

The decap array places cap_cmim units from Magic's sg13g2 capacitor generator in rows and
columns. The Metal5 bottom plates of a column abut and stand on a Metal5 bus below the array
(``bot``), and a TopMetal1 strap as wide as the top plates runs up each column to a
TopMetal1 bus above it (``top``). The generator draws units from 2 to 30 um, so the sign-off
cell uses 40 units of 28.9 um, the largest that make an even grid near 50 pF. By the kit's
cap_cmim model (1.5 fF/um² of area and 0.04 fF/um of perimeter) that is 50.30 pF at typical,
and an ngspice AC run of the schematic gave 50.30, 55.31 and 45.29 pF at the typ, wcs and
bcs capacitor corners. The corner library scales only the area term.

Sink load
---------

The driver is judged on a load of at least 2.0 pF of switched capacitance at typical. The
sink load holds four sink inverters in a 2 by 2 grid, each 120/260 um at L = 0.13 um in 10 um
fingers, and each loaded by MOS gate capacitance of four times its own input: an NMOS
capacitor to vss and a PMOS capacitor to the sink supply, 320 um each at L = 0.4 um, every
device in its own guard ring. Few, large sinks keep the device count, and with it the
sign-off time, low (16 generated devices). The sink inputs sit on a 2 um Metal5 H-tree, every
tap the same length from the ``clk`` pin at the centre of the cell. The sinks run on a supply
of their own (``vdd_sink``), so the driver's supply power does not count theirs, and share
``vss`` with the driver. The far sink's input carries the label ``far``.

The load is measured by ``make load``: signoff extracts the cell, and
``ormer_bridge.benches.load`` drives ``clk`` at 2 GHz from a near-ideal full-swing source
with 25 ps edges at typical, integrates the source current over whole periods after a fixed
number of cycles, and divides the charge per cycle by VDD. The same target then measures the
schematic. Each view is compared with a hand figure of its own, from single-device ngspice AC
runs of the devices as that view writes them (the schematic's devices at the kit's default
``pre_layout=1``, Magic's single 10 um fingers at ``pre_layout=0``), and the run fails outside
5 % of that figure or under 2.0 pF. Any ngspice warning fails it too, so a capacitor without a
value or an unknown model cannot pass unnoticed.

.. list-table:: ``make load``, typical corner
   :header-rows: 1

   * - View
     - Measured
     - Hand figure
     - Measured against hand
     - One sink NMOS removed
   * - extracted (``build/extracted/sink_load.spice``)
     - 2.254 pF
     - 2.186 pF (gates 2.171, mesh wiring 0.015)
     - +3.1 %
     - 1.952 pF, -10.7 %, fails
   * - schematic (``build/cells/sink_load.spice``)
     - 2.465 pF
     - 2.540 pF (gates)
     - -3.0 %
     - 2.167 pF, -14.7 %, fails

The extracted figure is 8.6 % below the schematic's. Magic writes ``pre_layout=0`` on every
device, which makes the kit's model drop part of the gate overlap capacitance that it expects
an extractor to add, and Magic does not add it. The driver's edge rows should keep that in
mind. The wiring term of the extracted hand figure leaves out about 90 fF (gate risers and
bars, poly outside the channel, metal over the rails), so the intact cell keeps only about 2 %
to the nearer edge of its window in each view. A single 10 um finger removed from the
extracted view reads 2.236 pF, inside its window, so the window catches a whole sink device
but not one finger of it. The figures with a device removed come from
``tests/test_load_cap.py``, which removes one sink's pull-down from each built netlist.

After extraction the label ``far`` is gone. With ``c`` parasitics the far sink's input is the
clk node itself, and Magic's ``rc`` extraction of this cell writes resistors of up to 1e15 Ω
from clk to the gates. How the driver's bench reaches the far sink is open
(``signoff/pending``).

Sign-off cells
--------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Sizes
     - Area (um²)
     - Wiring capacitance (fF)
   * - inverter
     - 125/290 um, L = 0.13 um, 5 groups of 5 NMOS fingers of 5.0 um and 10 PMOS fingers of 5.8 um
     - 727.2
     - 187.4
   * - inverter_unit
     - 1.0/2.3 um, one finger each
     - 37.9
     - 4.1
   * - guard_ring_n
     - p+ ring around one 1.0/0.13 um NMOS
     - 10.8
     - 0.8
   * - guard_ring_p
     - n+ ring in NWell around one 1.0/0.13 um PMOS
     - 16.1
     - 1.2
   * - header_array
     - Mph, 2500 um PMOS, L = 0.13 um, 4 by 5 groups of 25 fingers of 5 um
     - 3735
     - 1147.8
   * - shorting_switch
     - Mns, 250 um NMOS, L = 0.13 um, 1 by 2 groups of 25 fingers of 5 um
     - 457.9
     - 113.5
   * - decap_array
     - C_F, 5 by 8 cap_cmim units of 28.9 by 28.9 um, 50.30 pF at typical
     - 41772
     - 478.4
   * - sink_load
     - 4 sinks of 120/260 um, each loaded by 320 + 320 um of MOS gate at L = 0.4 um
     - 5934.8
     - 914.9

The areas and capacitances are the figures of ``signoff run signoff/primitives.toml`` at the
landing of the switch arrays, decap and sink load, and for the two ring cells at the landing
of their devices. DRC and extraction pass for every cell, and LVS for all but the spiral (see
"Spiral inductor"). The faults
guard_ring_gap (one ring side not drawn), guard_ring_deleted (no ring around Mns) and
shield_segment are planted in copies of the project, and the ring and shield checks catch
each one.
