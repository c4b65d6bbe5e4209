"""The crystal fixture rings down at 2 Lm/Rm with the steady bench's method and step."""

import pathlib

import numpy as np
import pytest

from pacexo import measure, spice, steady

ROOT = pathlib.Path(__file__).resolve().parent.parent
RM, LM, CM = 80e3, 3.93e3, 6.0e-15
PUMP_CYCLES = 3


def test_ring_down(tmp_path):
    frequency = 32794.0
    deck = "\n".join([
        "crystal ring-down",
        ".param xtal_rm=%g xtal_lm=%g xtal_cm=%g xtal_c0=1.5e-12 xtal_cpad=1e-12" % (RM, LM, CM),
        ".param pump_v=10 pump_f=%g pump_cycles=%d pump_delay=0" % (frequency, PUMP_CYCLES),
        ".include %s" % (ROOT / "benches" / "crystal.inc"),
        "cload_xi xi 0 6p",
        "cload_xo xo 0 6p",
        "rleak_xi xi 0 1e13",
        "rleak_xo xo 0 1e13",
        spice.SHUNT,
        ".option method=trap reltol=1e-4",
        ".tran %g 6m 0 %g" % (steady.FINAL_STEP_S, steady.FINAL_STEP_S),
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "linearize v(xi) i(vmot)",
        "wrdata ring.txt v(xi) i(vmot)",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, tmp_path, "ring")
    table = spice.read_table(tmp_path / "ring.txt", ["i(vmot)"])
    time, current = table["time"], table["i(vmot)"]
    late = time > 0.5e-3
    edges = measure.crossings(time[late], current[late], 0.0)
    centres, amplitudes = [], []
    for start in range(0, edges.size - 11, 10):
        window = edges[start:start + 11]
        centres.append(window.mean())
        amplitudes.append(measure.amplitude(time, current, window))
    slope, _ = np.polyfit(centres, np.log(amplitudes), 1)
    assert -1 / slope == pytest.approx(2 * LM / RM, rel=0.01)
    # and it rings at the pulled resonance: Cm in series with C0 and the two pin loads
    load = 1.5e-12 + 0.5 * (6e-12 + 1e-12)
    expected = 1 / (2 * np.pi * np.sqrt(LM * CM)) * np.sqrt(1 + CM / load)
    measured = (edges.size - 1) / (edges[-1] - edges[0])
    assert measured == pytest.approx(expected, rel=1e-4)
