"""trim: every code loaded in one transient, then the code picked for a tap
error of -3%, 0 and +3% loaded and measured again."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import ModelError, spice  # noqa: E402

CODES = 16
TAP_ERRORS = (-0.03, 0.0, 0.03)

# timing of each load: the code and the tap change, LOAD rises, CLK pulses once.
# The first edge after RST_N rises only arms the register.
RESET_RELEASE = 1e-6
ARMING_EDGE = 1.5e-6
FIRST_LOAD = 2e-6
FIRST_EXTRA = 10e-6
PERIOD = 5e-6
SETUP = 0.2e-6
WINDOW = 1e-6
EDGE = 2e-9
CLOCK_HIGH = 10e-9
SOURCE_OHMS = 200


def pwl(points):
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"pwl({text})"


def steps_at(starts, values, initial, lead):
    """PWL points that hold each value from lead before its start."""
    points = [(0.0, initial)]
    level = initial
    for start, value in zip(starts, values):
        if value != level:
            points += [(start - lead, level), (start - lead + EDGE, value)]
            level = value
    return points


def driven(node, source):
    """A register input driven through the source resistance."""
    return [f"V{node} {node}_drive 0 {source}", f"R{node} {node}_drive {node} {SOURCE_OHMS}"]


SEL = " ".join(f"v(xdut.sel{bit})" for bit in range(16))


def deck(phases, vdd, vref, table):
    """phases: (code, tap voltage) loaded one after the other. The first
    phase is given longer, because it starts from the reset code."""
    starts = [FIRST_LOAD + FIRST_EXTRA * (k > 0) + k * PERIOD for k in range(len(phases))]
    stop = starts[-1] + PERIOD
    codes = [code for code, _ in phases]
    taps = [tap for _, tap in phases]

    sources = [f"Vtap tap 0 {pwl(steps_at(starts, taps, taps[0], SETUP))}"]
    for bit in range(4):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code in codes]
        sources += driven(f"code{bit}", pwl(steps_at(starts, levels, 0.0, SETUP)))
    load, clock = [(0.0, 0.0)], [(0.0, 0.0)]
    for start in [ARMING_EDGE] + starts:
        clock += [(start, 0.0), (start + EDGE, vdd), (start + EDGE + CLOCK_HIGH, vdd),
                  (start + 2 * EDGE + CLOCK_HIGH, 0.0)]
    for start in starts:
        load += [(start - SETUP / 2, 0.0), (start - SETUP / 2 + EDGE, vdd),
                 (start + SETUP / 2, vdd), (start + SETUP / 2 + EDGE, 0.0)]
    sources += driven("load", pwl(load))
    sources += driven("clk", pwl(clock))
    sources += driven("rst_n", pwl([(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + EDGE, vdd)]))

    lines = [
        "akabiastree trim: codes loaded one after the other",
        f".include {spice.environment('SIGNOFF_HEADER')}",
        f".include {spice.environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'ip' / 'akb_core.spice'}",
        f".include {ROOT / 'ip' / 'akb_analog.spice'}",
        f".include {ROOT / 'ip' / 'akabiastree.spice'}",
        f"Vdd vdd 0 {vdd:.6g}",
        "Rsrc tap vref 10k",
        f"Ven en_drive 0 {vdd:.6g}",
        "Ren en_drive en 1k",
        *sources,
        "Xdut vref en vdd vdd vdd vdd clk rst_n load code0 code1 code2 code3 out0 out1 out2 out3 vdd 0 akabiastree",
        *[f"Vo{k} out{k} 0 0.6\nCl{k} out{k} 0 1p" for k in range(4)],
        f"Vrep rep 0 {vref:.6g}",
        "Xrep rep 0 akb_rset",
        "* The flip-flops lose their state on a 2 ns edge at the default reltol.",
        ".options method=gear reltol=1e-4",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save v(vdd) i(vo0) i(vo1) i(vo2) i(vo3) i(vrep) {SEL}",
        f"tran 10n {stop:.6g} 0 50n",
        f"wrdata {table} i(vo0) i(vo1) i(vo2) i(vo3) i(vrep) v(vdd) {SEL}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", starts


def settled_currents(table, starts, codes):
    """Each phase's four output currents and the replica's, from the last
    window before the next change, the largest drift between the window's
    two halves in %, and the count of windows in which SEL is not exactly
    the phase's code."""
    time = measure.column(table, "scale")
    outputs = measure.output_currents(table)
    replica = measure.replica_current(table)
    rows, drift, windows = [], 0.0, []
    for start, after, code in zip(starts, starts[1:] + [starts[-1] + PERIOD], codes):
        end = after - SETUP - 0.1e-6
        begin, middle = end - WINDOW, end - WINDOW / 2
        windows.append((begin, end, code))
        row = [measure.window_between(time, signal, begin, end) for signal in (*outputs, replica)]
        for signal in outputs:
            first = measure.window_between(time, signal, begin, middle)
            second = measure.window_between(time, signal, middle, end)
            drift = max(drift, 100.0 * abs(second / first - 1.0))
        rows.append(row)
    wrong = measure.sel_wrong(time, measure.column(table, "v(vdd)"), measure.sel_lines(table), windows)
    return np.array(rows), drift, wrong


def simulate(folder, name, phases, vdd, vref):
    text, starts = deck(phases, vdd, vref, f"{name}.txt")
    table = Path(folder) / f"{name}.txt"
    table.unlink(missing_ok=True)
    spice.run(text, folder, name, minutes=20)
    return settled_currents(measure.read_table(str(table)), starts, [code for code, _ in phases])


def sweep_figures(rows):
    """Steps of every output in % a code, and the currents at the range ends against the reset code."""
    outputs = rows[:, :4]
    steps = measure.code_steps_pct(outputs)
    return {
        "step_min_pct": float(np.min(steps)),
        "step_max_pct": float(np.max(steps)),
        "monotonic": float(np.all(steps > 0)),
        "range_low_pct": 100.0 * float(np.mean(outputs[0] / outputs[8] - 1.0)),
        "range_high_pct": 100.0 * float(np.mean(outputs[15] / outputs[8] - 1.0)),
    }


def pick(rows, tap_error):
    """The code whose OUT0 current, with the tap off by tap_error, comes closest to V_REF / R."""
    predicted = rows[:, 0] / rows[:, 4] * (1.0 + tap_error) - 1.0
    return int(np.argmin(np.abs(predicted)))


def main():
    try:
        folder = spice.environment("SIGNOFF_DIR")
        vdd = float(spice.environment("SIGNOFF_VDD"))
        vref = float(spice.environment("SIGNOFF_VREF"))

        rows, drift, wrong = simulate(folder, "trim_codes", [(code, vref) for code in range(CODES)], vdd, vref)
        np.savetxt(Path(folder) / "trim_currents.txt", np.column_stack([np.arange(CODES), rows]),
                   header="code out0 out1 out2 out3 replica (A)")
        results = sweep_figures(rows)

        codes = [pick(rows, error) for error in TAP_ERRORS]
        phases = [(code, vref * (1.0 + error)) for code, error in zip(codes, TAP_ERRORS)]
        trimmed, drift_again, wrong_again = simulate(folder, "trim_check", phases, vdd, vref)
        residuals = 100.0 * np.abs(trimmed[:, 0] / trimmed[:, 4] - 1.0)
        for label, code, residual in zip(("low", "nominal", "high"), codes, residuals):
            results[f"code_{label}"] = float(code)
            results[f"residual_{label}_pct"] = float(residual)
        results["residual_pct"] = float(np.max(residuals))
        results["drift_pct"] = max(drift, drift_again)
        results["sel_wrong"] = float(wrong + wrong_again)
    except (ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
