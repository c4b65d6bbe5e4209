"""Pins of the macro's SPICE and of the counter's two views."""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MACRO_PINS = ["vbat", "vss", "pd", "xi", "xo", "clk", "clock_ok"]


def subckt_pins(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word.lower() for word in words[2:]]
    raise AssertionError("%s defines no subcircuit %s" % (path.name, name))


def instances(path, model):
    return [line.split() for line in path.read_text().splitlines()
            if line[:1].lower() == "x" and line.split()[-1] == model]


def test_macro_has_every_pin():
    assert subckt_pins(ROOT / "spice" / "pacexo.sp", "pacexo") == MACRO_PINS


def test_macro_holds_the_counter():
    counters = instances(ROOT / "spice" / "pacexo.sp", "clock_ok_counter")
    assert len(counters) == 1
    assert counters[0][1:5] == ["clk", "rst_n", "amp_ok", "clock_ok"]


@pytest.mark.parametrize("name", ["counter_load.sp"])
def test_stand_ins_have_the_routed_counter_pins(name):
    routed = ROOT / "build" / "spice" / "clock_ok_counter.spice"
    assert routed.is_file(), "%s is missing: run make netlist first" % routed
    stand_in = ROOT / "spice" / name
    assert subckt_pins(stand_in, "clock_ok_counter") == subckt_pins(routed, "clock_ok_counter")


def test_missing_subckt_fails(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(AssertionError, match="no subcircuit"):
        subckt_pins(path, "pacexo")
