"""Period change with square ripple on the battery, from a paired transient."""

import os
import sys

from pacexo import measure, spice, steady

SETTLE_S = 3.0e-3
WINDOW_CYCLES = 100
STEPS_S = (20e-9, 10e-9)
AGREEMENT_PPM = 0.1


def battery(ripple):
    """Square ripple between vdd and vdd - ripple, 10 ns edges; same breakpoints at zero ripple."""
    frequency = float(os.environ["SIGNOFF_RIPPLE_HZ"])
    half = 0.5 / frequency
    return "pulse({vdd} {vdd-%g} %g 10n 10n %g %g)" % (ripple, half, half - 10e-9, 1 / frequency)


def period(bench, current, ripple, step, name):
    reading = bench.trial(current, cycles=WINDOW_CYCLES + 2, name=name, battery=battery(ripple),
                          step=step, settle=SETTLE_S)
    return measure.period(reading.edges, WINDOW_CYCLES)


def extrapolate(coarse, fine):
    """Richardson step of a second-order method from steps h and h/2."""
    return (4 * fine - coarse) / 3


def figure(coarse, fine):
    """Magnitude of the extrapolated change, so a shortening fails as a lengthening does."""
    return abs(extrapolate(coarse, fine))


def main(argv):
    levels = argv[1:]
    bench = steady.Bench(levels, os.environ.get("SIGNOFF_DIR", "build/ripple"))
    ripple = float(os.environ["SIGNOFF_RIPPLE_VPP"])
    try:
        current, _ = steady.search(bench, bench.estimate())
        changes = []
        for step in STEPS_S:
            quiet = period(bench, current, 0.0, step, "quiet_%dns" % round(step * 1e9))
            rippled = period(bench, current, ripple, step, "ripple_%dns" % round(step * 1e9))
            changes.append((rippled - quiet) / quiet * 1e6)
            print("step %g ns: period change %.4f ppm" % (step * 1e9, changes[-1]), flush=True)
    except (spice.SimulationError, measure.MeasureError) as error:
        print("ripple failed: %s" % error, file=sys.stderr)
        return 1
    coarse, fine = changes
    print("dperiod_20ns_ppm = %.6g" % coarse)
    print("dperiod_10ns_ppm = %.6g" % fine)
    print("step_agreement_ppm = %.6g" % abs(fine - coarse))
    if abs(fine - coarse) > AGREEMENT_PPM:
        print("ripple: the two step sizes disagree by more than %g ppm" % AGREEMENT_PPM, file=sys.stderr)
        return 1
    print("dperiod_ppm = %.6g" % figure(coarse, fine))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
