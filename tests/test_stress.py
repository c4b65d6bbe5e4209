"""Device stress from the stress bench's records."""

import numpy as np
import pytest

from pacexo import stress

DECK = """stress test deck
.subckt pair a b c
xn a b c c sg13_hv_nmos w=1u l=1u ng=1 m=1
xp m b c a sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends
.subckt top x y
xi x y inner pair
.ends
xt vbat pd top
.end
"""


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(["time"] + ["v(%s)" % name for name in names[1:]])]
    lines += [" ".join("%.6e" % value for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def devices(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    subcircuits, top = stress.read_circuit(stress.read_lines(tmp_path / "run.sp"))
    return stress.flatten(subcircuits, top, "", {}, [])


def test_flatten_names_nodes_as_ngspice_does(tmp_path):
    found = devices(tmp_path)
    assert ("xt.xi.xn", "hv", "vbat", "pd", "xt.inner") in found
    assert ("xt.xi.xp", "lv", "xt.xi.m", "pd", "xt.inner") in found


def test_worst_of_known_waveforms(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    record = tmp_path / "sequence.txt"
    write_record(record, {"time": time, "vbat": np.full(11, 3.0), "pd": np.linspace(1, 2, 11),
                          "xt.inner": np.full(11, 0.5), "xt.xi.m": np.full(11, 1.0)})
    result = stress.worst(devices(tmp_path), stress.read_record(record))
    # hv: VDS = 3.0 - 0.5; lv: VGS = 2.0 - 0.5 at the end
    assert result["hv"] == (pytest.approx(2.5), "xt.xi.xn")
    assert result["lv"] == (pytest.approx(1.5), "xt.xi.xp")


def test_worst_picks_the_larger_in_both_orders(tmp_path):
    time = np.linspace(0, 1e-3, 5)
    found = devices(tmp_path)
    low = {"time": time, "vbat": np.full(5, 1.0), "pd": np.full(5, 1.0), "xt.inner": np.full(5, 0.0),
           "xt.xi.m": np.full(5, 0.0)}
    high = dict(low, vbat=np.array([1.0, 1.0, 2.2, 1.0, 1.0]))
    for first, second in ((low, high), (high, low)):
        peaks = []
        for index, columns in enumerate((first, second)):
            record = tmp_path / ("record%d.txt" % index)
            write_record(record, columns)
            peaks.append(stress.worst(found, stress.read_record(record))["hv"][0])
        assert max(peaks) == pytest.approx(2.2)


def test_missing_node_fails(tmp_path):
    record = tmp_path / "sequence.txt"
    write_record(record, {"time": np.linspace(0, 1, 3), "vbat": np.ones(3)})
    with pytest.raises(stress.StressError):
        stress.worst(devices(tmp_path), stress.read_record(record))


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "sequence.txt"
    record.write_text("time v(vbat)\n0 1\n1e-3 abc\n")
    with pytest.raises(stress.StressError):
        stress.read_record(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(stress.StressError):
        stress.read_record(tmp_path / "poweron.txt")
