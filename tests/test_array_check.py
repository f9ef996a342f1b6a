# Array figures against the hand calculation

import dataclasses
import importlib.util
import subprocess
from pathlib import Path

import pytest

from inucell import records as rec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


array_check = _load("array_check")
UNIT_F = 10 * 10 * 1.5e-15 + 2 * 40e-18 * 20


# resistor segments
def test_unit_matches_the_pcell():
    # the PCell labels a 1 um x 4 um rppd r=1103.797
    ohms = array_check.rppd_unit_ohms(rec.Rppd(1.0, 4.0))
    print(f"rppd 1 x 4 um: {ohms:.3f} ohm")
    assert ohms == pytest.approx(1103.797, abs=0.01)


def test_links_worked():
    # two ends, three landings of two 9 ohm cuts each
    assert array_check.link_ohms() == pytest.approx(27.0)


@pytest.mark.parametrize("segments, pattern", [((("A", 2), ("B", 4)), "BABBAB"), ((("B", 4), ("A", 2)), "BABBAB")])
def test_series_segments_either_order(segments, pattern):
    record = dataclasses.replace(rec.RESSTRING, segments=segments, pattern=pattern)
    calc = array_check.resstring_calc(record)
    unit = 1103.797 + 27.0
    print(f"{segments}: {calc}")
    assert calc["A"] == pytest.approx(2 * unit, abs=0.05)
    assert calc["B"] == pytest.approx(4 * unit, abs=0.05)


def test_parallel_segments():
    record = dataclasses.replace(rec.RESSTRING, series=False)
    calc = array_check.resstring_calc(record)
    assert calc["A"] == pytest.approx((1103.797 + 27.0) / 2, abs=0.05)
    assert calc["B"] == pytest.approx((1103.797 + 27.0) / 4, abs=0.05)


# capacitor groups
def test_caparray_worked():
    calc = array_check.caparray_calc(CASES / "caparray_small.spice", rec.CAPARRAY)
    print(f"ca {calc['A'] * 1e15:.3f} fF, cb {calc['B'] * 1e15:.3f} fF")
    assert calc["A"] == pytest.approx(4 * UNIT_F + 10e-15 + 6e-15, rel=1e-9)
    assert calc["B"] == pytest.approx(12 * UNIT_F + 30e-15 + 6e-15, rel=1e-9)


def test_caparray_missing_netlist_fails(tmp_path):
    with pytest.raises(array_check.sizing.ArrayError):
        array_check.caparray_calc(tmp_path / "none.spice", rec.CAPARRAY)


# agreement
@pytest.mark.parametrize("bench, calc, expected", [(101.0, 100.0, 1.0), (100.0, 101.0, -0.990099), (200.0, 100.0, 100.0)])
def test_agreement_both_orders(bench, calc, expected):
    assert array_check.agreement_pct(bench, calc) == pytest.approx(expected, abs=1e-5)


def test_limit_catches_a_factor_of_two_and_a_swap():
    # a swapped caparray group reads 3 times or a third of its calculation
    assert abs(array_check.agreement_pct(2.0, 1.0)) > array_check.LIMIT_PCT
    assert abs(array_check.agreement_pct(1.0, 3.0)) > array_check.LIMIT_PCT
    assert abs(array_check.agreement_pct(1.0099, 1.0)) <= array_check.LIMIT_PCT
    assert abs(array_check.agreement_pct(1.0101, 1.0)) > array_check.LIMIT_PCT


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf"), "1"])
def test_agreement_refuses_bad_figures(value):
    with pytest.raises(array_check.CheckError):
        array_check.agreement_pct(value, 1.0)
    with pytest.raises(array_check.CheckError):
        array_check.agreement_pct(1.0, value)


def test_missing_figure_fails():
    result = subprocess.CompletedProcess(["ngspice"], 0, stdout="ca_ff = 623.8\n", stderr="")
    with pytest.raises(array_check.CheckError, match="cb_ff"):
        array_check.printed(result, Path("run"), ("ca_ff", "cb_ff"))


def test_failed_run_fails():
    result = subprocess.CompletedProcess(["ngspice"], 1, stdout="ca_ff = 623.8\ncb_ff = 1865\n", stderr="error")
    with pytest.raises(array_check.CheckError, match="ngspice failed"):
        array_check.printed(result, Path("run"), ("ca_ff", "cb_ff"))


# bench decks against the records
def test_bench_decks_follow_the_records():
    caps = (ROOT / "benches" / "caparray.sp").read_text()
    counts = {letter: units for letter, _, units in rec.CAPARRAY.groups}
    assert f"(cb_ff/ca_ff)/({counts['B']}/{counts['A']})" in caps
    assert f"ca_ff/{counts['A']}" in caps and f"cb_ff/{counts['B']}" in caps
    assert rec.CAPARRAY.ports == ("cb", "ca", "VSS")
    assert "xa 0 sa 0 caparray" in caps and "xb sb 0 0 caparray" in caps

    resistors = (ROOT / "benches" / "resstring.sp").read_text()
    segments = dict(rec.RESSTRING.segments)
    assert f"(rb_ohm/ra_ohm)/({segments['B']}/{segments['A']})" in resistors
    assert rec.RESSTRING.ports == ("ta", "tm", "tb", "VSS")
    assert "xdut ta tm tb 0 resstring" in resistors
