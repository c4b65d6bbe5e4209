"""Every device of the regulator's schematics lies inside the kit's model range."""

import pathlib
import re

import pytest

BLOCKS = pathlib.Path(__file__).resolve().parent.parent / "blocks"
REGULATOR = ["ptat_ref", "vref", "reg_amp", "reg_pass", "pd_ctrl"]
# Channel length in um, lower and upper, and the width of one finger
LENGTH = {"sg13_lv_nmos": (0.13, 10), "sg13_lv_pmos": (0.13, 10),
          "sg13_hv_nmos": (0.45, 10), "sg13_hv_pmos": (0.13, 10)}
WIDTH = (0.15, 10)


def microns(text):
    scale = {"u": 1.0, "n": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def devices(block):
    pattern = re.compile(r"C \{sg13g2_pr/(sg13_[hl]v_[np]mos)\.sym\} .* \{(.*)\}")
    for line in (BLOCKS / (block + ".sch")).read_text().splitlines():
        match = pattern.match(line)
        if match:
            props = dict(item.split("=", 1) for item in match.group(2).split())
            yield match.group(1), props


def out_of_range(model, props):
    length = microns(props["l"])
    finger = microns(props["w"]) / int(props.get("ng", "1"))
    low, high = LENGTH[model]
    problems = []
    if not low - 1e-9 <= length <= high + 1e-9:
        problems.append("L = %g um" % length)
    if not WIDTH[0] - 1e-9 <= finger <= WIDTH[1] + 1e-9:
        problems.append("W per finger = %g um" % finger)
    if props.get("m", "1") != "1":
        problems.append("m = %s" % props["m"])
    return problems


@pytest.mark.parametrize("block", REGULATOR)
def test_devices_inside_model_range(block):
    found = list(devices(block))
    assert found, "no MOS device read from %s" % block
    bad = ["%s: %s" % (props["name"], ", ".join(out_of_range(model, props)))
           for model, props in found if out_of_range(model, props)]
    assert not bad, "%s: %s" % (block, "; ".join(bad))


def test_range_check_catches_long_and_wide_devices():
    assert out_of_range("sg13_lv_pmos", {"w": "0.15u", "l": "50u", "ng": "1", "m": "1"})
    assert out_of_range("sg13_hv_pmos", {"w": "12u", "l": "1u", "ng": "1", "m": "1"})
    assert not out_of_range("sg13_hv_pmos", {"w": "12u", "l": "1u", "ng": "2", "m": "1"})
    assert out_of_range("sg13_hv_nmos", {"w": "1u", "l": "0.3u", "ng": "1", "m": "1"})
