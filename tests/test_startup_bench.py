# Start-up bench: decks, search and bad settings

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
bench = importlib.util.module_from_spec(SPEC)
sys.modules["startup_bench"] = bench
SPEC.loader.exec_module(bench)


def _copy_line(text):
    return next(line for line in text.splitlines() if line.startswith("xc "))


@pytest.mark.parametrize("band, codes", [(0, "blo blo"), (1, "bhi blo"), (2, "blo bhi"), (3, "bhi bhi")])
def test_band_codes(band, codes):
    # band0 is the low bit, as in the tune bench's copies
    text = bench.startup_deck("header.sp", "cells.spice", band, 0.61)
    print(_copy_line(text))
    assert _copy_line(text) == f"xc en vts {codes} outp outn lop lon isup idrv copy"


def test_deck_lengthens_the_pulse(tmp_path):
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    text = bench.startup_deck(str(header), str(netlist), 1, 0.6123)
    assert text.splitlines()[0].startswith("* start-up bench")
    assert f".include {header}" in text and f".include {netlist}" in text
    assert re.search(r"^Ven en 0 pulse\(0 \{vdd\} 0.3n 20p 20p 5.0n 20n\)$", text, re.MULTILINE)
    assert "2.8n" not in text
    assert "Vts vts 0 0.612300" in text
    assert "tran 1p 5.50n 0 2p" in text
    assert "wrdata startup.dat v(outp)-v(outn) v(en)" in text
    assert "* band 0:" not in text and "xc00 " not in text


def test_deck_without_enable_line(monkeypatch, tmp_path):
    deck = tmp_path / "tune.sp"
    deck.write_text("* title\n.param vsw = 0.7\n* band 0:\n")
    monkeypatch.setattr(bench, "TUNE_DECK", deck)
    with pytest.raises(bench.BenchError, match="no single Ven line"):
        bench.startup_deck("h", "n", 0, 0.6)


def test_not_run_by_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "h.sp")
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST, SIGNOFF_VDD unset"):
        bench._environment()


def test_band_and_vtune_go_together():
    with pytest.raises(SystemExit):
        bench.main(["--band", "1"])


def _search(monkeypatch, tmp_path, frequencies, picked=2):
    figures = [{f"f{k}_ghz": 3.0 for k in range(3)} for _ in range(4)]
    figures[picked] = {f"f{k}_ghz": value for k, value in enumerate(frequencies)}
    monkeypatch.setattr(bench, "_run", lambda folder, text: None)
    monkeypatch.setattr(bench.tune_post, "measure", lambda folder: {"bands": figures, "band": picked})
    return bench.search(tmp_path, "h", "n", 1.08)


def test_search_interpolates_vtune(monkeypatch, tmp_path):
    # 4.0 GHz a quarter of the way from the middle point (0.54 V) to the top (0.88 V)
    band, vtune = _search(monkeypatch, tmp_path, (3.7, 3.9, 4.3))
    assert band == 2
    assert vtune == pytest.approx(0.54 + 0.25 * 0.34)


def test_search_outside_the_band(monkeypatch, tmp_path):
    with pytest.raises(bench.BenchError, match="does not tune through 4.0 GHz"):
        _search(monkeypatch, tmp_path, (4.1, 4.3, 4.6))


@pytest.mark.parametrize("kit", ["", "nokit"])
def test_run_without_the_kit(monkeypatch, tmp_path, kit):
    # a deck run without the kit's .spiceinit would load no models, so it must stop first
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / kit) if kit else "")
    with pytest.raises(bench.BenchError, match="no kit .spiceinit"):
        bench._run(tmp_path / "run", "* deck\n.end\n")
