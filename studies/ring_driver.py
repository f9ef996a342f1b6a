#!/usr/bin/env python3
# Ring driver trial
"""Sizes the ring's two-stage CML driver against the mixer's switch pair, outside sign-off.

One copy of a ring without its own driver runs with the tune bench's replica amplifier. The
trials in doc/ring.rst used the extracted ring of commit 86d9469 (check it out, `make gds` and
`signoff extract signoff/pulsegen.toml ring`), whose ports end at outp and outn. Its outputs drive a schematic driver: the first stage is the quarter-stage
copy that the ring's dummies follow, the second stage drives a transistor-level copy of the
switch pair that the envelope-path study chose (200/0.13 um a side, 20 fingers, ~100 ohm rppd
loads and the external 100 ohm, a 1:8 tail mirror carrying about 3 mA). Each stage has its own
supply, so its current is read apart.

    python3 studies/ring_driver.py NETLIST [--set KEY=VALUE ...] [-j N] [corners]

prints one JSON line a corner: the ring's frequency and amplitude, the switch gates' differential
peak-to-peak swing and common mode over the middle half of the pulse, and each stage's current.
Runs lie in build/studies/ring_driver/CORNER.
"""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell.kit import CORNERS, pdk_root, run_deck  # noqa: E402
from inucell.measure.tune import (  # noqa: E402
    MeasureError, frequency, middle_half, pulse_window, read_wrdata, supply_current)

# band and mid-range vtune the tune bench picks at each corner (doc/ring.rst)
BANDS = {"tt": 1, "slow": 3, "fast": 0, "ss_cold": 3, "ff_hot_low": 1, "ss_hot_bcs": 0, "ff_cold_wcs": 2}

# widths and lengths in um; the first stage is the ring's quarter-stage copy
DESIGN = {
    "in1_w": 8.0, "in1_f": 2, "tail1_w": 3.0, "tail1_f": 2, "load1_w": 1.0, "load1_l": 2.8,
    "in2_w": 24.0, "in2_f": 6, "tail2_w": 18.0, "tail2_f": 12, "load2_w": 3.0, "load2_l": 1.4,
    "switch_w": 200.0, "switch_l": 0.13, "mix_load_w": 4.0, "mix_load_l": 1.28,
    "mix_diode_w": 16.0, "mix_ratio": 8, "mix_amps": 3.0e-3,
    "pulse_ns": 2.8,
}


def deck(netlist, corner, design):
    process, vdd, temp, passives = CORNERS[corner]
    models = Path(pdk_root()) / "ihp-sg13g2/libs.tech/ngspice/models"
    band = BANDS[corner]
    d = design
    codes = ("bhi" if band & 1 else "blo", "bhi" if band & 2 else "blo")
    text = f"""* ring driver trial ({corner}, band {band})
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passives}
.lib {models}/cornerCAP.lib cap_{passives}
.temp {temp}
.param vdd={vdd}
.include {Path(netlist).resolve()}

Ven en 0 pulse(0 {vdd} 0.3n 20p 20p {d['pulse_ns']}n 20n)
Vlo blo 0 0
Vhi bhi 0 {vdd}
Vt vt 0 {vdd / 2}
Vdd vdd 0 {vdd}
Vd1 vd1 0 {vdd}
Vd2 vd2 0 {vdd}
Vmix vmix 0 {vdd}

* ring and its replica amplifier (ideal, as in the tune bench)
xring vdd 0 en vt {codes[0]} {codes[1]} vb vrep outp outn ring
Bamp amp 0 V = max(0, min({vdd}, 200*(v(vrep) - ({vdd} - 0.7))))
Rfilt amp mid 1k
Cfilt mid 0 1p
Rout mid vb 1k
Cout vb 0 50p

* tails' gate switch, as the ring's
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn enb en 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xon vg enb vb vdd sg13_lv_pmos w=10u l=0.13u ng=2
xoff vg enb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* first stage
xa1 an outp s1 0 sg13_lv_nmos w={d['in1_w']}u l=0.13u ng={d['in1_f']}
xb1 ap outn s1 0 sg13_lv_nmos w={d['in1_w']}u l=0.13u ng={d['in1_f']}
xt1 s1 vg 0 0 sg13_lv_nmos w={d['tail1_w']}u l=0.13u ng={d['tail1_f']}
xr1a vd1 an 0 rppd w={d['load1_w']}u l={d['load1_l']}u
xr1b vd1 ap 0 rppd w={d['load1_w']}u l={d['load1_l']}u

* second stage
xa2 gn ap s2 0 sg13_lv_nmos w={d['in2_w']}u l=0.13u ng={d['in2_f']}
xb2 gp an s2 0 sg13_lv_nmos w={d['in2_w']}u l=0.13u ng={d['in2_f']}
xt2 s2 vg 0 0 sg13_lv_nmos w={d['tail2_w']}u l=0.13u ng={d['tail2_f']}
xr2a vd2 gn 0 rppd w={d['load2_w']}u l={d['load2_l']}u
xr2b vd2 gp 0 rppd w={d['load2_w']}u l={d['load2_l']}u

* switch pair copy with its loads and tail mirror
Idiode vmix xd {d['mix_amps'] / d['mix_ratio']}
xtd xd xd 0 0 sg13_lv_nmos w={d['mix_diode_w']}u l=0.13u ng=4
"""
    for k in range(d["mix_ratio"]):
        text += f"xtail{k} tail xd 0 0 sg13_lv_nmos w={d['mix_diode_w']}u l=0.13u ng=4\n"
    text += f"""xswp mn gp tail 0 sg13_lv_nmos w={d['switch_w']}u l={d['switch_l']}u ng=20
xswn mp gn tail 0 sg13_lv_nmos w={d['switch_w']}u l={d['switch_l']}u ng=20
xlp vmix mp 0 rppd w={d['mix_load_w']}u l={d['mix_load_l']}u
xln vmix mn 0 rppd w={d['mix_load_w']}u l={d['mix_load_l']}u
Rext mp mn 100

.options method=gear rshunt=1e9
.control
set num_threads=1
tran 1p {d['pulse_ns'] + 0.5}n 0 2p
wrdata wave.dat v(outp)-v(outn) v(en) v(gp)-v(gn) v(gp)+v(gn) i(Vd1) i(Vd2) v(mp)-v(mn) v(an)+v(ap)
.endc
.end
"""
    return text


def measure(run_dir):
    time, values = read_wrdata(run_dir / "wave.dat", vectors=8)
    ring, en, gates, gate_sum, stage1, stage2, mixer, first_sum = values
    t_start, t_stop = pulse_window(time, en)
    ghz, amplitude, _, _ = frequency(time, ring, t_start, t_stop)
    keep = middle_half(time, t_start, t_stop)
    return {
        "ghz": round(ghz / 1e9, 3), "ring_mv": round(1e3 * amplitude),
        "gate_mvpp": round(1e3 * float(np.ptp(gates[keep]))),
        "gate_cm": round(0.5 * float(np.mean(gate_sum[keep])), 3),
        "first_cm": round(0.5 * float(np.mean(first_sum[keep])), 3),
        "mix_mvpp": round(1e3 * float(np.ptp(mixer[keep]))),
        "stage1_ma": round(supply_current(time, -stage1, t_start, t_stop), 3),
        "stage2_ma": round(supply_current(time, -stage2, t_start, t_stop), 3),
    }


def run(netlist, corner, design, tag):
    run_dir = ROOT / "build" / "studies" / "ring_driver" / f"{corner}{tag}"
    result = run_deck(run_dir, deck(netlist, corner, design))
    out = {"corner": corner}
    try:
        out.update(measure(run_dir))
    except MeasureError as error:
        out["error"] = str(error)
        out["ngspice_rc"] = result.returncode
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("corners", nargs="*", default=["tt", "slow", "fast"])
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE")
    parser.add_argument("--tag", default="")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_intermixed_args(argv)
    if not Path(args.netlist).is_file():
        parser.error(f"{args.netlist}: no such netlist")
    design = dict(DESIGN)
    for item in args.set:
        key, _, value = item.partition("=")
        if key not in design:
            parser.error(f"unknown key {key!r}; keys are {', '.join(design)}")
        design[key] = type(design[key])(float(value)) if isinstance(design[key], int) else float(value)
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corners {unknown}")

    # run the corners
    status = 0
    with ThreadPoolExecutor(args.j) as pool:
        for out in pool.map(lambda corner: run(args.netlist, corner, design, args.tag), args.corners):
            print(json.dumps(out), flush=True)
            status |= "error" in out
    return status


if __name__ == "__main__":
    sys.exit(main())
