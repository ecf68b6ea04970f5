"""edges: the trim register alone, clocked with ever slower CLK edges, and
the slowest edge at which it still holds every code."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import ModelError, spice  # noqa: E402

# CLK rise and fall times in ns. Once the sweep has passed, it goes on through
# the extension up to the cap and stops at the first edge that fails.
SWEEP_NS = (2, 5, 10, 20, 50, 100, 200, 500, 1000)
EXTENSION_NS = (2000, 5000, 10000)
CAP_NS = EXTENSION_NS[-1]

RESET_CODE = 8

# (LOAD, CODE) at each rising edge. LOAD is high on the arming edge too,
# which must still leave the reset code. CODE moves while LOAD is low.
CYCLES = (
    (1, 5),
    (1, 5), (0, 10), (0, 10),
    (1, 10), (0, 3), (0, 3),
    (1, 3), (0, 5), (0, 5),
)

# timing of a cycle: CLK rises over the edge, stays high, falls over the edge,
# SEL is checked once the fall is over, then LOAD and CODE move. The period is
# the same for every edge and leaves room for the cap.
RESET_RELEASE = 1e-6
FIRST_EDGE = 3e-6
HIGH = 1e-6
SETTLE = 0.5e-6
WINDOW = 2e-6
SETUP = 1e-6
PERIOD = 2 * CAP_NS * 1e-9 + HIGH + SETTLE + WINDOW + SETUP + 0.5e-6
INPUT_EDGE = 2e-9
SOURCE_OHMS = 200
SEL_LOAD = "50f"
MAX_STEP = 200e-9


def expected_codes(cycles, reset=RESET_CODE):
    """The code that SEL must hold after each rising edge, from reset."""
    code, armed, codes = reset, False, []
    for load, value in cycles:
        if load and armed:
            code = value
        armed = True
        codes.append(code)
    return codes


def timing(edge, count=len(CYCLES)):
    """Start of each rising edge, and the SEL window after each falling edge."""
    starts = [FIRST_EDGE + k * PERIOD for k in range(count)]
    windows = [(start + 2 * edge + HIGH + SETTLE, start + 2 * edge + HIGH + SETTLE + WINDOW) for start in starts]
    return starts, windows


def sweep(run, edges=SWEEP_NS, extension=EXTENSION_NS):
    """(edge, wrong windows) at every edge of the sweep, then at each edge of
    the extension until one has wrong windows."""
    results = [(edge, run(edge)) for edge in edges]
    for edge in extension:
        if any(wrong for _, wrong in results):
            break
        results.append((edge, run(edge)))
    return results


def slowest_edge(results):
    """The slowest edge with no wrong window at it and at every faster one, 0 if none."""
    slowest = 0
    for edge, wrong in sorted(results):
        if wrong:
            break
        slowest = edge
    return slowest


def cap_reached(results, cap=CAP_NS):
    return slowest_edge(results) >= cap


def pwl(points):
    text = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    return f"pwl({text})"


def steps(starts, levels, lead):
    """PWL points that move to each level lead before its start, from 0."""
    points, level = [(0.0, 0.0)], 0.0
    for start, value in zip(starts, levels):
        if value != level:
            points += [(start - lead, level), (start - lead + INPUT_EDGE, value)]
            level = value
    return points


def driven(node, source):
    return [f"V{node} {node}_drive 0 {source}", f"R{node} {node}_drive {node} {SOURCE_OHMS}"]


SEL = " ".join(f"v(xdut.sel{bit})" for bit in range(16))


def deck(edge, vdd, table):
    starts, windows = timing(edge)
    stop = windows[-1][1] + SETUP

    clock = [(0.0, 0.0)]
    for start in starts:
        clock += [(start, 0.0), (start + edge, vdd), (start + edge + HIGH, vdd), (start + 2 * edge + HIGH, 0.0)]
    sources = driven("clk", pwl(clock))
    sources += driven("load", pwl(steps(starts, [vdd * load for load, _ in CYCLES], SETUP)))
    for bit in range(4):
        levels = [vdd if (code >> bit) & 1 else 0.0 for _, code in CYCLES]
        sources += driven(f"code{bit}", pwl(steps(starts, levels, SETUP)))
    sources += driven("rst_n", pwl([(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + INPUT_EDGE, vdd)]))
    sources += driven("en", f"{vdd:.6g}")

    sel_ports = " ".join(f"SEL{bit}" for bit in range(16))
    lines = [
        f"akabiastree edges: trim register with {edge * 1e9:g} ns CLK edges",
        f".include {spice.environment('SIGNOFF_HEADER')}",
        f".include {spice.environment('SIGNOFF_NETLIST')}",
        "* The register with its SEL lines loaded, as one instance, so that the",
        "* lines are xdut.sel0 to xdut.sel15.",
        ".subckt edges_dut CLK RST_N EN LOAD CODE0 CODE1 CODE2 CODE3 VDD VSS",
        f"Xtrim CLK RST_N EN LOAD CODE0 CODE1 CODE2 CODE3 {sel_ports} VDD VSS akb_trim",
        *[f"Csel{bit} SEL{bit} VSS {SEL_LOAD}" for bit in range(16)],
        ".ends",
        f"Vdd vdd 0 {vdd:.6g}",
        *sources,
        "Xdut clk rst_n en load code0 code1 code2 code3 vdd 0 edges_dut",
        "* The flip-flops lose their state on a 2 ns edge at the default reltol.",
        "* From 10 ns edges on, latches still flip here while their clocks stay put.",
        ".options method=gear reltol=1e-4",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save v(vdd) v(clk) v(load) {SEL}",
        f"tran 10n {stop:.9g} 0 {MAX_STEP:.6g}",
        f"wrdata {table} v(vdd) v(clk) v(load) {SEL}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", windows


def simulate(folder, edge_ns):
    """Wrong SEL windows in one run at this edge."""
    name = f"edges_{edge_ns}ns"
    text, windows = deck(edge_ns * 1e-9, float(spice.environment("SIGNOFF_VDD")), f"{name}.txt")
    table = Path(folder) / f"{name}.txt"
    table.unlink(missing_ok=True)
    spice.run(text, folder, name, minutes=20)
    data = measure.read_table(str(table))
    time = measure.column(data, "scale")
    checks = [(start, stop, code) for (start, stop), code in zip(windows, expected_codes(CYCLES))]
    wrong = measure.sel_wrong(time, measure.column(data, "v(vdd)"), measure.sel_lines(data), checks)
    print(f"wrong_{edge_ns}ns = {wrong}", flush=True)
    return wrong


def main():
    try:
        folder = spice.environment("SIGNOFF_DIR")
        results = sweep(lambda edge: simulate(folder, edge))
    except (ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    slowest = slowest_edge(results)
    print(f"slowest_edge_ns = {slowest}")
    print(f"cap_reached = {int(cap_reached(results))}")
    if cap_reached(results):
        print(f"edges: every edge up to the cap of {CAP_NS} ns held its code; "
              "the slowest edge is the cap, not a failure bound", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
