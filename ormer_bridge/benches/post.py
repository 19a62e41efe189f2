"""The command line that every post script of the benches shares.

A post script reads the files its deck wrote in the run folder (--dir, default
$SIGNOFF_DIR) and prints its figures as 'name = value' for signoff. A figure that cannot be
read or is not finite fails the script with the reason, and nothing is printed then.
"""

import argparse
import os
import sys
from pathlib import Path

from . import waveform as wave
from .reader import ReadError


def run(name, compute, argv=None, errors=()):
    """Run a post script. compute(folder) returns the figures and a callable (or None) that
    writes the script's own tables once every figure is known to print."""
    parser = argparse.ArgumentParser(prog=f"ormer_bridge.benches.{name}")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the run (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print(f"{name}: no run folder; give --dir or set $SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values, finish = compute(Path(args.dir))
        lines = [f"{key} = {wave.rounded(value, 6)}" for key, value in values.items()]
    except (ReadError, wave.WaveformError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    if finish is not None:
        finish()
    print("\n".join(lines))
    return 0
