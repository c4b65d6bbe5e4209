"""Settled-state search on a circuit with a known answer."""

import math

import pytest

from pacexo import steady


class FakeReading:
    def __init__(self, current):
        self.current = current

    def negative_resistance(self):
        # van der Pol-like loss: falls linearly with amplitude, equals 80 kOhm at 180 nA
        return 400e3 - (320e3 / 180e-9) * self.current

    def motional_current(self):
        return self.current * 1.04

    def drift(self):
        return 0.0, 0.0, 0.0


class FakeBench:
    rm = 80e3

    def __init__(self):
        self.calls = 0

    def trial(self, current, **options):
        self.calls += 1
        return FakeReading(current)


def test_search_finds_balance():
    bench = FakeBench()
    current, trials = steady.search(bench, 120e-9)
    assert current == pytest.approx(180e-9, rel=0.05)
    assert trials == bench.calls <= steady.MAX_TRIALS


def test_search_from_above():
    current, _ = steady.search(FakeBench(), 260e-9)
    assert current == pytest.approx(180e-9, rel=0.05)


class BumpyReading(FakeReading):
    """A loss with a bump above the balance, as an unsettled bias can make the readings."""

    def negative_resistance(self):
        return super().negative_resistance() + 150e3 * math.exp(-((self.current - 300e-9) / 40e-9) ** 2)


class BumpyBench(FakeBench):
    def trial(self, current, **options):
        self.calls += 1
        return BumpyReading(current)


def test_search_stays_in_its_bracket():
    current, _ = steady.search(BumpyBench(), 330e-9)
    assert current == pytest.approx(180e-9, rel=0.05)
