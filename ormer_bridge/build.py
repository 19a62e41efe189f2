"""Build the Magic Tcl and the schematics of every cell in a design file.

    python3 -m ormer_bridge.build tcl DESIGN OUT       writes OUT/tcl/CELL.tcl
    python3 -m ormer_bridge.build netlists DESIGN OUT  writes OUT/cells/CELL.spice and views
    python3 -m ormer_bridge.build marks DESIGN OUT     draws what Magic cannot on OUT/gds/CELL.gds
    python3 -m ormer_bridge.build rings DESIGN OUT     ring and shield checks of every cell
    python3 -m ormer_bridge.build cells DESIGN         prints the names of the cells

Every cell's generator is found in the registry (ormer_bridge.generators). A cell whose
generator draws no layout yet has its schematic and views built, and is refused by tcl,
marks and rings.
"""

import argparse
import sys
from pathlib import Path

from . import generators
from .design import DesignError, load_design
from .kits import KitError
from .layout.cell import SizeError
from .layout.marks import add_marks


def in_cell(name, make, *arguments):
    """Run one generator step, naming the cell in a size error."""
    try:
        return make(*arguments)
    except SizeError as error:
        if str(error).startswith((f"{name}:", f"cell {name}:")):
            raise
        raise SizeError(f"cell {name}: {error}") from None


def make_layout(design, name):
    return in_cell(name, generators.layout_of(design, name), design, name)


def make_schematic(design, name):
    return in_cell(name, generators.of_cell(design, name).schematic, design, name)


def make_views(design, name):
    """Further files of a cell beside its schematic, by path under the build folder."""
    views = getattr(generators.of_cell(design, name), "views", None)
    return in_cell(name, views, design, name) if views else {}


def default_check(design, name, out):
    from .layout.guard_ring import ring_values
    from .checks import ring_check

    pitch = ring_values(design, [name])["contact_pitch"]
    return ring_check.check(Path(out, "gds", f"{name}.gds"), name,
                            Path(out, "cells", f"{name}.spice"), pitch)


def check_rings(design, names, out):
    for name in names:
        generators.layout_of(design, name)
    failed = 0
    for name in names:
        check = getattr(generators.of_cell(design, name), "check", default_check)
        result = check(design, name, out)
        print("\n".join(result.lines))
        failed += not result.ok
    return 1 if failed else 0


def write_all(files):
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.build")
    parser.add_argument("what", choices=["tcl", "netlists", "cells", "marks", "rings"])
    parser.add_argument("design")
    parser.add_argument("out", nargs="?", help="build folder (every stage but cells)")
    parser.add_argument("--cell", action="append", help="only these cells")
    args = parser.parse_args(argv)
    if args.out is None and args.what != "cells":
        parser.error(f"{args.what} needs the build folder OUT")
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

        # Both views of every drawn cell are made before any file is written, so that tcl
        # and netlists refuse the same sizes and a refusal leaves no file half written.
        # tcl alone refuses a cell that is not drawn yet.
        files = {}
        for name in names:
            if args.what == "tcl" or generators.drawn(design, name):
                layout = make_layout(design, name)
            schematic = make_schematic(design, name)
            if args.what == "tcl":
                files[Path(args.out, "tcl", f"{name}.tcl")] = layout.tcl()
            else:
                files[Path(args.out, "cells", f"{name}.spice")] = schematic
                for path, text in make_views(design, name).items():
                    files[Path(args.out, path)] = text
        write_all(files)
    except (DesignError, KitError, SizeError, KeyError, TypeError) as error:
        print(f"ormer_bridge.build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
