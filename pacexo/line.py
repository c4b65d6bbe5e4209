"""Frequency against battery voltage, from settled transients at four battery levels.

At each level the macro is pumped to the first guess of the settled current, left to settle,
and its period read over a window of the same run.  The numerical lengthening of the period
by the trapezoidal rule is the same at every level, so it drops out of the spread.
"""

import os
import pathlib
import sys

from pacexo import measure, spice, steady

POINTS = 4
WINDOW_CYCLES = 20


def main(argv):
    levels = argv[1:]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/line"))
    folder.mkdir(parents=True, exist_ok=True)
    bench = steady.Bench(levels, folder)
    low = float(os.environ["SIGNOFF_VBAT_MIN"])
    high = float(os.environ["SIGNOFF_VBAT_MAX"])
    try:
        current = bench.estimate()
        frequencies = []
        for index in range(POINTS):
            vbat = low + (high - low) * index / (POINTS - 1)
            reading = bench.trial(current, cycles=WINDOW_CYCLES, name="level_%d" % index,
                                  battery="dc %g" % vbat)
            vreg = reading.mean("v(xtop.vreg)")
            if vreg < 1.0:
                raise spice.SimulationError("level_%d: the rail is down (%.3f V)" % (index, vreg))
            xi = reading.table["v(xi)"]
            frequencies.append(1.0 / measure.period(reading.edges, WINDOW_CYCLES - 2))
            print("vbat %.2f V: vreg %.4f V, swing %.1f mV, f %.4f Hz"
                  % (vbat, vreg, (xi.max() - xi.min()) * 1e3, frequencies[-1]), flush=True)
    except (spice.SimulationError, measure.MeasureError) as error:
        print("line failed: %s" % error, file=sys.stderr)
        return 1
    spread = (max(frequencies) - min(frequencies)) / min(frequencies) * 1e6
    print("freq_low_hz = %.6f" % frequencies[0])
    print("freq_high_hz = %.6f" % frequencies[-1])
    print("dfreq_ppm = %.6g" % spread)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
