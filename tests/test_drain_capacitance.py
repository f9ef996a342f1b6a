# Source drain capacitance by a ramp

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("drain_capacitance", ROOT / "studies" / "drain_capacitance.py")
drain_capacitance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drain_capacitance)


def test_ramp_capacitance_worked():
    # 100 uA of DC current over 0.25 ns, 100 fF charged by 0.264 V against it
    q_dc = 100e-6 * 0.25e-9
    q_total = q_dc - 100e-15 * 0.264
    farads = drain_capacitance.ramp_capacitance(q_total, q_dc, 0.264)
    print(f"ramp capacitance {farads * 1e15:.3f} fF")
    assert farads == pytest.approx(100e-15)


def test_ramp_needs_a_height():
    with pytest.raises(drain_capacitance.StudyError):
        drain_capacitance.ramp_capacitance(1e-14, 2e-14, 0.0)


@pytest.mark.parametrize("ac, ramp, agreed", [
    (86.9, 86.7, True),
    (2 * 86.7, 86.7, False),
    (86.7 / 2, 86.7, False),
], ids=["same", "ac_doubled", "ac_halved"])
def test_factor_of_two_is_caught(ac, ramp, agreed):
    difference = drain_capacitance.agreement_pct(ac, ramp)
    print(f"ac {ac} fF, ramp {ramp} fF: {difference:+.2f}%")
    assert (abs(difference) <= drain_capacitance.LIMIT_PCT) == agreed


@pytest.mark.parametrize("value", [0.0, -86.7, float("inf"), float("nan"), "86.7"])
def test_bad_capacitance(value):
    with pytest.raises(drain_capacitance.StudyError):
        drain_capacitance.agreement_pct(value, 86.7)


@pytest.mark.parametrize("drain, held", [("ie", ("ir", "iw")), ("iw", ("ir", "ie"))])
def test_ramp_deck(drain, held, monkeypatch, tmp_path):
    monkeypatch.setattr(drain_capacitance.kit, "pdk_root", lambda: str(tmp_path))
    deck = drain_capacitance.ramp_deck("intsrc.spice", drain, 0.25e-9)
    print(deck)
    assert f"Vramp {drain} 0 pwl(0 0.240000 2.0000e-10 0.240000 4.5000e-10 0.504000)" in deck
    assert all(f"V{net} dr {net} 0" in deck for net in held)
    assert "dc vramp 0.240000 0.504000" in deck
    assert "meas tran q_total integ i(vramp) from=2.0000e-10 to=4.5000e-10" in deck
    assert "set num_threads=1" in deck


def test_compared_ramp_comes_first():
    assert drain_capacitance.RAMPS_S[0] == drain_capacitance.COMPARED_RAMP_S
    assert drain_capacitance.RAMPS_S[1:] == pytest.approx((2e-9, 16e-9))
