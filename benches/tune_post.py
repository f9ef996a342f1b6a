#!/usr/bin/env python3
# Tune bench post-processing

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from inucell.measure.tune import (  # noqa: E402
    MeasureError, fmin_note, format_figure, read_wrdata, tune_figures)

POINTS = 3


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ".")

    # Read one waveform file per vtune point
    points = []
    for k in range(POINTS):
        path = run_dir / f"tune_{k}.dat"
        time, (vdiff, en) = read_wrdata(path)
        print(f"read {path} ({time.size} samples)")
        points.append((time, vdiff, en))

    # Measure and print the figures
    figures = tune_figures(points)
    names = [f"f{k}_ghz" for k in range(POINTS)] + [f"amp{k}_mv" for k in range(POINTS)]
    names += ["fmax_ghz", "fmin_ghz", "tuning_ratio"]
    for name in names:
        if name in figures:
            print(format_figure(name, figures[name]))

    # Say why fmin is missing
    note = fmin_note([figures[f"f{k}_ghz"] for k in range(POINTS)])
    if note:
        print(note)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"tune_post: {error}", file=sys.stderr)
        sys.exit(1)
