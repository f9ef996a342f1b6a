#!/usr/bin/env python3
# Tune bench post-processing

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from inucell.measure.tune import (  # noqa: E402
    MeasureError, band_margin, fmin_note, format_figure, pick_band, pulse_window, read_wrdata,
    supply_current, tune_figures)
from inucell.records import RING  # noqa: E402

BANDS = 2 ** RING.band_bits
POINTS = 3
MIDDLE = 1


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ".")

    # Measure each band code at its three vtune points
    bands = []
    currents = []
    for band in range(BANDS):
        points = []
        for k in range(POINTS):
            path = run_dir / f"tune_{band}_{k}.dat"
            time, (vdiff, en, isupply) = read_wrdata(path, vectors=3)
            points.append((time, vdiff, en))
            if k == MIDDLE:
                try:
                    currents.append(supply_current(time, isupply, *pulse_window(time, en)))
                except MeasureError as error:
                    raise MeasureError(f"{path}: {error}") from None
        figures = tune_figures(points)
        bands.append(figures)
        for k in range(POINTS):
            print(format_figure(f"b{band}_f{k}_ghz", figures[f"f{k}_ghz"]))
            print(format_figure(f"b{band}_amp{k}_mv", figures[f"amp{k}_mv"]))
        print(format_figure(f"b{band}_ma{MIDDLE}", currents[band]))
        note = fmin_note([figures[f"f{k}_ghz"] for k in range(POINTS)])
        if note:
            print(f"band {band}: {note}")

    # The band the search picks, and its range
    band = pick_band(bands)
    picked = bands[band]
    print(f"band = {band}")
    names = [f"f{k}_ghz" for k in range(POINTS)] + [f"amp{k}_mv" for k in range(POINTS)]
    names += ["fmax_ghz", "fmin_ghz", "tuning_ratio"]
    for name in names:
        if name in picked:
            print(format_figure(name, picked[name]))
    print(format_figure("ring_ma", currents[band]))

    # Print the decay of each fitted point
    for k in range(POINTS):
        name = f"decay{k}_pct"
        if name in picked:
            print(format_figure(name, picked[name], digits=2))

    # Report the margin around the target
    margin = band_margin(picked)
    if margin is not None:
        print(format_figure("margin_pct", 100.0 * margin))
    else:
        print("no fmin in any band: " + fmin_note([picked[f"f{k}_ghz"] for k in range(POINTS)]))

    # Whole range over all bands, where both of its ends oscillate
    low, high = bands[0].get("fmin_ghz"), bands[-1].get("fmax_ghz")
    if low and high:
        print(format_figure("range_ratio", high / low))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"tune_post: {error}", file=sys.stderr)
        sys.exit(1)
