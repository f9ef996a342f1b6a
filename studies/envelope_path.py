#!/usr/bin/env python3
"""Envelope path at schematic level.

Not a sign-off: ideal sources stand in for v0, vref, the bias currents, the pulse control and the
carrier (doc/envelope_path.rst).

    python3 studies/envelope_path.py [-j N] [--attempt NAME] [--gating NAME] [--after-off]
                                     [--codes CODE ...] [--set KEY=VALUE ...] [--stop-ps PS ...]
                                     [--phase-deg DEG] [--headroom] [--replicas] [--intcap NETLIST]
                                     [corner ...]
"""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell import sizing  # noqa: E402
from inucell import kit  # noqa: E402
from inucell.records import GRID_UM, MAX_FINGER_UM  # noqa: E402
from inucell.measure import pulse  # noqa: E402
from inucell.measure.pulse import MeasureError  # noqa: E402

CORNERS = {name: kit.CORNERS[name] for name in ("tt", "slow", "fast", "ss_cold", "ff_hot_low")}
CODES = {"narrow": 0, "wide": 1}

# timing of one pulse; a second pulse comes after about 25 ns off and the first is released
# well after its stop
T_ENABLE = 1.0e-9
START_DELAY = 1.0e-9
T_STOP = 12.0e-9
SECOND_ENABLE = {"wide": 28.0e-9, "narrow": 32.0e-9}
RELEASE_AFTER = 9.0e-9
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
    "coupling_w": 0.0, "shunt_w": 0.0, "gate_bias": 0.2, "attenuation": 1.0, "gate_reset_w": 1.0,
    # current memory on the tail diode's node: diode-connected while the integrator is reset,
    # then holding what it sampled (width in um; 0: none)
    "memory_w": 0.0,
    # tail chain: diode and tail at one length, tail = ratio x diode
    "diode_w": 24.0, "tail_l": 0.13, "ratio": 4,
    # mixer
    "switch_w": 200.0, "switch_l": 0.13, "load_w": 4.0, "load_l": 1.28,
    # converter kind ("pmos" pair, or "follower" ahead of an NMOS pair) and its bias diode's scale
    "converter": "pmos", "bias_scale": 4, "bias_decap": 0,
    # follower kind: follower bias, bulk on its source (1) or on VDD (0), NMOS pair, PMOS mirror
    "follower_bias": 150e-6, "follower_body": 1,
    "pair_w": 40.0, "pair_l": 0.13, "pair_bias": 600e-6, "pair_source_w": 120.0, "pair_source_l": 0.3,
    "mirror_w": 60.0, "mirror_l": 0.3,
    # comparator trip delay in s (0: trips on the crossing)
    "comparator_delay": 0.0,
    # gating with the ring's enable: converter feet, tail chain foot (widths in um; 0: none), the
    # tail's enable delayed after the path's, x clamped low while the tail is off, path enable lead,
    # the tail diode on a foot of its own that closes with the converter, a strong reset of the
    # coupled gates while the tail waits (width; 0: none), held on to the envelope's start
    "foot_w": 0.0, "tail_foot_w": 0.0, "tail_delay": 0.0, "clamp": 0, "early": 0.0, "diode_foot": 0,
    "gate_kick_w": 0.0, "kick_to_start": 0,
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

# second study: comparator for 1.1 mV of offset sigma with a 100 ps trip delay, and the
# converters that close the headroom rows
A6 = ATTEMPTS["A6"]
REAL = dict(A6, comparator_w=50.0, comparator_delay=100e-12)
ATTEMPTS.update({
    "C1": REAL,
    "F1": dict(REAL, converter="follower", input_w=20.0, input_l=0.13, replica_scale=0, offset_current=3e-6),
    "B2": dict(REAL, coupling_w=14.0, gate_bias=0.20, attenuation=0.75, degeneration_w=2.0, degeneration_l=0.8),
    "B3": dict(REAL, coupling_w=14.0, gate_bias=0.24, attenuation=0.6, shunt_w=7.0, input_w=120.0,
               degeneration_w=2.0, degeneration_l=0.8),
    "F2": dict(REAL, converter="follower", input_w=40.0, input_l=0.13, follower_bias=100e-6, replica_scale=0,
               offset_current=3e-6, mirror_w=200.0, mirror_l=0.13, pair_w=60.0),
    "C2": dict(REAL, input_source_w=800.0, diode_w=32.0),
    "B4": dict(REAL, coupling_w=14.0, gate_bias=0.24, attenuation=0.6, shunt_w=7.0, input_w=120.0,
               degeneration_w=2.0, degeneration_l=0.8, diode_w=32.0),
    "B5": dict(REAL, coupling_w=14.0, gate_bias=0.24, attenuation=0.6, shunt_w=7.0, input_w=120.0,
               degeneration_w=3.0, degeneration_l=0.8, diode_w=32.0),
    "B6": dict(REAL, coupling_w=10.0, gate_bias=0.24, attenuation=0.6, shunt_w=5.0, input_w=60.0,
               degeneration_w=3.0, degeneration_l=0.8, diode_w=32.0),
    "B7": dict(REAL, coupling_w=10.0, gate_bias=0.24, attenuation=0.6, shunt_w=5.0, input_w=60.0,
               degeneration_w=4.0, degeneration_l=0.8, diode_w=32.0),
})

# gating with the ring's enable, applied to any attempt
GATINGS = {
    "on": {},
    "G1": {"foot_w": 80.0, "tail_foot_w": 320.0, "tail_delay": 0.4e-9},
    "G2": {"foot_w": 80.0, "clamp": 1},
    "G3": {"foot_w": 80.0, "tail_foot_w": 320.0, "tail_delay": 0.4e-9, "early": 1.0e-9},
    "G4": {"foot_w": 80.0, "tail_foot_w": 320.0, "tail_delay": 0.4e-9, "bias_scale": 16, "bias_decap": 2},
    "G5": {"foot_w": 80.0, "tail_foot_w": 320.0, "tail_delay": 0.8e-9},
    "G6": {"foot_w": 80.0, "tail_foot_w": 320.0, "tail_delay": 0.4e-9, "diode_foot": 1},
    "G7": {"foot_w": 80.0, "tail_foot_w": 320.0, "tail_delay": 0.4e-9, "diode_foot": 1, "early": 1.0e-9},
    "G8": {"foot_w": 80.0, "tail_foot_w": 320.0, "tail_delay": 0.4e-9, "diode_foot": 1, "gate_kick_w": 8.0},
    "G9": {"foot_w": 80.0, "tail_foot_w": 320.0, "tail_delay": 0.4e-9, "diode_foot": 1, "gate_kick_w": 8.0, "kick_to_start": 1},
}
CHOSEN = "B5"
CHOSEN_GATING = "G8"
DESIGN = dict(FIRST_GUESS, **ATTEMPTS[CHOSEN], **GATINGS[CHOSEN_GATING])
STOP_DELAY = 300e-12

# what the reference node may lack against the envelope node, in % of E
REPLICA_LIMIT_PCT = 0.5


def headroom_rows(design):
    """(name, instance, model, envelope level, charging, discharging, kind) of each headroom row.

    A row of kind "margin" prints Vds less Vdsat; a switch's row of kind "drop" prints its Vds.
    """
    pmos, nmos = "nsg13_lv_pmos", "nsg13_lv_nmos"
    rows = [("integrator source", "xps0", pmos, "peak", True, False, "margin"),
            ("integrator sink", "xns0", nmos, "v0", False, True, "margin")]
    if design["converter"] == "follower":
        rows += [("follower source on the envelope", "xfse", pmos, "peak", True, False, "margin"),
                 ("NMOS pair input on the envelope", "xne", nmos, "peak", True, False, "margin"),
                 ("NMOS pair input on v0", "xn0", nmos, "peak", True, False, "margin"),
                 ("NMOS pair source at rest", "xnte", nmos, "v0", False, False, "margin"),
                 ("mirror output into the tail diode", "xpmo", pmos, "peak", True, False, "margin")]
    else:
        rows += [("converter input on v0", "xin0", pmos, "peak", True, False, "margin"),
                 ("converter source on the envelope side", "xcve", pmos, "peak", True, False, "margin"),
                 ("converter input on the envelope at rest", "xine", pmos, "v0", False, False, "margin")]
    rows.append(("mixer tail", "xtail0", nmos, "peak", True, False, "margin"))
    if design["foot_w"]:
        rows.append(("converter foot switch", "xfootc", nmos, "peak", True, False, "drop"))
    if design["tail_foot_w"]:
        rows.append(("tail foot switch", "xfoott", nmos, "peak", True, False, "drop"))
    return rows


def mos(name, drain, gate, source, bulk, kind, w, l, least=1):
    """One kit transistor of total width w (um, taken to the grid) with at most MAX_FINGER_UM a
    finger on the grid; a width of n grid steps always splits into n fingers, so the search ends."""
    w = round(w / GRID_UM) * GRID_UM
    count = max(least, math.ceil(w / MAX_FINGER_UM - 1e-9))
    while abs(w / count / GRID_UM - round(w / count / GRID_UM)) > 1e-6:
        count += 1
    return f"x{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={w:.6g}u l={l:.6g}u ng={count}\n"


def timing(design, code, pulses):
    """Ring enables, envelope starts, release and end of the run, in s."""
    lead = design["early"]
    first = T_ENABLE + lead
    enables = [first] if pulses == 1 else [first, first + SECOND_ENABLE[code]]
    starts = [t + START_DELAY for t in enables]
    release = starts[0] + RELEASE_AFTER
    end = T_STOP + lead if pulses == 1 else enables[-1] + T_STOP - T_ENABLE
    return enables, starts, release, end


def windows(times, release, end, vdd):
    """PWL text of a logic line that rises at each time and falls at release (after the first)."""
    points = ["0 0"]
    for index, rise in enumerate(times):
        points.append(f"{rise} 0 {rise + EDGE} {vdd}")
        if index == 0 and len(times) > 1:
            points.append(f"{release} {vdd} {release + EDGE} 0")
    return "pwl(" + " ".join(points) + f" {end} {vdd})"


def control(design, vdd, code, stop_s, phase_deg, pulses, dv):
    """Behavioural pulse control, the path's enables and the carrier stand-in."""
    d = design
    half = vdd / 2
    enables, starts, release, end = timing(design, code, pulses)
    path = [t - d["early"] for t in enables]
    text = f"""* pulse control (ideal logic)
Venx enx 0 {windows(enables, release, end, vdd)}
Venpx enpx 0 {windows(path, release, end, vdd)}
Vstart start 0 {windows(starts, release, end, vdd)}
Bcmp cmpx 0 V = v(env) > v(vref) ? {vdd} : 0
"""
    # comparator delay as a line, so the node overshoots vref as a real comparator lets it
    if d["comparator_delay"]:
        text += f"""Tcmp cmpx 0 cmpd 0 Z0=50 TD={d['comparator_delay']}
Rcmp cmpd 0 50
"""
    else:
        text += "Rcmp cmpx cmpd 1\n"
    text += f"""Btrip tripx 0 V = (v(start) > {half}) && ((v(cmpd) > {half}) || (v(trip) > {half})) ? {vdd} : 0
Rtrip tripx trip 1k
Ctrip trip 0 10f
Bret retx 0 V = (v(trip) > {half}) && ((v(env) < v(v0) + {0.02 * dv}) || (v(ret) > {half})) ? {vdd} : 0
Rret retx ret 1k
Cret ret 0 10f
Bretbuf retb 0 V = v(ret)
Tstop retb 0 retd 0 Z0=50 TD={stop_s}
Rstop retd 0 50
Ben en 0 V = (v(enx) > {half}) && (v(retd) < {half}) ? {vdd} : 0
Benp enp 0 V = (v(enpx) > {half}) && (v(retd) < {half}) ? {vdd} : 0
Benpb enpb 0 V = {vdd} - v(enp)
"""
    if d["tail_delay"]:
        text += f"""Benpbuf enpbuf 0 V = v(enp)
Tent enpbuf 0 entx 0 Z0=50 TD={d['tail_delay']}
Rent entx 0 50
Bent ent 0 V = (v(entx) > {half}) && (v(enp) > {half}) ? {vdd} : 0
Benc enc 0 V = (v(entx) > {half}) || (v(enp) > {half}) ? {vdd} : 0
Bkick kick 0 V = (v(enp) > {half}) && ({'v(start)' if d['kick_to_start'] else 'v(entx)'} < {half}) ? {vdd} : 0
"""
    else:
        text += "Bent ent 0 V = v(enp)\nBenc enc 0 V = v(enp)\nVkick kick 0 0\n"
    text += f"""Bentb entb 0 V = {vdd} - v(ent)
Bcharge chg 0 V = (v(start) > {half}) && (v(trip) < {half}) ? {vdd} : 0
Bchargeb chgb 0 V = {vdd} - v(chg)
Bdis dis 0 V = (v(trip) > {half}) && (v(ret) < {half}) ? {vdd} : 0
Bdisb disb 0 V = {vdd} - v(dis)
Breset rst 0 V = (v(start) < {half}) || (v(ret) > {half}) ? {vdd} : 0

* carrier stand-in on the switch gates, on while the ring is enabled
Bgp gp 0 V = {GATE_CM} + {GATE_VPP / 4} * sin({2 * np.pi * CARRIER_HZ} * (time - {enables[0]}) + {np.radians(phase_deg)}) * (v(en) / {vdd})
Bgn gn 0 V = {GATE_CM} - {GATE_VPP / 4} * sin({2 * np.pi * CARRIER_HZ} * (time - {enables[0]}) + {np.radians(phase_deg)}) * (v(en) / {vdd})

"""
    return text


def held(vdd, level, charging, discharging):
    """Operating point with the envelope node held, the path enabled and the steering fixed."""
    text = f"""* held operating point
Vforce env 0 {level}
Ven en 0 {vdd}
"""
    for name, on in (("enp", True), ("ent", True), ("enc", True), ("chg", charging), ("dis", discharging)):
        text += f"V{name} {name} 0 {vdd if on else 0}\n"
        text += f"V{name}b {name}b 0 {0 if on else vdd}\n"
    return text + f"""Vrst rst 0 0
Vkick kick 0 0
Vgp gp 0 {GATE_CM}
Vgn gn 0 {GATE_CM}
"""


def integrator(design, units, unit):
    """Source and sink units with their steering, E and its copy, reset and comparator load."""
    d = design
    text = f"""* integrator sources: bias diode, units with their own supply probes, steering
Isrc psb 0 {unit}
{mos('psd', 'psb', 'psb', 'VDD', 'VDD', 'pmos', d['source_w'], d['source_l'], 4).strip()}
Vsrc VDD vsrc 0
"""
    for k in range(4):
        on = "chg" if k < units else "0"
        onb = "chgb" if k < units else "VDD"
        supply = "vsrc" if k < units else "VDD"
        text += mos(f"ps{k}", f"su{k}", "psb", supply, "VDD", "pmos", d["source_w"], d["source_l"], 4)
        text += mos(f"psw{k}", f"su{k}", onb, "env", "VDD", "pmos", d["source_switch_w"], 0.13, 2)
        text += mos(f"psd{k}", f"su{k}", on, "0", "VDD", "pmos", d["source_switch_w"], 0.13, 2)

    text += f"""
* integrator sinks
Isnk VDD nsb {unit}
{mos('nsd', 'nsb', 'nsb', '0', '0', 'nmos', d['sink_w'], d['sink_l'], 2).strip()}
"""
    for k in range(4):
        on = "dis" if k < units else "0"
        onb = "disb" if k < units else "VDD"
        text += mos(f"ns{k}", f"sk{k}", "nsb", "0", "0", "nmos", d["sink_w"], d["sink_l"], 2)
        text += mos(f"nsw{k}", "env", on, f"sk{k}", "0", "nmos", d["sink_switch_w"], 0.13)
        text += mos(f"nsd{k}", "VDD", onb, f"sk{k}", "0", "nmos", d["sink_switch_w"], 0.13)

    text += "\n* envelope capacitance: four 10 x 10 um units, and a copy on an ideal current to read E\n"
    for k in range(4):
        text += f"xc{k} env 0 cap_cmim w=10u l=10u\n"
    for k in range(4):
        text += f"xe{k} ecopy 0 cap_cmim w=10u l=10u\n"
    return text + f"""Iecopy 0 ecopy pwl(0 0 {{tstart}} 0 {{tstart + 1e-12}} 100u {{tstart + 2e-9}} 100u {{tstart + 2e-9 + 1e-12}} 0)

* reset to v0
{mos('rst', 'env', 'rst', 'v0', '0', 'nmos', d['reset_w'], 0.13).strip()}

* comparator input pair as a load
Icmp cmb 0 {d['comparator_bias']}
{mos('cmd', 'cmb', 'cmb', 'VDD', 'VDD', 'pmos', 10, 0.5, 2).strip()}
{mos('cmt', 'cms', 'cmb', 'VDD', 'VDD', 'pmos', 10, 0.5, 2).strip()}
{mos('cma', 'cma', 'env', 'cms', 'VDD', 'pmos', d['comparator_w'], d['comparator_l'], 4).strip()}
{mos('cmb', 'cmo', 'vref', 'cms', 'VDD', 'pmos', d['comparator_w'], d['comparator_l'], 4).strip()}
{mos('cla', 'cma', 'cma', '0', '0', 'nmos', 4, 0.5).strip()}
{mos('clb', 'cmo', 'cmo', '0', '0', 'nmos', 4, 0.5).strip()}

"""


def pmos_converter(design, force, vdd, v0, feet):
    """Degenerated PMOS pair, its current sources, the subtracting mirror and the rest replica."""
    d = design
    text = "* converter: degenerated PMOS pair, its current sources, subtracting mirror\n"

    # inputs on the nodes, or through coupling capacitors reset with the integrator
    gate_env, gate_v0 = "qin", "v0"
    text += "Vqin env qin 0\n"
    if d["coupling_w"]:
        gate_env, gate_v0 = "genv", "gv0"
        if force:
            # hold the coupled gates where the transient puts them
            text += f"Vfge genv 0 {d['gate_bias'] * vdd + d['attenuation'] * (force[0] - v0)}\n"
            text += f"Vfg0 gv0 0 {d['gate_bias'] * vdd}\n"
        else:
            side = d["coupling_w"]
            text += f"Vgb gbias 0 {d['gate_bias'] * vdd}\n"
            text += f"xcce qin genv cap_cmim w={side}u l={side}u\n"
            text += f"xcc0 v0 gv0 cap_cmim w={side}u l={side}u\n"
            text += mos("gre", "genv", "rst", "gbias", "0", "nmos", d["gate_reset_w"], 0.13)
            text += mos("gr0", "gv0", "rst", "gbias", "0", "nmos", d["gate_reset_w"], 0.13)
            if d["gate_kick_w"]:
                # strong reset of the coupled gates while the tail waits, as the inputs' sources
                # fall from VDD at enable and pull the gates down through their Cgs
                text += mos("gke", "genv", "kick", "gbias", "0", "nmos", d["gate_kick_w"], 0.13)
                text += mos("gk0", "gv0", "kick", "gbias", "0", "nmos", d["gate_kick_w"], 0.13)
            if d["shunt_w"]:
                text += f"xcse genv 0 cap_cmim w={d['shunt_w']}u l={d['shunt_w']}u\n"
                text += f"xcs0 gv0 0 cap_cmim w={d['shunt_w']}u l={d['shunt_w']}u\n"
    text += mos("ine", "de", gate_env, "cse", "VDD", "pmos", d["input_w"], d["input_l"], 4)
    text += mos("in0", "x0", gate_v0, "cs0", "VDD", "pmos", d["input_w"], d["input_l"], 4)
    text += mos("cve", "cse", "cvb", "vddp", "VDD", "pmos", d["input_source_w"], d["input_source_l"], 8)
    text += mos("cv0", "cs0", "cvb", "vddp", "VDD", "pmos", d["input_source_w"], d["input_source_l"], 8)
    text += f"xrdeg cse cs0 0 rppd w={d['degeneration_w']}u l={d['degeneration_l']}u\n"
    text += "Vconv x0 x 0\n"
    text += mos("sbd", "de", "de", feet, "0", "nmos", d["subtract_w"], d["subtract_l"], 2)
    text += mos("sbm", "x", "de", feet, "0", "nmos", d["subtract_w"], d["subtract_l"], 2)

    # replica at rest: both inputs on v0, its excess drawn out of x by a mirror
    scale = d["replica_scale"]
    if scale:
        text += f"\n* converter replica at rest, 1/{scale} scale\n"
        text += mos("rce", "rcse", "cvb", "vddp", "VDD", "pmos", d["input_source_w"] / scale, d["input_source_l"], 2)
        text += mos("rc0", "rcs0", "cvb", "vddp", "VDD", "pmos", d["input_source_w"] / scale, d["input_source_l"], 2)
        text += mos("rine", "rde", "v0", "rcse", "VDD", "pmos", d["input_w"] / scale, d["input_l"])
        text += mos("rin0", "rx", "v0", "rcs0", "VDD", "pmos", d["input_w"] / scale, d["input_l"])
        text += mos("rsbd", "rde", "rde", feet, "0", "nmos", d["subtract_w"] / scale, d["subtract_l"])
        text += mos("rsbm", "rx", "rde", feet, "0", "nmos", d["subtract_w"] / scale, d["subtract_l"])
        text += mos("rtd", "rx", "rx", feet, "0", "nmos", d["diode_w"] / scale, d["tail_l"])
        text += mos("rcan", "x", "rx", feet, "0", "nmos", d["diode_w"], d["tail_l"], 4)
    return text


def follower_converter(design, feet, path_foot):
    """PMOS followers on the envelope and v0, a degenerated NMOS pair and a PMOS mirror into x."""
    d = design
    body_env = "fe" if d["follower_body"] else "VDD"
    body_v0 = "f0" if d["follower_body"] else "VDD"
    source_w = d["input_source_w"] * d["follower_bias"] / d["input_bias"]
    text = "* converter: level-shifting PMOS followers ahead of a degenerated NMOS pair\n"
    text += mos("fse", "fe", "cvb", "vddp", "VDD", "pmos", source_w, d["input_source_l"], 2)
    text += mos("fs0", "f0", "cvb", "vddp", "VDD", "pmos", source_w, d["input_source_l"], 2)
    text += "Vqin env qin 0\n"
    text += mos("ine", path_foot, "qin", "fe", body_env, "pmos", d["input_w"], d["input_l"], 2)
    text += mos("in0", path_foot, "v0", "f0", body_v0, "pmos", d["input_w"], d["input_l"], 2)
    text += mos("ne", "dne", "fe", "sne", "0", "nmos", d["pair_w"], d["pair_l"], 2)
    text += mos("n0", "x0", "f0", "sn0", "0", "nmos", d["pair_w"], d["pair_l"], 2)
    text += f"xrdeg sne sn0 0 rppd w={d['degeneration_w']}u l={d['degeneration_l']}u\n"
    text += f"Inb vddp nb {d['pair_bias'] / d['bias_scale']}\n"
    text += mos("nbd", "nb", "nb", "0", "0", "nmos", d["pair_source_w"] / d["bias_scale"], d["pair_source_l"])
    text += mos("nte", "sne", "nb", feet, "0", "nmos", d["pair_source_w"], d["pair_source_l"], 2)
    text += mos("nt0", "sn0", "nb", feet, "0", "nmos", d["pair_source_w"], d["pair_source_l"], 2)
    text += mos("pmd", "dne", "dne", "vddp", "VDD", "pmos", d["mirror_w"], d["mirror_l"], 2)
    text += mos("pmo", "x0", "dne", "vddp", "VDD", "pmos", d["mirror_w"], d["mirror_l"], 2)
    text += "Vconv x0 x 0\n"
    return text


def deck(corner, code, design=DESIGN, stop_s=STOP_DELAY, force=None, phase_deg=0.0, pulses=1):
    process, vdd, temp, passives = CORNERS[corner]
    v0, vref, dv = sizing.levels(vdd)

    # unit current for a 4 ns narrow base at this corner with the comparator's delay inside it, as
    # the trim would set it, and the wide code's four units
    unit = sizing.charge_current(dv, sizing.NARROW_BASE_S - 2 * design["comparator_delay"])
    units = 4 if code == "wide" else 1
    d = design
    enables, starts, release, end = timing(design, code, pulses)

    text = f"""* envelope path study ({corner}, {code})
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib res_{passives}
.lib cornerCAP.lib cap_{passives}
.temp {temp}
.option method=gear
.param tstart={starts[0]}
Vdd VDD 0 {vdd}
Vv0 v0 0 {v0}
Vvref vref 0 {vref}
Vpath VDD vddp 0

"""
    text += held(vdd, *force) if force else control(design, vdd, code, stop_s, phase_deg, pulses, dv)
    text += integrator(design, units, unit)

    # gating: converter feet, the tail chain's foot and the clamp of its gate while off
    feet = "fc" if d["foot_w"] else "0"
    tail_foot = "ft" if d["tail_foot_w"] else "0"
    path_foot = "ff" if d["foot_w"] else "0"
    text += f"""* converter bias, always on
Icvb cvb 0 {d['input_bias'] / d['bias_scale']}
{mos('cvd', 'cvb', 'cvb', 'VDD', 'VDD', 'pmos', d['input_source_w'] / d['bias_scale'], d['input_source_l'], 2).strip()}
"""
    for k in range(d["bias_decap"]):
        text += f"xcvc{k} VDD cvb cap_cmim w=10u l=10u\n"
    if d["foot_w"]:
        text += mos("footc", "fc", "enc", "0", "0", "nmos", d["foot_w"], 0.13)
    if d["foot_w"] and d["converter"] == "follower":
        text += mos("footf", "ff", "enc", "0", "0", "nmos", d["foot_w"] / 4, 0.13)
    if d["tail_foot_w"]:
        text += mos("foott", "ft", "ent", "0", "0", "nmos", d["tail_foot_w"], 0.13)
    diode_foot = tail_foot
    if d["tail_foot_w"] and d["diode_foot"]:
        # the diode's own foot, at the tails' current density, closes with the converter so that
        # x settles before the tails are connected
        diode_foot = "fd"
        text += mos("footd", "fd", "enc", "0", "0", "nmos", d["tail_foot_w"] / d["ratio"], 0.13)
    if d["clamp"]:
        text += mos("clamp", "x", "entb", "0", "0", "nmos", 2, 0.13)
    text += "\n"

    # offset into the tail diode's node, from the converter's bias
    if d["offset_current"]:
        width = d["input_source_w"] * d["offset_current"] / d["input_bias"]
        text += mos("cvoff", "x", "cvb", "vddp", "VDD", "pmos", width, d["input_source_l"])
    if d["converter"] == "follower":
        text += follower_converter(design, feet, path_foot)
    else:
        text += pmos_converter(design, force, vdd, v0, feet)
    if d["memory_w"]:
        text += f"""
* current memory at x
{mos('mem', 'x', 'hold', '0', '0', 'nmos', d['memory_w'], d['tail_l'], 4).strip()}
{mos('msw', 'x', 'rst', 'hold', '0', 'nmos', 0.5, 0.13).strip()}
"""
    text += f"""
* tail chain
Vdiode x xd 0
{mos('td', 'xd', 'x', diode_foot, '0', 'nmos', d['diode_w'], d['tail_l'], 4).strip()}
"""
    for k in range(d["ratio"]):
        text += mos(f"tail{k}", "tailm", "x", tail_foot, "0", "nmos", d["diode_w"], d["tail_l"], 4)

    probes = " ".join(f"@n.{device}.{model}[{quantity}]" for _, device, model, *_ in headroom_rows(design)
                      for quantity in ("vds", "vdss"))
    gate = "genv" if d["coupling_w"] else "env"
    analysis = f""".control
set num_threads=1
tran {STEP} {end}
wrdata wave.dat v(outp)-v(outn) i(Vtail) v(env) v(start) v(trip) v(en) i(Vsrc) v(ecopy) v(ret) v({gate}) i(Vpath) v(x) i(Vqin)
.endc
"""
    if force:
        analysis = f""".control
set num_threads=1
op
echo "$&i(Vtail) {' '.join('$&' + probe for probe in probes.split())}" > op.txt
{'echo "$&v(cse) $&v(de)" > nodes.txt' if d["converter"] == "pmos" else ""}
.endc
"""
    text += f"""Vtail tail tailm 0

* switch pair, loads and the external 100 ohm
{mos('swp', 'outn', 'gp', 'tail', '0', 'nmos', d['switch_w'], d['switch_l'], 20).strip()}
{mos('swn', 'outp', 'gn', 'tail', '0', 'nmos', d['switch_w'], d['switch_l'], 20).strip()}
xlp VDD outp 0 rppd w={d['load_w']}u l={d['load_l']}u
xln VDD outn 0 rppd w={d['load_w']}u l={d['load_l']}u
Rext outp outn 100

{analysis}.end
"""
    return text


def run(corner, code, design=DESIGN, stop_s=STOP_DELAY, tag="", force=None, phase_deg=0.0, pulses=1):
    run_dir = ROOT / "build" / "studies" / "envelope_path" / f"{corner}_{code}{tag}"
    result = kit.run_deck(run_dir, deck(corner, code, design, stop_s, force, phase_deg, pulses))
    (run_dir / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (run_dir / ("op.txt" if force else "wave.dat")).is_file():
        raise MeasureError(f"ngspice failed at {corner} {code}: {result.stderr.strip()[-300:]}")
    return run_dir


def measure(run_dir, corner, which=0, early=0.0):
    """Figures of one pulse of a transient run: the first (0) or the one after the off time (1).

    early is the time by which the path's enable leads the ring's.
    """
    vdd = CORNERS[corner][1]
    time, (vdiff, tail, env, start, trip, enable, source, copy, back, gate, path, mirror, gate_current) = \
        pulse.read_wrdata(run_dir / "wave.dat", 13)

    # edges of the pulse, past the first pulse's release when the second is asked
    after = None
    off_from = None
    if which:
        first = pulse.edge_time(time, start, level=vdd / 2)
        release = pulse.edge_time(time, start, rising=False, level=vdd / 2, after=first)
        enable_first = pulse.edge_time(time, enable, level=vdd / 2)
        off_from = pulse.edge_time(time, enable, rising=False, level=vdd / 2, after=enable_first)
        after = release
    t_start = pulse.edge_time(time, start, level=vdd / 2, after=after)
    t_done = pulse.edge_time(time, trip, level=vdd / 2, after=t_start)
    t_back = pulse.edge_time(time, back, level=vdd / 2, after=t_done)
    t_enable = pulse.edge_time(time, enable, level=vdd / 2, after=after)
    t_stop = pulse.edge_time(time, enable, rising=False, level=vdd / 2, after=t_enable)
    base = pulse.base_time(t_start, t_done)
    rest_from, rest_to = t_start - 0.5e-9, t_start

    def integral(signal, t_from, t_to):
        keep = (time >= t_from) & (time <= t_to)
        return float(np.trapezoid(signal[keep], time[keep]))

    # hold the tail after the ring's stop, as no carrier is left to carry it; a gated tail's
    # switch kicks it there
    drawn = np.abs(path) + np.abs(tail)
    hold = t_stop - EDGE
    tail = np.where(time > hold, np.interp(hold, time, tail), tail)

    # envelope capacitance from its copy on 100 uA for 2 ns, and Cp from the charge over the ramp
    first_start = pulse.edge_time(time, start, level=vdd / 2)
    rise = np.interp(first_start + 2e-9, time, copy) - np.interp(first_start, time, copy)
    envelope_f = 100e-6 * 2e-9 / rise
    charge = abs(integral(source, t_start, t_done))
    swing_v = np.interp(t_done, time, env) - np.interp(t_start, time, env)
    gate_v = np.interp(t_done, time, gate) - np.interp(t_start, time, gate)

    # tail back within 5% of its rise above rest
    rest = pulse.rest_current(time, tail, rest_from, rest_to)
    peak = pulse.peak_current(time, tail, t_start, t_done)
    back_in = (time > t_back) & (tail - rest < 0.05 * (peak - rest))
    settle = float(time[back_in][0] - t_back) if back_in.any() else float("nan")
    shape, delay, residual = pulse.shape_figure(time, tail, env, t_start, t_done, rest_from, rest_to)

    window = (t_enable, t_stop + 0.5e-9)
    lower, upper = pulse.sidelobe_levels(time, vdiff, *window, base, CARRIER_HZ)
    figures = {
        "base_ns": base * 1e9,
        "peak_ma": peak * 1e3,
        "rest_ua": rest * 1e6,
        "start_ua": float(np.interp(t_start, time, tail)) * 1e6,
        "speed": pulse.speed_figure(time, tail, t_start, t_done, rest_from, rest_to),
        "shape": shape,
        "delay_ps": delay * 1e12,
        "residual": residual,
        "swing_mvpp": pulse.swing_mvpp(time, vdiff, *window),
        "sidelobe_lower_db": lower,
        "sidelobe_upper_db": upper,
        "carrier_ghz": pulse.carrier_hz(time, vdiff, t_start, t_back) / 1e9,
        "envelope_ff": envelope_f * 1e15,
        "cp_ff": charge / swing_v * 1e15 - envelope_f * 1e15,
        "settle_ps": settle * 1e12,
        "attenuation": gate_v / swing_v,
        "peak_v": float(np.max(env[(time >= t_start) & (time <= t_back)])),
        "path_ma": pulse.rest_current(time, np.abs(path), t_enable, t_stop) * 1e3,
        "window_pc": integral(drawn, t_enable - early, t_stop + 2e-9) * 1e12,
    }

    # charge into the converter's input from the envelope node, from v0 to vref
    t_vref = pulse.edge_time(time, env, level=sizing.levels(vdd)[1], after=t_start)
    figures["input_fc"] = integral(gate_current, t_start, t_vref) * 1e15
    figures["ramp_ns"] = (t_vref - t_start) * 1e9

    # path's current at the end of the off time, and its charge from the stop to the next enable
    if which:
        figures["off_ns"] = (t_enable - off_from) * 1e9
        path_on = t_enable - early
        figures["off_ua"] = pulse.rest_current(time, drawn, path_on - 1.1e-9, path_on - 0.1e-9) * 1e6
        figures["off_pc"] = integral(drawn, off_from, path_on) * 1e12
    return figures


def headroom(corner, design=DESIGN, peak_v=None, tag=""):
    """Drain-source voltage over saturation voltage of each row's device, in V.

    Rows at the top of the ramp are taken with the node at peak_v, the real peak of the wide code,
    and at vref when it is not given.
    """
    vdd = CORNERS[corner][1]
    v0, vref, _ = sizing.levels(vdd)
    levels = {"v0": v0, "peak": vref if peak_v is None else peak_v}
    rows = headroom_rows(design)
    table = {}
    points = {}
    for index, (name, _, _, level, charging, discharging, kind) in enumerate(rows):
        # one operating point for the rows that share it
        point = (level, charging, discharging)
        if point not in points:
            points[point] = run(corner, "wide", design, tag=f"{tag}_op_{level}_{int(charging)}{int(discharging)}",
                                force=(levels[level], charging, discharging))
        run_dir = points[point]
        fields = (run_dir / "op.txt").read_text().split()
        if len(fields) != 1 + 2 * len(rows):
            raise MeasureError(f"{run_dir}/op.txt: expected {1 + 2 * len(rows)} values, got {len(fields)}")
        values = [abs(float(field)) for field in fields[1:]]
        vds, vdsat = values[2 * index], values[2 * index + 1]
        table[name] = (level, levels[level], vds, vdsat, vds - vdsat if kind == "margin" else None)
    return table


def replica_deck(corner, design, ramp_s, nodes):
    """A gate-only replica of the converter's input on a ramp of the reference node's length, its
    source and drain held at the input's mid-ramp voltages."""
    process, vdd, temp, passives = CORNERS[corner]
    v0, vref, _ = sizing.levels(vdd)
    d = design
    source, drain = nodes
    begin, end = 1e-9, 1e-9 + ramp_s
    text = f"""* gate-only replica of the converter's input ({corner})
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib res_{passives}
.lib cornerCAP.lib cap_{passives}
.temp {temp}
.option method=gear
Vdd VDD 0 {vdd}
Vrr rr 0 pwl(0 {v0} {begin} {v0} {end} {vref} {end + 1e-9} {vref})
Vcs cs 0 {source}
Vdd2 dd 0 {drain}
"""
    gate = "rr"
    if d["coupling_w"]:
        gate = "rg"
        side = d["coupling_w"]
        text += f"""Vgb gbias 0 {d['gate_bias'] * vdd}
Vrs rs 0 pwl(0 {vdd} {begin - EDGE} {vdd} {begin} 0)
xcc rr rg cap_cmim w={side}u l={side}u
{mos('gr', 'rg', 'rs', 'gbias', '0', 'nmos', d['gate_reset_w'], 0.13).strip()}
"""
        if d["shunt_w"]:
            text += f"xcs rg 0 cap_cmim w={d['shunt_w']}u l={d['shunt_w']}u\n"
        if d["gate_kick_w"]:
            text += mos("gk", "rg", "0", "gbias", "0", "nmos", d["gate_kick_w"], 0.13)
    text += mos("rep", "dd", gate, "cs", "VDD", "pmos", d["input_w"], d["input_l"], 4)
    return text + f""".control
set num_threads=1
tran {10 * STEP} {end + 0.5e-9}
wrdata rep.dat i(Vrr)
.endc
.end
"""


def replica_charge(corner, design, tag=""):
    """Charge of the converter's input over the narrow ramp from v0 to vref, against a gate-only
    replica's over the reference node's K-times longer ramp; returns (input fC, replica fC, E fF)."""
    vdd = CORNERS[corner][1]
    v0, vref, _ = sizing.levels(vdd)
    figures = measure(run(corner, "narrow", design, tag=f"{tag}_replica"), corner)

    # read the input's source and drain at mid-ramp
    point = run(corner, "narrow", design, tag=f"{tag}_replica_op", force=(0.5 * (v0 + vref), True, False))
    fields = (point / "nodes.txt").read_text().split()
    if len(fields) != 2:
        raise MeasureError(f"{point}/nodes.txt: expected 2 values, got {len(fields)}")
    nodes = [float(field) for field in fields]

    # ramp the replica over K times the input's ramp
    ramp_s = sizing.K * figures["ramp_ns"] * 1e-9
    run_dir = ROOT / "build" / "studies" / "envelope_path" / f"{corner}{tag}_replica_gate"
    result = kit.run_deck(run_dir, replica_deck(corner, design, ramp_s, nodes))
    if result.returncode != 0 or not (run_dir / "rep.dat").is_file():
        raise MeasureError(f"ngspice failed on the replica at {corner}: {result.stderr.strip()[-300:]}")
    time, (current,) = pulse.read_wrdata(run_dir / "rep.dat", 1)
    begin = 1e-9
    replica = abs(pulse.rest_current(time, current, begin, begin + ramp_s)) * ramp_s * 1e15
    return abs(figures["input_fc"]), replica, figures["envelope_ff"]


def envelope_wire(netlist):
    """Extracted wire and coupling on the envelope group's net of intcap, in fF."""
    return sizing.read_array(netlist).envelope_wire_f() * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description="envelope path study at schematic level")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--attempt", choices=list(ATTEMPTS), default=CHOSEN)
    parser.add_argument("--gating", choices=list(GATINGS), default=CHOSEN_GATING,
                        help="gating with the ring's enable (on: the path stays on)")
    parser.add_argument("--after-off", action="store_true",
                        help="judge the first pulse after about 25 ns off, beside the path always on")
    parser.add_argument("--codes", nargs="*", choices=list(CODES), default=list(CODES))
    parser.add_argument("--stop-ps", type=float, nargs="*", default=[STOP_DELAY * 1e12],
                        help="ring stop delays after the envelope's return to run (ps)")
    parser.add_argument("--phase-deg", type=float, default=0.0, help="carrier phase at the ring's enable")
    parser.add_argument("--headroom", action="store_true", help="print the headroom rows at the real peak")
    parser.add_argument("--intcap", type=Path, help="extracted intcap netlist whose envelope wiring adds to Cp")
    parser.add_argument("--replicas", action="store_true",
                        help="compare a gate-only replica's ramp charge with the converter input's at tt, slow and fast")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="change one size of the attempt, for a trial")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args(argv)
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]!r}; choose from {', '.join(CORNERS)}")
    design = dict(FIRST_GUESS, **ATTEMPTS[args.attempt], **GATINGS[args.gating])
    for item in args.set:
        key, _, value = item.partition("=")
        if key not in design or not value or isinstance(design[key], str):
            parser.error(f"--set {item!r}: expected KEY=VALUE with KEY one of the sizes")
        try:
            number = float(value)
        except ValueError:
            parser.error(f"--set {item!r}: {value!r} is not a number")
        if isinstance(design[key], int) and not number.is_integer():
            parser.error(f"--set {item!r}: {key} takes a whole number")
        design[key] = type(design[key])(number)
    wire_ff = envelope_wire(args.intcap) if args.intcap else None

    # run every corner, code and stop delay; after the off time the path always on runs beside
    pulses = 2 if args.after_off else 1
    designs = {"": design}
    if args.after_off and args.gating != "on":
        designs["on"] = dict(design, **{key: FIRST_GUESS[key] for key in GATINGS[args.gating]})
    label = f"_{args.attempt}_{args.gating}{'_set' if args.set else ''}"
    cases = [(corner, code, stop, kind) for corner in args.corners for code in args.codes
             for stop in args.stop_ps for kind in designs]

    def one(case):
        corner, code, stop, kind = case
        tag = f"{label}{'_' + kind if kind else ''}_{int(stop)}ps_{int(args.phase_deg)}deg_{pulses}p"
        print(f"running {corner} {code} {kind or args.gating} stop {stop:.0f} ps", flush=True)
        run_dir = run(corner, code, designs[kind], stop * 1e-12, tag=tag, phase_deg=args.phase_deg, pulses=pulses)
        return case, measure(run_dir, corner, pulses - 1, designs[kind]["early"])
    results = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for case, figures in pool.map(one, cases):
            results[case] = figures

    # print one line a case; the rest current is held against the wide code's peak
    print(f"attempt {args.attempt}, gating {args.gating}, v0 = {sizing.V0_FRACTION} VDD, "
          f"vref = {sizing.VREF_FRACTION} VDD, carrier phase {args.phase_deg:.0f} deg"
          f"{', first pulse after the off time' if args.after_off else ''}")
    for (corner, code, stop, kind), figures in results.items():
        wide = results.get((corner, "wide", stop, kind), figures)
        rest_pct = 100 * pulse.rest_fraction(figures["rest_ua"] * 1e-6, wide["peak_ma"] * 1e-3)
        line = (f"{corner:10s} {code:6s} {kind or args.gating:3s} stop {stop:4.0f} ps: base {figures['base_ns']:.2f} ns, "
                f"peak {figures['peak_ma']:.2f} mA, rest {rest_pct:.1f}% of the wide peak, "
                f"tail at envstart {figures['start_ua']:.0f} uA, "
                f"shape {figures['shape']:.3f} (delay {figures['delay_ps']:.0f} ps, residual {figures['residual']:.3f}), "
                f"speed {figures['speed']:.3f}, swing {figures['swing_mvpp']:.0f} mVpp, "
                f"sidelobe {figures['sidelobe_lower_db']:.1f}/{figures['sidelobe_upper_db']:.1f} dB, "
                f"carrier {figures['carrier_ghz']:.3f} GHz, Cp {figures['cp_ff']:.0f} fF, "
                f"E {figures['envelope_ff']:.0f} fF, peak {figures['peak_v']:.3f} V, "
                f"tail back {figures['settle_ps']:.0f} ps after return, "
                f"gate {figures['attenuation']:.3f} of the ramp, path {figures['path_ma']:.2f} mA in the window, "
                f"{figures['window_pc']:.2f} pC from its enable to 2 ns after the stop")
        if "off_ua" in figures:
            line += (f", off {figures['off_ns']:.1f} ns, {figures['off_ua']:.3f} uA at its end, "
                     f"{figures['off_pc']:.2f} pC over it")
        if wire_ff is not None:
            line += f", Cp with the intcap wiring {figures['cp_ff'] + wire_ff:.0f} fF"
        print(line)
    if wire_ff is not None:
        print(f"intcap wiring and coupling on the envelope net: {wire_ff:.1f} fF ({args.intcap})")

    # headroom rows with their margins, at the wide code's real peak
    if args.headroom:
        for corner in args.corners:
            stop = args.stop_ps[0]
            wide = results.get((corner, "wide", stop, ""))
            rows = headroom(corner, design, wide["peak_v"] if wide else None, tag=label)
            for name, (level, volts, vds, vdsat, margin) in rows.items():
                where = "v0" if level == "v0" else ("the real peak" if wide else "vref")
                figure = f"margin {margin:+.3f} V" if margin is not None else "drop"
                print(f"{corner:10s} headroom {name} at {where} ({volts:.3f} V): Vds {vds:.3f} V, "
                      f"Vdsat {vdsat:.3f} V, {figure}")
    # gate-only replicas against the input they copy, in parts of E x dv
    if args.replicas:
        for corner in ("tt", "slow", "fast"):
            vdd = CORNERS[corner][1]
            dv = sizing.levels(vdd)[2]
            charge_in, charge_replica, envelope_ff = replica_charge(corner, design, tag=label)
            share = 100 * (charge_replica - charge_in) / (envelope_ff * dv)
            print(f"{corner:10s} replica: input {charge_in:.2f} fC over the narrow ramp, gate-only replica "
                  f"{charge_replica:.2f} fC over {sizing.K} times it, difference {share:+.3f}% of E x dv "
                  f"({'within' if abs(share) <= REPLICA_LIMIT_PCT else 'over'} {REPLICA_LIMIT_PCT}%)")
    print(f"comparator offset share at tt: {sizing.comparator_share(CORNERS['tt'][1]):.2f}% "
          f"for {sizing.COMPARATOR_SIGMA_V * 1e3:.1f} mV sigma each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
