# The tune deck's switch pair follows the envelope-path study's choice

import importlib.util
import re
import sys
from pathlib import Path

import pytest

from inucell import records as rec

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tune.sp"
SPEC = importlib.util.spec_from_file_location("envelope_path", ROOT / "studies" / "envelope_path.py")
study = importlib.util.module_from_spec(SPEC)
sys.modules["envelope_path"] = study
SPEC.loader.exec_module(study)
sys.path.insert(0, str(ROOT / "benches"))
import ring_decks  # noqa: E402


def _subckt(name):
    text = DECK.read_text()
    start = text.index(f".subckt {name} ")
    return text[start:text.index(".ends", start)]


def _sizes(body, name):
    line = next(line for line in body.splitlines() if line.startswith(name + " "))
    return dict(re.findall(r"(\w+)=([\w.]+)", line))


def test_switch_pair_follows_the_study():
    design = study.DESIGN
    body = _subckt("switch_pair")
    print(f"switch pair {design['switch_w']}/{design['switch_l']} um, loads {design['load_w']} x {design['load_l']} um")
    for name in ("xswp", "xswn"):
        assert _sizes(body, name) == {"w": f"{design['switch_w']:g}u", "l": f"{design['switch_l']:g}u", "ng": "20"}
    for name in ("xlp", "xln"):
        assert _sizes(body, name) == {"w": f"{design['load_w']:g}u", "l": f"{design['load_l']:g}u"}
    assert re.search(r"^Rext mp mn 100$", body, re.MULTILINE)


def test_switch_pair_tail_mirror():
    # a 1:ratio mirror from the study's diode, 375 uA in for 3 mA out
    design = study.DESIGN
    body = _subckt("switch_pair")
    tails = [line for line in body.splitlines() if line.startswith("xtail")]
    assert len(tails) == design["ratio"]
    diode = {"w": f"{design['diode_w']:g}u", "l": f"{design['tail_l']:g}u", "ng": "4"}
    assert _sizes(body, "xtd") == diode
    assert all(dict(re.findall(r"(\w+)=([\w.]+)", line)) == diode for line in tails)
    assert re.search(r"^Idiode vmix xd 375u$", body, re.MULTILINE)


def test_deck_is_the_band_search():
    # the committed deck is the bench's first run, one copy a band code at the middle of vtune
    settings = [(band, 1) for band in range(2 ** rec.RING.band_bits)]
    text = DECK.read_text()
    assert text.split("\n", 1)[1] == ring_decks.subcircuits() + "\n" + ring_decks.copies(settings)


@pytest.mark.parametrize("band, point", [(0, 0), (1, 2), (2, 1), (3, 0)])
def test_each_setting_is_written(band, point):
    text = ring_decks.copies([(3, 1), (band, point)])
    copy = f"{band}{point}"
    low, high = ring_decks.band_codes(band)
    assert re.search(rf"^xc{copy} en vt{point} {low} {high} outp{copy} outn{copy} lop{copy} lon{copy} "
                     rf"i{copy} d{copy} copy$", text, re.MULTILINE)
    assert (f"wrdata tune_{band}_{point}.dat v(outp{copy})-v(outn{copy}) v(en) v(i{copy}) "
            f"v(lop{copy})-v(lon{copy}) v(lop{copy})+v(lon{copy}) v(d{copy})") in text


def test_band_codes():
    # band0 is the low bit, and a bit at VDD removes its capacitors
    assert [ring_decks.band_codes(band) for band in range(4)] == [
        ("blo", "blo"), ("bhi", "blo"), ("blo", "bhi"), ("bhi", "bhi")]


def test_each_copy_has_its_own_supplies_and_amplifier():
    body = _subckt("copy")
    assert re.search(r"^Vdd vdd 0 ", body, re.MULTILINE)
    assert re.search(r"^Vlo vlo 0 ", body, re.MULTILINE)
    assert re.search(r"^xamp vdd vrep vb replica_amp", body, re.MULTILINE)
    assert re.search(r"^xmix 0 lop lon switch_pair", body, re.MULTILINE)


def test_ring_instance_follows_the_ports():
    # the copy names the ring's ports in the record's order
    body = _subckt("copy")
    line = next(line for line in body.splitlines() if line.startswith("xring "))
    wired = dict(zip(rec.RING.ports, line.split()[1:-1]))
    assert len(line.split()) == len(rec.RING.ports) + 2
    assert wired["VDD"] == "vdd" and wired["VDDLO"] == "vlo" and wired["VSS"] == "0"
    assert (wired["outp"], wired["outn"], wired["lop"], wired["lon"]) == ("outp", "outn", "lop", "lon")
    assert (wired["vb_osc"], wired["vrep"]) == ("vb", "vrep")
