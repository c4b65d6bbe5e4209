"""Settled oscillation of the whole macro, found by energy balance."""

import math
import os
import pathlib
import sys

import numpy as np

from pacexo import measure, spice, transient

PUMP_CYCLES = 3
SETTLE_S = 4.0e-3            # bias settling after the pump, in each search trial
SEARCH_CYCLES = 20           # cycles measured in each search trial
SEARCH_STEP_S = 250e-9
FINAL_SETTLE_S = 4.0e-3      # settling before the measured window
MEASURE_CYCLES = 40
MAX_STEP_S = 100e-9          # step of the measured window; the crystal test rings down at it
LOAD_CAP_F = 6.1e-12
MAX_TRIALS = 8
STEP_FACTOR = 1.5            # step of the current until the balance is bracketed
# Trapezoidal integration without damping, so that the crystal keeps its energy (see
# tests/test_crystal.py); a stalled run is repeated with a 10 uV vntol for the microvolt
# nodes, then with KLU's pivoting (doc/failures.rst).
OPTION_SETS = (
    ".option method=trap reltol=1e-4",
    ".option method=trap reltol=1e-4 vntol=1e-5",
    ".option method=trap reltol=1e-4 klu vntol=1e-5",
)
TOLERANCE = 0.05
# First guess of the settled motional current: the balance that steady found at tt_3v3_27c
# (fourth trial: 217 nA pumped, 83.5 kOhm against the crystal's 80 kOhm)
SETTLED_GUESS_A = 220e-9
VECTORS = ["v(xi)", "v(xo)", "i(vmot)", "v(clk)", "v(xtop.vreg)", "v(xtop.vgdc)",
           "v(xtop.vs)", "v(xtop.amp_ok)", "i(vbat_source)"]


def corner_value(name):
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None:
        raise spice.SimulationError("SIGNOFF_%s is not set" % name.upper())
    return float(value)


class Bench:
    """Decks and readings of one corner."""

    def __init__(self, levels, folder):
        self.levels = [str(pathlib.Path(level).resolve()) for level in levels]
        self.folder = pathlib.Path(folder)
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise spice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
        self.rm = corner_value("xtal_rm")
        self.lm = corner_value("xtal_lm")
        self.cm = corner_value("xtal_cm")
        self.c0 = corner_value("xtal_c0")
        self.cpad = corner_value("xtal_cpad")
        load = 0.5 * (LOAD_CAP_F + self.cpad)
        series = 1.0 / (2 * math.pi * math.sqrt(self.lm * self.cm))
        self.frequency = series * math.sqrt(1 + self.cm / (self.c0 + load))
        self.fixture = pathlib.Path(__file__).resolve().parent.parent / "benches" / "crystal.inc"

    def check_live(self):
        """Fail unless the deck's own operating point has the rail and the start-up bias up.

        Every trial starts from this operating point, and a dead one would leave the pump
        burst on a core without bias.
        """
        lines = ["steady operating point"] + self.circuit(0.0, "dc {vdd}")
        lines += [".control", "set num_threads=1", "op", 'echo "vreg_v = $&v(xtop.vreg)"',
                  "let ibias = 1e9 * %s" % transient.CORE, 'echo "ibias_na = $&ibias"', ".endc", ".end"]
        log = spice.run("\n".join(lines).replace(spice.OPTIONS_MARK, OPTION_SETS[0]) + "\n",
                        self.folder, "op")
        vreg, ibias = spice.log_value(log, "vreg_v"), spice.log_value(log, "ibias_na")
        transient.require_live(vreg, ibias, "op")
        print("operating point: vreg %.3f V, start-up bias %.1f nA" % (vreg, ibias), flush=True)

    def estimate(self):
        """First guess of the settled motional current."""
        return SETTLED_GUESS_A

    def circuit(self, pump_v, battery):
        """The macro on its crystal, battery and pd source, without analysis."""
        lines = [".include %s" % self.header, ".include %s" % self.netlist]
        lines += [".include %s" % level for level in self.levels]
        lines += [
            ".param pump_v=%.6g pump_f=%.8g pump_cycles=%d pump_delay=0"
            % (pump_v, self.frequency, PUMP_CYCLES),
            ".include %s" % self.fixture,
            "vbat_source supply 0 %s" % battery,
            "rbat supply vbat 10",
            "vpd_source pd_drive 0 dc 0",
            "rpd pd_drive pd 1k",
            "xtop vbat 0 pd xi xo clk pacexo",
            "cclk clk 0 {cload_clk}",
            spice.SHUNT,
            spice.OPTIONS_MARK,
        ]
        return lines

    def pump_voltage(self, current):
        return 2 * self.lm * current / (PUMP_CYCLES / self.frequency)

    def deck(self, current, cycles, battery="dc {vdd}", step=SEARCH_STEP_S, settle=SETTLE_S):
        """Pump the motional branch to current, let the bias settle, then record."""
        pump_time = PUMP_CYCLES / self.frequency
        stop = pump_time + settle + cycles / self.frequency
        lines = ["steady trial"] + self.circuit(self.pump_voltage(current), battery)
        lines += [
            ".tran %g %g 0 %g" % (step, stop, step),
            ".control",
            "set num_threads=1",
            "save %s" % " ".join(VECTORS),
            "run",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=10",
            "linearize %s" % " ".join(VECTORS),
            "wrdata trial.txt %s" % " ".join(VECTORS),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n", pump_time + settle

    def trial(self, current, cycles=SEARCH_CYCLES, name="trial", **options):
        text, start = self.deck(current, cycles, **options)
        (self.folder / "trial.txt").unlink(missing_ok=True)
        spice.run_robust(text, self.folder, name, OPTION_SETS)
        table = spice.read_table(self.folder / "trial.txt", VECTORS)
        (self.folder / "trial.txt").rename(self.folder / (name + ".txt"))
        return Reading(table, start, cycles)


class Reading:
    """Figures of one recorded window."""

    def __init__(self, table, start, cycles):
        time = table["time"]
        late = time >= start
        self.time = time[late]
        self.table = {key: value[late] for key, value in table.items()}
        xi = self.table["v(xi)"]
        level = 0.5 * (xi.max() + xi.min())
        edges = measure.crossings(self.time, xi, level, True)
        self.edges = measure.check_train(edges, cycles - 2)
        self.cycles = self.edges.size - 1

    def mean(self, name):
        return measure.cycle_mean(self.time, self.table[name], self.edges)

    def motional_current(self):
        return measure.amplitude(self.time, self.table["i(vmot)"], self.edges)

    def negative_resistance(self):
        branch = self.table["v(xi)"] - self.table["v(xo)"]
        power = measure.cycle_mean(self.time, branch * self.table["i(vmot)"], self.edges)
        current = self.motional_current()
        return 2 * power / current ** 2

    def drift(self):
        """Offset of the buffer and drift of vs and of the envelope over the window."""
        half = self.edges.size // 2
        first, second = self.edges[:half + 1], self.edges[half:]
        vs_drift = (measure.cycle_mean(self.time, self.table["v(xtop.vs)"], second)
                    - measure.cycle_mean(self.time, self.table["v(xtop.vs)"], first))
        offset = self.mean("v(xi)") - self.mean("v(xtop.vgdc)")
        early = measure.amplitude(self.time, self.table["i(vmot)"], first)
        late = measure.amplitude(self.time, self.table["i(vmot)"], second)
        span = 0.5 * (second[-1] - first[0]) * 1e3
        envelope = (late - early) / early / span * 100
        return offset, vs_drift, envelope


def search(bench, start):
    """Search of the motional current at which the circuit's loss equals Rm.

    Until one trial has read more and another less negative resistance than Rm, the current
    steps by STEP_FACTOR towards the balance.  Then each guess lies inside the tightest such
    bracket, by the Illinois form of regula falsi, so a reading that the unsettled bias has
    made uneven cannot throw the search out of the interval where the balance lies.
    """
    above, below = None, None        # [current, excess] with excess > 0 and < 0
    side = 0                         # which end the last guess replaced, for Illinois
    current = start
    for count in range(MAX_TRIALS):
        reading = bench.trial(current, name="trial%d" % count, step=SEARCH_STEP_S)
        resistance = reading.negative_resistance()
        measured = reading.motional_current()
        offset, vs_drift, envelope = reading.drift()
        print("trial %d: pumped %.1f nA, measured %.1f nA, rneg %.1f kOhm, "
              "offset %.2f mV, vs drift %.2f mV, envelope %.3f %%/ms"
              % (count, current * 1e9, measured * 1e9, resistance / 1e3,
                 offset * 1e3, vs_drift * 1e3, envelope), flush=True)
        excess = resistance - bench.rm
        if abs(excess) < TOLERANCE * bench.rm:
            return current, count + 1
        # more negative resistance than Rm: the amplitude grows, the balance lies above
        if excess > 0:
            if side == 1 and below is not None:
                below[1] *= 0.5
            above, side = [current, excess], 1
        else:
            if side == -1 and above is not None:
                above[1] *= 0.5
            below, side = [current, excess], -1
        if above is None or below is None:
            current = current * (STEP_FACTOR if excess > 0 else 1 / STEP_FACTOR)
            continue
        (x0, y0), (x1, y1) = above, below
        current = x1 - y1 * (x1 - x0) / (y1 - y0)
        if not min(x0, x1) < current < max(x0, x1):
            current = 0.5 * (x0 + x1)
    raise spice.SimulationError("no balance after %d trials" % MAX_TRIALS)


def figures(bench, current, trials):
    reading = bench.trial(current, cycles=MEASURE_CYCLES, name="final", step=MAX_STEP_S,
                          settle=FINAL_SETTLE_S)
    time, table, edges = reading.time, reading.table, reading.edges
    offset, vs_drift, envelope = reading.drift()
    vreg = reading.mean("v(xtop.vreg)")
    clk = table["v(clk)"]
    result = {
        "ibat_na": -reading.mean("i(vbat_source)") * 1e9,
        "freq_hz": 1.0 / measure.period(edges, MEASURE_CYCLES - 2),
        "gate_swing_mv": measure.peak_to_peak(time, table["v(xi)"], edges) * 1e3,
        "duty_pct": measure.duty(time, clk, 0.5 * vreg, MEASURE_CYCLES - 4) * 100,
        "out_swing_pct": (clk.max() - clk.min()) / vreg * 100,
        "mirror_vsd_mv": (vreg - reading.mean("v(xtop.vs)")) * 1e3,
        "amp_ok_level": reading.mean("v(xtop.amp_ok)") / vreg,
        "vreg_v": vreg,
        "motional_na": reading.motional_current() * 1e9,
        "rneg_settled_kohm": reading.negative_resistance() / 1e3,
        "offset_mv": offset * 1e3,
        "vs_drift_mv": vs_drift * 1e3,
        "envelope_drift_pct_per_ms": abs(envelope),
        "trials": trials,
    }
    return result


def main(argv):
    levels = argv[1:]
    if not levels:
        print("usage: python3 -m pacexo.steady LEVEL.sp ...", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", "build/steady")
    bench = Bench(levels, folder)
    try:
        bench.check_live()
        current, trials = search(bench, bench.estimate())
        result = figures(bench, current, trials)
    except (spice.SimulationError, measure.MeasureError) as error:
        print("steady failed: %s" % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
