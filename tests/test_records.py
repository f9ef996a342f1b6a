# Record validation

import dataclasses
import math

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


# bad values of every field
def fields_of(record):
    return {item.name: getattr(record, item.name) for item in dataclasses.fields(record)}


RECORDS = {
    "Mos": (rec.Mos, {"model": "sg13_lv_nmos", "w": 4.0, "l": 0.13, "fingers": 2}),
    "Rppd": (rec.Rppd, {"w": 1.0, "l": 2.0}),
    "GuardRing": (rec.GuardRing, {"width": 0.5, "gap": 0.8}),
    "DummyRow": (rec.DummyRow, fields_of(rec.DUMMYROW)),
    "DifferentialPair": (rec.DifferentialPair, fields_of(rec.DIFFPAIR)),
    "CurrentMirror": (rec.CurrentMirror, fields_of(rec.MIRROR)),
    "RingDriver": (rec.RingDriver, fields_of(rec.RING.driver)),
    "RingOscillator": (rec.RingOscillator, fields_of(rec.RING)),
}

# a ring whose pair sides and tail have 32 fingers each, so that either ratio may be 32
RING_32 = {"pair": rec.DifferentialPair(rec.nmos(32.0, 0.13, 16)), "tail": rec.nmos(32.0, 0.13, 32)}

OMIT = object()
NUMBER = "must be a number"
WHOLE = "must be a whole number"
FINITE = "must be finite"
REQUIRED = "is required"


def case(record, field, label, value, rule, changes=None):
    return pytest.param(record, field, value, rule, changes or {}, id=f"{record}.{field}.{label}")


def number_cases(record, field, required=True):
    yield case(record, field, "string", "1u", NUMBER)
    yield case(record, field, "none", None, REQUIRED if required else NUMBER)
    yield case(record, field, "bool", True, NUMBER)
    yield case(record, field, "list", [1.0], NUMBER)
    for label, value in (("nan", math.nan), ("inf", math.inf), ("minus_inf", -math.inf)):
        yield case(record, field, label, value, FINITE)
    if required:
        yield case(record, field, "missing", OMIT, REQUIRED)


def count_cases(record, field, required=False):
    yield case(record, field, "string", "2", WHOLE)
    yield case(record, field, "none", None, REQUIRED if required else WHOLE)
    yield case(record, field, "bool", True, WHOLE)
    yield case(record, field, "list", [2], WHOLE)
    yield case(record, field, "float", 2.0, WHOLE)
    for label, value in (("nan", math.nan), ("inf", math.inf), ("minus_inf", -math.inf)):
        yield case(record, field, label, value, FINITE)
    if required:
        yield case(record, field, "missing", OMIT, REQUIRED)


def part_cases(record, field, rule, wrong, required=True):
    yield case(record, field, "string", "nmos", rule)
    yield case(record, field, "none", None, REQUIRED)
    yield case(record, field, "bool", True, rule)
    yield case(record, field, "list", [wrong], rule)
    yield case(record, field, "wrong_kind", wrong, rule)
    if required:
        yield case(record, field, "missing", OMIT, REQUIRED)


MOS_RULE = "must be a Mos record"
RING_RULE = "must be a GuardRing record"
RPPD = rec.Rppd(1.0, 2.0)
NMOS = rec.nmos(1.0, 0.13)


def bad_types():
    yield case("Mos", "model", "none", None, REQUIRED)
    yield case("Mos", "model", "missing", OMIT, REQUIRED)
    yield case("Mos", "model", "number", 5, "must be one of")
    yield case("Mos", "model", "list", ["sg13_lv_nmos"], "must be one of")
    yield case("Mos", "model", "nan", math.nan, "must be one of")
    for field in ("w", "l"):
        yield from number_cases("Mos", field)
        yield from number_cases("Rppd", field)
    yield from count_cases("Mos", "fingers")
    for field in ("width", "gap"):
        yield from number_cases("GuardRing", field, required=False)
    yield from part_cases("DummyRow", "device", MOS_RULE, RPPD)
    yield from count_cases("DummyRow", "count", required=True)
    for record in ("DifferentialPair", "CurrentMirror"):
        yield from part_cases(record, "unit", MOS_RULE, RPPD)
        yield from part_cases(record, "ring", RING_RULE, RPPD, required=False)
    yield from count_cases("DifferentialPair", "units")
    yield from count_cases("CurrentMirror", "ratio")
    yield from count_cases("CurrentMirror", "input_units")
    yield from number_cases("CurrentMirror", "current_ua", required=False)
    for field in ("first_tail", "second_input", "second_tail"):
        yield from part_cases("RingDriver", field, "must be an NMOS record", RPPD)
    for field in ("first_load", "second_load"):
        yield from part_cases("RingDriver", field, "must be an Rppd record", NMOS)
    ring = "RingOscillator"
    yield from part_cases(ring, "pair", "must be an NMOS DifferentialPair record", NMOS)
    yield from part_cases(ring, "load", "must be an Rppd record", NMOS)
    for field in ("tail", "tune", "bank", "inverter_n", "bias_switch_n", "bias_off", "sense_n", "kick"):
        yield from part_cases(ring, field, "must be an NMOS record", RPPD)
    for field in ("inverter_p", "bias_switch", "sense_p"):
        yield from part_cases(ring, field, "must be a PMOS record", RPPD)
    yield from part_cases(ring, "driver", "must be a RingDriver record", rec.GUARDRING)
    yield from part_cases(ring, "ring", RING_RULE, RPPD, required=False)
    for field in ("band_bits", "replica_ratio", "driver_ratio", "stages"):
        yield from count_cases(ring, field)


def bad_ranges():
    # just under the least value and just over the largest
    yield case("Mos", "w", "under", 0.145, "under the 0.15 um minimum", {"fingers": 1})
    yield case("Mos", "w", "over", 500.005, "over the 500.0 um maximum", {"fingers": 50})
    yield case("Mos", "w", "huge", 1e308, "over the 500.0 um maximum")
    yield case("Mos", "l", "under", 0.125, "under the 0.13 um minimum")
    yield case("Mos", "l", "over", 10.005, "over the 10.0 um maximum")
    yield case("Mos", "fingers", "under", 0, "at least 1")
    yield case("Mos", "fingers", "over", 101, "at most 100", {"w": 101.0})
    yield case("Mos", "fingers", "finger_over", 1, "over 10.0 um", {"w": 10.005})
    for field in ("w", "l"):
        yield case("Rppd", field, "under", 0.495, "under the 0.5 um minimum")
        yield case("Rppd", field, "over", 50.005, "over the 50.0 um maximum")
    yield case("GuardRing", "width", "under", 0.295, "contact row")
    yield case("GuardRing", "gap", "under", 0.295, "implant spacing")
    for field in ("width", "gap"):
        yield case("GuardRing", field, "over", 5.005, "over the 5.0 um maximum")
    yield case("DummyRow", "count", "under", 0, "at least 1")
    yield case("DummyRow", "count", "over", 33, "at most 32")
    yield case("DifferentialPair", "units", "under", 1, "at least 2")
    yield case("DifferentialPair", "units", "over", 33, "at most 32")
    yield case("DifferentialPair", "units", "side_over", 32, "one side", {"unit": rec.nmos(16.0, 0.13, 4)})
    for field in ("ratio", "input_units"):
        yield case("CurrentMirror", field, "under", 0, "at least 1")
        yield case("CurrentMirror", field, "over", 33, "at most 32")
    yield case("CurrentMirror", "ratio", "output_over", 32, "the output")
    yield case("CurrentMirror", "input_units", "input_over", 32, "the input", {"unit": rec.nmos(16.0, 0.5, 2), "ratio": 1})
    yield case("CurrentMirror", "current_ua", "under", 0.0, "must be positive")
    yield case("CurrentMirror", "current_ua", "over", 5000.001, "over the 5000.0 uA maximum")
    ring = "RingOscillator"
    yield case(ring, "band_bits", "under", 0, "at least 1")
    yield case(ring, "band_bits", "over", 4, "at most 3")
    for field in ("replica_ratio", "driver_ratio"):
        yield case(ring, field, "under", 1, "at least 2")
        yield case(ring, field, "over", 33, "at most 32", RING_32)
    yield case(ring, "stages", "under", 2, "three stages")
    yield case(ring, "stages", "over", 4, "three stages")
    yield case(ring, "bank", "band_over", rec.nmos(200.0, 0.5, 20), "band bit 2", {"band_bits": 3})


def limits():
    # the least and the largest value of each field, both accepted
    yield case("Mos", "w", "least", 0.15, None, {"fingers": 1})
    yield case("Mos", "w", "largest", 500.0, None, {"fingers": 50})
    yield case("Mos", "l", "least", 0.13, None)
    yield case("Mos", "l", "largest", 10.0, None)
    yield case("Mos", "fingers", "least", 1, None)
    yield case("Mos", "fingers", "largest", 100, None, {"w": 100.0})
    yield case("Mos", "fingers", "finger_largest", 1, None, {"w": 10.0})
    for field in ("w", "l"):
        yield case("Rppd", field, "least", 0.5, None)
        yield case("Rppd", field, "largest", 50.0, None)
    for field in ("width", "gap"):
        yield case("GuardRing", field, "least", 0.3, None)
        yield case("GuardRing", field, "largest", 5.0, None)
    yield case("DummyRow", "count", "least", 1, None)
    yield case("DummyRow", "count", "largest", 32, None)
    yield case("DifferentialPair", "units", "least", 2, None)
    yield case("DifferentialPair", "units", "largest", 32, None)
    yield case("CurrentMirror", "ratio", "least", 1, None)
    yield case("CurrentMirror", "ratio", "largest", 32, None, {"unit": rec.nmos(1.0, 0.5, 1)})
    yield case("CurrentMirror", "input_units", "least", 1, None)
    yield case("CurrentMirror", "input_units", "largest", 32, None, {"ratio": 1})
    yield case("CurrentMirror", "current_ua", "largest", 5000.0, None)
    ring = "RingOscillator"
    yield case(ring, "band_bits", "least", 1, None)
    yield case(ring, "band_bits", "largest", 3, None)
    for field in ("replica_ratio", "driver_ratio"):
        yield case(ring, field, "least", 2, None)
        yield case(ring, field, "largest", 32, None, RING_32)
    yield case(ring, "stages", "only", 3, None)


def build(record, field, value, changes):
    kind, base = RECORDS[record]
    values = {**base, **changes}
    if value is OMIT:
        del values[field]
    else:
        values[field] = value
    return kind(**values)


@pytest.fixture
def finite_grid(monkeypatch):
    """Fail the test if a grid check is ever handed a value that is not finite."""
    on_grid = rec._on_grid

    def checked(value, step):
        assert math.isfinite(value), f"_on_grid was given {value}"
        return on_grid(value, step)

    monkeypatch.setattr(rec, "_on_grid", checked)


@pytest.mark.parametrize("record, field, value, rule, changes", list(bad_types()) + list(bad_ranges()))
def test_bad_field(finite_grid, record, field, value, rule, changes):
    with pytest.raises(rec.RecordError) as caught:
        build(record, field, value, changes)
    error = caught.value
    print(f"rejected: {error}")
    assert (error.record, error.field) == (record, field)
    assert str(error).startswith(f"{record}.{field}: ")
    assert rule in error.rule


@pytest.mark.parametrize("record, field, value, rule, changes", list(limits()))
def test_field_at_limit(finite_grid, record, field, value, rule, changes):
    built = build(record, field, value, changes)
    print(f"accepted: {record}.{field} = {value}")
    assert getattr(built, field) == value


# example cells
def test_example_cells_build_unchanged():
    def rebuild(record):
        values = {}
        for name, value in fields_of(record).items():
            values[name] = rebuild(value) if dataclasses.is_dataclass(value) else value
        return type(record)(**values)

    for name, record in {**rec.CELLS, "guarded_resistor": rec.GUARDED_RESISTOR}.items():
        print(f"rebuilding {name}")
        assert rebuild(record) == record
    assert rec.DIFFPAIR == rec.DifferentialPair(unit=rec.nmos(4.0, 0.13, 2), units=2)
    assert rec.MIRROR.output == rec.nmos(8.0, 0.5, 8)
    assert rec.RING.pair.side == rec.nmos(32.0, 0.13, 8)
    assert rec.RING.bank_device(1) == rec.nmos(4.0, 0.5, 2)
