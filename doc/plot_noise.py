#!/usr/bin/env python3
"""OUT0 current noise density from the output_noise.txt that a noise run left."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import ModelError  # noqa: E402
from model import noise, noise_bench  # noqa: E402

LOW, HIGH = 10.0, 100e6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="output_noise.txt of one run")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--corner", help="default: the table's folder, as signoff names it")
    arguments = parser.parse_args()
    corner = arguments.corner or os.path.basename(os.path.dirname(os.path.abspath(arguments.table)))

    try:
        frequency, density = noise_bench.read_table(arguments.table, "onoise_spectrum")
        total = noise.rms(frequency, density, LOW, HIGH)
    except ModelError as error:
        sys.exit(f"plot_noise: {error}")

    band = (frequency >= LOW) & (frequency <= HIGH)
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.loglog(frequency[band], density[band], label=f"{total * 1e9:.1f} nA rms, 10 Hz to 100 MHz")
    axis.set_xlim(LOW, HIGH)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT0 noise (A/sqrt(Hz))")
    axis.set_title(f"OUT0 current noise density, {corner}, estimate, mirror extracted", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
