#!/usr/bin/env python3
"""Table of the crossing runs that `make crossings` leaves under build/crossings."""

import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402

CONFIG = Path("crossings/corners.toml")
RUNS = Path("build/crossings")

# figure, bench, limit test, text of the limit
CHECKS = [
    ("err_pct", "dc", lambda value: value <= 1.5, "<= 1.5"),
    ("vos_mv", "dc", lambda value: abs(value) <= 0.6, "|x| <= 0.6"),
    ("gain_db", "loop", lambda value: value >= 60.0, ">= 60"),
    ("pm_deg", "loop", lambda value: value >= 55.0, ">= 55"),
    ("pm0_deg", "loop", lambda value: value >= 55.0, ">= 55"),
    ("pm15_deg", "loop", lambda value: value >= 55.0, ">= 55"),
    ("track_pct", "rtrim", lambda value: value <= 0.1, "<= 0.1"),
    ("step_min_pct", "rtrim", lambda value: value >= 0.4, ">= 0.4"),
    ("step_max_pct", "rtrim", lambda value: value <= 0.6, "<= 0.6"),
    ("dev_pct", "compliance", lambda value: value <= 1.0, "<= 1"),
    ("dev_pct", "mirror", lambda value: value <= 1.0, "<= 1"),
    ("overshoot_pct", "power_up", lambda value: value <= 10.0, "<= 10"),
    ("settle_us", "power_up", lambda value: value <= 20.0, "<= 20"),
    ("sel_wrong", "power_up", lambda value: value == 0, "0"),
    ("idd_off_ua", "enable", lambda value: value <= 1.0, "<= 1"),
    ("iout_off_na", "enable", lambda value: value <= 20.0, "<= 20"),
    ("on_us", "enable", lambda value: value <= 20.0, "<= 20"),
    ("overshoot_pct", "enable", lambda value: value <= 10.0, "<= 10"),
    ("off_us", "enable", lambda value: value <= 5.0, "<= 5"),
    ("sel_wrong", "enable", lambda value: value == 0, "0"),
    ("dev_pct", "clock", lambda value: value <= 0.1, "<= 0.1"),
    ("idd_off_ua", "clock", lambda value: value <= 1.0, "<= 1"),
    ("sel_wrong", "clock", lambda value: value == 0, "0"),
    ("not_one_hot", "trim_reset", lambda value: value == 0, "0"),
    ("unloaded", "trim_reset", lambda value: value == 0, "0"),
    ("sel_wrong", "trim_reset", lambda value: value == 0, "0"),
    ("peak_pct", "isolation", lambda value: value <= 2.0, "<= 2"),
    ("late_pct", "isolation", lambda value: value <= 0.1, "<= 0.1"),
    ("s1k_pct_v", "psrr", lambda value: value <= 0.2, "<= 0.2"),
    ("s1m_pct_v", "psrr", lambda value: value <= 5.0, "<= 5"),
    ("peak_pct_v", "psrr", lambda value: value <= 20.0, "<= 20"),
    ("peak_one_pct", "lanes", lambda value: value <= 2.0, "<= 2"),
    ("late_one_pct", "lanes", lambda value: value <= 0.1, "<= 0.1"),
    ("peak_three_pct", "lanes", lambda value: value <= 2.0, "<= 2"),
    ("late_three_pct", "lanes", lambda value: value <= 0.1, "<= 0.1"),
    ("off_na", "lanes", lambda value: value <= 20.0, "<= 20"),
    ("on_us", "lanes", lambda value: value <= 20.0, "<= 20"),
    ("overshoot_pct", "lanes", lambda value: value <= 10.0, "<= 10"),
    ("supply_drop", "lanes", lambda value: value >= 0.9, ">= 0.9"),
    ("idd_standby_on_ua", "standby", lambda value: value <= 1.0, "<= 1"),
    ("idd_standby_off_ua", "standby", lambda value: value <= 1.0, "<= 1"),
    ("gain_db", "opamp", lambda value: value >= 60.0, ">= 60"),
    ("margin_mv", "follower", lambda value: value >= 100.0, ">= 100"),
    ("ratio", "bias_alone", lambda value: 0.99 <= value <= 1.01, "0.99 to 1.01"),
    ("switch_frac", "enable_alone", lambda value: 0.35 <= value <= 0.65, "0.35 to 0.65"),
]
BENCHES = ["dc", "loop", "rtrim", "compliance", "mirror", "headroom", "power_up", "enable", "clock", "trim_reset",
           "isolation", "psrr", "lanes", "standby", "opamp", "follower", "bias_alone", "enable_alone"]


def corners():
    with CONFIG.open("rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def printed(path):
    """Every `name = number` line of a log; a missing log gives nothing."""
    try:
        return measure.read_printed(path)
    except measure.MeasureError:
        return {}


def finished(code, log):
    """signoff sim exits 1 when one of the configuration's own rows misses at the
    crossing (the psrr stretch row, for example), which still leaves every
    figure; a row not measured or a simulator error means the run did not
    finish."""
    if code == "0":
        return True
    if code != "1" or not log.is_file():
        return False
    lines = log.read_text().splitlines()
    missed = any(line.startswith("row ") and ", missed" in line for line in lines)
    broken = any(", not measured" in line or "Error" in line for line in lines)
    return missed and not broken


def bench_values(corner, bench):
    """Figures of one run, or None when the run did not finish cleanly."""
    status = RUNS / corner / f"{bench}.rc"
    if not status.is_file() or not finished(status.read_text().strip(), RUNS / corner / f"{bench}.log"):
        return None
    # benches without a post step print their figures in the run's own log
    folder = RUNS / corner / bench / "spec" / bench / corner
    log = folder / "post.log"
    if bench == "headroom" or not log.is_file():
        log = folder / "run.log"
    return printed(log)


def row(corner, benches):
    runs = {bench: bench_values(corner, bench) for bench in benches}
    cells, failures = [], []

    for name, bench, holds, limit in CHECKS:
        if bench not in benches:
            continue
        value = (runs[bench] or {}).get(name)
        if value is None or not math.isfinite(value):
            cells.append("MISSING")
            failures.append(f"{bench} {name} missing")
        elif holds(value):
            cells.append(f"{value:.4g}")
        else:
            cells.append(f"**{value:.4g}**")
            failures.append(f"{bench} {name} {value:.4g} against {limit}")

    if "headroom" not in benches:
        cells.append("; ".join(failures) if failures else "met")
        return cells, failures

    # the pair, the op-amp, bias and follower, then every device
    margins = {name[3:]: value for name, value in (runs["headroom"] or {}).items() if name.startswith("hd_")}
    pair = [margins.get("opamp_pair_inn"), margins.get("opamp_pair_inp")]
    core = {name: value for name, value in margins.items() if not name.startswith("mirror")}
    if not core or None in pair:
        cells += ["MISSING"] * 3
        failures.append("headroom missing")
    else:
        cells.append(f"{min(pair):.3f}")
        for group in (core, margins):
            device = min(group, key=group.get)
            cells.append(f"{group[device]:.3f} {device}")
        for name, value in margins.items():
            if value < 0.0:
                failures.append(f"{name} out of saturation ({value:.3f} V)")

    cells.append("; ".join(failures) if failures else "met")
    return cells, failures


def main():
    names = corners()
    if sys.argv[1:] == ["--corners"]:
        print(" ".join(names))
        return 0
    if sys.argv[1:] == ["--benches"]:
        print(" ".join(BENCHES))
        return 0

    # a subset of the benches, as `make crossings BENCHES="clock trim_reset"` ran them
    benches = sys.argv[1:] or BENCHES
    unknown = sorted(set(benches) - set(BENCHES))
    if unknown:
        print(f"table.py: no such bench: {' '.join(unknown)}", file=sys.stderr)
        return 2

    header = ["crossing"] + [f"{bench} {name}" for name, bench, _, _ in CHECKS if bench in benches]
    if "headroom" in benches:
        header += ["pair margin V", "least margin V, op-amp, bias, follower", "least margin V"]
    header.append("result")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    failed = 0
    for corner in names:
        cells, failures = row(corner, benches)
        failed += bool(failures)
        lines.append("| " + " | ".join([corner] + cells) + " |")
    lines.append("")
    lines.append(f"{len(names) - failed} of {len(names)} crossings met every check")

    text = "\n".join(lines) + "\n"
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "table.md").write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
