# akb_opamp: two-stage Miller op-amp, drawn with the kit's device generators

source layout/common.tcl

# unit sizes (w l)
set pair_unit {25 10}
set load_unit {20 10}
set bias_unit {4 2}
set gain_width 140
set gain_length 2
set gain_fingers 8
set switch_unit {1 0.5}
set zero_resistor {1.41 22}
set capacitor {30 30}
set capacitor_count 5

# Pair and load rows share one map, so that each column holds a pair unit
# and a load unit of the same side: A is the INP side (drains on STAGE1), B
# the INN side (drains on DIODE), X a dummy.
set matched {X A B B A A B B A X}

# bias row: T tail, S second-stage source, X dummy
set bias_row {X S S T S S T S S X}

set pitch 11.2
set bias_pitch 3.2
set ring_gap 1.0
set well_gap 2.6
set output_file build/layout/akb_opamp.gds

# metal2 tracks, offsets from each row's centre. The pair's tracks mirror
# about the row centre: INP gates rise from the top contact row and INN gates
# from the bottom one, each side's drain track lies between its gate track
# and a TAIL track, so that both sides cross the same straps.
set pair_track {TAIL_TOP 9 STAGE1 6 INP 3 INN -3 DIODE -6 TAIL_BOTTOM -9}
set load_track {VSS_TOP 7 STAGE1 3 OUT 0 DIODE -3 VSS_BOTTOM -7}
set bias_track {OUT 1.2 TAIL 0.4 VDD -0.4 VBP -1.2}

# A unit of width w and length l centred at x y: left strip source, right
# strip drain, gate contact rows above and below the channel.
proc strip {unit} {
    return [expr {[lindex $unit 1] / 2.0 + 0.145}]
}

proc contact_row {unit} {
    return [expr {[lindex $unit 0] / 2.0 + 0.32}]
}

# A dummy's strips and top gate contact row joined in metal1
proc tie_dummy {unit x y} {
    set s [strip $unit]
    rect m1 [expr {$x - $s - 0.115}] [expr {$y + [lindex $unit 0] / 2.0 - 0.2}] \
        [expr {$x + $s + 0.115}] [expr {$y + [contact_row $unit] + 0.115}]
}

# device cells
device akb_opamp_pair pfet_01v8_lvt [dict create w [lindex $pair_unit 0] l [lindex $pair_unit 1] nf 1 guard 0]
device akb_opamp_load nfet_01v8_lvt [dict create w [lindex $load_unit 0] l [lindex $load_unit 1] nf 1 guard 0]
device akb_opamp_bias pfet_01v8_lvt [dict create w [lindex $bias_unit 0] l [lindex $bias_unit 1] nf 1 guard 0]
device akb_opamp_gain nfet_01v8_lvt [dict create w [expr {double($gain_width) / $gain_fingers}] l $gain_length nf $gain_fingers guard 0]
device akb_opamp_switch nfet_01v8 [dict create w [lindex $switch_unit 0] l [lindex $switch_unit 1] nf 1 guard 0]
device akb_opamp_zero res_high_po_1p41 [dict create w [lindex $zero_resistor 0] l [lindex $zero_resistor 1] nx 3 guard 0]
device akb_opamp_capacitor cap_mim_m3_1 [dict create w [lindex $capacitor 0] l [lindex $capacitor 1]]

load akb_opamp

# floor plan: the PMOS well (pair row, bias row above it) over the NMOS ring
# (load row, second stage, switch, Rz), the capacitor row at the bottom.
# Columns of the matched rows are at x = column * pitch, so the pair's axis
# of symmetry is at the middle of the row.
set columns [llength $matched]
set axis [expr {($columns - 1) * $pitch / 2.0}]
set pair_half_x [expr {[lindex $pair_unit 1] / 2.0 + 0.47}]
set pair_half_y [expr {[lindex $pair_unit 0] / 2.0 + 0.5}]
set load_half_x [expr {[lindex $load_unit 1] / 2.0 + 0.29}]
set bias_half_y [expr {[lindex $bias_unit 0] / 2.0 + 0.5}]
set gain_pitch [expr {$gain_length + 0.29}]
set gain_span [expr {$gain_fingers * $gain_pitch + 0.29}]
set gain_half_x [expr {$gain_span / 2.0 + 0.145}]
set gain_height [expr {double($gain_width) / $gain_fingers}]
set switch_half_x [expr {[lindex $switch_unit 1] / 2.0 + 0.29}]
set zero_pitch [expr {[lindex $zero_resistor 0] + 0.48}]
set zero_half_x [expr {[lindex $zero_resistor 0] / 2.0}]
set zero_half_y [expr {[lindex $zero_resistor 1] / 2.0 + 2.16}]
set zero_head [expr {[lindex $zero_resistor 1] / 2.0 + 1.08}]

set ring_left [expr {-$pair_half_x - $ring_gap}]
set ring_right [expr {2 * $axis - $ring_left}]
set pair_y 0.0
set stripe_y [expr {$pair_y + $pair_half_y + 0.6}]
set bias_y [expr {$stripe_y + 0.6 + $bias_half_y}]
set well_top [expr {$bias_y + $bias_half_y + $ring_gap}]
set well_bottom [expr {$pair_y - $pair_half_y - $ring_gap}]

# drain risers just outside the well, one each side, the same distance out
set diode_x [expr {$ring_left - 1.5}]
set stage1_x [expr {$ring_right + 1.5}]
set out_x [expr {$stage1_x + 1.5}]

set nmos_half_y [expr {max([lindex $load_unit 0] / 2.0 + 0.44, $gain_height / 2.0 + 0.44, $zero_half_y)}]
set nmos_top [expr {$well_bottom - $well_gap}]
set nmos_y [expr {$nmos_top - $ring_gap - $nmos_half_y}]
set nmos_bottom [expr {$nmos_y - $nmos_half_y - $ring_gap}]
set gain_x [expr {$out_x + 1.5 + $gain_half_x}]
set switch_x [expr {$gain_x + $gain_half_x + 1.0 + $switch_half_x}]
set zero_x [expr {$switch_x + $switch_half_x + 1.0 + $zero_pitch + $zero_half_x}]
set nmos_right [expr {$zero_x + $zero_pitch + $zero_half_x + $ring_gap}]

proc track {tracks net y} {
    return [expr {$y + [dict get $tracks $net]}]
}

# pair row
set pair_strip [strip $pair_unit]
set pair_contact [contact_row $pair_unit]
set first_x [expr {-$pair_strip - 0.2}]
set last_x [expr {($columns - 1) * $pitch + $pair_strip + 0.2}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]
    set letter [lindex $matched $column]
    place akb_opamp_pair $x $pair_y
    if {$letter eq "X"} {
        tie_dummy $pair_unit $x $pair_y
        set side [expr {$column == 0 ? -1 : 1}]
        set ring [expr {$side < 0 ? $ring_left : $ring_right}]
        rect m1 $ring [expr {$pair_y - 0.3}] [expr {$x + $side * ($pair_strip - 0.115)}] [expr {$pair_y + 0.3}]
        continue
    }
    if {$letter eq "A"} {
        set gate INP
        set drain STAGE1
        set rail [expr {$pair_y + $pair_contact}]
    } else {
        set gate INN
        set drain DIODE
        set rail [expr {$pair_y - $pair_contact}]
    }
    set y_gate [track $pair_track $gate $pair_y]
    vertical m1 $x $rail $y_gate 0.18
    via1 $x $y_gate
    via1 [expr {$x + $pair_strip}] [track $pair_track $drain $pair_y]
    foreach net {TAIL_TOP TAIL_BOTTOM} {
        via1 [expr {$x - $pair_strip}] [track $pair_track $net $pair_y]
    }
}
foreach net {TAIL_TOP TAIL_BOTTOM INP INN} {
    horizontal m2 [track $pair_track $net $pair_y] $first_x $last_x
}
horizontal m2 [track $pair_track DIODE $pair_y] [expr {$diode_x - 0.2}] $last_x
horizontal m2 [track $pair_track STAGE1 $pair_y] $first_x [expr {$stage1_x + 0.2}]

# bias row, centred on the pair's axis
set bias_strip [strip $bias_unit]
set bias_contact [contact_row $bias_unit]
set bias_count [llength $bias_row]
set bias_first [expr {$axis - ($bias_count - 1) / 2.0 * $bias_pitch}]
set tail_ends {}
for {set index 0} {$index < $bias_count} {incr index} {
    set x [expr {$bias_first + $index * $bias_pitch}]
    set letter [lindex $bias_row $index]
    place akb_opamp_bias $x $bias_y
    via1 [expr {$x - $bias_strip}] [track $bias_track VDD $bias_y]
    if {$letter eq "X"} {
        tie_dummy $bias_unit $x $bias_y
        continue
    }
    set y_gate [track $bias_track VBP $bias_y]
    vertical m1 $x [expr {$bias_y - $bias_contact}] $y_gate 0.18
    via1 $x $y_gate
    if {$letter eq "T"} {
        via1 [expr {$x + $bias_strip}] [track $bias_track TAIL $bias_y]
        lappend tail_ends [expr {$x + $bias_strip}]
    } else {
        via1 [expr {$x + $bias_strip}] [track $bias_track OUT $bias_y]
    }
}
set bias_left [expr {$bias_first - $bias_strip - 0.2}]
set bias_right [expr {$bias_first + ($bias_count - 1) * $bias_pitch + $bias_strip + 0.2}]
horizontal m2 [track $bias_track VDD $bias_y] $ring_left $ring_right 0.18
via1 $ring_left [track $bias_track VDD $bias_y]
via1 $ring_right [track $bias_track VDD $bias_y]
horizontal m2 [track $bias_track VBP $bias_y] [expr {$ring_left + 1.0}] $bias_right 0.18
horizontal m2 [track $bias_track TAIL $bias_y] [expr {[lindex $tail_ends 0] - 0.2}] [expr {[lindex $tail_ends end] + 0.2}] 0.18
horizontal m2 [track $bias_track OUT $bias_y] $bias_left [expr {$out_x + 0.2}] 0.18

# TAIL down the pair's axis
set y_top [track $bias_track TAIL $bias_y]
set y_bottom [track $pair_track TAIL_TOP $pair_y]
vertical m3 $axis $y_bottom $y_top
via2 $axis $y_top
via2 $axis $y_bottom

# n-tap ring and well on VDD. The pair's rows are 25 um tall, so the ring
# alone leaves their middle more than 15 um from an n-tap (LU.3). A stripe
# between the pair and the bias row closes that, and it runs the full width,
# so every unit of the pair sees the same taps.
tap_ring $ring_left $well_bottom $ring_right $well_top nsd nsc
tap_line $ring_left $stripe_y $ring_right $stripe_y nsd nsc
rect nwell [expr {$ring_left - 0.4}] [expr {$well_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$well_top + 0.4}]

# load row
set load_strip [strip $load_unit]
set load_contact [contact_row $load_unit]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]
    set letter [lindex $matched $column]
    place akb_opamp_load $x $nmos_y
    if {$letter eq "X"} {
        tie_dummy $load_unit $x $nmos_y
        set side [expr {$column == 0 ? -1 : 1}]
        if {$side < 0} {
            rect m1 $ring_left [expr {$nmos_y - 0.3}] [expr {$x - $load_strip + 0.115}] [expr {$nmos_y + 0.3}]
        } else {
            # right dummy down to the ring's bottom side, left of the drain risers
            rect m1 [expr {$x + $load_strip - 0.115}] [expr {$nmos_y - 0.3}] [expr {$x + $load_strip + 0.7}] [expr {$nmos_y + 0.3}]
            vertical m1 [expr {$x + $load_strip + 0.4}] $nmos_bottom [expr {$nmos_y + 0.3}] 0.3
        }
        continue
    }
    set drain [expr {$letter eq "A" ? "STAGE1" : "DIODE"}]
    set y_gate [track $load_track DIODE $nmos_y]
    vertical m1 $x [expr {$nmos_y - $load_contact}] $y_gate 0.18
    via1 $x $y_gate
    via1 [expr {$x + $load_strip}] [track $load_track $drain $nmos_y]
    foreach net {VSS_TOP VSS_BOTTOM} {
        via1 [expr {$x - $load_strip}] [track $load_track $net $nmos_y]
    }
}
horizontal m2 [track $load_track DIODE $nmos_y] [expr {$diode_x - 0.2}] $last_x

# pair drains down to the load, one riser each side
foreach {net x} [list DIODE $diode_x STAGE1 $stage1_x] {
    set y0 [track $pair_track $net $pair_y]
    set y1 [track $load_track $net $nmos_y]
    vertical m3 $x $y1 $y0
    via2 $x $y0
    via2 $x $y1
}

# second stage: sources on the VSS straps, drains on OUT, STAGE1 onto the
# first finger's gate from the top rail
place akb_opamp_gain $gain_x $nmos_y
for {set index 0} {$index <= $gain_fingers} {incr index} {
    set x [expr {$gain_x + ($index - $gain_fingers / 2.0) * $gain_pitch}]
    if {$index % 2} {
        via1 $x [track $load_track OUT $nmos_y]
    } else {
        foreach net {VSS_TOP VSS_BOTTOM} {via1 $x [track $load_track $net $nmos_y]}
    }
}
set rail_y [expr {$nmos_y + $gain_height / 2.0 + 0.32}]
gate_rail [expr {$gain_x - $gain_span / 2.0 + 0.29}] [expr {$gain_x + $gain_span / 2.0 - 0.29}] $rail_y
set gate_x [expr {$gain_x + (0.5 - $gain_fingers / 2.0) * $gain_pitch}]
set y_gate [track $load_track STAGE1 $nmos_y]
vertical m1 $gate_x $y_gate $rail_y 0.18
via1 $gate_x $y_gate
horizontal m2 $y_gate $first_x [expr {$gate_x + 0.2}]

# power-down switch: drain on OUT, source down to VSS_BOTTOM, gate up to ENB
set switch_strip [strip $switch_unit]
place akb_opamp_switch $switch_x $nmos_y
via1 [expr {$switch_x - $switch_strip}] [track $load_track OUT $nmos_y]
set y_vss [track $load_track VSS_BOTTOM $nmos_y]
# the source leaves sideways first, clear of the bottom gate contact
set source_x [expr {$switch_x + $switch_strip + 0.45}]
horizontal m1 $nmos_y [expr {$switch_x + $switch_strip}] [expr {$source_x + 0.115}] 0.115
vertical m1 $source_x $y_vss $nmos_y 0.115
via1 $source_x $y_vss
set y_enb [expr {$nmos_y + 4.5}]
vertical m1 $switch_x [expr {$nmos_y + [contact_row $switch_unit] - 0.1}] $y_enb 0.18
via1 $switch_x $y_enb
rect m2 [expr {$switch_x - 0.3}] [expr {$y_enb - 0.3}] [expr {$switch_x + 0.3}] [expr {$y_enb + 0.8}]

# Rz with a dummy strip each side; dummies to the ring, OUT and ZERO in metal3
place akb_opamp_zero $zero_x $nmos_y
foreach side {-1 1} {
    set x [expr {$zero_x + $side * $zero_pitch}]
    vertical m1 $x [expr {$nmos_y + $zero_head}] [expr {$nmos_y + $nmos_half_y + $ring_gap}] 0.3
    vertical m1 $x $nmos_bottom [expr {$nmos_y - $zero_head}] 0.3
}
set y_out [track $load_track OUT $nmos_y]
horizontal m2 $y_out [expr {$out_x - 0.2}] [expr {$zero_x + 0.2}]
via2 $zero_x $y_out
vertical m3 $zero_x $y_out [expr {$nmos_y + $zero_head}]
stack $zero_x [expr {$nmos_y + $zero_head}]
stack $zero_x [expr {$nmos_y - $zero_head}]

# OUT from the bias row down to the second stage
set y_top [track $bias_track OUT $bias_y]
vertical m3 $out_x $y_out $y_top
via2 $out_x $y_top
via2 $out_x $y_out

# VSS straps across the ring, substrate ring on VSS
foreach net {VSS_TOP VSS_BOTTOM} {
    set y [track $load_track $net $nmos_y]
    horizontal m2 $y $ring_left $nmos_right
    via1 $ring_left $y
    via1 $nmos_right $y
}
tap_ring $ring_left $nmos_bottom $nmos_right $nmos_top psd psc

# Miller capacitor row under the NMOS ring: bottom plates (ZERO) joined in
# metal3, top plates (STAGE1) up to a metal4 bus that meets the STAGE1 riser
set cap_half_x 15.93
set cap_half_y 15.2
set cap_pitch 33.06
set bus_y [expr {$nmos_bottom - 2.0}]
set cap_y [expr {$bus_y - 2.0 - $cap_half_y}]
set cap_first [expr {$ring_left + $cap_half_x}]
set cap_last [expr {$cap_first + ($capacitor_count - 1) * $cap_pitch}]
for {set index 0} {$index < $capacitor_count} {incr index} {
    set x [expr {$cap_first + $index * $cap_pitch}]
    place akb_opamp_capacitor $x $cap_y
    vertical m4 [expr {$x - 0.73}] $cap_y [expr {$bus_y + 0.3}] 0.3
}
rect m3 [expr {$cap_first - $cap_half_x}] [expr {$cap_y - $cap_half_y}] [expr {$cap_last + $cap_half_x}] [expr {$cap_y + $cap_half_y}]
horizontal m4 $bus_y [expr {$cap_first - 1.03}] [expr {$cap_last - 0.43}] 0.3
vertical m3 $stage1_x $bus_y [track $load_track STAGE1 $nmos_y]
via2 $stage1_x [track $load_track STAGE1 $nmos_y]
via3 $stage1_x $bus_y
vertical m3 $zero_x [expr {$cap_y + $cap_half_y - 0.5}] [expr {$nmos_y - $zero_head}]

# ports
set index 1
label_port INP metal2 [expr {$last_x - 0.3}] [track $pair_track INP $pair_y] $index
incr index
label_port INN metal2 [expr {$first_x + 0.3}] [track $pair_track INN $pair_y] $index
incr index
label_port OUT metal2 [expr {$out_x + 1.0}] $y_out $index
incr index
label_port VBP metal2 [expr {$ring_left + 1.3}] [track $bias_track VBP $bias_y] $index
incr index
label_port VDD metal1 $axis $well_top $index
incr index
label_port VSS metal1 [expr {($ring_left + $nmos_right) / 2.0}] $nmos_bottom $index
incr index
label_port ENB metal2 $switch_x [expr {$y_enb + 0.5}] $index

file mkdir [file dirname $output_file]
gds write $output_file
quit -noprompt
