# Capacitor array bench: ramp crossings, deck, corner and re-measure

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inucell import sizing
from inucell.measure.ramp import crossing_time
from inucell.measure.tune import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "intcap.py"
CASES = ROOT / "tests" / "cases"
CASE = CASES / "intcap_array.spice"
KIT = CASES / "intcap_kit"
SPEC = importlib.util.spec_from_file_location("intcap_bench", SCRIPT)
bench = importlib.util.module_from_spec(SPEC)
sys.modules["intcap_bench"] = bench
SPEC.loader.exec_module(bench)

STEP = 10e-12
VDD = 1.08
T_ENV = 1.6e-9
T_REF = 12.9e-9


def header_file(folder, section="cap_wcs", temp=125):
    path = folder / "header.spice"
    path.write_text(f"* slow\n.lib {KIT / 'cornerCAP.lib'} {section}\n.option seed=1\n.temp {temp}\n.param vdd={VDD}\n")
    return path


def stand_in(folder, t_env=T_ENV, t_ref=T_REF):
    """A finished run: header, netlist and deck as the bench writes them, and ramps of known length."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = header_file(folder), folder / "cells.spice"
    shutil.copy(CASE, netlist)
    (folder / "deck.sp").write_text(bench.deck(header, netlist, sizing.read_array(netlist)))

    # build ramps of known length
    time = np.arange(int(round(bench.STOP_NS * 1e-9 / STEP)) + 1) * STEP
    v0, vref = sizing.V0_FRACTION * VDD, sizing.VREF_FRACTION * VDD
    start = (bench.RELEASE_NS + 0.5 * bench.EDGE_PS * 1e-3) * 1e-9

    def ramp(length):
        return v0 + (vref - v0) * np.clip(time - start, 0, None) / length

    columns = [ramp(t_env), ramp(t_ref), np.full_like(time, v0), np.full_like(time, vref)]
    np.savetxt(folder / bench.DATA, np.column_stack([value for column in columns for value in (time, column)]))
    return folder


def run_measure(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--measure", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


def test_crossing_of_a_stand_in_ramp():
    # 0.2 V + 0.05 V/ns reaches 0.4123 V at 4.246 ns, between samples
    time = np.linspace(0.0, 10e-9, 1001)
    assert crossing_time(time, 0.2 + 0.05e9 * time, 0.4123) == pytest.approx(4.246e-9, rel=1e-9)


def test_crossing_on_a_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert crossing_time(time, [0.0, 0.5, 1.0, 1.5], 1.0) == pytest.approx(2.0, abs=1e-12)


def test_never_crosses():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError, match="no rising crossing of 0.5"):
        crossing_time(time, 0.2 + 0.02e9 * time, 0.5)


@pytest.mark.parametrize("values, expected", [
    ([0.0, 1.0, 0.0, 1.0, 0.0], 0.5),   # up, down, up again: the first rise
    ([1.0, 0.0, 0.0, 1.0, 1.0], 2.5),   # starts above and falls first: the rise after it
])
def test_first_rising_crossing(values, expected):
    assert crossing_time(np.arange(5.0), values, 0.5) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("time, values, says", [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "NaN"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "lengths differ"),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], "monotonically"),
    ([0.0], [0.0], "two samples"),
])
def test_garbled_waveform(time, values, says):
    with pytest.raises(MeasureError, match=says):
        crossing_time(time, values, 0.5)


def test_deck_drives_ports_in_their_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CASE.read_text().replace(".subckt intcap cref cenv VSS", ".subckt intcap VSS cenv cref"))
    text = bench.deck(tmp_path / "header.spice", netlist, sizing.read_array(netlist))
    assert re.search(r"^xenv 0 env lo intcap$", text, re.M)
    assert re.search(r"^xref 0 lo ref intcap$", text, re.M)
    assert "set num_threads=1" in text
    assert text.count("pwl(0 0 1.0n 0 1.0010n 100u)") == 2


def test_deck_refuses_an_extra_port(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CASE.read_text().replace(".subckt intcap cref cenv VSS", ".subckt intcap cref cenv VSS sub"))
    with pytest.raises(bench.BenchError, match="sub"):
        bench.deck(tmp_path / "header.spice", netlist, sizing.read_array(netlist))


def test_corner_capacitors(tmp_path):
    section, carea, temp = bench.corner_capacitors(header_file(tmp_path))
    assert (section, temp) == ("cap_wcs", 125)
    assert carea == pytest.approx(1.65e-15, rel=1e-12)


def test_corner_without_plain_cap_carea(tmp_path):
    with pytest.raises(bench.BenchError, match="cap_typ_stat sets no cap_carea"):
        bench.corner_capacitors(header_file(tmp_path, "cap_typ_stat"))


def test_header_without_capacitors(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    with pytest.raises(bench.BenchError, match="loads no section of cornerCAP.lib"):
        bench.corner_capacitors(header)


def test_measure_stand_in(tmp_path):
    folder = stand_in(tmp_path / "run")
    result = run_measure(folder)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    # simulated side: 100 uA for 1.6 and 12.9 ns over 0.22 x 1.08 V
    step = 0.22 * VDD
    assert found["t_env_ns"] == pytest.approx(1.6, abs=1e-5)
    assert found["t_ref_ns"] == pytest.approx(12.9, abs=1e-5)
    assert found["ratio_err_pct"] == pytest.approx(100 * (8 * 1.6 / 12.9 - 1), abs=1e-4)
    assert found["e_ff"] == pytest.approx(100e-6 * 1.6e-9 / step * 1e15, abs=1e-3)
    assert found["r_ff"] == pytest.approx(100e-6 * 12.9e-9 / step * 1e15, abs=1e-3)

    # model side at cap_wcs and 125 C: E = 4 units + 18 fF, R = 32 units + 102 fF
    unit = (1.1 * 1.5 * 100 + 1.6) * (1 + 3.6e-6 * 98 + 2e-9 * 98 ** 2)
    model = 100 * (8 * (4 * unit + 18) / (32 * unit + 102) - 1)
    assert found["e_model_ff"] == pytest.approx(4 * unit + 18, abs=1e-3)
    assert found["r_model_ff"] == pytest.approx(32 * unit + 102, abs=1e-3)
    assert found["model_ratio_err_pct"] == pytest.approx(model, abs=1e-4)
    assert found["model_diff_pct"] == pytest.approx(100 * (8 * 1.6 / 12.9 - 1) - model, abs=2e-4)
    assert found["cp_env_wire_ff"] == pytest.approx(18.0, abs=1e-3)
    assert found["unit_removed_step_pct"] == pytest.approx(100 * ((32 * unit + 102) / (31 * unit + 102) - 1), abs=1e-4)
    loaded = 32 * unit + 102 + 1600
    assert found["unit_removed_step_200ff_pct"] == pytest.approx(100 * (loaded / (loaded - unit) - 1), abs=1e-4)


def test_measure_missing_result(tmp_path):
    folder = stand_in(tmp_path / "run")
    (folder / bench.DATA).unlink()
    result = run_measure(folder)
    assert result.returncode != 0
    assert "ramp.dat: file not found" in result.stderr


def test_measure_garbled_result(tmp_path):
    folder = stand_in(tmp_path / "run")
    path = folder / bench.DATA
    path.write_text(path.read_text().replace("e-", "x-", 1))
    result = run_measure(folder)
    assert result.returncode != 0
    assert "ramp.dat, line 1" in result.stderr


def test_measure_ramp_that_stops_short(tmp_path):
    folder = stand_in(tmp_path / "run", t_ref=40e-9)
    result = run_measure(folder)
    assert result.returncode != 0
    assert "no rising crossing" in result.stderr


def test_measure_netlist_without_a_group(tmp_path):
    folder = stand_in(tmp_path / "run")
    netlist = folder / "cells.spice"
    netlist.write_text(netlist.read_text().replace(".subckt intcap cref cenv VSS", ".subckt intcap cref VSS"))
    result = run_measure(folder)
    assert result.returncode != 0
    assert "cells.spice: .subckt intcap has no port cenv" in result.stderr
