"""Period change with square ripple on the battery, from a paired transient."""

import os
import sys

from pacexo import measure, spice, steady

# The ripple's onset pulls vreg down by 18 mV, and the regulator takes it back within 8
# cycles.  After 6 cycles vgdc is within 0.01 mV and vreg within 1.3 mV of their rippled
# levels, and the two steps agreed within 0.037 to 0.038 ppm over every window of 4 to 16
# cycles after 2 to 6 skipped ones (ripple at tt_3v3_27c on 384de4d).
SKIP_CYCLES = 6
WINDOW_CYCLES = 4
STEPS_S = (20e-9, 10e-9)
AGREEMENT_PPM = 0.1


def battery(ripple):
    """Square ripple between vdd and vdd - ripple, 10 ns edges; same breakpoints at zero ripple."""
    frequency = float(os.environ["SIGNOFF_RIPPLE_HZ"])
    half = 0.5 / frequency
    return "pulse({vdd} {vdd-%g} %g 10n 10n %g %g)" % (ripple, half, half - 10e-9, 1 / frequency)


def period(bench, state, current, ripple, step, name):
    """Least-squares period of the motional current's zero crossings after the restart."""
    reading = bench.run(state, current, SKIP_CYCLES + WINDOW_CYCLES + 1, name,
                        battery=battery(ripple), step=step, skip=SKIP_CYCLES)
    return measure.period(reading.edges, WINDOW_CYCLES), reading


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
    ripple = float(os.environ["SIGNOFF_RIPPLE_VPP"])
    try:
        # Find the settled state first
        state = bench.operating_point()
        current, state, _, reading = steady.search(bench, state, steady.balance_guess())
        vgdc = state.means["v(xtop.vgdc)"]
        predicted, _ = steady.ac_frequency(bench, steady.corner_value("vdd"), vgdc, "impedance")
        print("settled at %.1f nA: %.3f Hz from the motional current at the search step, %.3f Hz "
              "from the .ac impedance" % (current * 1e9, reading.frequency(), predicted), flush=True)

        # Run each pair from that state, quiet battery first
        bench.anchor()
        changes = []
        for step in STEPS_S:
            tag = "%dns" % round(step * 1e9)
            quiet, still = period(bench, state, current, 0.0, step, "quiet_" + tag)
            rippled, shaken = period(bench, state, current, ripple, step, "ripple_" + tag)
            changes.append(change_ppm(quiet, rippled))
            shifts = [(shaken.mean(node) - still.mean(node)) * 1e3
                      for node in ("v(xtop.vreg)", "v(xtop.vs)", "v(xtop.vgdc)")]
            print("step %g ns: quiet %.4f Hz, period change %.4f ppm; the ripple moves vreg by "
                  "%+.3f mV, vs by %+.3f mV, vgdc by %+.3f mV"
                  % ((step * 1e9, 1 / quiet, changes[-1]) + tuple(shifts)), flush=True)
    except (spice.SimulationError, measure.MeasureError) as error:
        print("ripple failed: %s" % error, file=sys.stderr)
        return 1
    coarse, fine = changes
    print("dperiod_20ns_ppm = %.6g" % coarse)
    print("dperiod_10ns_ppm = %.6g" % fine)
    print("step_agreement_ppm = %.6g" % abs(fine - coarse))
    # The extrapolation only holds where the two steps agree (row ripple_step_agreement)
    if abs(fine - coarse) > AGREEMENT_PPM:
        print("ripple: the two step sizes disagree by more than %g ppm" % AGREEMENT_PPM, file=sys.stderr)
    print("dperiod_ppm = %.6g" % figure(coarse, fine))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
