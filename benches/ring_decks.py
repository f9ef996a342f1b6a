# Ring bench decks

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from inucell.measure.tune import read_wrdata  # noqa: E402
from inucell.records import RING  # noqa: E402

TUNE_DECK = ROOT / "benches" / "tune.sp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BANDS = 2 ** RING.band_bits
POINTS = 3
MIDDLE = 1
# the tune deck's vtlow and the distance of vthigh under VDD; vtmid is VDD / 2
VTUNE_EDGE = 0.2
# the kit buffer that drives the start-up copy's en, as the pulse generator's logic will
ENABLE_DRIVER = "sg13g2_buf_2"
START_FILE = "start.dat"
ENABLE_NS = 0.3
WINDOW_NS = 2.8
VECTORS = ("v(outp{c})-v(outn{c})", "v(en)", "v(i{c})", "v(lop{c})-v(lon{c})", "v(lop{c})+v(lon{c})",
           "v(d{c})")
OPTIONS = ".options method=gear rshunt=1e9 klu"


class BenchError(RuntimeError):
    """A simulation that did not run, or a deck that cannot be written."""


def environment():
    """Header, netlist and VDD that sign-off hands a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by sign-off: {', '.join(missing)} unset")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def vtune_points(vdd):
    """The tune deck's vtune points, low end first: vtlow, vtmid and vthigh."""
    return (VTUNE_EDGE, vdd / 2, vdd - VTUNE_EDGE)


def band_codes(band):
    """Sources on the copy's band0 and band1 ports; band0 is the low bit."""
    return ("bhi" if band & 1 else "blo", "bhi" if band & 2 else "blo")


def subcircuits(deck=TUNE_DECK):
    """The tune deck's parameters, sources and subcircuits: all between its title and its copies."""
    text = Path(deck).read_text()
    if "\n* copies" not in text:
        raise BenchError(f"{deck}: no '* copies' section to cut at")
    return text.split("\n", 1)[1].split("\n* copies", 1)[0].rstrip("\n") + "\n"


def copies(settings, pulse_ns=WINDOW_NS):
    """The copies section and control block for (band, vtune point) settings, pulse_ns long."""
    lines = ["* copies: band b at vtune point k is xc<b><k>, with outputs and currents suffixed <b><k>"]
    for band, point in settings:
        code = f"{band}{point}"
        low, high = band_codes(band)
        lines.append(f"xc{code} en vt{point} {low} {high} outp{code} outn{code} lop{code} lon{code} "
                     f"i{code} d{code} copy")
    lines += ["", "* KLU solves the extracted copies 2.2 times faster than the default solver, with equal figures",
              OPTIONS, "", ".control", "set num_threads=1", f"tran 1p {ENABLE_NS + pulse_ns + 0.2:.1f}n 0 2p"]
    for band, point in settings:
        code = f"{band}{point}"
        lines.append(f"wrdata tune_{band}_{point}.dat " + " ".join(vector.format(c=code) for vector in VECTORS))
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _head(title, header, netlist):
    """The deck's title and its corner and cells, each included when it is a file and pasted otherwise."""
    lines = [f"* {title}"]
    for part in (header, netlist):
        lines.append(f".include {part}" if Path(part).is_file() else part)
    return "\n".join(lines) + "\n"


def _enable(body, text, source):
    """The tune deck's body with its one Ven line replaced by text."""
    body, count = re.subn(r"^Ven en 0 pulse\(.*\)$", lambda _: text, body, flags=re.M)
    if count != 1:
        raise BenchError(f"{source}: no single Ven line to set the pulse on")
    return body


def deck(title, header, netlist, settings, pulse_ns=WINDOW_NS, source=TUNE_DECK):
    """A whole deck: title, corner and cells, the tune deck's subcircuits and the copies."""
    enable = f"Ven en 0 pulse(0 {{vdd}} {ENABLE_NS}n 20p 20p {pulse_ns}n 20n)"
    body = _enable(subcircuits(source), enable, source)
    return _head(title, header, netlist) + body + "\n" + copies(settings, pulse_ns)


def startup_deck(title, header, netlist, band, vtune, pulse_ns, driver=ENABLE_DRIVER, probes=(), source=TUNE_DECK):
    """One copy at band and vtune (V), whose en comes from the kit buffer `driver` fed by the
    tune deck's ideal pulse, pulse_ns long, or from that pulse itself when driver is None. The run
    writes START_FILE with the copy's vectors and then `probes`."""
    pulse = f"pulse(0 {{vdd}} {ENABLE_NS}n 20p 20p {pulse_ns}n 20n)"
    if driver is None:
        enable = f"Ven en 0 {pulse}"
    else:
        kit = os.environ.get("PDK_ROOT", "")
        cells = Path(kit) / STDCELLS
        if not kit or not cells.is_file():
            raise BenchError(f"no kit standard cells under PDK_ROOT={kit!r}; the enable's buffer {driver} is read from them")
        enable = (f"* the enable: an ideal pulse into the kit buffer {driver}, whose output drives the copy's en\n"
                  f".include {cells}\nVen ein 0 {pulse}\nVbuf vbuf 0 {{vdd}}\nxenbuf en ein vbuf 0 {driver}")
    body = _enable(subcircuits(source), enable, source)
    low, high = band_codes(band)
    vectors = [vector.format(c="s") for vector in VECTORS] + list(probes)
    lines = [body, f"* the copy: band {band} at the vtune that gives 4.0 GHz in it", f"Vtset vtset 0 {vtune:.4f}",
             f"xcs en vtset {low} {high} outps outns lops lons is ds copy", "",
             "* KLU solves the extracted copies 2.2 times faster than the default solver, with equal figures",
             OPTIONS, "", ".control", "set num_threads=1",
             # the buffer's falling edge comes later than the ideal pulse's, so the run lasts 0.6 ns more
             f"tran 1p {ENABLE_NS + pulse_ns + 0.6:.1f}n 0 2p",
             f"wrdata {START_FILE} " + " ".join(vectors), ".endc", ".end"]
    return _head(title, header, netlist) + "\n".join(lines) + "\n"


def run(folder, text):
    """Run one deck in its own folder beside the kit's .spiceinit; a failed run stops the bench."""
    folder = Path(folder)
    kit = os.environ.get("PDK_ROOT", "")
    spiceinit = Path(kit) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit or not spiceinit.is_file():
        raise BenchError(f"no kit .spiceinit under PDK_ROOT={kit!r}; the models' OSDI files load from it")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    shutil.copy(spiceinit, folder)
    env = dict(os.environ, PDK="ihp-sg13g2")
    print(f"{Path(sys.argv[0]).stem}: running {folder.name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode}); see ngspice.out there")


def read_copy(folder, band, point):
    """One copy's file: time and its vdiff, en, supply current, gate swing, gate sum and driver current."""
    return read_wrdata(Path(folder) / f"tune_{band}_{point}.dat", vectors=len(VECTORS))


def read_start(folder, probes=0):
    """The start-up copy's file, with the same vectors as read_copy and then `probes` more."""
    return read_wrdata(Path(folder) / START_FILE, vectors=len(VECTORS) + probes)
