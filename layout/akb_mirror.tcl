# akb_mirror: PMOS mirror array, cascode row, VBC bias and hold, power-down switch and lane RCs, drawn with the kit's device generators

source layout/common.tcl

# cascodes (total width, length, fingers)
set cascode_width 200
set cascode_length 2.5
set cascode_fingers 16

# other devices
set unit_width 5.6
set unit_length 11.2
set diode_width 1.05
set diode_length 2
set sink_width 4
set sink_length 4
set switch_width 1
set switch_length 0.5
set bias_switch_width 4
set bias_switch_length 0.5
set hold_pull_width 0.42
set hold_pull_length 20

# strap switches (finger width, length, fingers) and the lanes' dummy of the units
set strap_finger 10
set strap_length 0.5
set strap_fingers 16
set copy_strap_fingers 3
set comp_units 11
set slew_capacitor {11 11}

# lane isolation: res_high_po lengths at one width, MIM sides (w l)
set resistor_width 0.69
set gate_resistor_length 165
set cascode_resistor_length 120
set well_resistor_length 7.0
set gate_capacitor {20 20}
set cascode_capacitor {37 37}
set well_capacitor {80 80}

# A resistor longer than this is drawn as an even number of equal segments,
# both ends at the top; a shorter one as a single strip. ip/gen_mirror.py
# splits the schematic the same way.
set resistor_segment 40

# placement map, top row first: M master, 0 to 3 outputs, C copy, X dummy.
# Each output has a pair of rows of its own, point-symmetric about the array
# centre, so that no drain strap of one output runs beside or over the units of
# another. Two master units sit in every output row, the copies in the middle
# row among dummies.
set placement {
    {X X X X X X X X X X X X}
    {X 0 0 0 0 M 0 0 0 0 M X}
    {X 1 1 1 M 1 1 1 1 1 M X}
    {X 2 2 M 2 2 2 2 2 2 M X}
    {X 3 M 3 3 3 3 3 3 3 M X}
    {X C X X X C C X X X X X}
    {X M 3 3 3 3 3 3 3 M 3 X}
    {X M 2 2 2 2 2 2 M 2 2 X}
    {X M 1 1 1 1 1 M 1 1 1 X}
    {X M 0 0 0 0 M 0 0 0 0 X}
    {X X X X X X X X X X X X}
}
set drain_net {M DM 0 D0 1 D1 2 D2 3 D3 C NC X VDD}
set gate_net {M MIN 0 GU0 1 GU1 2 GU2 3 GU3 C MIN X VDD}
set source_net {M SM 0 S0 1 S1 2 S2 3 S3 C SC X VDD}

# metal2 tracks over each unit row, bottom first. GU and D are the gate and
# drain of the row's own output. The output's gate track is the lowest and MIN
# the highest, so that no gate riser from a contact row crosses another strap.
# The sources take the two tracks that keep 1.2 um from the drain straps. The
# output's own S shares track 1 with the VDD of the dummies at the row ends,
# beside its own gate strap, and the master's SM (SC in the copy row) is
# under MIN. S moves with its lane's switch, and on the track beside MIN it
# put 36 fF from each S_k onto MIN, which tripled a lane's kick on the other
# outputs. NC, in the copy row, shares the output drain's track.
set track {GU 0 VDD 1 S 1 D 4 NC 4 DM 7 SM 10 SC 10 MIN 11}
set track_count 12
set track_pitch 0.52

# metal2 lines of the routing channel under the cascodes, top first; the
# shields are VDD and keep one output's swing off the next output's line
set channel {OUT0 SHIELD0 OUT1 SHIELD1 OUT2 SHIELD2 OUT3 SHIELD3 ENA MIN VBC WELL}
set shields {SHIELD0 SHIELD1 SHIELD2 SHIELD3}
set line_pitch 0.8

set pitch_x 12.4
set pitch_y 6.9
set ring_gap 1.0
set well_gap 2.6
set output_file build/layout/akb_mirror.gds

# n-tap stripes between the output rows keep every p-diffusion of the array
# within 15 um of a tap (LU.3), and their metal1 shields the gate contact rows
# of one output from those of the next. They sit above map rows 2, 3, 4, 7, 8
# and 9, symmetric about the array centre.
set tap_rows {2 3 4 7 8 9}
set tap_gap 1.2

proc segments {length} {
    global resistor_segment
    if {$length <= $resistor_segment} {return 1}
    return [expr {2 * int(ceil($length / (2.0 * $resistor_segment)))}]
}

# device features, from each centre
set finger [expr {double($cascode_width) / $cascode_fingers}]
set strip_x [expr {$unit_length / 2.0 + 0.145}]
set contact_y [expr {$unit_width / 2.0 + 0.32}]
set unit_half_x [expr {$unit_length / 2.0 + 0.29}]
set unit_half_y [expr {$unit_width / 2.0 + 0.485}]
set cascode_pitch [expr {$cascode_length + 0.29}]
set diode_half_x [expr {$diode_length / 2.0 + 0.29}]
set diode_strip [expr {$diode_length / 2.0 + 0.145}]
set sink_pitch [expr {$sink_length + 0.29}]
set sink_half_x [expr {$sink_pitch + 0.145}]
set sink_half_y [expr {$sink_width / 2.0 + 0.44}]
set sink_contact [expr {$sink_width / 2.0 + 0.275}]
set sink_contact_half [expr {$sink_pitch / 2.0 + $sink_length / 2.0 - 0.02}]
set switch_strip [expr {$switch_length / 2.0 + 0.145}]
set bias_switch_strip [expr {$bias_switch_length / 2.0 + 0.145}]
set resistor_pitch [expr {$resistor_width + 0.48}]

# floor plan: cascode row centred on y = 0 in the WELL n-well, the array above
# it in the VDD n-well, the bias devices to the right of the cascodes with the
# well capacitor above them, then the routing channel and the lanes below
set rows [llength $placement]
set columns [llength [lindex $placement 0]]
set ring_left [expr {-$unit_half_x - $ring_gap}]
set ring_right [expr {($columns - 1) * $pitch_x + $unit_half_x + $ring_gap}]

# lane width that the GC capacitor and the resistors need (see the cascode row below)
set lane_room [expr {[lindex $cascode_capacitor 0] + 1.86 + 2.75}]
foreach length [list $gate_resistor_length $cascode_resistor_length] {
    set lane_room [expr {max($lane_room, 2 * (6.0 + ([segments $length] - 1) * $resistor_pitch) + 3.0)}]
}

# Each cascode is two folds of fingers with their gate rails facing each other
# across an n-tap stripe on y = 0. The source (D) and drain (OUT) straps run
# outside the folds, so that no strap crosses a finger and the drain strips
# end far from the gate rails.
set folds 2
set fold_fingers [expr {$cascode_fingers / $folds}]
set cascode_span [expr {$fold_fingers * $cascode_pitch + 0.29}]
set rail_gap 0.93
set diffusion_inner [expr {$rail_gap + 0.32}]
set diffusion_outer [expr {$diffusion_inner + $finger}]
set source_strap [expr {$diffusion_outer + 0.6}]
set drain_strap [expr {$diffusion_outer + 1.4}]
set cascode_half_y [expr {$drain_strap + 0.25}]

# With gate contacts at one end only, the generator centres the cell on its
# poly, which puts the diffusion this far off the cell's origin, away from the
# contact row.
set contact_shift 0.18

set well_top [expr {$cascode_half_y + $ring_gap}]
set well_bottom [expr {-$well_top}]
set ring_bottom [expr {$well_top + $well_gap}]
set array_y [expr {$ring_bottom + $ring_gap + $unit_half_y}]

proc unit_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

proc unit_y {row} {
    global array_y pitch_y rows tap_rows tap_gap
    set y [expr {$array_y + ($rows - 1 - $row) * $pitch_y}]
    foreach tap $tap_rows {
        if {$tap > $row} {set y [expr {$y + $tap_gap}]}
    }
    return $y
}

# track slot of a net in a row
proc track_slot {net} {
    global track
    if {[string match GU? $net]} {return [dict get $track GU]}
    if {[regexp {^D[0-3]$} $net]} {return [dict get $track D]}
    if {[regexp {^S[0-3]$} $net]} {return [dict get $track S]}
    return [dict get $track $net]
}

proc slot_y {row slot} {
    global track_count track_pitch
    return [expr {[unit_y $row] + ($slot - ($track_count - 1) / 2.0) * $track_pitch}]
}

proc track_y {row net} {
    return [slot_y $row [track_slot $net]]
}

set ring_top [expr {[unit_y 0] + $unit_half_y + $ring_gap}]

# cascode row: outputs in order, master cascode in the middle, each over its
# lane. A lane is as wide as the widest of its cascode with a trunk on each
# side, its GC capacitor with a metal4 line beside it, and its two resistors
# side by side. OUT (MIN for the master) leaves on the left, D on the right.
set lanes {0 1 M 2 3}
set trunk_room 1.5
set lane_pitch [expr {max($cascode_span + 2 * $trunk_room, $lane_room)}]
set cascode_x {}
for {set index 0} {$index < 5} {incr index} {
    lappend cascode_x [expr {-$unit_half_x + $trunk_room + $cascode_span / 2.0 + $index * $lane_pitch}]
}
# The last cascode's D trunk and the WELL drop sit right of it.
set well_right [expr {[lindex $cascode_x end] + $cascode_span / 2.0 + 3 * $trunk_room + $ring_gap}]

proc drain_trunk {x} {
    global cascode_span trunk_room
    return [expr {$x - $cascode_span / 2.0 - $trunk_room / 2.0}]
}

proc source_trunk {x} {
    global cascode_span trunk_room
    return [expr {$x + $cascode_span / 2.0 + $trunk_room / 2.0}]
}
set lane_half [expr {$lane_pitch / 2.0}]

# bias column: PMOS ring on VDD under the array ring, NMOS ring on VSS below it
set bias_left [expr {max($well_right + $well_gap, [lindex $cascode_x end] + [lindex $cascode_capacitor 0] / 2.0 + 0.93 + 1.7)}]
set pmos_half [expr {$bias_switch_width / 2.0 + 0.485 + $ring_gap}]
set pmos_y [expr {$ring_bottom - $pmos_half}]
set pmos_bottom [expr {$ring_bottom - 2 * $pmos_half}]
set nmos_top [expr {$pmos_bottom - 2.0}]
set hold_x [expr {$bias_left + $ring_gap + $sink_length / 2.0 + 0.29}]
set sink_x [expr {$hold_x + $sink_length / 2.0 + 0.29 + 1.0 + $sink_half_x}]
set sink_y [expr {$nmos_top - $sink_half_y - $ring_gap}]
set nmos_bottom [expr {$sink_y - $sink_half_y - $ring_gap}]
set vbc_x [expr {$sink_x + $sink_pitch}]
set diode_x [expr {$vbc_x + $diode_strip}]
set bias_switch_x [expr {$sink_x + $sink_half_x + 4.5}]
set vbc_switch_x $bias_switch_x
set nmos_right [expr {$vbc_switch_x + $switch_strip + 0.145 + $ring_gap}]
set min_switch_x [expr {$bias_switch_x + 4.0}]
set pull_x [expr {$min_switch_x + 2.75 + $hold_pull_length / 2.0 + 0.145}]
set pull_strip [expr {$hold_pull_length / 2.0 + 0.145}]
set hold_y [expr {$pmos_y + $bias_switch_width / 2.0 + 0.32}]
set bias_right [expr {$pull_x + $pull_strip + 0.145 + $ring_gap}]

# drops from the bias column into the channel
set min_drop [expr {$min_switch_x - 1.6}]
set ena_drop [expr {$min_switch_x + 1.3}]
set well_cap_drop [expr {$sink_x + 6.5}]

# channel and lanes
set channel_top [expr {min($well_bottom, $nmos_bottom) - 1.5}]
proc line_y {net} {
    global channel channel_top line_pitch
    return [expr {$channel_top - [lsearch $channel $net] * $line_pitch}]
}
set lane_top [expr {$channel_top - ([llength $channel] - 1) * $line_pitch - 1.5}]
set head_y [expr {$lane_top - 1.28}]
set via3_y [expr {$head_y - 1.8}]
set cap_top [expr {$via3_y - 1.6}]

# metal3 from y0 onto the net's channel line
set line_end {}
proc drop {net x y0} {
    global line_end
    set y [line_y $net]
    vertical m3 $x $y0 $y
    via2 $x $y
    if {![dict exists $line_end $net] || [dict get $line_end $net] < $x} {dict set line_end $net $x}
}

# trunks from the array: net, x, lowest landing. The source trunks rise to the
# strap switches above the array, and VBC_k comes down beside them from the
# lane's bias above the array to its cascode gate resistor.
set trunk {}
set vbc_line {}
foreach index {0 1 2 3 4} lane $lanes {
    set x [lindex $cascode_x $index]
    if {$lane eq "M"} {
        dict set trunk DM [source_trunk $x]
        dict set trunk MIN [drain_trunk $x]
        dict set trunk SM [expr {$x + 10.0}]
        dict set trunk SC [expr {$x - 9.0}]
    } else {
        dict set trunk D$lane [source_trunk $x]
        dict set trunk GU$lane [expr {$x + 6.0}]
        dict set trunk S$lane [expr {$x + 10.0}]
        dict set vbc_line $lane [expr {$x + 8.0}]
    }
}

# Each strap switch sits over its source trunk. S shares its track with the
# dummies' VDD at the row ends, so the trunks of the outputs right of the
# master rise inside the array, between DM and the GU2 capacitor, and jog to
# their switches in metal2 on free tracks of the top dummy row.
set strap_x {}
foreach net {S0 S1 S2 S3 SM SC} {dict set strap_x $net [dict get $trunk $net]}
set source_jog {}
foreach net {S2 S3} offset {3.0 6.0} slot {6 9} {
    dict set trunk $net [expr {[dict get $trunk DM] + $offset}]
    dict set source_jog $net $slot
}
set trunk_right [expr {max([dict get $trunk D3], [dict get $trunk GU3])}]
dict set trunk NC [expr {$trunk_right + 0.9}]

# Each strap runs across the array and on to its own trunk only.
set array_right [expr {($columns - 1) * $pitch_x + $unit_half_x}]
set strap_left [expr {-$unit_half_x}]
dict for {net x} $trunk {
    set strap_left [expr {min($strap_left, $x - 0.5)}]
}

proc strap_right {net} {
    global array_right trunk
    return [expr {max($array_right, [dict get $trunk $net] + 0.5)}]
}

# li to metal1 on a strip of li
proc contact {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# device cells
# A unit's drain strip is li only, with metal1 just where its strap lands:
# metal1 along the strip doubled the fringe capacitance to the unit's gate.
device akb_mirror_unit pfet_01v8_lvt [dict create w $unit_width l $unit_length nf 1 guard 0 viadrn 0]
# The drain strips get no metal1 (viasrc 0 is the generator's name for
# them): metal1 beside the gate poly doubled each cascode's gate-to-output
# fringe capacitance, which carries the supply into the output.
foreach {cell top bottom} {lower 1 0 upper 0 1} {
    device akb_mirror_cascode_$cell pfet_01v8_lvt [dict create w $finger l $cascode_length nf $fold_fingers \
        guard 0 topc $top botc $bottom viasrc 0]
}
device akb_mirror_diode pfet_01v8_lvt [dict create w $diode_width l $diode_length nf 1 guard 0]
device akb_mirror_sink nfet_01v8_lvt [dict create w $sink_width l $sink_length nf 2 guard 0]
device akb_mirror_bias_switch pfet_01v8 [dict create w $bias_switch_width l $bias_switch_length nf 1 guard 0]
device akb_mirror_min_switch pfet_01v8 [dict create w $switch_width l $switch_length nf 1 guard 0]
device akb_mirror_vbc_switch nfet_01v8 [dict create w $switch_width l $switch_length nf 1 guard 0]
device akb_mirror_hold_pull pfet_01v8 [dict create w $hold_pull_width l $hold_pull_length nf 1 guard 0]
device akb_mirror_hold_sense nfet_01v8_lvt [dict create w $sink_width l $sink_length nf 1 guard 0]
foreach {name length} [list gate $gate_resistor_length cascode $cascode_resistor_length well $well_resistor_length] {
    set count [segments $length]
    device akb_mirror_${name}_resistor res_high_po_0p69 [dict create w $resistor_width \
        l [expr {double($length) / $count}] nx $count guard 0]
}
foreach {name size} [list gate $gate_capacitor cascode $cascode_capacitor well $well_capacitor] {
    device akb_mirror_${name}_capacitor cap_mim_m3_1 [dict create w [lindex $size 0] l [lindex $size 1]]
}

# lane devices: strap switches, the charge-return dummies, the slew capacitors
# and the small devices of each lane, named by model, width and length
device akb_mirror_strap pfet_01v8 [dict create w $strap_finger l $strap_length nf $strap_fingers guard 0 topc 1 botc 0]
device akb_mirror_copy_strap pfet_01v8 [dict create w $strap_finger l $strap_length nf $copy_strap_fingers guard 0 topc 1 botc 0]
device akb_mirror_comp pfet_01v8_lvt [dict create w $unit_width l $unit_length nf $comp_units guard 0 topc 1 botc 0]
device akb_mirror_slew_capacitor cap_mim_m3_1 [dict create w [lindex $slew_capacitor 0] l [lindex $slew_capacitor 1]]

# name model width length gate source drain, PMOS of each lane first, then NMOS.
# The detector and its inverter meet where the two sections do, with the
# inverter's gates facing down, and DET joins them on a short metal1 line
# under the row instead of a channel track. DET is pulled down by about 1 uA,
# and its wiring sets when the dummy turns: with 20 fF of it three lanes'
# kick rose from 1.5% to 2.6% at tt, and 7 fF still left 2.2% at fs_hot_lowv.
set lane_pmos {
    off_pl pfet_01v8 3 0.5 LANE_EN VDD LOFF
    off_pe pfet_01v8 3 0.5 ENA VDD LOFF
    pd_bias pfet_01v8 8 0.5 HOLD VDD HBIAS
    lane_bias pfet_01v8 8 0.5 LOFF HBIAS SBIAS
    bias pfet_01v8_lvt 1.05 2 VBC SBIAS VBC
    slew_pl pfet_01v8_lvt 1 4 MIN VDD SLP
    slew_pu pfet_01v8 1 0.5 HOLDB VDD SLP
    slew_p pfet_01v8 3 0.5 LANE_EN SLP SW
    comp_pu pfet_01v8 1 0.5 HOLDB VDD COMP
    det_p pfet_01v8 10 0.5 SW VDD DET
    comp_p pfet_01v8 3 0.5 DET VDD COMP
}
set lane_nmos {
    comp_n nfet_01v8 1 0.5 DET CNS COMP
    det_n nfet_01v8_lvt 1 4 NC DET VSS
    comp_cut nfet_01v8 10 0.5 HOLDB VSS CNS
    slew_n nfet_01v8 1 0.5 LANE_EN SW SLN
    slew_nl nfet_01v8_lvt 1 4 NC SLN VSS
    off_nl nfet_01v8 2 0.5 LANE_EN LOFF NOFF
    off_ne nfet_01v8 2 0.5 ENA NOFF VSS
    lane_hold nfet_01v8 1 0.5 LOFF VSS VBC
    hold nfet_01v8 1 0.5 HOLD VSS VBC
    sink nfet_01v8_lvt 4 4 NC VSS VBC
}
set holdb_pmos {holdb_p pfet_01v8 3 0.5 HOLD VDD HOLDB}
set holdb_nmos {holdb_n nfet_01v8 1 0.5 HOLD VSS HOLDB}
set small_cells {}
proc small_cell {model width length} {
    global small_cells
    set cell akb_mirror_[string map {. p} ${model}_${width}_${length}]
    if {$cell ni $small_cells} {
        device $cell $model [dict create w $width l $length nf 1 guard 0 topc 1 botc 0]
        lappend small_cells $cell
    }
    return $cell
}
set gates_down {comp_p comp_n}
# the detector's DET strip in li only, without the strip's metal1 beside VDD's
device akb_mirror_detector pfet_01v8 [dict create w 10 l 0.5 nf 1 guard 0 topc 1 botc 0 viasrc 0]
lappend small_cells akb_mirror_detector
proc small_cell_down {model width length} {
    global small_cells
    set cell akb_mirror_[string map {. p} ${model}_${width}_${length}]_down
    if {$cell ni $small_cells} {
        device $cell $model [dict create w $width l $length nf 1 guard 0 topc 0 botc 1]
        lappend small_cells $cell
    }
    return $cell
}
foreach list [list $lane_pmos $lane_nmos $holdb_pmos $holdb_nmos] {
    foreach {name model width length gate source drain} $list {
        if {$name in $gates_down} {
            small_cell_down $model $width $length
        } else {
            small_cell $model $width $length
        }
    }
}

load akb_mirror

# matched array
set row_nets {}
for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    set letters [lindex $placement $row]
    set nets {VDD}
    for {set column 0} {$column < $columns} {incr column} {
        set x [unit_x $column]
        set letter [lindex $letters $column]
        set drain [dict get $drain_net $letter]
        set gate [dict get $gate_net $letter]
        set source [dict get $source_net $letter]
        place akb_mirror_unit $x $y
        contact [expr {$x - $strip_x}] [track_y $row $drain]
        via1 [expr {$x - $strip_x}] [track_y $row $drain]
        via1 [expr {$x + $strip_x}] [track_y $row $source]

        # gate: metal1 from the nearer contact row over the channel to its track
        set y_track [track_y $row $gate]
        set y_rail [expr {$y_track > $y ? $y + $contact_y : $y - $contact_y}]
        vertical m1 $x $y_track $y_rail 0.18
        via1 $x $y_track

        foreach net [list $drain $gate $source] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    dict set row_nets $row $nets

    # one metal2 strap a net; VDD ends on the ring, and where SM shares its
    # track it only reaches the dummies at the row ends
    foreach net $nets {
        set y_strap [track_y $row $net]
        set lane_source [lsearch -inline -regexp $nets {^S[0-3]$}]
        if {$net eq "VDD"} {
            if {$lane_source ne ""} {
                set x_split [expr {$pitch_x / 2.0}]
                rect m2 $ring_left [expr {$y_strap - 0.18}] [expr {$x_split - 0.1}] [expr {$y_strap + 0.18}]
                rect m2 [expr {[unit_x [expr {$columns - 1}]] - $x_split + 0.1}] [expr {$y_strap - 0.18}] $ring_right [expr {$y_strap + 0.18}]
            } else {
                rect m2 $ring_left [expr {$y_strap - 0.18}] $ring_right [expr {$y_strap + 0.18}]
            }
            via1 $ring_left $y_strap
            via1 $ring_right $y_strap
        } elseif {$net eq $lane_source} {
            set x_split [expr {$pitch_x / 2.0}]
            rect m2 [expr {$x_split + 0.1}] [expr {$y_strap - 0.18}] \
                [expr {[unit_x [expr {$columns - 1}]] - $x_split - 0.1}] [expr {$y_strap + 0.18}]
        } else {
            rect m2 $strap_left [expr {$y_strap - 0.18}] [strap_right $net] [expr {$y_strap + 0.18}]
        }
    }
}

# cascodes: sources in metal1 out to the source strap, drains in li past it to
# the drain strap, both beyond the fold's outer edge
foreach side {-1 1} cell {lower upper} {
    set y_cell [expr {$side * (($diffusion_inner + $diffusion_outer) / 2.0 - $contact_shift)}]
    set y_edge [expr {$side * ($diffusion_outer - 0.1)}]
    set y_source [expr {$side * $source_strap}]
    set y_drain [expr {$side * $drain_strap}]
    foreach x $cascode_x {
        place akb_mirror_cascode_$cell $x $y_cell
        gate_rail [expr {$x - $cascode_span / 2.0 + 0.29}] [expr {$x + $cascode_span / 2.0 - 0.29}] [expr {$side * $rail_gap}]
        for {set strip 0} {$strip <= $fold_fingers} {incr strip} {
            set x_strip [expr {$x + ($strip - $fold_fingers / 2.0) * $cascode_pitch}]
            if {$strip % 2} {
                vertical li $x_strip $y_edge [expr {$y_drain + $side * 0.25}] 0.085
            } else {
                vertical m1 $x_strip $y_edge [expr {$y_source + $side * 0.15}] 0.115
            }
        }
        set x_first [expr {$x - $fold_fingers / 2.0 * $cascode_pitch}]
        set x_last_drain [expr {$x + ($fold_fingers / 2.0 - 1) * $cascode_pitch}]
        horizontal m1 $y_source [expr {$x_first - 0.115}] [source_trunk $x] 0.15
        stack [source_trunk $x] $y_source
        for {set x_strip [expr {$x_first + $cascode_pitch}]} {$x_strip < $x + $cascode_span / 2.0} {set x_strip [expr {$x_strip + 2 * $cascode_pitch}]} {
            contact $x_strip $y_drain
        }
        horizontal m1 $y_drain [expr {[drain_trunk $x] - 0.19}] [expr {$x_last_drain + 0.115}] 0.15
        stack [drain_trunk $x] $y_drain
    }
}

# tap stripe between the folds, li only, on WELL
tap_line $ring_left 0 $well_right 0 nsd nsc 0

# n-tap rings: VDD round the array and the bias PMOS, WELL round the cascodes
tap_ring $ring_left $ring_bottom $ring_right $ring_top nsd nsc
tap_ring $bias_left $pmos_bottom $bias_right $ring_bottom nsd nsc
if {$bias_left > $ring_right} {
    rect m1 $ring_right [expr {$ring_bottom - 0.145}] $bias_left [expr {$ring_bottom + 0.145}]
}
tap_ring $ring_left $well_bottom $well_right $well_top nsd nsc
foreach tap $tap_rows {
    set y [expr {([unit_y $tap] + [unit_y [expr {$tap - 1}]]) / 2.0}]
    tap_line $ring_left $y $ring_right $y nsd nsc
}
rect nwell [expr {$ring_left - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]
rect nwell [expr {$bias_left - 0.4}] [expr {$pmos_bottom - 0.4}] [expr {$bias_right + 0.4}] [expr {$ring_bottom + 0.4}]
rect nwell [expr {$ring_left - 0.4}] [expr {$well_bottom - 0.4}] [expr {$well_right + 0.4}] [expr {$well_top + 0.4}]

# VBC diode: gate and drain joined on the left strip, source to the bias switch
place akb_mirror_diode $diode_x $pmos_y
set y_gate [expr {$pmos_y + $diode_width / 2.0 + 0.32}]
gate_rail [expr {$diode_x - $diode_strip - 0.115}] [expr {$diode_x + $diode_length / 2.0}] $y_gate
rect m1 [expr {$diode_x - $diode_strip - 0.115}] $pmos_y [expr {$diode_x - $diode_strip + 0.115}] $y_gate
rect m1 [expr {$diode_x + $diode_strip - 0.115}] [expr {$pmos_y - 0.15}] \
    [expr {$bias_switch_x - $bias_switch_strip + 0.115}] [expr {$pmos_y + 0.15}]
stack $vbc_x [expr {$pmos_y - 0.1}]

# bias switch, MIN pull-up and HOLD pull-up in the bias PMOS ring: sources down to the ring in metal2
place akb_mirror_bias_switch $bias_switch_x $pmos_y
place akb_mirror_min_switch $min_switch_x $pmos_y
place akb_mirror_hold_pull $pull_x $pmos_y
foreach x [list [expr {$bias_switch_x + $bias_switch_strip}] [expr {$min_switch_x + $switch_strip}] [expr {$pull_x + $pull_strip}]] {
    via1 $x $pmos_y
    via1 $x $pmos_bottom
    vertical m2 $x $pmos_bottom $pmos_y 0.13
}
stack $bias_switch_x $hold_y
set y_gate [expr {$pmos_y + $switch_width / 2.0 + 0.32}]
via1 $min_switch_x $y_gate
rect m2 [expr {$min_switch_x - 0.13}] [expr {$y_gate - 0.18}] [expr {$ena_drop + 0.14}] [expr {$y_gate + 0.18}]
via2 $ena_drop $y_gate
via1 [expr {$min_switch_x - $switch_strip}] $pmos_y
rect m2 [expr {$min_drop - 0.14}] [expr {$pmos_y - 0.18}] [expr {$min_switch_x - $switch_strip + 0.13}] [expr {$pmos_y + 0.18}]
via2 $min_drop $pmos_y

# HOLD over the switches in metal3, from the pull-up's drain to the bias switch's gate
set x [expr {$pull_x - $pull_strip}]
stack $x $pmos_y
vertical m3 $x $pmos_y $hold_y
rect m3 $bias_switch_x [expr {$hold_y - 0.2}] [expr {$x + 0.2}] [expr {$hold_y + 0.2}]

# NMOS sink pair: left drain NC (diode), middle source VSS, right drain VBC
place akb_mirror_sink $sink_x $sink_y
gate_rail [expr {$hold_x - $sink_length / 2.0 + 0.02}] [expr {$sink_x + $sink_contact_half}] [expr {$sink_y + $sink_contact}]
rect m1 [expr {$sink_x - $sink_pitch - 0.115}] [expr {$sink_y + $sink_width / 2.0 - 0.1}] \
    [expr {$sink_x - $sink_contact_half + 0.1}] [expr {$sink_y + $sink_contact + 0.115}]
stack $vbc_x [expr {$sink_y + 1.0}]
via1 $sink_x [expr {$sink_y - 1.0}]
via1 $sink_x $nmos_bottom
vertical m2 $sink_x $nmos_bottom [expr {$sink_y - 1.0}] 0.15

# HOLD sense left of the sink pair on its gate rail: source to the ring, drain
# over the sink pair in metal2 to the HOLD line
set hold_strip [expr {$sink_length / 2.0 + 0.145}]
place akb_mirror_hold_sense $hold_x $sink_y
rect m1 $bias_left [expr {$sink_y - 0.45}] [expr {$hold_x - $hold_strip + 0.115}] [expr {$sink_y - 0.15}]
via1 [expr {$hold_x + $hold_strip}] [expr {$sink_y + 1.6}]
rect m2 [expr {$hold_x + $hold_strip - 0.13}] [expr {$sink_y + 1.42}] [expr {$vbc_switch_x + 0.14}] [expr {$sink_y + 1.78}]
via2 $vbc_switch_x [expr {$sink_y + 1.6}]

# VBC hold switch beside the sink pair: drain to the sink's VBC strip, source to the ring
place akb_mirror_vbc_switch $vbc_switch_x $sink_y
rect m1 [expr {$vbc_x - 0.115}] [expr {$sink_y - 0.45}] [expr {$vbc_switch_x - $switch_strip + 0.115}] [expr {$sink_y - 0.15}]
rect m1 [expr {$vbc_switch_x + $switch_strip - 0.115}] [expr {$sink_y - 0.45}] $nmos_right [expr {$sink_y - 0.15}]
stack $vbc_switch_x [expr {$sink_y + $switch_width / 2.0 + 0.275}]
tap_ring $bias_left $nmos_bottom $nmos_right $nmos_top psd psc

# metal3 trunks from the array straps down to the cascodes, the sink pair and the channel
set array_top [expr {[unit_y 1] + 3.1}]
dict for {net x} $trunk {
    if {[string match S* $net]} continue
    if {[string match D* $net]} {
        set bottom [expr {-$source_strap}]
    } elseif {$net eq "NC"} {
        set bottom [expr {$ring_bottom + 1.0}]
        set x_sink [expr {$sink_x - $sink_pitch / 2.0}]
        via2 $x $bottom
        horizontal m2 $bottom $x $x_sink
        via2 $x_sink $bottom
        vertical m3 $x_sink [expr {$sink_y + $sink_contact}] $bottom
        stack $x_sink [expr {$sink_y + $sink_contact}]
    } elseif {$net eq "MIN"} {
        set bottom [line_y MIN]
        via2 $x $bottom
    } else {
        set bottom [expr {$via3_y - 0.2}]
    }
    vertical m3 $x $bottom $array_top
    dict for {row nets} $row_nets {
        if {$net in $nets} {via2 $x [track_y $row $net]}
    }
}

# outputs from the cascode drains, cascode gates from their rails
foreach index {0 1 2 3 4} lane $lanes {
    set x [lindex $cascode_x $index]
    foreach side {-1 1} {stack [expr {$x - 6.0}] [expr {$side * $rail_gap}]}
    if {$lane eq "M"} {
        drop VBC [expr {$x - 6.0}] $rail_gap
    } else {
        vertical m3 [expr {$x - 6.0}] [expr {$via3_y - 0.2}] $rail_gap
        drop OUT$lane [drain_trunk $x] $drain_strap
    }
}

# bias column into the channel
drop VBC $vbc_x [expr {$pmos_y - 0.1}]
vertical m3 $bias_switch_x [expr {$sink_y + $switch_width / 2.0 + 0.275}] $hold_y
drop ENA $ena_drop [expr {$pmos_y + $switch_width / 2.0 + 0.32}]
drop MIN $min_drop $pmos_y
set x [expr {$well_right - 1.5}]
stack $x $well_bottom
drop WELL $x $well_bottom

# lanes: each output's two resistors under its cascode with its GC capacitor
# over them; the master's lane holds the well resistor

# A resistor of equal segments at pitch, joined at alternate ends. Strip 0 is
# the first terminal, the last strip the second, both at the top head, except
# for a single strip, which ends at its bottom head. Returns x and y of each.
proc resistor {cell length x0 step} {
    global lane_top head_y resistor_pitch
    set count [segments $length]
    set segment [expr {double($length) / $count}]
    set y [expr {$lane_top - $segment / 2.0 - 2.28}]
    set centre [expr {$x0 + $step * ($count - 1) / 2.0 * $resistor_pitch}]
    place $cell $centre $y
    set strips {}
    for {set strip 0} {$strip < $count} {incr strip} {
        lappend strips [expr {$x0 + $step * $strip * $resistor_pitch}]
    }
    for {set strip 0} {$strip < $count - 1} {incr strip} {
        set end [expr {$strip % 2 ? 1 : -1}]
        set y_head [expr {$y + $end * ($segment / 2.0 + 1.0)}]
        rect m1 [expr {[lindex $strips $strip] - 0.295}] [expr {$y_head - 0.5}] \
            [expr {[lindex $strips [expr {$strip + 1}]] + 0.295}] [expr {$y_head + 0.5}]
    }
    if {$count == 1} {
        return [list $x0 $head_y $x0 [expr {$y - $segment / 2.0 - 1.0}]]
    }
    return [list [lindex $strips 0] $head_y [lindex $strips end] $head_y]
}

proc capacitor_half {size} {
    return [list [expr {[lindex $size 0] / 2.0 + 0.93}] [expr {[lindex $size 1] / 2.0 + 0.2}]]
}

lassign [capacitor_half $cascode_capacitor] half_x half_y
set y_mesh [expr {$cap_top - $half_y}]
foreach index {0 1 2 3 4} lane $lanes {
    set x [lindex $cascode_x $index]
    if {$lane eq "M"} {
        lassign [resistor akb_mirror_well_resistor $well_resistor_length \
            [expr {$x - ([segments $well_resistor_length] - 1) / 2.0 * $resistor_pitch}] 1] vdd y_vdd well y_well
        if {$y_vdd > $y_well} {
            lassign [list $vdd $y_vdd $well $y_well] well y_well vdd y_vdd
        }
        if {$vdd == $well && $y_mesh > $y_well - 1.5} {error "well resistor's VDD end runs into its WELL end"}
        stack $vdd $y_vdd
        stack $well $y_well
        drop WELL $well $y_well
        vertical m3 $vdd $y_mesh $y_vdd
        continue
    }

    # MIN to GU on the right, VBC to GC on the left; GU and GC are the trunks
    foreach length [list $gate_resistor_length $cascode_resistor_length] {
        if {[segments $length] == 1} {error "lane resistors need two segments at least"}
    }
    lassign [resistor akb_mirror_gate_resistor $gate_resistor_length \
        [expr {$x + 6.0 + ([segments $gate_resistor_length] - 1) * $resistor_pitch}] -1] min - gu
    lassign [resistor akb_mirror_cascode_resistor $cascode_resistor_length \
        [expr {$x - 6.0 - ([segments $cascode_resistor_length] - 1) * $resistor_pitch}] 1] vbc - gc
    foreach terminal [list $min $gu $gc] {stack $terminal $head_y}
    via1 $vbc $head_y
    drop MIN $min $head_y

    # VBC_k from its line beside the trunks, in metal2 above the resistor heads
    set x_line [dict get $vbc_line $lane]
    set y_jog [expr {$lane_top - 0.5}]
    via2 $x_line $y_jog
    horizontal m2 $y_jog $vbc $x_line 0.15
    vertical m2 $vbc $head_y $y_jog 0.15
    via3 $gc $via3_y

    # GC capacitor over the resistors, its top plate round its left side in
    # metal4, clear of the bottom plate's contact strip that the generator draws
    # in metal4 along the capacitor's right side
    set gap_x [expr {$x - $lane_half}]
    lassign [capacitor_half $cascode_capacitor] half_x half_y
    set y_gc [expr {$cap_top - $half_y}]
    place akb_mirror_cascode_capacitor $x $y_gc
    rect m4 $gap_x [expr {$y_gc - 0.5}] $x [expr {$y_gc + 0.5}]
    vertical m4 $gap_x $y_gc [expr {$via3_y + 0.3}] 0.3
    rect m4 [expr {$gap_x - 0.3}] [expr {$via3_y - 0.3}] [expr {$gc + 0.165}] [expr {$via3_y + 0.3}]
}

# GU capacitors over the array, each left of its own GU trunk and on the tap
# stripe above map row 4. The top plate reaches the trunk in metal4 above the
# capacitor, and the bottom plate takes VDD from the tap stripe under its
# contact strip. The MIM's bottom plate keeps 1.2 um to other metal3.
lassign [capacitor_half $gate_capacitor] half_x half_y
set y_gu [expr {([unit_y 4] + [unit_y 3]) / 2.0}]
set gu_offset [expr {$half_x + 1.2 + 0.4}]
foreach lane {0 1 2 3} {
    set x_trunk [dict get $trunk GU$lane]
    set x [expr {$x_trunk - $gu_offset}]
    place akb_mirror_gate_capacitor $x $y_gu
    set x_plate [expr {$x - 0.73}]
    set y_link [expr {$y_gu + $half_y + 1.0}]
    vertical m4 $x_plate $y_gu $y_link 0.3
    horizontal m4 $y_link $x_plate [expr {$x_trunk + 0.165}] 0.3
    via3 $x_trunk $y_link
    set x_vdd [expr {$x + $half_x - 0.7}]
    if {$x_vdd > $ring_right} {
        horizontal m1 $y_gu $ring_right [expr {$x_vdd + 0.2}] 0.145
    }
    stack $x_vdd $y_gu
}

# VDD mesh across the bottom plates, fed from the bias PMOS ring
stack $bias_left [expr {$pmos_bottom + 1.0}]
vertical m3 $bias_left $y_mesh [expr {$pmos_bottom + 1.0}]
rect m3 [lindex $cascode_x 0] [expr {$y_mesh - 1.0}] [expr {$bias_left + 0.2}] [expr {$y_mesh + 1.0}]

# Well capacitor right of the array, above the bias column: WELL down to the
# channel in metal4, and its bottom plate on VSS down to the NMOS ring. The
# HOLD pull-up's gate takes VSS from the bottom plate.
lassign [capacitor_half $well_capacitor] half_x half_y
set x_well_cap [expr {[dict get $trunk NC] + 0.2 + 1.2 + $half_x}]
set y_well_cap [expr {$ring_bottom + 2.6 + $half_y}]
if {$y_well_cap + $half_y > $ring_top} {error "well capacitor taller than the array"}
foreach x [list $well_cap_drop [expr {$bias_left + 1.0}] $pull_x] {
    if {$x < $x_well_cap - $half_x + 2.0 || $x > $x_well_cap + $half_x - 2.0} {error "well capacitor misses a drop"}
}
place akb_mirror_well_capacitor $x_well_cap $y_well_cap
vertical m4 $well_cap_drop $y_well_cap [expr {$via3_y - 0.3}] 0.3
via3 $well_cap_drop $via3_y
drop WELL $well_cap_drop $via3_y
set x [expr {$bias_left + 1.0}]
stack $x $nmos_top
vertical m3 $x $nmos_top [expr {$y_well_cap - $half_y + 0.5}]
set y_gate [expr {$pmos_y - $hold_pull_width / 2.0 - 0.32}]
stack $pull_x $y_gate
vertical m3 $pull_x $y_gate [expr {$y_well_cap - $half_y + 0.5}]

# Channel lines run from the ports on their left ends to their last drop
# only, so that an output's line passes under no lane right of its own. The
# shields run as far as OUT3 and are tied to the array ring's corner by a
# metal3 riser left of the cascode well.
set channel_left [expr {$ring_left - 2.0}]
foreach net $shields {
    dict set line_end $net [dict get $line_end OUT3]
}
foreach net $channel {
    set y [line_y $net]
    rect m2 $channel_left [expr {$y - 0.2}] [expr {[dict get $line_end $net] + 0.5}] [expr {$y + 0.2}]
}
set x [expr {$ring_left - 1.2}]
vertical m3 $x [expr {[line_y [lindex $shields end]] - 0.2}] [expr {$ring_bottom + 0.2}]
rect m3 [expr {$x - 0.2}] [expr {$ring_bottom - 0.2}] $ring_left [expr {$ring_bottom + 0.2}]
stack $ring_left $ring_bottom
foreach net $shields {via2 $x [line_y $net]}

# lane devices above the array
# Strap row: each branch's strap switch sits over its own source trunk, its VDD
# strips run down to the array ring, its S strips join on a metal2 bar, and its
# gates on a metal1 bar that rises in metal3 to the logic.
set strap_pitch [expr {$strap_length + 0.29}]
set strap_bottom [expr {$ring_top + 1.3}]
set strap_y [expr {$strap_bottom + $strap_finger / 2.0 + 0.18}]
set strap_bar [expr {$strap_y - 0.18}]
set strap_gate [expr {$strap_bottom + $strap_finger + 0.32}]
set strap_right [expr {[dict get $strap_x S3] + 8.0}]

proc strap_switch {cell fingers x} {
    global strap_y strap_pitch strap_bottom strap_bar strap_gate ring_top
    place $cell $x $strap_y
    set odd {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x_strip [expr {$x + ($strip - $fingers / 2.0) * $strap_pitch}]
        if {$strip % 2} {
            via1 $x_strip $strap_bar
            lappend odd $x_strip
        } else {
            vertical m1 $x_strip $ring_top [expr {$strap_bottom + 0.3}] 0.115
        }
    }
    horizontal m2 $strap_bar [expr {[lindex $odd 0] - 0.15}] [expr {[lindex $odd end] + 0.15}] 0.2
    via2 $x $strap_bar
    set reach [expr {($fingers - 1) / 2.0 * $strap_pitch + 0.23}]
    horizontal m1 $strap_gate [expr {$x - $reach}] [expr {$x + $reach}] 0.115
    stack $x $strap_gate
}

set strap_gate_net {}
foreach lane {0 1 2 3} {
    strap_switch akb_mirror_strap $strap_fingers [dict get $strap_x S$lane]
    dict set strap_gate_net [dict get $strap_x S$lane] SW$lane
}
strap_switch akb_mirror_strap $strap_fingers [dict get $strap_x SM]
strap_switch akb_mirror_copy_strap $copy_strap_fingers [dict get $strap_x SC]
dict set strap_gate_net [dict get $strap_x SM] VSS
dict set strap_gate_net [dict get $strap_x SC] VSS
tap_line $ring_right $ring_top $strap_right $ring_top nsd nsc
rect nwell [expr {$ring_left - 0.4}] [expr {$ring_top - 0.4}] [expr {$strap_right + 0.4}] [expr {$strap_gate + 0.5}]

# source trunks from the rows up to the strap bars
foreach net {S0 S1 S2 S3 SM SC} {
    set x [dict get $trunk $net]
    set bottom $strap_bar
    dict for {row nets} $row_nets {
        if {$net in $nets} {
            via2 $x [track_y $row $net]
            set bottom [expr {min($bottom, [track_y $row $net])}]
        }
    }
    set x_strap [dict get $strap_x $net]
    if {$x_strap != $x} {
        set y_jog [slot_y 0 [dict get $source_jog $net]]
        vertical m3 $x $bottom $y_jog
        via2 $x $y_jog
        horizontal m2 $y_jog $x $x_strap 0.2
        via2 $x_strap $y_jog
        vertical m3 $x_strap $y_jog $strap_bar
    } else {
        vertical m3 $x $bottom $strap_bar
    }
}

# Slew capacitors in the strap row between the metal3 lines, each near its
# own lane's logic: bottom plates (VSS) and top plates (SW_k, in metal4) up
# to the channel. SW_k's wiring slows its slew, and at the far right of the
# row it took three lanes' kick up by 0.2% at tt.
lassign [capacitor_half $slew_capacitor] half_x half_y
set slew_y [expr {$ring_top + 1.5 + $half_y}]
set x_pair [expr {[dict get $strap_x SM] + 1.4 + $half_x}]
set slew_x [list \
    [expr {([dict get $strap_x S0] + [dict get $trunk GU1]) / 2.0}] \
    $x_pair [expr {$x_pair + 2 * $half_x + 1.7}] \
    [expr {([dict get $strap_x S2] + [dict get $trunk GU3]) / 2.0}]]
foreach x $slew_x {
    place akb_mirror_slew_capacitor $x $slew_y
}
set slew_via [expr {$slew_y + $half_y + 1.6}]

# HOLD from the bias column, in metal2 under the well capacitor
set hold_x [expr {$pull_x - $pull_strip}]
set hold_top [expr {$ring_top + 0.8}]
set hold_riser [expr {$x_well_cap + [lindex [capacitor_half $well_capacitor] 0] - 8.0}]
set well_vss [expr {$x_well_cap + 10.0}]
via2 $hold_x $hold_y
vertical m2 $hold_x $hold_y $hold_top 0.15
horizontal m2 $hold_top $hold_x $hold_riser 0.15
via2 $hold_riser $hold_top

# lane logic: one row of small devices, PMOS and NMOS of each lane side by
# side, gates up to a gate channel and sources and drains down to a channel
# under the row; a net in both channels changes over on a metal3 riser
set globals {VDD VSS HOLD HOLDB ENA MIN NC}
proc lane_net {net lane} {
    global globals
    if {$net in $globals} {return $net}
    return $net$lane
}

set logic {}
set sections {}
set x_cursor -4.0
foreach lane {0 1 2 3} {
    foreach kind {P N} {
        if {$kind eq "P"} {set list $lane_pmos} else {set list $lane_nmos}
        if {$lane == 0} {
            if {$kind eq "P"} {set list [concat $holdb_pmos $list]} else {set list [concat $list $holdb_nmos]}
        }
        set x0 $x_cursor
        set x_cursor [expr {$x_cursor + 1.0}]
        set tallest 0
        foreach {name model width length gate source drain} $list {
            set half [expr {$length / 2.0 + 0.47}]
            set x [expr {$x_cursor + $half}]
            set down [expr {$name in $gates_down}]
            set cell [expr {$down ? [small_cell_down $model $width $length] : [small_cell $model $width $length]}]
            if {$name eq "det_p"} {set cell akb_mirror_detector}
            lappend logic [list $cell $x $kind $width $length \
                [lane_net $gate $lane] [lane_net $source $lane] [lane_net $drain $lane] $down]
            set x_cursor [expr {$x + $half + 0.5}]
            set tallest [expr {max($tallest, $width)}]
        }
        lappend sections [list $kind $x0 [expr {$x_cursor - 0.5}] $tallest]
        set x_cursor [expr {$x_cursor + 2.5}]
    }
}

# terminals in each channel: net, x
set sd_terms {}
set gate_terms {}
# DET is wired under the row, outside the channels
proc add_term {name net x} {
    upvar #0 $name terms
    if {[string match DET* $net]} return
    dict lappend terms $net $x
}
foreach device $logic {
    lassign $device cell x kind width length gate source drain down
    set offset [expr {$length / 2.0 + 0.145}]
    if {$down} {
        add_term gate_terms $source [expr {$x - $offset}]
        add_term gate_terms $drain [expr {$x + $offset}]
        add_term sd_terms $gate $x
    } else {
        add_term sd_terms $source [expr {$x - $offset}]
        add_term sd_terms $drain [expr {$x + $offset}]
        add_term gate_terms $gate $x
    }
}
foreach section $sections {
    lassign $section kind x0
    add_term sd_terms [expr {$kind eq "P" ? "VDD" : "VSS"}] [expr {$x0 + 0.3}]
}

# metal3 lines through the logic, kept apart
set used_m3 {}
proc free_x {x {low -1e9} {high 1e9}} {
    global used_m3
    for {set step 0} {$step < 400} {incr step} {
        foreach candidate [list [expr {$x + $step * 0.1}] [expr {$x - $step * 0.1}]] {
            set candidate [on_grid $candidate]
            if {$candidate < $low || $candidate > $high} continue
            set clear 1
            foreach used $used_m3 {
                if {abs($candidate - $used) < 0.9} {set clear 0; break}
            }
            if {$clear} {
                lappend used_m3 $candidate
                return $candidate
            }
        }
    }
    error "no free metal3 column near $x"
}

# ENA rises left of the GU0 capacitor's plate
set ena_x [expr {$channel_left - 3.3}]
foreach lane {0 1 2 3} {
    lappend used_m3 [dict get $trunk GU$lane] [dict get $vbc_line $lane]
    add_term sd_terms VBC$lane [dict get $vbc_line $lane]
}
dict for {x net} $strap_gate_net {
    lappend used_m3 $x
    add_term sd_terms $net $x
}
foreach x $slew_x lane {0 1 2 3} {
    lappend used_m3 [expr {$x - 3.0}]
    add_term sd_terms SW$lane [expr {$x - 3.0}]
}
foreach x $slew_x {
    lappend used_m3 [expr {$x + 4.0}]
    add_term sd_terms VSS [expr {$x + 4.0}]
}
lappend used_m3 $well_vss $hold_riser $ena_x [dict get $trunk MIN] [dict get $trunk NC]
add_term sd_terms VSS $well_vss
add_term sd_terms VDD $ring_left
add_term gate_terms MIN [dict get $trunk MIN]
add_term gate_terms NC [dict get $trunk NC]
add_term gate_terms HOLD $hold_riser
add_term gate_terms ENA $ena_x

# dummy columns: each lane's dummy in two rows of two, over the logic
set comp_half [expr {$comp_units / 2.0 * ($unit_length + 0.29)}]
set comp_left [expr {$ring_left + 3.4 + $comp_half}]
set comp_right [expr {$comp_left + 2 * $comp_half + 7.0}]
set comp_x [dict create 0 $comp_left 1 $comp_left 2 $comp_right 3 $comp_right]
set comp_row {0 0 1 1 2 1 3 0}

set changeover {}
set comp_riser {}
set pin_x {}
foreach lane {0 1 2 3} {
    set centre [dict get $comp_x $lane]
    set x [free_x [lindex [dict get $gate_terms COMP$lane] 0] [expr {$centre - $comp_half + 1.0}] [expr {$centre + $comp_half - 1.0}]]
    dict set comp_riser $lane $x
    add_term gate_terms COMP$lane $x
    set x [free_x [lindex [dict get $gate_terms LANE_EN$lane] 0]]
    dict set pin_x $lane $x
    add_term gate_terms LANE_EN$lane $x
}
dict for {net xs} $sd_terms {
    if {![dict exists $gate_terms $net]} continue
    set x [free_x [lindex $xs 0]]
    dict set changeover $net $x
    add_term sd_terms $net $x
    add_term gate_terms $net $x
}

# tracks by left edge, a net a track segment
proc assign_tracks {terms} {
    set spans {}
    dict for {net xs} $terms {
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    set result {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x0 x1
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $x0 - 1.2} {incr index}
        if {$index == [llength $ends]} {lappend ends $x1} else {lset ends $index $x1}
        dict set result $net $index
    }
    return [list $result [llength $ends]]
}
lassign [assign_tracks $sd_terms] sd_track sd_count
lassign [assign_tracks $gate_terms] gate_track gate_count
set channel_pitch 0.7
set sd_floor [expr {max($slew_via + 1.2, $strap_gate + 1.5)}]
set logic_y [expr {$sd_floor + ($sd_count - 1) * $channel_pitch + 1.8}]
set tallest_all 10.0
proc sd_y {net} {
    global sd_track logic_y channel_pitch
    return [expr {$logic_y - 1.8 - [dict get $sd_track $net] * $channel_pitch}]
}
proc gate_y {net} {
    global gate_track logic_y channel_pitch tallest_all
    return [expr {$logic_y + $tallest_all + 1.2 + [dict get $gate_track $net] * $channel_pitch}]
}

# devices and their risers
set det_y [expr {$logic_y - 0.3}]
set det_line {}
foreach device $logic {
    lassign $device cell x kind width length gate source drain down
    set shift [expr {$kind eq "P" ? 0.18 : 0.155}]
    set offset [expr {$length / 2.0 + 0.145}]
    if {$down} {
        place $cell $x [expr {$logic_y + $width / 2.0 - $shift}]
        foreach net [list $source $drain] x_strip [list [expr {$x - $offset}] [expr {$x + $offset}]] {
            vertical m1 $x_strip [expr {$logic_y + $width - 0.3}] [gate_y $net] 0.115
            via1 $x_strip [gate_y $net]
        }
        if {[string match DET* $gate]} {
            dict lappend det_line $gate $x
        } else {
            vertical m1 $x [sd_y $gate] [expr {$logic_y - 0.3}] 0.115
            via1 $x [sd_y $gate]
        }
        continue
    }
    place $cell $x [expr {$logic_y + $width / 2.0 + $shift}]
    foreach net [list $source $drain] x_strip [list [expr {$x - $offset}] [expr {$x + $offset}]] {
        if {[string match DET* $net]} {
            if {$cell eq "akb_mirror_detector"} {contact $x_strip [expr {$logic_y + 0.25}]}
            vertical m1 $x_strip $det_y [expr {$logic_y + 0.3}] 0.115
            dict lappend det_line $net $x_strip
            continue
        }
        vertical m1 $x_strip [sd_y $net] [expr {$logic_y + 0.3}] 0.115
        via1 $x_strip [sd_y $net]
    }
    vertical m1 $x [expr {$logic_y + $width + 0.3}] [gate_y $gate] 0.115
    via1 $x [gate_y $gate]
}

dict for {net xs} $det_line {
    horizontal m1 $det_y [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] 0.115
}

# taps under each section, n-well over the PMOS
set tap_y [expr {$logic_y - 0.9}]
foreach section $sections {
    lassign $section kind x0 x1 tallest
    if {$kind eq "P"} {
        tap_line $x0 $tap_y $x1 $tap_y nsd nsc 0
        rect nwell [expr {$x0 - 0.3}] [expr {$tap_y - 0.5}] [expr {$x1 + 0.3}] [expr {$logic_y + $tallest + 0.7}]
        set net VDD
    } else {
        tap_line $x0 $tap_y $x1 $tap_y psd psc 0
        set net VSS
    }
    contact [expr {$x0 + 0.3}] $tap_y
    vertical m1 [expr {$x0 + 0.3}] [sd_y $net] $tap_y 0.115
    via1 [expr {$x0 + 0.3}] [sd_y $net]
}

# channel tracks
dict for {net xs} $sd_terms {
    horizontal m2 [sd_y $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.2
}
dict for {net xs} $gate_terms {
    horizontal m2 [gate_y $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.2
}
dict for {net x} $changeover {
    via2 $x [sd_y $net]
    via2 $x [gate_y $net]
    vertical m3 $x [sd_y $net] [gate_y $net]
}

# lines from below into the channels
foreach lane {0 1 2 3} {
    set x [dict get $vbc_line $lane]
    vertical m3 $x [expr {$lane_top - 0.5}] [sd_y VBC$lane]
    via2 $x [sd_y VBC$lane]
}
dict for {x net} $strap_gate_net {
    vertical m3 $x $strap_gate [sd_y $net]
    via2 $x [sd_y $net]
}
foreach x $slew_x lane {0 1 2 3} {
    set x_tap [expr {$x - 3.0}]
    vertical m4 $x_tap $slew_y [expr {$slew_via + 0.3}] 0.3
    via3 $x_tap $slew_via
    vertical m3 $x_tap $slew_via [sd_y SW$lane]
    via2 $x_tap [sd_y SW$lane]
}
foreach x $slew_x {
    vertical m3 [expr {$x + 4.0}] [expr {$slew_y + $half_y - 0.5}] [sd_y VSS]
    via2 [expr {$x + 4.0}] [sd_y VSS]
}
vertical m3 $well_vss [expr {$y_well_cap + [lindex [capacitor_half $well_capacitor] 1] - 0.5}] [sd_y VSS]
via2 $well_vss [sd_y VSS]
foreach net {MIN NC} {
    set x [dict get $trunk $net]
    vertical m3 $x $array_top [gate_y $net]
    via2 $x [gate_y $net]
}
vertical m3 $hold_riser $hold_top [gate_y HOLD]
via2 $hold_riser [gate_y HOLD]
set y [line_y ENA]
rect m2 [expr {$ena_x - 0.2}] [expr {$y - 0.2}] [expr {$channel_left + 0.5}] [expr {$y + 0.2}]
via2 $ena_x $y
vertical m3 $ena_x $y [gate_y ENA]
via2 $ena_x [gate_y ENA]

# dummy rows over the gate channel: gates joined on a metal1 bar at the top,
# sources and drains on one at the bottom, an n-tap under each row
set y [expr {[tcl::mathfunc::max {*}[lmap net [dict keys $gate_terms] {gate_y $net}]] + 1.2}]
set comp_rows {}
foreach row {0 1} {
    set tap [expr {$y + 0.5}]
    set bottom [expr {$tap + 1.3}]
    tap_line $ring_left $tap [expr {$comp_right + $comp_half + 0.5}] $tap nsd nsc
    dict set comp_rows $row [list [expr {$bottom - 0.45}] [expr {$bottom + $unit_width + 0.32}]]
    set y [expr {$bottom + $unit_width + 1.0 - 0.5}]
    if {$row == 0} {set nwell_bottom [expr {$tap - 0.5}]}
}
set comp_top [expr {$y + 0.5 + 0.5}]
rect nwell [expr {$ring_left - 0.4}] $nwell_bottom [expr {$comp_right + $comp_half + 0.9}] [expr {$comp_top - 0.4}]
vertical m1 $ring_left $ring_top [lindex [dict get $comp_rows 1] 0] 0.145
via1 $ring_left [sd_y VDD]

foreach lane {0 1 2 3} {
    set x [dict get $comp_x $lane]
    lassign [dict get $comp_rows [dict get $comp_row $lane]] y_bar y_gate
    set bottom [expr {$y_bar + 0.45}]
    place akb_mirror_comp $x [expr {$bottom + $unit_width / 2.0 + 0.18}]
    for {set strip 0} {$strip <= $comp_units} {incr strip} {
        vertical m1 [expr {$x + ($strip - $comp_units / 2.0) * ($unit_length + 0.29)}] $y_bar [expr {$bottom + 0.3}] 0.115
    }
    horizontal m1 $y_bar [expr {$x - $comp_half - 0.115}] [expr {$x + $comp_half + 0.115}] 0.15
    horizontal m1 $y_gate [expr {$x - $comp_half + 0.29}] [expr {$x + $comp_half - 0.29}] 0.115

    # GU_k on to the dummy's gates, COMP_k up from the channel
    set x_gu [dict get $trunk GU$lane]
    vertical m3 $x_gu $array_top $y_gate
    stack $x_gu $y_gate
    set x_comp [dict get $comp_riser $lane]
    via2 $x_comp [gate_y COMP$lane]
    vertical m3 $x_comp [gate_y COMP$lane] $y_bar
    stack $x_comp $y_bar

    # lane pin on the top edge
    set x_pin [dict get $pin_x $lane]
    via2 $x_pin [gate_y LANE_EN$lane]
    vertical m3 $x_pin [gate_y LANE_EN$lane] $comp_top
}

# ports
set index 1
foreach net {MIN OUT0 OUT1 OUT2 OUT3} {
    label_port $net metal2 [expr {$channel_left + 0.3}] [line_y $net] $index
    incr index
}
set x [expr {($ring_left + $ring_right) / 2.0}]
rect m1 [expr {$x - 0.5}] $ring_top [expr {$x + 0.5}] [expr {$ring_top + 0.6}]
label_port VDD metal1 $x [expr {$ring_top + 0.4}] $index
incr index
set x [expr {$sink_x + $sink_pitch / 2.0}]
rect m1 [expr {$x - 0.5}] [expr {$nmos_bottom - 0.6}] [expr {$x + 0.5}] $nmos_bottom
label_port VSS metal1 $x [expr {$nmos_bottom - 0.4}] $index
incr index
label_port ENA metal2 [expr {$channel_left + 0.3}] [line_y ENA] $index
foreach lane {0 1 2 3} {
    incr index
    label_port LANE_EN$lane metal3 [dict get $pin_x $lane] [expr {$comp_top - 0.2}] $index
}

file mkdir [file dirname $output_file]
gds write $output_file
quit -noprompt
