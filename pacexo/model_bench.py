"""Model against the transistors"""

import math
import os
import sys

import numpy as np
from scipy import optimize

from pacexo import measure, model, spice, steady, transient

# Sweep of the held vgdc about the free operating point's level
SWEEP_BELOW_V = 0.22
SWEEP_ABOVE_V = 0.03
SWEEP_STEP_V = 0.005
AC_OFFSETS_V = (-0.16, -0.12, -0.08, -0.04, 0.0)

AMP_OK_FRACTION = 0.65
# The rail and the start-up bias are counted at the specification's wake-up limit, since they
# settle in a few ms beside an envelope of hundreds.
WAKE_S = 5e-3
GRID_POINTS = 400


def curves_deck(bench, vbat, vgdc_levels, frequency, low, high):
    """The flat macro with vgdc held: a .dc sweep of vgdc, then .op and .ac at each level."""
    lines = (["model block curves with vgdc held"]
             + steady.flat_macro(bench, vbat, vgdc_levels[-1]) + [
        spice.SHUNT,
        ".option reltol=1e-4 itl1=1000",
        spice.OPTIONS_MARK,
        ".control",
        "set num_threads=1",
        "op",
        'echo "vreg_v = $&v(vreg)"',
        "let ibias = 1e9 * i(vsense)",
        'echo "ibias_na = $&ibias"',
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "dc vhold %.6f %.6f %.6f" % (low, high, SWEEP_STEP_V),
        "wrdata sweep.txt i(vsense) v(xi) v(vreg)",
        "foreach level %s" % " ".join("%.6f" % level for level in vgdc_levels),
        "  alter vhold dc = $level",
        "  op",
        '  echo "oppoint $level $&i(vsense) $&v(vreg)"',
        "  ac lin 1 %.6f %.6f" % (frequency, frequency),
        "  let z = v(xi, xo) / (-i(vtest))",
        "  let zr = real(z)",
        "  let zi = imag(z)",
        '  echo "acpoint $&zr $&zi"',
        "end",
        ".endc",
        ".end",
    ])
    return "\n".join(lines) + "\n"


class Core:
    """Block characteristics of the extracted core at one corner."""

    def __init__(self, sweep, points, omega, temperature):
        live = sweep["v(vreg)"] >= transient.LIVE_RAIL_V
        if not np.all(live):
            raise spice.SimulationError("model curves: the rail is down at %d sweep points"
                                        % np.count_nonzero(~live))
        self.vgdc = sweep["time"]
        self.current = sweep["i(vsense)"]
        self.gate = sweep["v(xi)"]
        if np.any(self.current <= 0) or np.any(np.diff(self.current) <= 0):
            raise spice.SimulationError("model curves: the core current does not rise with vgdc")
        self.log_current = np.log(self.current)
        self.omega = omega

        # Fit the slope factor over the lower half of the sweep
        lower = self.current <= np.median(self.current)
        slope, _ = np.polyfit(self.log_current[lower], self.gate[lower], 1)
        self.n_ut = slope
        self.n = slope / model.thermal_voltage(temperature)

        # Read gm and the load from each .ac point, taking C1 = C2
        order = np.argsort(points[:, 1])
        points = points[order]
        if np.any(points[:, 2] < transient.LIVE_RAIL_V) or np.any(points[:, 1] <= 0):
            raise spice.SimulationError("model curves: an .ac point is not live")
        impedance = points[:, 3] + 1j * points[:, 4]
        self.point_current = points[:, 1]
        self.load = -2 / (omega * impedance.imag)
        self.gm = -impedance.real * omega ** 2 * self.load ** 2
        if np.any(self.load <= 0) or np.any(self.gm <= 0):
            raise spice.SimulationError("model curves: an .ac point gives no negative resistance")

    def loop_current(self, vgdc):
        """Core current that the loop delivers with vgdc held."""
        return math.exp(np.interp(vgdc, self.vgdc, self.log_current))

    def gate_level(self, current):
        """M1's gate level for a static core current."""
        return float(np.interp(math.log(current), self.log_current, self.gate))

    def gm_at(self, current):
        ratio = np.interp(math.log(current), np.log(self.point_current), self.gm / self.point_current)
        return ratio * current

    def load_at(self, current):
        return float(np.interp(math.log(current), np.log(self.point_current), self.load))


class Model:
    """Settled swing and start-up of the oscillator from the core's characteristics."""

    def __init__(self, core, bench):
        self.core = core
        self.rm, self.lm, self.c0 = bench.rm, bench.lm, bench.c0
        self.omega = core.omega
        self.low, self.high = core.current[0], core.current[-1]

    def loop(self, x):
        """Mean core current where the loop meets M1 with its gate level shifted down."""
        shift = model.bessel_shift(x, self.core.n_ut, 1.0)

        def gap(log_current):
            current = math.exp(log_current)
            return math.log(self.core.loop_current(self.core.gate_level(current) - shift)) - log_current

        return math.exp(optimize.brentq(gap, math.log(self.low), math.log(self.high), xtol=1e-9))

    def sustain(self, x):
        """Mean core current whose fundamental gm at x gives exactly Rm."""
        def gap(log_current):
            current = math.exp(log_current)
            load = self.core.load_at(current)
            needed = model.sustaining_gm(self.rm, load, load, self.c0, self.omega)
            return math.log(model.fundamental_gm(self.core.gm_at(current), x)) - math.log(needed)

        # Beyond the measured points gm/I and the load hold their end values
        low, high = math.log(self.low / 100), math.log(self.high * 100)
        if gap(low) > 0 or gap(high) < 0:
            raise ValueError("no sustaining current at x = %.3g within 100 times the sweep" % x)
        return math.exp(optimize.brentq(gap, low, high, xtol=1e-9))

    def negative_resistance(self, x):
        current = self.loop(x)
        load = self.core.load_at(current)
        gm = model.fundamental_gm(self.core.gm_at(current), x)
        return model.negative_resistance(gm, load, load, self.c0, self.omega), gm, load

    def motional_current(self, x):
        _, gm, load = self.negative_resistance(x)
        return x * self.core.n_ut / model.gate_amplitude(1.0, gm, load, load, self.c0, self.omega)

    def settle(self):
        self.x = model.settled_x(self.loop, self.sustain, low=1e-3, high=40.0)
        self.swing = 2 * self.x * self.core.n_ut
        self.current = self.loop(self.x)
        return self.swing

    def startup(self, temperature, frequency):
        thermal = model.thermal_motional_current(self.lm, temperature)
        _, gm, load = self.negative_resistance(0.0)
        first = thermal * model.gate_amplitude(1.0, gm, load, load, self.c0, self.omega) / self.core.n_ut
        last = AMP_OK_FRACTION * self.x
        grid = np.geomspace(first, last, GRID_POINTS)
        log_current = np.array([math.log(self.motional_current(x)) for x in grid])
        excess = np.array([self.negative_resistance(x)[0] - self.rm for x in grid])
        self.envelope = model.envelope_time(log_current, excess, self.lm)
        self.first_gate = first * self.core.n_ut
        return WAKE_S + self.envelope + model.counted_time(frequency)


def block_curves(bench, state, vbat, temperature):
    vgdc = state.means["v(xtop.vgdc)"]
    levels = [vgdc + offset for offset in AC_OFFSETS_V]
    deck = curves_deck(bench, vbat, levels, bench.frequency, vgdc - SWEEP_BELOW_V,
                       vgdc + SWEEP_ABOVE_V)

    def live(log):
        # The free operating point and every held-vgdc point: with one solver a held point
        # fell dead at ss_1v8_0c while the free one was live (doc/failures.rst)
        points = []
        for line in log.splitlines():
            if line.startswith("oppoint "):
                try:
                    points.append([float(word) for word in line.split()[1:]])
                except ValueError:
                    return False
        return (spice.log_value(log, "vreg_v") >= transient.LIVE_RAIL_V
                and spice.log_value(log, "ibias_na") >= steady.SETTLED_BIAS_NA
                and all(len(point) == 3 and point[2] >= transient.LIVE_RAIL_V and point[1] > 0
                        for point in points))

    log = steady.live_log(deck, bench.folder, "curves", live)
    if not live(log):
        raise spice.SimulationError("curves: the operating point with vgdc held is not live")
    rows = []
    for line in log.splitlines():
        if line.startswith(("oppoint ", "acpoint ")):
            try:
                values = [float(word) for word in line.split()[1:]]
            except ValueError:
                raise spice.SimulationError("curves: unreadable line '%s'" % line)
            if line.startswith("oppoint ") and len(values) == 3:
                rows.append(values)
            elif line.startswith("acpoint ") and len(values) == 2 and rows and len(rows[-1]) == 3:
                rows[-1] += values
            else:
                raise spice.SimulationError("curves: line out of order '%s'" % line)
    if len(rows) != len(levels) or any(len(row) != 5 for row in rows):
        raise spice.SimulationError("curves: %d of %d .ac points in the log" % (len(rows), len(levels)))
    sweep = spice.read_table(bench.folder / "sweep.txt", ["i(vsense)", "v(xi)", "v(vreg)"])
    return Core(sweep, np.array(rows), 2 * math.pi * bench.frequency, temperature)


def main(argv):
    levels = argv[1:]
    if not levels:
        print("usage: python3 -m pacexo.model_bench LEVEL.sp ...", file=sys.stderr)
        return 2
    bench = steady.Bench(levels, os.environ.get("SIGNOFF_DIR", "build/model"))
    result = {}
    try:
        temperature = steady.corner_value("temp")
        vbat = steady.corner_value("vdd")

        # Characterise the extracted core
        state = bench.operating_point()
        core = block_curves(bench, state, vbat, temperature)
        settled = Model(core, bench)
        start = settled.loop(0.0)
        print("extracted core: start-up current %.1f nA, n %.3f (n UT %.1f mV), load %.2f to %.2f pF, "
              "gm/I %.1f to %.1f per V over %.1f to %.1f nA"
              % (start * 1e9, core.n, core.n_ut * 1e3, core.load.min() * 1e12, core.load.max() * 1e12,
                 (core.gm / core.point_current).min(), (core.gm / core.point_current).max(),
                 core.point_current.min() * 1e9, core.point_current.max() * 1e9), flush=True)

        # Solve the model
        swing = settled.settle()
        load = core.load_at(settled.current)
        critical = model.critical_gm(bench.rm, load, load, bench.c0, core.omega)
        startup = settled.startup(temperature, bench.frequency)
        motional = settled.motional_current(settled.x)
        pull = model.pulling(bench.cm, bench.c0, load, load)
        print("model: gate swing %.1f mV at x %.3f, core current %.2f nA, motional current %.1f nA, "
              "gm_crit %.3f uS, pulling %.0f ppm" % (swing * 1e3, settled.x, settled.current * 1e9,
                                                    motional * 1e9, critical * 1e6, pull * 1e6), flush=True)
        print("model: envelope from %.3g uV at the gate to amp_ok at %.1f mV takes %.3f s; "
              "start-up %.3f s with %.0f ms of wake-up and 1,024 edges"
              % (settled.first_gate * 1e6, AMP_OK_FRACTION * swing * 1e3, settled.envelope,
                 startup, WAKE_S * 1e3), flush=True)

        # Search the transistors from the corner's balance
        current, reading, trials = steady.balance(bench, state, steady.balance_guess())
        transistor = measure.peak_to_peak(reading.time, reading.table["v(xi)"], reading.edges)
        print("transistors: balance at %.1f nA after %d trials, gate swing %.1f mV"
              % (current * 1e9, trials, transistor * 1e3), flush=True)
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print("model failed: %s" % error, file=sys.stderr)
        return 1

    sources = [
        ("swing_error_pct", abs(swing - transistor) / transistor * 100, "model against transistors"),
        ("startup_s", startup, "model"),
        ("model_swing_mv", swing * 1e3, "model"),
        ("transistor_swing_mv", transistor * 1e3, "extracted core, energy-balance search"),
        ("startup_current_na", start * 1e9, "model loop at zero amplitude on the extracted core's .dc curves"),
        ("settled_current_na", settled.current * 1e9, "model"),
        ("slope_factor", core.n, "extracted core, .dc with vgdc held"),
        ("load_cap_pf", load * 1e12, "extracted core .ac with the pads, at the model's current"),
        ("gm_per_current", core.gm_at(settled.current) / settled.current,
         "extracted core .ac, at the model's current"),
        ("gm_crit_us", critical * 1e6, "model"),
        ("motional_model_na", motional * 1e9, "model"),
        ("motional_na", reading.motional_current(reading.edges) * 1e9, "extracted core, search"),
        ("envelope_s", settled.envelope, "model"),
        ("pulling_ppm", pull * 1e6, "model"),
        ("trials", trials, "search"),
    ]
    for name, value, source in sources:
        print("%s: %s" % (name.replace("_", " "), source), flush=True)
    for name, value, _ in sources:
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
