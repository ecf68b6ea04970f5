#!/usr/bin/env python3
"""Print a datasheet table (reStructuredText) from runs left under build/:
`headroom` from `make headroom`, `model` from `signoff run signoff/akabiastree.toml`."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_cold_rlow", "ff_hot", "fs_hot_lowv"]

# row label, figures, scale, format
HEADROOM = [
    ("OUT0 current (uA)", ("i_out0_ua",), 1.0, "{:.2f}"),
    ("supply current with outputs (uA)", ("i_supply_ua",), 1.0, "{:.0f}"),
    ("V(MIN)", ("v_min",), 1.0, "{:.3f}"),
    ("V(VBC)", ("v_vbc",), 1.0, "{:.3f}"),
    ("V(VG), op-amp output", ("v_vg",), 1.0, "{:.3f}"),
    ("V(TAIL), op-amp pair sources", ("v_tail",), 1.0, "{:.3f}"),
    ("V(VBP)", ("v_vbp",), 1.0, "{:.3f}"),
    ("bias PMOS mirror (copy, diode)", ("hd_bias_mirror_copy", "hd_bias_mirror_diode"), 1.0, "{:.2f}"),
    ("bias NMOS (reference, K side)", ("hd_bias_nmos_ref", "hd_bias_nmos_k"), 1.0, "{:.2f}"),
    ("op-amp tail", ("hd_opamp_tail",), 1.0, "{:.3f}"),
    ("op-amp pair (INN, INP)", ("hd_opamp_pair_inn", "hd_opamp_pair_inp"), 1.0, "{:.3f}"),
    ("op-amp load (diode, output)", ("hd_opamp_load_diode", "hd_opamp_load_out"), 1.0, "{:.2f}"),
    ("op-amp second stage (NMOS, source)", ("hd_opamp_gain", "hd_opamp_source"), 1.0, "{:.2f}"),
    ("follower", ("hd_follower",), 1.0, "{:.2f}"),
    ("mirror copy, NMOS diode, NMOS sink", ("hd_mirror_copy", "hd_mirror_sink_diode", "hd_mirror_sink"), 1.0, "{:.2f}"),
    ("mirror VBC diode", ("hd_mirror_cascode_diode",), 1.0, "{:.2f}"),
    ("mirror master, master cascode", ("hd_mirror_master", "hd_mirror_master_cascode"), 1.0, "{:.3f}"),
    ("mirror output, output cascode, OUT0 at 0.6 V", ("hd_mirror_output", "hd_mirror_output_cascode"), 1.0, "{:.3f}"),
    ("mirror output, output cascode, OUT0 at 0.95 V", ("hd_mirror_output_095", "hd_mirror_output_cascode_095"), 1.0, "{:.3f}"),
]

MODEL = [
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
    ("gm/I of the mirror unit (1/V)", "gm_i_unit", 1.0, "{:.1f}"),
    ("sigma of the op-amp offset (mV)", "sigma_vos_mv", 1.0, "{:.3f}"),
    ("sigma of one output's own array, of the master (%)", ("sigma_output_pct", "sigma_master_pct"), 1.0, "{:.3f}"),
    ("sigma of one output against the master (%)", "sigma_copy_pct", 1.0, "{:.3f}"),
    ("sigma of OUT0 - OUT3 (%)", "sigma_d_pct", 1.0, "{:.3f}"),
    ("sigma of one output's error (%)", "sigma_err_pct", 1.0, "{:.3f}"),
]


TABLES = {
    "headroom": ("Quantity", HEADROOM, lambda corner: f"build/headroom/{corner}/spec/headroom/{corner}/run.log"),
    "model": ("Figure", MODEL, lambda corner: f"build/signoff/akabiastree/spec/model/{corner}/command.log"),
}


def main(argv):
    if len(argv) != 1 or argv[0] not in TABLES:
        print(f"usage: tables.py {'|'.join(TABLES)}", file=sys.stderr)
        return 2
    heading, rows, log = TABLES[argv[0]]
    try:
        runs = {corner: measure.read_printed(ROOT / log(corner)) for corner in CORNERS}
    except measure.MeasureError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1

    lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {heading}"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for label, names, scale, form in rows:
        names = names if isinstance(names, tuple) else (names,)
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            missing = [name for name in names if name not in runs[corner]]
            if missing:
                print(f"tables.py: {corner} printed no {', '.join(missing)}", file=sys.stderr)
                return 1
            lines.append("     - " + ", ".join(form.format(scale * runs[corner][name]) for name in names))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
