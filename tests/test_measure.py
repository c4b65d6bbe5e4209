"""Measurement code against signals with known answers."""

import numpy as np
import pytest

from pacexo import measure, ripple


def square(period, duty, cycles, delay=0.0, points=400):
    time = np.linspace(0, period * cycles, points * cycles + 1)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, 1.0, 0.0)


def test_period_of_known_edge_train():
    edges = 1.5e-6 + np.arange(120) * 30.5e-6
    assert measure.period(edges, 100) == pytest.approx(30.5e-6, rel=1e-9)


def test_period_of_sine_crossings():
    time = np.linspace(0, 4e-3, 400001)
    wave = 0.2 + 0.09 * np.sin(2 * np.pi * 32768.0 * time + 0.3)
    edges = measure.crossings(time, wave, 0.2)
    assert 1 / measure.period(edges, 100) == pytest.approx(32768.0, rel=1e-6)


def test_period_change_of_unequal_trains_in_both_orders():
    base = 1.5e-6 + np.arange(120) * 30.5e-6
    longer = 1.5e-6 + np.arange(120) * 30.5e-6 * (1 + 2e-6)
    short, long = measure.period(base, 100), measure.period(longer, 100)
    assert ripple.change_ppm(short, long) == pytest.approx(2.0, rel=1e-4)
    assert ripple.change_ppm(long, short) == pytest.approx(-2.0, rel=1e-4)


def test_truncated_train_fails():
    edges = np.arange(50) * 30.5e-6
    with pytest.raises(measure.MeasureError):
        measure.period(edges, 100)


def test_missing_edge_fails():
    edges = np.delete(np.arange(120) * 30.5e-6, 60)
    with pytest.raises(measure.MeasureError):
        measure.period(edges, 100)


def test_duty_and_its_complement():
    time, wave = square(30.5e-6, 0.3, 20)
    assert measure.duty(time, wave, 0.5, 10) == pytest.approx(0.3, abs=0.01)
    assert measure.duty(time, 1.0 - wave, 0.5, 10) == pytest.approx(0.7, abs=0.01)


def test_peak_to_peak_and_amplitude():
    time = np.linspace(0, 1e-3, 100001)
    wave = 0.5 + 0.09 * np.sin(2 * np.pi * 32768.0 * time)
    edges = measure.crossings(time, wave, 0.5)
    assert measure.peak_to_peak(time, wave, edges) == pytest.approx(0.18, rel=1e-3)
    assert measure.amplitude(time, wave, edges) == pytest.approx(0.09, rel=1e-3)
    assert measure.cycle_mean(time, wave, edges) == pytest.approx(0.5, abs=1e-6)


def test_worst_picks_largest_in_both_orders():
    assert measure.worst([0.4, -1.3]) == -1.3
    assert measure.worst([-1.3, 0.4]) == -1.3
    assert measure.worst([2.0, 0.5]) == 2.0
    assert measure.worst([0.5, 2.0]) == 2.0


def test_ripple_figure_catches_either_sign():
    assert ripple.figure(-5.0, -5.0) == pytest.approx(5.0)
    assert ripple.figure(5.0, 5.0) == pytest.approx(5.0)
    assert ripple.figure(1.4, 0.35) == pytest.approx(0.0, abs=1e-12)


def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-3, 10001)
    value = 1.2 * (1 - np.exp(-np.clip(time - 1e-3, 0, None) / 0.5e-3))
    settle = measure.settle_time(time, value, 1e-3, 10e-3, band=0.02)
    assert settle == pytest.approx(0.5e-3 * np.log(50), rel=0.01)


def test_settle_time_needs_the_whole_record():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 0.5e-3, 2e-3)


def test_period_of_sine_with_drifting_dc():
    frequency, step = 32794.0, 100e-9
    time = np.arange(0, 42 / frequency, step)
    # 8 mV of DC drift over the window, as in an unsettled final window
    wave = 0.42 + 8e-3 * time / time[-1] + 0.09 * np.sin(2 * np.pi * frequency * time + 0.3)
    fixed = measure.crossings(time, wave, 0.5 * (wave.max() + wave.min()))
    assert abs(1 / measure.period(fixed, 38) / frequency - 1) > 1e-4
    edges = measure.mean_crossings(time, wave)
    assert 1 / measure.period(edges, 38) == pytest.approx(frequency, rel=1e-6)


def test_geometric_remainder_of_two_nodes():
    windows = np.arange(8)[:, None]
    means = np.hstack([0.6 - 0.03 * 0.8 ** windows, 0.4 + 0.01 * 0.8 ** windows])
    remaining, ratio = measure.geometric_remainder(means)
    assert ratio < 0.98
    assert remaining == pytest.approx([0.6 - means[-1, 0], 0.4 - means[-1, 1]], rel=1e-6)


def test_geometric_remainder_is_bounded_for_a_ramp():
    means = np.linspace(0, 7e-3, 8)
    remaining, ratio = measure.geometric_remainder(means)
    assert ratio == pytest.approx(0.98)
    assert 0 < remaining[0] <= 1e-3 * 0.98 / 0.02


def test_edge_time_is_the_slower_edge():
    period, rise, fall = 30.5e-6, 20e-9, 300e-9
    time = np.linspace(0, 5 * period, 500001)
    phase = time % period
    wave = np.clip(np.minimum(phase / rise, (0.5 * period + fall - phase) / fall), 0, 1)
    assert measure.edge_time(time, 1.2 * wave, 0.0, 1.2) == pytest.approx(0.8 * fall, rel=1e-3)


def test_geometric_remainder_of_a_fast_and_a_slow_mode():
    windows = np.arange(9)[:, None]
    means = np.hstack([0.6 + 0.02 * 0.4 ** windows - 0.03 * 0.93 ** windows,
                       0.4 - 0.01 * 0.4 ** windows + 0.01 * 0.93 ** windows])
    remaining, ratio = measure.geometric_remainder(means)
    assert ratio == pytest.approx(0.93, rel=1e-6)
    assert remaining == pytest.approx([0.6 - means[-1, 0], 0.4 - means[-1, 1]], rel=1e-6)


def test_period_difference_of_unequal_trains_in_both_orders():
    slow = 2.0e-6 + np.arange(110) * 30.60e-6
    fast = 0.5e-6 + np.arange(130) * 30.45e-6
    assert measure.period(slow, 100) - measure.period(fast, 100) == pytest.approx(0.15e-6, rel=1e-6)
    assert measure.period(fast, 100) - measure.period(slow, 100) == pytest.approx(-0.15e-6, rel=1e-6)


def test_train_cut_short_of_the_cycles_fails():
    edges = 2.0e-6 + np.arange(100) * 30.6e-6
    with pytest.raises(measure.MeasureError):
        measure.period(edges, 100)
