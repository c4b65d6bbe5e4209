"""Frequency against battery voltage, from the .ac impedance at the settled bias."""

import os
import sys

from pacexo import measure, spice, steady


def main(argv):
    levels = argv[1:]
    bench = steady.Bench(levels, os.environ.get("SIGNOFF_DIR", "build/line"))
    low = float(os.environ["SIGNOFF_VBAT_MIN"])
    high = float(os.environ["SIGNOFF_VBAT_MAX"])
    try:
        # Search the balance at the lowest battery, then move on from it
        state = bench.operating_point("dc %g" % low)
        current = steady.balance_guess()
        frequencies = []
        for index, vbat in enumerate((low, high)):
            print("battery %.2f V" % vbat, flush=True)
            # Restarts hold the regulator at the last solution, which belongs to the other
            # battery; its own operating point gives the regulator's state at this one
            if index:
                bench.operating_point("dc %g" % vbat)
            current, state, _, reading = steady.search(bench, state, current,
                                                       battery="dc %g" % vbat,
                                                       name="bias%d_trial" % index)
            vgdc = state.means["v(xtop.vgdc)"]
            frequency, reactance = steady.ac_frequency(bench, vbat, vgdc, "impedance_%d" % index)
            frequencies.append(frequency)
            print("vbat %.2f V: balance %.1f nA, vgdc %.4f V, X %.1f kOhm, f %.4f Hz from the .ac "
                  "impedance, %.4f Hz from the motional current at the search step"
                  % (vbat, current * 1e9, vgdc, reactance / 1e3, frequency, reading.frequency()),
                  flush=True)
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
