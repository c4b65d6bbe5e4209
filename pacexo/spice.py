"""ngspice runs for the command benches."""

import os
import pathlib
import subprocess
import sys

import numpy as np


class SimulationError(RuntimeError):
    pass


# A deck holds this line where run_robust puts each integration setting in turn.
OPTIONS_MARK = "* integration options"
# Every deck that takes an operating point of the macro includes this (see the file).
SHUNT = ".include %s" % (pathlib.Path(__file__).resolve().parent.parent / "benches" / "shunt.inc")
# What a stalled run prints: KLU can also give up with 'out of memory' where Sparse stalls.
STALLS = ("timestep too small", "out of memory", "simulation(s) aborted")


OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def write_spiceinit(folder):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += ["osdi %s/ihp-sg13g2/libs.tech/ngspice/osdi/%s" % (pdk_root, name) for name in OSDI]
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name):
    """Run one deck in folder and return its log text; any ngspice error fails."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / (name + ".sp")
    path.write_text(deck)
    print("running %s" % path.name, flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / (name + ".log")).write_text(log)
    for line in log.splitlines():
        low = line.lower()
        if "timestep too small" in low:
            raise SimulationError("%s: %s" % (name, line[low.index("timestep too small"):].strip()))
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "aborted" in low:
            raise SimulationError("%s: %s" % (name, line.strip()))
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exited with %d" % (name, result.returncode))
    return log


def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError("%s: no simulator output" % path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError("%s: output has no data" % path)
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError("%s: unreadable line (%s)" % (path, error))
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError("%s: %d columns under %d names" % (path, data.shape[-1], len(header)))
    if not np.all(np.isfinite(data)):
        raise SimulationError("%s: output holds nan or inf" % path)
    table = {"time": data[:, 0]}
    for column, name in enumerate(header[1:], start=1):
        table[name.lower()] = data[:, column]
    for name in names:
        if name.lower() not in table:
            raise SimulationError("%s: vector %s missing" % (path, name))
    return table


def log_value(log, name):
    """Return the number printed as 'name = value' in an ngspice log."""
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1].split()[0])
            except (ValueError, IndexError):
                break
    raise SimulationError("no value for %s in the log" % name)


def stalled(error):
    """Whether a simulation error is ngspice giving up on a step, not a fault of the deck."""
    return any(word in str(error).lower() for word in STALLS)


def run_robust(text, folder, name, option_sets, used=None):
    """Run a deck with each integration setting in turn until one finishes.

    ngspice stalls with 'timestep too small' (or, with KLU, 'out of memory') on xi at some
    battery ramps and pd edges, where the crystal pins sit at microvolts with the core off,
    and which setting stalls changes from corner to corner (doc/failures.rst).  A stall is
    not a figure: the next setting runs, and after the last one the bench fails.  Any other
    error fails at once.  The index of the setting that finished is appended to used, when
    given.
    """
    for attempt, options in enumerate(option_sets):
        try:
            log = run(text.replace(OPTIONS_MARK, options), folder, name)
            if used is not None:
                used.append(attempt)
            return log
        except SimulationError as error:
            if not stalled(error) or attempt == len(option_sets) - 1:
                raise
            # no '=' in this line: the sign-off reads every 'name = value' line as a figure
            print("%s: setting %d stalled (see %s.log), next setting" % (name, attempt + 1, name),
                  file=sys.stderr, flush=True)
