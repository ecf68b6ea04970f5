#!/usr/bin/env python3
"""Runs the trim register's Icarus benches on the RTL and on the routed gate netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("logic/akb_trim.sv")
BENCHES = {
    "akb_trim_tb": ["failures", "checks"],
    "akb_trim_reset_tb": ["unknowns", "unknown_checks"],
}
OUT = Path("build/logic/sim")
MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
COMPILE = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]


class BenchError(Exception):
    pass


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise BenchError(f"{command[0]} exited {result.returncode} (log {log}):\n{tail}")


def counts(log, names):
    text = Path(log).read_text()
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{log}: expected one line '{name} = N', found {len(values)}")
        found[name] = int(values[0])
    return found


def route(folder):
    # The whole flow, again on every run and in a folder of its own, so that
    # the gate runs judge the routed netlist that the IP simulates and a
    # patched RTL is never judged by an older one.
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "akb_trim.v"
    run([sys.executable, "logic/flow.py", "--work", str(folder / "flow"), "--netlist", str(netlist), "--netlist-only"],
        folder / "flow.log")
    if not netlist.is_file() or "sky130_fd_sc_hd__" not in netlist.read_text():
        raise BenchError(f"the flow left no routed netlist of kit cells at {netlist}")
    return netlist


def run_benches(folder, design, defines=()):
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for bench, names in BENCHES.items():
        program = folder / f"{bench}.vvp"
        run(COMPILE + list(defines) + ["-o", str(program)] + [str(path) for path in design]
            + [f"logic/{bench}.sv"], folder / f"{bench}.compile.log")
        log = folder / f"{bench}.log"
        run(["vvp", "-n", str(program)], log)
        figures.update(counts(log, names))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="gate netlist to run instead of a fresh flow run on the RTL")
    parser.add_argument("--rtl-only", action="store_true", help="leave out the gate-level runs")
    arguments = parser.parse_args()

    try:
        tools = ["iverilog", "vvp"] + ([] if arguments.rtl_only or arguments.netlist else ["yosys", "openroad"])
        missing = [tool for tool in tools if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"missing tool: {' '.join(missing)}")
        if not RTL.is_file():
            raise BenchError(f"no {RTL}; run from the project's root")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root or not os.path.isdir(os.path.join(pdk_root, MODELS)):
            raise BenchError("PDK_ROOT is not set or holds no sky130_fd_sc_hd Verilog models")

        # The kit's functional models, for the RTL's clock gate as well, with
        # a 1 ns clock-to-output on every kit flop
        models = Path(pdk_root) / MODELS
        cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
        defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

        shutil.rmtree(OUT, ignore_errors=True)
        OUT.mkdir(parents=True)
        figures = run_benches(OUT / "rtl", cells + [RTL], defines)

        if not arguments.rtl_only:
            if arguments.netlist:
                netlist = Path(arguments.netlist)
                if not netlist.is_file():
                    raise BenchError(f"no gate netlist at {netlist}")
            else:
                netlist = route(OUT / "gate")
            gate = run_benches(OUT / "gate", cells + [netlist], defines)
            figures.update({f"gate_{name}": value for name, value in gate.items()})
    except (BenchError, OSError) as error:
        print(f"logic benches: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
