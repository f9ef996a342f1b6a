# The tune deck writes out the driver copy's sizes; they must follow RING

import re
from pathlib import Path

from inucell import records as rec

DECK = Path(__file__).resolve().parent.parent / "benches" / "tune.sp"


def _sizes(name):
    line = next(line for line in DECK.read_text().splitlines() if line.startswith(name + " "))
    return dict(re.findall(r"(\w+)=([\w.]+)", line))


def _mos(record):
    return {"w": f"{record.w:g}u", "l": f"{record.l:g}u", "ng": str(record.fingers)}


def test_driver_copy_follows_ring():
    ring = rec.RING
    print(f"driver input {ring.driver_input}, tail {ring.driver_tail}")
    assert _sizes("xa") == _mos(ring.driver_input)
    assert _sizes("xb") == _mos(ring.driver_input)
    assert _sizes("xtail") == _mos(ring.driver_tail)


def test_driver_copy_loads_follow_ring():
    # a quarter-scale stage swings alike on four ring loads in series
    ring = rec.RING
    load = {"w": f"{ring.load.w:g}u", "l": f"{ring.load.l:g}u"}
    for side in "ab":
        for index in range(1, ring.driver_ratio + 1):
            assert _sizes(f"xr{side}{index}") == load
        assert not re.search(rf"^xr{side}{ring.driver_ratio + 1} ", DECK.read_text(), re.MULTILINE)


def test_every_band_and_point_is_written():
    text = DECK.read_text()
    for band in range(2 ** rec.RING.band_bits):
        for point in range(3):
            assert f"wrdata tune_{band}_{point}.dat v(outp{band}{point})-v(outn{band}{point}) v(en) v(i{band}{point})" in text
            assert re.search(rf"^xc{band}{point} en vt{point} ", text, re.MULTILINE)


def test_each_copy_has_its_own_supply_and_amplifier():
    text = DECK.read_text()
    body = text[text.index(".subckt copy"):text.index(".ends", text.index(".subckt copy"))]
    assert re.search(r"^Vdd vdd 0 ", body, re.MULTILINE)
    assert re.search(r"^xamp vdd vrep vb replica_amp", body, re.MULTILINE)
    assert re.search(r"^xring vdd 0 en vtune b0 b1 vb vrep outp outn ring", body, re.MULTILINE)
