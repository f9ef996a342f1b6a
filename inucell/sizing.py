# Hand sizing

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from inucell import spice
from inucell.measure import pulse

SAMPLE_RATE = 400e9

# integrator levels as fractions of VDD, from one rppd divider
V0_FRACTION = 0.2
VREF_FRACTION = 0.42

# capacitor array: 10 x 10 um cap_cmim units
UNIT_CAP_F = 151.6e-15
ENVELOPE_UNITS = 4
REFERENCE_UNITS = 32
K = 8
PARASITIC_F = 150e-15
NARROW_BASE_S = 4e-9
WIDE_UNITS = 4


# cap_cmim as the kit's capacitors_mod.lib models it: cap_carea (cap_typ) per um2, CJSW per um of
# side, and the temperature coefficients of cmim_core
CAP_CAREA_F = 1.5e-15
CMIM_CJSW_F = 40e-18
CMIM_TC1 = 3.6e-6
CMIM_TC2 = 2e-9
CMIM_TNOM = 27.0
CAP_CORNER_SCALES = {"cap_bcs": 0.9, "cap_typ": 1.0, "cap_wcs": 1.1}

# the integrators' capacitor array (INTCAP in inucell/records.py)
ARRAY_CELL = "intcap"
ENVELOPE_NET = "cenv"
REFERENCE_NET = "cref"
GROUND_NET = "VSS"

COMPARATOR_SIGMA_V = 1.5e-3
RATIO_SIGMA_PCT = 0.75
SOURCE_SIGMA_PCT = 0.3
CAPACITOR_SIGMA_PCT = 0.1

# bandwidth codes: charge current in source units and base
CODES = {"narrow": (1, NARROW_BASE_S), "wide": (WIDE_UNITS, NARROW_BASE_S / WIDE_UNITS)}


def levels(vdd):
    """v0, vref and the ramp height dv at a supply of vdd."""
    v0 = V0_FRACTION * vdd
    vref = VREF_FRACTION * vdd
    return v0, vref, vref - v0


def envelope_cap(parasitic_f=PARASITIC_F):
    return ENVELOPE_UNITS * UNIT_CAP_F + parasitic_f


def charge_current(dv, base_s=NARROW_BASE_S, parasitic_f=PARASITIC_F):
    """Current that ramps the envelope node by dv and back in base_s."""
    return 2 * envelope_cap(parasitic_f) * dv / base_s


def code_figures(vdd, parasitic_f=PARASITIC_F):
    """Charge current (A), slope (V/s) and time to vref (s) of each code at a supply of vdd."""
    _, _, dv = levels(vdd)
    unit = charge_current(dv, NARROW_BASE_S, parasitic_f)
    figures = {}
    for code, (units, base) in CODES.items():
        current = units * unit
        slope = current / envelope_cap(parasitic_f)
        figures[code] = {"current": current, "slope": slope, "t_env": dv / slope, "base": base}
    return figures


def reference_time(vdd, parasitic_f=PARASITIC_F, reference_units=REFERENCE_UNITS):
    """Time for the reference node, with K replicas of the envelope node's parasitic, to reach vref."""
    _, _, dv = levels(vdd)
    current = charge_current(dv, NARROW_BASE_S, parasitic_f)
    return (reference_units * UNIT_CAP_F + K * parasitic_f) * dv / current


def unit_removed_step(parasitic_f=PARASITIC_F):
    """Ratio step, as a fraction, when one reference unit is left out."""
    full = REFERENCE_UNITS * UNIT_CAP_F + K * parasitic_f
    return full / (full - UNIT_CAP_F) - 1


def cmim_cap(w_um, l_um, carea=CAP_CAREA_F, temp=CMIM_TNOM):
    """Capacitance (F) of one cap_cmim of w_um x l_um at cap_carea and temp (C)."""
    delta = temp - CMIM_TNOM
    drift = 1 + CMIM_TC1 * delta + CMIM_TC2 * delta ** 2
    return (carea * w_um * l_um + 2 * CMIM_CJSW_F * (w_um + l_um)) * drift


class ArrayError(ValueError):
    """An array netlist that the capacitor-weight model cannot read."""

    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = path
        self.problem = problem


@dataclass(frozen=True)
class Group:
    """One group's cap_cmim units and the extracted capacitance from its net to VSS."""

    net: str
    units: int
    w_um: float
    l_um: float
    wire_f: float


@dataclass(frozen=True)
class ArrayCaps:
    """What an extracted two-group array holds: units, wires to VSS and the coupling between groups."""

    path: Path
    ports: tuple
    envelope: Group
    reference: Group
    coupling_f: float
    dummies: int

    def unit_f(self, carea=CAP_CAREA_F, temp=CMIM_TNOM):
        return cmim_cap(self.envelope.w_um, self.envelope.l_um, carea, temp)

    def group_f(self, group, carea=CAP_CAREA_F, temp=CMIM_TNOM):
        """A group's capacitance with the other group held: units, wire to VSS and coupling."""
        return group.units * self.unit_f(carea, temp) + group.wire_f + self.coupling_f

    def envelope_f(self, carea=CAP_CAREA_F, temp=CMIM_TNOM):
        return self.group_f(self.envelope, carea, temp)

    def reference_f(self, carea=CAP_CAREA_F, temp=CMIM_TNOM):
        return self.group_f(self.reference, carea, temp)

    def envelope_wire_f(self):
        return self.envelope.wire_f + self.coupling_f


def _cmim_card(path, number, fields):
    """Plates, size in um and count of one cap_cmim card."""
    text = " ".join(fields)
    if len(fields) < 4 or any("=" in field for field in fields[1:4]) or any("=" not in field for field in fields[4:]):
        raise ArrayError(path, f"line {number} is not NAME PLUS MINUS MODEL PARAMS: {text!r}")
    if fields[3].lower() != "cap_cmim":
        raise ArrayError(path, f"line {number} is a {fields[3]}, not a cap_cmim: {text!r}")
    params = dict(field.lower().split("=", 1) for field in fields[4:])
    if not {"w", "l"} <= set(params) <= {"w", "l", "m"}:
        raise ArrayError(path, f"line {number} needs w and l, and takes only m besides: {text!r}")

    # read w, l and the multiplier
    try:
        width, length = (spice.parse_value(params[name]) * 1e6 for name in ("w", "l"))
        count = spice.parse_value(params.get("m", "1"))
    except spice.SpiceError as error:
        raise ArrayError(path, f"line {number}: {error}") from None
    if not (width > 0 and length > 0 and math.isfinite(width * length)):
        raise ArrayError(path, f"line {number} has no positive size: {text!r}")
    if count < 1 or count != int(count):
        raise ArrayError(path, f"line {number} has m that is not a whole number of units: {text!r}")
    return spice.net_of(fields[1]), spice.net_of(fields[2]), (round(width, 6), round(length, 6)), int(count)


def _two_terminal(path, number, fields, kind):
    """Nets and value of one extracted wire resistance or capacitance."""
    text = " ".join(fields)
    if len(fields) != 4:
        raise ArrayError(path, f"line {number} is not NAME A B VALUE: {text!r}")
    try:
        value = spice.parse_value(fields[3])
    except spice.SpiceError as error:
        raise ArrayError(path, f"line {number}: {error}") from None
    if not math.isfinite(value) or value < 0 or (kind == "resistance" and value == 0):
        raise ArrayError(path, f"line {number} has no usable {kind}: {text!r}")
    return spice.net_of(fields[1]), spice.net_of(fields[2]), value


def read_array(path, cell=ARRAY_CELL, envelope=ENVELOPE_NET, reference=REFERENCE_NET, ground=GROUND_NET):
    """Units, wire capacitance and coupling of an extracted (or schematic) array netlist.

    Units have their top plate (PLUS) on a group net and their bottom plate on ground; dummies
    have both on ground and are counted apart. A Cw between a group's pieces and ground is that
    group's wire, one between the two groups is their coupling.
    """
    path = Path(path)
    if not path.is_file():
        raise ArrayError(path, "no such netlist")
    try:
        cards = spice.cards(path)
    except spice.SpiceError as error:
        raise ArrayError(path, str(error)) from None
    if not cards:
        raise ArrayError(path, "the netlist is empty")

    # find the cell and its ports
    subckts = [index for index, (_, fields) in enumerate(cards) if fields[0].lower() == ".subckt"]
    if not subckts:
        raise ArrayError(path, "holds no .subckt")
    start = next((index for index in subckts if cards[index][1][1:2] == [cell]), None)
    if start is None:
        raise ArrayError(path, f"holds no .subckt {cell}")
    ports = tuple(cards[start][1][2:])
    for net in (envelope, reference, ground):
        if net not in ports:
            raise ArrayError(path, f".subckt {cell} has no port {net}")

    # sort the cell's cards
    sizes = {envelope: {}, reference: {}}
    wires = {envelope: 0.0, reference: 0.0}
    coupling, dummies = 0.0, 0
    for number, fields in cards[start + 1:]:
        letter = fields[0][0].lower()
        if fields[0].lower() == ".ends":
            break
        if letter == "x":
            plus, minus, size, count = _cmim_card(path, number, fields)
            if plus == minus == ground:
                dummies += count
            elif plus in sizes and minus == ground:
                sizes[plus][size] = sizes[plus].get(size, 0) + count
            else:
                raise ArrayError(path, f"line {number} is a cap_cmim from {plus} to {minus}; a unit runs from "
                                       f"{envelope} or {reference} to {ground}, a dummy from {ground} to {ground}")
        elif letter == "c":
            first, second, farads = _two_terminal(path, number, fields, "capacitance")
            nets = {first, second}
            if nets == {envelope, reference}:
                coupling += farads
            elif len(nets) == 2 and ground in nets and nets - {ground} <= set(wires):
                wires[(nets - {ground}).pop()] += farads
            elif len(nets) == 2:
                raise ArrayError(path, f"line {number} is a capacitance from {first} to {second}, "
                                       f"which the model does not place")
        elif letter == "r":
            first, second, _ = _two_terminal(path, number, fields, "resistance")
            if first != second:
                raise ArrayError(path, f"line {number} is a resistance from net {first} to net {second}")
        else:
            raise ArrayError(path, f"line {number} is not a cap_cmim, wire resistance or wire capacitance: "
                                   f"{' '.join(fields)!r}")
    else:
        raise ArrayError(path, f".subckt {cell} has no .ends")

    # check unit counts and sizes
    for net, found in sizes.items():
        if not found:
            raise ArrayError(path, f"no cap_cmim unit on {net}")
    every = {size for found in sizes.values() for size in found}
    if len(every) > 1:
        listing = "; ".join(f"{net}: " + ", ".join(f"{count} of {w:g} x {l:g} um" for (w, l), count in found.items())
                            for net, found in sizes.items())
        raise ArrayError(path, f"units of unequal size ({listing})")
    (width, length), = every

    groups = {net: Group(net, sum(sizes[net].values()), width, length, wires[net]) for net in sizes}
    return ArrayCaps(path, ports, groups[envelope], groups[reference], coupling, dummies)


def array_figures(caps, carea=CAP_CAREA_F, temp=CMIM_TNOM, parasitic_f=0.0, k=K):
    """The capacitor-weight model of an array read by read_array.

    E and R (F) count units, wire to VSS and coupling, since the integrators hold one node while
    the other ramps. ratio_err_pct is 100*(K*(E + Cp)/(R + K*Cp) - 1) with Cp on the envelope node
    and K replicas of it on the reference node; unit_removed_step is the ratio's step, as a
    fraction, when one reference unit is left out.
    """
    unit = caps.unit_f(carea, temp)
    envelope, reference = caps.envelope_f(carea, temp), caps.reference_f(carea, temp)
    loaded_envelope = envelope + parasitic_f
    loaded_reference = reference + k * parasitic_f
    return {
        "unit_f": unit,
        "e_f": envelope,
        "r_f": reference,
        "ratio": envelope / reference,
        "ratio_err_pct": 100 * (k * loaded_envelope / loaded_reference - 1),
        "unit_removed_step": loaded_reference / (loaded_reference - unit) - 1,
    }


def comparator_share(vdd, sigma_v=COMPARATOR_SIGMA_V):
    """Ratio error sigma in percent from the offsets of the two comparators."""
    _, _, dv = levels(vdd)
    return 100 * math.sqrt(2) * sigma_v / dv


def comparator_allowance():
    """Share of the ratio's sigma budget left to the comparators, in percent."""
    return math.sqrt(RATIO_SIGMA_PCT ** 2 - SOURCE_SIGMA_PCT ** 2 - CAPACITOR_SIGMA_PCT ** 2)


def comparator_sigma_allowed(vdd):
    """Largest comparator offset sigma (V) that stays within the allowance at vdd."""
    _, _, dv = levels(vdd)
    return comparator_allowance() / 100 * dv / math.sqrt(2)


def triangle_pulse(base_s, carrier_hz, delay_s=0.0, phase_deg=0.0):
    """Ideal triangle of base T on a sine; the carrier and envelope both start late by delay_s.

    phase_deg shifts the carrier; at 0 a carrier of a whole number of cycles in T crosses zero
    at the envelope's peak, at 90 it peaks there.
    """
    time = np.arange(0.0, base_s, 1.0 / SAMPLE_RATE)
    envelope = np.where(time < base_s / 2, time / (base_s / 2), (base_s - time) / (base_s / 2))
    envelope = envelope * (time >= delay_s)
    return time, envelope * np.sin(2 * np.pi * carrier_hz * (time - delay_s) + np.radians(phase_deg))


def sidelobe_db(signal, base_s, carrier_hz):
    """Sidelobe of a pulse sampled at SAMPLE_RATE from zero, by the pulse bench's measurement."""
    time = np.arange(len(signal)) / SAMPLE_RATE
    return pulse.sidelobe_db(time, signal, time[0], time[-1], base_s, carrier_hz)


def sidelobe_range(base_s, carrier_hz, step_deg=15):
    """Worst and best ideal sidelobe (dB) over the carrier's phase against the envelope."""
    figures = []
    for phase in np.arange(0.0, 180.0 + step_deg / 2, step_deg):
        _, pulse = triangle_pulse(base_s, carrier_hz, phase_deg=phase)
        figures.append(sidelobe_db(pulse, base_s, carrier_hz))
    return min(figures), max(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand sizing of the envelope path")
    parser.add_argument("--carrier-ghz", type=float, default=4.0)
    parser.add_argument("--parasitic-ff", type=float, default=PARASITIC_F * 1e15)
    parser.add_argument("--array", metavar="NETLIST", help="capacitor-weight model of an extracted intcap")
    args = parser.parse_args(argv)
    carrier = args.carrier_ghz * 1e9
    parasitic = args.parasitic_ff * 1e-15

    # levels, currents and times at each supply
    for vdd in (1.08, 1.2, 1.32):
        v0, vref, dv = levels(vdd)
        print(f"VDD {vdd:.2f} V: v0 {v0:.3f} V, vref {vref:.3f} V, dv {dv:.3f} V")
        for code, figures in code_figures(vdd, parasitic).items():
            print(f"  {code}: {figures['current'] * 1e6:.1f} uA, {figures['slope'] * 1e-9:.3f} V/ns, "
                  f"t_env {figures['t_env'] * 1e9:.3f} ns, base {figures['base'] * 1e9:.1f} ns")
        print(f"  t_ref {reference_time(vdd, parasitic) * 1e9:.3f} ns (K = {K})")
        print(f"  comparators: {comparator_share(vdd):.2f}% for {COMPARATOR_SIGMA_V * 1e3:.1f} mV sigma each, "
              f"{comparator_sigma_allowed(vdd) * 1e3:.2f} mV each within {comparator_allowance():.2f}%")
    print(f"reference unit removed: +{100 * unit_removed_step(0.0):.2f}% at Cp = 0, "
          f"+{100 * unit_removed_step(parasitic):.2f}% at Cp = {args.parasitic_ff:.0f} fF")

    # ideal sidelobes over the carrier's phase, both images in one real FFT
    for label, base in (("narrow", NARROW_BASE_S), ("wide", NARROW_BASE_S / WIDE_UNITS)):
        worst, best = sidelobe_range(base, carrier)
        print(f"{label}_sidelobe_db = {worst:.2f} to {best:.2f} over the carrier's phase")
    for delay_ps in (100, 250):
        _, pulse = triangle_pulse(1e-9, carrier, delay_ps * 1e-12)
        print(f"wide_late{delay_ps}ps_sidelobe_db = {sidelobe_db(pulse, 1e-9, carrier):.1f}")

    # weigh an extracted array at each cap corner
    if args.array:
        try:
            caps = read_array(args.array)
        except ArrayError as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        print(f"{caps.path}: {caps.envelope.units} units on {caps.envelope.net}, {caps.reference.units} on "
              f"{caps.reference.net}, {caps.dummies} dummies, {1e15 * caps.envelope_wire_f():.2f} fF of wire "
              f"and coupling on {caps.envelope.net}")
        for section, scale in CAP_CORNER_SCALES.items():
            plain = array_figures(caps, scale * CAP_CAREA_F)
            loaded = array_figures(caps, scale * CAP_CAREA_F, parasitic_f=parasitic)
            print(f"  {section}: E {1e15 * plain['e_f']:.2f} fF, R {1e15 * plain['r_f']:.2f} fF, "
                  f"ratio error {plain['ratio_err_pct']:+.3f}% ({loaded['ratio_err_pct']:+.3f}% at "
                  f"Cp = {args.parasitic_ff:.0f} fF), reference unit removed +{100 * plain['unit_removed_step']:.2f}% "
                  f"(+{100 * loaded['unit_removed_step']:.2f}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
