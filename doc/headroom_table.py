#!/usr/bin/env python3
"""Print the datasheet's operating-point and headroom table (reStructuredText)
from the headroom runs that `make headroom` leaves under build/headroom."""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_cold_rlow", "ff_hot", "fs_hot_lowv"]
RUNS = Path("build/headroom")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# row label, figures, format
ROWS = [
    ("OUT0 current (uA)", ["i_out0_ua"], "{:.2f}"),
    ("supply current with outputs (uA)", ["i_supply_ua"], "{:.0f}"),
    ("V(MIN)", ["v_min"], "{:.3f}"),
    ("V(VBC)", ["v_vbc"], "{:.3f}"),
    ("V(VG), op-amp output", ["v_vg"], "{:.3f}"),
    ("V(TAIL), op-amp pair sources", ["v_tail"], "{:.3f}"),
    ("V(VBP)", ["v_vbp"], "{:.3f}"),
    ("bias PMOS mirror (copy, diode)", ["hd_bias_mirror_copy", "hd_bias_mirror_diode"], "{:.2f}"),
    ("bias NMOS (reference, K side)", ["hd_bias_nmos_ref", "hd_bias_nmos_k"], "{:.2f}"),
    ("op-amp tail", ["hd_opamp_tail"], "{:.3f}"),
    ("op-amp pair (INN, INP)", ["hd_opamp_pair_inn", "hd_opamp_pair_inp"], "{:.3f}"),
    ("op-amp load (diode, output)", ["hd_opamp_load_diode", "hd_opamp_load_out"], "{:.2f}"),
    ("op-amp second stage (NMOS, source)", ["hd_opamp_gain", "hd_opamp_source"], "{:.2f}"),
    ("follower", ["hd_follower"], "{:.2f}"),
    ("mirror copy, NMOS diode, NMOS sink", ["hd_mirror_copy", "hd_mirror_sink_diode", "hd_mirror_sink"], "{:.2f}"),
    ("mirror VBC diode", ["hd_mirror_cascode_diode"], "{:.2f}"),
    ("mirror master, master cascode", ["hd_mirror_master", "hd_mirror_master_cascode"], "{:.3f}"),
    ("mirror output, output cascode, OUT0 at 0.6 V", ["hd_mirror_output", "hd_mirror_output_cascode"], "{:.3f}"),
    ("mirror output, output cascode, OUT0 at 0.95 V", ["hd_mirror_output_095", "hd_mirror_output_cascode_095"], "{:.3f}"),
]


def figures(corner):
    log = RUNS / corner / "spec" / "headroom" / corner / "run.log"
    if not log.is_file():
        raise SystemExit(f"headroom_table: no run at {corner} ({log}); run make headroom")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main():
    runs = {corner: figures(corner) for corner in CORNERS}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Quantity"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for label, names, form in ROWS:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            missing = [name for name in names if name not in runs[corner]]
            if missing:
                raise SystemExit(f"headroom_table: {corner} printed no {', '.join(missing)}")
            lines.append("     - " + ", ".join(form.format(runs[corner][name]) for name in names))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
