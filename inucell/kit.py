# Kit location for the studies

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# name: process, VDD, temperature, passives
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "slow": ("ss", 1.08, 125, "wcs"),
    "fast": ("ff", 1.32, -40, "bcs"),
    "ss_hot_bcs": ("ss", 1.08, 125, "bcs"),
    "ff_hot_low": ("ff", 1.08, 125, "typ"),
    "ss_cold": ("ss", 1.08, -40, "wcs"),
    "ff_cold_wcs": ("ff", 1.32, -40, "wcs"),
}


ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


class StudyError(RuntimeError):
    """A run, an extraction or a figure that a study cannot use."""


def pdk_root():
    """The kit's root from $PDK_ROOT; a run without it stops with a clear error."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        sys.exit(f"{Path(sys.argv[0]).name}: set PDK_ROOT to the folder that holds ihp-sg13g2 (got {root!r})")
    return root


def run_deck(run_dir, text):
    """Run one ngspice deck in a fresh run_dir beside the kit's .spiceinit; returns the result."""
    root = pdk_root()
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "deck.sp").write_text(text)
    shutil.copy(Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir)
    env = dict(os.environ, PDK_ROOT=root, PDK="ihp-sg13g2")
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True, env=env)


def corner_header(corner, mismatch=False, seed=None):
    """Model sections, temperature and VDD of a corner; the MOS mismatch models and a seed on request."""
    process, vdd, temp, passives = CORNERS[corner]
    models = Path(pdk_root()) / "ihp-sg13g2/libs.tech/ngspice/models"
    text = (f".lib {models}/cornerMOSlv.lib mos_{process}{'_mismatch' if mismatch else ''}\n"
            f".lib {models}/cornerRES.lib res_{passives}\n"
            f".lib {models}/cornerCAP.lib cap_{passives}\n")
    if seed is not None:
        text += f".option seed={seed}\n"
    return text + f".temp {temp}\n.param vdd={vdd}\n"


def extract(config, cells, folder):
    """Extract cells from build/gds as sign-off does, into folder/extracted; returns that folder."""
    folder = Path(folder)
    root = pdk_root()
    env = dict(os.environ, PDK_ROOT=root, PDK="ihp-sg13g2", KLAYOUT_PATH=f"{root}/ihp-sg13g2/libs.tech/klayout")
    command = ["signoff", "extract", str(config), *cells, "--out", str(folder / "extract"),
               "--to", str(folder / "extracted")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    if result.returncode != 0:
        raise StudyError(f"signoff extract failed (exit {result.returncode}): {result.stdout.strip()[-300:]} "
                         f"{result.stderr.strip()[-300:]}")
    for cell in cells:
        if not (folder / "extracted" / f"{cell}.spice").is_file():
            raise StudyError(f"signoff extract wrote no {cell}.spice into {folder / 'extracted'}")
    return folder / "extracted"


def sigma(values):
    """Sample standard deviation (n - 1) of a study's samples; needs two values or more."""
    if len(values) < 2:
        raise StudyError(f"a sigma needs two samples or more, got {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def printed(result, where, names=()):
    """The "name = number" lines of a run that ended cleanly, by lower-case name; each of names must be there."""
    if result.returncode != 0:
        raise StudyError(f"ngspice failed in {where} (exit {result.returncode}): {result.stderr.strip()[-300:]}")
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"the run in {where} printed no {', '.join(missing)}")
    return values
