#!/usr/bin/env python3
"""Type out ip/akb_mirror.spice: unit arrays of the cascoded PMOS mirror."""

import math
import sys
from pathlib import Path

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"

# unit of the master, output and copy arrays
UNIT_W, UNIT_L = 5.6, 11.2
UNITS = 16
COPY_UNITS = 3
# cascodes, VBC diode, NMOS turn-around
# The lvt cascode cannot reach V_DSAT under 0.11 V at its V_SG at fs_hot_lowv, so
# its size only moves headroom between master and cascode while VBC stays.
CAS_W, CAS_L, CAS_NF = 200.0, 2.5, 16
DIODE_W, DIODE_L = 1.05, 2.0
SINK_W, SINK_L = 4.0, 4.0
# lane isolation: res_high_po into each output's unit gates and cascode gate,
# with a local MIM capacitor to VDD; the cascodes' well filtered to VSS
RES = "sky130_fd_pr__res_high_po"
CAP = "sky130_fd_pr__cap_mim_m3_1"
# Most of the gate filter's C is the 16 units' own gate capacitance. R keeps
# MIN's swing at 10 MHz off the output gates; at 80 um the 10 MHz supply row
# failed, and from about 300 um up the 1 MHz figure rises again. The MIM is
# 20 um rather than 10 to hold the gates on VDD against the drain straps that
# the layout runs over them. R went from 250 to 165 um once each lane's
# charge-return dummy and the larger MIM came onto GU_k, to keep the start-up
# at ss_cold where it was.
GATE_RES_W, GATE_RES_L = 0.69, 165.0
GATE_CAP_W, GATE_CAP_L = 20.0, 20.0
# C holds the cascode gate against the off cascode's gate-drain kick when its
# output is reconnected, and R keeps the kick off VBC (at 40 um the other lanes
# moved 2%). C must also outweigh the cascode's own gate capacitance to D, so
# that the gate follows VDD from 1 to 10 MHz; at 30 um the extracted mirror
# missed the 1 MHz and peak supply rows. Larger C lets the gate follow VDD at
# 100 MHz into the output.
CASCODE_RES_W, CASCODE_RES_L = 0.69, 120.0
CASCODE_CAP_W, CASCODE_CAP_L = 37.0, 37.0
# Large C holds the shared well still when one cascode's channel swings; short R
# lets the well follow VDD up to a few MHz, because a lagging well moves the
# cascodes' sources through the body effect (the 1 MHz row). Shorter R raises
# the peak, so R and the GC capacitor are set together.
WELL_RES_W, WELL_RES_L = 0.69, 7.0
WELL_CAP_W, WELL_CAP_L = 80.0, 80.0
# power-down switches
PFET_SWITCH = "sky130_fd_pr__pfet_01v8"
NFET_SWITCH = "sky130_fd_pr__nfet_01v8"
SWITCH_W, SWITCH_L = 1.0, 0.5
BIAS_SWITCH_W, BIAS_SWITCH_L = 4.0, 0.5
HOLD_PULL_W, HOLD_PULL_L = 0.42, 20.0
# source strap switches: standard V_T, the same finger in every branch, so the
# copy's 3 fingers drop what a branch's 16 do
STRAP = "sky130_fd_pr__pfet_01v8"
STRAP_FINGER_W, STRAP_L = 10.0, 0.5
# a lane's bias switches: two in series where VBC has one, each twice as wide,
# so VBC_k sits where VBC does
LANE_BIAS_SWITCH_W = 2 * BIAS_SWITCH_W
# lane buffer: kit devices as in akb_enable
GATE_N_W, GATE_P_W, GATE_L = 1.0, 3.0, 0.5
# lane slew: starved inverter into a MIM capacitor
SLEW_N_W, SLEW_N_L = 1.0, 4.0
SLEW_P_W, SLEW_P_L = 1.0, 4.0
SLEW_CAP_W, SLEW_CAP_L = 11.0, 11.0
# lane charge return: 10 units left the other outputs 0.10% off 5 us after
# three lanes switched at ff_hot, 11 leave 0.06%
COMP_UNITS = 11
DET_N_W, DET_N_L = 1.0, 4.0
# array as drawn: 9 rows of 10 slots inside a ring of dummy slots, so 11 by 12
# slots, every one that no matched or copy unit fills a dummy
ROWS, COLUMNS = 11, 12

def mos(name, d, g, s, b, model, w, l, nf=1):
    finger = w / nf
    drains = nf // 2 if nf > 1 else 1
    sources = nf - drains + 1 if nf > 1 else 1
    ad = drains * finger * 0.29
    as_ = sources * finger * 0.29
    pd = drains * 2 * (finger + 0.29)
    ps = sources * 2 * (finger + 0.29)
    return (f"{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} nf={nf} "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")


def units(prefix, drain, count, gate="MIN", source="VDD"):
    return [mos(f"{prefix}_u{i:02d}", drain, gate, source, "VDD", PFET, UNIT_W, UNIT_L)
            for i in range(1, count + 1)]


def strap(name, strap_node, gate, fingers):
    return mos(name, strap_node, gate, "VDD", "VDD", STRAP, STRAP_FINGER_W * fingers, STRAP_L, fingers)


# The layout folds a resistor longer than this into an even number of equal
# straight segments, so that both ends land at the top of its lane. The
# schematic carries the same segments, because every segment adds its own
# contact heads. A shorter one stays a single device.
RES_SEGMENT_L = 40.0


def resistor(name, plus, minus, w, l):
    if l <= RES_SEGMENT_L:
        return f"{name} {plus} {minus} VSS {RES} w={w:g} l={l:g}"
    count = 2 * math.ceil(l / (2 * RES_SEGMENT_L))
    nodes = [plus, *[f"{minus}_r{i}" for i in range(1, count)], minus]
    return "\n".join(f"{name}_{i + 1} {nodes[i]} {nodes[i + 1]} VSS {RES} w={w:g} l={l / count:g}"
                     for i in range(count))


def capacitor(name, top, bottom, w, l):
    return f"{name} {top} {bottom} {CAP} w={w:g} l={l:g}"


def main(out):
    area = UNITS * UNIT_W * UNIT_L
    dummies = ROWS * COLUMNS - 5 * UNITS - COPY_UNITS
    lines = [
        "* akb_mirror: cascoded PMOS mirror, generated by ip/gen_mirror.py",
        "",
        ".subckt akb_mirror MIN OUT0 OUT1 OUT2 OUT3 VDD VSS ENA LANE_EN0 LANE_EN1 LANE_EN2 LANE_EN3",
        "* cascode bias",
        f"* {COPY_UNITS} of the {UNITS} master units: VBC carries {COPY_UNITS}/{UNITS} of I_ref whenever MIN is pulled low",
        *units("XMcopy", "NC", COPY_UNITS, source="SC"),
        "* 3 of a branch's 16 fingers, for the same drop",
        strap("XMstrapc", "SC", "VSS", COPY_UNITS),
        "* long L, low V_DSAT under VBC at ss_cold",
        mos("XMsinkd", "NC", "NC", "VSS", "VSS", NFET, SINK_W, SINK_L),
        mos("XMsink", "VBC", "NC", "VSS", "VSS", NFET, SINK_W, SINK_L),
        "* weak diode: with the cascodes' V_SG, sets V_SD of master and outputs",
        mos("XMbias", "VBC", "VBC", "SBIAS", "VDD", PFET, DIODE_W, DIODE_L),
        "* series switch, a few mV at 3/16 of I_ref",
        mos("XMpd_bias", "SBIAS", "HOLD", "VDD", "VDD", PFET_SWITCH, BIAS_SWITCH_W, BIAS_SWITCH_L),
        "",
        "* cascode hold",
        "* While the copy branch carries no current (EN low, or the supply ramp before",
        "* the follower pulls MIN) VBC is held low and the diode opened. A VBC left to",
        "* rise with the supply keeps the cascodes off while the follower drags MIN",
        "* down, and the outputs then overshoot by 30 to 60% at ss_cold.",
        "* weak pull-up, 0.5 to 0.9 uA once the copy branch conducts",
        mos("XMhold_pull", "HOLD", "VSS", "VDD", "VDD", PFET_SWITCH, HOLD_PULL_W, HOLD_PULL_L),
        "* same as the sink diode, so HOLD falls at a small share of the copy current",
        mos("XMhold_sense", "HOLD", "NC", "VSS", "VSS", NFET, SINK_W, SINK_L),
        "* small: it only has to beat the open diode's leakage",
        mos("XMhold", "VBC", "HOLD", "VSS", "VSS", NFET_SWITCH, SWITCH_W, SWITCH_L),
        "* HOLDB for the lanes' buffers, akb_enable's inverter",
        mos("XMholdb_p", "HOLDB", "HOLD", "VDD", "VDD", PFET_SWITCH, GATE_P_W, GATE_L),
        mos("XMholdb_n", "HOLDB", "HOLD", "VSS", "VSS", NFET_SWITCH, GATE_N_W, GATE_L),
        "",
        "* power-down",
        "* MIN up turns every unit off, and the hold then follows",
        mos("XMpd_min", "MIN", "ENA", "VDD", "VDD", PFET_SWITCH, SWITCH_W, SWITCH_L),
        "",
        "* cascode well",
        "* fed through a resistor with a capacitor to VSS, so that the cascodes' drain",
        "* junctions do not couple the supply into the outputs",
        resistor("XRwell", "VDD", "WELL", WELL_RES_W, WELL_RES_L),
        capacitor("XCwell", "WELL", "VSS", WELL_CAP_W, WELL_CAP_L),
        "",
        "* master",
        f"* {UNITS} units of {UNIT_W:g}/{UNIT_L:g} ({area:.0f} um2) for 0.3% matching, V_SG 0.98 V at ss_cold_rlow",
        *units("XMmain", "DM", UNITS, source="SM"),
        "* always on, for the drop of an on lane's switch: 16 fingers of 10/0.5 drop",
        "* about 1.2 mV at 20 uA, half of what 5 um fingers took from the room",
        strap("XMstrapm", "SM", "VSS", UNITS),
        "* W and L give V_SG,C that splits V_SG,M - V_DSAT,M evenly between master and cascode at fs_hot_lowv",
        mos("XMcasm", "MIN", "VBC", "DM", "WELL", PFET, CAS_W, CAS_L, CAS_NF),
        "",
    ]
    for k in range(4):
        lines += [
            f"* output {k}",
            "* gates of its own behind an RC, so that this output's swing stays off MIN and VBC",
            resistor(f"XRgu{k}", "MIN", f"GU{k}", GATE_RES_W, GATE_RES_L),
            capacitor(f"XCgu{k}", f"GU{k}", "VDD", GATE_CAP_W, GATE_CAP_L),
            resistor(f"XRgc{k}", f"VBC{k}", f"GC{k}", CASCODE_RES_W, CASCODE_RES_L),
            capacitor(f"XCgc{k}", f"GC{k}", "VDD", CASCODE_CAP_W, CASCODE_CAP_L),
            "* same units as the master",
            *units(f"XMout{k}", f"D{k}", UNITS, gate=f"GU{k}", source=f"S{k}"),
            "* the master's strap switch, and in an off lane a second device in series",
            "* with the cascode",
            strap(f"XMstrap{k}", f"S{k}", f"SW{k}", UNITS),
            "* same as the master cascode",
            mos(f"XMcas{k}", f"OUT{k}", f"GC{k}", f"D{k}", "WELL", PFET, CAS_W, CAS_L, CAS_NF),
            "",
            f"* lane {k} cascode bias",
            "* copies of the sink and diode that set VBC, so a lane switched off or on",
            "* charges no node that another lane uses",
            mos(f"XMsink{k}", f"VBC{k}", "NC", "VSS", "VSS", NFET, SINK_W, SINK_L),
            mos(f"XMbias{k}", f"VBC{k}", f"VBC{k}", f"SBIAS{k}", "VDD", PFET, DIODE_W, DIODE_L),
            "* twice XMpd_bias's width, two in series: the same drop, so VBC_k sits on VBC",
            mos(f"XMpd_bias{k}", f"HBIAS{k}", "HOLD", "VDD", "VDD", PFET_SWITCH, LANE_BIAS_SWITCH_W, BIAS_SWITCH_L),
            mos(f"XMlane_bias{k}", f"SBIAS{k}", f"LOFF{k}", f"HBIAS{k}", "VDD", PFET_SWITCH, LANE_BIAS_SWITCH_W, BIAS_SWITCH_L),
            "* VBC_k held low like VBC, so the lane's cascode is fully on when it returns.",
            "* As XMhold, they only have to beat the open diode's leakage.",
            mos(f"XMhold{k}", f"VBC{k}", "HOLD", "VSS", "VSS", NFET_SWITCH, SWITCH_W, SWITCH_L),
            mos(f"XMlane_hold{k}", f"VBC{k}", f"LOFF{k}", "VSS", "VSS", NFET_SWITCH, SWITCH_W, SWITCH_L),
            "",
            f"* lane {k} buffer",
            "* LOFF_k high while LANE_EN_k or EN is low: akb_enable's sizes, L = 0.5 for",
            "* low leakage at 85 C",
            mos(f"XMoff_pl{k}", f"LOFF{k}", f"LANE_EN{k}", "VDD", "VDD", PFET_SWITCH, GATE_P_W, GATE_L),
            mos(f"XMoff_pe{k}", f"LOFF{k}", "ENA", "VDD", "VDD", PFET_SWITCH, GATE_P_W, GATE_L),
            mos(f"XMoff_nl{k}", f"LOFF{k}", f"LANE_EN{k}", f"NOFF{k}", "VSS", NFET_SWITCH, 2 * GATE_N_W, GATE_L),
            mos(f"XMoff_ne{k}", f"NOFF{k}", "ENA", "VSS", "VSS", NFET_SWITCH, 2 * GATE_N_W, GATE_L),
            "* The strap switch's gate SW_k follows LANE_EN_k alone, slewed over 1 to",
            "* 1.3 us (10 to 90%), twice the lane's gate RC. EN is left out because MIN",
            "* at VDD already cuts the lane, and a slewed EN edge would slow the start-up.",
            "* Limiters of about 0.8 uA each way, copied from MIN and NC so that the slew",
            "* follows I_ref rather than the corner. They sit at the rails, so that no",
            "* node sits between two off devices.",
            mos(f"XMslew_pl{k}", f"SLP{k}", "MIN", "VDD", "VDD", PFET, SLEW_P_W, SLEW_P_L),
            "* While HOLD is high (the supply ramp, EN low) MIN sits near VDD and the",
            "* limiters carry nothing, so an off lane's SW_k is pulled up at once instead.",
            "* Otherwise its output would start with the others.",
            mos(f"XMslew_pu{k}", f"SLP{k}", "HOLDB", "VDD", "VDD", PFET_SWITCH, GATE_N_W, GATE_L),
            mos(f"XMslew_p{k}", f"SW{k}", f"LANE_EN{k}", f"SLP{k}", "VDD", PFET_SWITCH, GATE_P_W, GATE_L),
            mos(f"XMslew_n{k}", f"SW{k}", f"LANE_EN{k}", f"SLN{k}", "VSS", NFET_SWITCH, GATE_N_W, GATE_L),
            mos(f"XMslew_nl{k}", f"SLN{k}", "NC", "VSS", "VSS", NFET, SLEW_N_W, SLEW_N_L),
            "* With the strap's gate about 0.9 pF. A slower SW_k leaves the charge return",
            "* below a step against a longer turn: at 20 by 20 um three lanes moved the",
            "* fourth 2.2% at fs_hot_lowv.",
            capacitor(f"XCslew{k}", f"SW{k}", "VSS", SLEW_CAP_W, SLEW_CAP_L),
            "",
            f"* lane {k} charge return",
            "* The units' channel charge, about 1 pC, leaves or reaches GU_k in the part",
            "* of a microsecond in which the strap switch turns, however slow SW_k is, and",
            "* through R_gu it would move MIN and every other output by several percent.",
            "* DET_k flips where one strap finger can no longer carry its share of I_ref,",
            "* and COMP_k then turns on or off a dummy of the units on GU_k, which takes",
            "* or gives back about the same charge.",
            "* one strap finger against 3/64 of I_ref, near a finger's 1/16",
            mos(f"XMdet_p{k}", f"DET{k}", f"SW{k}", "VDD", "VDD", STRAP, STRAP_FINGER_W, STRAP_L),
            mos(f"XMdet_n{k}", f"DET{k}", "NC", "VSS", "VSS", NFET, DET_N_W, DET_N_L),
            "* akb_enable's inverter",
            mos(f"XMcomp_p{k}", f"COMP{k}", f"DET{k}", "VDD", "VDD", PFET_SWITCH, GATE_P_W, GATE_L),
            mos(f"XMcomp_n{k}", f"COMP{k}", f"DET{k}", f"CNS{k}", "VSS", NFET_SWITCH, GATE_N_W, GATE_L),
            "* With EN low both detector devices are off and DET_k can settle near",
            "* mid-rail (0.65 V at sf, -40 C, 1.98 V), where the inverter would draw",
            "* about 1 uA a lane. HOLDB then cuts its pull-down and holds COMP_k high,",
            "* the off lane's state; wide, so that COMP_k falls as fast as before.",
            mos(f"XMcomp_cut{k}", f"CNS{k}", "HOLDB", "VSS", "VSS", NFET_SWITCH, STRAP_FINGER_W, GATE_L),
            mos(f"XMcomp_pu{k}", f"COMP{k}", "HOLDB", "VDD", "VDD", PFET_SWITCH, GATE_N_W, GATE_L),
            f"* {COMP_UNITS} units' worth of the units' own device, so the charge tracks theirs",
            "* at every corner (2/3 of the 16 units' channel in saturation)",
            mos(f"XMcomp{k}", f"COMP{k}", f"GU{k}", f"COMP{k}", "VDD", PFET, UNIT_W * COMP_UNITS, UNIT_L, COMP_UNITS),
            "",
        ]
    lines += [
        "* array dummies",
        f"* the outer ring and the spare slot of the {ROWS} by {COLUMNS} slot array",
        *[mos(f"XMdummy_u{i:02d}", "VDD", "VDD", "VDD", "VDD", PFET, UNIT_W, UNIT_L)
          for i in range(1, dummies + 1)],
        ".ends akb_mirror",
    ]
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "ip/akb_mirror.spice")
