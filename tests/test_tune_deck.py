# The tune deck writes out the ring's replica sizes; they must follow RING

import re
from pathlib import Path

from inucell import records as rec

DECK = Path(__file__).resolve().parent.parent / "benches" / "tune.sp"


def _sizes(name):
    line = next(line for line in DECK.read_text().splitlines() if line.startswith(name + " "))
    return dict(re.findall(r"(\w+)=([\w.]+)", line))


def _mos(record):
    return {"w": f"{record.w:g}u", "l": f"{record.l:g}u", "ng": str(record.fingers)}


def test_replica_follows_ring():
    ring = rec.RING
    assert _sizes("xrload") == {"w": f"{ring.load.w:g}u", "l": f"{ring.load.l:g}u"}
    assert _sizes("xrsw") == _mos(ring.switch)
    assert _sizes("xrtail") == _mos(ring.tail)


def test_every_band_and_point_is_written():
    text = DECK.read_text()
    for band in range(2 ** rec.RING.band_bits):
        for point in range(3):
            assert f"wrdata tune_{band}_{point}.dat v(outp{band}{point})-v(outn{band}{point}) v(en)" in text
            assert re.search(rf"^xdut{band}{point} ", text, re.MULTILINE)
