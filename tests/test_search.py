"""Settled-state search on circuits with a known answer."""

import math

import numpy as np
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


def settled_state(current):
    # settled bias falls by 40 mV per unit of log current, as vs does near the tt balance
    means = {node: 0.6 - 0.04 * math.log(current / 200e-9) for node in steady.STATE_NODES}
    means.update({node: 0.0 for node in steady.CRYSTAL_NODES})
    deviations = {node: 1e3 for node in steady.STATE_NODES + steady.CRYSTAL_NODES}
    return steady.State(means, deviations)


class FakeBench:
    rm = 80e3

    def __init__(self, loss=falling):
        self.loss = loss
        self.calls = []

    def settle(self, state, current, name, battery="dc {vdd}"):
        self.calls.append((current, state))
        return FakeReading(current, self.loss), settled_state(current)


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


def test_search_steps_by_the_slope_of_the_loss():
    # 3 % below the balance the first step lands within the tolerance
    bench = FakeBench()
    current, _, trials, _ = steady.search(bench, "rest", 175e-9)
    assert trials == 2
    assert current == pytest.approx(180e-9, rel=0.02)


def test_first_trial_starts_from_the_given_state():
    bench = FakeBench()
    steady.search(bench, "rest", 150e-9)
    assert bench.calls[0][1] == "rest"
    assert bench.calls[0][0] == pytest.approx(150e-9)


def test_second_trial_starts_from_the_first_settled_state_moved_by_the_bias_slope():
    bench = FakeBench()
    steady.search(bench, "rest", 150e-9)
    (first, _), (current, start) = bench.calls[:2]
    for node, value in settled_state(first).means.items():
        move = steady.BIAS_SLOPE_V.get(node, 0.0) * math.log(current / first)
        assert start.means[node] == pytest.approx(value + move)
    assert any(start.means[node] != settled_state(first).means[node] for node in steady.BIAS_SLOPE_V)


def balance_near_225(current):
    return 80e3 - 300e3 * math.log(current / 225e-9)


class SequenceBench(FakeBench):
    """Reads the given losses in turn, then one that balances near 225 nA."""

    def __init__(self, losses):
        super().__init__()
        self.losses = list(losses)

    def settle(self, state, current, name, battery="dc {vdd}"):
        self.calls.append((current, state))
        loss = self.losses.pop(0) if self.losses else balance_near_225(current)
        return FakeReading(current, lambda value: loss), settled_state(current)


def test_measured_slope_is_held_near_the_typical_one():
    # two trials 2.5 % apart that read nearly the same loss must not throw the next step far
    bench = SequenceBench([87.5e3, 86.0e3])
    steady.search(bench, "rest", 217e-9)
    first, second, third = [current for current, _ in bench.calls[:3]]
    assert second == pytest.approx(first * math.exp(7.5e3 / steady.LOSS_SLOPE_OHM))
    assert third == pytest.approx(second * math.exp(6.0e3 / (0.5 * steady.LOSS_SLOPE_OHM)))


def test_start_state_between_two_settled_trials_is_their_blend():
    node = steady.STATE_NODES[0]
    settled = [(200e-9, settled_state(200e-9)), (240e-9, settled_state(240e-9))]
    for current in (210e-9, 230e-9):
        state = steady.start_state(settled, current)
        assert state.means[node] == pytest.approx(settled_state(current).means[node], abs=1e-9)
    # either order of the settled trials
    state = steady.start_state(settled[::-1], 225e-9)
    assert state.means[node] == pytest.approx(settled_state(225e-9).means[node], abs=1e-9)


def test_start_state_beyond_settled_trials_goes_at_most_one_span_out():
    node = steady.STATE_NODES[0]
    settled = [(200e-9, settled_state(200e-9)), (210e-9, settled_state(210e-9))]
    near = steady.start_state(settled, 215e-9)
    assert near.means[node] == pytest.approx(settled_state(215e-9).means[node], abs=1e-9)
    far = steady.start_state(settled, 300e-9)
    assert far.means[node] == pytest.approx(2 * settled[1][1].means[node] - settled[0][1].means[node])


def test_step_ratio_is_bounded_and_symmetric():
    assert steady.step_ratio(5e3, 300e3) == pytest.approx(math.exp(5e3 / 300e3))
    assert steady.step_ratio(-5e3, 300e3) == steady.step_ratio(5e3, 300e3)
    assert steady.step_ratio(200e3, 300e3) == steady.CLIMB_FACTOR


def test_shift_limit_follows_the_change_seen():
    assert steady.shift_limit(0.0, 0.9) == steady.MAX_SHIFT_V
    assert steady.shift_limit(40e-3, 0.9) == pytest.approx(steady.TRUST_FACTOR * 40e-3)
    # a fit held at the ratio limit earns no more than the change seen
    assert steady.shift_limit(40e-3, steady.FIT_MAX_RATIO) == pytest.approx(40e-3)
    assert steady.shift_limit(5e-3, steady.FIT_MAX_RATIO) == steady.MAX_SHIFT_V


class BranchBench(FakeBench):
    """A loss that turns up after a large step, as a bias thrown onto its other branch."""

    def settle(self, state, current, name, battery="dc {vdd}"):
        self.calls.append((current, state))
        previous = [done for done, _ in self.calls[:-1]]
        jump = previous and current / max(done for done in previous if done < current * 1.001) > 1.06
        loss = (lambda value: 400e3) if jump else falling
        return FakeReading(current, loss), settled_state(current)


def test_climb_halves_a_step_that_turns_the_loss_over():
    bench = BranchBench()
    current, _, _, _ = steady.search(bench, "rest", 150e-9)
    assert current == pytest.approx(180e-9, rel=0.05)
    steps = [later / earlier for (earlier, _), (later, _) in zip(bench.calls, bench.calls[1:])]
    assert any(step < 1.0 for step in steps)


def settling_table(cycles, tau, ramp):
    """A run whose slow nodes head for 0.5 V with time constant tau, and xo ramps."""
    frequency = 32768.0
    time = np.linspace(0, (cycles + 0.5) / frequency, int((cycles + 0.5) * 400))
    table = {"time": time, "i(vmot)": 200e-9 * np.sin(2 * np.pi * frequency * time)}
    for node in steady.STATE_NODES:
        table[node] = 0.5 - 0.06 * np.exp(-time / tau)
    table["v(xo)"] = 0.3 + ramp * time
    table["v(im)"] = table["i(vmot)"] / steady.MOTIONAL_GAIN
    table["v(vc)"] = -np.cos(2 * np.pi * frequency * time)
    return table


def test_remaining_reaches_the_asymptote_whatever_xo_does():
    cycles = steady.SKIP_CYCLES + steady.FIT_CYCLES * steady.FIT_WINDOWS + 1
    for ramp in (0.0, 15.0, -15.0):
        table = settling_table(cycles, 1e-3, ramp)
        reading = steady.Reading(table, cycles, steady.SKIP_CYCLES)
        remaining = reading.remaining()
        state = reading.state(remaining)
        assert state.means["v(xtop.vs)"] == pytest.approx(0.5, abs=1e-5)
        assert remaining["v(xo)"] == 0.0
        assert remaining["seen"] < 0.06


def test_restart_moves_at_most_the_shift_limit():
    cycles = steady.SKIP_CYCLES + steady.FIT_CYCLES * steady.FIT_WINDOWS + 1
    table = settling_table(cycles, 4e-3, 15.0)
    reading = steady.Reading(table, cycles, steady.SKIP_CYCLES)
    remaining = reading.remaining()
    state = reading.state(remaining)
    edges = reading.last(1)
    last = reading.mean("v(xtop.vs)", reading.last(steady.FIT_CYCLES))
    move = state.means["v(xtop.vs)"] - last
    assert abs(move) == pytest.approx(steady.shift_limit(remaining["seen"], remaining["ratio"]))
    assert state.means["v(xo)"] == pytest.approx(reading.mean("v(xo)", edges))


class DriftReading:
    def __init__(self, vs_drift, envelope):
        self.values = (0.0, vs_drift, 0.0, envelope)

    def drift(self):
        return self.values

    def remaining(self):
        return {}

    def state(self, remaining):
        return "restart"


class FinalBench:
    def __init__(self, readings):
        self.readings = list(readings)
        self.runs = 0

    def run(self, state, current, cycles, name, step=None, skip=None):
        self.runs += 1
        return self.readings.pop(0)


def test_final_reruns_until_vs_holds_still():
    bench = FinalBench([DriftReading(2e-3, 0.01), DriftReading(0.2e-3, -0.02)])
    reading = steady.final(bench, "settled", 200e-9)
    assert bench.runs == 2
    assert reading.drift()[1] == pytest.approx(0.2e-3)


class BalanceBench(FakeBench):
    """Search trials on the falling loss, and final windows with the given envelopes."""

    lm = 3930.0

    def __init__(self, envelopes):
        super().__init__()
        self.envelopes = list(envelopes)
        self.finals = []

    def run(self, state, current, cycles, name, step=None, skip=None):
        self.finals.append(current)
        return DriftReading(0.1e-3, self.envelopes.pop(0))


def test_balance_takes_a_final_window_whose_envelope_holds():
    bench = BalanceBench([0.02])
    current, reading, trials = steady.balance(bench, "rest", 180e-9)
    assert bench.finals == [current]
    assert reading.drift()[3] == pytest.approx(0.02)


def test_balance_searches_on_where_the_envelope_points():
    # a falling envelope is too little negative resistance: the balance lies lower
    bench = BalanceBench([-0.12, 0.01])
    current, reading, trials = steady.balance(bench, "rest", 180e-9)
    assert len(bench.finals) == 2
    expected = bench.finals[0] * math.exp(2 * 3930.0 * 10 * -0.12 / steady.LOSS_SLOPE_OHM)
    # the search goes on from the final window's own state
    assert [call for call, state in bench.calls if state == "restart"] == [pytest.approx(expected)]
    assert trials == len(bench.calls)


def test_balance_fails_when_the_envelope_moves_twice_either_way():
    for envelope in (0.15, -0.15):
        bench = BalanceBench([envelope, envelope])
        with pytest.raises(steady.spice.SimulationError, match="envelope"):
            steady.balance(bench, "rest", 180e-9)


def test_final_fails_when_no_window_settles():
    bench = FinalBench([DriftReading(1.2e-3, 0.0)] * steady.FINAL_RUNS)
    with pytest.raises(steady.spice.SimulationError):
        steady.final(bench, "settled", 200e-9)


def test_search_fails_without_a_balance():
    # a loss that stays above Rm climbs until the trials run out
    bench = FakeBench(lambda current: 200e3)
    with pytest.raises(steady.spice.SimulationError, match="no balance"):
        steady.search(bench, "rest", 200e-9)
    assert len(bench.calls) == steady.MAX_TRIALS


class DriftingRunBench(steady.Bench):
    """A bench whose every run still drifts, without any simulator."""

    def __init__(self):
        self.calls = 0

    def run(self, state, current, cycles, name, battery="dc {vdd}", step=None, skip=None,
            halve=False):
        self.calls += 1
        table = settling_table(cycles, 20e-3, 0.0)
        for node in steady.STATE_NODES:
            table[node] = table[node] + 0.01 * self.calls
        return steady.Reading(table, cycles, steady.SKIP_CYCLES)


def test_settle_fails_when_the_bias_keeps_moving():
    bench = DriftingRunBench()
    with pytest.raises(steady.spice.SimulationError, match="did not settle"):
        bench.settle(settled_state(200e-9), 200e-9, "trial0")
    assert bench.calls == steady.SETTLE_RUNS


class StallingRuns:
    """ngspice in place: the listed settings stall, and a finished run leaves its tables."""

    def __init__(self, stalls, folder):
        self.stalls = stalls
        self.folder = folder
        self.decks = []

    def __call__(self, text, folder, name):
        self.decks.append(text)
        if any(marker in text for marker in self.stalls):
            raise steady.spice.SimulationError("%s: Timestep too small; time = 1e-4" % name)
        for output in ("trial.txt", "edges.txt"):
            (self.folder / output).write_text("table\n")
        return "log"


def stalling_bench(monkeypatch, tmp_path, stalls):
    bench = object.__new__(steady.Bench)
    bench.folder = tmp_path
    bench.first_setting = 0
    bench.anchored = True
    bench.counted = 0
    bench.deck = lambda state, current, cycles, battery, step: (
        "step %g\n%s\n" % (step, steady.spice.OPTIONS_MARK))
    runs = StallingRuns(stalls, tmp_path)
    monkeypatch.setattr(steady.spice, "run", runs)
    rail = {"time": np.zeros(3), "v(xtop.vreg)": np.full(3, 1.2)}
    monkeypatch.setattr(steady.spice, "read_table", lambda path, names: rail)
    monkeypatch.setattr(steady, "Reading", lambda table, cycles, skip, edges: "reading")
    return bench, runs


def test_runs_start_from_the_setting_that_last_finished(monkeypatch, tmp_path):
    first, second = steady.OPTION_SETS
    bench, runs = stalling_bench(monkeypatch, tmp_path, [first + "\n"])
    bench.run("state", 200e-9, 10, "trial0_0")
    bench.run("state", 200e-9, 10, "trial0_1")
    assert [second in deck for deck in runs.decks] == [False, True, True]


def test_a_search_run_that_stalls_everywhere_runs_at_half_the_step(monkeypatch, tmp_path):
    step = "step %g\n" % steady.SEARCH_STEP_S
    bench, runs = stalling_bench(monkeypatch, tmp_path, [step])
    assert bench.run("state", 200e-9, 10, "trial0_0", halve=True) == "reading"
    assert runs.decks[-1].startswith("step %g\n" % (0.5 * steady.SEARCH_STEP_S))
    assert len(runs.decks) == len(steady.OPTION_SETS) + 1


def test_a_final_window_that_stalls_everywhere_fails(monkeypatch, tmp_path):
    step = "step %g\n" % steady.FINAL_STEP_S
    bench, runs = stalling_bench(monkeypatch, tmp_path, [step])
    with pytest.raises(steady.spice.SimulationError, match="too small"):
        bench.run("state", 200e-9, 10, "final_0", step=steady.FINAL_STEP_S)
    assert len(runs.decks) == len(steady.OPTION_SETS)


def test_thin_keeps_the_edges_within_tolerance():
    time = np.arange(0, 30e-6, 20e-9)
    clk = 1.2 / (1 + np.exp(-(time - 10e-6) / 1e-9)) - 1.2 / (1 + np.exp(-(time - 25e-6) / 1e-9))
    kept_time, kept = steady.thin(time, clk, 1e-3)
    assert len(kept_time) < len(time) / 20
    assert kept_time[0] == time[0] and kept_time[-1] == time[-1]
    assert np.max(np.abs(np.interp(time, kept_time, kept) - clk)) <= 1e-3


def test_pwl_drops_points_that_print_no_later():
    text = steady.pwl(np.array([0.0, 1e-6, 1e-6 + 1e-19, 2e-6]), np.array([0.0, 1.0, 1.0, 0.5]))
    stamps = [float(word) for word in text.replace("pwl(", "").replace(")", "").replace("+", "").split()[::2]]
    assert stamps == [0.0, 1e-6, 2e-6]
