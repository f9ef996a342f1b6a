# Start-up bench: deck, band search, vtune for 4.0 GHz and its runs, on stand-in files

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "startup.py"
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("startup_bench", SCRIPT)
bench = importlib.util.module_from_spec(SPEC)
sys.modules["startup_bench"] = bench
SPEC.loader.exec_module(bench)

import ring_decks  # noqa: E402

STEP = 1e-12
EDGE = 20e-12
VDD = 1.2
ENABLE = 0.3e-9
GHZ = 1e9

# Band ranges (low, middle, high point) in GHz at vtune 0.2, 0.6 and 1.0 V; band 2 is picked
BANDS = [(3.48, 3.86, 3.96), (3.64, 4.06, 4.18), (3.81, 4.27, 4.40), (4.01, 4.52, 4.66)]


def wave_file(path, freq_ghz, pulse_s, cycles=2.0, decay=0.0, amplitude=0.3):
    """Six vectors over a pulse: a ring that grows threefold a cycle until it reaches amplitude on a
    peak `cycles` after the enable, then changes by `decay` a cycle (dead at 0 GHz)."""
    time = np.arange(int(round((ENABLE + pulse_s + 0.5e-9) / STEP)) + 1) * STEP
    en = VDD * np.clip((time - ENABLE) / EDGE + 0.5, 0, 1) * np.clip((ENABLE + pulse_s - time) / EDGE + 0.5, 0, 1)
    after = freq_ghz * GHZ * (time - ENABLE) - cycles
    envelope = amplitude * np.minimum(1.0, 3.0 ** after) * (1.0 - decay) ** np.maximum(after, 0)
    vdiff = np.where(en > 0, envelope * np.cos(2 * np.pi * after), 0.0) if freq_ghz else np.zeros_like(time)
    columns = [vdiff, en, 1e-3 + 4e-3 * en / VDD, np.zeros_like(time), np.full_like(time, 2.0), 1e-3 + 3e-3 * en / VDD]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def search_stand_in(folder, bands=BANDS, runs=([1, 2],)):
    """The band search's runs: every middle, then the end points of the bands in each run."""
    (folder / "search").mkdir(parents=True)
    for band, freqs in enumerate(bands):
        wave_file(folder / "search" / f"tune_{band}_1.dat", freqs[1], 2.8e-9)
    for number, listed in enumerate(runs, start=1):
        (folder / f"ends{number}").mkdir()
        for band in listed:
            for point in (0, 2):
                wave_file(folder / f"ends{number}" / f"tune_{band}_{point}.dat", bands[band][point], 2.8e-9)


def start_run(folder, number, vtune, freq_ghz, cycles=1.6, decay=0.0):
    """Start-up run `number` at vtune: its deck's vtune line and its file."""
    run = folder / f"start{number}"
    run.mkdir()
    (run / "deck.sp").write_text(f"* start-up bench\nVtset vtset 0 {vtune:.4f}\n.end\n")
    wave_file(run / ring_decks.START_FILE, freq_ghz, 5e-9, cycles, decay)


def first_guess():
    # band 2 runs 3.81 GHz at 0.2 V and 4.27 GHz at 0.6 V
    return 0.2 + 0.4 * (4.0 - 3.81) / (4.27 - 3.81)


def run_measure(folder, vdd=VDD):
    command = [sys.executable, str(SCRIPT), "--measure", str(folder)]
    if vdd is not None:
        command += ["--vdd", str(vdd)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


def test_deck_drives_en_from_the_kit_buffer(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    (kit / Path(ring_decks.STDCELLS).parent).mkdir(parents=True)
    (kit / ring_decks.STDCELLS).write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    text = ring_decks.startup_deck("start-up bench", str(header), str(netlist), 2, 0.37391, 5.0)
    assert text.splitlines()[0] == "* start-up bench"
    assert f".include {header}" in text and f".include {netlist}" in text
    assert f".include {kit / ring_decks.STDCELLS}" in text
    assert not re.search(r"^Ven en ", text, re.MULTILINE)
    assert re.search(r"^Ven ein 0 pulse\(0 \{vdd\} 0.3n 20p 20p 5.0n 20n\)$", text, re.MULTILINE)
    assert re.search(rf"^xenbuf en ein vbuf 0 {ring_decks.ENABLE_DRIVER}$", text, re.MULTILINE)
    assert re.search(r"^Vtset vtset 0 0.3739$", text, re.MULTILINE)
    assert re.search(r"^xcs en vtset blo bhi outps outns lops lons is ds copy$", text, re.MULTILINE)
    assert len(re.findall(r"^xc\S* ", text, re.MULTILINE)) == 1
    assert "tran 1p 5.9n 0 2p" in text
    assert f"wrdata {ring_decks.START_FILE} v(outps)-v(outns) v(en) " in text


def test_deck_without_the_kit_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ring_decks.BenchError, match="no kit standard cells"):
        ring_decks.startup_deck("t", "h", "n", 0, 0.5, 5.0)


def test_vtune_points_match_the_tune_deck():
    text = ring_decks.TUNE_DECK.read_text()
    assert ".param vtlow = 0.2\n" in text and ".param vtmid = {vdd/2}\n" in text
    assert ".param vthigh = {vdd - 0.2}\n" in text
    assert ring_decks.vtune_points(1.08) == pytest.approx((0.2, 0.54, 0.88))


def test_one_run_near_four_ghz(tmp_path):
    search_stand_in(tmp_path)
    start_run(tmp_path, 1, first_guess(), 4.01, cycles=1.6)
    result = run_measure(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["band"] == 2
    assert found["start_runs"] == 1
    assert found["vtune_v"] == pytest.approx(first_guess(), abs=1e-4)
    assert found["carrier_ghz"] == pytest.approx(4.01, rel=0.003)
    assert found["cycles_to_90pct"] == pytest.approx(1.6, abs=0.05)
    assert f"enable_driver: {ring_decks.ENABLE_DRIVER}" in result.stdout


@pytest.mark.parametrize("ratio, runs", [(1.0049, 1), (1.0051, 2), (0.9951, 1), (0.9949, 2)])
def test_carrier_tolerance(tmp_path, ratio, runs):
    # a run within 0.5% of 4.0 GHz ends the search; one just past it asks for another run
    search_stand_in(tmp_path)
    start_run(tmp_path, 1, first_guess(), 4.0 * ratio)
    result = run_measure(tmp_path)
    if runs == 1:
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["start_runs"] == 1
    else:
        assert result.returncode != 0
        assert "start2: the bench needs this start-up run" in result.stderr


def test_second_run_from_the_first_runs_carrier(tmp_path):
    # the first guess gives 3.90 GHz, so the second run is interpolated between it and 4.27 GHz at 0.6 V
    search_stand_in(tmp_path)
    guess = first_guess()
    start_run(tmp_path, 1, guess, 3.90, cycles=2.4)
    second = guess + (0.6 - guess) * (4.0 - 3.90) / (4.27 - 3.90)
    start_run(tmp_path, 2, second, 3.995, cycles=1.4)
    result = run_measure(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["start_runs"] == 2
    assert found["vtune_v"] == pytest.approx(second, abs=1e-4)
    assert found["cycles_to_90pct"] == pytest.approx(1.4, abs=0.05)


def test_three_runs_at_most_and_the_nearest_is_read(tmp_path):
    search_stand_in(tmp_path)
    guess = first_guess()
    start_run(tmp_path, 1, guess, 3.90, cycles=2.4)
    second = guess + (0.6 - guess) * (4.0 - 3.90) / (4.27 - 3.90)
    start_run(tmp_path, 2, second, 4.05, cycles=1.4)
    third = guess + (second - guess) * (4.0 - 3.90) / (4.05 - 3.90)
    start_run(tmp_path, 3, third, 3.97, cycles=2.0)
    result = run_measure(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["start_runs"] == 3
    # 3.97 GHz lies nearer 4.0 GHz than 4.05 GHz does
    assert found["vtune_v"] == pytest.approx(third, abs=1e-4)
    assert found["cycles_to_90pct"] == pytest.approx(2.0, abs=0.05)

    # a fourth run is not asked for
    start_run(tmp_path, 4, third, 4.0)
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "start4: a start-up run that the bench does not ask for" in result.stderr


def picked_vtune(carriers):
    """vtune_v that report prints for runs at 0.1 V, 0.2 V, ... with these carriers (None: no carrier)."""
    runs = [{"vtune": 0.1 * (k + 1), "reason": "no start-up figure: stand-in",
             "figures": {"half_cycles": 0} | ({} if ghz is None else {"carrier_ghz": ghz})}
            for k, ghz in enumerate(carriers)]
    lines, readable = bench.report(1, runs)
    assert not readable
    return figures("\n".join(lines))["vtune_v"]


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_run_in_both_orders(order):
    carriers = [3.95, 4.03][::order]
    assert picked_vtune(carriers) == pytest.approx(0.2 if order > 0 else 0.1)


def test_nearest_run_tie_and_missing_carrier():
    # 4.0 x 1.01 and 4.0 / 1.01 lie equally far by ratio: the earlier run is read
    assert picked_vtune([4.0 / 1.01, 4.04]) == pytest.approx(0.1)
    assert picked_vtune([None, 3.7]) == pytest.approx(0.2)
    assert picked_vtune([None, None]) == pytest.approx(0.2)


def test_run_at_another_vtune(tmp_path):
    search_stand_in(tmp_path)
    start_run(tmp_path, 1, first_guess() + 0.01, 4.0)
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "where the bench asks for" in result.stderr


def test_missing_start_run(tmp_path):
    search_stand_in(tmp_path)
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "start1: the bench needs this start-up run" in result.stderr


def test_garbled_start_file(tmp_path):
    search_stand_in(tmp_path)
    start_run(tmp_path, 1, first_guess(), 4.0)
    path = tmp_path / "start1" / ring_decks.START_FILE
    path.write_text(path.read_text().replace("e-", "x-", 1))
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "start.dat, line 1" in result.stderr


def test_copy_that_does_not_hold(tmp_path):
    search_stand_in(tmp_path)
    start_run(tmp_path, 1, first_guess(), 4.0, decay=0.04)
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "cycles_to_90pct" not in figures(result.stdout)
    assert "decay of 4.00% a cycle" in result.stderr


def test_band_that_misses_four_ghz(tmp_path):
    bands = [(3.48, 3.60, 3.70), (3.55, 3.70, 3.80), (3.60, 3.75, 3.85), (3.65, 3.80, 3.90)]
    search_stand_in(tmp_path, bands, runs=([0, 1, 2, 3],))
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "does not tune through 4.0 GHz" in result.stderr


def test_measure_needs_vdd(tmp_path):
    result = run_measure(tmp_path, vdd=None)
    assert result.returncode != 0
    assert "--measure needs --vdd" in result.stderr


def test_deck_without_enable_line(tmp_path):
    deck = tmp_path / "tune.sp"
    deck.write_text("* title\n.param vsw = 0.7\n\n* copies\n")
    with pytest.raises(ring_decks.BenchError, match="no single Ven line"):
        ring_decks.deck("t", "h", "n", [(0, 1)], source=deck)


def test_deck_without_copies_section(tmp_path):
    deck = tmp_path / "tune.sp"
    deck.write_text("* title\nVen en 0 pulse(0 1 0.3n 20p 20p 2.8n 20n)\n")
    with pytest.raises(ring_decks.BenchError, match="no '\\* copies' section"):
        ring_decks.subcircuits(deck)


def test_not_run_by_signoff(tmp_path):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="h.sp")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST, SIGNOFF_VDD unset" in result.stderr


@pytest.mark.parametrize("kit", ["", "nokit"])
def test_run_without_the_kit(monkeypatch, tmp_path, kit):
    # a deck run without the kit's .spiceinit would load no models, so it must stop first
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / kit) if kit else "")
    with pytest.raises(ring_decks.BenchError, match="no kit .spiceinit"):
        ring_decks.run(tmp_path / "run", "* deck\n.end\n")
