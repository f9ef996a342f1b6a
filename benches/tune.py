#!/usr/bin/env python3
# Tune bench
"""Ring tuning range in the band that a band search picks, run by sign-off once a corner.

The first run is benches/tune.sp, one copy a band code at the middle of vtune. The band whose
middle lies nearest 4.0 GHz and the next one up then run at both ends of vtune, and the search
widens one band at a time until the band with the most to spare around 4.0 GHz is known. That
band's figures are printed as the rows read them.

    python3 benches/tune.py --measure FOLDER

measures the runs already in FOLDER (one made by sign-off, say) without simulating.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ring_decks import BANDS, MIDDLE, POINTS, BenchError, deck, environment, read_copy, run  # noqa: E402
from inucell.measure.tune import (  # noqa: E402
    MeasureError, at_target, band_margin, bands_to_run, fmin_note, format_figure, frequency, peak_to_peak,
    pick_band, pulse_window, supply_current, tune_figures, window_mean)

SEARCH = "search"
ENDS = "ends{}"
ENDS_POINTS = (0, POINTS - 1)


def measure_copy(folder, band, point):
    """Frequency, amplitude, gate swing and common mode, and (at the middle) both supply currents."""
    path = Path(folder) / f"tune_{band}_{point}.dat"
    time, (vdiff, en, isupply, vgates, gate_sum, idriver) = read_copy(folder, band, point)
    try:
        window = pulse_window(time, en)
        value, amplitude, _, decay = frequency(time, vdiff, *window)
        result = {"point": (time, vdiff, en), "ghz": value / 1e9, "mv": 1e3 * amplitude, "decay": decay,
                  "gate_mvpp": 1e3 * peak_to_peak(time, vgates, *window),
                  "gate_cm_v": 0.5 * window_mean(time, gate_sum, *window)}
        if point == MIDDLE:
            result["ring_ma"] = supply_current(time, isupply, *window)
            result["driver_ma"] = supply_current(time, idriver, *window)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return result


def ends_folders(run_dir):
    """The end-point runs in run_dir, in the order they ran."""
    folders = []
    while (Path(run_dir) / ENDS.format(len(folders) + 1)).is_dir():
        folders.append(Path(run_dir) / ENDS.format(len(folders) + 1))
    return folders


def search(run_dir, simulate=None):
    """Every copy's figures and the band search's result.

    simulate(folder, settings) runs one deck of (band, point) copies; None measures what run_dir
    already holds, and then the runs found must be exactly the ones the search asks for.
    """
    run_dir = Path(run_dir)
    if simulate:
        simulate(run_dir / SEARCH, [(band, MIDDLE) for band in range(BANDS)])
    middles = {band: measure_copy(run_dir / SEARCH, band, MIDDLE) for band in range(BANDS)}
    carriers = [middles[band]["ghz"] for band in range(BANDS)]

    # Run the end points of the bands the search asks for, until it is settled
    copies, measured, runs = {}, {}, 0
    found = None if simulate else ends_folders(run_dir)
    while True:
        pending = bands_to_run(carriers, measured)
        if not pending:
            break
        runs += 1
        folder = run_dir / ENDS.format(runs)
        if simulate:
            simulate(folder, [(band, point) for band in pending for point in ENDS_POINTS])
        elif runs > len(found):
            raise MeasureError(f"{folder}: the band search needs this run of bands {pending}, and it is missing")
        for band in pending:
            copies[band] = {MIDDLE: middles[band]}
            copies[band].update({point: measure_copy(folder, band, point) for point in ENDS_POINTS})
            measured[band] = tune_figures([copies[band][point]["point"] for point in range(POINTS)])
    if found is not None and len(found) > runs:
        raise MeasureError(f"{found[runs]}: a run that the band search does not ask for")
    band = pick_band(measured) if measured else None
    return {"middles": middles, "copies": copies, "bands": measured, "band": band, "runs": runs}


def report(result):
    """The bench's figures, as `name = number` lines and notes."""
    middles, copies, bands, band = result["middles"], result["copies"], result["bands"], result["band"]
    lines = []

    # Every band's middle point, and the ends of each band that ran
    for code in range(BANDS):
        for point in range(POINTS):
            if point == MIDDLE or code in copies:
                figures = middles[code] if point == MIDDLE else copies[code][point]
                lines.append(format_figure(f"b{code}_f{point}_ghz", figures["ghz"]))
                lines.append(format_figure(f"b{code}_amp{point}_mv", figures["mv"]))
                lines.append(format_figure(f"b{code}_gate{point}_mv", figures["gate_mvpp"]))
        lines.append(format_figure(f"b{code}_ma{MIDDLE}", middles[code]["ring_ma"]))
        lines.append(format_figure(f"b{code}_driver_ma{MIDDLE}", middles[code]["driver_ma"]))
        if code in bands:
            note = fmin_note([bands[code][f"f{point}_ghz"] for point in range(POINTS)])
            if note:
                lines.append(f"band {code}: {note}")
    lines.append(f"end_point_runs = {result['runs']}")

    # A ring that oscillates in no band stops after the first run
    if band is None:
        lines.append(format_figure("fmax_ghz", 0.0))
        lines.append("no band oscillates at the middle of vtune, so no end point was run")
        return lines

    # The band the search picks, and its range
    picked = bands[band]
    lines.append(f"band = {band}")
    names = [f"f{k}_ghz" for k in range(POINTS)] + [f"amp{k}_mv" for k in range(POINTS)]
    names += ["fmax_ghz", "fmin_ghz", "tuning_ratio"]
    lines += [format_figure(name, picked[name]) for name in names if name in picked]
    lines.append(format_figure("ring_ma", middles[band]["ring_ma"]))
    lines.append(format_figure("driver_ma", middles[band]["driver_ma"]))

    # Switch gates' swing and common mode at 4.0 GHz in the picked band
    frequencies = [picked[f"f{k}_ghz"] for k in range(POINTS)]
    swing = at_target(frequencies, [copies[band][k]["gate_mvpp"] for k in range(POINTS)])
    common = at_target(frequencies, [copies[band][k]["gate_cm_v"] for k in range(POINTS)])
    if swing is None:
        lines.append("no gate figures: the picked band does not tune through 4.0 GHz")
    else:
        lines.append(format_figure("gate_mvpp", swing))
        lines.append(format_figure("gate_cm_v", common))

    # Print the decay of each fitted point, and the margin around the target
    for k in range(POINTS):
        if f"decay{k}_pct" in picked:
            lines.append(format_figure(f"decay{k}_pct", picked[f"decay{k}_pct"], digits=2))
    margin = band_margin(picked)
    if margin is not None:
        lines.append(format_figure("margin_pct", 100.0 * margin))
    else:
        lines.append("no fmin in any band: " + fmin_note(frequencies))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring tuning range in the band a band search picks")
    parser.add_argument("--measure", metavar="FOLDER", help="measure the runs in FOLDER without simulating")
    args = parser.parse_args(argv)

    # Measure finished runs, or run the search under sign-off
    if args.measure:
        result = search(args.measure)
    else:
        header, netlist, _ = environment()

        def simulate(folder, settings):
            listing = ", ".join(f"band {band} point {point}" for band, point in settings)
            run(folder, deck(f"tune bench: {listing}", header, netlist, settings))

        result = search(os.environ.get("SIGNOFF_DIR") or ".", simulate)
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
