#!/usr/bin/env python3
"""Tables of the long Monte Carlo runs that `make montecarlo` leaves under build/montecarlo."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import blocks  # noqa: E402

RUNS = ROOT / "build" / "montecarlo"

# Transistor samples of the dc bench at each corner. Every corner draws with
# the same seeds, so 100 samples at three corners read one low draw three
# times, and every corner takes 300.
SAMPLES = {"tt": 300, "ss_cold": 300, "ss_cold_rlow": 300, "ff_hot": 300, "fs_hot_lowv": 300}

# the model's sigma agrees when it lies within 10% of the transistors'
AGREES = 0.10

# degrees of freedom of the model's own sigmas (model/mismatch.py)
MODEL_FREEDOM = {"vos": blocks.OPAMP_COPIES - 1, "d": 3 * (blocks.MIRROR_COPIES - 1)}


class Missing(Exception):
    pass


def status(name):
    path = RUNS / f"{name}.rc"
    if not path.is_file() or path.read_text().strip() != "0":
        raise Missing(f"the {name} run did not finish cleanly (see build/montecarlo/{name}.log)")


def model_figures(corner):
    status(f"model_{corner}")
    log = RUNS / "model" / corner / "spec" / "model_long" / corner / "command.log"
    if not log.is_file():
        raise Missing(f"{log} is missing")
    values = measure.read_printed(log)
    needed = ["yield_pct", "sigma_err_pct", "sigma_vos_mv", "sigma_d_pct", "model_err_pct"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise Missing(f"model at {corner} printed no {', '.join(missing)}")
    return values


def transistor_spread(corner):
    """Per sample: OUT0's error against the replica, the offset and OUT0 - OUT3, all from its dc table."""
    status(f"dc_{corner}")
    folders = sorted((RUNS / f"dc_{corner}" / "spec" / "dc").glob(f"{corner}_sample_*"))
    if len(folders) != SAMPLES[corner]:
        raise Missing(f"dc at {corner}: {len(folders)} samples, expected {SAMPLES[corner]}")
    rows = []
    for folder in folders:
        table = measure.read_table(str(folder / "dc.txt"))
        outputs = np.array([current[-1] for current in measure.output_currents(table)])
        reference = measure.replica_current(table)[-1]
        figures = measure.dc_figures(table)
        rows.append((100.0 * (outputs[0] / reference - 1.0), figures["vos_mv"], figures["d_pct"]))
    return np.array(rows)


def spread(ratio_of, samples, freedom):
    """One sigma of a ratio of two sigmas, each read from its own samples."""
    return ratio_of * math.sqrt(1.0 / (2 * (samples - 1)) + 1.0 / (2 * freedom))


def verdict(model, transistors):
    ratio = model / transistors
    return ratio, "within 10%" if abs(ratio - 1.0) <= AGREES else "miss"


def main():
    try:
        models = {corner: model_figures(corner) for corner in SAMPLES}
        spreads = {corner: transistor_spread(corner) for corner in SAMPLES}
    except (Missing, measure.MeasureError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    lines = ["| corner | yield_pct, 10^6 draws | model sigma of one output's error, % | "
             "transistors' sigma of OUT0 against the replica, % | model err_pct |",
             "|---|---|---|---|---|"]
    for corner, values in models.items():
        sigma = spreads[corner].std(axis=0, ddof=1)
        lines.append(f"| {corner} | {values['yield_pct']:.4f} | {values['sigma_err_pct']:.3f} | "
                     f"{sigma[0]:.3f} | {values['model_err_pct']:.4f} |")

    misses = 0
    lines += ["", "| corner | figure | model | transistors | samples | model / transistors | "
              "one sigma of the ratio | result |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, values in models.items():
        samples = SAMPLES[corner]
        sigma = spreads[corner].std(axis=0, ddof=1)
        for label, key, model, measured in [
            ("sigma of OUT0 - OUT3, %", "d", values["sigma_d_pct"], sigma[2]),
            ("sigma of the offset, mV", "vos", values["sigma_vos_mv"], sigma[1]),
        ]:
            ratio, result = verdict(model, measured)
            misses += result == "miss"
            lines.append(f"| {corner} | {label} | {model:.3f} | {measured:.3f} | {samples} | {ratio:.3f} | "
                         f"{spread(ratio, samples, MODEL_FREEDOM[key]):.3f} | {result} |")

    text = "\n".join(lines) + "\n"
    (RUNS / "table.md").write_text(text)
    print(text, end="")
    print(f"{misses} of {2 * len(models)} sigmas outside 10% of the transistors'")
    return 0


if __name__ == "__main__":
    sys.exit(main())
