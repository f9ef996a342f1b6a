#!/usr/bin/env python3
# Start-up bench
"""Ring start-up at 4.0 GHz in the band that the tune bench picks, run by sign-off once a corner.

The tune bench's band search runs first (benches/tune.py, the same runs). In the band it picks,
vtune for 4.0 GHz is interpolated between the two points around it, and one copy of the ring then
runs there for a 5 ns pulse, started from the off state with its en driven by the kit buffer
ring_decks.ENABLE_DRIVER, as the pulse generator's logic will drive it. The tuning curve is not
straight between its points, so while the copy's carrier is more than CARRIER_TOLERANCE off
4.0 GHz, vtune is interpolated again with that run as a point, up to START_RUNS runs, and the
figure is read on the run whose carrier lies nearest 4.0 GHz. The count read off the
analytic-signal envelope is printed beside the figure as a cross-check; it does not gate, because
a ring whose peaks dwell just under 90% for a cycle can put the two a cycle apart.

    python3 benches/startup.py --measure FOLDER --vdd VDD

measures the runs already in FOLDER, made at VDD, without simulating.
"""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ring_decks import (  # noqa: E402
    ENABLE_DRIVER, START_FILE, BenchError, deck, environment, read_start, run, startup_deck, vtune_points)
from tune import search  # noqa: E402
from inucell.measure.startup import envelope_agrees, envelope_cycles, startup_figures  # noqa: E402
from inucell.measure.tune import TARGET_GHZ, MeasureError, at_target, format_figure, nearest_copy  # noqa: E402

PULSE_NS = 5.0
RUN = "start{}"
START_RUNS = 3
CARRIER_TOLERANCE = 0.005
VTSET = re.compile(r"^Vtset vtset 0 (\S+)$", re.M)


def tune_points(result, vdd):
    """The picked band and its (vtune, GHz) points; raises MeasureError when no band oscillates."""
    band = result["band"]
    if band is None:
        raise MeasureError("no band oscillates at the middle of vtune, so no start-up figure")
    figures = result["bands"][band]
    return band, [(vtune, figures.get(f"f{k}_ghz", 0.0)) for k, vtune in enumerate(vtune_points(vdd))]


def next_vtune(points):
    """vtune for 4.0 GHz, interpolated between the two points around it; None when they do not bracket it."""
    points = sorted(points)
    return at_target([ghz for _, ghz in points], [vtune for vtune, _ in points])


def measure_run(folder, vtune):
    """One start-up run's figures and reason; the deck's vtune must be vtune."""
    folder = Path(folder)
    deck_path = folder / "deck.sp"
    try:
        found = VTSET.findall(deck_path.read_text())
    except OSError as error:
        raise MeasureError(f"{deck_path}: {error.strerror}") from None
    if len(found) != 1 or abs(float(found[0]) - vtune) > 5e-5:
        raise MeasureError(f"{deck_path}: the start-up copy's vtune is {found or 'not set'}, where the bench "
                           f"asks for {vtune:.4f} V")
    time, (vdiff, en, *_) = read_start(folder)
    try:
        figures, reason = startup_figures(time, vdiff, en)
    except MeasureError as error:
        raise MeasureError(f"{folder / START_FILE}: {error}") from None
    return {"vtune": vtune, "figures": figures, "reason": reason, "wave": (time, vdiff, en)}


def settle(folder, band, points, simulate=None):
    """The start-up runs, from the linear guess until a carrier lies within CARRIER_TOLERANCE of
    4.0 GHz, START_RUNS runs at most; returns them in the order they ran.

    simulate(run_folder, vtune) runs one; None measures what folder already holds, and then the
    runs found must be exactly the ones asked for.
    """
    folder = Path(folder)
    vtune = next_vtune(points)
    if vtune is None:
        listing = ", ".join(f"{ghz:.3f}" for _, ghz in points)
        raise MeasureError(f"band {band} does not tune through 4.0 GHz ({listing} GHz), so no start-up figure")
    runs = []
    while True:
        run_folder = folder / RUN.format(len(runs) + 1)
        if simulate:
            simulate(run_folder, vtune)
        elif not run_folder.is_dir():
            raise MeasureError(f"{run_folder}: the bench needs this start-up run, at {vtune:.4f} V, and it is missing")
        runs.append(measure_run(run_folder, vtune))
        figures = runs[-1]["figures"]
        if "carrier_ghz" not in figures or abs(figures["carrier_ghz"] / TARGET_GHZ - 1) <= CARRIER_TOLERANCE:
            break
        if len(runs) == START_RUNS:
            break
        points = points + [(vtune, figures["carrier_ghz"])]
        vtune = next_vtune(points)
        if vtune is None:
            break
    extra = folder / RUN.format(len(runs) + 1)
    if not simulate and extra.is_dir():
        raise MeasureError(f"{extra}: a start-up run that the bench does not ask for")
    return runs


def report(band, runs):
    """The bench's lines, and whether the figure and its cross-check could be read."""
    lines = [f"band = {band}"]
    for number, run_ in enumerate(runs, start=1):
        carrier = run_["figures"].get("carrier_ghz")
        lines.append(f"start run {number}: vtune {run_['vtune']:.4f} V, carrier "
                     + ("none" if carrier is None else f"{carrier:.3f} GHz"))
    # the run nearest 4.0 GHz by ratio, the earlier on a tie; the last when none has a carrier
    index = nearest_copy([run_["figures"].get("carrier_ghz") for run_ in runs])
    picked = runs[-1 if index is None else index]
    figures, reason = picked["figures"], picked["reason"]
    lines += [f"start_runs = {len(runs)}", format_figure("vtune_v", picked["vtune"], digits=4),
              f"enable_driver: {ENABLE_DRIVER}"]
    for name in ("carrier_ghz", "settled_mv", "decay_pct"):
        if name in figures:
            lines.append(format_figure(name, figures[name], digits=2 if name == "decay_pct" else 3))
    lines.append(f"half_cycles = {figures['half_cycles']}")
    if reason:
        lines.append(reason)
        return lines, False
    cycles = figures["cycles_to_90pct"]
    lines.append(format_figure("cycles_to_90pct", cycles))
    envelope = envelope_cycles(*picked["wave"])
    if envelope is None:
        lines.append("the envelope gives no count")
        return lines, False
    lines.append(format_figure("envelope_cycles", envelope))
    lines.append(f"envelope_agrees = {int(envelope_agrees(cycles, envelope))}")
    return lines, True


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring start-up at 4.0 GHz in the band the tune bench picks")
    parser.add_argument("--measure", metavar="FOLDER", help="measure the runs in FOLDER without simulating")
    parser.add_argument("--vdd", type=float, help="VDD of the runs in FOLDER (with --measure)")
    args = parser.parse_args(argv)

    # Measure finished runs, or run the band search and then the start-up copy under sign-off
    if args.measure:
        if args.vdd is None:
            parser.error("--measure needs --vdd, which sets the vtune points")
        folder, vdd = Path(args.measure), args.vdd
        band, points = tune_points(search(folder), vdd)
        runs = settle(folder, band, points)
    else:
        header, netlist, vdd = environment()
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".")

        def simulate(run_folder, settings):
            listing = ", ".join(f"band {band} point {point}" for band, point in settings)
            run(run_folder, deck(f"start-up bench, band search: {listing}", header, netlist, settings))

        band, points = tune_points(search(folder, simulate), vdd)

        def start(run_folder, vtune):
            title = f"start-up bench: band {band}, vtune {vtune:.4f} V, en from {ENABLE_DRIVER}"
            run(run_folder, startup_deck(title, header, netlist, band, vtune, PULSE_NS))

        runs = settle(folder, band, points, start)

    lines, readable = report(band, runs)
    print("\n".join(lines))
    if not readable:
        print(f"startup: {lines[-1]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
