# Start-up bench: deck, copy pick and bad settings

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
PULSE = 5e-9


def start_file(path, freq_ghz, cycles=2.0, decay=0.0, amplitude=0.3):
    """A copy's six vectors over a 5 ns pulse: a ring that grows threefold a cycle until it
    reaches amplitude on a peak `cycles` after the enable, then changes by `decay` a cycle."""
    time = np.arange(int(round(5.5e-9 / STEP)) + 1) * STEP
    en = VDD * np.clip((time - ENABLE) / EDGE + 0.5, 0, 1) * np.clip((ENABLE + PULSE - time) / EDGE + 0.5, 0, 1)
    after = freq_ghz * 1e9 * (time - ENABLE) - cycles
    envelope = amplitude * np.minimum(1.0, 3.0 ** after) * (1.0 - decay) ** np.maximum(after, 0)
    vdiff = np.where(en > 0, envelope * np.cos(2 * np.pi * after), 0.0) if freq_ghz else np.zeros_like(time)
    columns = [vdiff, en] + [np.full_like(time, 1e-3)] * 4
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def stand_in(folder, copies):
    """One file a band code at the middle point; copies holds (GHz, cycles, decay) a band."""
    folder.mkdir(parents=True, exist_ok=True)
    for band, (freq, cycles, decay) in enumerate(copies):
        start_file(folder / f"tune_{band}_1.dat", freq, cycles, decay)


def run_measure(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--measure", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


def test_deck_lengthens_the_pulse(tmp_path):
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    settings = [(band, 1) for band in range(4)]
    text = ring_decks.deck("start-up bench", str(header), str(netlist), settings, bench.PULSE_NS)
    assert text.splitlines()[0] == "* start-up bench"
    assert f".include {header}" in text and f".include {netlist}" in text
    assert re.search(r"^Ven en 0 pulse\(0 \{vdd\} 0.3n 20p 20p 5.0n 20n\)$", text, re.MULTILINE)
    assert "2.8n" not in text
    assert "tran 1p 5.5n 0 2p" in text
    for band, codes in enumerate(["blo blo", "bhi blo", "blo bhi", "bhi bhi"]):
        assert f"\nxc{band}1 en vt1 {codes} outp{band}1 " in text
        assert f"\nwrdata tune_{band}_1.dat v(outp{band}1)-v(outn{band}1) v(en) " in text
    assert len(re.findall(r"^xc\d\d ", text, re.MULTILINE)) == 4


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_copy_is_read(tmp_path, order):
    # band 1 runs at 4.06 GHz and band 2 at 3.95 GHz, nearer by ratio; each starts at its own count
    copies = [(3.70, 1.5, 0.0), (4.06, 2.0, 0.0), (3.95, 2.6, 0.0), (4.50, 1.0, 0.0)]
    if order < 0:
        copies = copies[::-1]
    stand_in(tmp_path, copies)
    result = run_measure(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["band"] == (2 if order > 0 else 1)
    assert found["cycles_to_90pct"] == pytest.approx(2.6, abs=0.05)
    assert found["carrier_ghz"] == pytest.approx(3.95, rel=0.003)
    assert found["b0_carrier_ghz"] == pytest.approx(copies[0][0], rel=0.003)


def test_tie_goes_to_the_lower_band(tmp_path):
    # bands 1 and 2 are equal copies, so their carriers are equal to the last digit
    stand_in(tmp_path, [(3.70, 1.5, 0.0), (4.10, 2.2, 0.0), (4.10, 2.2, 0.0), (4.50, 1.0, 0.0)])
    found = figures(run_measure(tmp_path).stdout)
    assert found["b1_carrier_ghz"] == found["b2_carrier_ghz"]
    assert found["band"] == 1


def test_copy_that_does_not_hold_is_never_picked(tmp_path):
    # band 2 sits at 4.0 GHz but loses 4% a cycle, and band 1 is dead
    stand_in(tmp_path, [(3.70, 1.5, 0.0), (0.0, 2.0, 0.0), (4.00, 2.6, 0.04), (4.30, 1.2, 0.0)])
    result = run_measure(tmp_path)
    found = figures(result.stdout)
    assert found["band"] == 3
    assert found["cycles_to_90pct"] == pytest.approx(1.2, abs=0.05)
    assert found["b2_decay_pct"] == pytest.approx(4.0, abs=0.1)
    assert "band 2: no start-up figure: decay of 4.00% a cycle" in result.stdout
    assert "band 1: no start-up figure" in result.stdout


def test_no_copy_holds(tmp_path):
    stand_in(tmp_path, [(0.0, 2.0, 0.0), (4.0, 2.0, 0.05), (0.0, 2.0, 0.0), (4.2, 2.0, 0.03)])
    result = run_measure(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert "cycles_to_90pct" not in found and "band" not in found
    assert "no copy holds its amplitude" in result.stdout


def test_missing_copy_file(tmp_path):
    stand_in(tmp_path, [(3.7, 1.5, 0.0), (3.9, 2.0, 0.0), (4.1, 2.0, 0.0)])
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "tune_3_1.dat" in result.stderr


def test_garbled_copy_file(tmp_path):
    stand_in(tmp_path, [(3.7, 1.5, 0.0), (3.9, 2.0, 0.0), (4.1, 2.0, 0.0), (4.3, 2.0, 0.0)])
    path = tmp_path / "tune_2_1.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "tune_2_1.dat, line 1" in result.stderr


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
