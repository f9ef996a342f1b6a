# Matching cross-check tests

import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


matching_check = _load("matching_check")
LIMIT = matching_check.RATIO_LIMIT
PAST = 1 + 1e-6


def _result(stdout, code=0):
    return subprocess.CompletedProcess(["ngspice"], code, stdout=stdout, stderr="")


# agreement of the two routes

INSIDE = LIMIT / PAST


@pytest.mark.parametrize("first, second", [
    (0.02, 0.02), (0.02, 0.02 * INSIDE), (0.02 * INSIDE, 0.02), (-0.053, -0.053 * INSIDE), (-0.053 * INSIDE, -0.053),
])
def test_routes_agree_inside_the_limit(first, second):
    print(f"{first:g} and {second:g} agree")
    assert matching_check.agree(first, second)


@pytest.mark.parametrize("first, second", [
    (0.02, 0.02 * LIMIT * PAST), (0.02 * LIMIT * PAST, 0.02),
    (-0.053, -0.053 * LIMIT * PAST), (-0.053 * LIMIT * PAST, -0.053),
    (0.02, 0.04), (0.04, 0.02), (0.02, -0.02), (-0.02, 0.02), (-0.053, 0.053),
])
def test_routes_disagree_past_the_limit(first, second):
    print(f"{first:g} and {second:g} disagree")
    assert not matching_check.agree(first, second)


@pytest.mark.parametrize("first, second", [
    (0.0, 0.02), (0.02, 0.0), (math.nan, 0.02), (0.02, math.inf), (None, 0.02), ("0.02", 0.02),
])
def test_unusable_figure_fails(first, second):
    print(f"{first!r} and {second!r}")
    with pytest.raises(matching_check.CheckError):
        matching_check.agree(first, second)


# second route's figures

def test_mirror_figure():
    values = {"i(vsin)": 50e-6, "i(vsout)": 100.02e-6}
    figure = matching_check.second_figure("mirror", values, "run")
    print(f"mirror {figure:.6f} %")
    assert figure == pytest.approx(0.02, rel=1e-6)


def test_mirror_figure_below_ratio():
    values = {"i(vsin)": 50e-6, "i(vsout)": 99.9e-6}
    assert matching_check.second_figure("mirror", values, "run") == pytest.approx(-0.1, rel=1e-9)


@pytest.mark.parametrize("current", [-50e-6, 0.0])
def test_mirror_input_of_wrong_sense_fails(current):
    print(f"input current {current:g} A")
    with pytest.raises(matching_check.CheckError, match="input current"):
        matching_check.second_figure("mirror", {"i(vsin)": current, "i(vsout)": 100e-6}, "run")


def test_mirror_missing_current_fails():
    with pytest.raises(matching_check.CheckError, match="printed no i\\(vsout\\)"):
        matching_check.second_figure("mirror", {"i(vsin)": 50e-6}, "run")


def _pair(offset, balance):
    return {"v(inp)": 0.85 + offset / 2, "v(inn)": 0.85 - offset / 2,
            "v(outp)": 0.9 + balance / 2, "v(outn)": 0.9 - balance / 2}


@pytest.mark.parametrize("offset", [53e-6, -53e-6])
def test_pair_figure_keeps_its_sign(offset):
    figure = matching_check.second_figure("diffpair", _pair(offset, 0.0), "run")
    print(f"offset {offset * 1e6:g} uV -> {figure:.6f} mV")
    assert figure == pytest.approx(offset * 1e3, rel=1e-6)


@pytest.mark.parametrize("scale, fails", [(0.99, False), (1.01, True)])
def test_pair_balance_limit(scale, fails):
    offset = 53e-6
    balance = scale * (10 * offset / matching_check.LOOP_GAIN + 1e-9)
    print(f"outputs {balance * 1e9:.3f} nV apart")
    if fails:
        with pytest.raises(matching_check.CheckError, match="outputs are"):
            matching_check.second_figure("diffpair", _pair(offset, balance), "run")
    else:
        assert matching_check.second_figure("diffpair", _pair(offset, balance), "run") == pytest.approx(0.053, rel=1e-6)


# runs and decks

def test_printed_values():
    values = matching_check.printed(_result("Circuit: x\nerr_pct = 1.9730262468e-02\ni(vsin) = 5.000000e-05\n"), "run")
    print(values)
    assert values == {"err_pct": pytest.approx(0.019730262468), "i(vsin)": pytest.approx(5e-5)}


def test_failed_run_fails():
    with pytest.raises(matching_check.CheckError, match="ngspice failed"):
        matching_check.printed(_result("err_pct = 0.02\n", code=1), "run")


def test_bench_constants():
    mirror = matching_check.bench_params("mirror")
    diffpair = matching_check.bench_params("diffpair")
    print(f"mirror {mirror}, diffpair {diffpair}")
    assert mirror["iref"] == "50u"
    assert set(diffpair) >= {"itail", "rload", "vcm"}


def test_mirror_deck_follows_the_record(monkeypatch):
    deck = matching_check.mirror_deck(".subckt mirror iin iout VSS\n.ends mirror\n", "tt")
    assert "Iin 0 feed 50u" in deck
    monkeypatch.setattr(matching_check, "bench_params", lambda cell: {"iref": "40u"})
    with pytest.raises(matching_check.CheckError, match="iref = 40u"):
        matching_check.mirror_deck(".subckt mirror iin iout VSS\n.ends mirror\n", "tt")


def test_failed_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(matching_check, "CONFIG", tmp_path / "nokit.toml")
    print("extracting from a configuration that does not exist")
    with pytest.raises(matching_check.CheckError, match="signoff extract failed"):
        matching_check.extract(tmp_path)


# both routes at tt, on the layouts in build/gds

def test_both_routes_at_tt(tmp_path):
    print(f"extracting into {tmp_path}")
    extracted = matching_check.extract(tmp_path)
    for cell in matching_check.CELLS:
        out = matching_check.check(cell, extracted / f"{cell}.spice", tmp_path, "tt")
        print(f"{cell}: {out['figure']} bench {out['bench']:.6g}, units {out['units']:.6g}, ratio {out['ratio']:.5f}")
        assert out["agree"]

