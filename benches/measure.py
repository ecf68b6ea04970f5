"""Bench figures from the tables that the decks write with ngspice's wrdata."""

import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# printed figures

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_printed(path):
    """The `name = number` lines of a run's log, by name; lines of other forms are skipped."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


# wrdata tables

def read_table(path):
    """Columns of a wrdata file (wr_vecnames, wr_singlescale), keyed by lower-case name.

    The first column is the scale and is returned as "scale". A name that
    appears twice in a row is a complex vector (real, imaginary).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing table {path}")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    table = {"scale": data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in table") from None


def output_currents(table):
    """Currents delivered by OUT0..OUT3 into their holding sources Vo0..Vo3."""
    return [column(table, f"i(vo{k})") for k in range(4)]


def replica_current(table):
    """Current of the bench's replica resistor at V = vref, from its source Vrep."""
    current = -column(table, "i(vrep)")
    if np.any(current <= 0):
        raise MeasureError("replica current is not positive")
    return current


# dc

def worst_error(outputs, reference):
    """Largest relative error of the outputs against the reference current, in %."""
    return 100.0 * float(np.max(np.abs(np.asarray(outputs) / reference - 1.0)))


def dc_figures(table):
    outputs = np.array([current[-1] for current in output_currents(table)])
    reference = replica_current(table)[-1]
    error = worst_error(outputs, reference)
    offset = 1000.0 * (column(table, "vinn")[-1] - column(table, "vinp")[-1])
    first, last = outputs[0], outputs[3]
    mismatch = 100.0 * (first - last) / (0.5 * (first + last))
    return {"err_pct": error, "vos_mv": offset, "d_pct": mismatch}


# power_up

def settle_time(time, signal, final, band=0.01):
    """Time from which the signal stays within band (relative) of its final value."""
    outside = np.nonzero(np.abs(signal - final) > band * abs(final))[0]
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last + 1 >= time.size:
        return time[-1]
    return time[last + 1]


def window_between(time, signal, start, stop):
    """Mean of the signal from start to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples in a window")
    return np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def window_mean(time, signal, window):
    """Mean of the signal over the last window of the run."""
    return window_between(time, signal, time[-1] - window, time[-1])


def power_up_figures(table, window=5e-6):
    time = column(table, "scale")
    outputs = output_currents(table)
    reference = replica_current(table)[-1]
    finals = np.array([window_mean(time, current, window) for current in outputs])

    error = 100.0 * np.max(np.abs(finals / reference - 1.0))

    # a dead or half-started output must never read as settled
    if np.any(finals < 0.5 * reference):
        settle = time[-1]
    else:
        settle = max(settle_time(time, current, final) for current, final in zip(outputs, finals))

    supply = -column(table, "i(vdd)")
    quiescent = window_mean(time, supply - sum(outputs), window)

    figures = {"err_pct": error, "settle_us": settle * 1e6, "iq_ua": quiescent * 1e6,
               "overshoot_pct": peak_over_final(time, outputs, finals, time[0])}
    figures["sel_wrong"] = float(sel_wrong(time, column(table, "v(vdd)"), sel_lines(table),
                                           [(time[-1] - window, time[-1], RESET_CODE)]))
    for k, final in enumerate(finals):
        figures[f"out{k}_ua"] = final * 1e6
    figures["replica_ua"] = reference * 1e6
    return figures


def peak_over_final(time, outputs, finals, start):
    """Largest overshoot of any output over its final value after start, in %."""
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError("too few samples after the start")
    if np.any(np.asarray(finals) <= 0):
        raise MeasureError("an output's final current is not positive")
    peaks = [np.max(current[after]) / final - 1.0 for current, final in zip(outputs, finals)]
    return max(0.0, 100.0 * max(peaks))


# enable

def enable_edges(time, enable):
    """Times at which EN falls through half its high level, then rises through it again."""
    half = 0.5 * np.max(enable)
    if enable[0] < half:
        raise MeasureError("EN does not start high")
    low = np.nonzero(enable < half)[0]
    if low.size == 0:
        raise MeasureError("EN never falls")
    fall = time[low[0]]
    high = np.nonzero((enable >= half) & (time > fall))[0]
    if high.size == 0:
        raise MeasureError("EN never rises again")
    return fall, time[high[0]]


def off_time(time, outputs, on_values, fall, rise, fraction=0.01):
    """Time from EN falling until every output stays under fraction of its on value.

    An output that is still above it when EN rises again gives the whole off window.
    """
    window = (time >= fall) & (time < rise)
    above = np.zeros(np.count_nonzero(window), dtype=bool)
    for current, on_value in zip(outputs, on_values):
        above |= np.abs(current[window]) > fraction * on_value
    times = time[window]
    if not np.any(above):
        return 0.0
    last = np.nonzero(above)[0][-1]
    if last + 1 >= times.size:
        return rise - fall
    return times[last + 1] - fall


def enable_figures(table, window=2e-6, guard=0.2e-6):
    """Figures of the enable bench. The windows before each edge stop guard
    short of it, so that no sample of the edge itself is averaged."""
    time = column(table, "scale")
    outputs = output_currents(table)
    supply = -column(table, "i(vdd)")
    fall, rise = enable_edges(time, column(table, "v(en)"))
    if fall - time[0] < window + guard or rise - fall < window + guard or time[-1] - rise < window:
        raise MeasureError("a phase of the run is shorter than the averaging window")

    def before(signal, edge):
        return window_between(time, signal, edge - guard - window, edge - guard)

    on_values = np.array([before(current, fall) for current in outputs])
    if np.any(on_values <= 0):
        raise MeasureError("an output carries no current before EN falls")
    off_outputs = [before(current, rise) for current in outputs]
    finals = np.array([window_mean(time, current, window) for current in outputs])

    # an output that did not come back must never read as settled
    if np.any(finals < 0.5 * on_values):
        on = time[-1] - rise
    else:
        after = time >= rise
        on = max(settle_time(time[after], current[after], final)
                 for current, final in zip(outputs, finals)) - rise

    return {
        "idd_off_ua": 1e6 * before(supply, rise),
        "iout_off_na": 1e9 * max(abs(value) for value in off_outputs),
        "on_us": 1e6 * on,
        "overshoot_pct": peak_over_final(time, outputs, finals, rise),
        "off_us": 1e6 * off_time(time, outputs, on_values, fall, rise),
        "vbc_off_v": before(column(table, "vbc"), rise),
        "sel_wrong": float(sel_wrong(time, column(table, "v(vdd)"), sel_lines(table), [
            (fall - guard - window, fall - guard, RESET_CODE), (rise - guard - window, rise - guard, RESET_CODE),
            (time[-1] - window, time[-1], RESET_CODE)])),
    }


# SEL lines of the trim register, at the string's pins

RESET_CODE = 8


def sel_lines(table):
    return np.array([column(table, f"v(xdut.sel{bit})") for bit in range(16)])


def sel_wrong(time, supply, lines, windows, low=0.1, high=0.9):
    """Windows (start, stop, code) in which SEL is not exactly the expected
    one-hot code: that line above high and every other below low, as
    fractions of VDD, at every sample."""
    wrong = 0
    for start, stop, code in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError("too few samples in a SEL window")
        levels = lines[:, inside] / supply[inside]
        expected = np.arange(16) == code
        right = np.all(levels[expected] > high) and np.all(levels[~expected] < low)
        wrong += 0 if right else 1
    return wrong


def code_on_pins(table, at=-1):
    """The code that CODE0 to CODE3 carry at sample at."""
    supply = column(table, "v(vdd)")[at]
    return sum(1 << bit for bit in range(4) if column(table, f"v(code{bit})")[at] > 0.5 * supply)


def rising_edges(time, signal, level):
    above = signal > level
    return time[1:][above[1:] & ~above[:-1]]


def bursts(edges, gap=100e-9, least=10):
    """Groups of at least least edges with no more than gap between neighbours."""
    groups, group = [], []
    for edge in edges:
        if group and edge - group[-1] > gap:
            groups.append(group)
            group = []
        group.append(edge)
    groups.append(group)
    return [(group[0], group[-1]) for group in groups if len(group) >= least]


# clock

def burst_windows(time, clock, supply):
    """(start, stop) of each burst of CLK pulses, to one period after its last rising edge."""
    edges = rising_edges(time, clock, 0.5 * np.max(supply))
    windows = []
    for first, last in bursts(edges):
        inside = edges[(edges >= first) & (edges <= last)]
        windows.append((first, last + float(np.median(np.diff(inside)))))
    return windows


def clock_figures(table, window=1e-6, guard=0.2e-6):
    """The outputs' largest deviation while CLK runs with EN high, against
    their mean just before, and the supply current while it runs with EN low."""
    time = column(table, "scale")
    supply = column(table, "v(vdd)")
    outputs = output_currents(table)
    fall, rise = enable_edges(time, column(table, "v(en)"))
    found = burst_windows(time, column(table, "v(clk)"), supply)
    on = [burst for burst in found if burst[1] < fall]
    off = [burst for burst in found if fall < burst[0] and burst[1] < rise]
    if len(on) != 1 or len(off) != 1:
        raise MeasureError("the run needs one burst of CLK with EN high and one with EN low")
    (on_start, on_stop), (off_start, off_stop) = on[0], off[0]
    if on_start - window - guard < time[0] or time[-1] - rise < 2 * window:
        raise MeasureError("a phase of the run is shorter than its window")

    deviation = 0.0
    running = (time >= on_start) & (time <= on_stop)
    for current in outputs:
        before = window_between(time, current, on_start - guard - window, on_start - guard)
        deviation = max(deviation, 100.0 * float(np.max(np.abs(current[running] / before - 1.0))))

    drawn = -column(table, "i(vdd)")
    code = code_on_pins(table)
    windows = [(on_start - guard - window, on_start - guard, code), (on_start, on_stop, code),
               (off_start, off_stop, code), (time[-1] - window, time[-1], code)]
    return {
        "dev_pct": deviation,
        "idd_off_ua": 1e6 * window_between(time, drawn, off_start, off_stop),
        "idd_off_idle_ua": 1e6 * window_between(time, drawn, off_start - guard - window, off_start - guard),
        "code": float(code),
        "sel_wrong": float(sel_wrong(time, supply, sel_lines(table), windows)),
    }


# bias_start

def bias_start_ratio(on_current, time, current, design_current, at=20e-6):
    if time[-1] < at:
        raise MeasureError("the run ends before the sampling time")
    if on_current < 0.1 * design_current:
        return 0.0
    return float(np.interp(at, time, current)) / on_current


def bias_start_figures(op_table, tran_table):
    on_current = column(op_table, "i(vcore)")[-1]
    design_current = column(op_table, "design")[-1]
    time = column(tran_table, "scale")
    current = column(tran_table, "i(vcore)")
    return {"ratio": bias_start_ratio(on_current, time, current, design_current)}


# compliance

def compliance_deviation(voltage, current, low=0.2, high=0.95, nominal=0.6):
    """Worst change of the current over low..high V against its value at nominal, in %."""
    if voltage[0] > low + 1e-9 or voltage[-1] < high - 1e-9:
        raise MeasureError("the sweep does not cover the compliance range")
    reference = float(np.interp(nominal, voltage, current))
    if reference <= 0:
        raise MeasureError("output current at the nominal voltage is not positive")
    inside = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    return 100.0 * float(np.max(np.abs(current[inside] / reference - 1.0)))


def compliance_figures(tables):
    if len(tables) != 4:
        raise MeasureError("compliance needs one sweep for each of the four outputs")
    worst = 0.0
    for k, table in enumerate(tables):
        voltage = column(table, "scale")
        current = column(table, f"i(vo{k})")
        worst = max(worst, compliance_deviation(voltage, current))
    return {"dev_pct": worst}


# mirror

def feed_current(table, tolerance=1e-3):
    """Master feed of the mirror bench, once its servo holds the resistor at vref."""
    held = column(table, "vfeed")[-1]
    wanted = column(table, "vset")[-1]
    if abs(held - wanted) > tolerance:
        raise MeasureError(f"the feed servo left the resistor at {held:.4f} V against {wanted:.4f} V")
    current = column(table, "i(vfeed)")[-1]
    if current <= 0:
        raise MeasureError("feed current is not positive")
    return current


def mirror_figures(op_table, sweep_tables):
    feed = feed_current(op_table)
    outputs = [current[-1] for current in output_currents(op_table)]
    figures = compliance_figures(sweep_tables)
    figures["feed_ua"] = feed * 1e6
    figures["copy_pct"] = worst_error(outputs, feed)
    return figures


# loop

def loop_figures(frequency, gain):
    """Phase margin, unity-gain frequency and DC gain of a loop gain L(f).

    L is the return ratio with the sign that makes it positive at DC for a
    negative-feedback loop. A loop that is positive feedback at DC has no margin.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    gain_db = 20.0 * math.log10(magnitude[0])
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain below one at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below one")
    upper = below[0]
    lower = upper - 1
    x = np.log10(frequency[[lower, upper]])
    y = np.log10(magnitude[[lower, upper]])
    crossing = x[0] + (0.0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])
    unity = 10.0 ** crossing
    phase_at_unity = float(np.interp(crossing, x, phase[[lower, upper]]))
    if abs(phase[0]) > 90.0:
        margin = 0.0
    else:
        margin = 180.0 + phase_at_unity
    return {"pm_deg": margin, "ugf_hz": unity, "gain_db": gain_db}


def return_ratio(voltage_ratio, current_ratio):
    """Return ratio from one voltage and one current injection at the same junction.

    voltage_ratio is -v(return side) / v(loop input side) with the series source
    driven; current_ratio is i(into the return side) / i(into the loop input side)
    with the shunt current driven, both currents leaving the junction.
    """
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def loop_gain(voltage_table, current_table):
    """Frequency and return ratio of the loop bench's two injection runs."""
    frequency = column(voltage_table, "scale")
    if not np.allclose(frequency, column(current_table, "scale")):
        raise MeasureError("the two injection runs have different frequencies")
    voltage_ratio = -column(voltage_table, "v(sense)") / column(voltage_table, "v(inn)")
    # Vinject runs from INN to SENSE: -i(vinject) leaves SENSE towards INN
    into_input = -column(current_table, "i(vinject)")
    into_return = 1.0 - into_input
    return frequency, return_ratio(voltage_ratio, into_return / into_input)


def loop_table_figures(voltage_table, current_table):
    return loop_figures(*loop_gain(voltage_table, current_table))


def loop_code_figures(tables):
    """Code 8's figures under the plain names, and the phase margin at codes 0 and 15."""
    figures = loop_table_figures(*tables[8])
    for code in (0, 15):
        figures[f"pm{code}_deg"] = loop_table_figures(*tables[code])["pm_deg"]
    return figures


# step

def overshoot(time, signal, start, stop):
    """Overshoot in % of a step that begins at start, settled by stop."""
    before = float(np.interp(start, time, signal))
    after = float(np.interp(stop, time, signal))
    step = after - before
    if step == 0.0:
        raise MeasureError("no step")
    window = (time >= start) & (time <= stop)
    if step > 0:
        peak = np.max(signal[window]) - after
    else:
        peak = after - np.min(signal[window])
    return max(0.0, 100.0 * peak / abs(step))


def step_edges(time, drive):
    """Times of the up and down edges of a drive that steps up, then back down."""
    before = drive[0]
    top = np.max(drive)
    step = top - before
    if step <= 0:
        raise MeasureError("the drive has no up step")
    half = before + 0.5 * step
    rising = np.nonzero(drive > half)[0]
    up = time[rising[0]]
    falling = np.nonzero((drive < half) & (time > up))[0]
    if falling.size == 0:
        raise MeasureError("the drive has no down step")
    return up, time[falling[0]], step


def step_figures(table):
    time = column(table, "scale")
    signal = column(table, "vr")
    up, down, expected = step_edges(time, column(table, "v(tap)"))
    end = time[-1]
    for start, stop in ((up, down), (down, end)):
        moved = abs(float(np.interp(stop, time, signal)) - float(np.interp(start, time, signal)))
        if moved < 0.5 * expected:
            raise MeasureError(f"VR moved {moved * 1e3:.3f} mV for a {expected * 1e3:.1f} mV step")
    worst = max(overshoot(time, signal, up, down), overshoot(time, signal, down, end))
    return {"overshoot_pct": worst}


# isolation

def switch_edges(time, drive, threshold):
    """Times at which a switch drive crosses the threshold, either way."""
    above = drive > threshold
    changes = np.nonzero(above[1:] != above[:-1])[0]
    return [float(time[index + 1]) for index in changes]


def isolation_deviation(time, currents, edges, settle_window=5e-6, late=5e-6, guard=0.5e-6):
    """Worst peak and late deviation of the watched lanes' currents, in %.

    Each lane's settled current is its mean over the settle_window before the
    first edge. The peak is the worst deviation from the first edge on; the
    late figure is the worst from late after each edge until guard before the
    next one, whose drive starts moving before it crosses its threshold.
    """
    if not edges:
        raise MeasureError("the disturbed output's switches never moved")
    edges = sorted(edges)
    if edges[0] - settle_window < time[0]:
        raise MeasureError("no settled window before the first edge")
    if time[-1] < edges[-1] + late:
        raise MeasureError("the run ends before the last edge has settled")
    before = (time >= edges[0] - settle_window) & (time < edges[0])
    after = time >= edges[0]
    peak = 0.0
    worst_late = 0.0
    for current in currents:
        settled = window_mean(time[before], current[before], settle_window)
        if settled <= 0:
            raise MeasureError("a watched lane carries no current before the first edge")
        deviation = 100.0 * np.abs(current / settled - 1.0)
        peak = max(peak, float(np.max(deviation[after])))
        for start, stop in zip(edges, edges[1:] + [np.inf]):
            late_window = (time >= start + late) & (time < stop - guard)
            if np.count_nonzero(late_window) == 0:
                raise MeasureError(f"no samples from {late * 1e6:g} us after the edge at {start * 1e6:g} us")
            worst_late = max(worst_late, float(np.max(deviation[late_window])))
    return {"peak_pct": peak, "late_pct": worst_late}


def isolation_figures(table, count=4, watched=(1, 2, 3)):
    time = column(table, "scale")
    drives = [column(table, "v(on0)"), column(table, "v(short0)")]
    threshold = 0.5 * max(float(np.max(drive)) for drive in drives)
    edges = sorted(edge for drive in drives for edge in switch_edges(time, drive, threshold))
    # the supply ramp lifts on0 at the start; it is not a lane edge
    edges = [edge for edge in edges if edge > time[0] + 20e-6]
    if len(edges) != count:
        raise MeasureError(f"{len(edges)} switch edges, the bench makes {count}")
    currents = [column(table, f"i(vm{k})") for k in watched]
    return isolation_deviation(time, currents, edges)


# lanes

def lane_phase(time, currents, edges, stop, guard):
    """Peak and late deviation of the watched outputs over one phase of the
    lanes bench, from its first edge until guard before stop."""
    inside = time < stop - guard
    return isolation_deviation(time[inside], [current[inside] for current in currents], edges)


def lanes_figures(table, window=5e-6, guard=0.5e-6, back=20e-6):
    """Figures of the lanes bench: LANE_EN1 off and on, then LANE_EN1 to
    LANE_EN3 together; each off output is pulled to VSS for a while."""
    time = column(table, "scale")
    outputs = output_currents(table)
    supply = -column(table, "i(vdd)")
    # the supply ramp lifts every drive at the start; it is not a lane edge
    start = time[0] + 20e-6

    def edges_of(name, threshold):
        return [edge for edge in switch_edges(time, column(table, name), threshold) if edge > start]

    lane_one = edges_of("v(lane_en1)", 0.5 * float(np.max(column(table, "v(lane_en1)"))))
    group = edges_of("v(lane_en2)", 0.5 * float(np.max(column(table, "v(lane_en2)"))))
    pulls = edges_of("v(out1)", 0.3)
    if len(lane_one) != 4 or len(group) != 2 or len(pulls) != 4:
        raise MeasureError(f"{len(lane_one)}, {len(group)} and {len(pulls)} edges of LANE_EN1, LANE_EN2 "
                           "and OUT1, the bench makes 4, 2 and 4")
    fall_one, rise_one = lane_one[:2]
    fall_group, rise_group = group
    if not fall_one < pulls[0] < pulls[1] < rise_one < fall_group < pulls[2] < pulls[3] < rise_group:
        raise MeasureError("the lanes bench's edges are out of order")

    def before(signal, edge):
        return window_between(time, signal, edge - guard - window, edge - guard)

    one = lane_phase(time, [outputs[k] for k in (0, 2, 3)], [fall_one, pulls[0], pulls[1], rise_one],
                     fall_group, guard)
    three = lane_phase(time, [outputs[0]], [fall_group, pulls[2], pulls[3], rise_group], np.inf, guard)

    # off outputs at 0.6 V and at VSS
    off = [before(outputs[1], pulls[0]), before(outputs[1], pulls[1])]
    off += [before(outputs[k], edge) for k in (1, 2, 3) for edge in pulls[2:]]

    # returning lanes against their value before the next edge, or the run's end
    returns = [(outputs[1], rise_one, fall_group)] + [(outputs[k], rise_group, time[-1] + guard) for k in (1, 2, 3)]
    on_time = 0.0
    peak = 0.0
    for current, rise, stop in returns:
        final = before(current, stop)
        if final < 0.5 * before(current, fall_one):
            on_time = max(on_time, stop - rise)
            continue
        inside = (time >= rise) & (time < stop - guard)
        on_time = max(on_time, settle_time(time[inside], current[inside], final) - rise)
        peak = max(peak, peak_over_final(time[inside], [current[inside]], [final], rise))

    # supply current given up by the off lanes, against their output currents
    drop_one = (before(supply, fall_one) - before(supply, pulls[0])) / before(outputs[1], fall_one)
    drop_three = ((before(supply, fall_group) - before(supply, pulls[2]))
                  / sum(before(outputs[k], fall_group) for k in (1, 2, 3)))

    return {
        "peak_one_pct": one["peak_pct"],
        "late_one_pct": one["late_pct"],
        "peak_three_pct": three["peak_pct"],
        "late_three_pct": three["late_pct"],
        "off_na": 1e9 * max(abs(value) for value in off),
        "on_us": 1e6 * on_time,
        "overshoot_pct": peak,
        "supply_drop": min(drop_one, drop_three),
        "idd_on_ua": 1e6 * before(supply, fall_one),
        "idd_one_off_ua": 1e6 * before(supply, pulls[0]),
    }


# psrr

def supply_sensitivity(frequency, current, dc_current, reference):
    """Sensitivity of an output current to 1 V on the supply, |i_ac| / I_dc in %/V."""
    if reference <= 0 or not 0.5 < dc_current / reference < 1.5:
        raise MeasureError(f"output {dc_current * 1e6:.3g} uA against a replica of {reference * 1e6:.3g} uA: the core is not on")
    if frequency[0] > 10.0 * (1 + 1e-6) or frequency[-1] < 100e6 * (1 - 1e-6):
        raise MeasureError("the sweep does not cover 10 Hz to 100 MHz")
    sensitivity = 100.0 * np.abs(current) / dc_current
    log_frequency = np.log10(frequency)
    at = lambda hertz: float(np.interp(math.log10(hertz), log_frequency, sensitivity))
    band = frequency <= 10e6 * (1 + 1e-6)
    return {
        "s1k_pct_v": at(1e3),
        "s1m_pct_v": at(1e6),
        "peak_pct_v": float(np.max(sensitivity[band])),
        "s100m_pct_v": at(100e6),
    }


def psrr_figures(op_table, ac_table):
    dc_current = column(op_table, "i(vo0)")[-1]
    reference = replica_current(op_table)[-1]
    frequency = np.real(column(ac_table, "scale"))
    return supply_sensitivity(frequency, column(ac_table, "i(vo0)"), dc_current, reference)


# rtrim

TRIM_CODES = 16


def rtrim_resistances(table):
    """The string at code 8 (the tie row), at every code, and the replica, in Ohm."""
    vref = column(table, "v(vref)")[-1]
    replica = vref / replica_current(table)[-1]
    tied_current = column(table, "i(vp_tie)")[-1]
    if tied_current <= 0:
        raise MeasureError("code 8 tie: no current into the string")
    tied_sense = column(table, "v(sense_tie)")[-1]
    if abs(tied_sense - vref) > 1e-4 * vref:
        raise MeasureError(f"code 8 tie: the servo left the tap at {tied_sense:.5f} V")
    codes = []
    for code in range(TRIM_CODES):
        sense = column(table, f"v(sense{code})")[-1]
        if abs(sense - vref) > 1e-4 * vref:
            raise MeasureError(f"code {code}: the servo left the tap at {sense:.5f} V")
        current = column(table, f"i(vp{code})")[-1]
        if current <= 0:
            raise MeasureError(f"code {code}: no current into the string")
        codes.append(sense / current)
    return tied_sense / tied_current, np.array(codes), replica


def code_steps_pct(currents):
    """Each code's rise of current over the code below it, in %, along the first axis."""
    currents = np.asarray(currents, dtype=float)
    return 100.0 * (currents[1:] / currents[:-1] - 1.0)


def rtrim_figures(table):
    """Tracking of R_8 against the replica, and each code's step in current."""
    tied, codes, replica = rtrim_resistances(table)
    currents = 1.0 / codes
    steps = code_steps_pct(currents)
    top = column(table, f"v(p{TRIM_CODES - 1})")[-1] / column(table, f"v(sense{TRIM_CODES - 1})")[-1]
    return {
        "track_pct": 100.0 * abs(tied / replica - 1.0),
        "r8_kohm": tied / 1e3,
        "step_min_pct": float(np.min(steps)),
        "step_max_pct": float(np.max(steps)),
        "code0_pct": 100.0 * (currents[0] / currents[8] - 1.0),
        "code15_pct": 100.0 * (currents[15] / currents[8] - 1.0),
        "top15_pct": 100.0 * (top - 1.0),
    }


# command line

def figures(bench, folder):
    path = lambda name: os.path.join(folder, name)
    if bench == "dc":
        return dc_figures(read_table(path("dc.txt")))
    if bench == "power_up":
        return power_up_figures(read_table(path("power_up.txt")))
    if bench == "enable":
        return enable_figures(read_table(path("enable.txt")))
    if bench == "clock":
        return clock_figures(read_table(path("clock.txt")))
    if bench == "bias_start":
        return bias_start_figures(read_table(path("bias_op.txt")), read_table(path("bias_tran.txt")))
    if bench == "compliance":
        return compliance_figures([read_table(path(f"compliance{k}.txt")) for k in range(4)])
    if bench == "mirror":
        return mirror_figures(read_table(path("mirror_op.txt")),
                              [read_table(path(f"mirror{k}.txt")) for k in range(4)])
    if bench == "loop":
        names = {8: "", 0: "0", 15: "15"}
        return loop_code_figures({code: (read_table(path(f"loop_voltage{end}.txt")),
                                         read_table(path(f"loop_current{end}.txt")))
                                  for code, end in names.items()})
    if bench == "step":
        return step_figures(read_table(path("step.txt")))
    if bench == "isolation":
        return isolation_figures(read_table(path("isolation.txt")))
    if bench == "isolation_group":
        return isolation_figures(read_table(path("isolation.txt")), watched=(3,))
    if bench == "lanes":
        return lanes_figures(read_table(path("lanes.txt")))
    if bench == "rtrim":
        return rtrim_figures(read_table(path("rtrim.txt")))
    if bench == "psrr":
        return psrr_figures(read_table(path("psrr_op.txt")), read_table(path("psrr_ac.txt")))
    raise MeasureError(f"unknown bench {bench}")


def main(argv):
    if len(argv) != 2:
        print("usage: measure.py BENCH", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        results = figures(argv[1], folder)
    except (MeasureError, OSError, ValueError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
