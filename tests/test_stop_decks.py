import re

import pytest

from ormer_bridge.benches import contract, decks, gating, restart, runner
from ormer_bridge.benches.runner import BenchError
from ormer_bridge.design import load_design
from ormer_bridge.layout.cell import SizeError
from ormer_bridge.spice import logical_lines

DESIGN = "design/sg13g2/clock_driver.toml"
LIMITS = "signoff/clock_driver.limits.toml"


@pytest.fixture
def design():
    return load_design(DESIGN)


def rendered(design):
    return {"gating": decks.gating_deck(design), "restart": decks.restart_deck(design),
            "contract": decks.contract_deck(design)}


def vectors(text, prefix):
    """The vectors each wrdata line of a deck writes, by file name."""
    return {match[1]: match[2].split() for match in re.finditer(rf"^wrdata ({prefix}\S*) (.*)$", text, re.M)}


# structure

def test_decks_leave_models_temperature_and_vdd_to_signoff(design):
    for name, text in rendered(design).items():
        assert text.startswith(f"* {name}: clock_driver")
        lines = logical_lines(text)
        assert not [line for line in lines if re.match(r"\.(lib|temp|include)\b", line, re.I)], name
        assert not [line for line in lines if re.match(r"\.param\s+vdd\b", line, re.I)], name
        assert ".control" in lines and lines[-1] == ".end"
        assert "Xdut clk_in stop clk_out vdd 0 clock_driver" in lines
        assert "0.1 ohm and 5e-11 H" in text


def test_gating_deck_writes_what_its_figures_read(design):
    text = decks.gating_deck(design)
    written = vectors(text, "gating_")
    assert list(written) == [f"gating_{index}.dat" for index in (1, 2, 3, 4)]
    for names in written.values():
        assert set(gating.VECTORS) <= set(names)
    assert "op\nlet stopped_high = -i(vsupply)" in text and "let stopped_low" in text
    # the stop times follow a measured edge of clk_in at the phases of the design
    assert "meas tran edge when v(clk_in)=v(half) rise=5" in text
    for offset in ("0", "5.1e-11", "8.6e-11", "1.2e-10"):
        assert f"= edge + {offset}\n" in text
    assert 'echo "phases = 4" >> gating.settings' in text
    assert "gating_tail" not in text


def test_gating_deck_with_a_long_run(design):
    text = decks.gating_deck(design, phases=[120], tail=2e-6)
    assert vectors(text, "gating_tail")["gating_tail.dat"] == ["v(src)", "v(xdut.vg)", "i(vsupply)"]
    assert "tran 5e-11 2e-06 0 1e-10" in text and 'echo "tail = 1"' in text
    with pytest.raises(SizeError, match="ends before the stop window"):
        decks.gating_deck(design, tail=5e-9)


def test_restart_deck_writes_what_its_figures_read(design):
    text = decks.restart_deck(design)
    written = vectors(text, "restart_")
    assert len(written) == len(design["benches"]["restart"]["cases"])
    for names in written.values():
        assert set(restart.VECTORS) <= set(names)
    # a case of length 0 is stopped from the operating point on
    assert text.count("alterparam stop_start=1") == 1
    assert "release_at_4 = edge + 1.2e-10 + 0\n" in text


def test_contract_deck_writes_what_its_figures_read(design):
    text = decks.contract_deck(design)
    written = vectors(text, "contract_")
    assert [name for name in written if "frozen" in name] == ["contract_frozen_1.dat",
                                                             "contract_frozen_2.dat"]
    assert len(written) == 5
    for name, names in written.items():
        assert set(contract.FROZEN if "frozen" in name else contract.POWERUP) <= set(names)
    assert text.count(" uic\n") == 3


def test_zvs_arrangement_probes_the_gates_of_leg_1(design):
    design["cells"]["clock_driver"]["arrangement"] = "zvs"
    for text in (decks.gating_deck(design), decks.restart_deck(design)):
        assert "v(xdut.gp) v(xdut.gn)" in text
    design["cells"]["clock_driver"]["arrangement"] = "simplified"
    assert "xdut.gp" not in decks.gating_deck(design)


@pytest.mark.parametrize("bench, key, value, message", [
    ("gating", "phases", [0, 500], "not within one period"),
    ("gating", "phases", [40, 40], "names an offset twice"),
    ("gating", "phases", [], "at least one offset"),
    ("gating", "window_periods", 0, "at least 1"),
    ("restart", "cases", [[0, 1, 2]], r"\[offset_ps, periods\]"),
    ("restart", "cases", [[0, -1]], "whole number of 0 or more"),
    ("restart", "cases", [[0, 1], [0, 1]], "names a case twice"),
    ("restart", "after_periods", 2.5, "whole number"),
    ("contract", "ramp_periods", True, "whole number"),
    ("contract", "max_step", -1e-12, "max_step"),
])
def test_bench_settings_off_their_range_are_refused(design, bench, key, value, message):
    design["benches"][bench][key] = value
    with pytest.raises((SizeError, ValueError), match=message):
        rendered(design)


def test_every_bench_has_a_wrapper_at_every_corner(tmp_path, design):
    written = decks.write(design, tmp_path)
    names = {path.parent.name for path in written if path.name == "deck.sp"}
    corners = runner.corners(LIMITS)
    assert names == {f"{bench}-{corner}" for bench in decks.BENCHES for corner in corners}
    for bench in ("gating", "restart", "contract"):
        assert (tmp_path / "benches" / f"{bench}.sp").is_file()


def test_grid_override_renders_a_stop_deck_and_a_warmup_is_refused(tmp_path, design):
    corner = runner.make_corner("ss", 1.08, 125.0, "wcs", "wcs")
    folder = decks.corner_wrapper(design, "gating", "probe", corner, tmp_path, (0.2, 25e-12))
    assert ".include ../../gating-probe.sp" in (folder / "deck.sp").read_text()
    assert "Rgrid src grid 0.2\n" in (tmp_path / "benches" / "gating-probe.sp").read_text()
    with pytest.raises(BenchError, match="warmup from the design file"):
        decks.corner_wrapper(design, "restart", "probe", corner, tmp_path, warmup_periods=8)
