#!/usr/bin/env python3
"""Print a datasheet table (reStructuredText) from runs left under build/:
`headroom` from `make headroom`; `model`, `enable`, `lanes`, `lane_down`, `trim`, `codes`
and `register` from `signoff run signoff/akabiastree.toml`."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_cold_rlow", "ff_hot", "fs_hot_lowv"]

# row label, figures, scale, format
HEADROOM = [
    ("OUT0 current (uA)", ("i_out0_ua",), 1.0, "{:.2f}"),
    ("supply current with outputs (uA)", ("i_supply_ua",), 1.0, "{:.0f}"),
    ("V(VR), the string's top, and V(SENSE), the selected tap", ("v_vr", "v_sense"), 1.0, "{:.3f}"),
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
    ("trim string at code 8 against the replica (%)", "reset_track_pct", 1.0, "{:.4f}"),
    ("trim string's step, least and largest (%)", ("step_min_pct", "step_max_pct"), 1.0, "{:.3f}"),
    ("yield after trim, tap within +-3% (%)", "trim_yield_pct", 1.0, "{:.3f}"),
    ("worst OUT0 error after trim, tap within +-3% (%)", "trim_residual_pct", 1.0, "{:.3f}"),
]

ENABLE = [
    ("supply current with EN low (uA, row 1)", "idd_off_ua", 1.0, "{:.3f}"),
    ("largest output current with EN low (nA, row 20)", "iout_off_na", 1.0, "{:.2f}"),
    ("VBC with EN low (uV, row 100 mV)", "vbc_off_v", 1e6, "{:.2f}"),
    ("on time from EN rising (us, row 20)", "on_us", 1.0, "{:.2f}"),
    ("overshoot after EN rising (%, row 10)", "overshoot_pct", 1.0, "{:.3f}"),
    ("off time from EN falling (us, row 5)", "off_us", 1.0, "{:.2f}"),
]

LANES = [
    ("isolation, peak change of the other lanes (%, row 2)", "peak_pct", 1.0, "{:.2f}"),
    ("isolation, change from 5 us after each edge (%, row 0.1)", "late_pct", 1.0, "{:.4f}"),
    ("OUT0's supply sensitivity at 1 kHz (%/V, row 0.2)", "s1k_pct_v", 1.0, "{:.3f}"),
    ("OUT0's supply sensitivity at 1 MHz (%/V, row 5)", "s1m_pct_v", 1.0, "{:.2f}"),
    ("OUT0's supply sensitivity, peak 10 Hz to 10 MHz (%/V, row 20)", "peak_pct_v", 1.0, "{:.1f}"),
    ("OUT0's supply sensitivity at 100 MHz (%/V, stretch 50)", "s100m_pct_v", 1.0, "{:.1f}"),
]

LANE_DOWN = [
    ("other outputs' peak change, one lane switched (%, row 2)", "peak_one_pct", 1.0, "{:.2f}"),
    ("other outputs' change from 5 us after the edge, one lane (%, row 0.1)", "late_one_pct", 1.0, "{:.4f}"),
    ("other outputs' peak change, three lanes switched (%, row 2)", "peak_three_pct", 1.0, "{:.2f}"),
    ("other outputs' change from 5 us after the edge, three lanes (%, row 0.1)", "late_three_pct", 1.0, "{:.4f}"),
    ("off lane's output current, at 0.6 V or VSS (nA, row 20)", "off_na", 1.0, "{:.2f}"),
    ("returning lane within 1% after LANE_EN rises (us, row 20)", "on_us", 1.0, "{:.2f}"),
    ("returning lane's overshoot (%, row 10)", "overshoot_pct", 1.0, "{:.3f}"),
    ("supply current given up over the lane's output current (row 0.9)", "supply_drop", 1.0, "{:.2f}"),
    ("supply current, four lanes on and lane 1 off (uA)", ("idd_on_ua", "idd_one_off_ua"), 1.0, "{:.1f}"),
]

TRIM = [
    ("step, least and largest (%, rows 0.4 and 0.6)", ("step_min_pct", "step_max_pct"), 1.0, "{:.3f}"),
    ("monotonic (1 yes, row 1)", "monotonic", 1.0, "{:.0f}"),
    ("code 0 and code 15 against code 8 (%)", ("range_low_pct", "range_high_pct"), 1.0, "{:.2f}"),
    ("code picked for the tap 3% low, nominal, 3% high", ("code_low", "code_nominal", "code_high"), 1.0, "{:.0f}"),
    ("residual after trim, tap 3% low, nominal, 3% high (%)",
     ("residual_low_pct", "residual_nominal_pct", "residual_high_pct"), 1.0, "{:.3f}"),
]


# row label, (bench, figure) pairs, scale, format
REGISTER = [
    ("outputs' largest deviation while CLK runs at 50 MHz, EN high (%, row 0.1)", (("clock", "dev_pct"),),
     1.0, "{:.1e}"),
    ("supply current with EN low, CLK at 50 MHz and stopped (uA, row 1)",
     (("clock", "idd_off_ua"), ("clock", "idd_off_idle_ua")), 1.0, "{:.3f}"),
    ("windows with SEL not the loaded code: power_up, enable, trim, trim_reset, clock (rows 0)",
     (("power_up", "sel_wrong"), ("enable", "sel_wrong"), ("trim", "sel_wrong"), ("trim_reset", "sel_wrong"),
      ("clock", "sel_wrong")), 1.0, "{:.0f}"),
]

# where each bench of the signoff run leaves its printed figures
BENCH_LOGS = {"trim": "command.log", "trim_reset": "run.log"}


def register_table():
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for label, figures, scale, form in REGISTER:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            cells = []
            for bench, name in figures:
                log = BENCH_LOGS.get(bench, "post.log")
                values = measure.read_printed(ROOT / f"build/signoff/akabiastree/spec/{bench}/{corner}/{log}")
                if name not in values:
                    raise measure.MeasureError(f"{bench} at {corner} printed no {name}")
                cells.append(form.format(scale * values[name]))
            lines.append("     - " + ", ".join(cells))
    return "\n".join(lines)


def signoff_logs(*benches):
    return lambda corner: [f"build/signoff/akabiastree/spec/{bench}/{corner}/post.log" for bench in benches]


TABLES = {
    "headroom": ("Quantity", HEADROOM, lambda corner: [f"build/headroom/{corner}/spec/headroom/{corner}/run.log"]),
    "model": ("Figure", MODEL, lambda corner: [f"build/signoff/akabiastree/spec/model/{corner}/command.log"]),
    "enable": ("Figure", ENABLE, signoff_logs("enable")),
    "lanes": ("Figure", LANES, signoff_logs("isolation", "psrr")),
    "lane_down": ("Figure", LANE_DOWN, signoff_logs("lanes")),
    "trim": ("Figure", TRIM, lambda corner: [f"build/signoff/akabiastree/spec/trim/{corner}/command.log"]),
}


def codes_table():
    """OUT0 at every code over OUT0 at code 8, from the trim bench's currents."""
    columns = {}
    for corner in CORNERS:
        path = ROOT / f"build/signoff/akabiastree/spec/trim/{corner}/trim_currents.txt"
        rows = np.loadtxt(path)
        if rows.shape != (16, 6):
            raise measure.MeasureError(f"{path}: expected 16 codes")
        columns[corner] = rows[:, 1] / rows[8, 1]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - CODE"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for code in range(16):
        lines.append(f"   * - {code}")
        lines += [f"     - {columns[corner][code]:.4f}" for corner in CORNERS]
    return "\n".join(lines)


def printed(paths):
    values = {}
    for path in paths:
        values.update(measure.read_printed(ROOT / path))
    return values


def main(argv):
    if argv in (["codes"], ["register"]):
        try:
            print(codes_table() if argv == ["codes"] else register_table())
        except (OSError, ValueError, measure.MeasureError) as error:
            print(f"tables.py: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1 or argv[0] not in TABLES:
        print(f"usage: tables.py {'|'.join(TABLES)}|codes|register", file=sys.stderr)
        return 2
    heading, rows, log = TABLES[argv[0]]
    try:
        runs = {corner: printed(log(corner)) for corner in CORNERS}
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
