#!/usr/bin/env python3
"""clock_ok counter bench in Icarus"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "clock_ok_counter.sv"
BENCH = ROOT / "benches" / "logic" / "clock_ok_counter_tb.sv"
TOP = "clock_ok_counter"

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [CELLS / "verilog" / "sg13g2_udp.v", CELLS / "verilog" / "sg13g2_stdcell.v"]

SUMMARY = re.compile(
    r"^summary: (\d+) cases, (\d+) checks, (\d+) failures, (\d+) reset unknowns$", re.M)

# A cell instance in Yosys's netlist: type, name and pin list
CELL = re.compile(r"^[ \t]+(\S+)[ \t]+(\S+)\s*\((.*?)\);", re.M | re.S)
STORAGE = re.compile(r"sg13g2_(s?df|dl)")


class BenchError(RuntimeError):
    pass


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-10:]
        raise BenchError("%s exited with %d:\n%s" % (command[0], result.returncode, "\n".join(tail)))


def synthesise(work):
    netlist = work / "clock_ok_counter_gates.v"
    script = "; ".join([
        "read_slang %s" % RTL,
        "synth -top %s -flatten" % TOP,
        "dfflibmap -liberty %s" % LIBERTY,
        "abc -liberty %s" % LIBERTY,
        "opt_clean",
        "write_verilog -noattr -noexpr %s" % netlist,
    ])

    # abc writes its scratch files under TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    run(["yosys", "-q", "-p", script], work / "synth.log", env)

    # Refuse a netlist with cells that the kit's models do not hold
    cells = CELL.findall(netlist.read_text())
    if not cells:
        raise BenchError("the synthesised netlist has no cells")
    unmapped = sorted({kind for kind, _, _ in cells if not kind.startswith("sg13g2_")})
    if unmapped:
        raise BenchError("unmapped cells in the netlist: %s" % ", ".join(unmapped))

    # List every flip-flop output for the reset test
    outputs = []
    for kind, instance, pins in cells:
        if STORAGE.match(kind):
            if ".Q(" not in pins:
                raise BenchError("flip-flop %s has no Q connection" % instance)
            name = instance + " " if instance.startswith("\\") else instance
            outputs.append("dut.%s.Q" % name)
    if not outputs:
        raise BenchError("the synthesised netlist has no flip-flops")
    (work / "gate_state.svh").write_text("`define STATE_BITS {%s}\n" % ", ".join(outputs))
    print("gates: %d cells from Yosys, %d of them flip-flops" % (len(cells), len(outputs)), flush=True)
    return netlist


def simulate(work, name, sources, options=()):
    binary = work / (name + ".vvp")
    log = work / (name + ".log")
    compile_log = work / (name + "_compile.log")
    run(["iverilog", "-g2012", *options, "-o", str(binary)] + [str(path) for path in sources],
        compile_log)

    # Icarus before version 13 leaves the flip-flops' delayed clock and data undriven
    if "will not be driven" in compile_log.read_text(errors="replace"):
        raise BenchError("%s: this Icarus leaves the cell models' delayed signals undriven; "
                         "version 13 or later is needed" % name)
    run(["vvp", "-n", str(binary)], log)

    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith(("case ", "FAIL", "UNKNOWN", "summary")):
            print("%s: %s" % (name, line), flush=True)
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError("%s ended without its summary" % name)
    cases, checks, failures, unknowns = (int(value) for value in found[0])
    if cases == 0 or checks == 0:
        raise BenchError("%s checked nothing" % name)
    return checks, failures, unknowns


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    # Check tools and kit files
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError("missing tool: %s" % tool)
    for path in [RTL, BENCH, LIBERTY] + CELL_MODELS:
        if not path.is_file():
            raise BenchError("missing file: %s" % path)

    print("rtl: compiling and running", flush=True)
    rtl = simulate(work, "rtl", [BENCH, RTL])

    print("gates: synthesising with the typical library", flush=True)
    netlist = synthesise(work)
    gates = simulate(work, "gates", [BENCH, netlist] + CELL_MODELS,
                     ["-DGATE_STATE", "-I", str(work)])

    # Both runs drive the same stimulus, so they make the same number of checks
    if rtl[0] != gates[0]:
        raise BenchError("rtl made %d checks and gates %d" % (rtl[0], gates[0]))

    print("failures = %d" % (rtl[1] + gates[1]))
    print("reset_unknowns = %d" % (rtl[2] + gates[2]))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print("logic bench: %s" % error, file=sys.stderr)
        sys.exit(1)
