#!/usr/bin/env python3
# Tune bench post-processing

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from inucell.measure.tune import (  # noqa: E402
    MeasureError, at_target, band_margin, fmin_note, format_figure, peak_to_peak, pick_band, pulse_window,
    read_wrdata, supply_current, tune_figures, window_mean)
from inucell.records import RING  # noqa: E402

BANDS = 2 ** RING.band_bits
POINTS = 3
MIDDLE = 1


def measure(run_dir):
    """Every band's figures, the picked band, and its currents and gate figures."""
    bands, ring_ma, driver_ma, gates = [], [], [], []
    for band in range(BANDS):
        points, swings = [], []
        for k in range(POINTS):
            path = run_dir / f"tune_{band}_{k}.dat"
            time, (vdiff, en, isupply, vgates, gate_sum, idriver) = read_wrdata(path, vectors=6)
            points.append((time, vdiff, en))
            try:
                window = pulse_window(time, en)
                swings.append((1e3 * peak_to_peak(time, vgates, *window), 0.5 * window_mean(time, gate_sum, *window)))
                if k == MIDDLE:
                    ring_ma.append(supply_current(time, isupply, *window))
                    driver_ma.append(supply_current(time, idriver, *window))
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
        bands.append(tune_figures(points))
        gates.append(swings)
    return {"bands": bands, "band": pick_band(bands), "ring_ma": ring_ma, "driver_ma": driver_ma, "gates": gates}


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ".")
    result = measure(run_dir)
    bands, ring_ma, driver_ma, gates = result["bands"], result["ring_ma"], result["driver_ma"], result["gates"]

    # Print each band code at its three vtune points
    for band, figures in enumerate(bands):
        for k in range(POINTS):
            print(format_figure(f"b{band}_f{k}_ghz", figures[f"f{k}_ghz"]))
            print(format_figure(f"b{band}_amp{k}_mv", figures[f"amp{k}_mv"]))
            print(format_figure(f"b{band}_gate{k}_mv", gates[band][k][0]))
        print(format_figure(f"b{band}_ma{MIDDLE}", ring_ma[band]))
        print(format_figure(f"b{band}_driver_ma{MIDDLE}", driver_ma[band]))
        note = fmin_note([figures[f"f{k}_ghz"] for k in range(POINTS)])
        if note:
            print(f"band {band}: {note}")

    # The band the search picks, and its range
    band = result["band"]
    picked = bands[band]
    print(f"band = {band}")
    names = [f"f{k}_ghz" for k in range(POINTS)] + [f"amp{k}_mv" for k in range(POINTS)]
    names += ["fmax_ghz", "fmin_ghz", "tuning_ratio"]
    for name in names:
        if name in picked:
            print(format_figure(name, picked[name]))
    print(format_figure("ring_ma", ring_ma[band]))
    print(format_figure("driver_ma", driver_ma[band]))

    # Switch gates' swing and common mode at 4.0 GHz in the picked band
    frequencies = [picked[f"f{k}_ghz"] for k in range(POINTS)]
    swing = at_target(frequencies, [gates[band][k][0] for k in range(POINTS)])
    common = at_target(frequencies, [gates[band][k][1] for k in range(POINTS)])
    if swing is None:
        print("no gate figures: the picked band does not tune through 4.0 GHz")
    else:
        print(format_figure("gate_mvpp", swing))
        print(format_figure("gate_cm_v", common))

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
