#!/usr/bin/env python3
# Extracted ring trial
"""Runs the tune bench's copy of the ring, three vtune points per deck, on an extracted netlist.

Not a sign-off. The deck holds benches/tune.sp's subcircuits and one band code at a time, with the kit's
corner libraries and the given netlist included, so a size change can be judged after extraction
in a minute instead of a whole sign-off run. Make the netlist with the record changed, then
`make gds` and `signoff extract signoff/pulsegen.toml ring`.

    python3 studies/ring_extracted.py build/extracted/ring.spice tt,slow 0,3 TAG

prints one JSON line per corner and band code, with the band's margin around 4.0 GHz.
Runs lie in build/studies/ring_extracted/TAG_CORNER_bBAND. J workers (default 2), one ngspice
thread each.
"""
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ring_decks import band_codes, subcircuits  # noqa: E402
from inucell.kit import CORNERS, pdk_root, run_deck  # noqa: E402
from inucell.measure.tune import (  # noqa: E402
    MeasureError, band_margin, peak_to_peak, pulse_window, read_wrdata, supply_current, tune_figures)


def deck(netlist, corner, band):
    process, vdd, temp, passives = CORNERS[corner]
    models = Path(pdk_root()) / "ihp-sg13g2/libs.tech/ngspice/models"
    body = subcircuits()
    codes = band_codes(band)
    text = f"""* ring on an extracted netlist ({corner}, band {band})
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passives}
.lib {models}/cornerCAP.lib cap_{passives}
.temp {temp}
.param vdd={vdd}
.include {Path(netlist).resolve()}
{body}
"""
    for point in range(3):
        text += f"xc{point} en vt{point} {codes[0]} {codes[1]} outp{point} outn{point} lop{point} lon{point} i{point} d{point} copy\n"
    text += ".options method=gear rshunt=1e9\n.control\nset num_threads=1\ntran 1p 3.3n 0 2p\n"
    for point in range(3):
        text += f"wrdata tune_{point}.dat v(outp{point})-v(outn{point}) v(en) v(i{point}) v(d{point}) v(lop{point})-v(lon{point})\n"
    return text + ".endc\n.end\n"


def run(netlist, corner, band, tag):
    run_dir = ROOT / "build" / "studies" / "ring_extracted" / f"{tag}_{corner}_b{band}"
    result = run_deck(run_dir, deck(netlist, corner, band))
    out = {"corner": corner, "band": band}

    # measure; a run that cannot be measured is reported, never counted as a figure
    try:
        points = [read_wrdata(run_dir / f"tune_{point}.dat", vectors=5) for point in range(3)]
        figures = tune_figures([(time, values[0], values[1]) for time, values in points])
        out["ghz"] = [round(figures[f"f{point}_ghz"], 3) for point in range(3)]
        out["mv"] = [round(figures[f"amp{point}_mv"]) for point in range(3)]
        out["decay_pct"] = [round(figures[f"decay{point}_pct"], 2) if f"decay{point}_pct" in figures else None
                            for point in range(3)]
        time, values = points[1]
        out["ma"] = round(supply_current(time, values[2], *pulse_window(time, values[1])), 3)
        out["driver_ma"] = round(supply_current(time, values[3], *pulse_window(time, values[1])), 3)
        out["gate_mvpp"] = [round(1e3 * peak_to_peak(time, values[4], *pulse_window(time, values[1])))
                            for time, values in points]
        margin = band_margin(figures)
        out["margin_pct"] = None if margin is None else round(100 * margin, 1)
    except MeasureError as error:
        out["error"] = str(error)
        out["ngspice_rc"] = result.returncode
    return out


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    netlist, corners, bands, tag = argv[0], argv[1].split(","), [int(b) for b in argv[2].split(",")], argv[3]
    if not Path(netlist).is_file():
        sys.exit(f"{netlist}: no such netlist; run signoff extract first")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        sys.exit(f"unknown corners {unknown}; corners are {', '.join(CORNERS)}")
    jobs = [(corner, band) for corner in corners for band in bands]
    status = 0
    with ThreadPoolExecutor(int(os.environ.get("J", "2"))) as pool:
        for out in pool.map(lambda job: run(netlist, job[0], job[1], tag), jobs):
            print(json.dumps(out), flush=True)
            status |= "error" in out
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
