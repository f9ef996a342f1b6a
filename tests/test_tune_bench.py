# Tune bench: band search, runs and figures on stand-in files

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "tune.py"
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("tune_bench", SCRIPT)
bench = importlib.util.module_from_spec(SPEC)
sys.modules["tune_bench"] = bench
SPEC.loader.exec_module(bench)

STEP = 1e-12
EDGE = 20e-12
VDD = 1.2
GHZ = 1e9
ENABLE = 0.3e-9
PULSE = 2.8e-9

# Band ranges (low, middle, high point) in GHz, in the shape the drawn ring's bands have at tt
TT = [(3.48, 3.86, 3.96), (3.64, 4.06, 4.18), (3.81, 4.27, 4.40), (4.01, 4.52, 4.66)]


def copy_file(path, freq_ghz, ring_ma=4.0, driver_ma=3.0, gate_mvpp=500.0, gate_cm=1.0):
    """A copy's six vectors over the bench's pulse: a 0.3 V ring (dead at 0 GHz), its supply and
    driver currents, and a gate swing and common mode."""
    time = np.arange(int(round(3.3e-9 / STEP)) + 1) * STEP
    en = VDD * np.clip((time - ENABLE) / EDGE + 0.5, 0, 1) * np.clip((ENABLE + PULSE - time) / EDGE + 0.5, 0, 1)
    inside = en / VDD
    vdiff = 0.3 * np.sin(2 * np.pi * freq_ghz * GHZ * (time - ENABLE - 37e-12)) * inside
    gates = 0.5e-3 * gate_mvpp * np.sin(2 * np.pi * 4.1 * GHZ * time) * inside
    columns = [vdiff, en, 1e-4 + ring_ma * 1e-3 * inside, gates, np.full_like(time, 2 * gate_cm),
               1e-4 + driver_ma * 1e-3 * inside]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def stand_in(folder, bands, runs):
    """The search run and the end-point runs of a finished bench.

    bands holds each band's (low, middle, high) frequencies; runs lists the bands of each end run.
    The middle copy of band b draws 2.1 + 0.5 b mA, its driver 1.1 + 0.2 b mA (0.1 mA idle); the gate swing is
    500 mVpp less 20 mV a point and its common mode 0.9 V up by 10 mV a point.
    """
    folder = Path(folder)
    (folder / "search").mkdir(parents=True)
    for band, freqs in enumerate(bands):
        copy_file(folder / "search" / f"tune_{band}_1.dat", freqs[1], 2 + 0.5 * band, 1 + 0.2 * band, 480.0, 0.91)
    for number, listed in enumerate(runs, start=1):
        (folder / f"ends{number}").mkdir()
        for band in listed:
            for point in (0, 2):
                copy_file(folder / f"ends{number}" / f"tune_{band}_{point}.dat", bands[band][point],
                          gate_mvpp=500.0 - 20 * point, gate_cm=0.9 + 0.01 * point)


def run_measure(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--measure", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


def test_tt_figures(tmp_path):
    # band 1's middle is nearest 4.0 GHz; band 2 holds it with the most to spare
    stand_in(tmp_path, TT, [[1, 2]])
    result = run_measure(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["band"] == 2
    assert found["end_point_runs"] == 1
    assert found["fmin_ghz"] == pytest.approx(3.81, rel=0.003)
    assert found["fmax_ghz"] == pytest.approx(4.40, rel=0.003)
    assert found["margin_pct"] == pytest.approx(100 * (4.0 / 3.81 - 1), abs=0.3)
    assert found["ring_ma"] == pytest.approx(3.1, abs=0.002)
    assert found["driver_ma"] == pytest.approx(1.5, abs=0.002)
    assert found["b0_f1_ghz"] == pytest.approx(3.86, rel=0.003)
    assert "b0_f0_ghz" not in found and "b3_f2_ghz" not in found

    # 4.0 GHz lies (4.0 - 3.81)/(4.27 - 3.81) of the way from the low point to the middle
    share = (4.0 - 3.81) / (4.27 - 3.81)
    assert found["gate_mvpp"] == pytest.approx(500 + share * (480 - 500), abs=1.0)
    assert found["gate_cm_v"] == pytest.approx(0.9 + share * 0.01, abs=0.001)


def test_search_runs_what_it_asks_for(tmp_path):
    # the middles sit low in each band, so band 1 is short of room below 4.0 GHz and band 0 runs too
    bands = [(3.40, 3.60, 4.25), (3.85, 4.02, 4.60), (4.05, 4.25, 4.85), (4.30, 4.50, 5.10)]
    asked = []

    def simulate(folder, settings):
        asked.append((folder.name, settings))
        folder.mkdir(parents=True)
        for band, point in settings:
            copy_file(folder / f"tune_{band}_{point}.dat", bands[band][point])

    result = bench.search(tmp_path, simulate)
    assert [name for name, _ in asked] == ["search", "ends1", "ends2"]
    assert asked[0][1] == [(0, 1), (1, 1), (2, 1), (3, 1)]
    assert asked[1][1] == [(1, 0), (1, 2), (2, 0), (2, 2)]
    assert asked[2][1] == [(0, 0), (0, 2)]
    assert result["band"] == 0
    assert result["runs"] == 2

    # measuring the same folder again gives the same pick
    again = bench.search(tmp_path)
    assert again["band"] == 0
    assert bench.report(again) == bench.report(result)


def test_dead_ring_stops_after_the_search(tmp_path):
    stand_in(tmp_path, [(0.0, 0.0, 0.0)] * 4, [])
    result = run_measure(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["fmax_ghz"] == 0.0
    assert found["end_point_runs"] == 0
    assert "fmin_ghz" not in found and "band" not in found
    assert "no end point was run" in result.stdout


def test_reversed_band(tmp_path):
    # every band falls with vtune, so there is no fmin and the whole search runs
    bands = [(4.2, 3.9, 3.6), (4.4, 4.1, 3.8), (4.6, 4.3, 4.0), (4.8, 4.5, 4.2)]
    stand_in(tmp_path, bands, [[1, 2], [0, 3]])
    result = run_measure(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert "fmin_ghz" not in found
    assert found["end_point_runs"] == 2
    assert found["fmax_ghz"] == pytest.approx(4.2, rel=0.003)
    assert "no fmin in any band" in result.stdout


def test_missing_end_run(tmp_path):
    stand_in(tmp_path, TT, [])
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "ends1" in result.stderr and "missing" in result.stderr


def test_run_the_search_did_not_ask_for(tmp_path):
    stand_in(tmp_path, TT, [[1, 2], [3]])
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "ends2" in result.stderr and "does not ask for" in result.stderr


def test_missing_copy_file(tmp_path):
    stand_in(tmp_path, TT, [[1, 2]])
    (tmp_path / "ends1" / "tune_2_2.dat").unlink()
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "tune_2_2.dat" in result.stderr


def test_garbled_copy_file(tmp_path):
    stand_in(tmp_path, TT, [[1, 2]])
    path = tmp_path / "search" / "tune_3_1.dat"
    lines = path.read_text().splitlines()
    fields = lines[1500].split()
    lines[1500] = " ".join(fields[:5] + ["abc"] + fields[6:])
    path.write_text("\n".join(lines) + "\n")
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "tune_3_1.dat, line 1501" in result.stderr


def test_empty_window(tmp_path):
    # a copy saved so coarsely that no sample falls in the middle half of the pulse
    stand_in(tmp_path, TT, [[1, 2]])
    time = np.array([0.0, 0.29, 0.31, 3.09, 3.11, 3.3]) * 1e-9
    en = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])
    columns = [np.zeros_like(time), en] + [np.full_like(time, 1e-3)] * 4
    np.savetxt(tmp_path / "search" / "tune_0_1.dat",
               np.column_stack([value for column in columns for value in (time, column)]))
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "tune_0_1.dat" in result.stderr
    assert "middle half of the pulse" in result.stderr


def test_not_run_by_signoff(tmp_path):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not run by sign-off" in result.stderr
