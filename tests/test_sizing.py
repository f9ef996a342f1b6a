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


def test_charge_current_on_paper():
    # tt: dv = 0.22 x 1.2 = 0.264 V into 4 x 151.6 + 150 = 756.4 fF, and back, in 4 ns
    figures = sizing.code_figures(1.2)
    assert figures["narrow"]["current"] == pytest.approx(2 * 756.4e-15 * 0.264 / 4e-9, rel=1e-6)
    assert figures["narrow"]["current"] == pytest.approx(99.84e-6, abs=0.01e-6)
    assert figures["wide"]["current"] == pytest.approx(4 * 99.84e-6, abs=0.05e-6)


def test_slopes_and_times_on_paper():
    # 99.84 uA / 756.4 fF = 0.132 V/ns, so 0.264 V takes 2 ns; the wide code is four times steeper
    figures = sizing.code_figures(1.2)
    assert figures["narrow"]["slope"] == pytest.approx(0.132e9, rel=1e-3)
    assert figures["wide"]["slope"] == pytest.approx(0.528e9, rel=1e-3)
    assert figures["narrow"]["t_env"] == pytest.approx(2.0e-9, rel=1e-9)
    assert figures["wide"]["t_env"] == pytest.approx(0.5e-9, rel=1e-9)


def test_reference_time_is_k_envelope_times():
    # (32 x 151.6 + 8 x 150) fF is exactly 8 x 756.4 fF, so t_ref = 8 x 2 ns
    assert sizing.reference_time(1.2) == pytest.approx(16.0e-9, rel=1e-9)
    assert sizing.reference_time(1.2, reference_units=31) < 16.0e-9


def test_levels_follow_the_supply():
    assert sizing.levels(1.08) == pytest.approx((0.216, 0.4536, 0.2376))
    assert sizing.levels(1.32)[2] / sizing.levels(1.08)[2] == pytest.approx(1.32 / 1.08)


def test_unit_removed_step_on_paper():
    # 32/31 - 1 = 3.23% with no parasitic; 6451.2/6299.6 - 1 = 2.41% at 200 fF
    assert sizing.unit_removed_step(0.0) == pytest.approx(1 / 31, rel=1e-9)
    assert sizing.unit_removed_step(200e-15) == pytest.approx(6451.2 / 6299.6 - 1, rel=1e-9)


def test_comparator_share_on_paper():
    # sqrt(2) x 1.5 mV / 264 mV = 0.80%; the allowance sqrt(0.75^2 - 0.3^2 - 0.1^2) = 0.68%
    assert sizing.comparator_share(1.2) == pytest.approx(0.8035, abs=1e-3)
    assert sizing.comparator_allowance() == pytest.approx(0.6801, abs=1e-3)
    assert sizing.comparator_sigma_allowed(1.2) == pytest.approx(0.6801e-2 * 0.264 / 2 ** 0.5, rel=1e-3)


def test_wide_sidelobe_depends_on_carrier_phase():
    # both images: 24.1 dB with the carrier's peak on the envelope's peak, 27.1 dB with its zero there
    worst, best = sizing.sidelobe_range(1e-9, 4e9)
    assert worst == pytest.approx(24.1, abs=0.1)
    assert best == pytest.approx(27.1, abs=0.1)
    _, peaked = sizing.triangle_pulse(1e-9, 4e9, phase_deg=90)
    assert sizing.sidelobe_db(peaked, 1e-9, 4e9) == pytest.approx(worst, abs=0.05)


def test_narrow_sidelobe_hardly_depends_on_phase():
    worst, best = sizing.sidelobe_range(4e-9, 4e9)
    assert 26.3 < worst <= best < 26.7
