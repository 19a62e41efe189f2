import numpy as np
import pytest

from ormer_bridge.benches import saving, steady
from ormer_bridge.benches.reader import ReadError, read_table, read_values

from cases.waveforms import clock, together

PERIOD = 500e-12
VDD = 1.2


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def steady_run(folder, rise=50e-12, fall=37.5e-12, high=PERIOD / 2, drop=0.02, power=0.03,
               load=2.4e-12, peak=VDD):
    """A run folder as the steady deck leaves it, with known figures."""
    time, (clk, clk_in) = together(
        clock(PERIOD, VDD, 8, rises=[rise], falls=[fall], high=high, delay=150e-12),
        clock(PERIOD, VDD, 8, rises=[30e-12], falls=[30e-12], start_high=True))
    # a bump to the peak in the middle of each high phase
    clk = clk + (peak - VDD) * np.maximum(0, 1 - np.abs(((time - 150e-12) % PERIOD) - PERIOD / 2)
                                          / 20e-12)
    columns = {"time": time, "v(clk_in)": clk_in, "v(clk)": clk,
               "v(vdd)": np.full_like(time, VDD), "v(src)": np.full_like(time, VDD),
               "v(xdut.vg)": VDD - drop - 0.01 * np.sin(2 * np.pi * time / PERIOD),
               "i(vsupply)": np.full_like(time, -power / VDD),
               "i(vload)": load * np.gradient(clk, time)}
    write_table(folder / "steady.dat", columns)
    (folder / "steady.settings").write_text(
        f"period = {PERIOD}\nmeasured_periods = 4\ninverting = 1\n")
    return folder


def printed(capsys):
    return read_values(capsys.readouterr().out)


def test_steady_figures_of_a_known_run(tmp_path, capsys):
    assert steady.main(["--dir", str(steady_run(tmp_path))]) == 0
    values = printed(capsys)
    assert values["rise_ps"] == pytest.approx(40, abs=0.01)
    assert values["fall_ps"] == pytest.approx(30, abs=0.01)
    assert values["duty_pct"] == pytest.approx(50, abs=0.01)
    assert values["header_drop_mv"] == pytest.approx(20, abs=0.01)
    assert values["overshoot_frac"] == pytest.approx(1.0, abs=1e-6)
    assert values["power_uw"] == pytest.approx(30000, rel=1e-6)
    assert values["vg_min"] == pytest.approx(VDD - 0.03, abs=1e-4)
    assert values["load_pf"] == pytest.approx(2.4, rel=0.01)
    assert values["edge_errors"] == 0


def test_steady_figures_of_a_forty_percent_clock(tmp_path, capsys):
    assert steady.main(["--dir", str(steady_run(tmp_path, high=0.4 * PERIOD))]) == 0
    assert printed(capsys)["duty_pct"] == pytest.approx(40, abs=0.01)


def test_steady_figures_just_past_their_rows(tmp_path, capsys):
    assert steady.main(["--dir", str(steady_run(tmp_path, drop=0.0251, load=1.99e-12))]) == 0
    values = printed(capsys)
    assert values["header_drop_mv"] > 25
    assert values["load_pf"] < 2.0
    assert steady.main(["--dir", str(steady_run(tmp_path, peak=1.101 * VDD))]) == 0
    assert printed(capsys)["overshoot_frac"] > 1.1


def test_steady_run_with_a_missing_or_garbled_file_fails(tmp_path, capsys):
    folder = steady_run(tmp_path)
    (folder / "steady.settings").write_text("period = 5e-10\nmeasured_periods = four\ninverting = 1\n")
    assert steady.main(["--dir", str(folder)]) == 1
    assert "no number" in capsys.readouterr().err
    (folder / "steady.settings").unlink()
    assert steady.main(["--dir", str(folder)]) == 1
    assert "steady.settings does not exist" in capsys.readouterr().err


def test_steady_run_without_a_vector_fails(tmp_path, capsys):
    folder = steady_run(tmp_path)
    text = (folder / "steady.dat").read_text().replace("v(xdut.vg)", "v(xdut.vx)", 1)
    (folder / "steady.dat").write_text(text)
    assert steady.main(["--dir", str(folder)]) == 1
    assert "no v(xdut.vg)" in capsys.readouterr().err


def test_steady_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert steady.main([]) == 2
    assert "no run folder" in capsys.readouterr().err


def saving_run(folder, powers, load_pf=2.4, extra_pf=0.2):
    """A run folder as the saving deck leaves it; powers by (circuit, tag) in watts."""
    settings = ["measured_periods = 4", "inverting = 1", f"reference_extra_pf = {extra_pf}"]
    for tag, period in (("2g", 500e-12), ("1g5", 1 / 1.5e9)):
        time, (clk, clk_in) = together(
            clock(period, VDD, 8, rises=[50e-12], falls=[40e-12], delay=150e-12),
            clock(period, VDD, 8, rises=[30e-12], falls=[30e-12], start_high=True))
        columns = {"time": time}
        for name in saving.CIRCUITS:
            columns[f"v(src_{name}_{tag})"] = np.full_like(time, VDD)
            columns[f"i(vsupply_{name}_{tag})"] = np.full_like(time, -powers[name, tag] / VDD)
            columns[f"v(clk_in_{name}_{tag})"] = clk_in
            columns[f"v(clk_{name}_{tag})"] = clk
            columns[f"i(vload_{name}_{tag})"] = load_pf * 1e-12 * np.gradient(clk, time)
        write_table(folder / f"saving_{tag}.dat", columns)
        settings.append(f"period_{tag} = {period}")
    (folder / "saving.settings").write_text("\n".join(settings) + "\n")
    return folder


POWERS = {("driver", "2g"): 0.008, ("reference", "2g"): 0.010, ("matched", "2g"): 0.012,
          ("driver", "1g5"): 0.0081, ("reference", "1g5"): 0.0075, ("matched", "1g5"): 0.009}


def test_saving_figures_of_a_known_run(tmp_path, capsys):
    assert saving.main(["--dir", str(saving_run(tmp_path, POWERS))]) == 0
    values = printed(capsys)
    assert values["saving_2g_pct"] == pytest.approx(20.0, abs=1e-3)
    assert values["saving_matched_2g_pct"] == pytest.approx(100 / 3, abs=1e-3)
    assert values["saving_1g5_pct"] == pytest.approx(-8.0, abs=1e-3)
    assert values["power_reference_2g_uw"] == pytest.approx(10000, rel=1e-6)
    assert values["c_clk_pf"] == pytest.approx(2.6, rel=0.01)
    # equation (1): 4/3 x 2.6 pF x 1.44 V^2 x 2 GHz = 9.984 mW over 10 mW
    assert values["hand_ratio"] == pytest.approx(0.9984, rel=0.01)
    assert values["edge_errors_driver_2g"] == 0


def test_saving_run_with_a_missing_frequency_fails(tmp_path, capsys):
    folder = saving_run(tmp_path, POWERS)
    (folder / "saving_1g5.dat").unlink()
    assert saving.main(["--dir", str(folder)]) == 1
    assert "saving_1g5.dat does not exist" in capsys.readouterr().err


def test_saving_against_a_reference_that_draws_nothing_fails(tmp_path, capsys):
    powers = dict(POWERS)
    powers["reference", "2g"] = 0.0
    assert saving.main(["--dir", str(saving_run(tmp_path, powers))]) == 1
    assert "no saving can be taken" in capsys.readouterr().err


def test_tables_that_are_garbled_or_short_fail(tmp_path):
    path = tmp_path / "run.dat"
    cases = {"time v(a)\n0 1\n1 x\n2 1\n": "no number",
             "time v(a)\n0 1\n": "fewer than two rows",
             "v(a) time\n0 1\n1 1\n2 1\n": "'time' column",
             "time v(a)\n0 1\n2 1\n1 1\n": "does not rise",
             "time v(a)\n0 1\n1 1 3\n2 1\n": "3 values for 2 vectors",
             "time v(a)\n0 1\n1 nan\n2 1\n": "not finite"}
    for text, message in cases.items():
        path.write_text(text)
        with pytest.raises(ReadError, match=message):
            read_table(path)
    with pytest.raises(ReadError, match="does not exist"):
        read_table(tmp_path / "none.dat")


def test_printed_values_that_are_missing_twice_or_garbled_fail():
    assert read_values("a = 1\nb = 2e-3\n", ["a", "b"]) == {"a": 1.0, "b": 0.002}
    with pytest.raises(ReadError, match="gives no b"):
        read_values("a = 1\n", ["a", "b"])
    with pytest.raises(ReadError, match="twice"):
        read_values("a = 1\na = 2\n", ["a"])
    with pytest.raises(ReadError, match="no number"):
        read_values("a = 1x\n", ["a"])
    with pytest.raises(ReadError, match="'a = inf'"):
        read_values("a = inf\n", ["a"])
