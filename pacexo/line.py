"""Frequency against battery voltage, from the .ac impedance that the crystal sees.

At each of four battery levels a trial settles the amplitude loop, and the mean of vgdc over
its window is the settled bias.  With vgdc held there, the crystal's motional branch is
replaced by a test source between xi and xo and the impedance Z that it sees at 32.768 kHz
gives the oscillation frequency through the pulling equation
w Lm - 1/(w Cm) = -Im(Z).  The deck checks that its operating point has the rail and the
start-up bias up.
"""

import math
import os
import pathlib
import sys

from pacexo import measure, spice, steady, transient

POINTS = 4


def circuit(bench, battery, vgdc):
    """Top level laid out flat so that vgdc can be held at its settled value."""
    lines = [".include %s" % bench.header, ".include %s" % bench.netlist]
    lines += [".include %s" % level for level in bench.levels if not level.endswith("pacexo.sp")]
    lines += [
        "vbat_source vbat 0 %s" % battery,
        "vpd_source pd 0 dc 0",
        "xregulator vbat 0 pd vreg rst_n ib_trickle ib_boost ib_ampok ib_buf ib_bufboost ib_out regulator",
        "xxo xi xo vreg 0 vgdc vs vsrep amp_ok ib_trickle ib_boost ib_ampok ib_buf ib_bufboost xo_core",
        "xout xi vsrep vreg 0 ib_out clk out_stage",
        "cclk clk 0 {cload_clk}",
        "vhold vgdc 0 dc %.6f" % vgdc,
        "vtest xi xo dc 0 ac 1",
        "cshunt xi xo {xtal_c0}",
        "cpad_xi xi 0 {xtal_cpad}",
        "cpad_xo xo 0 {xtal_cpad}",
        spice.SHUNT,
    ]
    return lines


def impedance_deck(bench, vbat, vgdc, frequency):
    return "\n".join(["impedance at the settled bias"] + circuit(bench, "dc %g" % vbat, vgdc) + [
        ".control",
        "set num_threads=1",
        "op",
        'echo "vreg_v = $&v(vreg)"',
        "let ibias = 1e9 * @n.xxo.xcore.xm1.nsg13_hv_nmos[ids]",
        'echo "ibias_na = $&ibias"',
        "ac lin 1 %.6f %.6f" % (frequency, frequency),
        "let z = v(xi, xo) / (-i(vtest))",
        "let reactance = imag(z)",
        "let resistance = real(z)",
        'echo "reactance = $&reactance"',
        'echo "resistance = $&resistance"',
        ".endc",
        ".end",
    ]) + "\n"


def oscillation_frequency(lm, cm, reactance, guess):
    """Solve w Lm - 1/(w Cm) = -X for the frequency at which the loop's phase closes."""
    omega = 2 * math.pi * guess
    for _ in range(5):
        omega = math.sqrt((1 - reactance * omega * cm) / (lm * cm))
    return omega / (2 * math.pi)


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
            reading = bench.trial(current, name="bias_%d" % index, battery="dc %g" % vbat)
            vgdc = reading.mean("v(xtop.vgdc)")
            log = spice.run(impedance_deck(bench, vbat, vgdc, bench.frequency), folder,
                            "impedance_%d" % index)
            vreg = spice.log_value(log, "vreg_v")
            ibias = spice.log_value(log, "ibias_na")
            transient.require_live(vreg, ibias, "impedance_%d" % index)
            reactance = spice.log_value(log, "reactance")
            frequency = oscillation_frequency(bench.lm, bench.cm, reactance, bench.frequency)
            frequencies.append(frequency)
            print("vbat %.2f V: vgdc %.4f V, X %.1f kOhm, f %.4f Hz"
                  % (vbat, vgdc, reactance / 1e3, frequency), flush=True)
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
