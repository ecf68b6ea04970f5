#!/usr/bin/env python3
"""Print the datasheet's table of the model's figures and parameters (reStructuredText)
from the model bench's runs that `signoff run signoff/akabiastree.toml` leaves."""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_cold_rlow", "ff_hot", "fs_hot_lowv"]
RUNS = Path("build/signoff/akabiastree/spec/model")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# row label, figure, scale, format
ROWS = [
    ("agree_pct, model against transistors (%)", "agree_pct", 1.0, "{:.1e}"),
    ("yield_pct, 100,000 draws (%)", "yield_pct", 1.0, "{:.3f}"),
    ("noise_na_rms, 10 Hz to 100 MHz, estimate (nA)", "noise_na_rms", 1.0, "{:.1f}"),
    ("op-amp DC gain A", "gain", 1.0, "{:.0f}"),
    ("op-amp output at balanced inputs V_G0 (V)", "vg0_v", 1.0, "{:.3f}"),
    ("in-loop offset V_R - V_REF (mV)", "vos_mv", 1.0, "{:.3f}"),
    ("follower V_GS at V_REF / R (V)", "vgs_follower_v", 1.0, "{:.3f}"),
    ("R_SET (kOhm)", "r_set_ohm", 1e-3, "{:.2f}"),
    ("mirror copy error, worst output (%)", "copy_error_pct", 1.0, "{:.3f}"),
    ("output conductance, worst output (nS)", "g_out_ns", 1.0, "{:.1f}"),
    ("gm/I: mirror unit, pair, load (1/V)", ("gm_i_unit", "gm_i_pair", "gm_i_load"), 1.0, "{:.1f}"),
    ("sigma of the op-amp offset (mV)", "sigma_vos_mv", 1.0, "{:.3f}"),
    ("sigma of one output against the master (%)", "sigma_copy_pct", 1.0, "{:.3f}"),
    ("sigma of one output's error (%)", "sigma_err_pct", 1.0, "{:.3f}"),
]


def figures(corner):
    log = RUNS / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"model_table: no model run at {corner} ({log})")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main():
    runs = {corner: figures(corner) for corner in CORNERS}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for label, names, scale, form in ROWS:
        names = names if isinstance(names, tuple) else (names,)
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            missing = [name for name in names if name not in runs[corner]]
            if missing:
                raise SystemExit(f"model_table: {corner} printed no {', '.join(missing)}")
            lines.append("     - " + ", ".join(form.format(scale * runs[corner][name]) for name in names))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
