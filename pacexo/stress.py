"""Largest gate and drain voltages of every MOS device in the stress bench's records."""

import os
import pathlib
import sys

import numpy as np

DEVICES = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
RECORDS = ("sequence.txt", "poweron.txt")


class StressError(RuntimeError):
    pass


def read_lines(path, seen=None):
    """Lines of a deck with continuations joined and includes followed."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise StressError("%s: no such file" % path)
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        words = raw.split()
        if words and words[0].lower() == ".include":
            name = os.path.expandvars(words[1].strip("'\""))
            lines += read_lines(path.parent / name, seen)
        else:
            lines.append(raw)
    return lines


def read_circuit(lines):
    """Subcircuits by name (ports, instances) and the top level's instances."""
    subcircuits, top = {}, []
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subcircuits[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (subcircuits[current][1] if current else top).append([w.lower() for w in words])
    return subcircuits, top


def flatten(subcircuits, instances, path, mapping, found):
    """Collect (device, kind, drain, gate, source) with ngspice's node names."""

    def node(local):
        if local in ("0", "gnd"):
            return "0"
        if local in mapping:
            return mapping[local]
        return "%s.%s" % (path, local) if path else local

    for words in instances:
        positional = [w for w in words[1:] if "=" not in w]
        model, terminals = positional[-1], positional[:-1]
        name = "%s.%s" % (path, words[0]) if path else words[0]
        if model in DEVICES:
            drain, gate, source = (node(t) for t in terminals[:3])
            found.append((name, DEVICES[model], drain, gate, source))
        elif model in subcircuits:
            ports, body = subcircuits[model]
            flatten(subcircuits, body, name, dict(zip(ports, [node(t) for t in terminals])), found)
    return found


def read_record(path):
    """Node voltages of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StressError("%s: no simulator output" % path)
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise StressError("%s: unreadable line (%s)" % (path, error))
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise StressError("%s: %d columns under %d names" % (path, data.shape[1], len(header)))
    if not np.all(np.isfinite(data)):
        raise StressError("%s: output holds nan or inf" % path)
    table = {}
    for column, name in enumerate(header[1:], start=1):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        table[name] = data[:, column]
    return table


def worst(devices, table):
    """Largest |VGS|, |VGD| or |VDS| for each kind, with the device that has it."""
    length = len(next(iter(table.values())))
    zero = np.zeros(length)

    def voltage(name):
        if name == "0":
            return zero
        if name not in table:
            raise StressError("node %s is not in the record" % name)
        return table[name]

    result = {}
    for name, kind, drain, gate, source in devices:
        d, g, s = voltage(drain), voltage(gate), voltage(source)
        peak = float(max(np.abs(g - s).max(), np.abs(g - d).max(), np.abs(d - s).max()))
        if kind not in result or peak > result[kind][0]:
            result[kind] = (peak, name)
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        subcircuits, top = read_circuit(read_lines(folder / "run.sp"))
        devices = flatten(subcircuits, top, "", {}, [])
        kinds = {kind for _, kind, _, _, _ in devices}
        if kinds != {"hv", "lv"}:
            raise StressError("the deck holds no %s device" % " or ".join(sorted({"hv", "lv"} - kinds)))
        print("devices checked: %d" % len(devices), flush=True)
        overall = {}
        for record in RECORDS:
            print("reading %s" % record, flush=True)
            for kind, (peak, name) in worst(devices, read_record(folder / record)).items():
                print("  worst %s device %s: %.4f V" % (kind, name, peak), flush=True)
                if kind not in overall or peak > overall[kind][0]:
                    overall[kind] = (peak, name)
    except StressError as error:
        print("stress failed: %s" % error, file=sys.stderr)
        return 1
    print("hv_max_v = %.4f" % overall["hv"][0])
    print("lv_max_v = %.4f" % overall["lv"][0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
