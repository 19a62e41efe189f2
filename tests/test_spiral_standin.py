"""The model's DC resistance against the drawn polygons, beside Magic's lumped figure.

Magic's lumped resistance counts squares along the centre line as the model does, so the
model must also lie within the specification's bounds of the resistance of the drawn
polygons, in every extraction style the primitives corners use.
"""

from pathlib import Path

import pytest

from ormer_bridge.design import load_design
from ormer_bridge.layout.spiral import spiral_geometry
from ormer_bridge.extract import spiral_extract
from ormer_bridge.models import spiral as model

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "spiral.gds"


@pytest.mark.parametrize("style", ["typical", "wcs", "bcs"])
def test_model_resistance_over_drawn_polygons(style):
    assert GDS.is_file(), "build/gds/spiral.gds is missing; make layout builds it"
    design = load_design(ROOT / "design" / "sg13g2" / "primitives.toml")
    kit = design["kit_module"]
    sizes = {key: value for key, value in design["cells"]["spiral"].items() if key != "generator"}
    drawn = spiral_extract.polygon_resistance(GDS, "spiral", style, kit).ohm
    ratio = model.dc_resistance(kit, spiral_geometry(kit, **sizes), style) / drawn
    assert 0.8 <= ratio <= 1.2, f"r_ratio from the drawn polygons is {ratio:.4g} in {style}"
