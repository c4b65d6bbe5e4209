"""Exit status of the command benches"""

import pytest

from pacexo import line, model_bench, ripple, spice, steady


class DeadBench:
    """A bench whose first simulation fails, as a dead operating point does."""

    def __init__(self, levels, folder):
        self.folder = folder

    def operating_point(self, battery="dc {vdd}"):
        raise spice.SimulationError("op: the operating point is not live")


@pytest.fixture
def dead_bench(monkeypatch):
    # Replace the simulator with a failing bench and give each corner value
    monkeypatch.setattr(steady, "Bench", DeadBench)
    for name, value in (("SIGNOFF_VBAT_MIN", "1.8"), ("SIGNOFF_VBAT_MAX", "3.6"),
                        ("SIGNOFF_RIPPLE_VPP", "0.1"), ("SIGNOFF_RIPPLE_HZ", "1e6"),
                        ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)


@pytest.mark.parametrize("bench", [steady, ripple, line, model_bench])
def test_a_failed_simulation_fails_the_bench(dead_bench, bench, capsys):
    status = bench.main(["bench", "spice/regulator.sp", "spice/pacexo.sp"])
    output = capsys.readouterr()
    assert status != 0
    assert "operating point is not live" in output.err
    assert " = " not in output.out
