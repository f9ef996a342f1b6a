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
    "Cmim": (rec.Cmim, {"w": 10.0, "l": 10.0}),
    "CapArray": (rec.CapArray, fields_of(rec.CAPARRAY)),
    "ResistorString": (rec.ResistorString, fields_of(rec.RESSTRING)),
    "SourceArray": (rec.SourceArray, fields_of(rec.INTSRC)),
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


# arrays: field table
CMIM = rec.Cmim(10.0, 10.0)
TUPLES = "must be a tuple of tuples"


def array_bad_types():
    for field in ("w", "l"):
        yield from number_cases("Cmim", field)

    caps = "CapArray"
    yield from part_cases(caps, "unit", "must be a Cmim record", RPPD)
    yield from part_cases(caps, "ring", RING_RULE, RPPD, required=False)
    yield from count_cases(caps, "dummies")
    yield case(caps, "groups", "none", None, REQUIRED)
    yield case(caps, "groups", "missing", OMIT, REQUIRED)
    yield case(caps, "groups", "list", [("B", "cb", 12), ("A", "ca", 4)], TUPLES)
    yield case(caps, "groups", "string", "BA", TUPLES)
    yield case(caps, "groups", "flat", ("B", "cb", 12), TUPLES)
    yield case(caps, "groups", "short_entry", (("B", 12), ("A", "ca", 4)), "must be (letter, net, units)")
    yield case(caps, "groups", "float_units", (("B", "cb", 12.0), ("A", "ca", 4)), WHOLE)
    yield case(caps, "groups", "bool_units", (("B", "cb", 12), ("A", "ca", True)), WHOLE)
    yield case(caps, "groups", "number_net", (("B", 5, 12), ("A", "ca", 4)), "net name 5")
    yield case(caps, "groups", "bad_net", (("B", "1cb", 12), ("A", "ca", 4)), "must start with a letter")
    yield case(caps, "groups", "vss_net", (("B", "VSS", 12), ("A", "ca", 4)), "VSS is a supply of the cell")
    yield case(caps, "groups", "same_net", (("B", "ca", 12), ("A", "ca", 4)), "both groups are on net ca")
    yield case(caps, "pattern", "none", None, REQUIRED)
    yield case(caps, "pattern", "missing", OMIT, REQUIRED)
    yield case(caps, "pattern", "string", "BBBBBAABBAABBBBB", "must be a tuple of strings")
    yield case(caps, "pattern", "list", list(rec.CAPARRAY.pattern), "must be a tuple of strings")
    yield case(caps, "pattern", "empty", (), "must be a tuple of strings")
    yield case(caps, "pattern", "number_row", ("BBBB", 1001, "BAAB", "BBBB"), "must be a tuple of strings")

    string = "ResistorString"
    yield from part_cases(string, "unit", "must be an Rppd record", CMIM)
    yield from part_cases(string, "ring", RING_RULE, RPPD, required=False)
    yield from count_cases(string, "dummies")
    yield case(string, "segments", "none", None, REQUIRED)
    yield case(string, "segments", "missing", OMIT, REQUIRED)
    yield case(string, "segments", "list", [("A", 2), ("B", 4)], TUPLES)
    yield case(string, "segments", "flat", ("A", 2), TUPLES)
    yield case(string, "segments", "long_entry", (("A", 2, 1), ("B", 4)), "must be (letter, units)")
    yield case(string, "segments", "float_units", (("A", 2.0), ("B", 4)), WHOLE)
    yield case(string, "taps", "none", None, REQUIRED)
    yield case(string, "taps", "missing", OMIT, REQUIRED)
    yield case(string, "taps", "list", ["ta", "tm", "tb"], "must be a tuple of 3 nets")
    yield case(string, "taps", "string", "tatmtb", "must be a tuple of 3 nets")
    yield case(string, "taps", "number", ("ta", 2, "tb"), "net name 2")
    yield case(string, "pattern", "none", None, REQUIRED)
    yield case(string, "pattern", "missing", OMIT, REQUIRED)
    yield case(string, "pattern", "tuple", ("BABBAB",), "must be a string of segment letters")
    yield case(string, "pattern", "empty", "", "must be a string of segment letters")
    for label, value in (("int", 1), ("string", "yes"), ("none", None), ("float", 1.0)):
        yield case(string, "series", label, value, "must be true or false")

    sources = "SourceArray"
    yield from part_cases(sources, "unit", MOS_RULE, RPPD)
    yield from part_cases(sources, "ring", RING_RULE, RPPD, required=False)
    yield case(sources, "groups", "none", None, REQUIRED)
    yield case(sources, "groups", "missing", OMIT, REQUIRED)
    yield case(sources, "groups", "list", list(rec.INTSRC.groups), TUPLES)
    yield case(sources, "groups", "short_entry", (("R", 4), ("E", "ie", 4), ("W", "iw", 12)), "(letter, net, sub-units)")
    yield case(sources, "groups", "number_net", (("R", 4, 4), ("E", "ie", 4), ("W", "iw", 12)), "net name 4")
    for label, value in (("number", 5), ("none", None), ("empty", ""), ("digit_first", "1vg")):
        yield case(sources, "gate", label, value, "must start with a letter")
    yield case(sources, "gate", "vss", "VSS", "VSS is a supply of the cell")
    yield case(sources, "pattern", "none", None, REQUIRED)
    yield case(sources, "pattern", "missing", OMIT, REQUIRED)
    yield case(sources, "pattern", "list", list(rec.INTSRC.pattern), "must be a tuple of two strings")
    yield case(sources, "pattern", "string", "WRWEWWEWRW", "must be a tuple of two strings")
    yield case(sources, "pattern", "number_row", ("WRWEWWEWRW", 10), "must be a tuple of two strings")
    for label, value in (("number", 5), ("none", None), ("empty", ""), ("digit_first", "1vddi")):
        yield case(sources, "supply", label, value, "must start with a letter")
    yield case(sources, "supply", "vss", "VSS", "cannot be VSS, which holds the guard ring")
    for label, value in (("number", 7), ("lower", "g"), ("two_letters", "GG"), ("empty", ""), ("list", ["G"])):
        yield case(sources, "diode", label, value, "must be None or one group letter")


def lettered(letters, units):
    return tuple((letter, units) for letter in letters)


def taps(count):
    return tuple(f"t{index}" for index in range(count))


def string_of(letters):
    return {"segments": lettered(letters, 2), "taps": taps(len(letters) + 1), "pattern": letters + letters[::-1]}


def sources_of(letters):
    row = letters + letters[::-1]
    groups = tuple((letter, f"i{letter.lower()}", 4) for letter in letters)
    return {"groups": groups, "pattern": (row, row)}


def array_bad_ranges():
    for field in ("w", "l"):
        yield case("Cmim", field, "zero", 0.0, "must be positive")
        yield case("Cmim", field, "under", 1.135, "under the 1.14 um minimum")
        yield case("Cmim", field, "over", 70.005, "over the 70.0 um maximum")
        yield case("Cmim", field, "huge", 1e308, "over the 70.0 um maximum")
        yield case("Cmim", field, "off_grid", 10.002, "off the 0.005 um grid")

    caps = "CapArray"
    yield case(caps, "dummies", "under", 0, "at least 1")
    yield case(caps, "dummies", "over", 4, "at most 3")
    yield case(caps, "groups", "one", (("B", "cb", 12),), "exactly 2")
    yield case(caps, "groups", "three", (("B", "cb", 12), ("A", "ca", 4), ("C", "cc", 1)), "exactly 2")
    yield case(caps, "groups", "no_units", (("B", "cb", 12), ("A", "ca", 0)), "at least 1")
    yield case(caps, "groups", "units_over", (("B", "cb", 145), ("A", "ca", 4)), "at most 144")
    wide = rec.centre_pattern(4, 37, "A", "B", 2, 19)
    yield case(caps, "pattern", "over", wide, "148 units are over the 144 unit maximum",
               {"groups": (("B", "cb", 110), ("A", "ca", 38))})

    string = "ResistorString"
    yield case(string, "dummies", "under", 0, "at least 1")
    yield case(string, "dummies", "over", 5, "at most 4")
    yield case(string, "segments", "none_held", (), "1 to 8 entries", {"taps": taps(1), "pattern": "A"})
    yield case(string, "segments", "nine", lettered("ABCEFGHIJ", 2), "1 to 8 entries", string_of("ABCEFGHIJ"))
    yield case(string, "segments", "no_units", (("A", 0), ("B", 4)), "at least 1")
    yield case(string, "segments", "units_over", (("A", 145),), "at most 144", {"taps": taps(2)})
    yield case(string, "pattern", "over", rec.mirror_pattern(73, 72), "145 units are over the 144 unit maximum",
               {"segments": (("A", 73), ("B", 72))})

    sources = "SourceArray"
    yield case(sources, "groups", "one", (("R", "ir", 4),), "2 to 6 entries")
    yield case(sources, "groups", "seven", sources_of("ABCEFGH")["groups"], "2 to 6 entries", sources_of("ABCEFGH"))
    yield case(sources, "groups", "no_units", (("R", "ir", 0), ("E", "ie", 4), ("W", "iw", 12)), "at least 1")
    yield case(sources, "groups", "units_over", (("R", "ir", 145), ("E", "ie", 4), ("W", "iw", 12)), "at most 144")
    row = rec.mirror_pattern(17, 16)
    yield case(sources, "pattern", "over", (row, row), "33 sub-units a row are over the 32 maximum",
               {"groups": (("A", "ia", 34), ("B", "ib", 32)), "diode": None})


def array_limits():
    for field in ("w", "l"):
        yield case("Cmim", field, "least", 1.14, None)
        yield case("Cmim", field, "largest", 70.0, None)

    caps = "CapArray"
    yield case(caps, "dummies", "least", 1, None)
    yield case(caps, "dummies", "largest", 3, None)
    yield case(caps, "pattern", "largest", rec.centre_pattern(12, 12, "A", "B", 4, 4), None,
               {"groups": (("B", "cb", 128), ("A", "ca", 16))})

    string = "ResistorString"
    yield case(string, "dummies", "least", 1, None)
    yield case(string, "dummies", "largest", 4, None)
    yield case(string, "segments", "least", (("A", 1),), None, {"taps": taps(2), "pattern": "A"})
    yield case(string, "segments", "largest", lettered("ABCEFGHI", 2), None, string_of("ABCEFGHI"))
    yield case(string, "segments", "units_largest", (("A", 144),), None, {"taps": taps(2), "pattern": "A" * 144})
    yield case(string, "pattern", "largest", rec.mirror_pattern(72, 72), None, {"segments": (("A", 72), ("B", 72))})

    sources = "SourceArray"
    yield case(sources, "groups", "least", (("A", "ia", 4), ("B", "ib", 4)), None,
               {"pattern": ("ABBA", "BAAB"), "diode": None})
    yield case(sources, "groups", "largest", sources_of("ABCEFG")["groups"], None,
               {**sources_of("ABCEFG"), "diode": None})
    row = rec.mirror_pattern(16, 16)
    yield case(sources, "pattern", "largest", (row, row), None,
               {"unit": rec.pmos(9.0, 0.6, 1), "groups": (("A", "ia", 32), ("B", "ib", 32)), "diode": None})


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


@pytest.mark.parametrize("record, field, value, rule, changes",
                         list(bad_types()) + list(bad_ranges()) + list(array_bad_types()) + list(array_bad_ranges()))
def test_bad_field(finite_grid, record, field, value, rule, changes):
    with pytest.raises(rec.RecordError) as caught:
        build(record, field, value, changes)
    error = caught.value
    print(f"rejected: {error}")
    assert (error.record, error.field) == (record, field)
    assert str(error).startswith(f"{record}.{field}: ")
    assert rule in error.rule


@pytest.mark.parametrize("record, field, value, rule, changes", list(limits()) + list(array_limits()))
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


# arrays: shared checks
def check_rule(record, field, rule, build):
    with pytest.raises(rec.RecordError) as caught:
        build()
    error = caught.value
    print(f"rejected: {error}")
    assert (error.record, error.field) == (record, field)
    assert str(error).startswith(f"{record}.{field}: ")
    assert rule in error.rule
    return error


def drawn(pattern, letter):
    return sum(row.count(letter) for row in pattern)


def cap_array(pattern, order):
    groups = tuple((letter, f"c{letter.lower()}", drawn(pattern, letter)) for letter in order)
    return rec.CapArray(unit=CMIM, groups=groups, pattern=pattern)


def res_string(pattern, order):
    segments = tuple((letter, pattern.count(letter)) for letter in order)
    return rec.ResistorString(unit=RPPD, segments=segments, taps=taps(len(order) + 1), pattern=pattern)


def source_array(pattern, order):
    groups = tuple((letter, f"i{letter.lower()}", drawn(pattern, letter)) for letter in order)
    return rec.SourceArray(unit=rec.pmos(9.0, 0.6, 1), groups=groups, pattern=pattern)


def swap(pattern, first, second):
    """The pattern with the units at (row, column) first and second exchanged."""
    rows = [list(row) for row in pattern]
    (r1, c1), (r2, c2) = first, second
    rows[r1][c1], rows[r2][c2] = rows[r2][c2], rows[r1][c1]
    return tuple("".join(row) for row in rows)


# pattern helpers
def test_centre_pattern():
    assert rec.centre_pattern(4, 4, "A", "B", 2, 2) == ("BBBB", "BAAB", "BAAB", "BBBB")
    assert rec.centre_pattern(2, 5, "A", "B", 2, 1) == ("BBABB", "BBABB")
    assert rec.centre_pattern(6, 6, "E", "R", 2, 2)[2] == "RREERR"


@pytest.mark.parametrize("first, second", [(2, 4), (4, 2), (3, 4), (4, 3), (1, 6), (6, 1), (8, 8)])
def test_mirror_pattern_shares_centroid(first, second):
    pattern = rec.mirror_pattern(first, second)
    print(f"mirror_pattern({first}, {second}) = {pattern}")
    assert (pattern.count("A"), pattern.count("B")) == (first, second)
    assert pattern == pattern[::-1]


# capacitor arrays: examples
def test_caparray_example():
    array = rec.CAPARRAY
    print(f"caparray {array.pattern}: routes {array.routes()}")
    assert array.pattern == ("BBBB", "BAAB", "BAAB", "BBBB")
    assert array.letters == ("B", "A")
    assert array.ports == ("cb", "ca", "VSS")
    assert (array.unit_count("B"), array.unit_count("A")) == (12, 4)
    assert array.centre_rows == (1, 2)
    assert array.routes() == {"B": (0, 0), "A": (2, 3)}


def test_intcap_example():
    array = rec.INTCAP
    print(f"intcap {array.pattern}: routes {array.routes()}")
    assert array.letters == ("R", "E")
    assert array.nets == {"R": "cref", "E": "cenv"}
    assert array.ports == ("cref", "cenv", "VSS")
    assert (array.unit_count("R"), array.unit_count("E")) == (32, 4)
    assert array.unit_count("R") == 8 * array.unit_count("E")
    assert array.centre_rows == (2, 3)
    assert array.routes() == {"R": (0, 0), "E": (3, 5)}


# capacitor arrays: groups and pattern
@pytest.mark.parametrize("groups, rule", [
    ((("A", "cb", 12), ("A", "ca", 4)), "letter A is used twice"),
    ((("b", "cb", 12), ("A", "ca", 4)), "one capital letter other than D"),
    ((("D", "cb", 12), ("A", "ca", 4)), "one capital letter other than D"),
    ((("B", "cb", 12), ("AA", "ca", 4)), "one capital letter other than D"),
], ids=["twice", "lower", "dummy", "two_letters"])
def test_caparray_bad_letter(groups, rule):
    check_rule("CapArray", "groups", rule, lambda: rec.CapArray(unit=CMIM, groups=groups, pattern=rec.CAPARRAY.pattern))


@pytest.mark.parametrize("pattern, stray", [
    (("BBBB", "BACB", "BAAB", "BBBB"), "C"),
    (("BBBB", "BADB", "BAAB", "BBBB"), "D"),
    (("BBBB", "BaAB", "BAAB", "BBBB"), "a"),
], ids=["other", "dummy", "lower"])
def test_caparray_letter_names_no_group(pattern, stray):
    check_rule("CapArray", "pattern", f"letters {stray} name no group", lambda: cap_array(pattern, "BA"))


@pytest.mark.parametrize("index, change", [(0, 1), (0, -1), (1, 1), (1, -1)])
def test_caparray_count_disagrees(index, change):
    groups = [list(entry) for entry in rec.CAPARRAY.groups]
    groups[index][2] += change
    letter, net, units = groups[index]
    rule = f"group {letter} ({net}) has {units} units but the pattern draws {units - change}"
    check_rule("CapArray", "pattern", rule, lambda: rec.CapArray(unit=CMIM, groups=tuple(map(tuple, groups)),
                                                                 pattern=rec.CAPARRAY.pattern))


# one A unit moved a column right, then one moved a row up
OFF_COLUMN = swap(rec.CAPARRAY.pattern, (1, 2), (1, 3))
OFF_ROW = swap(rec.CAPARRAY.pattern, (1, 1), (0, 1))


@pytest.mark.parametrize("pattern", [OFF_COLUMN, OFF_ROW], ids=["column", "row"])
@pytest.mark.parametrize("order", ["BA", "AB"])
def test_caparray_off_centre(pattern, order):
    error = check_rule("CapArray", "pattern", "not common-centroid", lambda: cap_array(pattern, order))
    assert f"group {order[0]}'s centroid" in error.rule


@pytest.mark.parametrize("pattern", [("BBBB", "BAAB", "BBBB"), ("BAAB",), ("BBBB",) * 2 + ("BAAB",) + ("BBBB",) * 2],
                         ids=["three", "one", "five"])
def test_caparray_odd_rows(pattern):
    rule = f"even number of rows to pair about the centre line, got {len(pattern)}"
    check_rule("CapArray", "pattern", rule, lambda: cap_array(pattern, "BA"))


@pytest.mark.parametrize("pattern", [("BBBB", "BAAB", "BAA", "BBBB"), ("BBBB", "BAAB", "BAAB", "BBBBB")],
                         ids=["short", "long"])
def test_caparray_rows_differ(pattern):
    check_rule("CapArray", "pattern", "rows differ in length", lambda: cap_array(pattern, "BA"))


# capacitor arrays: routes
# NEAR: the inner A unit beside the line joins the whole of A; FAR: A's two columns are apart, so its route
# must reach the further one
NEAR = ("BBBB", "BAAB", "BAAB", "BBBB")
FAR = ("BBBBBB", "BABBAB", "BABBAB", "BBBBBB")


@pytest.mark.parametrize("pattern, order, spans", [
    (NEAR, "BA", {"B": (0, 0), "A": (2, 3)}),
    (NEAR, "AB", {"A": (0, 1), "B": (3, 3)}),
    (FAR, "BA", {"B": (0, 0), "A": (1, 5)}),
    (FAR, "AB", {"A": (0, 4), "B": (5, 5)}),
], ids=["near_BA", "near_AB", "far_BA", "far_AB"])
def test_caparray_shortest_leads(pattern, order, spans):
    array = cap_array(pattern, order)
    print(f"{order} on {pattern}: routes {array.routes()}")
    assert array.routes() == spans


# A as a centre block and four corner units that touch no other A
ISLANDS = ("ABBBBA", "BBAABB", "BBAABB", "ABBBBA")
# A only in the corners, away from the centre line
CORNERS = ("ABBA", "BBBB", "BBBB", "ABBA")


@pytest.mark.parametrize("order", ["BA", "AB"])
def test_caparray_group_in_islands(order):
    check_rule("CapArray", "pattern", "some units of group A are not joined to its route", lambda: cap_array(ISLANDS, order))


@pytest.mark.parametrize("order, rule", [
    ("BA", "group A has no unit beside the centre line for its route"),
    ("AB", "group A has no unit beside the centre line left of group B's route"),
])
def test_caparray_group_off_centre_line(order, rule):
    check_rule("CapArray", "pattern", rule, lambda: cap_array(CORNERS, order))


def test_caparray_left_group_blocked_by_lead():
    # B's units lie at opposite ends on either side of the line, so its route takes the whole line
    pattern = ("AAAA", "AAAB", "BAAA", "AAAA")
    check_rule("CapArray", "pattern", "group A has no unit beside the centre line left of group B's route",
               lambda: cap_array(pattern, "AB"))
    check_rule("CapArray", "pattern", "some units of group B are not joined to its route", lambda: cap_array(pattern, "BA"))


# resistor strings
def test_resstring_example():
    string = rec.RESSTRING
    print(f"resstring {string.pattern}: ports {string.ports}")
    assert string.pattern == "BABBAB"
    assert string.ports == ("ta", "tm", "tb", "VSS")
    assert (string.pattern.count("A"), string.pattern.count("B")) == (2, 4)
    assert string.segment_of("A") == (0, "ta", "tm")
    assert string.segment_of("B") == (1, "tm", "tb")
    assert string.series is True


def test_resstring_in_parallel():
    string = dataclasses.replace(rec.RESSTRING, series=False)
    print(f"parallel string: {string}")
    assert string.series is False


@pytest.mark.parametrize("segments, rule", [
    ((("A", 2), ("A", 4)), "letter A is used twice"),
    ((("a", 2), ("B", 4)), "one capital letter other than D"),
    ((("A", 2), ("D", 4)), "one capital letter other than D"),
], ids=["twice", "lower", "dummy"])
def test_resstring_bad_letter(segments, rule):
    check_rule("ResistorString", "segments", rule, lambda: dataclasses.replace(rec.RESSTRING, segments=segments))


@pytest.mark.parametrize("pattern, stray", [("BAXBAB", "X"), ("BADBAB", "D"), ("BaBBAB", "a")],
                         ids=["other", "dummy", "lower"])
def test_resstring_letter_names_no_segment(pattern, stray):
    rule = f"letters {stray} name no segment"
    check_rule("ResistorString", "pattern", rule, lambda: dataclasses.replace(rec.RESSTRING, pattern=pattern))


@pytest.mark.parametrize("index, change", [(0, 1), (0, -1), (1, 1), (1, -1)])
def test_resstring_count_disagrees(index, change):
    segments = [list(entry) for entry in rec.RESSTRING.segments]
    segments[index][1] += change
    letter, units = segments[index]
    rule = f"segment {letter} has {units} units but the pattern draws {units - change}"
    check_rule("ResistorString", "pattern", rule,
               lambda: dataclasses.replace(rec.RESSTRING, segments=tuple(map(tuple, segments))))


@pytest.mark.parametrize("order, shift", [("AB", "-0.5"), ("BA", "+0.25")])
def test_resstring_off_centre(order, shift):
    # the outer A unit and its B neighbour swapped
    error = check_rule("ResistorString", "pattern", "not common-centroid", lambda: res_string("ABBBAB", order))
    assert f"segment {order[0]}'s centroid is {shift} columns" in error.rule


@pytest.mark.parametrize("tap_nets, rule", [
    (("ta", "tb"), "must be a tuple of 3 nets"),
    (("ta", "tm", "tn", "tb"), "must be a tuple of 3 nets"),
    ((), "must be a tuple of 3 nets"),
    (("ta", "tm", "ta"), "a net names two taps"),
    (("ta", "VSS", "tb"), "VSS is a supply of the cell"),
], ids=["short", "long", "empty", "repeated", "vss"])
def test_resstring_bad_taps(tap_nets, rule):
    check_rule("ResistorString", "taps", rule, lambda: dataclasses.replace(rec.RESSTRING, taps=tap_nets))


# current source arrays
def test_intsrc_example():
    array = rec.INTSRC
    print(f"intsrc {array.pattern}: ports {array.ports}")
    assert array.ports == ("ir", "ie", "iw", "vg", "VDDI", "VSS")
    assert array.nets == {"R": "ir", "E": "ie", "W": "iw", "G": "vg"}
    assert array.outputs == {"R": "ir", "E": "ie", "W": "iw"}
    assert (array.diode, array.supply) == ("G", "VDDI")
    assert {letter: drawn(array.pattern, letter) for letter in "REWG"} == {"R": 4, "E": 4, "W": 12, "G": 4}
    assert [len(row) for row in array.pattern] == [12, 12]
    assert all(row == row[::-1] for row in array.pattern)
    for letter in "REWG":
        assert array.pattern[0].count(letter) == array.pattern[1].count(letter)
    assert array.unit.finger_w == pytest.approx(9.7)
    assert array.group_device("R") == rec.pmos(77.6, 1.3, 8)
    assert array.group_device("G") == rec.pmos(77.6, 1.3, 8)
    assert array.group_device("W") == rec.pmos(232.8, 1.3, 24)


def test_source_array_defaults_keep_an_outside_gate():
    array = rec.SourceArray(unit=rec.pmos(9.0, 0.6, 1), groups=(("R", "ir", 4), ("E", "ie", 4), ("W", "iw", 12)),
                            pattern=("WRWEWWEWRW", "WEWRWWRWEW"))
    print(f"ports {array.ports}")
    assert (array.diode, array.supply) == (None, "VDD")
    assert array.ports == ("ir", "ie", "iw", "vg", "VDD", "VSS")
    assert array.outputs == array.nets


def test_intsrc_needs_pmos():
    check_rule("SourceArray", "unit", "must be a PMOS record", lambda: dataclasses.replace(rec.INTSRC, unit=rec.nmos(9.0, 0.6)))


@pytest.mark.parametrize("groups, gate, rule", [
    ((("R", "vg", 4), ("E", "ie", 4), ("W", "iw", 12)), "vg", "group R's drain is on the gate vg"),
    ((("R", "ir", 4), ("E", "ie", 4), ("W", "iw", 12)), "iw", "group W's drain is on the gate iw"),
    ((("R", "ir", 4), ("E", "ir", 4), ("W", "iw", 12)), "vg", "the outputs, the gate and VDDI must all be different"),
], ids=["output_on_gate", "gate_on_output", "two_outputs"])
def test_intsrc_shared_net(groups, gate, rule):
    check_rule("SourceArray", "groups", rule,
               lambda: dataclasses.replace(rec.INTSRC, groups=groups, gate=gate, diode=None))


def test_intsrc_diode_group_unnamed():
    # the diode group is still drawn, but no longer named in diode
    rule = "group G's drain is on the gate vg, which only the group named in diode may be"
    check_rule("SourceArray", "groups", rule, lambda: dataclasses.replace(rec.INTSRC, diode=None))


@pytest.mark.parametrize("diode, rule", [
    ("X", "letter X names no group"),
    ("D", "letter D marks a dummy and names no group"),
    ("R", "group R's drain is on ir, not on the gate vg"),
    ("W", "group W's drain is on iw, not on the gate vg"),
], ids=["no_group", "dummy", "reference", "wide"])
def test_intsrc_bad_diode(diode, rule):
    check_rule("SourceArray", "diode", rule, lambda: dataclasses.replace(rec.INTSRC, diode=diode))


def test_intsrc_diode_off_the_gate():
    # the diode group's drain on a net of its own, not the gate
    groups = rec.INTSRC.groups[:3] + (("G", "ig", 4),)
    check_rule("SourceArray", "diode", "group G's drain is on ig, not on the gate vg",
               lambda: dataclasses.replace(rec.INTSRC, groups=groups))


def test_intsrc_output_on_supply():
    groups = (("R", "ir", 4), ("E", "VDDI", 4), ("W", "iw", 12), ("G", "vg", 4))
    check_rule("SourceArray", "groups", "VDDI is a supply of the cell",
               lambda: dataclasses.replace(rec.INTSRC, groups=groups))


def test_intsrc_supply_on_a_signal():
    check_rule("SourceArray", "groups", "ie is a supply of the cell",
               lambda: dataclasses.replace(rec.INTSRC, supply="ie"))
    check_rule("SourceArray", "gate", "VDD is a supply of the cell",
               lambda: dataclasses.replace(rec.INTSRC, supply="VDD", gate="VDD"))


@pytest.mark.parametrize("pattern, rule", [
    (rec.INTSRC.pattern + ("WRWEGWWGEWRW",), "must be a tuple of two strings"),
    (rec.INTSRC.pattern[:1], "must be a tuple of two strings"),
    ((rec.INTSRC.pattern[0], rec.INTSRC.pattern[1][:-1]), "the two rows differ in length"),
], ids=["three_rows", "one_row", "rows_differ"])
def test_intsrc_bad_rows(pattern, rule):
    check_rule("SourceArray", "pattern", rule, lambda: dataclasses.replace(rec.INTSRC, pattern=pattern))


@pytest.mark.parametrize("groups, rule", [
    ((("R", "ir", 4), ("R", "ie", 4), ("W", "iw", 12)), "letter R is used twice"),
    ((("r", "ir", 4), ("E", "ie", 4), ("W", "iw", 12)), "one capital letter other than D"),
    ((("R", "ir", 4), ("D", "ie", 4), ("W", "iw", 12)), "one capital letter other than D"),
], ids=["twice", "lower", "dummy"])
def test_intsrc_bad_letter(groups, rule):
    check_rule("SourceArray", "groups", rule, lambda: dataclasses.replace(rec.INTSRC, groups=groups))


@pytest.mark.parametrize("pattern, stray", [
    (("WRWEGWWGEWRW", "WEWRGWXGRWEW"), "X"),
    (("DRWEGWWGEWRW", "WEWRGWWGRWEW"), "D"),
], ids=["other", "dummy"])
def test_intsrc_letter_names_no_group(pattern, stray):
    rule = f"letters {stray} name no group"
    check_rule("SourceArray", "pattern", rule, lambda: dataclasses.replace(rec.INTSRC, pattern=pattern))


@pytest.mark.parametrize("index, change", [(0, 1), (0, -1), (2, 1), (2, -1)])
def test_intsrc_count_disagrees(index, change):
    groups = [list(entry) for entry in rec.INTSRC.groups]
    groups[index][2] += change
    letter, net, units = groups[index]
    rule = f"group {letter} ({net}) has {units} sub-units but the pattern draws {units - change}"
    check_rule("SourceArray", "pattern", rule, lambda: dataclasses.replace(rec.INTSRC, groups=tuple(map(tuple, groups))))


# R and W swapped along the upper row, R and E swapped across the rows, then G and W along the lower row
@pytest.mark.parametrize("places, order", [
    (((0, 0), (0, 1)), "REWG"),
    (((0, 0), (0, 1)), "WERG"),
    (((0, 1), (1, 1)), "REWG"),
    (((0, 1), (1, 1)), "ERWG"),
    (((1, 4), (1, 5)), "GREW"),
], ids=["column_R", "column_W", "row_R", "row_E", "column_G"])
def test_intsrc_off_centre(places, order):
    pattern = swap(rec.INTSRC.pattern, *places)
    error = check_rule("SourceArray", "pattern", "not common-centroid", lambda: source_array(pattern, order))
    assert f"group {order[0]}'s centroid" in error.rule


# empty entries, a gate on VDD, a group too wide for one device
@pytest.mark.parametrize("record, field, value", [
    ("CapArray", "groups", ((), ("A", "ca", 4))),
    ("ResistorString", "segments", ((), ("B", 4))),
    ("SourceArray", "groups", ((), ("E", "ie", 4), ("W", "iw", 12))),
])
def test_empty_entry(record, field, value):
    check_rule(record, field, "", lambda: build(record, field, value, {}))


def test_intsrc_gate_on_supply():
    with pytest.raises(rec.RecordError) as caught:
        dataclasses.replace(rec.INTSRC, gate=rec.INTSRC.supply)
    print(f"rejected: {caught.value}")
    assert (caught.value.record, caught.value.field) == ("SourceArray", "gate")


def test_intsrc_group_too_wide():
    # 32 sub-units of 16 um make a 512 um device, over the 500 um maximum
    row = rec.mirror_pattern(16, 16)
    wide = lambda: rec.SourceArray(unit=rec.pmos(16.0, 0.6, 2), groups=(("A", "ia", 32), ("B", "ib", 32)),
                                   pattern=(row, row))
    with pytest.raises(rec.RecordError) as caught:
        wide()
    print(f"rejected: {caught.value}")
    assert caught.value.record == "SourceArray"
    assert caught.value.field in ("groups", "unit")
