"""Run a small-signal deck at the live operating point of the macro.

The reference and the regulator are self-biased: besides the live state the circuit has a
dead one, and at 1.8 V, 0 C ngspice's operating-point search falls into it.  The live state
is found the way the chip finds it: the battery is ramped from zero in a transient, and the
node voltages at its end become .nodeset values for the deck's own operating point.  The
deck itself is run unchanged and must still check that its point is live before it prints.

usage: python3 -m pacexo.livepoint DECK
"""

import os
import pathlib
import re
import sys

from pacexo import spice, transient

RAMP_S = 10e-6
POWERUP_S = 4e-3
MAX_STEP_S = transient.MAX_STEP_S  # as the transient benches (doc/failures.rst)
BATTERY = re.compile(r"^(v\S*\s+\S+\s+0\s+)dc\s+\{vdd\}\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def split(deck_path):
    """The deck's circuit lines (includes made absolute) and its control block."""
    folder = deck_path.parent
    circuit, control, inside = [], [], False
    for line in deck_path.read_text().splitlines()[1:]:
        low = line.strip().lower()
        if low.startswith(".control"):
            inside = True
        if inside:
            control.append(line)
            if low.startswith(".endc"):
                inside = False
            continue
        if low.startswith(".end") and not low.startswith(".ends"):
            continue
        if low.startswith(".include"):
            target = line.split(None, 1)[1].strip()
            line = ".include %s" % (folder / target).resolve()
        circuit.append(line)
    return circuit, control


def header():
    names = [os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")]
    if not all(names):
        raise spice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
    return [".include %s" % name for name in names]


def ramp_battery(circuit):
    """The circuit with its one battery source 'dc {vdd}' ramped from zero."""
    ramped, found = [], 0
    for line in circuit:
        match = BATTERY.match(line)
        if match:
            line = "%spwl(0 0 %g {vdd})" % (match.group(1), RAMP_S)
            found += 1
        ramped.append(line)
    if found != 1:
        raise spice.SimulationError("the deck needs exactly one battery source 'dc {vdd}', found %d" % found)
    return ramped


def live_nodesets(circuit, folder, name="powerup"):
    """Node sets from the end of a power-up transient of circuit (its battery already ramped).

    circuit holds the includes and elements, without analysis; a line spice.OPTIONS_MARK in
    it is dropped, since the power-up takes its own integration settings.
    """
    folder = pathlib.Path(folder)
    step = MAX_STEP_S
    lines = [name] + [line for line in circuit if line != spice.OPTIONS_MARK] + [
        spice.OPTIONS_MARK,
        # only the last points are kept: the node sets need the end of the ramp alone
        ".tran %g %g %g %g uic" % (step, POWERUP_S, POWERUP_S - 4 * step, step),
        ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=8", "wrdata powerup.txt all", ".endc", ".end",
    ]
    (folder / "powerup.txt").unlink(missing_ok=True)
    spice.run_robust("\n".join(lines) + "\n", folder, name, transient.OPTION_SETS)
    return nodesets(folder / "powerup.txt")


def nodesets(path):
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise spice.SimulationError("power-up record %s is empty" % path)
    names, values = lines[0].split(), lines[-1].split()
    if len(names) != len(values):
        raise spice.SimulationError("power-up record %s is garbled" % path)
    result = []
    for name, value in zip(names, values):
        if name == "time" or "#" in name or name.startswith(("i(", "n.", "@")):
            continue
        result.append(".nodeset v(%s)=%.6g" % (name, float(value)))
    if not result:
        raise spice.SimulationError("power-up record %s holds no node" % path)
    return result


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    deck_path = pathlib.Path(argv[1]).resolve()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/livepoint"))
    title = "%s at the live operating point" % deck_path.stem
    try:
        circuit, control = split(deck_path)
        start = header() + circuit
        sets = live_nodesets(header() + ramp_battery(circuit), folder, "powerup")
        log = spice.run("\n".join([title] + start + sets + control + [".end"]) + "\n",
                        folder, deck_path.stem)
    except spice.SimulationError as error:
        print("%s failed: %s" % (deck_path.stem, error), file=sys.stderr)
        return 1
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            print("%s = %s" % match.groups())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
