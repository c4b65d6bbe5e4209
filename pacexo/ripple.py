"""Period change with square ripple on the battery, from a paired transient.

Four runs start from the same operating point and the same pump burst, to the first guess of
the settled current: quiet and rippled, each at 20 ns and at 10 ns.  The quiet and rippled
runs of a pair have the same breakpoints, because the quiet battery is the same pulse with
zero height, so the slow settling of the bias after the pump, common to both, drops out of
the change of period.  SETTLE_S is short to keep four runs at 10 and 20 ns within the
sign-off's time.  The two changes of period must agree within 0.1 ppm (row
ripple_step_agreement), and the figure is their Richardson extrapolation, taken as a magnitude.
"""

import os
import sys

from pacexo import measure, spice, steady

SETTLE_S = 0.3e-3
WINDOW_CYCLES = 8
STEPS_S = (20e-9, 10e-9)
AGREEMENT_PPM = 0.1


def battery(ripple):
    """Square ripple between vdd and vdd - ripple, 10 ns edges; same breakpoints at zero ripple."""
    frequency = float(os.environ["SIGNOFF_RIPPLE_HZ"])
    half = 0.5 / frequency
    return "pulse({vdd} {vdd-%g} %g 10n 10n %g %g)" % (ripple, half, half - 10e-9, 1 / frequency)


def period(bench, ripple, step, name):
    reading = bench.trial(bench.estimate(), cycles=WINDOW_CYCLES + 2, name=name,
                          battery=battery(ripple), step=step, settle=SETTLE_S)
    return measure.period(reading.edges, WINDOW_CYCLES)


def change_ppm(quiet, rippled):
    """Change of period from the quiet to the rippled run, in ppm of the quiet period."""
    return (rippled - quiet) / quiet * 1e6


def extrapolate(coarse, fine):
    """Richardson step of a second-order method from steps h and h/2."""
    return (4 * fine - coarse) / 3


def figure(coarse, fine):
    """Magnitude of the extrapolated change, so a shortening fails as a lengthening does."""
    return abs(extrapolate(coarse, fine))


def main(argv):
    levels = argv[1:]
    bench = steady.Bench(levels, os.environ.get("SIGNOFF_DIR", "build/ripple"))
    bench.folder.mkdir(parents=True, exist_ok=True)
    ripple = float(os.environ["SIGNOFF_RIPPLE_VPP"])
    try:
        bench.check_live()
        changes = []
        for step in STEPS_S:
            tag = "%dns" % round(step * 1e9)
            quiet = period(bench, 0.0, step, "quiet_" + tag)
            rippled = period(bench, ripple, step, "ripple_" + tag)
            changes.append(change_ppm(quiet, rippled))
            print("step %g ns: quiet period %.9g s, period change %.4f ppm"
                  % (step * 1e9, quiet, changes[-1]), flush=True)
    except (spice.SimulationError, measure.MeasureError) as error:
        print("ripple failed: %s" % error, file=sys.stderr)
        return 1
    coarse, fine = changes
    print("dperiod_20ns_ppm = %.6g" % coarse)
    print("dperiod_10ns_ppm = %.6g" % fine)
    print("step_agreement_ppm = %.6g" % abs(fine - coarse))
    # the row ripple_step_agreement holds the two steps within AGREEMENT_PPM; without it the
    # extrapolated figure is not to be trusted, whatever its size
    if abs(fine - coarse) > AGREEMENT_PPM:
        print("ripple: the two step sizes disagree by more than %g ppm" % AGREEMENT_PPM, file=sys.stderr)
    print("dperiod_ppm = %.6g" % figure(coarse, fine))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
