import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ormer_bridge.benches import load, runner
from ormer_bridge.benches.reader import ReadError, read_values
from ormer_bridge.benches.runner import BenchError
from ormer_bridge.kits import KitError, load_kit, pdk_path
from ormer_bridge.spice import SpiceError, logical_lines, numbered_lines, spice_value

CASES = Path(__file__).parent / "cases" / "rc_load.spice"
KIT = load_kit("sg13g2")
needs_ngspice = pytest.mark.skipif(
    shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
    reason="needs ngspice and the kit's models")


# SPICE text

def test_continuations_join_and_comments_drop():
    text = "* title\n.subckt cell a\n+ b\n\n* note\n+ c\nR1 a b 1k\n.ends\n"
    numbered = [(number, line.split()) for number, line in numbered_lines(text)]
    assert numbered == [(2, [".subckt", "cell", "a", "b", "c"]), (7, ["R1", "a", "b", "1k"]),
                        (8, [".ends"])]
    assert [line.split() for line in logical_lines(text)] == [words for _, words in numbered]


def test_continuation_with_no_line_before_it_fails():
    with pytest.raises(SpiceError, match="line 2: continuation with no line before it"):
        numbered_lines("* title\n+ a b\n")


@pytest.mark.parametrize("text, value", [("2.5p", 2.5e-12), ("1meg", 1e6), ("1M", 1e-3),
                                         ("2mil", 50.8e-6), ("-1e-3", -1e-3), (".5u", 0.5e-6),
                                         ("3", 3.0), ("1.5E2k", 150e3)])
def test_numbers_with_scale_suffixes(text, value):
    assert spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["10pF", "", "1.5e-1x2", "p", "1..2", "nan", "wide"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        spice_value(text)


# Printed values

def test_measurement_lines_are_read_with_their_window():
    text = "q_rise_4            =  -2.70413e-12 from=  2.00000e-09 to=  2.25000e-09\nx = 1\n"
    assert read_values(text, ["q_rise_4", "x"]) == {"q_rise_4": -2.70413e-12, "x": 1.0}
    with pytest.raises(ReadError, match="the output gives no q_rise_4"):
        read_values("q_rise_4 = 1 targ= 2 trig= 3\n", ["q_rise_4"])


def test_messages_name_the_source_and_verb():
    with pytest.raises(ReadError, match="^ngspice printed no a, b$"):
        read_values("", ["a", "b"], "ngspice", "printed")
    with pytest.raises(ReadError, match="^ngspice printed 'a = inf'$"):
        read_values("a = inf\n", ["a"], "ngspice", "printed")
    assert math.isnan(read_values("a = nan\n", ["a"], finite=False)["a"])


# The kit's files

def test_pdk_root_is_required(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match=r"\$PDK_ROOT is not set"):
        pdk_path(KIT.MAGICRC)
    with pytest.raises(BenchError, match=r"\$PDK_ROOT is not set"):
        runner.kit_folder(KIT)
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    assert pdk_path(KIT.NGSPICE) == Path("/nokit/ihp-sg13g2/libs.tech/ngspice")
    with pytest.raises(BenchError, match="/nokit/ihp-sg13g2/libs.tech/ngspice does not exist"):
        runner.model_lines({"process": "tt", "res": "typ", "cap": "typ", "vdd": 1.2,
                            "temp": 27.0}, kit=KIT)


# The runner

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """runner.run with ngspice replaced by a stand-in that prints the given output."""
    if not os.environ.get("PDK_ROOT"):
        pytest.skip("needs the kit's OSDI models")
    calls = []

    def respond(output, code=0):
        def fake(command, **options):
            calls.append((command, options))
            return subprocess.CompletedProcess(command, code, output, "")

        monkeypatch.setattr(runner.subprocess, "run", fake)

    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    return respond, calls


def test_run_has_one_thread_and_the_kit(tmp_path, fake_ngspice):
    respond, calls = fake_ngspice
    respond("x = 1\n")
    assert runner.run(tmp_path, "deck.sp", kit=KIT) == "x = 1\n"
    command, options = calls[0]
    assert command == ["ngspice", "-b", "deck.sp"] and options["cwd"] == tmp_path
    assert options["env"]["PDK"] == "ihp-sg13g2" and options["env"]["OMP_NUM_THREADS"] == "1"
    spiceinit = (tmp_path / ".spiceinit").read_text().splitlines()
    assert spiceinit[-1] == "set num_threads=1"
    assert any(line.startswith("osdi ") and line.endswith("psp103.osdi") for line in spiceinit)
    assert (tmp_path / "deck.log").read_text() == "x = 1\n"


@pytest.mark.parametrize("output, code, message", [
    ("Warning: 'c1 a 0' is not a valid capacitor instance line, ignored!\n", 0,
     "ngspice warned 'Warning: 'c1 a 0' is not a valid"),
    ("Error: unknown subckt: x1\n", 0, r"ngspice failed \(Error: unknown subckt: x1\)"),
    ("doAnalyses: TRAN:  Timestep too small\n", 0, "ngspice failed .*Timestep too small"),
    ("x = 1\n", 1, r"ngspice failed \(exit 1\)"),
])
def test_run_fails_on_a_warning_an_error_or_an_exit(tmp_path, fake_ngspice, output, code, message):
    respond, _ = fake_ngspice
    respond(output, code)
    with pytest.raises(BenchError, match=message):
        runner.run(tmp_path, "deck.sp", kit=KIT)
    assert (tmp_path / "deck.log").read_text() == output


def test_a_run_that_never_starts_leaves_no_earlier_log(tmp_path, monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        pytest.skip("needs the kit's OSDI models")
    (tmp_path / "deck.log").write_text("x = 1\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice is not on PATH"):
        runner.run(tmp_path, "deck.sp", kit=KIT)
    assert not (tmp_path / "deck.log").exists()


@needs_ngspice
def test_run_past_its_time_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* long\nR1 a 0 1\nV1 a 0 sin(0 1 1g)\n.control\n"
                                      "tran 1f 1u\n.endc\n.end\n")
    with pytest.raises(BenchError, match="did not finish deck.sp within 0.5 s"):
        runner.run(tmp_path, "deck.sp", seconds=0.5, kit=KIT)


@needs_ngspice
def test_a_capacitor_without_a_value_fails_in_a_real_run(tmp_path):
    (tmp_path / "deck.sp").write_text("* open capacitor\nR1 a 0 1\nC1 a 0\nV1 a 0 dc 1\n"
                                      ".control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(BenchError, match="ngspice warned"):
        runner.run(tmp_path, "deck.sp", kit=KIT)


# Bench decks are templates with control blocks that run by hand

@needs_ngspice
def test_load_deck_runs_by_hand(tmp_path):
    value = load.measure(CASES, "rc_load", "typical", tmp_path, KIT)
    lines = logical_lines((tmp_path / "load_cap.sp").read_text())
    assert ".control" in lines and ".endc" in lines and lines[-1] == ".end"
    done = subprocess.run(["ngspice", "-b", "load_cap.sp"], cwd=tmp_path, capture_output=True,
                          text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300)
    names = [f"q_{edge}_{cycle}" for cycle, *_ in load.windows() for edge in ("rise", "fall")]
    by_hand = read_values(done.stdout, names)
    assert load.settled(load.cycle_capacitances(by_hand, 1.2)) == pytest.approx(value, rel=1e-9)
