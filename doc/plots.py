#!/usr/bin/env python3
"""Datasheet plots from the runs that `make plots` leaves under build/."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")


def run_table(bench, corner, name):
    return measure.read_table(os.path.join(RUNS, f"akabiastree.sim.{bench}", "spec", bench, corner, name))


def power_up(corner, out):
    table = run_table("power_up", corner, "power_up.txt")
    time = table["scale"] * 1e6
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for k in range(4):
        axis.plot(time, table[f"i(vo{k})"] * 1e6, label=f"OUT{k}")
    axis.axhline(-table["i(vrep)"][-1] * 1e6, color="gray", linestyle="--", linewidth=0.8, label="VREF/R")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output current (uA)")
    axis.set_title(f"Power-up from a 10 us supply ramp, {corner}, schematic", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def loop(corner, out):
    voltage = run_table("loop", corner, "loop_voltage.txt")
    current = run_table("loop", corner, "loop_current.txt")
    frequency = voltage["scale"]
    voltage_ratio = -voltage["v(vr)"] / voltage["v(inn)"]
    into_input = -current["i(vinject)"]
    gain = measure.return_ratio(voltage_ratio, (1.0 - into_input) / into_input)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=100)
    top.semilogx(frequency, 20 * np.log10(np.abs(gain)))
    top.axhline(0, color="gray", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"Reference loop return ratio, {corner}, schematic", fontsize=9)
    bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    bottom.axhline(-180, color="gray", linewidth=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(out)


def compliance(corner, out):
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for k in range(4):
        table = run_table("compliance", corner, f"compliance{k}.txt")
        voltage = table["scale"]
        current = table[f"i(vo{k})"]
        nominal = np.interp(0.6, voltage, current)
        axis.plot(voltage, 100 * (current / nominal - 1), label=f"OUT{k}")
    axis.set_xlabel("output voltage (V)")
    axis.set_ylabel("change from 0.6 V (%)")
    axis.set_title(f"Output compliance, {corner}, schematic", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main():
    folder = os.path.join(ROOT, "doc")
    power_up("tt", os.path.join(folder, "power_up_tt.png"))
    loop("ff_hot", os.path.join(folder, "loop_ff_hot.png"))
    compliance("ss_cold_rlow", os.path.join(folder, "compliance_ss_cold_rlow.png"))


if __name__ == "__main__":
    main()
