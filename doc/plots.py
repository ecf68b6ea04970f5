#!/usr/bin/env python3
"""Datasheet plots from the runs that `make plots` leaves under build/."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")


def run_table(bench, corner, name):
    return measure.read_table(os.path.join(RUNS, f"akabiastree.sim.{bench}", "spec", bench, corner, name))


def finish(figure, axis, xlabel, ylabel, title, out):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def output_currents(table):
    """A figure with the four output currents against time in us."""
    time = table["scale"] * 1e6
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for k in range(4):
        axis.plot(time, table[f"i(vo{k})"] * 1e6, label=f"OUT{k}")
    return figure, axis, time


def power_up(corner, out):
    table = run_table("power_up", corner, "power_up.txt")
    figure, axis, _ = output_currents(table)
    axis.axhline(-table["i(vrep)"][-1] * 1e6, color="gray", linestyle="--", linewidth=0.8, label="VREF/R")
    finish(figure, axis, "time (us)", "output current (uA)",
           f"Power-up from a 10 us supply ramp, {corner}, mirror extracted", out)


def loop(corner, out):
    frequency, gain = measure.loop_gain(run_table("loop", corner, "loop_voltage.txt"),
                                        run_table("loop", corner, "loop_current.txt"))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=100)
    top.semilogx(frequency, 20 * np.log10(np.abs(gain)))
    top.axhline(0, color="gray", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"Reference loop return ratio, {corner}, mirror extracted", fontsize=9)
    bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    bottom.axhline(-180, color="gray", linewidth=0.8)
    finish(figure, bottom, "frequency (Hz)", "phase (deg)", "", out)


def compliance(corner, out):
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for k in range(4):
        table = run_table("compliance", corner, f"compliance{k}.txt")
        voltage = table["scale"]
        current = table[f"i(vo{k})"]
        nominal = np.interp(0.6, voltage, current)
        axis.plot(voltage, 100 * (current / nominal - 1), label=f"OUT{k}")
    finish(figure, axis, "output voltage (V)", "change from 0.6 V (%)",
           f"Output compliance, {corner}, mirror extracted", out)


def enable(corner, out):
    table = run_table("enable", corner, "enable.txt")
    figure, axis, time = output_currents(table)
    axis.plot(time, table["v(en)"] / np.max(table["v(en)"]) * 10, color="gray", linestyle="--",
              linewidth=0.8, label="EN (10 = high)")
    finish(figure, axis, "time (us)", "output current (uA)",
           f"EN falling at 5 us and rising at 25 us, {corner}, mirror extracted", out)


def psrr(corner, out):
    operating = run_table("psrr", corner, "psrr_op.txt")
    table = run_table("psrr", corner, "psrr_ac.txt")
    frequency = np.real(table["scale"])
    sensitivity = 100 * np.abs(table["i(vo0)"]) / operating["i(vo0)"][-1]
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.loglog(frequency, sensitivity, label="OUT0")
    for frequency_limit, limit in ((1e3, 0.2), (1e6, 5.0)):
        axis.plot(frequency_limit, limit, "v", color="red")
    axis.hlines(20.0, 10, 10e6, color="red", linestyle="--", linewidth=0.8, label="limits")
    axis.grid(True, which="both", linewidth=0.3)
    finish(figure, axis, "frequency (Hz)", "sensitivity (%/V)",
           f"OUT0 current against 1 V on VDD, {corner}, mirror extracted", out)


def lanes(corner, out):
    table = run_table("lanes", corner, "lanes.txt")
    time = table["scale"] * 1e6
    shown = time >= 40
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for k in range(4):
        axis.plot(time[shown], table[f"i(vo{k})"][shown] * 1e6, label=f"OUT{k}")
    for name, label, high in (("v(lane_en1)", "LANE_EN1", 6), ("v(lane_en2)", "LANE_EN2, 3", 4)):
        axis.plot(time[shown], table[name][shown] / np.max(table[name]) * high, linestyle="--",
                  linewidth=0.8, label=f"{label} ({high} = high)")
    # the held outputs' 10 ns steps charge their 1 pF with spikes of 70 uA
    axis.set_ylim(-2, 25)
    finish(figure, axis, "time (us)", "output current (uA)",
           f"Lane 1 off and on, then lanes 1 to 3, {corner}, mirror extracted", out)


CORNERS = ("tt", "ss_cold", "ss_cold_rlow", "ff_hot", "fs_hot_lowv")


def trim(out):
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for corner in CORNERS:
        path = os.path.join(RUNS, "akabiastree.sim.trim", "spec", "trim", corner, "trim_currents.txt")
        rows = np.loadtxt(path)
        if rows.shape != (16, 6):
            raise SystemExit(f"{path}: expected 16 codes of code, four outputs and the replica")
        relative = 100 * (rows[:, 1] / rows[:, 5] - 1)
        axis.plot(rows[:, 0], relative, marker=".", label=corner)
    axis.axhline(0, color="gray", linewidth=0.8)
    axis.set_xticks(range(0, 16, 2))
    axis.grid(True, linewidth=0.3)
    finish(figure, axis, "CODE", "I(OUT0) R / VREF - 1 (%)",
           "OUT0 against the trim code, every corner, mirror extracted", out)


def main():
    folder = os.path.join(ROOT, "doc")
    power_up("tt", os.path.join(folder, "power_up_tt.png"))
    loop("fs_hot_lowv", os.path.join(folder, "loop_fs_hot_lowv.png"))
    compliance("ss_cold_rlow", os.path.join(folder, "compliance_ss_cold_rlow.png"))
    enable("ss_cold", os.path.join(folder, "enable_ss_cold.png"))
    psrr("ss_cold", os.path.join(folder, "psrr_ss_cold.png"))
    trim(os.path.join(folder, "trim_codes.png"))
    lanes("tt", os.path.join(folder, "lanes_tt.png"))


if __name__ == "__main__":
    main()
