# Hand sizing

import argparse
import math
import sys

import numpy as np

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
    return 0


if __name__ == "__main__":
    sys.exit(main())
