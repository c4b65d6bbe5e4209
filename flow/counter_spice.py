"""Routed counter as a SPICE block"""

import pathlib
import re
import subprocess
import sys

PORTS = ["clk", "rst_n", "amp_ok", "clock_ok", "VDD", "VSS"]
TOP = "clock_ok_counter"


def run(command, log):
    print("running %s" % command[0], flush=True)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.exit("%s failed, see %s" % (command[0], log))


def cell_pins(kit_spice):
    """Pin order of every subcircuit in the kit's cell netlist."""
    pins = {}
    for line in kit_spice.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: counter_spice.py FINAL.odb KIT.spice OUT.spice")
    database, kit_spice, out = (pathlib.Path(arg).resolve() for arg in argv[1:])
    work = out.parent / (TOP + "_netlist")
    work.mkdir(parents=True, exist_ok=True)

    # Write the routed netlist with its supply pins
    verilog = work / "routed.v"
    script = work / "write.tcl"
    script.write_text("read_db %s\nwrite_verilog -include_pwr_gnd %s\n" % (database, verilog))
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], work / "openroad.log")

    # Declare each kit cell with its SPICE pin order, so that write_spice keeps it
    pins = cell_pins(kit_spice)
    used = sorted(set(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", verilog.read_text(), re.M)))
    missing = [cell for cell in used if cell not in pins]
    if not used or missing:
        sys.exit("cells not in the kit's netlist: %s" % (missing or "none used"))
    stubs = work / "cells.v"
    stubs.write_text("".join("(* blackbox *)\nmodule %s(%s);\n%s\nendmodule\n"
                             % (cell, ", ".join(pins[cell]),
                                "\n".join("  inout %s;" % pin for pin in pins[cell]))
                             for cell in used))

    # Map to instances of the kit's cells
    body = work / "body.sp"
    run(["yosys", "-q", "-p", "read_verilog -lib %s; read_verilog %s; hierarchy -top %s; "
         "write_spice %s" % (stubs, verilog, TOP, body)], work / "yosys.log")

    lines = [line for line in body.read_text().splitlines()
             if line.strip() and not line.startswith("*")]
    instances = [line.split() for line in lines]
    for words in instances:
        if not words[0].upper().startswith("X") or words[-1] not in pins:
            sys.exit("unexpected line in the write_spice output: %s" % " ".join(words))
        if len(words) - 2 != len(pins[words[-1]]):
            sys.exit("pin count of %s differs from the kit's" % " ".join(words))
    nets = {net for words in instances for net in words[1:-1]}
    if not set(PORTS) <= nets:
        sys.exit("ports not connected: %s" % sorted(set(PORTS) - nets))

    header = ["* clock_ok counter, routed by the stock flow, in the kit's cells",
              "* Written by flow/counter_spice.py; do not edit.",
              ".subckt %s %s" % (TOP, " ".join(PORTS))]
    out.write_text("\n".join(header + lines + [".ends %s" % TOP]) + "\n")
    logic = sum(1 for words in instances if not words[-1].startswith("sg13g2_fill"))
    print("%s: %d cells, %d of them fill" % (out.name, len(instances), len(instances) - logic))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
