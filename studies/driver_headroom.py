#!/usr/bin/env python3
# Driver headroom
"""Operating point of the ring's two driver stages at balance (schematic).

Not a sign-off. The stages are drawn from RING.driver in inucell/records.py, biased by the ring's
replica with an ideal amplifier as in studies/ring_gain.py, with the first stage's inputs at the
ring's output common mode, VDD - vsw/2, and the second stage's inputs on the first stage's
outputs. Each stack is printed with its tail's Vds against its Vdsat (the model's vdss).

    python3 studies/driver_headroom.py [corner ...]

Runs lie in build/studies/driver_headroom/CORNER.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell.kit import CORNERS, run_deck  # noqa: E402
from inucell import records as rec  # noqa: E402
from inucell.measure.tune import MeasureError  # noqa: E402

VSW = 0.7
PROBES = ("vb", "first_in", "first_cs", "first_out", "first_vgs", "first_tail_vdss", "first_ma",
          "second_cs", "second_out", "second_vgs", "second_tail_vdss", "second_ma")


def _mos(name, d, g, s, record):
    return f"x{name} {d} {g} {s} 0 {record.model} w={record.w}u l={record.l}u ng={record.fingers}\n"


def _rppd(name, p, n, record):
    return f"x{name} {p} {n} 0 rppd w={record.w}u l={record.l}u\n"


def deck(corner, ring=rec.RING):
    process, vdd, temp, passives = CORNERS[corner]
    driver = ring.driver
    text = f"""* ring driver stages at balance ({corner})
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib res_{passives}
.temp {temp}
Vdd VDD 0 {vdd}
"""
    # replica and its ideal amplifier, as the tune bench
    previous = "VDD"
    for index in range(ring.replica_ratio):
        node = "rep" if index == ring.replica_ratio - 1 else f"rep{index}"
        text += _rppd(f"rrep{index}", previous, node, ring.load)
        previous = node
    text += _mos("repi", "rep", "VDD", "repm", ring.replica_input) + _mos("rept", "repm", "vb", "0", ring.replica_tail)
    text += f"Bamp vb 0 V = max(0, min({vdd}, 200*(v(rep) - ({vdd} - {VSW}))))\n"

    # first stage on the ring's output common mode, second stage on the first's outputs
    text += f"Vin in 0 {vdd - VSW / 2}\n"
    text += _mos("a1", "dn", "in", "s1", ring.driver_input) + _mos("b1", "dp", "in", "s1", ring.driver_input)
    text += _mos("t1", "s1", "vb", "0", driver.first_tail)
    text += _rppd("r1p", "VDD", "dp", driver.first_load) + _rppd("r1n", "VDD", "dn", driver.first_load)
    text += _mos("a2", "lon", "dp", "s2", driver.second_input) + _mos("b2", "lop", "dn", "s2", driver.second_input)
    text += _mos("t2", "s2", "vb", "0", driver.second_tail)
    text += _rppd("r2p", "VDD", "lop", driver.second_load) + _rppd("r2n", "VDD", "lon", driver.second_load)
    values = ("$&v(vb) $&v(in) $&v(s1) $&v(dp) $&@n.xa1.nsg13_lv_nmos[vgs] $&@n.xt1.nsg13_lv_nmos[vdss] "
              "$&@n.xt1.nsg13_lv_nmos[ids] $&v(s2) $&v(lop) $&@n.xa2.nsg13_lv_nmos[vgs] "
              "$&@n.xt2.nsg13_lv_nmos[vdss] $&@n.xt2.nsg13_lv_nmos[ids]")
    text += f""".control
set num_threads=1
op
echo "headroom {values}" > headroom.txt
.endc
.end
"""
    return text


def read_headroom(path):
    """The driver's stacks from the op line, in V (tail currents in mA)."""
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    fields = path.read_text().split()
    if len(fields) != len(PROBES) + 1 or fields[0] != "headroom":
        raise MeasureError(f"{path}: expected the headroom line, got {' '.join(fields)[:80]!r}")
    try:
        values = dict(zip(PROBES, (float(field) for field in fields[1:])))
    except ValueError:
        raise MeasureError(f"{path}: non-numeric headroom value") from None
    values["first_ma"] *= 1e3
    values["second_ma"] *= 1e3
    return values


def run(corner):
    run_dir = ROOT / "build" / "studies" / "driver_headroom" / corner
    result = run_deck(run_dir, deck(corner))
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed at {corner}: {result.stderr.strip()[-200:]}")
    return read_headroom(run_dir / "headroom.txt")


def main(corners):
    status = 0
    for corner in corners:
        try:
            v = run(corner)
        except MeasureError as error:
            print(f"{corner}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{corner}: vb_osc {v['vb']:.3f} V; first stage: input {v['first_in']:.3f} V, Vgs {v['first_vgs']:.3f} V, "
              f"tail Vds {v['first_cs']:.3f} V over Vdsat {v['first_tail_vdss']:.3f} V, {v['first_ma']:.3f} mA, "
              f"outputs {v['first_out']:.3f} V; second stage: Vgs {v['second_vgs']:.3f} V, tail Vds {v['second_cs']:.3f} V "
              f"over Vdsat {v['second_tail_vdss']:.3f} V, {v['second_ma']:.3f} mA, switch gates {v['second_out']:.3f} V",
              flush=True)
    return status


if __name__ == "__main__":
    unknown = [corner for corner in sys.argv[1:] if corner not in CORNERS]
    if unknown:
        sys.exit(f"unknown corners {unknown}; corners are {', '.join(CORNERS)}")
    sys.exit(main(sys.argv[1:] or list(CORNERS)))
