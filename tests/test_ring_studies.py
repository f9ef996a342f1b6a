# Ring supply and wiring study tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ring_supply = _load("ring_supply")
ring_wiring = _load("ring_wiring")

# Node a: 2 (within a, once) + 1.5 (to b) + 3 (to VSS) = 6.5 fF; node b: 1.5 + 0.25 + 0.1 (within b) = 1.85 fF.
# Node ab shares a's first letter only and must stay out of a.
TINY = """* two nodes
.subckt tiny a b VSS
Cw0 a a__p1 2e-15
Cw1 a__p1 b__p2 1.5f
Cw2 a__p2 VSS 3e-15
Cw3 b VSS 0.25e-15
Cw4 b__p1 b__p2 1e-16
Cw5 ab VSS 7e-15
Rw0 a a__p1 10
Rw1 a__p1 b 2.5k
Rw2 b b__p1 1meg
.ends
"""


def _write(tmp_path, text, name="tiny.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# wiring study

@pytest.mark.parametrize("text, value", [
    ("1.5e-15", 1.5e-15), ("1.5f", 1.5e-15), ("1.5F", 1.5e-15), ("7a", 7e-18), ("6p", 6e-12),
    ("5n", 5e-9), ("4u", 4e-6), ("3m", 3e-3), ("2MEG", 2e6), ("2.5k", 2.5e3), (".5", 0.5),
])
def test_values_with_suffixes(text, value):
    print(f"{text} -> {value:g}")
    assert ring_wiring.parse_value(text) == pytest.approx(value, rel=1e-12)


def test_wiring_of_two_nodes(tmp_path):
    capacitors, resistors = ring_wiring.read_elements(_write(tmp_path, TINY))
    print(f"read {len(capacitors)} capacitors, {len(resistors)} resistors")
    farads, count = ring_wiring.wiring(capacitors, resistors, "a")
    assert farads == pytest.approx(6.5e-15, abs=1e-9 * 1e-15)
    assert count == 2
    farads, count = ring_wiring.wiring(capacitors, resistors, "b")
    assert farads == pytest.approx(1.85e-15, abs=1e-9 * 1e-15)
    assert count == 2


def test_coupling_partners(tmp_path):
    capacitors, _ = ring_wiring.read_elements(_write(tmp_path, TINY))
    ranked = ring_wiring.partners(capacitors, "a")
    print(f"partners of a: {ranked}")
    assert [name for name, _ in ranked] == ["VSS", "b"]
    assert ranked[0][1] == pytest.approx(3e-15, abs=1e-24)
    assert ranked[1][1] == pytest.approx(1.5e-15, abs=1e-24)
    assert [name for name, _ in ring_wiring.partners(capacitors, "b")] == ["a", "VSS"]


@pytest.mark.parametrize("line", ["Cw9 a b", "Cw9 a b 1.5x", "Rw9 a b 10 m=2"])
def test_garbled_line_is_named(tmp_path, line):
    path = _write(tmp_path, TINY.replace(".ends", line + "\n.ends"))
    with pytest.raises(ring_wiring.WiringError, match=line.split()[0]) as error:
        ring_wiring.read_elements(path)
    print(error.value)


def test_missing_netlist(tmp_path):
    with pytest.raises(ring_wiring.WiringError, match="no extracted netlist"):
        ring_wiring.read_elements(tmp_path / "absent.spice")
    print("missing netlist raises")


# supply study

def _vectors(vdd_pieces, vss_pieces, driver_pieces=(1.1980, 1.1960)):
    vectors = {"vdd": 1.2, "vss": 0.0, "vddlo": 1.2, "vdd#branch": -4.2e-3, "vddlo#branch": -3.1e-3,
               "xring.vdd2": 1.0}
    for index, value in enumerate(vdd_pieces):
        vectors[f"xring.vdd__label8xt{index}"] = value
    for index, value in enumerate(vss_pieces):
        vectors[f"xring.vss__label9xt{index}"] = value
    for index, value in enumerate(driver_pieces):
        vectors[f"xring.vddlo__label10xt{index}"] = value
    return vectors


@pytest.mark.parametrize("order", [1, -1], ids=["worst_first", "worst_last"])
def test_worst_pieces(order):
    vectors = _vectors([1.1935, 1.1990, 1.1970][::order], [0.0090, 0.0020, 0.0050][::order],
                       [1.1990, 1.1912, 1.1950][::order])
    result = ring_supply.figures(vectors)
    print(ring_supply.describe("hand", result))
    assert result["drop"] == pytest.approx(6.5, abs=1e-9)
    assert result["rise"] == pytest.approx(9.0, abs=1e-9)
    assert result["current"] == pytest.approx(4.2, abs=1e-9)
    assert result["driver_drop"] == pytest.approx(8.8, abs=1e-9)
    assert result["driver_current"] == pytest.approx(3.1, abs=1e-9)


def test_driver_supply_apart():
    # the ring's VDD pieces do not count towards VDDLO, nor the other way round
    vectors = _vectors([1.1800], [0.001], [1.1990])
    assert ring_supply.supply_drop(vectors) == pytest.approx(20.0, abs=1e-9)
    assert ring_supply.supply_drop(vectors, "VDDLO") == pytest.approx(1.0, abs=1e-9)
    del vectors["vddlo#branch"]
    with pytest.raises(ring_supply.SupplyError, match="VDDLO source current"):
        ring_supply.figures(vectors)


def test_no_vdd_piece():
    vectors = _vectors([], [0.002])
    with pytest.raises(ring_supply.SupplyError, match="VDD__"):
        ring_supply.supply_drop(vectors)
    print("no VDD__ piece raises")


@pytest.mark.parametrize("millivolts, held", [(9.99, True), (10.0, True), (10.001, False)])
def test_limit(millivolts, held):
    print(f"{millivolts} mV within limit: {ring_supply.within_limit(millivolts)}")
    assert ring_supply.within_limit(millivolts) is held


def test_op_file(tmp_path):
    path = _write(tmp_path, "vdd = 1.200000e+00\nvdd#branch = -4.38396e-03\nxring.VDD__label8xt1 = 1.193e+00\n",
                  "op.txt")
    vectors = ring_supply.read_op(path)
    print(vectors)
    assert vectors["xring.vdd__label8xt1"] == pytest.approx(1.193)


@pytest.mark.parametrize("text", ["vdd = 1.2\nthis line is garbled\n", "vdd = x\n", "vdd = nan\n", ""])
def test_garbled_op_file(tmp_path, text):
    with pytest.raises(ring_supply.SupplyError) as error:
        ring_supply.read_op(_write(tmp_path, text, "op.txt"))
    print(error.value)


def test_missing_op_file(tmp_path):
    with pytest.raises(ring_supply.SupplyError, match="no operating point file"):
        ring_supply.read_op(tmp_path / "op.txt")
    print("missing op file raises")


def test_replica_amplifier_from_tune_bench(tmp_path):
    text = ring_supply.replica_amplifier()
    assert text.startswith(".subckt replica_amp ") and text.endswith(".ends\n")
    assert text in (ROOT / "benches" / "tune.sp").read_text()
    (tmp_path / "tune.sp").write_text("* no amplifier here\n")
    with pytest.raises(ring_supply.SupplyError, match="no replica_amp"):
        ring_supply.replica_amplifier(tmp_path / "tune.sp")
    print("replica amplifier read from benches/tune.sp")


def test_deck_follows_the_corner(tmp_path):
    text = ring_supply.deck("slow", tmp_path / "ring.spice")
    print(text.splitlines()[0])
    assert "mos_ss" in text and "res_wcs" in text and "cap_typ" in text and ".temp 125" in text
    assert f".include {(tmp_path / 'ring.spice').resolve()}" in text
