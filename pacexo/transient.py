"""Transient benches of the whole macro: wake-up and power-on."""

import os
import pathlib
import sys

import numpy as np

from pacexo import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ["spice/regulator.sp", "spice/xo_core.sp", "spice/pacexo.sp"]
CORE = "@n.xtop.xxo.xcore.xm1.nsg13_hv_nmos[ids]"
REFERENCE = "@n.xtop.xregulator.xref.xm1.nsg13_hv_nmos[ids]"
# The rail is up, and the operating point live, above this (and the start-up bias above
# LIVE_BIAS_NA). The Python benches use these two; the decks rneg, regloop and bufloop hold
# the same values in ngspice.
LIVE_RAIL_V = 1.0
LIVE_BIAS_NA = 10.0
# Integration settings, tried in this order (see spice.run_robust): Gear's damping, KLU's
# pivoting and a 10 uV vntol for the microvolt nodes; then damped trapezoidal rules and Gear
# with Sparse 1.3 or looser tolerances.  These benches judge rails and bias currents, not the
# crystal's phase.
OPTION_SETS = (
    ".option method=gear reltol=1e-4 klu vntol=1e-5",
    ".option method=trap xmu=0.2 trtol=1 reltol=1e-4 klu vntol=1e-5",
    ".option method=gear reltol=1e-4 vntol=1e-5",
    ".option method=trap xmu=0.3 reltol=1e-4 vntol=1e-5",
    ".option method=gear reltol=1e-3 klu vntol=1e-5 abstol=1e-11",
)
# 2 us steps stall ngspice on a 10 us battery ramp at ss (doc/failures.rst); 0.5 us does not
MAX_STEP_S = 0.5e-6
VECTORS = ["v(xtop.vreg)", "v(xtop.amp_ok)", "i(vbat_source)", "v(pd)", CORE, REFERENCE]


def deck(title, battery, pd_drive, stop, step):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise spice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
    lines = [title, ".include %s" % header, ".include %s" % netlist]
    lines += [".include %s" % (ROOT / level) for level in LEVELS]
    lines += [
        ".param pump_v=0 pump_f=32768 pump_cycles=1 pump_delay=0",
        ".include %s" % (ROOT / "benches" / "crystal.inc"),
        "vbat_source supply 0 %s" % battery,
        "rbat supply vbat 10",
        "vpd_source pd_drive 0 %s" % pd_drive,
        "rpd pd_drive pd 1k",
        "xtop vbat 0 pd xi xo clk pacexo",
        "cclk clk 0 {cload_clk}",
        spice.OPTIONS_MARK,
        ".tran %g %g 0 %g" % (step, stop, step),
        ".control",
        "set num_threads=1",
        "save %s" % " ".join(VECTORS),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "wrdata record.txt %s" % " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def require_live(vreg, ibias, name):
    """Fail unless the rail and the core's start-up bias of an operating point are up."""
    if vreg < LIVE_RAIL_V or ibias < LIVE_BIAS_NA:
        raise spice.SimulationError("%s: the operating point is not live (vreg %.3f V, start-up "
                                    "bias %.3g nA)" % (name, vreg, ibias))


def record(text, name):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/" + name))
    (folder / "record.txt").unlink(missing_ok=True)
    spice.run_robust(text, folder, name, OPTION_SETS)
    table = spice.read_table(folder / "record.txt", [])
    renamed = {}
    for key, value in table.items():
        renamed["core" if "xcore" in key else "reference" if ".xref." in key else key] = value
    for key in ("v(xtop.vreg)", "i(vbat_source)", "core", "reference"):
        if key not in renamed:
            raise spice.SimulationError("%s: vector %s missing" % (name, key))
    return renamed


def wakeup():
    """pd released at 0.1 ms, then a 50 us pd pulse at 5 ms; 10 ms in all."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    release, pulse, pulse_end, stop = 0.1e-3, 5.0e-3, 5.05e-3, 10.0e-3
    pd = "pwl(0 {vdd} %g {vdd} %g 0 %g 0 %g {vdd} %g {vdd} %g 0)" % (
        release, release + 10e-9, pulse, pulse + 10e-9, pulse_end, pulse_end + 10e-9)
    table = record(deck("wake-up", "dc {vdd}", pd, stop, MAX_STEP_S), "wakeup")
    time, vreg, core = table["time"], table["v(xtop.vreg)"], table["core"]
    reference = table["reference"]
    settle = [
        measure.settle_time(time, vreg, release, pulse - 0.1e-3),
        measure.settle_time(time, vreg, pulse_end, stop),
    ]
    bias = [
        measure.settle_time(time, core, release, pulse - 0.1e-3),
        measure.settle_time(time, core, pulse_end, stop),
    ]
    result = {
        "vreg_settle_ms": max(settle) * 1e3,
        "vreg_settle_pulse_ms": settle[1] * 1e3,
        "ibias_settle_ms": max(bias) * 1e3,
        "ibias_settle_pulse_ms": bias[1] * 1e3,
        "ibias_na": float(np.interp(stop, time, core)) * 1e9,
        "iref_na": float(np.interp(stop, time, reference)) * 1e9,
        "vreg_peak_v": float(vreg.max()),
        "vreg_v": float(np.interp(stop, time, vreg)),
    }
    # amp_ok is a level of the regulated rail: with the rail down it has none, and the
    # row is left without a figure rather than given a ratio of two small voltages
    if result["vreg_v"] >= LIVE_RAIL_V:
        result["amp_ok_level"] = float(np.interp(stop, time, table["v(xtop.amp_ok)"]) / result["vreg_v"])
    else:
        print("the rail is down (%.3f V): amp_ok has no level" % result["vreg_v"], file=sys.stderr)
    return result


def poweron():
    """Battery ramps of 10 us and 10 ms with pd low; the worse of the two."""
    results = []
    for ramp in (10e-6, 10e-3):
        stop = ramp + 8e-3
        battery = "pwl(0 0 %g {vdd})" % ramp
        table = record(deck("power-on", battery, "dc 0", stop, MAX_STEP_S), "poweron")
        time = table["time"]
        results.append({
            "ibias_na": float(np.interp(stop, time, table["core"])) * 1e9,
            "iref_na": float(np.interp(stop, time, table["reference"])) * 1e9,
            "vreg_peak_v": float(table["v(xtop.vreg)"].max()),
        })
        print("ramp %g s: %s" % (ramp, results[-1]), flush=True)
    return {
        "ibias_na": min(r["ibias_na"] for r in results),
        "iref_na": min(r["iref_na"] for r in results),
        "vreg_peak_v": max(r["vreg_peak_v"] for r in results),
    }


def main(argv):
    benches = {"wakeup": wakeup, "poweron": poweron}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: python3 -m pacexo.transient wakeup|poweron", file=sys.stderr)
        return 2
    try:
        result = benches[argv[1]]()
    except (spice.SimulationError, measure.MeasureError, KeyError) as error:
        print("%s failed: %s" % (argv[1], error), file=sys.stderr)
        return 1
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
