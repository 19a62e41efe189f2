"""Build the Magic Tcl and the schematics of every cell in a design file.

    python3 -m ormer_bridge.build tcl DESIGN OUT       writes OUT/tcl/CELL.tcl
    python3 -m ormer_bridge.build netlists DESIGN OUT  writes OUT/cells/CELL.spice
    python3 -m ormer_bridge.build marks DESIGN OUT     draws what Magic cannot on OUT/gds/CELL.gds
    python3 -m ormer_bridge.build rings DESIGN OUT     ring and shield checks of every cell
"""

import argparse
import importlib
import sys
from pathlib import Path

from .design import DesignError, load_design
from .kits import KitError
from .layout.cell import SizeError
from .layout.guard_ring import guard_ring_cell
from .layout.inverter import inverter_cell, split_fingers
from .layout.marks import add_marks
from .layout.spiral import deck_parameters, spiral_cell, spiral_geometry
from .render import TEMPLATES

# Generators in modules of their own; each module has layout(design, name) returning a
# Cell and schematic(design, name) returning the schematic's text.
MODULES = {
    "header_array": "ormer_bridge.layout.header",
    "decap_array": "ormer_bridge.layout.decap",
    "sink_load": "ormer_bridge.blocks.sink_load",
}


def generator_module(generator):
    return importlib.import_module(MODULES[generator])


def make_layout(design, name):
    kit = design["kit_module"]
    spec = dict(design["cells"][name])
    ring = design["guard_ring"]
    generator = spec.pop("generator")
    if generator == "inverter":
        return inverter_cell(kit, name, ring_width=ring["width"], contact_pitch=ring["contact_pitch"],
                             device_gap=ring["device_gap"], **spec)
    if generator == "guard_ring":
        return guard_ring_cell(kit, name, width=ring["width"], pitch=ring["contact_pitch"], **spec)
    if generator == "spiral":
        return spiral_cell(kit, name, **spec)
    if generator in MODULES:
        return generator_module(generator).layout(design, name)
    raise DesignError(f"cell {name}: unknown generator '{generator}'")


def make_schematic(design, name, spiral_template="spiral.spice.j2"):
    kit = design["kit_module"]
    spec = design["cells"][name]
    generator = spec["generator"]
    if generator == "inverter":
        groups = spec["groups"]
        nmos = split_fingers("nmos", round(spec["nmos_width"] * 1000),
                             round(spec["nmos_finger_width"] * 1000), groups)
        pmos = split_fingers("pmos", round(spec["pmos_width"] * 1000),
                             round(spec["pmos_finger_width"] * 1000), groups)
        values = dict(name=name, groups=groups, length=f"{spec['length']:g}",
                      nmos_model=kit.DEVICES["nmos"]["model"],
                      pmos_model=kit.DEVICES["pmos"]["model"],
                      nmos_fingers=nmos, pmos_fingers=pmos,
                      nmos_group_width=f"{spec['nmos_width'] / groups:g}",
                      pmos_group_width=f"{spec['pmos_width'] / groups:g}")
        return TEMPLATES.get_template("inverter.spice.j2").render(**values)
    if generator == "guard_ring":
        return TEMPLATES.get_template("guard_ring.spice.j2").render(
            name=name, kind=spec["kind"], port=spec["port"])
    if generator == "spiral":
        sizes = {key: value for key, value in spec.items() if key != "generator"}
        deck = {key: f"{value:g}" for key, value in
                deck_parameters(spiral_geometry(kit, **sizes)).items()}
        return TEMPLATES.get_template(spiral_template).render(name=name, deck=deck, **sizes)
    if generator in MODULES:
        return generator_module(generator).schematic(design, name)
    raise DesignError(f"cell {name}: unknown generator '{generator}'")


def check_rings(design, names, out):
    from .measure import ring_check, shield_check

    failed = 0
    pitch = design["guard_ring"]["contact_pitch"]
    for name in names:
        spec = design["cells"][name]
        gds = Path(out, "gds", f"{name}.gds")
        if spec["generator"] == "spiral":
            result = shield_check.check(gds, name, design["path"], name)
        elif spec["generator"] == "guard_ring":
            result = ring_check.check_ring_alone(gds, name, spec["kind"], pitch)
        else:
            result = ring_check.check(gds, name, Path(out, "cells", f"{name}.spice"), pitch)
        print("\n".join(result.lines))
        failed += not result.ok
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.build")
    parser.add_argument("what", choices=["tcl", "netlists", "cells", "marks", "rings"])
    parser.add_argument("design")
    parser.add_argument("out", nargs="?", default="build")
    parser.add_argument("--cell", action="append", help="only these cells")
    args = parser.parse_args(argv)
    try:
        design = load_design(args.design)
        names = args.cell or list(design["cells"])
        for name in names:
            if name not in design["cells"]:
                raise DesignError(f"cell {name} is not in {args.design}")
        if args.what == "cells":
            print(" ".join(names))
            return 0
        if args.what == "rings":
            return check_rings(design, names, args.out)
        if args.what == "marks":
            for name in names:
                cell = make_layout(design, name)
                if getattr(cell, "marks", None):
                    add_marks(Path(args.out, "gds", f"{name}.gds"), name, design["kit_module"],
                              cell.marks)
            return 0
        for name in names:
            if args.what == "tcl":
                path = Path(args.out, "tcl", f"{name}.tcl")
                text = make_layout(design, name).tcl()
            else:
                path = Path(args.out, "cells", f"{name}.spice")
                text = make_schematic(design, name)
                if design["cells"][name]["generator"] == "spiral":
                    cdl = Path(args.out, "klayout", f"{name}.cdl")
                    cdl.parent.mkdir(parents=True, exist_ok=True)
                    cdl.write_text(make_schematic(design, name, "spiral.cdl.j2"))
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    except (DesignError, KitError, SizeError, KeyError, TypeError) as error:
        print(f"ormer_bridge.build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
