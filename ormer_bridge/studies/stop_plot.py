"""Waveform plot of one stop and one restart case of the driver, for its document.

It reads the waveforms that the gating and restart benches wrote in their run folders
(gating_N.dat and restart_N.dat) and draws clk_in, stop, clk, vg and int of each case.

    python3 -m ormer_bridge.studies.stop_plot --gating DIR --gating-case N
        --restart DIR --restart-case N --out FILE.png
"""

import argparse
import sys
from pathlib import Path

from ..benches.reader import ReadError, read_table

TRACES = (("v(clk_in)", "clk_in"), ("v(stop)", "stop"), ("v(clk)", "clk"),
          ("v(xdut.vg)", "vg"), ("v(xdut.int)", "int"))


def case(path):
    data = read_table(path)
    missing = [name for name, _ in TRACES if name not in data]
    if missing:
        raise ReadError(f"{path} holds no {', '.join(missing)}")
    return data


def plot(cases, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(cases), 1, figsize=(9, 3.2 * len(cases)))
    for axis, (title, data) in zip(axes, cases):
        time = [1e9 * moment for moment in data["time"]]
        for name, label in TRACES:
            axis.plot(time, data[name], label=label, linewidth=1)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, ncol=5, loc="upper left")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.studies.stop_plot")
    parser.add_argument("--gating", type=Path, required=True)
    parser.add_argument("--gating-case", type=int, default=1)
    parser.add_argument("--restart", type=Path, required=True)
    parser.add_argument("--restart-case", type=int, default=1)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        cases = [(f"stop ({args.gating.name}, case {args.gating_case})",
                  case(args.gating / f"gating_{args.gating_case}.dat")),
                 (f"restart ({args.restart.name}, case {args.restart_case})",
                  case(args.restart / f"restart_{args.restart_case}.dat"))]
    except (ReadError, OSError) as error:
        print(f"stop_plot: {error}", file=sys.stderr)
        return 1
    plot(cases, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
