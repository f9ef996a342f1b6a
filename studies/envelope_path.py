#!/usr/bin/env python3
"""Envelope path at schematic level.

Not a sign-off: ideal sources stand in for v0, vref, the bias currents, the pulse control and the
carrier (doc/envelope_path.rst).

    python3 studies/envelope_path.py [-j N] [--attempt NAME] [--set KEY=VALUE ...] [--stop-ps PS ...]
                                     [--phase-deg DEG] [--headroom] [corner ...]
"""
import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell import sizing  # noqa: E402
from inucell import kit  # noqa: E402
from inucell.kit import pdk_root  # noqa: E402
from inucell.measure import pulse  # noqa: E402
from inucell.measure.pulse import MeasureError  # noqa: E402

CORNERS = {name: kit.CORNERS[name] for name in ("tt", "slow", "fast", "ss_cold", "ff_hot_low")}
CODES = {"narrow": 0, "wide": 1}

# timing of one pulse
T_ENABLE = 1.0e-9
START_DELAY = 1.0e-9
T_STOP = 12.0e-9
EDGE = 20e-12
STEP = 1e-12

# carrier stand-in: differential amplitude and common mode of the switch gates
CARRIER_HZ = 4.0e9
GATE_VPP = 0.3
GATE_CM = 0.9

# first guess; widths and lengths in um, currents in A
FIRST_GUESS = {
    # integrator
    "source_w": 24.0, "source_l": 0.5, "source_switch_w": 4.0,
    "sink_w": 8.0, "sink_l": 0.5, "sink_switch_w": 2.0,
    "reset_w": 2.0,
    "comparator_w": 27.0, "comparator_l": 0.5, "comparator_bias": 200e-6,
    # converter
    "input_w": 24.0, "input_l": 0.13, "input_bias": 300e-6, "input_source_w": 60.0,
    "input_source_l": 0.3, "degeneration_w": 1.0, "degeneration_l": 2.0,
    "subtract_w": 20.0, "subtract_l": 0.3,
    "offset_current": 4e-6,
    # replica of the converter at rest, scaled down by this factor (0: none)
    "replica_scale": 0,
    # converter inputs coupled through cap_cmim of this side (um; 0: on the nodes), with a
    # cap_cmim shunt to VSS and a reset to gate_bias x VDD between pulses
    "coupling_w": 0.0, "shunt_w": 0.0, "gate_bias": 0.2, "attenuation": 1.0,
    # current memory on the tail diode's node: diode-connected while the integrator is reset,
    # then holding what it sampled (width in um; 0: none)
    "memory_w": 0.0,
    # tail chain: diode and tail at one length, tail = ratio x diode
    "diode_w": 24.0, "tail_l": 0.13, "ratio": 4,
    # mixer
    "switch_w": 200.0, "switch_l": 0.13, "load_w": 4.0, "load_l": 1.28,
}

# attempts in the order they were run, each a change to the first guess
STRONG = {"input_bias": 600e-6, "input_w": 60.0, "degeneration_l": 0.8, "diode_w": 8.0,
          "offset_current": 3e-6, "input_source_w": 120.0, "input_source_l": 0.13}
ATTEMPTS = {
    "A1": {},
    "A2": {"input_bias": 500e-6, "input_w": 40.0, "degeneration_l": 2.3, "diode_w": 8.0, "offset_current": 3e-6},
    "A3": STRONG,
    "A4": dict(STRONG, replica_scale=4),
    "A5": dict(STRONG, replica_scale=4, ratio=8),
    "A6": dict(STRONG, replica_scale=4, ratio=8, diode_w=16.0, sink_w=64.0, sink_switch_w=4.0, input_source_w=400.0),
    "A7": dict(STRONG, replica_scale=4, ratio=8, diode_w=16.0, sink_w=64.0, sink_switch_w=4.0, input_source_w=400.0,
               memory_w=32.0),
    "B1": dict(STRONG, replica_scale=4, ratio=8, diode_w=16.0, sink_w=64.0, sink_switch_w=4.0, input_source_w=400.0,
               coupling_w=10.0, shunt_w=10.0, degeneration_w=2.0, degeneration_l=0.8, gate_bias=0.25,
               attenuation=0.41),
}
CHOSEN = "A6"
DESIGN = dict(FIRST_GUESS, **ATTEMPTS[CHOSEN])
STOP_DELAY = 300e-12

# devices of the headroom table: name in the deck and its model instance
HEADROOM_DEVICES = {
    "integrator source": ("xps0", "nsg13_lv_pmos"),
    "integrator sink": ("xns0", "nsg13_lv_nmos"),
    "converter input on v0": ("xin0", "nsg13_lv_pmos"),
    "converter input on the envelope": ("xine", "nsg13_lv_pmos"),
    "converter source on the envelope side": ("xcve", "nsg13_lv_pmos"),
    "mixer tail": ("xtail0", "nsg13_lv_nmos"),
}

# where each row is taken: envelope level (v0 or vref), charging, discharging
HEADROOM_ROWS = [
    ("integrator source", "vref", True, False),
    ("integrator sink", "v0", False, True),
    ("converter input on v0", "vref", True, False),
    ("converter source on the envelope side", "vref", True, False),
    ("converter input on the envelope", "v0", False, False),
    ("mixer tail", "vref", True, False),
]


def deck(corner, code, design=DESIGN, stop_s=STOP_DELAY, force=None, phase_deg=0.0):
    process, vdd, temp, passives = CORNERS[corner]
    v0, vref, dv = sizing.levels(vdd)

    # unit current for a 4 ns narrow base at this corner, and the wide code's four units
    unit = sizing.charge_current(dv)
    units = 4 if code == "wide" else 1
    d = design
    t_start = T_ENABLE + START_DELAY
    half = vdd / 2

    control = f"""* pulse control (ideal logic)
Ven enx 0 pwl(0 0 {T_ENABLE} 0 {T_ENABLE + EDGE} {vdd})
Vstart start 0 pwl(0 0 {t_start} 0 {t_start + EDGE} {vdd})
Btrip tripx 0 V = (v(start) > {half}) && ((v(env) > v(vref)) || (v(trip) > {half})) ? {vdd} : 0
Rtrip tripx trip 1k
Ctrip trip 0 10f
Bret retx 0 V = (v(trip) > {half}) && ((v(env) < v(v0) + {0.02 * dv}) || (v(ret) > {half})) ? {vdd} : 0
Rret retx ret 1k
Cret ret 0 10f
Bretbuf retb 0 V = v(ret)
Tstop retb 0 retd 0 Z0=50 TD={stop_s}
Rstop retd 0 50
Ben en 0 V = (v(enx) > {half}) && (v(retd) < {half}) ? {vdd} : 0
Bcharge chg 0 V = (v(start) > {half}) && (v(trip) < {half}) ? {vdd} : 0
Bchargeb chgb 0 V = {vdd} - v(chg)
Bdis dis 0 V = (v(trip) > {half}) && (v(ret) < {half}) ? {vdd} : 0
Bdisb disb 0 V = {vdd} - v(dis)
Breset rst 0 V = (v(start) < {half}) || (v(ret) > {half}) ? {vdd} : 0

* carrier stand-in on the switch gates, on while the ring is enabled
Bgp gp 0 V = {GATE_CM} + {GATE_VPP / 4} * sin({2 * np.pi * CARRIER_HZ} * (time - {T_ENABLE}) + {np.radians(phase_deg)}) * (v(en) / {vdd})
Bgn gn 0 V = {GATE_CM} - {GATE_VPP / 4} * sin({2 * np.pi * CARRIER_HZ} * (time - {T_ENABLE}) + {np.radians(phase_deg)}) * (v(en) / {vdd})

"""
    if force:
        # operating point with the envelope node held and the steering fixed
        level, charging, discharging = force
        control = f"""* held operating point
Vforce env 0 {level}
Ven en 0 {vdd}
Vchg chg 0 {vdd if charging else 0}
Vchgb chgb 0 {0 if charging else vdd}
Vdis dis 0 {vdd if discharging else 0}
Vdisb disb 0 {0 if discharging else vdd}
Vrst rst 0 0
Vgp gp 0 {GATE_CM}
Vgn gn 0 {GATE_CM}
"""

    # offset into the tail diode's node, from the converter's bias
    offset = ""
    if d["offset_current"]:
        width = d["input_source_w"] * d["offset_current"] / d["input_bias"]
        offset = f"xcvoff x cvb VDD VDD sg13_lv_pmos w={width}u l={d['input_source_l']}u ng=1\n"

    # converter inputs, on the nodes or through coupling capacitors reset with the integrator
    inputs = f"""xine de env cse VDD sg13_lv_pmos w={d['input_w']}u l={d['input_l']}u ng=4
xin0 x0 v0 cs0 VDD sg13_lv_pmos w={d['input_w']}u l={d['input_l']}u ng=4
"""
    if d["coupling_w"] and force:
        # hold the coupled gates where the transient puts them
        gate = d["gate_bias"] * vdd + d["attenuation"] * (force[0] - v0)
        inputs = f"""Vfge genv 0 {gate}
Vfg0 gv0 0 {d['gate_bias'] * vdd}
xine de genv cse VDD sg13_lv_pmos w={d['input_w']}u l={d['input_l']}u ng=4
xin0 x0 gv0 cs0 VDD sg13_lv_pmos w={d['input_w']}u l={d['input_l']}u ng=4
"""
    elif d["coupling_w"]:
        inputs = f"""Vgb gbias 0 {d['gate_bias'] * vdd}
xine de genv cse VDD sg13_lv_pmos w={d['input_w']}u l={d['input_l']}u ng=4
xin0 x0 gv0 cs0 VDD sg13_lv_pmos w={d['input_w']}u l={d['input_l']}u ng=4
xcce env genv cap_cmim w={d['coupling_w']}u l={d['coupling_w']}u
xcc0 v0 gv0 cap_cmim w={d['coupling_w']}u l={d['coupling_w']}u
xgre genv rst gbias 0 sg13_lv_nmos w=1u l=0.13u ng=1
xgr0 gv0 rst gbias 0 sg13_lv_nmos w=1u l=0.13u ng=1
"""
        if d["shunt_w"]:
            inputs += f"""xcse genv 0 cap_cmim w={d['shunt_w']}u l={d['shunt_w']}u
xcs0 gv0 0 cap_cmim w={d['shunt_w']}u l={d['shunt_w']}u
"""

    text = f"""* envelope path study ({corner}, {code})
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib res_{passives}
.lib cornerCAP.lib cap_{passives}
.temp {temp}
.option method=gear
Vdd VDD 0 {vdd}
Vv0 v0 0 {v0}
Vvref vref 0 {vref}

{control}
* integrator sources: bias diode, units with their own supply probes, steering
Isrc psb 0 {unit}
xpsd psb psb VDD VDD sg13_lv_pmos w={d['source_w']}u l={d['source_l']}u ng=4
Vsrc VDD vsrc 0
"""
    for k in range(4):
        on = "chg" if k < units else "0"
        onb = "chgb" if k < units else "VDD"
        supply = "vsrc" if k < units else "VDD"
        text += f"xps{k} su{k} psb {supply} VDD sg13_lv_pmos w={d['source_w']}u l={d['source_l']}u ng=4\n"
        text += f"xpsw{k} su{k} {onb} env VDD sg13_lv_pmos w={d['source_switch_w']}u l=0.13u ng=2\n"
        text += f"xpsd{k} su{k} {on} 0 VDD sg13_lv_pmos w={d['source_switch_w']}u l=0.13u ng=2\n"

    text += f"""
* integrator sinks
Isnk VDD nsb {unit}
xnsd nsb nsb 0 0 sg13_lv_nmos w={d['sink_w']}u l={d['sink_l']}u ng=2
"""
    for k in range(4):
        on = "dis" if k < units else "0"
        onb = "disb" if k < units else "VDD"
        text += f"xns{k} sk{k} nsb 0 0 sg13_lv_nmos w={d['sink_w']}u l={d['sink_l']}u ng=2\n"
        text += f"xnsw{k} env {on} sk{k} 0 sg13_lv_nmos w={d['sink_switch_w']}u l=0.13u ng=1\n"
        text += f"xnsd{k} VDD {onb} sk{k} 0 sg13_lv_nmos w={d['sink_switch_w']}u l=0.13u ng=1\n"

    text += f"""
* envelope capacitance: four 10 x 10 um units, and a copy on an ideal current to read E
xc0 env 0 cap_cmim w=10u l=10u
xc1 env 0 cap_cmim w=10u l=10u
xc2 env 0 cap_cmim w=10u l=10u
xc3 env 0 cap_cmim w=10u l=10u
xe0 ecopy 0 cap_cmim w=10u l=10u
xe1 ecopy 0 cap_cmim w=10u l=10u
xe2 ecopy 0 cap_cmim w=10u l=10u
xe3 ecopy 0 cap_cmim w=10u l=10u
Iecopy 0 ecopy pwl(0 0 {t_start} 0 {t_start + 1e-12} 100u {t_start + 2e-9} 100u {t_start + 2e-9 + 1e-12} 0)

* reset to v0
xrst env rst v0 0 sg13_lv_nmos w={d['reset_w']}u l=0.13u ng=1

* comparator input pair as a load
Icmp cmb 0 {d['comparator_bias']}
xcmd cmb cmb VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
xcmt cms cmb VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
xcma cma env cms VDD sg13_lv_pmos w={d['comparator_w']}u l={d['comparator_l']}u ng=4
xcmb cmo vref cms VDD sg13_lv_pmos w={d['comparator_w']}u l={d['comparator_l']}u ng=4
xcla cma cma 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xclb cmo cmo 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

* converter: degenerated PMOS pair, its current sources, subtracting mirror
Icvb cvb 0 {d['input_bias'] / 4}
xcvd cvb cvb VDD VDD sg13_lv_pmos w={d['input_source_w'] / 4}u l={d['input_source_l']}u ng=2
xcve cse cvb VDD VDD sg13_lv_pmos w={d['input_source_w']}u l={d['input_source_l']}u ng=8
xcv0 cs0 cvb VDD VDD sg13_lv_pmos w={d['input_source_w']}u l={d['input_source_l']}u ng=8
{offset}{inputs}xrdeg cse cs0 0 rppd w={d['degeneration_w']}u l={d['degeneration_l']}u
Vconv x0 x 0
xsbd de de 0 0 sg13_lv_nmos w={d['subtract_w']}u l={d['subtract_l']}u ng=2
xsbm x de 0 0 sg13_lv_nmos w={d['subtract_w']}u l={d['subtract_l']}u ng=2

"""
    scale = d["replica_scale"]
    if scale:
        # replica at rest: both inputs on v0, its excess drawn out of x by a mirror
        text += f"""
* converter replica at rest, 1/{scale} scale
xrce rcse cvb VDD VDD sg13_lv_pmos w={d['input_source_w'] / scale}u l={d['input_source_l']}u ng=2
xrc0 rcs0 cvb VDD VDD sg13_lv_pmos w={d['input_source_w'] / scale}u l={d['input_source_l']}u ng=2
xrine rde v0 rcse VDD sg13_lv_pmos w={d['input_w'] / scale}u l={d['input_l']}u ng=1
xrin0 rx v0 rcs0 VDD sg13_lv_pmos w={d['input_w'] / scale}u l={d['input_l']}u ng=1
xrsbd rde rde 0 0 sg13_lv_nmos w={d['subtract_w'] / scale}u l={d['subtract_l']}u ng=1
xrsbm rx rde 0 0 sg13_lv_nmos w={d['subtract_w'] / scale}u l={d['subtract_l']}u ng=1
xrtd rx rx 0 0 sg13_lv_nmos w={d['diode_w'] / scale}u l={d['tail_l']}u ng=1
xrcan x rx 0 0 sg13_lv_nmos w={d['diode_w']}u l={d['tail_l']}u ng=4
"""
    if d["memory_w"]:
        text += f"""
* current memory at x
xmem x hold 0 0 sg13_lv_nmos w={d['memory_w']}u l={d['tail_l']}u ng=4
xmsw x rst hold 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
"""
    text += f"""
* tail chain
Vdiode x xd 0
xtd xd x 0 0 sg13_lv_nmos w={d['diode_w']}u l={d['tail_l']}u ng=4
"""
    for k in range(d["ratio"]):
        text += f"xtail{k} tailm x 0 0 sg13_lv_nmos w={d['diode_w']}u l={d['tail_l']}u ng=4\n"

    probes = " ".join(f"@n.{device}.{model}[{quantity}]" for device, model in HEADROOM_DEVICES.values()
                      for quantity in ("vds", "vdss"))
    gate = "genv" if d["coupling_w"] else "env"
    analysis = f""".control
set num_threads=1
tran {STEP} {T_STOP}
wrdata wave.dat v(outp)-v(outn) i(Vtail) v(env) v(start) v(trip) v(en) i(Vsrc) v(ecopy) v(ret) v({gate})
.endc
"""
    if force:
        analysis = f""".control
set num_threads=1
op
echo "$&i(Vtail) {' '.join('$&' + probe for probe in probes.split())}" > op.txt
.endc
"""
    text += f"""Vtail tail tailm 0

* switch pair, loads and the external 100 ohm
xswp outn gp tail 0 sg13_lv_nmos w={d['switch_w']}u l={d['switch_l']}u ng=20
xswn outp gn tail 0 sg13_lv_nmos w={d['switch_w']}u l={d['switch_l']}u ng=20
xlp VDD outp 0 rppd w={d['load_w']}u l={d['load_l']}u
xln VDD outn 0 rppd w={d['load_w']}u l={d['load_l']}u
Rext outp outn 100

{analysis}.end
"""
    return text


def run(corner, code, design=DESIGN, stop_s=STOP_DELAY, tag="", force=None, phase_deg=0.0):
    run_dir = ROOT / "build" / "studies" / "envelope_path" / f"{corner}_{code}{tag}"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "deck.sp").write_text(deck(corner, code, design, stop_s, force, phase_deg))
    root = pdk_root()
    shutil.copy(Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir)
    env = dict(os.environ, PDK_ROOT=root, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True, env=env)
    (run_dir / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (run_dir / ("op.txt" if force else "wave.dat")).is_file():
        raise MeasureError(f"ngspice failed at {corner} {code}: {result.stderr.strip()[-300:]}")
    return run_dir


def measure(run_dir, corner):
    """Figures of one transient run."""
    vdd = CORNERS[corner][1]
    time, (vdiff, tail, env, start, trip, enable, source, copy, back, gate) = pulse.read_wrdata(
        run_dir / "wave.dat", 10)

    # tail current flows out of the switch pair's common source
    tail = -tail if tail.max() < 0.5 * abs(tail.min()) else tail

    # edges of the pulse
    t_start = pulse.edge_time(time, start, level=vdd / 2)
    t_done = pulse.edge_time(time, trip, level=vdd / 2, after=t_start)
    t_back = pulse.edge_time(time, back, level=vdd / 2, after=t_done)
    t_enable = pulse.edge_time(time, enable, level=vdd / 2)
    t_stop = pulse.edge_time(time, enable, rising=False, level=vdd / 2, after=t_enable)
    base = pulse.base_time(t_start, t_done)
    rest_from, rest_to = t_start - 0.5e-9, t_start

    # envelope capacitance from its copy on 100 uA for 2 ns, and Cp from the charge over the ramp
    rise = np.interp(t_start + 2e-9, time, copy) - np.interp(t_start, time, copy)
    envelope_f = 100e-6 * 2e-9 / rise
    ramp = (time >= t_start) & (time <= t_done)
    charge = abs(np.trapezoid(source[ramp], time[ramp]))
    swing_v = np.interp(t_done, time, env) - np.interp(t_start, time, env)
    gate_v = np.interp(t_done, time, gate) - np.interp(t_start, time, gate)

    # tail back within 5% of its rise above rest
    rest = pulse.rest_current(time, tail, rest_from, rest_to)
    peak = pulse.peak_current(time, tail, t_start, t_done)
    after = (time > t_back) & (tail - rest < 0.05 * (peak - rest))
    settle = float(time[after][0] - t_back) if after.any() else float("nan")

    window = (t_enable, t_stop + 0.5e-9)
    lower, upper = pulse.sidelobe_levels(time, vdiff, *window, base, CARRIER_HZ)
    return {
        "base_ns": base * 1e9,
        "peak_ma": peak * 1e3,
        "rest_ua": rest * 1e6,
        "speed": pulse.speed_figure(time, tail, t_start, t_done, rest_from, rest_to),
        "swing_mvpp": pulse.swing_mvpp(time, vdiff, *window),
        "sidelobe_lower_db": lower,
        "sidelobe_upper_db": upper,
        "carrier_ghz": pulse.carrier_hz(time, vdiff, t_start, t_back) / 1e9,
        "envelope_ff": envelope_f * 1e15,
        "cp_ff": charge / swing_v * 1e15 - envelope_f * 1e15,
        "settle_ps": settle * 1e12,
        "attenuation": gate_v / swing_v,
    }


def headroom(corner, design=DESIGN, tag=""):
    """Drain-source voltage over saturation voltage of each row's device, in V."""
    vdd = CORNERS[corner][1]
    v0, vref, _ = sizing.levels(vdd)
    levels = {"v0": v0, "vref": vref}
    names = list(HEADROOM_DEVICES)
    rows = {}
    for name, level, charging, discharging in HEADROOM_ROWS:
        run_dir = run(corner, "wide", design, tag=f"{tag}_op_{level}_{int(charging)}{int(discharging)}",
                      force=(levels[level], charging, discharging))
        fields = (run_dir / "op.txt").read_text().split()
        if len(fields) != 1 + 2 * len(names):
            raise MeasureError(f"{run_dir}/op.txt: expected {1 + 2 * len(names)} values, got {len(fields)}")
        values = [abs(float(field)) for field in fields[1:]]
        index = names.index(name)
        vds, vdsat = values[2 * index], values[2 * index + 1]
        rows[name] = (level, vds, vdsat, vds - vdsat)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="envelope path study at schematic level")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--attempt", choices=list(ATTEMPTS), default=CHOSEN)
    parser.add_argument("--stop-ps", type=float, nargs="*", default=[STOP_DELAY * 1e12],
                        help="ring stop delays after the envelope's return to run (ps)")
    parser.add_argument("--phase-deg", type=float, default=0.0, help="carrier phase at the ring's enable")
    parser.add_argument("--headroom", action="store_true", help="print the headroom rows")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="change one size of the attempt, for a trial")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args(argv)
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]!r}; choose from {', '.join(CORNERS)}")
    design = dict(FIRST_GUESS, **ATTEMPTS[args.attempt])
    for item in args.set:
        key, _, value = item.partition("=")
        if key not in design or not value:
            parser.error(f"--set {item!r}: expected KEY=VALUE with KEY one of {', '.join(design)}")
        try:
            number = float(value)
        except ValueError:
            parser.error(f"--set {item!r}: {value!r} is not a number")
        if isinstance(design[key], int) and not number.is_integer():
            parser.error(f"--set {item!r}: {key} takes a whole number")
        design[key] = type(design[key])(number)

    # run every corner, code and stop delay
    cases = [(corner, code, stop) for corner in args.corners for code in CODES for stop in args.stop_ps]
    def one(case):
        corner, code, stop = case
        tag = f"_{args.attempt}{'_set' if args.set else ''}_{int(stop)}ps_{int(args.phase_deg)}deg"
        run_dir = run(corner, code, design, stop * 1e-12, tag=tag, phase_deg=args.phase_deg)
        return case, measure(run_dir, corner)
    results = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for case, figures in pool.map(one, cases):
            results[case] = figures

    # print one line a case; the rest current is held against the wide code's peak
    print(f"attempt {args.attempt}, v0 = {sizing.V0_FRACTION} VDD, vref = {sizing.VREF_FRACTION} VDD, "
          f"carrier phase {args.phase_deg:.0f} deg")
    for (corner, code, stop), figures in results.items():
        wide_peak = results[(corner, "wide", stop)]["peak_ma"] * 1e-3
        rest_pct = 100 * pulse.rest_fraction(figures["rest_ua"] * 1e-6, wide_peak)
        print(f"{corner:10s} {code:6s} stop {stop:4.0f} ps: base {figures['base_ns']:.2f} ns, "
              f"peak {figures['peak_ma']:.2f} mA, rest {rest_pct:.1f}% of the wide peak, "
              f"speed {figures['speed']:.3f}, swing {figures['swing_mvpp']:.0f} mVpp, "
              f"sidelobe {figures['sidelobe_lower_db']:.1f}/{figures['sidelobe_upper_db']:.1f} dB, "
              f"carrier {figures['carrier_ghz']:.3f} GHz, Cp {figures['cp_ff']:.0f} fF, "
              f"E {figures['envelope_ff']:.0f} fF, tail back {figures['settle_ps']:.0f} ps after return, "
              f"gate {figures['attenuation']:.3f} of the ramp")

    # headroom rows with their margins
    if args.headroom:
        for corner in args.corners:
            rows = headroom(corner, design, tag=f"_{args.attempt}{'_set' if args.set else ''}")
            for name, (level, vds, vdsat, margin) in rows.items():
                print(f"{corner:10s} headroom {name} at {level}: Vds {vds:.3f} V, Vdsat {vdsat:.3f} V, margin {margin:+.3f} V")
    print(f"comparator offset share at tt: {sizing.comparator_share(CORNERS['tt'][1]):.2f}% "
          f"for {sizing.COMPARATOR_SIGMA_V * 1e3:.1f} mV sigma each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
