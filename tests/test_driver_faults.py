import shutil
import subprocess
from pathlib import Path

import pytest

from ormer_bridge.blocks import clock_driver
from ormer_bridge.design import load_design

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "design/sg13g2/clock_driver.toml"


def patched(tmp_path, name):
    """The design file with a fault patch applied, in a copy of the project's design folder."""
    shutil.copytree(ROOT / "design", tmp_path / "design")
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=tmp_path, check=True)
    return load_design(str(tmp_path / DESIGN))


def width(text, instance):
    line = next(line for line in text.splitlines() if line.startswith(instance + " "))
    return next(word for word in line.split() if word.startswith("w="))


@pytest.mark.parametrize("name, instance, full, cut", [
    ("header_twentieth", "XMPH", "w=2500u", "w=125u"),
    ("mns_tenth", "XMNS", "w=700u", "w=70u"),
])
def test_fault_cuts_only_its_device(tmp_path, monkeypatch, name, instance, full, cut):
    monkeypatch.chdir(ROOT)
    clean = clock_driver.schematic(load_design(DESIGN), "clock_driver")
    faulty = clock_driver.schematic(patched(tmp_path, name), "clock_driver")
    assert width(clean, instance) == full and width(faulty, instance) == cut
    changed = [pair for pair in zip(clean.splitlines(), faulty.splitlines()) if pair[0] != pair[1]]
    assert all(line.startswith(instance + " ") for line, _ in changed
               if not line.startswith("*"))
