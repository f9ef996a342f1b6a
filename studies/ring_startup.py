#!/usr/bin/env python3
# Extracted ring start-up trial
"""Runs one copy of the tune bench's ring from the off state, en driven by a kit buffer, on an extracted netlist.

Not a sign-off. The deck is the start-up bench's (ring_decks.startup_deck) at a given band and vtune,
with the kit's corner libraries and the given netlist included, so that a change to the ring's start
can be judged after extraction in a minute instead of a whole sign-off run. The enable comes from an
ideal 20 ps ramp into the kit buffer DRIVER (sg13g2_buf_2 and the like), or straight from the ramp
when DRIVER is "ramp".

    python3 studies/ring_startup.py NETLIST CORNER:BAND:VTUNE[,...] DRIVER[,...] TAG

prints one JSON line a case: the start-up figure as benches/startup.py reads it, the settled
carrier and amplitude, the first half-cycle peaks over the settled amplitude, and when the tails'
gate vbg reaches 90% and 98% of its value at the end of the pulse, in settled periods after the
enable's 50% crossing at the en pin. Runs lie in build/studies/ring_startup/TAG_CORNER_bBAND_VTUNE_DRIVER.
J workers (default 2), one ngspice thread each.
"""
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ring_decks import read_start, startup_deck  # noqa: E402
from inucell.kit import CORNERS, corner_header, run_deck  # noqa: E402
from inucell.measure.startup import _half_cycles, startup_figures  # noqa: E402
from inucell.measure.tune import MeasureError, pulse_window  # noqa: E402

PULSE_NS = 5.0


PROBES = ("v(xcs.xring.vbg)", "v(xcs.xring.kickg)", "v(xcs.xring.enb)")


def deck(netlist, corner, band, vtune, driver):
    """The start-up bench's deck at a corner of the kit's libraries, with the tails' gate, the kick's
    gate and enb probed; driver "ramp" drives en from the ideal pulse itself."""
    title = f"ring start-up on an extracted netlist ({corner}, band {band}, vtune {vtune} V, en from {driver})"
    return startup_deck(title, corner_header(corner), str(Path(netlist).resolve()), band, vtune, PULSE_NS,
                        driver=None if driver == "ramp" else driver, probes=PROBES)


def crossing(time, wave, level, after):
    """First time after `after` at which wave reaches level, interpolated from the sample before it;
    that sample's own time when it is the first after `after` or the wave already stood at level
    there. None when it never does."""
    index = np.flatnonzero((time > after) & (wave >= level))
    if not index.size:
        return None
    k = int(index[0])
    if k == 0 or time[k - 1] <= after:
        return float(time[k])
    return float(time[k - 1] + (level - wave[k - 1]) / (wave[k] - wave[k - 1]) * (time[k] - time[k - 1]))


def run(netlist, corner, band, vtune, driver, tag):
    name = f"{tag}_{corner}_b{band}_{vtune}_{driver}"
    run_dir = ROOT / "build" / "studies" / "ring_startup" / name
    result = run_deck(run_dir, deck(netlist, corner, band, vtune, driver))
    out = {"corner": corner, "band": band, "vtune": vtune, "driver": driver}
    try:
        time, (vdiff, en, *_, vbg, kickg, enb) = read_start(run_dir, probes=len(PROBES))
        figures, reason = startup_figures(time, vdiff, en)
        if reason:
            out["reason"] = reason
        for key in ("cycles_to_90pct", "carrier_ghz", "settled_mv", "decay_pct"):
            if key in figures:
                out[key] = round(figures[key], 3)
        t_start, t_stop = pulse_window(time, en)
        period = 1e-9 / figures["carrier_ghz"]
        _, _, peaks, peak_times = _half_cycles(time, vdiff, t_start, t_stop)
        out["peaks"] = [round(1e3 * peak / figures["settled_mv"], 3) for peak in peaks[:8]]
        out["peak_cycles"] = [round((t - t_start) / period, 2) for t in peak_times[:8]]
        final = float(vbg[np.flatnonzero(time <= t_stop)[-1]])
        for share in (0.9, 0.98):
            reach = crossing(time, vbg, share * final, t_start - 1e-9)
            out[f"vbg{round(100 * share)}_cycles"] = None if reach is None else round((reach - t_start) / period, 2)
        release = np.flatnonzero((time > t_start) & (kickg < 0.5 * float(np.max(kickg))))
        low = np.flatnonzero((time > t_start) & (enb < 0.5 * float(np.max(enb))))
        out["enb_half_ps"] = round(1e12 * (time[low[0]] - t_start)) if low.size else None
        out["kick_off_cycles"] = round((time[release[0]] - t_start) / period, 2) if release.size else None
    except (MeasureError, KeyError, OSError) as error:
        out["error"] = str(error)
        out["ngspice_rc"] = result.returncode
    return out


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    netlist, cases, drivers, tag = argv[0], argv[1].split(","), argv[2].split(","), argv[3]
    if not Path(netlist).is_file():
        sys.exit(f"{netlist}: no such netlist; run signoff extract first")
    jobs = []
    for case in cases:
        parts = case.split(":")
        try:
            if len(parts) != 3 or parts[0] not in CORNERS:
                raise ValueError
            band, vtune = int(parts[1]), float(parts[2])
        except ValueError:
            sys.exit(f"{case}: expected CORNER:BAND:VTUNE with a corner of {', '.join(CORNERS)}, "
                     "a whole band number and vtune in volts")
        for driver in drivers:
            jobs.append((parts[0], band, vtune, driver))
    status = 0
    with ThreadPoolExecutor(int(os.environ.get("J", "2"))) as pool:
        for out in pool.map(lambda job: run(netlist, *job, tag), jobs):
            print(json.dumps(out), flush=True)
            status |= "error" in out
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
