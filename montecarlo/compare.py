#!/usr/bin/env python3
"""Tables of the long Monte Carlo runs that `make montecarlo` leaves under build/montecarlo."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import mismatch  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_cold_rlow", "ff_hot", "fs_hot_lowv"]
RUNS = ROOT / "build" / "montecarlo"
SAMPLES = 300

# the model's sigma agrees with the transistors' when their ratio lies in here;
# 300 samples read a sigma to about 4% (one sigma)
AGREES = (0.8, 1.25)

# mirror unit, pair device and load device as montecarlo/devices.sp draws them
DEVICES = [
    ("unit_vsg_mv", "mirror unit 5.6/11.2", "pfet_01v8_lvt", 5.6 * 11.2),
    ("pair_vsg_mv", "pair device 100/10", "pfet_01v8_lvt", 100.0 * 10.0),
    ("load_vgs_mv", "load device 80/10", "nfet_01v8_lvt", 80.0 * 10.0),
]


class Missing(Exception):
    pass


def printed(path):
    if not path.is_file():
        raise Missing(f"{path} is missing")
    return measure.read_printed(path)


def status(name):
    path = RUNS / f"{name}.rc"
    if not path.is_file() or path.read_text().strip() != "0":
        raise Missing(f"the {name} run did not finish cleanly (see build/montecarlo/{name}.log)")


def model_figures(corner):
    status(f"model_{corner}")
    values = printed(RUNS / "model" / corner / "spec" / "model_long" / corner / "command.log")
    needed = ["yield_pct", "sigma_err_pct", "sigma_vos_mv", "sigma_copy_pct", "model_err_pct"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise Missing(f"model at {corner} printed no {', '.join(missing)}")
    return values


def samples(bench):
    folders = sorted((RUNS / bench / "spec" / bench).glob("tt_sample_*"))
    if len(folders) != SAMPLES:
        raise Missing(f"{bench}: {len(folders)} samples, expected {SAMPLES}")
    return folders


def transistor_spread():
    """Per sample: OUT0's error, the offset and OUT0 - OUT3, from each dc table."""
    status("dc")
    rows = []
    for folder in samples("dc"):
        table = measure.read_table(str(folder / "dc.txt"))
        outputs = np.array([current[-1] for current in measure.output_currents(table)])
        reference = measure.replica_current(table)[-1]
        figures = measure.dc_figures(table)
        rows.append((100.0 * (outputs[0] / reference - 1.0), figures["vos_mv"], figures["d_pct"]))
    return np.array(rows)


def device_spread():
    status("devices")
    rows = []
    for folder in samples("devices"):
        values = printed(folder / "run.log")
        rows.append([values[name] for name, _, _, _ in DEVICES] + [values["resistor_pct"]])
    return np.array(rows)


def verdict(model, transistors):
    ratio = model / transistors
    return f"{ratio:.2f}", "agrees within 20%" if AGREES[0] <= ratio <= AGREES[1] else "differs"


def main():
    lines = []
    try:
        models = {corner: model_figures(corner) for corner in CORNERS}
        spread = transistor_spread()
        devices = device_spread()
    except (Missing, measure.MeasureError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    lines += ["| corner | yield_pct, 10^6 draws | model sigma of one output's error, % | model err_pct |",
              "|---|---|---|---|"]
    for corner, values in models.items():
        lines.append(f"| {corner} | {values['yield_pct']:.4f} | {values['sigma_err_pct']:.3f} | "
                     f"{values['model_err_pct']:.4f} |")

    tt = models["tt"]
    sigma = spread.std(axis=0, ddof=1)
    mean = spread.mean(axis=0)
    lines += ["", "| figure at tt | model | transistors, 300 samples | model / transistors | result |",
              "|---|---|---|---|---|"]
    for label, model, measured in [
        ("sigma of OUT0's error, %", tt["sigma_err_pct"], sigma[0]),
        ("sigma of the op-amp offset, mV", tt["sigma_vos_mv"], sigma[1]),
        ("sigma of OUT0 - OUT3, %", tt["sigma_copy_pct"], sigma[2]),
    ]:
        ratio, result = verdict(model, measured)
        lines.append(f"| {label} | {model:.3f} | {measured:.3f} | {ratio} | {result} |")
    lines.append(f"| mean of OUT0's error, % | {tt['model_err_pct']:.4f} (nominal, worst output) | "
                 f"{mean[0]:.4f} | | |")

    lines += ["", "| device at tt | kit coefficient / sqrt(W L), mV | kit's mismatch, 300 samples, mV | ratio | result |",
              "|---|---|---|---|---|"]
    device_sigma = devices.std(axis=0, ddof=1)
    for (name, label, kind, area), measured in zip(DEVICES, device_sigma):
        model = 1e3 * mismatch.sigma_vt(kind, area)
        ratio, result = verdict(model, measured)
        lines.append(f"| {label} | {model:.3f} | {measured:.3f} | {ratio} | {result} |")
    lines.append(f"| R_SET against a replica, % | not in the model | {device_sigma[-1]:.3f} | | |")

    text = "\n".join(lines) + "\n"
    (RUNS / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
