# Hand sizing

import pytest

from inucell import sizing


def test_narrow_sidelobe_is_sinc_squared():
    # the first sidelobe of sinc squared is 26.5 dB down
    _, pulse = sizing.triangle_pulse(4e-9, 4e9)
    assert sizing.sidelobe_db(pulse, 4e-9, 4e9) == pytest.approx(26.5, abs=0.3)


def test_late_carrier_loses_sidelobe():
    _, clean = sizing.triangle_pulse(1e-9, 4e9)
    _, late = sizing.triangle_pulse(1e-9, 4e9, 250e-12)
    assert sizing.sidelobe_db(late, 1e-9, 4e9) < 20.0 < sizing.sidelobe_db(clean, 1e-9, 4e9)


def test_square_pulse_sidelobe():
    # a rectangular envelope is sinc; its sidelobe near 2.5/T, the first in the band, is 17.9 dB down
    # with one image, and the negative-frequency image lifts it by under 1 dB
    time, _ = sizing.triangle_pulse(4e-9, 4e9)
    square = sizing.np.sin(2 * sizing.np.pi * 4e9 * time)
    assert sizing.sidelobe_db(square, 4e-9, 4e9) == pytest.approx(17.9, abs=1.0)
