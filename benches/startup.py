#!/usr/bin/env python3
# Start-up bench
"""Ring start-up at the middle of vtune, run by sign-off once a corner.

benches/tune.sp runs once with a 5 ns enable pulse, one copy a band code. Each copy's settled
carrier is printed, and the start-up figure is read on the copy whose carrier lies nearest
4.0 GHz among those that hold their amplitude. The count read off the analytic-signal envelope
is printed beside the figure as a cross-check; it does not gate, because a ring whose peaks dwell
just under 90% for a cycle can put the two a cycle apart (the fast corner did, at 2.17 and 1.15
cycles).

    python3 benches/startup.py --measure FOLDER

measures a run already in FOLDER without simulating.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ring_decks import BANDS, MIDDLE, BenchError, deck, environment, read_copy, run  # noqa: E402
from inucell.measure.startup import envelope_agrees, envelope_cycles, startup_figures  # noqa: E402
from inucell.measure.tune import MeasureError, format_figure, nearest_copy  # noqa: E402

PULSE_NS = 5.0
RUN = "start"


def measure(folder):
    """Each copy's start-up figures and reason, and the copy picked (None when no copy holds)."""
    copies = []
    for band in range(BANDS):
        path = Path(folder) / f"tune_{band}_{MIDDLE}.dat"
        time, (vdiff, en, *_) = read_copy(folder, band, MIDDLE)
        try:
            figures, reason = startup_figures(time, vdiff, en)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        copies.append({"figures": figures, "reason": reason, "wave": (time, vdiff, en)})
    carriers = [copy["figures"]["carrier_ghz"] if copy["reason"] is None else 0.0 for copy in copies]
    return copies, nearest_copy(carriers)


def report(copies, picked):
    """The bench's lines, and whether the cross-check could be read."""
    lines = []

    # Every copy's settled carrier
    for band, copy in enumerate(copies):
        figures = copy["figures"]
        for name in ("carrier_ghz", "settled_mv", "decay_pct"):
            if name in figures:
                lines.append(format_figure(f"b{band}_{name}", figures[name], digits=2 if name == "decay_pct" else 3))
        if copy["reason"]:
            lines.append(f"band {band}: {copy['reason']}")
    if picked is None:
        lines.append("no start-up figure: no copy holds its amplitude")
        return lines, True

    # The copy nearest 4.0 GHz, and its figure
    figures = copies[picked]["figures"]
    lines.append(f"band = {picked}")
    for name in ("settled_mv", "carrier_ghz", "decay_pct"):
        lines.append(format_figure(name, figures[name], digits=2 if name == "decay_pct" else 3))
    lines.append(f"half_cycles = {figures['half_cycles']}")
    cycles = figures["cycles_to_90pct"]
    lines.append(format_figure("cycles_to_90pct", cycles))

    # Print the analytic-signal envelope's count beside it
    envelope = envelope_cycles(*copies[picked]["wave"])
    if envelope is None:
        lines.append("the envelope gives no count")
        return lines, False
    lines.append(format_figure("envelope_cycles", envelope))
    lines.append(f"envelope_agrees = {int(envelope_agrees(cycles, envelope))}")
    return lines, True


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring start-up at the middle of vtune, nearest 4.0 GHz")
    parser.add_argument("--measure", metavar="FOLDER", help="measure the run in FOLDER without simulating")
    args = parser.parse_args(argv)

    # Run the four copies for one long pulse, unless a finished run is measured
    if args.measure:
        folder = Path(args.measure)
    else:
        header, netlist, vdd = environment()
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".") / RUN
        settings = [(band, MIDDLE) for band in range(BANDS)]
        run(folder, deck(f"start-up bench: {PULSE_NS} ns pulse", header, netlist, settings, PULSE_NS))
        print(format_figure("vtune_v", vdd / 2, digits=4))

    lines, readable = report(*measure(folder))
    print("\n".join(lines))
    if not readable:
        print("startup: the envelope gives no count", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
