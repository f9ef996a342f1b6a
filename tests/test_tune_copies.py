# One ring alone against its copy in the tune bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from inucell.measure.tune import pulse_window, frequency, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring_decks  # noqa: E402

BENCH = ROOT / "benches" / "tune.sp"
NETLIST = ROOT / "netlist" / "ring.spice"
LIMIT = 0.003


def _kit():
    root = os.environ.get("PDK_ROOT", "")
    if not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail(f"PDK_ROOT={root!r} holds no ihp-sg13g2; this test needs the kit")
    return Path(root)


def _header(kit):
    models = kit / "ihp-sg13g2/libs.tech/ngspice/models"
    return (f"* tune bench copy check\n.lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerRES.lib res_typ\n"
            f".lib {models}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n.include {NETLIST}\n")


def _run(folder, text, kit):
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    shutil.copy(kit / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    env = dict(os.environ, PDK_ROOT=str(kit), PDK="ihp-sg13g2")
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)


def _ghz(path):
    time, (vdiff, en, *_) = read_wrdata(path, vectors=6)
    return frequency(time, vdiff, *pulse_window(time, en))[0] / 1e9


def test_one_copy_reads_as_the_bench(tmp_path):
    kit = _kit()
    header = _header(kit)

    # the band search's four copies, and band 1's middle copy alone in the same deck
    whole = header + BENCH.read_text().split("\n", 1)[1]
    alone = header + ring_decks.subcircuits() + "\n" + ring_decks.copies([(1, 1)])
    assert re.search(r"^xc11 en vt1 bhi blo ", whole, re.MULTILINE)

    # run both at tt on the schematic netlist
    print("running the band search and the lone copy at tt")
    runs = [_run(tmp_path / "whole", whole, kit), _run(tmp_path / "alone", alone, kit)]
    for run in runs:
        _, errors = run.communicate(timeout=600)
        assert run.returncode == 0, errors[-400:]
    in_bench, by_itself = _ghz(tmp_path / "whole" / "tune_1_1.dat"), _ghz(tmp_path / "alone" / "tune_1_1.dat")
    print(f"band 1, middle vtune: {in_bench:.4f} GHz in the bench, {by_itself:.4f} GHz alone")
    assert by_itself > 0
    assert abs(in_bench / by_itself - 1) <= LIMIT
