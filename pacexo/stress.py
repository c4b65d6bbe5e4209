"""Largest gate and drain voltages of every MOS device over power-down, wake-up and power-on."""

import os
import pathlib
import sys

import numpy as np

from pacexo import measure, spice, transient

DEVICES = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}


def read_subcircuits(paths):
    """Subcircuit bodies by name, with continuation lines joined."""
    subcircuits = {}
    current = None
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                ports = [w.lower() for w in words[2:] if "=" not in w]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                subcircuits[current][1].append([w.lower() for w in words])
    return subcircuits


def flatten(subcircuits, name, path, nodes, found):
    """Collect (device path, kind, drain, gate, source) with ngspice's node names."""
    ports, instances = subcircuits[name]
    mapping = dict(zip(ports, nodes))

    def node(local):
        if local in ("0", "gnd"):
            return "0"
        return mapping.get(local, "%s.%s" % (path, local) if path else local)

    for words in instances:
        positional = [w for w in words[1:] if "=" not in w]
        model, terminals = positional[-1], positional[:-1]
        instance = "%s.%s" % (path, words[0]) if path else words[0]
        if model in DEVICES:
            drain, gate, source = (node(t) for t in terminals[:3])
            found.append((instance, DEVICES[model], drain, gate, source))
        elif model in subcircuits:
            flatten(subcircuits, model, instance, [node(t) for t in terminals], found)
    return found


def sequence_deck():
    """Battery ramp with pd high, release, a 50 us pd pulse, then run on."""
    pd = "pwl(0 0 0.1m {vdd} 1m {vdd} 1.00001m 0 4m 0 4.00001m {vdd} 4.05m {vdd} 4.05001m 0)"
    text = transient.deck("stress", "pwl(0 0 0.1m {vdd})", pd, 7e-3, transient.MAX_STEP_S)
    return text.replace("save %s" % " ".join(transient.VECTORS), "save all")


def main(argv):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/stress"))
    files = [os.environ["SIGNOFF_NETLIST"]] + [transient.ROOT / level for level in transient.LEVELS]
    devices = flatten(read_subcircuits(files), "pacexo", "xtop",
                      ["vbat", "0", "pd", "xi", "xo", "clk"], [])
    if not devices:
        print("stress failed: no MOS device found in the netlist", file=sys.stderr)
        return 1
    try:
        text = sequence_deck().replace("wrdata record.txt %s" % " ".join(transient.VECTORS), "wrdata record.txt all")
        (folder / "record.txt").unlink(missing_ok=True)
        spice.run_robust(text, folder, "stress", transient.OPTION_SETS)
        table = spice.read_table(folder / "record.txt", [])
    except (spice.SimulationError, measure.MeasureError) as error:
        print("stress failed: %s" % error, file=sys.stderr)
        return 1
    zero = np.zeros_like(table["time"])

    def voltage(node):
        if node == "0":
            return zero
        key = "v(%s)" % node
        if key in table:
            return table[key]
        if node in table:
            return table[node]
        raise KeyError(node)

    worst = {"hv": (0.0, ""), "lv": (0.0, "")}
    try:
        for instance, kind, drain, gate, source in devices:
            d, g, s = voltage(drain), voltage(gate), voltage(source)
            peak = max(np.abs(g - s).max(), np.abs(g - d).max(), np.abs(d - s).max())
            if peak > worst[kind][0]:
                worst[kind] = (float(peak), instance)
    except KeyError as error:
        print("stress failed: node %s not in the record" % error, file=sys.stderr)
        return 1
    print("devices checked: %d" % len(devices))
    print("worst hv device %s, worst lv device %s" % (worst["hv"][1], worst["lv"][1]))
    print("hv_max_v = %.4f" % worst["hv"][0])
    print("lv_max_v = %.4f" % worst["lv"][0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
