import os
import shutil
import sys
from pathlib import Path

import pytest

from ormer_bridge.checks import kit_lvs
from ormer_bridge.scratch import ScratchError, clear_folder

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "spiral.gds"
CDL = ROOT / "build" / "klayout" / "spiral.cdl"
SCHEMATIC = (".subckt spiral LA LB vss\n"
             "L1 LB LA vss inductor w=7.071u s=2.121u d=321.858u nr_r=1\n.ends spiral\n")
EXTRACTED = (".SUBCKT spiral LA LB vss\n"
             "L$1 LB LA vss inductor w=7.071 s=2.121 d=321.858 nr_r=1\n.ENDS spiral\n")
MATCH_LOG = "INFO : Congratulations! Netlists match.\n"
MATCH_OUTCOME = "| Outcome          | Comparison mode: PASS (netlists match).   |\n"
NO_SIGNATURE = ("| Outcome          | Comparison mode: completed (no explicit PASS/FAIL "
                "signature found). |\n")

# Stands in for the kit's run_lvs.py: it writes what the environment asks into --run_dir.
FAKE_DECK = """\
import os, sys
options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
folder = options["run_dir"]
stem = os.path.basename(options["layout"]).split(".")[0]
if os.environ.get("FAKE_WRITE") == "1":
    open(os.path.join(folder, stem + ".log"), "w").write(os.environ["FAKE_LOG"])
    open(os.path.join(folder, stem + "_extracted.cir"), "w").write(os.environ["FAKE_NETLIST"])
sys.stdout.write(os.environ["FAKE_OUTPUT"])
"""


@pytest.fixture
def inputs(tmp_path):
    gds = tmp_path / "spiral.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    schematic = tmp_path / "spiral.cdl"
    schematic.write_text(SCHEMATIC)
    return gds, schematic


def stale_good_run(folder):
    """What an earlier run that matched leaves behind."""
    folder.mkdir()
    (folder / "spiral_extracted.cir").write_text(EXTRACTED)
    (folder / "spiral.log").write_text(MATCH_LOG)
    (folder / "spiral.lvsdb").write_text("#%lvsdb-klayout\n")
    (folder / "lvs_run_earlier.log").write_text(MATCH_OUTCOME)
    (folder / "run_lvs.out").write_text(MATCH_OUTCOME)


def run_main(inputs, folder, capsys):
    gds, schematic = inputs
    code = kit_lvs.main(["--gds", str(gds), "--cell", "spiral", "--schematic", str(schematic),
                         "--run-dir", str(folder), "--kit", "sg13g2"])
    return code, capsys.readouterr().out


# The kit's deck without KLayout

def test_klayout_off_path_with_a_stale_good_run_fails(tmp_path, inputs, capsys, monkeypatch):
    folder = tmp_path / "run"
    stale_good_run(folder)
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    code, out = run_main(inputs, folder, capsys)
    assert code == 2
    assert "kit_lvs spiral: FAIL (KLayout is not found on PATH" in out
    assert "the deck exited with 1" in out
    assert "last lines of the deck's log:" in out
    assert "kit_lvs spiral: PASS" not in out
    assert not (folder / "spiral_extracted.cir").exists()
    assert not (folder / "lvs_run_earlier.log").exists()


def test_deck_python_without_klayout_fails(tmp_path, inputs, capsys, monkeypatch):
    folder = tmp_path / "run"
    stale_good_run(folder)
    bare = tmp_path / "bare_bin" / "python3"
    bare.parent.mkdir()
    # -S and -E leave out every site folder, and so the klayout module
    bare.write_text(f'#!/bin/sh\nexec {sys.executable} -S -E "$@"\n')
    bare.chmod(0o755)
    monkeypatch.setenv("PATH", str(bare.parent))
    monkeypatch.setenv("PYTHON_EXE", str(bare))
    code, out = run_main(inputs, folder, capsys)
    assert code == 2
    assert f"the deck's python {bare} cannot import klayout" in out
    assert "ModuleNotFoundError" in out
    assert not (folder / "spiral_extracted.cir").exists()


def test_missing_deck_python_fails(tmp_path, inputs, capsys, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    code, out = run_main(inputs, tmp_path / "run", capsys)
    assert code == 2
    assert "no_python does not exist" in out


def test_missing_deck_fails(tmp_path, inputs, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, out = run_main(inputs, tmp_path / "run", capsys)
    assert code == 2
    assert "the kit's LVS deck is not at" in out


# The deck's own verdict, through a stand-in deck

@pytest.fixture
def fake_deck(tmp_path, monkeypatch):
    deck = tmp_path / "fake_run_lvs.py"
    deck.write_text(FAKE_DECK)
    monkeypatch.setenv("PYTHON_EXE", sys.executable)

    def run(inputs, output, log=MATCH_LOG, netlist=EXTRACTED, write=True):
        monkeypatch.setenv("FAKE_OUTPUT", output)
        monkeypatch.setenv("FAKE_LOG", log)
        monkeypatch.setenv("FAKE_NETLIST", netlist)
        monkeypatch.setenv("FAKE_WRITE", "1" if write else "0")
        gds, schematic = inputs
        outcome, layout_log, extracted = kit_lvs.run(gds, "spiral", schematic, tmp_path / "run",
                                                     deck=deck)
        return kit_lvs.judge(outcome, layout_log, extracted, schematic.read_text())

    return run


def test_stand_in_deck_with_the_match_signature_passes(fake_deck, inputs):
    assert fake_deck(inputs, MATCH_OUTCOME) == []


def test_output_without_the_match_signature_fails(fake_deck, inputs):
    problems = fake_deck(inputs, NO_SIGNATURE, log="LVS Total Run time 2 seconds\n")
    assert any("no explicit PASS/FAIL signature" in problem for problem in problems)
    assert any("does not say 'Congratulations! Netlists match.'" in problem
               for problem in problems)


def test_mismatch_reported_by_the_deck_fails(fake_deck, inputs):
    problems = fake_deck(inputs, "| Outcome | Comparison mode: FAIL (netlists do not match). |\n",
                         log="ERROR : Netlists don't match\n")
    assert len(problems) == 2


def test_log_with_both_verdicts_fails(fake_deck, inputs):
    problems = fake_deck(inputs, MATCH_OUTCOME, log=MATCH_LOG + "ERROR : Netlists don't match\n")
    assert problems == ["the deck's layout log does not say 'Congratulations! Netlists match.' "
                        "alone"]


def test_deck_that_writes_nothing_fails(fake_deck, inputs, tmp_path):
    stale_good_run(tmp_path / "run")
    with pytest.raises(kit_lvs.LvsError, match="wrote no spiral.log in this run"):
        fake_deck(inputs, MATCH_OUTCOME, write=False)


@pytest.mark.parametrize("output", ["", MATCH_OUTCOME + MATCH_OUTCOME])
def test_outcome_lines_other_than_one_fail(fake_deck, inputs, output):
    with pytest.raises(kit_lvs.LvsError, match="Outcome lines, not one"):
        fake_deck(inputs, output)


# Inductor sizes against the schematic, on text alone

@pytest.mark.parametrize("key, value, ok", [
    ("w", 7.071 * 1.049, True), ("w", 7.071 * 1.051, False),
    ("w", 7.071 * 0.951, True), ("w", 7.071 * 0.949, False),
    ("d", 321.858 * 1.051, False), ("s", 2.121 * 0.949, False)])
def test_inductor_size_tolerance(key, value, ok):
    original = {"w": "7.071", "s": "2.121", "d": "321.858"}[key]
    extracted = EXTRACTED.replace(f"{key}={original}", f"{key}={value:.6f}")
    problems = kit_lvs.judge(kit_lvs.MATCH_OUTCOME, MATCH_LOG, extracted, SCHEMATIC)
    assert (problems == []) == ok, problems


@pytest.mark.parametrize("extracted, message", [
    (".SUBCKT spiral LA LB vss\n.ENDS spiral\n", "extracted 0 inductors"),
    (EXTRACTED.replace("L$1", "L$1 LB LA vss inductor w=7.071 s=2.121 d=321.858\nL$2"),
     "extracted 2 inductors"),
    (EXTRACTED.replace(" d=321.858", ""), "d is missing"),
])
def test_extracted_netlist_without_one_full_inductor_fails(extracted, message):
    problems = kit_lvs.judge(kit_lvs.MATCH_OUTCOME, MATCH_LOG, extracted, SCHEMATIC)
    assert any(message in problem for problem in problems), problems


# Run folders

def test_run_folder_holding_an_input_is_refused(tmp_path, inputs, capsys):
    code, out = run_main(inputs, tmp_path, capsys)
    assert code == 2
    assert "holds the input" in out
    assert inputs[0].is_file()


def test_working_folder_is_not_emptied(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "keep").write_text("x")
    for folder in (".", ".."):
        with pytest.raises(ScratchError, match="working folder or above"):
            clear_folder(folder)
    assert (tmp_path / "keep").is_file()


# The kit's deck on the built spiral

def test_kit_deck_matches_the_built_spiral(tmp_path, capsys):
    assert GDS.is_file() and CDL.is_file(), "make layout netlists builds the spiral's GDS and CDL"
    assert shutil.which("klayout"), "klayout is not on PATH"
    folder = tmp_path / "run"
    stale_good_run(folder)
    code = kit_lvs.main(["--gds", str(GDS), "--cell", "spiral", "--schematic", str(CDL),
                         "--run-dir", str(folder), "--kit", "sg13g2"])
    out = capsys.readouterr().out
    assert code == 0, out
    assert out.rstrip().endswith("kit_lvs spiral: PASS")
    assert not (folder / "lvs_run_earlier.log").exists()
    assert os.path.getsize(folder / "spiral_extracted.cir") > 0
