"""Model relations against cases with known answers."""

import math

import numpy as np
import pytest

from pacexo import model

RM, LM, CM, C0 = 80e3, 3.93e3, 6.0e-15, 1.5e-12


def test_critical_gm_of_a_textbook_pierce():
    omega = 1e5
    assert model.critical_gm(1e5, 10e-12, 10e-12, 0.0, omega) == pytest.approx(1e-7, rel=1e-12)
    # C0 of half C1 doubles the bracket, so gm_crit grows fourfold
    assert model.critical_gm(1e5, 10e-12, 10e-12, 5e-12, omega) == pytest.approx(4e-7, rel=1e-12)


def test_critical_gm_of_the_bench_crystal():
    omega = 2 * math.pi * 32775
    assert model.critical_gm(RM, 7.5e-12, 7.5e-12, C0, omega) == pytest.approx(0.374e-6, rel=0.01)


def test_negative_resistance_matches_the_impedance():
    omega = 2 * math.pi * 32768
    for gm in (1e-7, 1e-6, 1e-5):
        direct = -model.core_impedance(gm, 7e-12, 8e-12, C0, omega).real
        assert model.negative_resistance(gm, 7e-12, 8e-12, C0, omega) == pytest.approx(direct, rel=1e-9)


def test_sustaining_gm_is_the_root_near_critical():
    omega = 2 * math.pi * 32775
    gm = model.sustaining_gm(RM, 7.5e-12, 7.5e-12, C0, omega)
    assert model.negative_resistance(gm, 7.5e-12, 7.5e-12, C0, omega) == pytest.approx(RM, rel=1e-9)
    assert gm == pytest.approx(model.critical_gm(RM, 7.5e-12, 7.5e-12, C0, omega), rel=0.01)
    assert gm > model.critical_gm(RM, 7.5e-12, 7.5e-12, C0, omega)


def test_pulling_against_series_resonance_sum():
    c1, c2 = 7.0e-12, 8.0e-12
    series = 1 / (1 / CM + 1 / (C0 + c1 * c2 / (c1 + c2)))
    direct = 1 / (2 * math.pi * math.sqrt(LM * series))
    fs = model.series_frequency(LM, CM)
    expected = (direct - fs) / fs
    assert model.pulling(CM, C0, c1, c2) == pytest.approx(expected, rel=2e-3)
    assert model.pulled_frequency(LM, CM, C0, c1, c2) == pytest.approx(direct, rel=1e-6)


def test_pulling_falls_with_load():
    slope = model.pulling_slope(CM, C0, 7.5e-12, 7.5e-12)
    assert slope < 0
    # about 0.11 ppm for one femtofarad on the load
    assert -slope * 1e-15 * 1e6 == pytest.approx(0.109, rel=0.02)


def test_gate_amplitude_without_gm_is_the_capacitive_divider():
    omega = 2 * math.pi * 32768
    c1 = c2 = 7e-12
    # with no C0 and no gm the current flows through C1 alone
    assert model.gate_amplitude(1e-7, 0.0, c1, c2, 1e-21, omega) == pytest.approx(
        1e-7 / (omega * c1), rel=1e-6)


def test_startup_current_of_the_loop():
    ut = model.thermal_voltage(27)
    assert ut == pytest.approx(25.87e-3, rel=1e-3)
    assert model.startup_current(2, 3, 2.1e6, ut) == pytest.approx(2 * ut * math.log(6) / 2.1e6,
                                                                   rel=1e-12)
    assert model.startup_current(2, 3, 2.1e6, ut) == pytest.approx(44.1e-9, rel=0.01)


def test_bessel_shift_at_small_amplitude():
    n, ut = 1.4, 25.85e-3
    for x in (0.01, 0.05, 0.1):
        assert model.bessel_shift(x, n, ut) == pytest.approx(n * ut * x ** 2 / 4, rel=2 * x ** 2)


def test_bessel_shift_at_large_amplitude():
    n, ut, x = 1.4, 25.85e-3, 30.0
    expected = n * ut * (x - 0.5 * math.log(2 * math.pi * x))
    assert model.bessel_shift(x, n, ut) == pytest.approx(expected, rel=1e-3)


def test_loop_current_falls_by_the_shift():
    ut = 25.85e-3
    start = model.startup_current(2, 3, 2.1e6, ut)
    assert model.loop_current(0.0, 2, 3, 2.1e6, ut) == pytest.approx(start, rel=1e-12)
    # the shift over UT sets the fall, with n dropping out because M3's bulk is at vss
    shift = model.bessel_shift(2.0, 1.0, ut)
    assert model.loop_current(2.0, 2, 3, 2.1e6, ut) == pytest.approx(start - 2 * shift / 2.1e6,
                                                                    rel=1e-9)


def test_fundamental_gm():
    assert model.fundamental_gm(1e-6, 0.0) == pytest.approx(1e-6, rel=1e-12)
    assert model.fundamental_gm(1e-6, 1e-3) == pytest.approx(1e-6, rel=1e-6)
    # I1/I0 tends to one, so the ratio tends to 2/x
    assert model.fundamental_gm(1e-6, 50.0) == pytest.approx(2e-6 / 50 * (1 - 1 / 100), rel=1e-3)
    assert model.fundamental_gm(1.0, 2.0) == pytest.approx(2 * 1.590637 / (2 * 2.279585), rel=1e-6)


def test_settled_amplitude_meets_a_constructed_balance():
    ut, ratio, resistance = 25.85e-3, 6.0, 2.1e6
    target = 2.5

    def loop(x):
        return model.loop_current(x, 2, ratio / 2, resistance, ut)

    critical = loop(target) * model.fundamental_gm(1.0, target)

    def sustain(x):
        return model.sustaining_current(x, critical)

    assert model.settled_x(loop, sustain) == pytest.approx(target, rel=1e-6)
    with pytest.raises(ValueError):
        model.settled_x(loop, lambda x: sustain(x) * 100)


def test_envelope_time_constant_and_growth():
    assert model.envelope_time_constant(LM, RM) == pytest.approx(98.25e-3, rel=1e-6)
    assert model.growth_time(math.e ** 3, LM, RM) == pytest.approx(3 * 2 * LM / RM, rel=1e-12)


def test_envelope_time_on_a_grid_matches_constant_growth():
    grid = np.linspace(math.log(1e-12), math.log(1e-7), 200)
    excess = np.full(grid.size, 200e3)
    expected = 2 * LM / 200e3 * math.log(1e5)
    assert model.envelope_time(grid, excess, LM) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        model.envelope_time(grid, excess - 300e3, LM)


def test_thermal_motional_current():
    energy = 0.5 * LM * model.thermal_motional_current(LM, 27) ** 2
    assert energy == pytest.approx(model.BOLTZMANN * 300.15, rel=1e-12)


def test_counted_time():
    assert model.counted_time(32768.0) == pytest.approx(31.25e-3, rel=1e-12)


def test_regulator_transfer_pole_and_sign():
    assert abs(model.regulator_transfer(0.0, 0.01, 1e3)) == pytest.approx(0.01, rel=1e-12)
    assert abs(model.regulator_transfer(1e3, 0.01, 1e3)) == pytest.approx(0.01 / math.sqrt(2), rel=1e-9)
    assert abs(model.regulator_transfer(1e6, 0.01, 1e3)) == pytest.approx(1e-5, rel=1e-5)
    assert model.period_change_ppm(2e-3, -0.5) == pytest.approx(-1e-3, rel=1e-12)
    assert model.period_change_ppm(-2e-3, -0.5) == pytest.approx(1e-3, rel=1e-12)


def test_ripple_period_of_a_square_ripple():
    value = model.ripple_period_ppm(0.1, 1e6, 0.01, 1e3, 2.0)
    assert value == pytest.approx(2.0 * 1e-5 * 2 * 0.1 / math.pi, rel=1e-5)


def test_period_jitter_estimate():
    # 1 uV rms on a 100 mV sine at 1/(2 pi) Hz: 10 us per edge, sqrt(2) more per period
    assert model.period_jitter_estimate(1e-12, 1.0, 0.1, 1 / (2 * math.pi)) == pytest.approx(
        math.sqrt(2) * 1e-5, rel=1e-12)
    small = model.period_jitter_estimate(1e-12, 1.0, 0.2, 1 / (2 * math.pi))
    assert small == pytest.approx(math.sqrt(2) * 0.5e-5, rel=1e-12)
