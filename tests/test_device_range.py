"""Every MOS device of the macro inside the kit's model range."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ["ptat_ref", "vref", "reg_amp", "reg_pass", "pd_ctrl", "pierce_core", "amp_ctrl",
          "lpf_buffer", "out_stage"]
LEVELS = ["spice/regulator.sp", "spice/xo_core.sp", "spice/pacexo.sp"]
# The kit's MOS parameter files hold their models from these lengths to 10 um, and widths
# (each finger) from 0.15 to 10 um.
MIN_LENGTH_UM = {"sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13, "sg13_hv_nmos": 0.45,
                 "sg13_hv_pmos": 0.4}
MAX_LENGTH_UM = 10.0
WIDTH_UM = (0.15, 10.0)
SCALE = {"": 1e-6, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def microns(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([unmp]?)", text.strip().lower())
    if not match:
        raise ValueError("unreadable size %r" % text)
    number, unit = match.groups()
    return float(number) * (SCALE[unit] if unit else 1e6)


def devices(path):
    """Yield (line, model, w_um per finger, l_um) of every MOS instance in a netlist."""
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word in MIN_LENGTH_UM), None)
        if model is None:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        fingers = int(float(sizes.get("ng", "1")))
        yield line.strip(), model, microns(sizes["w"]) / fingers, microns(sizes["l"])


def netlists():
    paths = [ROOT / "build" / "spice" / (cell + ".spice") for cell in LEAVES]
    return paths + [ROOT / level for level in LEVELS]


@pytest.mark.parametrize("path", netlists(), ids=lambda path: path.name)
def test_devices_in_model_range(path):
    assert path.is_file(), "%s is missing: run make netlist first" % path
    print("checking %s" % path.name)
    outside = []
    for line, model, width, length in devices(path):
        if not MIN_LENGTH_UM[model] - 1e-9 <= length <= MAX_LENGTH_UM + 1e-9:
            outside.append("L %.3g um: %s" % (length, line))
        if not WIDTH_UM[0] - 1e-9 <= width <= WIDTH_UM[1] + 1e-9:
            outside.append("W %.3g um: %s" % (width, line))
    assert not outside, "devices out of the model range:\n" + "\n".join(outside)


def test_reader_sees_every_size():
    line = "XM1 d g s b sg13_hv_nmos w=24u l=0.3u ng=2 m=1"
    path = ROOT / "build" / "range_case.spice"
    path.parent.mkdir(exist_ok=True)
    path.write_text(line + "\n")
    assert list(devices(path)) == [(line, "sg13_hv_nmos", 12.0, 0.3)]
    path.unlink()
