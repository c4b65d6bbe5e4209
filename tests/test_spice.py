"""Reading simulator output, good and bad."""

import pytest

from pacexo import spice


def write(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, " time v(xi) i(vmot)\n 0 0.5 1e-9\n 1e-6 0.6 2e-9\n 2e-6 0.7 3e-9\n")
    table = spice.read_table(path, ["v(xi)", "i(vmot)"])
    assert list(table["v(xi)"]) == [0.5, 0.6, 0.7]


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no simulator output"):
        spice.read_table(tmp_path / "none.txt", ["v(xi)"])


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, " time v(xi)\n 0 0.5\n 1e-6 0.6x\n 2e-6 0.7\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.read_table(path, ["v(xi)"])


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path, " time v(xi)\n 0 0.5\n 1e-6 0.6\n 2e-6 0.7\n")
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_table(path, ["v(xo)"])


def test_nan_fails(tmp_path):
    path = write(tmp_path, " time v(xi)\n 0 0.5\n 1e-6 nan\n 2e-6 0.7\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["v(xi)"])


def test_log_value():
    log = "Circuit: x\nreactance = -1.234e+05\nother = 2\n"
    assert spice.log_value(log, "reactance") == -1.234e5
    with pytest.raises(spice.SimulationError):
        spice.log_value(log, "resistance")
