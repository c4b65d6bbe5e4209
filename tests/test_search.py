"""Settled-state search on circuits with a known answer."""

import math

import pytest

from pacexo import steady


class FakeReading:
    def __init__(self, current, loss):
        self.current = current
        self.loss = loss

    def negative_resistance(self):
        return self.loss(self.current)

    def motional_current(self):
        return self.current * 1.04

    def drift(self):
        return 0.0, 0.0, 0.0, 0.0


def falling(current):
    # van der Pol-like loss: falls linearly with amplitude, equals 80 kOhm at 180 nA
    return 400e3 - (320e3 / 180e-9) * current


def two_balances(current):
    # falls through Rm at 180 nA, turns over and crosses again near 470 nA
    return falling(current) + 515e3 * math.exp((current - 470e-9) / 60e-9)


class FakeBench:
    rm = 80e3

    def __init__(self, loss=falling):
        self.loss = loss
        self.calls = []

    def settle(self, state, current, name, battery="dc {vdd}"):
        self.calls.append((current, state))
        return FakeReading(current, self.loss), "settled at %.4g" % current


def test_search_finds_balance():
    bench = FakeBench()
    current, _, trials, _ = steady.search(bench, "rest", 200e-9)
    assert current == pytest.approx(180e-9, rel=0.05)
    assert trials == len(bench.calls) <= steady.MAX_TRIALS


def test_search_from_above():
    current, _, _, _ = steady.search(FakeBench(), "rest", 330e-9)
    assert current == pytest.approx(180e-9, rel=0.05)


def test_search_takes_the_first_balance():
    bench = FakeBench(two_balances)
    assert two_balances(470e-9) == pytest.approx(80e3, rel=0.1)
    current, _, _, _ = steady.search(bench, "rest", 200e-9)
    assert current < 250e-9
    assert abs(two_balances(current) - 80e3) < steady.TOLERANCE * 80e3


def test_each_trial_starts_from_the_nearest_settled_state():
    bench = FakeBench()
    steady.search(bench, "rest", 200e-9)
    assert bench.calls[0][1] == "rest"
    for index, (current, state) in enumerate(bench.calls[1:], start=1):
        earlier = [done for done, _ in bench.calls[:index]]
        nearest = min(earlier, key=lambda done: abs(math.log(done / current)))
        assert state == "settled at %.4g" % nearest


class BranchBench(FakeBench):
    """A loss that turns up after a large step, as a bias thrown onto its other branch."""

    def settle(self, state, current, name, battery="dc {vdd}"):
        self.calls.append((current, state))
        previous = [done for done, _ in self.calls[:-1]]
        jump = previous and current / max(done for done in previous if done < current * 1.001) > 1.1
        loss = (lambda value: 400e3) if jump else falling
        return FakeReading(current, loss), "settled at %.4g" % current


def test_climb_halves_a_step_that_turns_the_loss_over():
    bench = BranchBench()
    current, _, _, _ = steady.search(bench, "rest", 150e-9)
    assert current == pytest.approx(180e-9, rel=0.05)
    steps = [later / earlier for (earlier, _), (later, _) in zip(bench.calls, bench.calls[1:])]
    assert any(step < 1.0 for step in steps)
