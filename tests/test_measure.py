"""Known answers for the bench figures in benches/measure.py."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return str(path)


# tables

def test_read_table_names_and_values():
    table = measure.read_table(os.path.join(CASES, "dc_known.txt"))
    assert table["i(vo0)"][0] == pytest.approx(20.2e-6)
    assert table["i(vrep)"][0] == pytest.approx(-20e-6)
    assert table["vinp"][0] == pytest.approx(0.3)


def test_read_table_complex_pairs():
    table = measure.read_table(os.path.join(CASES, "ac_pair.txt"))
    assert table["v(vr)"][1] == pytest.approx(-500 - 500j)
    assert table["v(inn)"][0] == pytest.approx(1 + 0j)


@pytest.mark.parametrize("name", ["dc_garbled.txt", "dc_short_row.txt", "no_such_table.txt"])
def test_read_table_rejects_bad_input(name):
    with pytest.raises(MeasureError):
        measure.read_table(os.path.join(CASES, name))


def test_read_table_rejects_header_only(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" time v(vr)\n")
    with pytest.raises(MeasureError):
        measure.read_table(str(path))


def test_missing_vector_fails():
    table = measure.read_table(os.path.join(CASES, "ac_pair.txt"))
    with pytest.raises(MeasureError):
        measure.column(table, "i(vo0)")


# dc

def test_dc_known_answer():
    figures = measure.dc_figures(measure.read_table(os.path.join(CASES, "dc_known.txt")))
    assert figures["err_pct"] == pytest.approx(1.0)
    assert figures["vos_mv"] == pytest.approx(1.5)
    assert figures["d_pct"] == pytest.approx(100 * 0.4 / 20.0)


def dc_table(outputs, reference=20e-6, inn=0.3, inp=0.3):
    table = {f"i(vo{k})": np.array([value]) for k, value in enumerate(outputs)}
    table["i(vrep)"] = np.array([-reference])
    table["vinn"] = np.array([inn])
    table["vinp"] = np.array([inp])
    return table


def test_dc_worst_in_both_orders():
    low_first = measure.dc_figures(dc_table([19.0e-6, 20.1e-6, 20.0e-6, 20.2e-6]))
    low_last = measure.dc_figures(dc_table([20.2e-6, 20.0e-6, 20.1e-6, 19.0e-6]))
    assert low_first["err_pct"] == pytest.approx(5.0)
    assert low_last["err_pct"] == pytest.approx(5.0)


def test_dc_mismatch_and_offset_signs():
    forward = measure.dc_figures(dc_table([20.1e-6, 20e-6, 20e-6, 19.9e-6], inn=0.299, inp=0.3))
    reverse = measure.dc_figures(dc_table([19.9e-6, 20e-6, 20e-6, 20.1e-6], inn=0.301, inp=0.3))
    assert forward["d_pct"] == pytest.approx(1.0)
    assert reverse["d_pct"] == pytest.approx(-1.0)
    assert forward["vos_mv"] == pytest.approx(-1.0)
    assert reverse["vos_mv"] == pytest.approx(1.0)


def test_dc_factor_of_two_is_seen():
    figures = measure.dc_figures(dc_table([40e-6, 20e-6, 20e-6, 20e-6]))
    assert figures["err_pct"] == pytest.approx(100.0)


def test_dc_dead_replica_fails():
    with pytest.raises(MeasureError):
        measure.dc_figures(dc_table([20e-6] * 4, reference=0.0))


# SEL lines

def add_sel(table, code=8, vdd=1.8):
    """A steady one-hot SEL at code, and the supply it is judged against."""
    time = table["scale"]
    table["v(vdd)"] = vdd * np.ones_like(time)
    for bit in range(16):
        table[f"v(xdut.sel{bit})"] = (vdd if bit == code else 0.0) * np.ones_like(time)
    return table


def sel_case(code=8):
    table = add_sel({"scale": np.linspace(0, 10e-6, 1001)}, code)
    return table["scale"], table["v(vdd)"], measure.sel_lines(table)


def test_sel_right_code_reads_no_wrong_window():
    time, supply, lines = sel_case(5)
    windows = [(1e-6, 2e-6, 5), (8e-6, 10e-6, 5)]
    assert measure.sel_wrong(time, supply, lines, windows) == 0


@pytest.mark.parametrize("code", [0, 15])
def test_sel_other_code_is_wrong_at_both_ends(code):
    time, supply, lines = sel_case(code)
    assert measure.sel_wrong(time, supply, lines, [(1e-6, 2e-6, 8), (3e-6, 4e-6, code)]) == 1


@pytest.mark.parametrize("bit", [0, 15])
def test_sel_second_high_bit_or_half_level_is_wrong(bit):
    time, supply, lines = sel_case(8)
    lines[bit, 150:160] = supply[150:160]
    assert measure.sel_wrong(time, supply, lines, [(1e-6, 2e-6, 8), (3e-6, 4e-6, 8)]) == 1
    time, supply, lines = sel_case(8)
    lines[8, 350] = 0.5 * supply[350]
    assert measure.sel_wrong(time, supply, lines, [(1e-6, 2e-6, 8), (3e-6, 4e-6, 8)]) == 1


def test_sel_glitch_outside_the_windows_is_not_counted():
    time, supply, lines = sel_case(8)
    lines[:, 500] = 0.0
    assert measure.sel_wrong(time, supply, lines, [(1e-6, 2e-6, 8), (6e-6, 7e-6, 8)]) == 0


def test_sel_empty_window_fails():
    time, supply, lines = sel_case(8)
    with pytest.raises(MeasureError):
        measure.sel_wrong(time, supply, lines, [(20e-6, 21e-6, 8)])


def test_sel_missing_line_fails():
    table = add_sel({"scale": np.linspace(0, 1e-6, 11)})
    del table["v(xdut.sel15)"]
    with pytest.raises(MeasureError):
        measure.sel_lines(table)


# power_up

def power_up_table(tau, quiescent=50e-6, dead=None, reference=20e-6, length=60e-6):
    time = np.linspace(0, length, 6001)
    ramp = np.clip(time / 10e-6, 0, 1)
    currents = []
    for k in range(4):
        current = reference * (1 - np.exp(-time / tau[k]))
        if dead == k:
            current = 0.02 * current
        currents.append(current)
    supply = sum(currents) + quiescent * ramp
    table = {"scale": time, "i(vrep)": -reference * np.ones_like(time), "i(vdd)": -supply}
    for k in range(4):
        table[f"i(vo{k})"] = currents[k]
    return add_sel(table)


def test_settle_known_answer():
    figures = measure.power_up_figures(power_up_table([2e-6, 2e-6, 3e-6, 2e-6]))
    assert figures["settle_us"] == pytest.approx(3.0 * math.log(100), abs=0.02)
    assert figures["iq_ua"] == pytest.approx(50.0, rel=1e-6)
    assert figures["err_pct"] < 0.01
    assert figures["out2_ua"] == pytest.approx(20.0, rel=1e-6)
    assert figures["replica_ua"] == pytest.approx(20.0)
    assert figures["sel_wrong"] == 0


def test_power_up_lost_reset_code_is_counted():
    table = add_sel(power_up_table([1e-6] * 4), code=0)
    assert measure.power_up_figures(table)["sel_wrong"] == 1


def test_settle_worst_in_both_orders():
    first = measure.power_up_figures(power_up_table([4e-6, 1e-6, 1e-6, 1e-6]))
    last = measure.power_up_figures(power_up_table([1e-6, 1e-6, 1e-6, 4e-6]))
    assert first["settle_us"] == pytest.approx(4.0 * math.log(100), abs=0.02)
    assert last["settle_us"] == pytest.approx(first["settle_us"])


def test_settle_falling_signal():
    time = np.linspace(0, 10e-6, 1001)
    signal = 1.0 + np.exp(-time / 1e-6)
    # within 1% of 1.0 once exp(-t/tau) <= 0.01
    assert measure.settle_time(time, signal, 1.0) == pytest.approx(1e-6 * math.log(100), abs=2e-8)


def test_final_value_ignores_last_sample_glitch():
    table = power_up_table([1e-6] * 4)
    for k in range(4):
        table[f"i(vo{k})"][-1] *= 0.995
    figures = measure.power_up_figures(table)
    assert figures["err_pct"] < 0.01
    assert figures["settle_us"] < 10


def test_dead_output_never_reads_settled():
    figures = measure.power_up_figures(power_up_table([1e-6] * 4, dead=2))
    assert figures["settle_us"] == pytest.approx(60.0)
    assert figures["err_pct"] > 90


def test_power_up_overshoot_known_answer_both_orders():
    for k in (0, 3):
        table = power_up_table([1e-6] * 4)
        time = table["scale"]
        table[f"i(vo{k})"] = table[f"i(vo{k})"] * (1 + 0.25 * np.exp(-((time - 12e-6) / 0.5e-6) ** 2))
        figures = measure.power_up_figures(table)
        assert figures["overshoot_pct"] == pytest.approx(25.0, abs=0.1)


def test_power_up_rising_output_has_no_overshoot():
    assert measure.power_up_figures(power_up_table([2e-6] * 4))["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


# enable

def enable_table(tau_on=(1e-6,) * 4, tau_off=(0.2e-6,) * 4, leak=(1e-9, 2e-9, 3e-9, 4e-9),
                 bump=None, dead=None, idle=0.3e-6, on=20e-6, quiescent=60e-6):
    time = np.linspace(0, 60e-6, 12001)
    fall, rise = 5e-6, 25e-6
    enable = np.where((time >= fall) & (time < rise), 0.0, 1.8)
    table = {"scale": time, "v(en)": enable}
    supply = np.zeros_like(time)
    for k in range(4):
        off = leak[k] + (on - leak[k]) * np.exp(-np.clip(time - fall, 0, None) / tau_off[k])
        back = leak[k] + (on - leak[k]) * (1 - np.exp(-np.clip(time - rise, 0, None) / tau_on[k]))
        current = np.where(time < fall, on, np.where(time < rise, off, back))
        if bump == k:
            current = current * (1 + 0.3 * np.exp(-((time - 40e-6) / 0.3e-6) ** 2))
        if dead == k:
            current = np.where(time < rise, current, 0.1 * current)
        table[f"i(vo{k})"] = current
        supply += current
    supply += np.where((time >= fall) & (time < rise), idle - sum(leak), quiescent)
    table["i(vdd)"] = -supply
    table["vbc"] = np.where((time >= fall + 1e-6) & (time < rise), 0.02, 0.5)
    return add_sel(table)


def test_enable_known_answer():
    figures = measure.enable_figures(enable_table(tau_on=(1e-6, 1e-6, 3e-6, 1e-6), tau_off=(0.2e-6, 0.5e-6, 0.2e-6, 0.2e-6)))
    assert figures["idd_off_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["iout_off_na"] == pytest.approx(4.0, rel=1e-3)
    assert figures["on_us"] == pytest.approx(3.0 * math.log(100), abs=0.02)
    assert figures["off_us"] == pytest.approx(0.5 * math.log(100), abs=0.02)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["vbc_off_v"] == pytest.approx(0.02, rel=1e-6)
    assert figures["sel_wrong"] == 0


def test_enable_code_loaded_with_en_low_is_counted():
    table = enable_table()
    late = table["scale"] > 15e-6
    table["v(xdut.sel3)"] = np.where(late, 1.8, 0.0)
    table["v(xdut.sel8)"] = np.where(late, 0.0, 1.8)
    assert measure.enable_figures(table)["sel_wrong"] == 2


def test_enable_without_cascode_bias_vector_fails():
    table = enable_table()
    del table["vbc"]
    with pytest.raises(MeasureError):
        measure.enable_figures(table)


def test_enable_worst_in_both_orders():
    first = measure.enable_figures(enable_table(tau_on=(3e-6, 1e-6, 1e-6, 1e-6), leak=(9e-9, 1e-9, 1e-9, 1e-9)))
    last = measure.enable_figures(enable_table(tau_on=(1e-6, 1e-6, 1e-6, 3e-6), leak=(1e-9, 1e-9, 1e-9, 9e-9)))
    for figures in (first, last):
        assert figures["on_us"] == pytest.approx(3.0 * math.log(100), abs=0.02)
        assert figures["iout_off_na"] == pytest.approx(9.0, rel=1e-3)


def test_enable_overshoot_both_orders():
    for k in (0, 3):
        figures = measure.enable_figures(enable_table(bump=k))
        assert figures["overshoot_pct"] == pytest.approx(30.0, abs=0.2)


def test_enable_dead_output_never_reads_on():
    figures = measure.enable_figures(enable_table(dead=1))
    assert figures["on_us"] == pytest.approx(35.0)


def test_enable_output_left_on_gives_whole_off_window():
    figures = measure.enable_figures(enable_table(leak=(1e-9, 1e-6, 1e-9, 1e-9)))
    assert figures["off_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["iout_off_na"] == pytest.approx(1000.0, rel=1e-3)


def test_enable_without_a_second_edge_fails():
    table = enable_table()
    table["v(en)"] = np.where(table["scale"] < 5e-6, 1.8, 0.0)
    with pytest.raises(MeasureError):
        measure.enable_figures(table)


def test_enable_starting_low_fails():
    table = enable_table()
    table["v(en)"] = 1.8 - table["v(en)"]
    with pytest.raises(MeasureError):
        measure.enable_figures(table)



# clock

def clock_table(jump=0.0, idle=0.3e-6, burst_off=0.1e-6, code=5, count=50):
    """EN falls at 32 us and rises at 52 us; bursts of 50 MHz from 30 us and 45 us."""
    time = np.linspace(0, 60e-6, 600001)
    vdd = 1.8
    enable = np.where((time >= 32e-6) & (time < 52e-6), 0.0, vdd)
    phase = np.zeros_like(time, dtype=bool)
    for start in (30e-6, 45e-6):
        inside = (time >= start) & (time < start + count * 20e-9)
        phase |= inside & (((time - start) % 20e-9) < 10e-9)
    clock = np.where(phase, vdd, 0.0)
    table = {"scale": time, "v(en)": enable, "v(clk)": clock}
    on = (time < 32e-6) | (time >= 53e-6)
    for k in range(4):
        current = np.where(on, 20e-6, 1e-9)
        if k == 2:
            current = current * (1 + jump * ((time >= 30.5e-6) & (time < 30.6e-6)))
        table[f"i(vo{k})"] = current
    off_burst = (time >= 45e-6) & (time < 46e-6)
    table["i(vdd)"] = -np.where(on, 140e-6, idle + burst_off * off_burst)
    for bit in range(4):
        table[f"v(code{bit})"] = np.full_like(time, vdd if (code >> bit) & 1 else 0.0)
    return add_sel(table, code)


def test_clock_known_answer():
    figures = measure.clock_figures(clock_table(jump=0.002))
    assert figures["dev_pct"] == pytest.approx(0.2, rel=1e-6)
    assert figures["idd_off_ua"] == pytest.approx(0.4, rel=2e-3)
    assert figures["idd_off_idle_ua"] == pytest.approx(0.3, rel=1e-6)
    assert figures["code"] == 5
    assert figures["sel_wrong"] == 0


def test_clock_quiet_outputs_read_zero():
    assert measure.clock_figures(clock_table())["dev_pct"] == pytest.approx(0.0, abs=1e-9)


def test_clock_lost_code_counts_every_window():
    table = clock_table()
    table["v(xdut.sel5)"] = np.where(table["scale"] > 40e-6, 0.0, 1.8)
    table["v(xdut.sel8)"] = np.where(table["scale"] > 40e-6, 1.8, 0.0)
    assert measure.clock_figures(table)["sel_wrong"] == 2


def test_clock_without_a_burst_fails():
    with pytest.raises(MeasureError):
        measure.clock_figures(clock_table(count=3))

# bias_start

def test_bias_ratio_known_answer():
    time = np.linspace(0, 30e-6, 301)
    current = 10e-6 * (1 - np.exp(-time / 2e-6))
    ratio = measure.bias_start_ratio(10e-6, time, current, design_current=10e-6)
    assert ratio == pytest.approx(1 - math.exp(-10), rel=1e-6)


def test_bias_ratio_half_started_core():
    time = np.linspace(0, 30e-6, 301)
    current = 5e-6 * np.ones_like(time)
    assert measure.bias_start_ratio(10e-6, time, current, 10e-6) == pytest.approx(0.5)


def test_bias_ratio_dead_operating_point_reads_zero():
    time = np.linspace(0, 30e-6, 301)
    leakage = 1e-12 * np.ones_like(time)
    assert measure.bias_start_ratio(1e-12, time, leakage, 10e-6) == 0.0


def test_bias_ratio_short_run_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasureError):
        measure.bias_start_ratio(10e-6, time, np.ones_like(time), 10e-6)


# compliance

def test_compliance_known_answer():
    voltage = np.linspace(0.2, 0.95, 76)
    current = 20e-6 * (1 + 0.01 * (voltage - 0.6))
    assert measure.compliance_deviation(voltage, current) == pytest.approx(0.4)


def test_compliance_worst_in_both_orders():
    voltage = np.linspace(0.2, 0.95, 76)
    good = 20e-6 * np.ones_like(voltage)
    bad = 20e-6 * np.where(voltage > 0.9, 0.97, 1.0)
    tables = [{"scale": voltage, f"i(vo{k})": good} for k in range(4)]
    first = list(tables)
    first[0] = {"scale": voltage, "i(vo0)": bad}
    last = list(tables)
    last[3] = {"scale": voltage, "i(vo3)": bad}
    assert measure.compliance_figures(first)["dev_pct"] == pytest.approx(3.0)
    assert measure.compliance_figures(last)["dev_pct"] == pytest.approx(3.0)


def test_compliance_short_sweep_fails():
    voltage = np.linspace(0.3, 0.95, 66)
    with pytest.raises(MeasureError):
        measure.compliance_deviation(voltage, 20e-6 * np.ones_like(voltage))


def test_compliance_needs_four_outputs():
    voltage = np.linspace(0.2, 0.95, 76)
    with pytest.raises(MeasureError):
        measure.compliance_figures([{"scale": voltage, "i(vo0)": np.ones_like(voltage)}])


# mirror

MIRROR_KNOWN = os.path.join(CASES, "mirror_known")


def mirror_tables(folder=MIRROR_KNOWN):
    op = measure.read_table(os.path.join(folder, "mirror_op.txt"))
    sweeps = [measure.read_table(os.path.join(folder, f"mirror{k}.txt")) for k in range(4)]
    return op, sweeps


def mirror_op(outputs, feed=20e-6, held=0.3, wanted=0.3):
    table = {f"i(vo{k})": np.array([value]) for k, value in enumerate(outputs)}
    table["i(vfeed)"] = np.array([feed])
    table["vfeed"] = np.array([held])
    table["vset"] = np.array([wanted])
    return table


def test_mirror_known_answer():
    figures = measure.mirror_figures(*mirror_tables())
    # OUT2 droops 1.5% at 0.2 V; OUT0's 0.8% slope is smaller
    assert figures["dev_pct"] == pytest.approx(1.5)
    assert figures["feed_ua"] == pytest.approx(20.0)
    assert figures["copy_pct"] == pytest.approx(0.2)


def test_mirror_worst_in_both_orders():
    voltage = np.linspace(0.2, 0.95, 76)
    flat = 20e-6 * np.ones_like(voltage)
    droop = 20e-6 * np.where(voltage < 0.25, 0.96, 1.0)
    op = mirror_op([20e-6] * 4)
    for worst in (0, 3):
        sweeps = [{"scale": voltage, f"i(vo{k})": droop if k == worst else flat} for k in range(4)]
        assert measure.mirror_figures(op, sweeps)["dev_pct"] == pytest.approx(4.0)


def test_mirror_copy_error_both_signs():
    _, sweeps = mirror_tables()
    high = measure.mirror_figures(mirror_op([20e-6, 20e-6, 20e-6, 20.06e-6]), sweeps)
    low = measure.mirror_figures(mirror_op([19.94e-6, 20e-6, 20e-6, 20e-6]), sweeps)
    assert high["copy_pct"] == pytest.approx(0.3)
    assert low["copy_pct"] == pytest.approx(0.3)


def test_mirror_feed_is_not_doubled_or_halved():
    _, sweeps = mirror_tables()
    figures = measure.mirror_figures(mirror_op([20e-6] * 4, feed=10e-6), sweeps)
    assert figures["feed_ua"] == pytest.approx(10.0)
    assert figures["copy_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("feed", [0.0, -20e-6])
def test_mirror_dead_or_reversed_feed_fails(feed):
    _, sweeps = mirror_tables()
    with pytest.raises(MeasureError):
        measure.mirror_figures(mirror_op([20e-6] * 4, feed=feed), sweeps)


def test_mirror_servo_off_target_fails():
    _, sweeps = mirror_tables()
    with pytest.raises(MeasureError):
        measure.mirror_figures(mirror_op([20e-6] * 4, held=0.25), sweeps)


def test_mirror_needs_four_sweeps():
    op, sweeps = mirror_tables()
    with pytest.raises(MeasureError):
        measure.mirror_figures(op, sweeps[:3])


def test_mirror_reversed_output_current_fails():
    op, sweeps = mirror_tables()
    sweeps[1] = {"scale": sweeps[1]["scale"], "i(vo1)": -sweeps[1]["i(vo1)"]}
    with pytest.raises(MeasureError):
        measure.mirror_figures(op, sweeps)


# loop

def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_loop_single_pole_known_answer():
    frequency = np.logspace(0, 9, 3601)
    gain = 1000.0 / (1 + 1j * frequency / 1e3)
    figures = measure.loop_figures(frequency, gain)
    unity = 1e3 * math.sqrt(1000.0 ** 2 - 1)
    assert figures["gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert figures["ugf_hz"] == pytest.approx(unity, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(unity / 1e3)), abs=0.05)


def test_loop_two_pole_against_fine_search():
    frequency = np.logspace(0, 9, 3601)
    gain = two_pole(frequency, 1e4, 100.0, 1e6)
    figures = measure.loop_figures(frequency, gain)
    fine = np.logspace(5, 7, 200001)
    magnitude = np.abs(two_pole(fine, 1e4, 100.0, 1e6))
    unity = fine[np.argmin(np.abs(magnitude - 1))]
    margin = 180 - math.degrees(math.atan(unity / 100.0) + math.atan(unity / 1e6))
    assert figures["ugf_hz"] == pytest.approx(unity, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert 45 < figures["pm_deg"] < 60


def test_loop_positive_feedback_has_no_margin():
    frequency = np.logspace(0, 9, 3601)
    gain = -two_pole(frequency, 1e4, 100.0, 1e6)
    assert measure.loop_figures(frequency, gain)["pm_deg"] == 0.0


def injection_tables(frequency, amplifier, source_impedance, load_impedance):
    """Both injection runs on a loop of gain -A behind Zs, loaded by Zl at INN."""
    ratio = source_impedance / load_impedance
    voltage_ratio = amplifier + ratio
    current_ratio = (1 + amplifier) / ratio
    voltage = {"scale": frequency, "v(sense)": -voltage_ratio, "v(inn)": np.ones_like(voltage_ratio)}
    into_input = 1.0 / (1.0 + current_ratio)
    current = {"scale": frequency, "i(vinject)": -into_input}
    return voltage, current


def test_loop_double_injection_removes_loading():
    frequency = np.logspace(0, 9, 3601)
    amplifier = two_pole(frequency, 1e4, 100.0, 1e6)
    source = 2e3 * np.ones_like(frequency)
    load = 1.0 / (2j * math.pi * frequency * 3e-12)
    voltage, current = injection_tables(frequency, amplifier, source, load)
    loaded = amplifier * load / (source + load)
    expected = measure.loop_figures(frequency, loaded)
    figures = measure.loop_table_figures(voltage, current)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=1e-6)
    assert figures["ugf_hz"] == pytest.approx(expected["ugf_hz"], rel=1e-9)
    single = measure.loop_figures(frequency, -voltage["v(sense)"] / voltage["v(inn)"])
    assert abs(single["pm_deg"] - expected["pm_deg"]) > 1e-3


def test_loop_sign_from_bench_vectors():
    frequency = np.logspace(0, 9, 901)
    amplifier = two_pole(frequency, 1e3, 1e3, 1e8)
    voltage, current = injection_tables(frequency, amplifier, 1e3 * np.ones_like(frequency), 1e12 * np.ones_like(frequency))
    assert measure.loop_table_figures(voltage, current)["pm_deg"] > 80
    voltage, current = injection_tables(frequency, -amplifier, 1e3 * np.ones_like(frequency), 1e12 * np.ones_like(frequency))
    assert measure.loop_table_figures(voltage, current)["pm_deg"] == 0.0


def code_tables(frequency):
    """Injection tables for codes 8, 0 and 15 with second poles of 1, 2 and 0.5 MHz."""
    tables = {}
    for code, pole in ((8, 1e6), (0, 2e6), (15, 0.5e6)):
        amplifier = two_pole(frequency, 1e4, 100.0, pole)
        tables[code] = injection_tables(frequency, amplifier, 1e3 * np.ones_like(frequency),
                                        1e12 * np.ones_like(frequency))
    return tables


def test_loop_codes_keep_code_8_under_the_plain_names():
    frequency = np.logspace(0, 9, 3601)
    tables = code_tables(frequency)
    figures = measure.loop_code_figures(tables)
    for code, name in ((8, "pm_deg"), (0, "pm0_deg"), (15, "pm15_deg")):
        assert figures[name] == pytest.approx(measure.loop_table_figures(*tables[code])["pm_deg"], abs=1e-9)
    assert figures["gain_db"] == pytest.approx(measure.loop_table_figures(*tables[8])["gain_db"])
    # a later second pole leaves more margin
    assert figures["pm0_deg"] > figures["pm_deg"] > figures["pm15_deg"]


def write_complex_table(path, scale, vectors):
    names = ["frequency"]
    columns = [scale]
    for name, values in vectors.items():
        names += [name, name]
        columns += [np.real(values), np.imag(values)]
    return write_table(path, names, columns)


def test_command_line_loop_reads_three_codes(monkeypatch, tmp_path, capsys):
    frequency = np.logspace(0, 9, 901)
    tables = code_tables(frequency)
    for code, end in ((8, ""), (0, "0"), (15, "15")):
        voltage, current = tables[code]
        write_complex_table(tmp_path / f"loop_voltage{end}.txt", frequency,
                            {"v(sense)": voltage["v(sense)"], "v(inn)": voltage["v(inn)"]})
        write_complex_table(tmp_path / f"loop_current{end}.txt", frequency,
                            {"i(vinject)": current["i(vinject)"]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "loop"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"pm_deg", "ugf_hz", "gain_db", "pm0_deg", "pm15_deg"}
    (tmp_path / "loop_current15.txt").unlink()
    assert measure.main(["measure.py", "loop"]) == 1


def test_loop_without_crossing_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        measure.loop_figures(frequency, 1000.0 * np.ones_like(frequency, dtype=complex))
    with pytest.raises(MeasureError):
        measure.loop_figures(frequency, 0.5 * np.ones_like(frequency, dtype=complex))


# step

def second_order_step(time, start, size, damping, natural):
    elapsed = np.clip(time - start, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    envelope = np.exp(-damping * natural * elapsed)
    shape = 1 - envelope * (np.cos(damped * elapsed) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))
    return size * np.where(time >= start, shape, 0.0)


def step_table(up_damping, down_damping):
    time = np.linspace(0, 45e-6, 45001)
    natural = 2 * math.pi * 1e6
    tap = 0.3 + 0.01 * ((time >= 5e-6) & (time < 25e-6))
    vr = 0.3 + second_order_step(time, 5e-6, 0.01, up_damping, natural)
    vr = vr - second_order_step(time, 25e-6, 0.01, down_damping, natural)
    return {"scale": time, "v(tap)": tap, "vr": vr}


def expected_overshoot(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def test_step_known_answer_both_orders():
    worse_up = measure.step_figures(step_table(0.5, 0.8))["overshoot_pct"]
    worse_down = measure.step_figures(step_table(0.8, 0.5))["overshoot_pct"]
    assert worse_up == pytest.approx(expected_overshoot(0.5), abs=0.1)
    assert worse_down == pytest.approx(expected_overshoot(0.5), abs=0.1)


def test_step_dead_loop_fails():
    table = step_table(0.5, 0.5)
    table["vr"] = 0.3 + 0.001 * (table["v(tap)"] - 0.3)
    with pytest.raises(MeasureError):
        measure.step_figures(table)


def test_step_edges_found():
    table = step_table(0.7, 0.7)
    up, down, size = measure.step_edges(table["scale"], table["v(tap)"])
    assert up == pytest.approx(5e-6, abs=2e-9)
    assert down == pytest.approx(25e-6, abs=2e-9)
    assert size == pytest.approx(0.01)


# command line

def test_command_line_needs_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "dc"]) == 2


def test_command_line_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "dc"]) == 1


def test_command_line_prints_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with open(os.path.join(CASES, "dc_known.txt")) as source:
        (tmp_path / "dc.txt").write_text(source.read())
    assert measure.main(["measure.py", "dc"]) == 0
    printed = capsys.readouterr().out
    assert "err_pct = 1\n" in printed
    assert "vos_mv = 1.5\n" in printed


def copy_mirror_case(folder):
    for name in os.listdir(MIRROR_KNOWN):
        with open(os.path.join(MIRROR_KNOWN, name)) as source:
            (folder / name).write_text(source.read())


def test_command_line_mirror(monkeypatch, tmp_path, capsys):
    copy_mirror_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "mirror"]) == 0
    printed = capsys.readouterr().out
    assert "dev_pct = 1.5\n" in printed
    assert "feed_ua = 20\n" in printed


def test_command_line_mirror_missing_sweep_fails(monkeypatch, tmp_path):
    copy_mirror_case(tmp_path)
    (tmp_path / "mirror2.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "mirror"]) == 1


def test_command_line_mirror_garbled_sweep_fails(monkeypatch, tmp_path):
    copy_mirror_case(tmp_path)
    with open(os.path.join(CASES, "mirror_garbled.txt")) as source:
        (tmp_path / "mirror1.txt").write_text(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "mirror"]) == 1


def test_command_line_unknown_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "noise"]) == 1


# isolation

def isolation_table(disturbances=(), shifts=(), length=180e-6, vdd=1.8, edges=(60e-6, 90e-6, 120e-6, 150e-6)):
    """Lanes at 20 uA; disturbances are (lane, edge, size) decaying with 0.2 us, shifts (lane, edge, size) stay."""
    time = np.linspace(0, length, 180001)
    on = np.clip(time / 10e-6, 0, 1) * vdd
    on[(time >= edges[0]) & (time < edges[1])] = 0.0
    short = np.where((time >= edges[2]) & (time < edges[3]), vdd, 0.0)
    table = {"scale": time, "v(on0)": on, "v(short0)": short}
    for lane in (1, 2, 3):
        table[f"i(vm{lane})"] = 20e-6 * np.ones_like(time)
    for lane, edge, size in disturbances:
        after = time >= edge
        table[f"i(vm{lane})"][after] += 20e-6 * size * np.exp(-(time[after] - edge) / 0.2e-6)
    for lane, edge, size in shifts:
        table[f"i(vm{lane})"][time >= edge] += 20e-6 * size
    return table


def test_isolation_known_answer():
    figures = measure.isolation_figures(isolation_table(
        disturbances=[(2, 90e-6, -0.015)], shifts=[(3, 120e-6, 0.0005)]))
    assert figures["peak_pct"] == pytest.approx(1.5, rel=1e-3)
    assert figures["late_pct"] == pytest.approx(0.05, rel=1e-3)


def test_isolation_worst_in_both_orders():
    first = measure.isolation_figures(isolation_table(
        disturbances=[(1, 60e-6, 0.02), (3, 120e-6, -0.01)]))
    last = measure.isolation_figures(isolation_table(
        disturbances=[(1, 60e-6, -0.01), (3, 120e-6, 0.02)]))
    assert first["peak_pct"] == pytest.approx(2.0, rel=1e-3)
    assert last["peak_pct"] == pytest.approx(2.0, rel=1e-3)


def test_isolation_late_is_taken_before_the_next_edge():
    # a slow tail from the off edge, still 0.2% at 5 us, is late
    table = isolation_table()
    time = table["scale"]
    after = time >= 60e-6
    table["i(vm2)"][after] += 20e-6 * 0.002 * np.exp(-(time[after] - 65e-6) / 100e-6)
    assert measure.isolation_figures(table)["late_pct"] == pytest.approx(0.2, rel=0.01)


def test_isolation_group_watches_its_one_lane():
    table = isolation_table(disturbances=[(3, 60e-6, 0.04)])
    for lane in (1, 2):
        del table[f"i(vm{lane})"]
    assert measure.isolation_figures(table, watched=(3,))["peak_pct"] == pytest.approx(4.0, rel=1e-3)
    del table["i(vm3)"]
    with pytest.raises(MeasureError):
        measure.isolation_figures(table, watched=(3,))


def test_isolation_missing_edge_fails():
    table = isolation_table()
    table["v(short0)"] = np.zeros_like(table["scale"])
    with pytest.raises(MeasureError):
        measure.isolation_figures(table)


def test_isolation_short_run_fails():
    with pytest.raises(MeasureError):
        measure.isolation_figures(isolation_table(length=152e-6))


def test_isolation_dead_lane_fails():
    table = isolation_table()
    table["i(vm3)"] = np.zeros_like(table["scale"])
    with pytest.raises(MeasureError):
        measure.isolation_figures(table)


def test_isolation_missing_lane_fails():
    table = isolation_table()
    del table["i(vm2)"]
    with pytest.raises(MeasureError):
        measure.isolation_figures(table)


# psrr

PSRR_KNOWN = os.path.join(CASES, "psrr_known")


def test_psrr_known_answer():
    figures = measure.psrr_figures(measure.read_table(os.path.join(PSRR_KNOWN, "psrr_op.txt")),
                                   measure.read_table(os.path.join(PSRR_KNOWN, "psrr_ac.txt")))
    assert figures["s1k_pct_v"] == pytest.approx(100 * (0.001 + 0.5e-5), rel=1e-6)
    assert figures["s1m_pct_v"] == pytest.approx(100 * (0.001 + 0.005), rel=1e-6)
    # the peak stops at 10 MHz although the sensitivity keeps rising
    assert figures["peak_pct_v"] == pytest.approx(100 * (0.001 + 0.05), rel=1e-6)
    assert figures["s100m_pct_v"] == pytest.approx(100 * (0.001 + 0.5), rel=1e-6)


def test_psrr_peak_in_both_orders():
    frequency = np.logspace(1, 8, 141)
    low_bump = 1e-3 + 0.04 * np.exp(-np.log10(frequency / 1e5) ** 2 / 0.01)
    high_bump = 1e-3 + 0.04 * np.exp(-np.log10(frequency / 5e6) ** 2 / 0.01)
    for shape in (low_bump, high_bump):
        figures = measure.supply_sensitivity(frequency, 20e-6 * shape * (1 - 1j) / abs(1 - 1j), 20e-6, 20e-6)
        assert figures["peak_pct_v"] == pytest.approx(4.1, rel=1e-3)


def test_psrr_dead_core_fails():
    frequency = np.logspace(1, 8, 141)
    with pytest.raises(MeasureError):
        measure.supply_sensitivity(frequency, 1e-12 * np.ones(141), 1e-10, 20e-6)


def test_psrr_short_sweep_fails():
    frequency = np.logspace(1, 7, 121)
    with pytest.raises(MeasureError):
        measure.supply_sensitivity(frequency, 1e-9 * np.ones(121), 20e-6, 20e-6)


def test_command_line_psrr(monkeypatch, tmp_path, capsys):
    for name in os.listdir(PSRR_KNOWN):
        with open(os.path.join(PSRR_KNOWN, name)) as source:
            (tmp_path / name).write_text(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "psrr"]) == 0
    assert "s1m_pct_v = 0.6\n" in capsys.readouterr().out


def test_command_line_psrr_missing_ac_fails(monkeypatch, tmp_path):
    with open(os.path.join(PSRR_KNOWN, "psrr_op.txt")) as source:
        (tmp_path / "psrr_op.txt").write_text(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "psrr"]) == 1


def test_command_line_isolation_garbled_fails(monkeypatch, tmp_path):
    (tmp_path / "isolation.txt").write_text(" time i(vm1) i(vm2)\n 0 1e-5 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "isolation"]) == 1


# rtrim

def rtrim_table():
    return measure.read_table(os.path.join(CASES, "rtrim_known.txt"))


def test_rtrim_known_answer():
    # replica 15 kOhm, tied string 15007.5 Ohm, every code 0.5% above the last
    figures = measure.rtrim_figures(rtrim_table())
    assert figures["track_pct"] == pytest.approx(0.05, rel=1e-6)
    assert figures["r8_kohm"] == pytest.approx(15.0075, rel=1e-6)
    assert figures["step_min_pct"] == pytest.approx(0.5, rel=1e-6)
    assert figures["step_max_pct"] == pytest.approx(0.5, rel=1e-6)
    assert figures["code0_pct"] == pytest.approx(100 * (1.005 ** -8 - 1), rel=1e-6)
    assert figures["code15_pct"] == pytest.approx(100 * (1.005 ** 7 - 1), rel=1e-6)
    assert figures["top15_pct"] == pytest.approx(8.0, rel=1e-6)


def test_rtrim_tracking_in_both_directions():
    table = rtrim_table()
    table["i(vp_tie)"] = np.array([0.3 / 14992.5])
    assert measure.rtrim_figures(table)["track_pct"] == pytest.approx(0.05, rel=1e-6)


def test_rtrim_codes_swapped_read_as_a_falling_step():
    table = rtrim_table()
    table["i(vp4)"], table["i(vp5)"] = table["i(vp5)"], table["i(vp4)"]
    figures = measure.rtrim_figures(table)
    assert figures["step_min_pct"] < 0
    assert figures["step_max_pct"] > 0.9


def test_rtrim_servo_off_target_fails():
    table = rtrim_table()
    table["v(sense3)"] = np.array([0.31])
    with pytest.raises(MeasureError):
        measure.rtrim_figures(table)
    table = rtrim_table()
    table["v(sense_tie)"] = np.array([1.62])
    with pytest.raises(MeasureError):
        measure.rtrim_figures(table)


@pytest.mark.parametrize("name", ["i(vp_tie)", "i(vp0)", "i(vrep)"])
def test_rtrim_dead_string_fails(name):
    table = rtrim_table()
    table[name] = -table[name]
    with pytest.raises(MeasureError):
        measure.rtrim_figures(table)


def test_command_line_rtrim(monkeypatch, tmp_path, capsys):
    (tmp_path / "rtrim.txt").write_text(open(os.path.join(CASES, "rtrim_known.txt")).read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "rtrim"]) == 0
    assert "track_pct = 0.05" in capsys.readouterr().out


# lanes

def lanes_table(bumps=(), leak=2e-9, tau=2e-6, on=20e-6, bias=3.75e-6, quiescent=100e-6):
    """LANE_EN1 off from 60 to 110 us, LANE_EN1 to LANE_EN3 off from 160 to
    210 us; an off output is pulled to VSS 20 us after its edge for 20 us.
    Each bump is (output, time, fraction) on top of that output's current."""
    time = np.linspace(0, 260e-6, 26001)
    one_off = ((time >= 60e-6) & (time < 110e-6)) | ((time >= 160e-6) & (time < 210e-6))
    group_off = (time >= 160e-6) & (time < 210e-6)
    pulled = ((time >= 80e-6) & (time < 100e-6)) | ((time >= 180e-6) & (time < 200e-6))
    table = {"scale": time, "v(lane_en1)": np.where(one_off, 0.0, 1.8),
             "v(lane_en2)": np.where(group_off, 0.0, 1.8), "v(out1)": np.where(pulled, 0.0, 0.6)}
    supply = np.full_like(time, quiescent)
    for k in range(4):
        off = np.zeros_like(time, dtype=bool) if k == 0 else (one_off if k == 1 else group_off)
        rise = np.where(time >= 210e-6, 210e-6, 110e-6) if k == 1 else np.full_like(time, 210e-6)
        back = on * (1 - np.exp(-np.clip(time - rise, 0, None) / tau))
        returning = (time >= rise) & (time < rise + 50e-6) & (k > 0)
        current = np.where(off, leak, np.where(returning, np.maximum(back, leak), on))
        for output, at, fraction in bumps:
            if output == k:
                current = current * (1 + fraction * np.exp(-((time - at) / 0.3e-6) ** 2))
        table[f"i(vo{k})"] = current
        supply += current + np.where(off, 0.0, bias)
    table["i(vdd)"] = -supply
    return table


def test_lanes_known_answer():
    figures = measure.lanes_figures(lanes_table(bumps=[(0, 61e-6, 0.015), (2, 112e-6, -0.01), (0, 166e-6, 0.002),
                                                       (0, 162e-6, 0.04)]))
    assert figures["peak_one_pct"] == pytest.approx(1.5, rel=0.01)
    assert figures["late_one_pct"] < 1e-3
    assert figures["peak_three_pct"] == pytest.approx(4.0, rel=0.01)
    assert figures["late_three_pct"] == pytest.approx(0.2, rel=0.02)
    assert figures["off_na"] == pytest.approx(2.0, rel=1e-3)
    assert figures["on_us"] == pytest.approx(2e-6 * math.log(100) * 1e6, abs=0.05)
    assert figures["overshoot_pct"] < 1e-6
    assert figures["supply_drop"] == pytest.approx((20 + 3.75) / 20, rel=1e-3)


def test_lanes_one_lane_late_and_overshoot():
    figures = measure.lanes_figures(lanes_table(bumps=[(3, 67e-6, 0.003), (1, 120e-6, 0.12)]))
    assert figures["late_one_pct"] == pytest.approx(0.3, rel=0.02)
    assert figures["overshoot_pct"] > 5.0


def test_lanes_lane_that_never_returns_reads_whole_window():
    table = lanes_table()
    table["i(vo1)"] = np.where(table["scale"] >= 110e-6, 1e-9, table["i(vo1)"])
    assert measure.lanes_figures(table)["on_us"] >= 50.0


def test_lanes_missing_edge_fails():
    table = lanes_table()
    table["v(lane_en2)"] = np.full_like(table["scale"], 1.8)
    with pytest.raises(MeasureError):
        measure.lanes_figures(table)
