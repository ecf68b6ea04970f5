#!/usr/bin/env python3
"""Trim register through the stock OpenROAD flow, with its figures as "name = number"."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "logic" / "flow" / "config.mk"
SDC = ROOT / "logic" / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "logic" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "akb_trim" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "akb_trim" / "base"
LOGS = WORK / "logs" / "sky130hd" / "akb_trim" / "base"
NETLIST = ROOT / "build" / "logic" / "akb_trim.v"

# Liberty of each timing corner. The flow repairs at slow and fast only, and
# fast_cold is timed as well because the flip-flops' clock to Q is shortest
# there while the gates are fastest hot.
CORNERS = {
    "slow": "ss_n40C_1v60",
    "fast": "ff_100C_1v95",
    "fast_cold": "ff_n40C_1v95",
}

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# A driver with no net (the tree's dummy loads) has nothing to annotate
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {{
  set name [string trim $line]
  if {{$name eq "" || [string match "Found *" $name]}} {{
    continue
  }}
  set net [get_nets -quiet -of_objects [get_pins -quiet $name]]
  if {{[get_pins -quiet $name] ne "" && ($net eq "" || $net eq "NULL")}} {{
    continue
  }}
  incr unannotated
}}
puts "figure unannotated $unannotated"

check_setup -verbose
report_checks -path_delay max -fields {{slew cap fanout}} -digits 3
report_checks -path_delay min -fields {{slew cap fanout}} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"

# Setup and hold of LOAD and CODE at their pins. With an input delay of 0 the
# setup time is the period less the worst max slack and the hold time the
# negated worst min slack, derates and uncertainties included, which errs on
# the safe side.
set inputs [get_ports {{LOAD CODE[*]}}]
set_input_delay -clock CLK 0.0 $inputs
report_checks -from $inputs -path_delay max -digits 3
report_checks -from $inputs -path_delay min -digits 3
puts "figure period [get_property [get_clocks CLK] period]"
foreach delay {{max min}} {{
  set worst ""
  foreach path [find_timing_paths -from $inputs -path_delay $delay -group_path_count 100] {{
    set slack [get_property $path slack]
    if {{$worst eq "" || $slack < $worst}} {{
      set worst $slack
    }}
  }}
  if {{$worst ne ""}} {{
    puts "figure input_slack_$delay $worst"
  }}
}}
"""

LAYOUT_SCRIPT = """\
read_db {odb}
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# Standard cells, without fill, tap and decap
set cells 0
set total 0
set area 0.0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  incr total
  if {{[regexp {{__(fill|tapvpwrvgnd|decap)_}} [$master getName]]}} {{
    continue
  }}
  incr cells
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
}}
set die [$block getDieArea]
puts "figure cells $cells"
puts "figure cells_total $total"
puts "figure cell_area_um2 [format %.1f $area]"
puts "figure area_um2 [format %.1f [expr {{double([$die dx]) * [$die dy] / $dbu / $dbu}}]]"
puts "figure antenna_violations [check_antennas -verbose]"
"""


# Every load of the CLK port's net, which must be the clock gate's A pin alone
CLOCK_GATE_SCRIPT = """\
read_db {odb}
set net [[[ord::get_db_block] findBTerm CLK] getNet]
foreach iterm [$net getITerms] {{
  set inst [$iterm getInst]
  puts "figure clock_load [$inst getName] [[$inst getMaster] getName] [[$iterm getMTerm] getName]"
}}
"""


# The kit's full deck, front end too, so that rules inside and between cells
# (npc.2 beside the tie cell) are seen as well as the router's
MAGIC_SCRIPT = """\
gds read {gds}
load akb_trim
puts "figure gds_masters [llength [cellname list children akb_trim]]"
select top cell
drc style drc(full)
drc check
drc catchup
puts "figure gds_drc_violations [drc list count total]"
foreach {{reason boxes}} [drc listall why] {{
  puts "[llength $boxes] $reason"
}}
quit -noprompt
"""


class FlowError(Exception):
    pass


def run(command, log, cwd=None):
    # A calling make hands its command-line variables on through MAKEFLAGS,
    # where they would override the settings of the flow's own make.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, cwd=cwd, env=env)
        except OSError as error:
            raise FlowError(f"{command[0]}: {error}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_flow(target):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         "NUM_CORES=2", target], WORK / f"make_{target}.log")


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def openroad(name, script):
    tcl = WORK / f"{name}.tcl"
    log = WORK / f"{name}.log"
    tcl.write_text(script)
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)], log, cwd=WORK)
    return log.read_text()


def number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the output")
    try:
        return float(found[-1])
    except ValueError:
        raise FlowError(f"{what} is {found[-1]!r}, not a number") from None


def timing(corner, liberty):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    text = openroad(f"sta_{corner}", STA_SCRIPT.format(
        liberty=need(library / f"sky130_fd_sc_hd__{liberty}.lib"),
        odb=need(RESULTS / "6_final.odb"), sdc=need(SDC), spef=need(RESULTS / "6_final.spef")))

    # Every net must carry its routed parasitics, and every endpoint a check
    unannotated = number(text, r"^figure unannotated (\S+)", "parasitic annotation")
    if unannotated:
        raise FlowError(f"{corner}: {unannotated:.0f} drivers without parasitics")
    if re.search(r"^Warning: There (is|are) \d+ ", text, re.MULTILINE):
        raise FlowError(f"{corner}: check_setup found a problem, see sta_{corner}.log")

    electrical = sum(number(text, rf"^figure {kind}_violations (\S+)", f"{kind} violations")
                     for kind in ("slew", "capacitance", "fanout"))
    period = number(text, r"^figure period (\S+)", "clock period")
    return {
        f"setup_slack_{corner}_ns": number(text, r"^worst slack max (\S+)", "setup slack"),
        f"hold_slack_{corner}_ns": number(text, r"^worst slack min (\S+)", "hold slack"),
        f"electrical_violations_{corner}": electrical,
        f"setup_load_code_{corner}_ns": period - number(text, r"^figure input_slack_max (\S+)", "input setup slack"),
        f"hold_load_code_{corner}_ns": -number(text, r"^figure input_slack_min (\S+)", "input hold slack"),
    }


def layout():
    text = openroad("layout", LAYOUT_SCRIPT.format(odb=need(RESULTS / "6_final.odb")))
    figures = {name: number(text, rf"^figure {name} (\S+)", name)
               for name in ("cells", "cells_total", "cell_area_um2", "area_um2", "antenna_violations")}

    # The router leaves its report empty when it ends clean, so the count in
    # its log must agree with the report.
    report = need(REPORTS / "5_route_drc.rpt").read_text()
    markers = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and not markers:
        raise FlowError("5_route_drc.rpt holds no violation that could be read")
    logged = number(need(LOGS / "5_2_route.log").read_text(),
                    r"Number of violations = (\d+)", "router violation count")
    if logged != markers:
        raise FlowError(f"the router logged {logged:.0f} violations, its report holds {markers}")
    figures["drc_violations"] = markers
    return figures


def gds_drc():
    # Magic exits 0 even when its script stops, and loads an empty cell for a
    # name it does not find, so the figures themselves are checked.
    tcl = WORK / "drc.tcl"
    log = WORK / "drc.log"
    tcl.write_text(MAGIC_SCRIPT.format(gds=need(RESULTS / "6_final.gds")))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(need(rcfile)), str(tcl)], log, cwd=WORK)
    text = log.read_text()
    if not number(text, r"^figure gds_masters (\S+)", "cell count of the GDS"):
        raise FlowError("magic read no cells from the GDS")
    return {"gds_drc_violations": number(text, r"^figure gds_drc_violations (\S+)", "magic DRC count")}


def clock_gate():
    text = openroad("clock_gate", CLOCK_GATE_SCRIPT.format(odb=need(RESULTS / "6_final.odb")))
    loads = re.findall(r"^figure clock_load (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    if len(loads) != 1 or loads[0][0] != "clock_gate" or loads[0][2] != "A" \
            or not re.fullmatch(r"sky130_fd_sc_hd__and2_\d+", loads[0][1]):
        found = ", ".join("/".join(load) for load in loads) or "nothing"
        raise FlowError(f"the CLK port reaches {found}, not the A pin of clock_gate (an and2) alone")


def use_work(work):
    global WORK, RESULTS, REPORTS, LOGS
    WORK = work.resolve()
    RESULTS = WORK / "results" / "sky130hd" / "akb_trim" / "base"
    REPORTS = WORK / "reports" / "sky130hd" / "akb_trim" / "base"
    LOGS = WORK / "logs" / "sky130hd" / "akb_trim" / "base"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK, help="work folder in place of build/logic/flow")
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help="where the routed netlist is copied, in place of build/logic/akb_trim.v")
    parser.add_argument("--netlist-only", action="store_true",
                        help="stop once the routed netlist is copied, without timing and DRC")
    arguments = parser.parse_args()
    use_work(arguments.work)
    start = time.monotonic()

    # Every run starts from nothing, because the flow's make does not follow
    # changes of the configuration.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # The routed netlist is copied only after every check that can stop the
    # run, so that a failed run leaves no new netlist behind.
    try:
        run_flow("finish")
        need(RESULTS / "6_final.gds")
        clock_gate()
        figures = {}
        if not arguments.netlist_only:
            for corner, liberty in CORNERS.items():
                figures.update(timing(corner, liberty))
            figures.update(layout())
            figures.update(gds_drc())
        arguments.netlist.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(need(RESULTS / "6_final.v"), arguments.netlist)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    if arguments.netlist_only:
        return 0
    figures["wall_s"] = time.monotonic() - start
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
