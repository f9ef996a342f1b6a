#!/usr/bin/env python3
"""Small-signal gain of one ring stage at its balance point, from a DC sweep (schematic).

Not a sign-off. The stage is drawn from RING in inucell/records.py (pair, loads, tail), biased
by the ring's own replica (one finger of a pair side and of a tail under replica_ratio loads in
series) with an ideal amplifier, as in the tune bench, and its inputs at VDD - vsw/2.
The differential input is swept over +-20 mV; the gain is the slope of a straight line fitted
through the points within +-2 mV of zero.

    python3 studies/ring_gain.py [corner ...]

Runs lie in build/studies/ring_gain/CORNER. One ngspice thread each, one run at a time.
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell.kit import CORNERS, run_deck  # noqa: E402
from inucell import records as rec  # noqa: E402
from inucell.measure.tune import MeasureError, read_wrdata  # noqa: E402

VSW = 0.7
FIT_V = 0.002

VDD_OF = {name: values[1] for name, values in CORNERS.items()}


def slope_at_zero(vin, vout, half_width=FIT_V):
    """Slope of a straight line through the points with |vin| <= half_width."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or not np.all(np.isfinite(vin)) or not np.all(np.isfinite(vout)):
        raise MeasureError("the sweep's input and output do not pair up as finite numbers")
    near = np.abs(vin) <= half_width + 1e-12
    if np.count_nonzero(near) < 3 or vin[near].min() >= 0 or vin[near].max() <= 0:
        raise MeasureError(f"fewer than three sweep points around zero within {half_width} V")
    return float(np.polyfit(vin[near], vout[near], 1)[0])


def _mos(name, d, g, s, record):
    return f"x{name} {d} {g} {s} 0 {record.model} w={record.w}u l={record.l}u ng={record.fingers}\n"


def deck(corner, ring=rec.RING):
    process, vdd, temp, passives = CORNERS[corner]
    side, load = ring.pair.side, ring.load
    text = f"""* one ring stage, DC gain at balance ({corner})
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib res_{passives}
.temp {temp}
Vdd VDD 0 {vdd}
"""
    previous = "VDD"
    for index in range(ring.replica_ratio):
        node = "rep" if index == ring.replica_ratio - 1 else f"rep{index}"
        text += f"xrrep{index} {previous} {node} 0 rppd w={load.w}u l={load.l}u\n"
        previous = node
    text += _mos("repi", "rep", "VDD", "repm", ring.replica_input) + _mos("rept", "repm", "vb", "0", ring.replica_tail)
    text += f"""Bamp vb 0 V = max(0, min({vdd}, 200*(v(rep) - ({vdd} - {VSW}))))
Vcm cm 0 {vdd - VSW / 2}
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Vd vd 0 0
xrp VDD outp 0 rppd w={load.w}u l={load.l}u
xrn VDD outn 0 rppd w={load.w}u l={load.l}u
"""
    text += _mos("a", "outn", "inp", "s", side) + _mos("b", "outp", "inn", "s", side)
    text += _mos("t", "s", "vb", "0", ring.tail)
    text += """.control
set num_threads=1
op
echo "headroom vb $&v(vb) cs $&v(s) out $&v(outp) pair_vgs $&@n.xa.nsg13_lv_nmos[vgs] pair_vdss $&@n.xa.nsg13_lv_nmos[vdss] pair_vds $&@n.xa.nsg13_lv_nmos[vds] tail_vdss $&@n.xt.nsg13_lv_nmos[vdss] tail_ma $&@n.xt.nsg13_lv_nmos[ids]" > headroom.txt
dc vd -0.02 0.02 0.001
wrdata sweep.dat v(outp)-v(outn)
.endc
.end
"""
    return text


def gain(corner):
    run_dir = ROOT / "build" / "studies" / "ring_gain" / corner
    result = run_deck(run_dir, deck(corner))
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed at {corner}: {result.stderr.strip()[-200:]}")
    vin, (vout,) = read_wrdata(run_dir / "sweep.dat", vectors=1)
    return slope_at_zero(vin, vout), read_headroom(run_dir / "headroom.txt")


def read_headroom(path):
    """The input stack at balance from the study's op line, in V (tail current in mA)."""
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    fields = path.read_text().split()
    if len(fields) != 17 or fields[0] != "headroom":
        raise MeasureError(f"{path}: expected the headroom line, got {' '.join(fields)[:80]!r}")
    try:
        values = {fields[index]: float(fields[index + 1]) for index in range(1, 17, 2)}
    except ValueError:
        raise MeasureError(f"{path}: non-numeric headroom value") from None
    values["tail_ma"] *= 1e3
    return values


def main(corners):
    status = 0
    for corner in corners:
        try:
            slope, stack = gain(corner)
            print(f"{corner}: stage gain = {slope:.3f}")

            # the previous stage's output common mode is this stage's input
            tail_margin = stack["cs"] - stack["tail_vdss"]
            print(f"{corner}: input {VDD_OF[corner] - VSW / 2:.3f} V, pair Vgs {stack['pair_vgs']:.3f} V, "
                  f"tail Vds {stack['cs']:.3f} V over Vdsat {stack['tail_vdss']:.3f} V (margin {tail_margin:.3f} V), "
                  f"pair Vds {stack['pair_vds']:.3f} V over Vdsat {stack['pair_vdss']:.3f} V, "
                  f"vb_osc {stack['vb']:.3f} V, tail {stack['tail_ma']:.3f} mA")
        except (MeasureError, KeyError) as error:
            print(f"{corner}: no gain: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or list(CORNERS)))
