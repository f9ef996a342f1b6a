#!/usr/bin/env python3
# Start-up bench
"""Ring start-up at the band and vtune that the tune bench picks for 4.0 GHz.

Run by sign-off once a corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD
set. The tune deck runs first, unchanged, and its own measurement picks the band; vtune for
4.0 GHz is interpolated between that band's points. One copy of the ring, with its switch pair,
then runs a 5 ns pulse at that band and vtune, and the start-up is measured on its output. The
count read off the analytic-signal envelope is printed beside the figure as a cross-check; it
does not gate, because a ring whose peaks dwell just under 90% for a cycle can put the two a
cycle apart (the fast corner did, at 2.17 and 1.15 cycles).

    python3 benches/startup.py [--band B --vtune V]

skips the search with a band and vtune of your own, for trials.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tune_post  # noqa: E402
from inucell.measure.startup import envelope_agrees, envelope_cycles, startup_figures  # noqa: E402
from inucell.measure.tune import MeasureError, at_target, format_figure, read_wrdata  # noqa: E402

TUNE_DECK = ROOT / "benches" / "tune.sp"
PULSE_NS = 5.0
ENABLE_NS = 0.3
VTUNE_MARGIN = 0.2


class BenchError(RuntimeError):
    """A simulation that did not run or a search that found no setting."""


def _environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by sign-off: {', '.join(missing)} unset")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def _preamble(title, header, netlist):
    """Title, corner and cells: the header and netlist as files to include, or as text."""
    lines = [f"* {title}"]
    for part in (header, netlist):
        lines.append(f".include {part}" if Path(part).is_file() else part)
    return "\n".join(lines) + "\n"


def _run(folder, text):
    """Run one deck in its own folder; a failed run stops the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    kit = os.environ.get("PDK_ROOT", "")
    spiceinit = Path(kit) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit or not spiceinit.is_file():
        raise BenchError(f"no kit .spiceinit under PDK_ROOT={kit!r}; the models' OSDI files load from it")
    shutil.copy(spiceinit, folder)
    env = dict(os.environ, PDK="ihp-sg13g2")
    print(f"startup: running {folder.name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode}); see ngspice.out there")


def search(folder, header, netlist, vdd):
    """The tune bench's band and the vtune for 4.0 GHz in it."""
    body = TUNE_DECK.read_text().split("\n", 1)[1]
    _run(folder, _preamble("start-up bench: band search", header, netlist) + body)
    result = tune_post.measure(folder)
    band = result["band"]
    figures = result["bands"][band]
    frequencies = [figures[f"f{k}_ghz"] for k in range(tune_post.POINTS)]
    vtune = at_target(frequencies, [VTUNE_MARGIN, vdd / 2, vdd - VTUNE_MARGIN])
    if vtune is None:
        listing = ", ".join(f"{value:.3f}" for value in frequencies)
        raise BenchError(f"band {band} does not tune through 4.0 GHz ({listing} GHz)")
    return band, vtune


def startup_deck(header, netlist, band, vtune):
    """One copy of the tune bench's ring at one band and vtune, for a longer pulse."""
    body = TUNE_DECK.read_text().split("\n", 1)[1].split("* band 0:")[0]
    enable = f"Ven en 0 pulse(0 {{vdd}} {ENABLE_NS}n 20p 20p {PULSE_NS}n 20n)"
    body, count = re.subn(r"^Ven en 0 pulse\(.*\)$", enable, body, flags=re.M)
    if count != 1:
        raise BenchError(f"{TUNE_DECK}: no single Ven line to lengthen")
    codes = ("bhi" if band & 1 else "blo", "bhi" if band & 2 else "blo")
    stop = ENABLE_NS + PULSE_NS + 0.2
    return (_preamble(f"start-up bench: band {band}, vtune {vtune:.4f} V", header, netlist) + body
            + f"Vts vts 0 {vtune:.6f}\n"
            + f"xc en vts {codes[0]} {codes[1]} outp outn lop lon isup idrv copy\n"
            + ".options method=gear rshunt=1e9 klu\n.control\nset num_threads=1\n"
            + f"tran 1p {stop:.2f}n 0 2p\nwrdata startup.dat v(outp)-v(outn) v(en)\n.endc\n.end\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring start-up at the tune bench's setting for 4.0 GHz")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vtune", type=float)
    args = parser.parse_args(argv)
    if (args.band is None) != (args.vtune is None):
        parser.error("give --band and --vtune together, or neither")
    header, netlist, vdd = _environment()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ".")

    # Pick the band and vtune as the tune bench does
    if args.band is None:
        band, vtune = search(run_dir / "search", header, netlist, vdd)
    else:
        band, vtune = args.band, args.vtune
    print(f"band = {band}")
    print(format_figure("vtune_v", vtune, digits=4))

    # Run the start-up pulse and measure it
    folder = run_dir / "start"
    _run(folder, startup_deck(header, netlist, band, vtune))
    time, (vdiff, en) = read_wrdata(folder / "startup.dat", vectors=2)
    figures, reason = startup_figures(time, vdiff, en)
    for name in ("settled_mv", "carrier_ghz", "decay_pct"):
        if name in figures:
            print(format_figure(name, figures[name], digits=2 if name == "decay_pct" else 3))
    print(f"half_cycles = {figures['half_cycles']}")
    if reason:
        print(f"startup: {reason}", file=sys.stderr)
        return 1

    # Print the analytic-signal envelope's count beside the figure
    cycles = figures["cycles_to_90pct"]
    print(format_figure("cycles_to_90pct", cycles))
    envelope = envelope_cycles(time, vdiff, en)
    if envelope is None:
        print("startup: the envelope gives no count", file=sys.stderr)
        return 1
    print(format_figure("envelope_cycles", envelope))
    print(f"envelope_agrees = {int(envelope_agrees(cycles, envelope))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
