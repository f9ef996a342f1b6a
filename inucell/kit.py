# Kit location for the studies

import os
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
