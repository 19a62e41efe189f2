from ormer_bridge.studies import stop_plot

HEADER = "time v(clk_in) v(stop) v(clk) v(xdut.vg) v(xdut.int)\n"


def write(path, header=HEADER):
    rows = "".join(f"{index * 1e-12} 1.2 0 0.1 1.2 1.1\n" for index in range(4))
    path.write_text(header + rows)


def test_plot_is_written_from_both_cases(tmp_path):
    write(tmp_path / "gating_2.dat")
    write(tmp_path / "restart_1.dat")
    out = tmp_path / "stop.png"
    assert stop_plot.main(["--gating", str(tmp_path), "--gating-case", "2", "--restart",
                           str(tmp_path), "--out", str(out)]) == 0
    assert out.stat().st_size > 1000


def test_missing_case_or_trace_fails(tmp_path, capsys):
    write(tmp_path / "gating_1.dat")
    out = tmp_path / "stop.png"
    assert stop_plot.main(["--gating", str(tmp_path), "--restart", str(tmp_path),
                           "--out", str(out)]) == 1
    assert "restart_1.dat" in capsys.readouterr().err
    (tmp_path / "restart_1.dat").write_text(HEADER.replace(" v(xdut.int)", "") + "".join(
        f"{index * 1e-12} 1.2 0 0.1 1.2\n" for index in range(4)))
    assert stop_plot.main(["--gating", str(tmp_path), "--restart", str(tmp_path),
                           "--out", str(out)]) == 1
    assert "v(xdut.int)" in capsys.readouterr().err
    assert not out.exists()
