# ormer-bridge

ormer-bridge is a Python library of layout primitives for the IHP SG13G2 process and the
analog blocks we build from them. The first block is a local clock driver that returns part
of the clock-load energy to the supply through an on-chip spiral inductor. Its last two
inverter stages form a full bridge: leg 2 drives an internal node, leg 1 drives the clock
node, and the spiral sits between them, so the inductor current pulls the clock down and
pushes charge back into the supply on each falling edge. The scheme is the non-resonant
driver of "A 4 GHz Non-Resonant Clock Driver With Inductor-Assisted Energy Return to Power
Grid" (Sections III and IV). Release 2 adds a ring-oscillator clock source with a gater, and
release 3 moves both to SKY130.

Every cell is generated from one design file per block and kit (`design/sg13g2/*.toml`).
Python writes Magic Tcl for the layout and Jinja2 renders the schematic and bench decks from
the same sizes, so layout, schematic and benches cannot drift apart. Transistors are placed
with Magic's sg13g2 device generator and wired by our code; no kit standard cell is used.

## Primitives

| Cell | What it draws | Status |
|---|---|---|
| inverter | multi-finger inverter, fingers in groups along an output strap, each device group in its own guard ring | drawn |
| guard_ring_n, guard_ring_p | closed p+ substrate ring (NMOS) and closed n+ well ring (PMOS), contacts at a fixed pitch; each sign-off cell holds one small device whose body is the ring's net | drawn |
| header_array | wide PMOS switch array (Mph, 2500 um); the same generator in NMOS gives the shorting switch (Mns, 250 um) | drawn |
| decap_array | cap_cmim array with strapped plates (C_F, 50.3 pF) | drawn |
| sink_array | sink inverters on a clock mesh, each loaded by four times its input; the cell sink_load holds 2.25 pF | drawn |
| spiral | octagonal TopMetal2 spiral with a TopMetal1 underpass and a patterned ground shield | drawn |

The inverter's sign-off cells are `inverter` at leg 2's starting size (125/290 um, L = 0.13
um, five groups) and `inverter_unit` at 1/2.3 um, so the generator is shown at both ends of
its range. In each group the drains are collected by Metal3 straps and joined on Metal4,
which also carries the output strap; the gates are joined on Metal2, so input and output run
on separate metals. Sources drop on Metal2 to the outer side of their ring, which a via row
ties to the Metal3 rail (vss below, vdd above).

Every MOS region of a cell must sit inside one closed ring of the right type with contacts
at the design file's pitch. `make rings` checks this on the GDS with KLayout, taking what to
expect from the schematic and the design file rather than from the drawing, because
extraction cannot see a missing ring. The same target checks the spiral's shield strip by
strip and rejects any closed conductor loop under or around the winding.

The spiral's sign-off cell is 4 turns, 8.0 nH by its model. Magic cannot extract an
inductor, so `make models` writes its pi model (`build/models/inductor2.spice`, the kit's
device name inductor2 with pins LA, LB and SUB) and `make extract` composes the netlist that
sign-off simulates and runs the kit's KLayout LVS deck on the spiral, which must recognise
the inductor2 with the schematic's sizes.

## Use

Two commands do all set-up on a fresh clone:

    make          # build every layout and schematic, then sign off every configuration
    make test     # set up the Python environment, run the ring check and the tests

`make layout`, `make netlists`, `make rings`, `make models`, `make extract`, `make load`
(the sink load's switched capacitance at 2 GHz) and `make benches` (the driver's
schematics, L_F's model and bench decks) run single stages. `make study` (the K and helper
study, about 300 ngspice runs), `make crossings` (the steady bench at the corner
crossings that sign-off does not run) and `make sweep` (every stop phase and restart length
at every corner, about 340 runs, which sets the fixed lists of the gating and restart
benches) are run by hand, outside CI. The first two rewrite their tables in `doc/`; the
sweep writes `build/sweep/design/summary.csv`, and `SWEEP_PATCH=tests/faults/mns_tenth.patch`
runs a planted fault over the same cases. `make restart_study` runs the restart directions
of the driver's document (each a patch of the design file in `design/sg13g2/restart/`) with
the steady bench and the sweep's restart cases at every corner, and rewrites
`doc/clock_driver_restart.rst`. Outputs go to `build/` (Tcl in
`build/tcl`, Magic views in `build/mag`, GDS in `build/gds`, schematics in `build/cells`,
bench decks in `build/benches`).

## Tools

The project needs these on PATH, as the `chip` machine image provides them: Magic, Netgen,
KLayout (with its Python module), ngspice, GNU make, Python 3.11 with venv, and `signoff`,
the project's sign-off command. `PDK_ROOT` must hold `ihp-sg13g2`. The Python packages are
the ones `pyproject.toml` names (numpy, scipy, jinja2, matplotlib for the study plots,
klayout, and pytest for the tests); `make venv` installs them into `build/venv` from PyPI,
and the venv also sees the system's packages, so the machine's KLayout module serves where
it is installed.

## Where the code lives

Each kind of code has one package, and `ormer_bridge/generators.py` is the one registry that
maps the generator name of a cell table to the module that gives its parameter table, its
layout and its schematic. `python -m ormer_bridge.build` builds every cell of a design file
through it. The commands of the build, the checks, the extraction and the benches take the
kit, or a design file that names it, and the build folder as arguments.

| Folder | Contents |
|---|---|
| `ormer_bridge/kits/` | layer names and map, device names, corner libraries and rule values of each kit, and the one lookup of the kit's files under `PDK_ROOT` |
| `ormer_bridge/layout/` | the Tcl writer and one generator for each primitive |
| `ormer_bridge/blocks/` | the sink load, and the clock driver, its FO4 reference chain and its matched chain |
| `ormer_bridge/models/` | spiral model, filament solve and hand model |
| `ormer_bridge/checks/` | the ring and shield checks, and the kit's KLayout LVS deck run on a cell |
| `ormer_bridge/extract/` | the spiral's composed extraction and Magic's R and C of its winding |
| `ormer_bridge/benches/` | the one ngspice runner (`runner.py`), the reader of what ngspice writes (`reader.py`), one module for each bench, and the driver's decks |
| `ormer_bridge/studies/` | runs outside sign-off, summarised in `doc/` |
| `ormer_bridge/templates/` | Jinja2 schematics (`cells/`) and bench decks with `.control` blocks (`benches/`) |
| `ormer_bridge/spice.py` | reading netlist text: logical lines, and numbers with scale suffixes |
| `design/sg13g2/` | sizes, one file for each block, and patches of the driver's file for the restart directions (`restart/`) |
| `signoff/` | configurations, locked limits and `pending` |
| `tests/` | pytest; own inputs in `tests/cases`, fault patches in `tests/faults` |

Where each cell is drawn, where its schematic comes from and which of our benches measures
it (the modules are under `ormer_bridge/`, the templates under `ormer_bridge/templates/`):

| Cell | Drawn by | Schematic | Bench |
|---|---|---|---|
| inverter, inverter_unit | `layout/inverter.py` | `cells/inverter.spice.j2` | none; signoff's checks |
| guard_ring_n, guard_ring_p | `layout/guard_ring.py` | `cells/guard_ring.spice.j2` | none; signoff's checks |
| header_array, shorting_switch | `layout/header.py` | `cells/header_array.spice.j2` | none; signoff's checks |
| decap_array | `layout/decap.py` | `cells/decap_array.spice.j2` | none; signoff's checks |
| sink_load | `blocks/sink_load.py` | `cells/sink_load.spice.j2` | `benches/load.py` (`benches/load_cap.sp.j2`, `benches/load_gate.sp.j2`) |
| spiral | `layout/spiral.py` | `cells/spiral.spice.j2`, and `cells/spiral.cdl.j2` for the kit's LVS deck | `benches/spiral_model.py` (`benches/spiral_model.sp.j2`), on the netlist of `extract/compose.py` |
| clock_driver | not drawn yet; `blocks/clock_driver.py` gives its schematic and L_F's model | `cells/clock_driver.spice.j2` | `benches/steady.py` and `benches/saving.py` (`benches/steady.sp.j2`, `benches/saving.sp.j2`) |
| reference_chain | not drawn yet; `blocks/reference_chain.py` | `cells/reference_chain.spice.j2` | `benches/saving.py` |
| matched_chain | not drawn yet; `blocks/matched_chain.py` | `cells/matched_chain.spice.j2` | `benches/saving.py` |

The per-um device values of the driver's design file come from `benches/devices.py`
(`benches/devices_switching.sp.j2`, `benches/devices_resistance.sp.j2`).

## Sign-off

`signoff run signoff/NAME.toml` judges a configuration: DRC with the kit's KLayout deck, LVS
with Magic and Netgen, extraction, and the specification rows over corners. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN, with exit 0, means that everything that
failed stands in `signoff/pending`, the one list of what is not met or not built yet. While
that list holds rows, OPEN is the normal verdict of `make` and of CI, and each verdict sits on
the last line of its run. Each configuration includes its locked limits,
`signoff/NAME.limits.toml`, which are copies of the specification's and never change.

| Configuration | Cells | Release |
|---|---|---|
| primitives | inverter, inverter_unit, guard_ring_n, guard_ring_p, spiral, header_array, shorting_switch, decap_array, sink_load | 1 |
| clock_driver | clock_driver, reference_chain, matched_chain, sink_load | 1 |
| oscillator | ring_oscillator, gater | 2 |
| primitives_sky130, clock_driver_sky130, oscillator_sky130 | the same on SKY130 | 3 |

`.ci/run` is what CI runs: it sets up, runs `make test`, composes the spiral's netlist,
measures the load, signs off every configuration with its time, and prints
`signoff/pending`. The project expects the shared folder of the specification (`../shared`,
with `lock/signoff/`) beside its root, because `signoff run` compares the limits with the
locked copies there.

## Results

| What | Where |
|---|---|
| verdict, figures and every check's items of a sign-off run | `build/signoff/NAME/report.json`, and the run's tool scripts and logs beside it |
| the specification table of the last run, for datasheets | `spec/table.md` and `spec/values.csv` |
| netlists that sign-off simulates | `build/extracted/CELL.spice` |
| the load measurement, its decks and logs | `build/load_cap/` |
| the kit's KLayout LVS run on the spiral | `build/klayout/` |
| layouts | `build/gds/CELL.gds` and `build/mag/CELL.mag` |
| schematics | `build/cells/CELL.spice` |

To look at a layout in KLayout with the kit's layer colours:

    klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/spiral.gds

and in Magic with the kit's technology:

    cd build/mag && magic -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc spiral.mag

Every deck a run wrote stays in its run folder and can be rerun by hand with `ngspice -b
DECK` from that folder. The kit's `.spiceinit` loads its compact models (OSDI files) by the
variable `PDK`, which names another kit on some machines, so set it first:

    cd build/load_cap/sink_load-extracted-typical && PDK=ihp-sg13g2 ngspice -b load_cap.sp

`make benches` also writes a wrapper for every driver bench and corner that includes the
kit's corner libraries and the cells, so the driver's decks run by hand the same way, and the
bench's post script reads what ngspice wrote:

    cd build/benches/hand/steady-typical && PDK=ihp-sg13g2 ngspice -b deck.sp
    build/venv/bin/python -m ormer_bridge.benches.steady --dir build/benches/hand/steady-typical

## Documents

| Document | Contents |
|---|---|
| `doc/primitives.rst` | the inverter, guard rings, switch arrays, decap array and sink load, with their sign-off figures |
| `doc/spiral.rst` | the spiral, its shield, model, composed extraction and calibration |
| `doc/clock_driver.rst` | the driver, its stop and restart logic, port contract, reference chains, benches, sign-off figures, budget, supply sweep and hand model |
| `doc/study.rst` | the K and helper study: method, pass map, ranked points, loss terms and the chosen point |
| `doc/crossings.rst` | the steady bench at the corner crossings that CI does not run |
| `doc/design_review.rst` | the plan's review findings, with the fix and the test or run that covers each |
