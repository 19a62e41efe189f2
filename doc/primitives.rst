Primitives
==========

The primitives are Python functions that take their sizes from ``design/sg13g2/primitives.toml``
and return a cell as Magic Tcl. Magic's sg13g2 device generator places the transistors, and our
code draws everything else: rings, straps, vias, rails and ports. Magic in batch mode turns the
Tcl into ``build/mag`` and ``build/gds``, and the schematic of each cell is rendered from the same
design file by a Jinja2 template.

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
its own type, and measures the contact gaps along the ring's contact row. The guard ring
sign-off cells, which hold no transistor, are checked as a ring alone: exactly one closed ring
of the kind, contacts at the pitch.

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
     - 186.9
   * - inverter_unit
     - 1.0/2.3 um, one finger each
     - 37.9
     - 4.1
   * - guard_ring_n
     - p+ ring around a 4.0 by 3.0 um box
     - 20.5
     - 0
   * - guard_ring_p
     - n+ ring in NWell around a 4.0 by 3.0 um box
     - 25.7
     - 0.6

The areas and capacitances are the figures of ``signoff run signoff/primitives.toml`` as run by
``.ci/run`` at the landing of the layout core. DRC, extraction and the guard_ring_gap fault pass
for all four cells, and LVS passes for both inverters. Signoff's LVS refuses a schematic that
holds no device, so the two ring cells stand in ``signoff/pending`` with a 'tool:' reason, and
the ring-alone check stands in for their LVS.
