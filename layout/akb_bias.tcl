# akb_bias: beta-multiplier bias core with start-up and power-down, drawn with the kit's device generators

source layout/common.tcl

# unit sizes (w l)
set nmos_unit {4 4}
set mirror_unit {4 2}
set pull_unit {0.42 20}
set switch_unit {1 0.5}
set injector_unit {0.42 1}
set resistor {1.41 76}

# NMOS row: K units around the reference, a dummy at each end, the start-up
# sense last. X dummy, K K unit, R reference, S sense.
set nmos_row {X K K R K K X S}

# PMOS row: M1 copies into VBN, M2 is the diode, X dummy
set mirror_row {X M1 M2 X}

set nmos_pitch 5.2
set mirror_pitch 3.4
set ring_gap 1.0
set well_gap 2.6
set output_file build/layout/akb_bias.gds

# metal2 tracks, offsets from each row's centre. VS takes the K sources;
# right of the K units its height carries SU from the sense to the pull-ups.
set nmos_track {VBP 1.5 VS 0.5 VSS -0.5 VBN -1.5}
set mirror_track {VBN 1.5 VDD 0.5 VBP -1.5}

# Features of a unit of width w and length l from its centre: the strips sit
# left and right of the channel, the gate contact rows above and below it
# (0.045 um further out on a PMOS).
proc strip {unit} {
    return [expr {[lindex $unit 1] / 2.0 + 0.145}]
}

proc contact_row {unit {pmos 0}} {
    return [expr {[lindex $unit 0] / 2.0 + ($pmos ? 0.32 : 0.275)}]
}

# A dummy's strips and top gate contact row joined in metal1
proc tie_dummy {unit x y pmos} {
    set s [strip $unit]
    rect m1 [expr {$x - $s - 0.115}] [expr {$y + [lindex $unit 0] / 2.0 - 0.2}] \
        [expr {$x + $s + 0.115}] [expr {$y + [contact_row $unit $pmos] + 0.115}]
}

proc track {tracks net y} {
    return [expr {$y + [dict get $tracks $net]}]
}

# device cells
device akb_bias_nmos nfet_01v8 [dict create w [lindex $nmos_unit 0] l [lindex $nmos_unit 1] nf 1 guard 0]
device akb_bias_mirror pfet_01v8_lvt [dict create w [lindex $mirror_unit 0] l [lindex $mirror_unit 1] nf 1 guard 0]
device akb_bias_pull pfet_01v8 [dict create w [lindex $pull_unit 0] l [lindex $pull_unit 1] nf 1 guard 0]
device akb_bias_pswitch pfet_01v8 [dict create w [lindex $switch_unit 0] l [lindex $switch_unit 1] nf 1 guard 0]
device akb_bias_nswitch nfet_01v8 [dict create w [lindex $switch_unit 0] l [lindex $switch_unit 1] nf 1 guard 0]
device akb_bias_injector nfet_01v8 [dict create w [lindex $injector_unit 0] l [lindex $injector_unit 1] nf 1 guard 0]
device akb_bias_resistor res_high_po_1p41 [dict create w [lindex $resistor 0] l [lindex $resistor 1] nx 3 guard 0]

load akb_bias

# floor plan: the NMOS row on y = 0 with Rs turned flat under it, both in the
# substrate ring; the PMOS row, the power-down switch and the pull-ups in the
# n-well above. Rs sets the width, so the pull-ups lie end to end.
set nmos_half_x [expr {[lindex $nmos_unit 1] / 2.0 + 0.415}]
set nmos_half_y [expr {[lindex $nmos_unit 0] / 2.0 + 0.44}]
set mirror_half_y [expr {[lindex $mirror_unit 0] / 2.0 + 0.5}]
set pull_half_x [expr {[lindex $pull_unit 1] / 2.0 + 0.47}]
set pull_diffusion [expr {[lindex $pull_unit 1] / 2.0 + 0.29}]
set resistor_half_x [expr {[lindex $resistor 1] / 2.0 + 2.28}]
set resistor_half_y 2.795
set resistor_pitch [expr {[lindex $resistor 0] + 0.48}]
set resistor_head [expr {[lindex $resistor 1] / 2.0 + 1.08}]

set ring_left [expr {-$nmos_half_x - $ring_gap}]
set nmos_top [expr {$nmos_half_y + $ring_gap}]
set nmos_middle [expr {-$nmos_top}]
set resistor_y [expr {$nmos_middle - $ring_gap - $resistor_half_y}]
set nmos_bottom [expr {$resistor_y - $resistor_half_y - $ring_gap}]
set well_bottom [expr {$nmos_top + $well_gap}]
set mirror_y [expr {$well_bottom + $ring_gap + $mirror_half_y}]
set well_top [expr {$mirror_y + $mirror_half_y + $ring_gap}]

# columns
set nmos_count [llength $nmos_row]
set sense_x [expr {($nmos_count - 1) * $nmos_pitch}]
set injector_x [expr {$sense_x + 3.6}]
set su_switch_x [expr {$injector_x + 2.2}]
set vbn_switch_x [expr {$su_switch_x + 2.2}]
set vbn_switch_y -1.0
set enb_x [expr {$vbn_switch_x + 1.4}]
set reference_x [expr {[lsearch $nmos_row R] * $nmos_pitch}]
set mirror_first [expr {$reference_x - ([llength $mirror_row] - 1) / 2.0 * $mirror_pitch}]
set mirror_last [expr {$mirror_first + ([llength $mirror_row] - 1) * $mirror_pitch}]
set vbp_switch_x [expr {$mirror_last + 2.8}]
set ena_x [expr {$vbp_switch_x + 1.4}]
set vbp_riser [expr {$mirror_first - 3.5}]
set vbn_riser [expr {$vbp_riser + 1.0}]

# The SU riser runs straight up from the sense's drain onto the left strip
# of the second pull-up; the first pull-up ends at the ring.
set nmos_strip [strip $nmos_unit]
set su_x [expr {$sense_x + $nmos_strip}]
set pull_strip [strip $pull_unit]
set pull2_x [expr {$su_x + $pull_strip}]
set pull1_x [expr {$pull2_x + 2 * $pull_diffusion + 0.6}]
set ring_right [expr {$pull1_x + $pull_half_x + $ring_gap}]
set resistor_x [expr {round(($ring_left + $ring_right) * 100) / 200.0}]
if {$resistor_x - $resistor_half_x < $ring_left + $ring_gap} {error "Rs does not fit in the ring"}

# NMOS row
set nmos_contact [contact_row $nmos_unit]
for {set column 0} {$column < $nmos_count} {incr column} {
    set x [expr {$column * $nmos_pitch}]
    set letter [lindex $nmos_row $column]
    place akb_bias_nmos $x 0
    set left [expr {$x - $nmos_strip}]
    set right [expr {$x + $nmos_strip}]
    if {$letter eq "X"} {
        tie_dummy $nmos_unit $x 0 0
        via1 $left [dict get $nmos_track VSS]
        continue
    }
    set y_gate [dict get $nmos_track VBN]
    vertical m1 $x [expr {-$nmos_contact}] $y_gate 0.18
    via1 $x $y_gate
    switch $letter {
        K {
            via1 $left [dict get $nmos_track VS]
            via1 $right [dict get $nmos_track VBP]
        }
        R {
            via1 $left [dict get $nmos_track VSS]
            via1 $right [dict get $nmos_track VBN]
        }
        S {
            via1 $left [dict get $nmos_track VSS]
            stack $right [dict get $nmos_track VS]
        }
    }
}
set k_columns [lsearch -all $nmos_row K]
set vs_right [expr {[lindex $k_columns end] * $nmos_pitch - $nmos_strip + 0.2}]
set vs_left [expr {$resistor_x - $resistor_head - 0.2}]
horizontal m2 [dict get $nmos_track VS] $vs_left $vs_right 0.18
horizontal m2 [dict get $nmos_track VBP] [expr {$vbp_riser - 0.2}] [expr {$injector_x + 0.2}] 0.18
horizontal m2 [dict get $nmos_track VSS] $ring_left [expr {$vbn_switch_x + 0.2}] 0.18
horizontal m2 [dict get $nmos_track VBN] [expr {[lindex $k_columns 0] * $nmos_pitch - 0.2}] [expr {$vbn_switch_x + 0.2}] 0.18
horizontal m2 [dict get $nmos_track VS] [expr {$su_x - 0.2}] [expr {$su_switch_x + 0.2}] 0.18
via1 $ring_left [dict get $nmos_track VSS]

# start-up injector, turned so that its drain strip is on top
place akb_bias_injector $injector_x 0 1
set injector_strip [strip $injector_unit]
set injector_gate [contact_row $injector_unit]

# injector drain up to VBP
set y [dict get $nmos_track VBP]
vertical m1 $injector_x [expr {$injector_strip - 0.115}] [expr {$y + 0.13}] 0.18
via1 $injector_x $y

# injector source down to VBN, gate onto SU
set y [dict get $nmos_track VBN]
vertical m1 $injector_x [expr {$y - 0.13}] [expr {-$injector_strip + 0.115}] 0.18
via1 $injector_x $y
set x [expr {$injector_x + $injector_gate}]
rect m1 [expr {$x - 0.115}] -0.115 [expr {$x + 0.395}] [expr {[dict get $nmos_track VS] + 0.13}]
via1 [expr {$x + 0.215}] [dict get $nmos_track VS]

# power-down switches on SU and VBN, turned: drains on the SU and VBN
# tracks, sources on VSS, gates joined for ENB
set switch_strip [strip $switch_unit]
set switch_gate [contact_row $switch_unit]
place akb_bias_nswitch $su_switch_x 0 1
via1 $su_switch_x [dict get $nmos_track VS]
via1 $su_switch_x [dict get $nmos_track VSS]
place akb_bias_nswitch $vbn_switch_x $vbn_switch_y 1
via1 $vbn_switch_x [dict get $nmos_track VSS]
via1 $vbn_switch_x [dict get $nmos_track VBN]
set x0 [expr {$su_switch_x + $switch_gate - 0.115}]
set x1 [expr {$vbn_switch_x - $switch_gate + 0.115}]
rect m1 $x0 [expr {$vbn_switch_y - 0.23}] [expr {$x0 + 0.23}] 0.23
rect m1 $x0 [expr {$vbn_switch_y - 0.23}] $x1 [expr {$vbn_switch_y + 0.23}]
rect m1 [expr {$vbn_switch_x + $switch_gate - 0.115}] [expr {$vbn_switch_y - 0.13}] [expr {$enb_x + 0.18}] [expr {$vbn_switch_y + 0.13}]
via1 $enb_x $vbn_switch_y

# Rs flat under the row with a dummy strip above and below it. The left head
# is VS, the right heads and both dummies are on VSS.
place akb_bias_resistor $resistor_x $resistor_y 1
set vs_head [expr {$resistor_x - $resistor_head}]
set vss_head [expr {$resistor_x + $resistor_head}]
stack $vs_head $resistor_y
vertical m3 $vs_head $resistor_y [dict get $nmos_track VS]
via2 $vs_head [dict get $nmos_track VS]
vertical m1 $vs_head [expr {$resistor_y + $resistor_pitch}] $nmos_middle 0.5
vertical m1 $vs_head $nmos_bottom [expr {$resistor_y - $resistor_pitch}] 0.5
rect m1 [expr {$vss_head - 1.05}] [expr {$resistor_y - $resistor_pitch - 0.655}] \
    [expr {$vss_head + 1.05}] [expr {$resistor_y + $resistor_pitch + 0.655}]
horizontal m1 $resistor_y $vss_head $ring_right 0.5

# substrate ring on VSS, with a tap line between the row and Rs
tap_ring $ring_left $nmos_bottom $ring_right $nmos_top psd psc
tap_line $ring_left $nmos_middle $ring_right $nmos_middle psd psc

# PMOS row
set mirror_strip [strip $mirror_unit]
set mirror_contact [contact_row $mirror_unit 1]
set index 0
foreach letter $mirror_row {
    set x [expr {$mirror_first + $index * $mirror_pitch}]
    incr index
    place akb_bias_mirror $x $mirror_y
    set left [expr {$x - $mirror_strip}]
    set right [expr {$x + $mirror_strip}]
    via1 $left [track $mirror_track VDD $mirror_y]
    if {$letter eq "X"} {
        tie_dummy $mirror_unit $x $mirror_y 1
        continue
    }
    set y_gate [track $mirror_track VBP $mirror_y]
    vertical m1 $x [expr {$mirror_y - $mirror_contact}] $y_gate 0.18
    via1 $x $y_gate
    via1 $right [track $mirror_track [expr {$letter eq "M1" ? "VBN" : "VBP"}] $mirror_y]
}
horizontal m2 [track $mirror_track VDD $mirror_y] $ring_left [expr {$vbp_switch_x + 0.2}] 0.18
horizontal m2 [track $mirror_track VBP $mirror_y] [expr {$ring_left - 1.0}] [expr {$vbp_switch_x + 0.2}] 0.18
horizontal m2 [track $mirror_track VBN $mirror_y] [expr {$vbn_riser - 0.2}] [expr {$mirror_first + $mirror_pitch + $mirror_strip + 0.2}] 0.18
via1 $ring_left [track $mirror_track VDD $mirror_y]

# VBP and VBN between the rows
foreach {net x} [list VBP $vbp_riser VBN $vbn_riser] {
    set y0 [dict get $nmos_track $net]
    set y1 [track $mirror_track $net $mirror_y]
    vertical m3 $x $y0 $y1
    via2 $x $y0
    via2 $x $y1
}

# VBP power-down switch, turned: source on VDD, drain down to VBP, gate to ENA
place akb_bias_pswitch $vbp_switch_x $mirror_y 1
set pswitch_gate [contact_row $switch_unit 1]
via1 $vbp_switch_x [track $mirror_track VDD $mirror_y]
set y [track $mirror_track VBP $mirror_y]
vertical m1 $vbp_switch_x [expr {$y - 0.13}] [expr {$mirror_y - $switch_strip + 0.115}] 0.18
via1 $vbp_switch_x $y
rect m1 [expr {$vbp_switch_x + $pswitch_gate - 0.115}] [expr {$mirror_y - 0.13}] [expr {$ena_x + 0.18}] [expr {$mirror_y + 0.13}]
via1 $ena_x $mirror_y

# pull-ups end to end: VDD from the ring, SUP between them, SU on the riser,
# gates down to the substrate ring in metal2
place akb_bias_pull $pull2_x $mirror_y
place akb_bias_pull $pull1_x $mirror_y
horizontal m1 $mirror_y [expr {$pull2_x + $pull_strip - 0.115}] [expr {$pull1_x - $pull_strip + 0.115}] 0.15
horizontal m1 $mirror_y [expr {$pull1_x + $pull_strip - 0.115}] $ring_right 0.15
set pull_gate [contact_row $pull_unit 1]
foreach x [list $pull2_x $pull1_x] {
    set y [expr {$mirror_y - $pull_gate}]
    via1 $x $y
    via1 $x $nmos_top
    vertical m2 $x $nmos_top $y 0.13
}
stack $su_x $mirror_y
vertical m3 $su_x [dict get $nmos_track VS] $mirror_y

# n-tap ring and well on VDD
tap_ring $ring_left $well_bottom $ring_right $well_top nsd nsc
rect nwell [expr {$ring_left - 0.4}] [expr {$well_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$well_top + 0.4}]

# ENA and ENB up across the well to pads above it
set pad_y [expr {$well_top + 1.0}]
vertical m2 $ena_x $mirror_y [expr {$pad_y + 0.3}] 0.18
vertical m2 $enb_x $vbn_switch_y [expr {$pad_y + 0.3}] 0.18
foreach x [list $ena_x $enb_x] {
    rect m2 [expr {$x - 0.3}] [expr {$pad_y - 0.3}] [expr {$x + 0.3}] [expr {$pad_y + 0.3}]
}

# ports
label_port VBP metal2 [expr {$ring_left - 0.8}] [track $mirror_track VBP $mirror_y] 1
label_port VDD metal1 [expr {($ring_left + $ring_right) / 2.0}] $well_top 2
label_port VSS metal1 [expr {($ring_left + $ring_right) / 2.0}] $nmos_bottom 3
label_port ENA metal2 $ena_x $pad_y 4
label_port ENB metal2 $enb_x $pad_y 5

file mkdir [file dirname $output_file]
gds write $output_file
quit -noprompt
