# Record validation

import pytest

from inucell import records as rec


def check_error(field, build):
    with pytest.raises(rec.RecordError) as caught:
        build()
    assert caught.value.field == field
    assert field in str(caught.value)
    print(f"rejected: {caught.value}")


# transistors
def test_good_mos():
    device = rec.nmos(7.5, 0.13, 2)
    assert device.finger_w == pytest.approx(3.75)
    assert device.model == "sg13_lv_nmos"


@pytest.mark.parametrize("width", [0.0, -1.0])
def test_mos_width_not_positive(width):
    check_error("w", lambda: rec.nmos(width, 0.13))


@pytest.mark.parametrize("length", [0.0, -0.13])
def test_mos_length_not_positive(length):
    check_error("l", lambda: rec.nmos(1.0, length))


def test_mos_length_under_minimum():
    check_error("l", lambda: rec.nmos(1.0, 0.125))


def test_mos_length_at_minimum():
    assert rec.nmos(1.0, 0.13).l == 0.13


def test_mos_fine_finger_off_10nm():
    # 0.25 um on the grid, 0.255 um is not a multiple of 10 nm
    assert rec.nmos(0.5, 0.13, 2).finger_w == pytest.approx(0.25)
    check_error("fingers", lambda: rec.nmos(0.51, 0.13, 2))


def test_mos_wide_finger_on_5nm():
    assert rec.nmos(0.61, 0.13, 2).finger_w == pytest.approx(0.305)


def test_mos_finger_under_minimum():
    check_error("fingers", lambda: rec.nmos(0.28, 0.13, 2))


def test_mos_off_grid():
    check_error("w", lambda: rec.nmos(1.002, 0.13))


def test_mos_zero_fingers():
    check_error("fingers", lambda: rec.nmos(1.0, 0.13, 0))


def test_mos_unknown_model():
    check_error("model", lambda: rec.Mos("nokit_nmos", 1.0, 0.13))


def test_mos_garbled_width():
    check_error("w", lambda: rec.Mos("sg13_lv_nmos", "1u", 0.13))


# resistors and rings
def test_rppd_under_minimum():
    check_error("w", lambda: rec.Rppd(0.45, 2.0))
    check_error("l", lambda: rec.Rppd(1.0, 0.0))


def test_guard_ring_too_narrow():
    check_error("width", lambda: rec.GuardRing(width=0.25))
    check_error("gap", lambda: rec.GuardRing(gap=-1.0))


def test_dummy_row_count():
    check_error("count", lambda: rec.DummyRow(rec.nmos(1.0, 0.13), 0))


def test_dummy_row_device():
    check_error("device", lambda: rec.DummyRow("nmos", 2))


# pairs and the ring
def test_pair_pattern_is_common_centroid():
    pair = rec.DifferentialPair(rec.nmos(4.0, 0.13, 2), units=4)
    assert pair.pattern == "ABBAABBA"
    centre = {side: sum(i for i, c in enumerate(pair.pattern) if c == side) / pair.units for side in "AB"}
    assert centre["A"] == centre["B"]
    assert pair.side.w == pytest.approx(16.0)
    assert pair.side.fingers == 8


def test_pair_odd_units():
    check_error("units", lambda: rec.DifferentialPair(rec.nmos(4.0, 0.13, 2), units=3))


def test_ring_needs_nmos_tail():
    good = rec.RING
    with pytest.raises(rec.RecordError) as caught:
        rec.RingOscillator(**{**good.__dict__, "tail": rec.pmos(20.0, 0.26, 4)})
    assert caught.value.field == "tail"


def test_ring_stage_count():
    with pytest.raises(rec.RecordError) as caught:
        rec.RingOscillator(**{**rec.RING.__dict__, "stages": 5})
    assert caught.value.field == "stages"


@pytest.mark.parametrize("bits", [0, 4, 2.0])
def test_ring_band_bits(bits):
    with pytest.raises(rec.RecordError) as caught:
        rec.RingOscillator(**{**rec.RING.__dict__, "band_bits": bits})
    assert caught.value.field == "band_bits"


@pytest.mark.parametrize("bits", [1, 3])
def test_ring_band_bits_in_range(bits):
    assert rec.RingOscillator(**{**rec.RING.__dict__, "band_bits": bits}).band_bits == bits


@pytest.mark.parametrize("bits, bands", [(1, ("band0",)), (3, ("band0", "band1", "band2"))])
def test_ring_ports_follow_band_bits(bits, bands):
    ring = rec.RingOscillator(**{**rec.RING.__dict__, "band_bits": bits})
    assert ring.ports == ("VDD", "VSS", "en", "vtune") + bands + ("vb_osc", "vrep", "outp", "outn", "lop", "lon", "VDDLO")


def test_ring_bank_must_be_nmos():
    with pytest.raises(rec.RecordError) as caught:
        rec.RingOscillator(**{**rec.RING.__dict__, "bank": rec.pmos(4.0, 0.5, 1)})
    assert caught.value.field == "bank"


def test_ring_switch_must_be_pmos():
    check_error("bias_switch", lambda: rec.RingOscillator(**{**rec.RING.__dict__, "bias_switch": rec.nmos(20.0, 0.13, 4)}))


def test_ring_replica_is_an_eighth():
    ring = rec.RING
    assert ring.replica_ratio == 8
    assert ring.replica_input.w == pytest.approx(ring.pair.side.w / 8)
    assert ring.replica_input.finger_w == pytest.approx(ring.pair.side.finger_w)
    assert ring.replica_tail.w == pytest.approx(ring.tail.w / 8)
    assert ring.driver_input.w == pytest.approx(ring.pair.side.w / 4)
    assert ring.driver_tail == ring.driver.first_tail


@pytest.mark.parametrize("field, ratio", [("replica_ratio", 3), ("driver_ratio", 5), ("replica_ratio", 1), ("driver_ratio", 2.0)])
def test_ring_ratio_must_divide_fingers(field, ratio):
    check_error(field, lambda: rec.RingOscillator(**{**rec.RING.__dict__, field: ratio}))


def test_ring_ratio_that_divides():
    ring = rec.RingOscillator(**{**rec.RING.__dict__, "driver_ratio": 2})
    assert ring.driver_input.fingers == ring.pair.side.fingers // 2


def test_records_are_frozen():
    with pytest.raises(Exception):
        rec.RING.stages = 4


@pytest.mark.parametrize("field, value", [("first_tail", rec.pmos(9.0, 0.13, 6)), ("second_input", rec.pmos(24.0, 0.13, 6)),
                                          ("second_tail", "24u"), ("first_load", rec.nmos(1.0, 0.13)),
                                          ("second_load", None)])
def test_driver_fields(field, value):
    check_error(field, lambda: rec.RingDriver(**{**rec.RING.driver.__dict__, field: value}))


def test_ring_needs_a_driver():
    check_error("driver", lambda: rec.RingOscillator(**{**rec.RING.__dict__, "driver": rec.RING.driver.__dict__}))
