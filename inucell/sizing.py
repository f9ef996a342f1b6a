# Hand sizing

import argparse
import sys

import numpy as np

SAMPLE_RATE = 400e9
FFT_POINTS = 1 << 20


def triangle_pulse(base_s, carrier_hz, delay_s=0.0):
    """Ideal triangle of base T on a sine; the carrier and envelope both start late by delay_s."""
    time = np.arange(0.0, base_s, 1.0 / SAMPLE_RATE)
    envelope = np.where(time < base_s / 2, time / (base_s / 2), (base_s - time) / (base_s / 2))
    envelope = envelope * (time >= delay_s)
    return time, envelope * np.sin(2 * np.pi * carrier_hz * (time - delay_s))


def sidelobe_db(signal, base_s, carrier_hz):
    """Main lobe peak over the highest level from 2/T to 4/T each side of the carrier, below 2fc."""
    spectrum = np.abs(np.fft.rfft(signal, FFT_POINTS))
    freq = np.fft.rfftfreq(FFT_POINTS, 1.0 / SAMPLE_RATE)
    main = spectrum[(freq > carrier_hz - 1 / base_s) & (freq < carrier_hz + 1 / base_s)].max()
    upper = (freq > carrier_hz + 2 / base_s) & (freq < carrier_hz + 4 / base_s) & (freq < 2 * carrier_hz)
    lower = (freq < carrier_hz - 2 / base_s) & (freq > carrier_hz - 4 / base_s) & (freq > 0)
    return 20 * np.log10(main / spectrum[upper | lower].max())


def main(argv=None):
    parser = argparse.ArgumentParser(description="ideal triangle-pulse sidelobes")
    parser.add_argument("--carrier-ghz", type=float, default=4.0)
    args = parser.parse_args(argv)
    carrier = args.carrier_ghz * 1e9

    # print the sidelobe for each code and a late carrier in the wide code
    for label, base in (("narrow", 4e-9), ("wide", 1e-9)):
        _, pulse = triangle_pulse(base, carrier)
        print(f"{label}_sidelobe_db = {sidelobe_db(pulse, base, carrier):.1f}")
    for delay_ps in (100, 250):
        _, pulse = triangle_pulse(1e-9, carrier, delay_ps * 1e-12)
        print(f"wide_late{delay_ps}ps_sidelobe_db = {sidelobe_db(pulse, 1e-9, carrier):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
