"""Settled oscillation of the whole macro, found by energy balance."""

import math
import os
import pathlib
import sys

import numpy as np

from pacexo import measure, spice, transient

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COUNTER = ROOT / "build" / "spice" / "clock_ok_counter.spice"

# Search trials
# At 250 ns every trial with the fast clock stages stopped with 'timestep too small' at one
# of its first clk edges (62.9 us at tt_3v3_27c); at 100 ns the same run goes through.
SEARCH_STEP_S = 100e-9
SKIP_CYCLES = 6              # first fast settling after a restart
FIT_CYCLES = 5               # window of the settling fit
FIT_WINDOWS = 7
# The mean of xo climbs at a near constant rate in every run, 0.45 mV a cycle even in the
# final window at ss_1v8_0c, towards no level that a fit of one run can find.  In the fit it
# pulled the common ratio to its limit, so that vs missed its target by up to 20 mV at
# tt_3v3_27c, and it set the scale of every step (steady on 384de4d).  It restarts where it is.
FREE_NODES = ("v(xo)",)
READ_CYCLES = 20             # negative resistance over the last cycles of a run
SEARCH_SETTLED_V = 2e-3
SEARCH_DRIFT_V = 1.5e-3
# A fit whose slow mode nears the ratio limit can ask for a step of 40 mV or more, and a
# restart that far out threw the loop off at tt_3v3_27c.  So a restart moves by at most
# MAX_SHIFT_V, or by TRUST_FACTOR times the change that its run has itself shown, whichever
# is larger.  From rest the first run saw 37 mV and asked for 79 mV, which the next run
# confirmed (steady at tt_3v3_27c on f9538da).  A fit held at the ratio limit is trusted
# for no more than the change seen: at ff_3v6_70c it asked for 784 mV after 101 mV.
MAX_SHIFT_V = 15e-3
TRUST_FACTOR = 2.5
FIT_MAX_RATIO = 0.98
SETTLE_RUNS = 8
MAX_TRIALS = 12
TOLERANCE = 0.05
RAIL_MAX_V = 1.4             # the rail's peak limit of the wake-up rows
CLIMB_FACTOR = 1.1
FINE_FACTOR = 1.03
# Fall of the settled negative resistance per unit of log current near the balance: 305 kOhm
# from 206 to 227 nA in the tt_3v3_27c search on 384de4d.  It sizes a step until two trials
# on one side give their own slope, which is held within a factor of two of it: trials 3 %
# apart read a slope of 55 kOhm in mismatch samples, because a trial's bias still drifts.
LOSS_SLOPE_OHM = 300e3
# Move of the settled bias per unit of log current at the same balance, by which the second
# trial's start is moved from the first trial's settled state
BIAS_SLOPE_V = {"v(xtop.vs)": -0.40, "v(xtop.vgdc)": -0.18, "v(xi)": -0.20, "v(xtop.vsrep)": -0.20}

# Final window
FINAL_STEP_S = 100e-9        # the crystal test rings down at this step
MEASURE_CYCLES = 40
FINAL_SKIP_CYCLES = 10       # the restart's own transient
FINAL_SETTLED_V = 1e-3
# The envelope moves by (rneg - Rm) / (2 Lm): 0.1 %/ms is 10 % of Rm
FINAL_ENVELOPE_PCT_PER_MS = 0.1
FINAL_RUNS = 3

LOAD_CAP_F = 6.1e-12
SETTLED_BIAS_NA = 1.0       # core current with vgdc held at its settled level, live above this
MOTIONAL_GAIN = 1e-6         # gx of benches/crystal.inc: v(im) holds the motional current over gx

# Balance found by this search at each corner with --samples 0; every run and mismatch sample
# starts from it.  At ff_3v6_70c the search stopped at its dead operating point, so the entry
# there is where a sinusoidal motional drive in place of the crystal reads 80 kOhm on the
# extracted macro, near 288 nA.
BALANCE_A = {
    "tt_3v3_27c": 215e-9,
    "ss_1v8_0c": 190e-9,
    "ff_3v6_70c": 288e-9,
}

# Solvers for the macro's operating points, in turn.  With the symmetric bias resistor Sparse's
# pivoting stalls Newton's method at ss_1v8_0c, where KLU converges live; with the ss models
# and a 3.6 V battery KLU stalled instead.
OP_SOLVERS = (".option klu", "")

# Trapezoidal integration without damping, so that the crystal keeps its energy (see
# tests/test_crystal.py); a stalled run is repeated once with a 10 uV vntol for the microvolt
# nodes.
OPTION_SETS = (
    ".option method=trap reltol=1e-4",
    ".option method=trap reltol=1e-4 vntol=1e-5",
)

# Slow nodes that a restart holds in its operating point, and the crystal's two states.
# vreg and the regulator's nodes are held too: with the core's nodes alone held, and the last
# live solution as guess, the restart's operating point fell into ngspice's transient
# fallback (vreg 0.06 V at ss_1v8_0c, a stop at the initial timepoint at tt_3v3_27c), while
# the whole macro's free operating point was live at both corners.
STATE_NODES = ("v(xi)", "v(xo)", "v(xtop.vgdc)", "v(xtop.vs)", "v(xtop.vsrep)", "v(xtop.vreg)")
CRYSTAL_NODES = ("v(im)", "v(vc)")
REGULATOR = "xtop.xregulator"
CLOCK_SKIP_CYCLES = 2        # the counter's first edges after its reset
CLOCK_CYCLES = 10
COUNTER_CLK_TOLERANCE_V = 1e-3   # clk thinned for the counter deck
VECTORS = ["v(xi)", "v(xo)", "i(vmot)", "v(clk)", "v(xtop.vreg)", "v(xtop.vgdc)",
           "v(xtop.vs)", "v(xtop.vsrep)", "v(xtop.amp_ok)", "v(xtop.rst_n)", "i(vbat_source)",
           "v(im)", "v(vc)", transient.CORE, "v(xtop.ib_out)"]


def corner_value(name):
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None:
        raise spice.SimulationError("SIGNOFF_%s is not set" % name.upper())
    return float(value)


def balance_guess():
    """Committed balance of this corner, or the typical one at a corner without its own."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner in BALANCE_A:
        return BALANCE_A[corner]
    print("no committed balance for corner '%s': the climb starts from tt_3v3_27c's" % corner,
          flush=True)
    return BALANCE_A["tt_3v3_27c"]


def live_log(deck, folder, name, live):
    """Run an operating-point deck with KLU, then with Sparse, until its log reads live.

    Each is ngspice's own operating point with no node set.  The deck holds
    spice.OPTIONS_MARK where the solver goes.  The last log is returned either way, so that
    the caller fails with the figures that it read.
    """
    for attempt, solver in enumerate(OP_SOLVERS):
        log = spice.run(deck.replace(spice.OPTIONS_MARK, solver), folder, "%s%d" % (name, attempt))
        if live(log):
            break
        print("%s: operating point dead with solver %d" % (name, attempt), flush=True)
    return log


class State:
    """Slow nodes and crystal state from which a run restarts.

    Each node is its settled mean plus its deviation at one peak of the motional current per
    ampere of that current, so a restart at another current scales the oscillation and keeps
    the bias.
    """

    def __init__(self, means, deviations):
        self.means = dict(means)
        self.deviations = dict(deviations)

    @classmethod
    def at_rest(cls, values):
        """The operating point, with the crystal to be started at its peak current."""
        deviations = {node: 0.0 for node in STATE_NODES}
        deviations.update({"v(im)": 1.0 / MOTIONAL_GAIN, "v(vc)": 0.0})
        means = {node: values[node] for node in STATE_NODES}
        means.update({"v(im)": 0.0, "v(vc)": 0.0})
        return cls(means, deviations)

    def ic(self, current):
        values = ["%s=%.9g" % (node, self.means[node] + current * self.deviations[node])
                  for node in STATE_NODES + CRYSTAL_NODES]
        return ".ic " + " ".join(values)

    def blend(self, other, weight):
        """This state moved by weight towards other, node by node."""
        means = {node: value + weight * (other.means[node] - value)
                 for node, value in self.means.items()}
        deviations = {node: value + weight * (other.deviations[node] - value)
                      for node, value in self.deviations.items()}
        return State(means, deviations)


class Bench:
    """Decks and readings of one corner."""

    def __init__(self, levels, folder):
        self.levels = [str(pathlib.Path(level).resolve()) for level in levels]
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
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
        self.fixture = ROOT / "benches" / "crystal.inc"
        self.counted = 0
        # The first integration setting that the runs try: once a run has stalled under one
        # setting and finished under the next, the later runs start from that one, since at
        # ff_3v6_70c the first setting stalled in most runs (doc/failures.rst)
        self.first_setting = 0
        self.anchored = False

    def includes(self, top=True):
        lines = [".include %s" % self.header, ".include %s" % self.netlist]
        lines += [".include %s" % level for level in self.levels
                  if top or not level.endswith("pacexo.sp")]
        return lines

    def circuit(self, battery):
        """The macro on its crystal, battery, pd source and clock load, without analysis."""
        lines = self.includes() + [
            ".param pump_v=0 pump_f=%.8g pump_cycles=1 pump_delay=0" % self.frequency,
            ".include %s" % self.fixture,
            "vbat_source supply 0 %s" % battery,
            "rbat supply vbat 10",
            "vpd_source pd_drive 0 dc 0",
            "rpd pd_drive pd 1k",
            "xtop vbat 0 pd xi xo clk clock_ok pacexo",
            "cclk clk 0 {cload_clk}",
            spice.OPTIONS_MARK,
        ]
        return lines

    def operating_point(self, battery="dc {vdd}"):
        """The deck's own operating point, which must be live; it starts the first trial."""
        lines = ["steady operating point"] + self.circuit(battery)
        probes = {"vreg_v": "v(xtop.vreg)"}
        probes.update({"node%d" % index: node for index, node in enumerate(STATE_NODES)})
        control = [".control", "set num_threads=1", "op"]
        control += ['echo "%s = $&%s"' % (name, node) for name, node in probes.items()]
        control += ["let ibias = 1e9 * %s" % transient.CORE, 'echo "ibias_na = $&ibias"',
                    "wrnodev live_nodes.txt", ".endc", ".end"]
        # ngspice's default tolerances: with reltol=1e-4 the same operating point was dead at
        # ss_1v8_0c while the plain deck op.sp was live
        deck = "\n".join(lines + control) + "\n"

        def live(log):
            return (spice.log_value(log, "vreg_v") >= transient.LIVE_RAIL_V
                    and spice.log_value(log, "ibias_na") >= transient.LIVE_BIAS_NA)

        (self.folder / "live_nodes.txt").unlink(missing_ok=True)
        log = live_log(deck, self.folder, "op", live)
        value = {name: spice.log_value(log, name) for name in list(probes) + ["ibias_na"]}
        transient.require_live(value["vreg_v"], value["ibias_na"], "op")
        self.write_guess()
        print("operating point: vreg %.3f V, start-up bias %.1f nA"
              % (value["vreg_v"], value["ibias_na"]), flush=True)
        return State.at_rest({node: value["node%d" % index]
                              for index, node in enumerate(STATE_NODES)})

    def write_guess(self, dump_name="live_nodes.txt"):
        """Keep node voltages as the next restart's starting guess, and the regulator's to hold.

        The guess is the free operating point just checked live, or the last solution of the
        latest live run; it sets no state.  With the guess alone, the restart's operating point
        fell into ngspice's transient fallback at tt_3v3_27c and ss_1v8_0c, so the regulator's
        nodes are held at the same solution (see STATE_NODES).
        """
        dump = self.folder / dump_name
        if not dump.is_file():
            raise spice.SimulationError("%s: ngspice wrote no node voltages" % dump_name)
        lines = [line.replace(".ic ", ".nodeset ", 1) for line in dump.read_text().splitlines()
                 if line.startswith(".ic ")]
        if not lines:
            raise spice.SimulationError("no node voltage in %s" % dump)
        self.guess = self.folder / (dump_name.split("_")[0] + ".nodeset")
        self.guess.write_text("\n".join(lines) + "\n")
        held = [line for line in dump.read_text().splitlines()
                if line.startswith(".ic v(%s." % REGULATOR)]
        if not held:
            raise spice.SimulationError("no regulator node in %s" % dump)
        self.held = self.folder / (dump_name.split("_")[0] + "_held.ic")
        self.held.write_text("\n".join(held) + "\n")

    def deck(self, state, current, cycles, battery, step):
        # half a cycle spare, since the trapezoidal rule runs slow at the search step
        stop = (cycles + 0.5) / self.frequency if cycles else 2 * step
        # The .ic holds the slow nodes, the regulator and the crystal; the rest comes from the
        # restart's own operating point, with the guess as Newton's start
        lines = ["steady run"] + self.circuit(battery)
        lines += [".include %s" % self.guess, ".include %s" % self.held, state.ic(current),
                  ".tran %g %g 0 %g" % (step, stop, step)]
        lines += [
            ".control",
            "set num_threads=1",
            "save %s" % " ".join(VECTORS),
            "run",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=10",
            # clk's edges at the solver's own points, before the record is put on a grid
            "wrdata edges.txt v(clk)",
            "linearize %s" % " ".join(VECTORS),
            "wrdata trial.txt %s" % " ".join(VECTORS),
            "wrnodev %s" % ("end_nodes.txt" if cycles else "probe_nodes.txt"),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def run(self, state, current, cycles, name, battery="dc {vdd}", step=SEARCH_STEP_S,
            skip=SKIP_CYCLES, halve=False):
        """One restart from state at the given motional current, read after skip cycles.

        A restart whose own operating point is dead fails.  With halve, a run that stalls
        under every setting runs again at half the step.
        """
        for output in ("trial.txt", "edges.txt"):
            (self.folder / output).unlink(missing_ok=True)
        used = []
        try:
            spice.run_robust(self.deck(state, current, cycles, battery, step), self.folder, name,
                             OPTION_SETS[self.first_setting:], used)
            self.first_setting += used[0]
        except spice.SimulationError as error:
            # A search trial that stalls under both settings runs again at half the step
            # (doc/failures.rst); a final window or a ripple run keeps its own step.
            if not halve or not spice.stalled(error):
                raise
            print("%s: stalled at a %g ns step, again at %g ns" % (name, step * 1e9, step * 0.5e9),
                  file=sys.stderr, flush=True)
            spice.run_robust(self.deck(state, current, cycles, battery, 0.5 * step), self.folder,
                             name, OPTION_SETS[self.first_setting:][:1])
        table = spice.read_table(self.folder / "trial.txt", VECTORS)
        if table["v(xtop.vreg)"][0] < transient.LIVE_RAIL_V:
            raise spice.SimulationError("%s: the restart began in the dead state (vreg %.3f V)"
                                        % (name, table["v(xtop.vreg)"][0]))
        # Reject a run whose rail leaves regulation, as a broken restart state once did
        # (vreg at 3.2 V within 2 us, doc/failures.rst)
        rail = table["v(xtop.vreg)"]
        if rail.min() < transient.LIVE_RAIL_V or rail.max() > RAIL_MAX_V:
            raise spice.SimulationError("%s: vreg left regulation (%.3f to %.3f V)"
                                        % (name, rail.min(), rail.max()))
        edges = spice.read_table(self.folder / "edges.txt", ["v(clk)"])
        (self.folder / "trial.txt").rename(self.folder / (name + ".txt"))
        if not self.anchored:
            self.write_guess("end_nodes.txt")
        self.counted += 1
        return Reading(table, cycles, skip, edges)

    def anchor(self):
        """Keep the present guess for every later run.

        Runs that must start alike, such as the ripple pair, then start from the same
        guess, not each from the end of the run before.
        """
        self.anchored = True

    def settle(self, state, current, name, battery="dc {vdd}"):
        """Restart at current until the bias settles; each restart starts from the asymptote.

        The bias settles with time constants of several ms, while the crystal's envelope
        barely moves, so each run's window means are extrapolated to where they head and
        the next run starts there.  A trial is settled when vs holds within its window and
        either little change is still to come or two runs in a row head for the same bias:
        the restart itself leaves a transient of about 0.6 ms at ff_3v6_70c that the fit
        reads as the same change each time.
        """
        cycles = SKIP_CYCLES + FIT_CYCLES * FIT_WINDOWS + 1
        watched = ("v(xtop.vs)", "v(xtop.vgdc)")
        previous = None
        for attempt in range(SETTLE_RUNS):
            reading = self.run(state, current, cycles, "%s_%d" % (name, attempt), battery,
                               halve=True)
            remaining = reading.remaining()
            state = reading.state(remaining)
            moved = (max(abs(state.means[node] - previous.means[node]) for node in watched)
                     if previous else float("inf"))
            vs_drift = reading.drift()[1]
            print("  run %d: rneg %.1f kOhm, vs drift %+.2f mV, to come vs %+.2f mV, vgdc %+.2f mV, "
                  "xi %+.2f mV, ratio %.3f, seen %.2f mV, target moved %.2f mV"
                  % (attempt, reading.negative_resistance() / 1e3, vs_drift * 1e3,
                     remaining["v(xtop.vs)"] * 1e3, remaining["v(xtop.vgdc)"] * 1e3,
                     remaining["v(xi)"] * 1e3, remaining["ratio"], remaining["seen"] * 1e3,
                     moved * 1e3), flush=True)
            coming = min(max(abs(remaining[node]) for node in watched), moved)
            if coming < SEARCH_SETTLED_V and abs(vs_drift) < SEARCH_DRIFT_V:
                return reading, state
            previous = state
        raise spice.SimulationError("%s: the bias did not settle in %d runs" % (name, SETTLE_RUNS))


def shift_limit(seen, ratio):
    """Largest move of a restart after a run whose fitted windows changed by seen."""
    trust = 1.0 if ratio >= FIT_MAX_RATIO else TRUST_FACTOR
    return max(MAX_SHIFT_V, trust * seen)


class Reading:
    """Figures of one recorded run, over whole cycles of the motional current."""

    def __init__(self, table, cycles, skip, edge_table=None):
        self.edge_table = edge_table
        self.base = {}
        time = table["time"]
        edges = measure.crossings(time, table["i(vmot)"], 0.0, True)
        # Drop the cycles that follow the restart
        edges = measure.check_train(edges[skip:], cycles - skip - 1)
        self.edges = edges
        self.time = time
        self.table = table
        self.cycles = edges.size - 1

    def last(self, cycles):
        return self.edges[-min(cycles, self.cycles) - 1:]

    def mean(self, name, edges=None):
        return measure.cycle_mean(self.time, self.table[name], self.edges if edges is None else edges)

    def motional_current(self, edges=None):
        return measure.amplitude(self.time, self.table["i(vmot)"],
                                 self.last(READ_CYCLES) if edges is None else edges)

    def negative_resistance(self, edges=None):
        edges = self.last(READ_CYCLES) if edges is None else edges
        branch = self.table["v(xi)"] - self.table["v(xo)"]
        power = measure.cycle_mean(self.time, branch * self.table["i(vmot)"], edges)
        return 2 * power / self.motional_current(edges) ** 2

    def frequency(self):
        return 1.0 / measure.period(self.edges, self.cycles)

    def remaining(self):
        """Change still to come at each slow node, from the window means of this run.

        The entry "ratio" is the fit's slowest ratio, and "seen" the largest change of a
        fitted node over the fitted windows.  Nodes in FREE_NODES have no change to come.
        """
        fitted = [node for node in STATE_NODES if node not in FREE_NODES]
        # Windows end at the last edge
        edges = self.edges[(self.edges.size - 1) % FIT_CYCLES:]
        windows = np.column_stack([
            measure.window_means(self.time, self.table[node], edges, FIT_CYCLES)
            for node in fitted])[-FIT_WINDOWS:]
        change, ratio = measure.geometric_remainder(windows, FIT_MAX_RATIO)
        self.base = dict(zip(fitted, windows[-1]))
        result = dict(zip(fitted, change))
        result.update({node: 0.0 for node in FREE_NODES})
        result["ratio"] = ratio
        result["seen"] = float(np.max(np.abs(windows[-1] - windows[0])))
        return result

    def state(self, remaining):
        """Restart state at the last peak of the current, moved by the change still to come.

        A fitted node's change is counted from its last window's mean, a free node restarts
        at its mean over the last cycle.
        """
        edges = self.last(1)
        window = (self.time >= edges[0]) & (self.time <= edges[-1])
        peak = np.nonzero(window)[0][np.argmax(self.table["i(vmot)"][window])]
        amplitude = self.motional_current(edges)
        means, deviations = {}, {}
        # Scale the step so that no node moves by more than its limit
        largest = max(abs(remaining[node]) for node in STATE_NODES)
        limit = shift_limit(remaining.get("seen", 0.0), remaining.get("ratio", 0.0))
        scale = min(1.0, limit / largest) if largest > 0 else 1.0
        for node in STATE_NODES:
            mean = self.mean(node, edges)
            means[node] = self.base.get(node, mean) + scale * remaining[node]
            deviations[node] = (self.table[node][peak] - mean) / amplitude
        for node in CRYSTAL_NODES:
            means[node] = 0.0
            deviations[node] = self.table[node][peak] / amplitude
        return State(means, deviations)

    def drift(self):
        """Drift of vs and of the buffer offset between the window's halves, and the envelope."""
        half = self.edges.size // 2
        first, second = self.edges[:half + 1], self.edges[half:]
        vs_drift = self.mean("v(xtop.vs)", second) - self.mean("v(xtop.vs)", first)
        offsets = [self.mean("v(xi)", part) - self.mean("v(xtop.vgdc)", part) for part in (first, second)]
        early, late = self.motional_current(first), self.motional_current(second)
        span = 0.5 * (second[-1] - first[0]) * 1e3
        envelope = (late - early) / early / span * 100
        offset = self.mean("v(xi)") - self.mean("v(xtop.vgdc)")
        return offset, vs_drift, offsets[1] - offsets[0], envelope


def start_state(settled, current):
    """Restart state for a trial at current, from the settled trials so far.

    The settled bias moves by tens of mV per 10 % of current, so a trial between two settled
    ones starts from their blend, linear in log current, and one beyond them from the line
    through the two nearest, at most one span out.  With a single settled trial its own
    state is taken, moved by BIAS_SLOPE_V.
    """
    ranked = sorted(settled, key=lambda item: abs(math.log(item[0] / current)))
    if len(ranked) == 1:
        near, near_state = ranked[0]
        means = dict(near_state.means)
        for node, slope in BIAS_SLOPE_V.items():
            means[node] += slope * math.log(current / near)
        return State(means, near_state.deviations)
    (near, near_state), (far, far_state) = ranked[:2]
    if near == far:
        return near_state
    weight = math.log(current / near) / math.log(far / near)
    return near_state.blend(far_state, min(max(weight, -1.0), 1.0))


def step_ratio(excess, slope):
    """Ratio of the next current on one side of the balance, at most CLIMB_FACTOR."""
    return min(CLIMB_FACTOR, math.exp(abs(excess) / slope))


def search(bench, state, start, battery="dc {vdd}", name="trial"):
    """Motional current at which the circuit's loss equals Rm, the first one from below.

    The first trial runs at start.  While the circuit reads more negative resistance than
    Rm the current climbs, so the search meets the balance that a start-up from noise
    reaches and never one beyond it; while it reads less, the current falls.  Each step is
    sized from the excess and the loss's slope (LOSS_SLOPE_OHM until two trials on that side
    give their own), and is at most CLIMB_FACTOR.  Once the balance is bracketed each guess
    lies inside the bracket, by the Illinois form of regula falsi.

    A start-up grows slowly enough for the bias to follow it.  Where a step of the climb reads
    more negative resistance than the trial below it, the bias may have left its branch only
    because the step was large, so the step is halved from the lower trial until it is under
    FINE_FACTOR; a rise that stays is taken as the end of the branch, once.
    """
    above, below = None, None        # [current, excess] with excess > 0 and < 0
    side = 0
    current = start
    settled = []                     # (current, state)
    last = None                      # (current, rneg) of the last trial kept on the climb
    folded = False
    for count in range(MAX_TRIALS):
        if settled:
            state = start_state(settled, current)
        print("trial %d: %.1f nA" % (count, current * 1e9), flush=True)
        reading, state = bench.settle(state, current, "%s%d" % (name, count), battery)
        settled.append((current, state))
        resistance = reading.negative_resistance()
        offset, vs_drift, offset_drift, envelope = reading.drift()
        print("trial %d: set %.1f nA, measured %.1f nA, rneg %.1f kOhm, offset %.2f mV, "
              "vs drift %.2f mV, offset drift %.2f mV, envelope %.3f %%/ms"
              % (count, current * 1e9, reading.motional_current() * 1e9, resistance / 1e3,
                 offset * 1e3, vs_drift * 1e3, offset_drift * 1e3, envelope), flush=True)
        excess = resistance - bench.rm
        if abs(excess) < TOLERANCE * bench.rm:
            return current, state, count + 1, reading

        # Refine a climb step after which the loss turned over
        if below is None and last and resistance > last[1] and not folded:
            if current / last[0] > FINE_FACTOR:
                print("trial %d: rneg rose from %.1f kOhm, step halved" % (count, last[1] / 1e3),
                      flush=True)
                settled.pop()
                current = math.sqrt(current * last[0])
                continue
            print("trial %d: rneg still rises, so the bias branch ends below %.1f nA"
                  % (count, current * 1e9), flush=True)
            folded = True
        # The slope of the loss from the previous trial on the same side, where it falls
        slope = LOSS_SLOPE_OHM
        previous = above if excess > 0 else below
        if previous is not None and previous[0] != current:
            measured = (previous[1] - excess) / math.log(current / previous[0])
            if measured > 0:
                slope = min(max(measured, 0.5 * LOSS_SLOPE_OHM), 2 * LOSS_SLOPE_OHM)
        if below is None:
            last = (current, resistance)
        # more negative resistance than Rm: the amplitude grows, the balance lies above
        if excess > 0:
            if side == 1 and below is not None:
                below[1] *= 0.5
            above, side = [current, excess], 1
        else:
            if side == -1 and above is not None:
                above[1] *= 0.5
            below, side = [current, excess], -1
        if below is None:
            current *= step_ratio(excess, slope)
            continue
        if above is None:
            current /= step_ratio(excess, slope)
            continue
        (x0, y0), (x1, y1) = above, below
        current = x1 - y1 * (x1 - x0) / (y1 - y0)
        if not min(x0, x1) < current < max(x0, x1):
            current = 0.5 * (x0 + x1)
    raise spice.SimulationError("no balance after %d trials" % MAX_TRIALS)


def flat_macro(bench, vbat, vgdc):
    """The macro laid flat with vgdc held and a test source between the crystal's pins."""
    return bench.includes(top=False) + [
        "vbat_source vbat 0 dc %g" % vbat,
        "vpd_source pd 0 dc 0",
        "xregulator vbat 0 pd vreg rst_n ib_trickle ib_boost ib_ampok ib_buf ib_bufboost ib_out regulator",
        "xxo xi xo vreg 0 vgdc vs vsrep amp_ok ib_trickle ib_boost ib_ampok ib_buf ib_bufboost vsc xo_core",
        "vsense vsc 0 dc 0",
        "xout xi vsrep vreg 0 ib_out clk out_stage",
        "cclk clk 0 {cload_clk}",
        "vhold vgdc 0 dc %.6f" % vgdc,
        "vtest xi xo dc 0 ac 1",
        "cpad_xi xi 0 {xtal_cpad}",
        "cpad_xo xo 0 {xtal_cpad}",
    ]


def impedance_deck(bench, vbat, vgdc, frequency):
    """.ac of the crystal's pins at the settled bias, with vgdc held and the macro laid flat."""
    lines = ["impedance at the settled bias"] + flat_macro(bench, vbat, vgdc) + [
        "cshunt xi xo {xtal_c0}",
        spice.OPTIONS_MARK,
        ".control",
        "set num_threads=1",
        "op",
        'echo "vreg_v = $&v(vreg)"',
        "let ibias = 1e9 * i(vsense)",
        'echo "ibias_na = $&ibias"',
        "ac lin 1 %.6f %.6f" % (frequency, frequency),
        "let z = v(xi, xo) / (-i(vtest))",
        "let reactance = imag(z)",
        'echo "reactance = $&reactance"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def oscillation_frequency(lm, cm, reactance, guess):
    """Solve w Lm - 1/(w Cm) = -X for the frequency at which the loop's phase closes."""
    omega = 2 * math.pi * guess
    for _ in range(5):
        omega = math.sqrt((1 - reactance * omega * cm) / (lm * cm))
    return omega / (2 * math.pi)


def ac_frequency(bench, vbat, vgdc, name):
    """Frequency from the .ac impedance at vgdc through the pulling equation."""
    # vgdc is held at its settled level, so the core carries the settled bias (about 10 nA at
    # ss_1v8_0c), not the start-up bias that the liveness threshold is set for
    def live(log):
        return (spice.log_value(log, "vreg_v") >= transient.LIVE_RAIL_V
                and spice.log_value(log, "ibias_na") >= SETTLED_BIAS_NA)

    log = live_log(impedance_deck(bench, vbat, vgdc, bench.frequency), bench.folder, name, live)
    vreg, ibias = spice.log_value(log, "vreg_v"), spice.log_value(log, "ibias_na")
    if vreg < transient.LIVE_RAIL_V or ibias < SETTLED_BIAS_NA:
        raise spice.SimulationError("%s: the operating point is not live (vreg %.3f V, core "
                                    "bias %.3g nA)" % (name, vreg, ibias))
    reactance = spice.log_value(log, "reactance")
    return oscillation_frequency(bench.lm, bench.cm, reactance, bench.frequency), reactance


def final(bench, state, current):
    """The measured window at FINAL_STEP_S, restarted until vs and the offset hold still."""
    cycles = FINAL_SKIP_CYCLES + MEASURE_CYCLES
    for attempt in range(FINAL_RUNS):
        reading = bench.run(state, current, cycles, "final_%d" % attempt, step=FINAL_STEP_S,
                            skip=FINAL_SKIP_CYCLES)
        offset, vs_drift, offset_drift, envelope = reading.drift()
        print("final %d: vs drift %.3f mV, offset drift %.3f mV, envelope %.3f %%/ms"
              % (attempt, vs_drift * 1e3, offset_drift * 1e3, envelope), flush=True)
        if max(abs(vs_drift), abs(offset_drift)) < FINAL_SETTLED_V:
            return reading
        remaining = reading.remaining()
        state = reading.state(remaining)
    raise spice.SimulationError("the final window did not settle in %d runs (vs drift %.2f mV, "
                                "offset drift %.2f mV)" % (FINAL_RUNS, vs_drift * 1e3, offset_drift * 1e3))


def balance(bench, state, start):
    """Balance by the search, then its final window, whose envelope must hold still.

    A final window whose envelope moves lies off the balance, because a trial's bias can
    still drift when the search takes it.  The search then goes on once, from that window's
    state and at the current to which the envelope points.
    """
    current, state, trials, _ = search(bench, state, start)
    for attempt in range(2):
        reading = final(bench, state, current)
        envelope = reading.drift()[3]
        if abs(envelope) < FINAL_ENVELOPE_PCT_PER_MS:
            return current, reading, trials
        if attempt:
            break

        # The envelope moves by (rneg - Rm) / (2 Lm) per second, 10 /s for each %/ms
        excess = 2 * bench.lm * 10 * envelope
        start = current * math.exp(excess / LOSS_SLOPE_OHM)
        print("final window: envelope %.3f %%/ms, so rneg lies %.1f kOhm from Rm; the search "
              "goes on at %.1f nA" % (envelope, excess / 1e3, start * 1e9), flush=True)
        current, state, more, _ = search(bench, reading.state(reading.remaining()), start,
                                         name="retrial")
        trials += more
    raise spice.SimulationError("the final window's envelope moves %.3f %%/ms, at most %g "
                                "allowed" % (envelope, FINAL_ENVELOPE_PCT_PER_MS))


def pwl(time, value):
    """A pwl source's points; a point that prints no later than the one before is dropped."""
    points, last = [], None
    for pair in zip(time, value):
        text = "%.9e %.6f" % pair
        stamp = float(text.split()[0])
        if last is not None and stamp <= last:
            continue
        points.append(text)
        last = stamp
    return "pwl(\n+ " + "\n+ ".join(" ".join(points[index:index + 8])
                                     for index in range(0, len(points), 8)) + ")"


def thin(time, value, tolerance):
    """The fewest points of a waveform whose straight segments stay within tolerance of it.

    Ramer-Douglas-Peucker: a segment keeps the point farthest from it while that is further
    than tolerance.  A pwl source takes a breakpoint at every point, so a clk recorded every
    20 ns keeps its edges and loses its flat stretches.
    """
    keep = np.zeros(len(time), bool)
    keep[0] = keep[-1] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = value[first] + (value[last] - value[first]) * (time[inner] - time[first]) \
            / (time[last] - time[first])
        error = np.abs(value[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return time[keep], value[keep]


def clock_window(reading):
    """Start of the clock decks' record in the final window, and their measured span in it."""
    edges = reading.edges
    begin = edges[-CLOCK_CYCLES - CLOCK_SKIP_CYCLES - 1]
    return begin, (edges[-CLOCK_CYCLES - 1] - begin, edges[-1] - begin)


def recorded(reading, node, begin):
    """A node of the final window from begin on, as time from begin and value."""
    time, value = reading.time, reading.table[node]
    late = time > begin
    return (np.concatenate(([0.0], time[late] - begin)),
            np.concatenate(([np.interp(begin, time, value)], value[late])))


def clock_stage(bench, reading):
    """clk's slower edge, and its waveform, from the output stage on the recorded xi.

    At the search step of 100 ns the macro's own run puts few points on each clk edge of a few
    ns and read edges of 5 to 11 ns in runs of one corner (doc/failures.rst).  So the output
    stage runs again in a deck of its own on the last cycles of the final window: xi and vsrep
    as recorded, vreg and the bias node ib_out held at their means, clk loaded as in the macro
    (wire, bench load and the counter's pins), at reltol 1e-5, where the edge agrees with a
    fixed 0.5 ns step within 1 %.  Should that stall, reltol 1e-4 reads the same edge about
    9 % slower (4.26 against 3.91 ns at tt_3v3_27c).
    """
    begin, window = clock_window(reading)
    time, xi = recorded(reading, "v(xi)", begin)
    _, vsrep = recorded(reading, "v(xtop.vsrep)", begin)
    lines = ["output stage on the recorded xi", ".include %s" % bench.header,
             ".include %s" % bench.netlist, ".include %s" % (ROOT / "spice" / "counter_load.sp"),
             "vxi xi 0 %s" % pwl(time, xi),
             "vvsrep vsrep 0 %s" % pwl(time, vsrep),
             "vrail vreg 0 dc %.6f" % reading.mean("v(xtop.vreg)"),
             "vib_out ib_out 0 dc %.6f" % reading.mean("v(xtop.ib_out)"),
             "vamp_ok amp_ok 0 dc %.6f" % reading.mean("v(xtop.amp_ok)"),
             "vrst_n rst_n 0 dc %.6f" % reading.mean("v(xtop.rst_n)"),
             "xout xi vsrep vreg 0 ib_out clk out_stage",
             "xcounter clk rst_n amp_ok clock_ok vreg 0 clock_ok_counter",
             "cw_clk clk 0 15f",
             "cclk clk 0 {cload_clk}",
             spice.OPTIONS_MARK,
             ".tran 1n %g 0 50n" % time[-1],
             ".control", "set num_threads=1", "save v(clk)", "run",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             "wrdata stage.txt v(clk)", ".endc", ".end"]
    (bench.folder / "stage.txt").unlink(missing_ok=True)
    spice.run_robust("\n".join(lines) + "\n", bench.folder, "clock_stage",
                     (".option method=trap reltol=1e-5", ".option method=trap reltol=1e-4"))
    table = spice.read_table(bench.folder / "stage.txt", ["v(clk)"])
    inside = (table["time"] >= window[0]) & (table["time"] <= window[1])
    clk = table["v(clk)"]
    edge = measure.edge_time(table["time"][inside], clk[inside], clk[inside].min(),
                             clk[inside].max())
    return edge, table["time"], clk


def counter_clocked(bench, reading, time, clk):
    """Supply current of the whole routed counter on clk from the stage deck.

    The kit's cells on vreg stop the macro's transient at their first clk edge, so the routed
    counter (the block that make netlist writes) runs in a deck of its own on the last cycles
    of the final window, on vreg's mean.  An operating point leaves its flip-flops undefined,
    so rst_n is low at the operating point and rises after 1 us.  amp_ok stays low, so the
    LFSR is held in reset as it is once clock_ok is high; the synchroniser, armed and done hold
    0 where the settled counter holds 1.  Every cell of the clock tree and every flip-flop
    takes clk, and the current is the mean over the measured cycles, edges and leakage
    together.  clk is thinned to the points that hold it within 1 mV, and the step is at most
    1 us between them: on the full record (a point every 20 ns) at a 50 ns step the deck ran
    past 30 minutes at tt_3v3_27c; there, thinning to 0.2 mV moved the current by 0.06 % and
    a 50 ns step by 0.3 %.  The deck takes the default tolerances, then a damped trapezoidal
    rule, then Gear integration, since the kit's cells have stopped single runs of each
    (doc/failures.rst).
    """
    if not COUNTER.is_file():
        raise spice.SimulationError("%s is missing: run make netlist first" % COUNTER)
    _, window = clock_window(reading)
    stdcells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    vreg = reading.mean("v(xtop.vreg)")
    lines = ["routed counter on the stage's clk", ".include %s" % bench.header,
             ".include %s" % stdcells, ".include %s" % COUNTER,
             "vclk clk 0 %s" % pwl(*thin(time, clk, COUNTER_CLK_TOLERANCE_V)),
             "vrail rail 0 dc %.6f" % vreg,
             "vsense rail vdd dc 0",
             "vamp_ok amp_ok 0 dc 0",
             "vrst_n rst_n 0 pwl(0 0 1u 0 1.005u %.6f)" % vreg,
             "xcounter clk rst_n amp_ok clock_ok vdd 0 clock_ok_counter",
             "cclock_ok clock_ok 0 10f",
             spice.OPTIONS_MARK,
             ".tran 1n %g 0 1u" % time[-1],
             ".control", "set num_threads=1", "save i(vsense) v(clock_ok)", "run",
             "meas tran counter avg i(vsense) from=%g to=%g" % window,
             "meas tran clock_ok_max max v(clock_ok) from=%g to=%g" % window,
             'echo "counter_current = $&counter"',
             'echo "clock_ok_max = $&clock_ok_max"', ".endc", ".end"]
    log = spice.run_robust("\n".join(lines) + "\n", bench.folder, "counter_clocked",
                           ("", ".option method=trap xmu=0.3", ".option method=gear"))
    if spice.log_value(log, "clock_ok_max") > 0.5 * vreg:
        raise spice.SimulationError("clock_ok rose in the counter deck, whose LFSR is held in reset")
    return spice.log_value(log, "counter_current")


def figures(bench, reading, trials):
    time, table, edges = reading.time, reading.table, reading.edges
    offset, vs_drift, offset_drift, envelope = reading.drift()
    vreg = reading.mean("v(xtop.vreg)")
    clk = table["v(clk)"]
    inside = measure.window(time, edges)
    raw = reading.edge_table
    late = raw["time"] >= edges[0]
    # The whole routed counter on the output stage's clk, from a deck of its own
    macro = -reading.mean("i(vbat_source)")
    clk_edge, stage_time, stage_clk = clock_stage(bench, reading)
    counter = counter_clocked(bench, reading, stage_time, stage_clk)
    result = {
        "ibat_na": (macro + counter) * 1e9,
        "ibat_macro_na": macro * 1e9,
        "counter_na": counter * 1e9,
        "core_na": reading.mean(transient.CORE) * 1e9,
        "freq_hz": reading.frequency(),
        "freq_xi_hz": 1.0 / measure.period(measure.mean_crossings(time[inside], table["v(xi)"][inside]),
                                           MEASURE_CYCLES - 4),
        "gate_swing_mv": measure.peak_to_peak(time, table["v(xi)"], edges) * 1e3,
        "duty_pct": measure.duty(time[inside], clk[inside], 0.5 * vreg, MEASURE_CYCLES - 4) * 100,
        "out_swing_pct": (clk[inside].max() - clk[inside].min()) / vreg * 100,
        "clk_edge_ns": clk_edge * 1e9,
        # the same edge read from the macro's own run at its 100 ns step, for comparison
        "clk_edge_macro_ns": measure.edge_time(raw["time"][late], raw["v(clk)"][late],
                                               clk[inside].min(), clk[inside].max()) * 1e9,
        "mirror_vsd_mv": (vreg - reading.mean("v(xtop.vs)")) * 1e3,
        "amp_ok_level": reading.mean("v(xtop.amp_ok)") / vreg,
        "vreg_v": vreg,
        "motional_na": reading.motional_current(edges) * 1e9,
        "rneg_settled_kohm": reading.negative_resistance(edges) / 1e3,
        "offset_mv": offset * 1e3,
        "vs_drift_mv": abs(vs_drift) * 1e3,
        "offset_drift_mv": abs(offset_drift) * 1e3,
        "envelope_drift_pct_per_ms": abs(envelope),
        "trials": trials,
    }
    return result


def main(argv):
    levels = argv[1:]
    if not levels:
        print("usage: python3 -m pacexo.steady LEVEL.sp ...", file=sys.stderr)
        return 2
    bench = Bench(levels, os.environ.get("SIGNOFF_DIR", "build/steady"))
    try:
        state = bench.operating_point()
        current, reading, trials = balance(bench, state, balance_guess())
        print("balance at %.1f nA after %d trials and %d runs" % (current * 1e9, trials, bench.counted),
              flush=True)
        result = figures(bench, reading, trials)
        vgdc = reading.mean("v(xtop.vgdc)")
        predicted, _ = ac_frequency(bench, corner_value("vdd"), vgdc, "impedance")
        result["freq_ac_hz"] = predicted
        lag = (2 * math.pi * result["freq_hz"] * FINAL_STEP_S) ** 2 / 12 * 1e6
        print("frequency: %.3f Hz from the motional current at a %g ns step (where the "
              "trapezoidal rule runs %.0f ppm slow), %.3f Hz from the .ac impedance at vgdc %.4f V"
              % (result["freq_hz"], FINAL_STEP_S * 1e9, lag, predicted, vgdc), flush=True)
    except (spice.SimulationError, measure.MeasureError) as error:
        print("steady failed: %s" % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
