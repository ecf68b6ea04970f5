# akb_mirror: PMOS mirror array, cascode row and VBC bias, drawn with the kit's device generators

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

# placement map, top row first: M master, 0 to 3 outputs, C copy, X dummy
set placement {
    {X X X X X X X X X X X X X X}
    {X C 1 0 M 2 M 0 1 0 3 2 3 X}
    {X 2 3 M 3 0 1 2 3 M 1 M 0 X}
    {X M 0 2 1 M 3 1 0 2 3 2 1 X}
    {X X 1 M 0 3 2 2 3 0 M 1 C X}
    {X 1 2 3 2 0 1 3 M 1 2 0 M X}
    {X 0 M 1 M 3 2 1 0 3 M 3 2 X}
    {X 3 2 3 0 1 0 M 2 M 0 1 C X}
    {X X X X X X X X X X X X X X}
}
set drain_net {M DM 0 D0 1 D1 2 D2 3 D3 C NC X VDD}
set track {D0 0 D1 1 NC 2 VDD 3 DM 4 D2 5 D3 6}

set pitch_x 12.4
set pitch_y 6.9
set track_pitch 0.66
set ring_gap 1.0
set output_file build/layout/akb_mirror.gds

# Two n-tap stripes keep every p-diffusion of the array within 15 um of a tap
# (LU.3). They sit above map rows 3 and 6, symmetric about the array centre.
set tap_rows {3 6}
set tap_gap 1.2

# drawing helpers
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# A gate contact row of poly and metal1.
proc gate_rail {x0 x1 y} {
    rect poly $x0 [expr {$y - 0.165}] $x1 [expr {$y + 0.165}]
    rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

# A tap along a horizontal or vertical centre line. Diffusion, li and metal1
# run to the ends, and the contacts stop short of them, so that lines which
# cross or meet keep their licon and mcon spacing.
proc tap_line {x0 y0 x1 y1 diffusion contact {metal 1}} {
    set layers [list $diffusion 0.085 -0.085 li 0.085 -0.085 $contact 0.085 0.4]
    if {$metal} {lappend layers m1 0.145 -0.145 mcon 0.085 0.5}
    foreach {layer half end} $layers {
        if {$y0 == $y1} {
            rect $layer [expr {$x0 + $end}] [expr {$y0 - $half}] [expr {$x1 - $end}] [expr {$y0 + $half}]
        } else {
            rect $layer [expr {$x0 - $half}] [expr {$y0 + $end}] [expr {$x0 + $half}] [expr {$y1 - $end}]
        }
    }
}

proc tap_ring {x0 y0 x1 y1 diffusion contact} {
    tap_line $x0 $y0 $x1 $y0 $diffusion $contact
    tap_line $x0 $y1 $x1 $y1 $diffusion $contact
    tap_line $x0 $y0 $x0 $y1 $diffusion $contact
    tap_line $x1 $y0 $x1 $y1 $diffusion $contact
}

proc label_port {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# one kit device in a cell of its own, centred on its origin
proc device {cell kind parameters} {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
}

# device features, from each centre
set finger [expr {double($cascode_width) / $cascode_fingers}]
set strip_x [expr {$unit_length / 2.0 + 0.145}]
set contact_y [expr {$unit_width / 2.0 + 0.32}]
set contact_half [expr {$unit_length / 2.0 - 0.02}]
set unit_half_x [expr {$unit_length / 2.0 + 0.29}]
set unit_half_y [expr {$unit_width / 2.0 + 0.485}]
set cascode_pitch [expr {$cascode_length + 0.29}]
set fold_pitch [expr {$finger + 1.3 + $tap_gap}]
set diode_half_x [expr {$diode_length / 2.0 + 0.29}]
set diode_strip [expr {$diode_length / 2.0 + 0.145}]
set sink_pitch [expr {$sink_length + 0.29}]
set sink_half_x [expr {$sink_pitch + 0.145}]
set sink_half_y [expr {$sink_width / 2.0 + 0.44}]
set sink_contact [expr {$sink_width / 2.0 + 0.275}]
set sink_contact_half [expr {$sink_pitch / 2.0 + $sink_length / 2.0 - 0.02}]

# floor plan: cascode row centred on y = 0, the array above it in the same n-well
set rows [llength $placement]
set columns [llength [lindex $placement 0]]
set ring_left [expr {-$unit_half_x - $ring_gap}]
set ring_right [expr {($columns - 1) * $pitch_x + $unit_half_x + $ring_gap}]

# Each cascode is folded into as few rows of fingers as lets the cascode row,
# the diode and the sink pair fit under the array. An n-tap stripe runs
# between folds, so that no p-diffusion is more than 15 um from a tap.
set trailer [expr {2.0 + 2 * $diode_half_x + 4.0 + 2 * ($ring_gap + $sink_half_x)}]
set folds $cascode_fingers
for {set count 1} {$count < $cascode_fingers} {incr count} {
    if {$cascode_fingers % $count} continue
    set span [expr {$cascode_fingers / $count * $cascode_pitch + 0.29}]
    if {5 * $span + 8.0 + $trailer <= $ring_right - $ring_left - $ring_gap} {
        set folds $count
        break
    }
}
set fold_fingers [expr {$cascode_fingers / $folds}]
set cascode_span [expr {$fold_fingers * $cascode_pitch + 0.29}]
set cascode_half_y [expr {($folds - 1) * $fold_pitch / 2.0 + $finger / 2.0 + 0.485}]
set fold_y {}
for {set fold 0} {$fold < $folds} {incr fold} {
    lappend fold_y [expr {($fold - ($folds - 1) / 2.0) * $fold_pitch}]
}
set rail_y [expr {[lindex $fold_y end] + $finger / 2.0 + 0.32}]

set ring_shared [expr {$cascode_half_y + $ring_gap}]
set ring_bottom [expr {-$cascode_half_y - $ring_gap}]
set array_y [expr {$ring_shared + $ring_gap + $unit_half_y}]
set pin_y [expr {$ring_bottom - 1.5}]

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

proc track_y {row net} {
    global track track_pitch
    return [expr {[unit_y $row] + ([dict get $track $net] - 3) * $track_pitch}]
}

set ring_top [expr {[unit_y 0] + $unit_half_y + $ring_gap}]

# cascode row: outputs in order, master cascode in the middle; then the diode and the sink pair
set cascodes {{D0 OUT0} {D1 OUT1} {DM MIN} {D2 OUT2} {D3 OUT3}}
set cascode_x {}
set trunk {}
for {set index 0} {$index < 5} {incr index} {
    lassign [lindex $cascodes $index] source drain
    set x [expr {-$unit_half_x + $cascode_span / 2.0 + $index * ($cascode_span + 2.0)}]
    lappend cascode_x $x
    dict set trunk $source [expr {$x - 2.0}]
    dict set trunk $drain [expr {$x + 2.0}]
}
set diode_x [expr {$x + $cascode_span / 2.0 + 2.0 + $diode_half_x}]
set diode_y [expr {$rail_y - $diode_width / 2.0 - 0.32}]
set vbc_x [expr {$diode_x + $diode_half_x + 0.8}]
set ring_middle [expr {$vbc_x + 1.2}]
set sink_ring_left [expr {$ring_middle + 2.0}]
set sink_x [expr {$sink_ring_left + $ring_gap + $sink_half_x}]
set sink_y 0.0
set sink_ring_bottom [expr {$sink_y - $sink_half_y - $ring_gap}]
dict set trunk NC [expr {$sink_x - $sink_pitch / 2.0}]

# The MIN trunk lands on the top gate rail of every matched row, so it must
# not sit over a dummy or in the gap beside one.
set min_x [dict get $trunk MIN]
foreach letters [lrange $placement 1 end-1] {
    foreach column [list [expr {int(floor($min_x / $pitch_x))}] [expr {int(ceil($min_x / $pitch_x))}]] {
        if {[lindex $letters $column] in {X {}}} {error "MIN trunk at x = $min_x um misses the gate rails"}
    }
}

# Drain straps run on to any trunk beyond the array.
set strap_right [expr {($columns - 1) * $pitch_x + $unit_half_x}]
foreach net {D0 D1 DM D2 D3 NC} {
    set strap_right [expr {max($strap_right, [dict get $trunk $net] + 0.5)}]
}

# device cells
device akb_mirror_unit pfet_01v8_lvt [dict create w $unit_width l $unit_length nf 1 guard 0]
device akb_mirror_cascode pfet_01v8_lvt [dict create w $finger l $cascode_length nf $fold_fingers guard 0]
device akb_mirror_diode pfet_01v8_lvt [dict create w $diode_width l $diode_length nf 1 guard 0]
device akb_mirror_sink nfet_01v8_lvt [dict create w $sink_width l $sink_length nf 2 guard 0]

load akb_mirror

# matched array
set row_nets {}
for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    set letters [lindex $placement $row]
    set nets {}
    for {set column 0} {$column < $columns} {incr column} {
        set x [unit_x $column]
        set net [dict get $drain_net [lindex $letters $column]]
        place akb_mirror_unit $x $y
        via1 [expr {$x - $strip_x}] [track_y $row $net]
        via1 [expr {$x + $strip_x}] [track_y $row VDD]
        if {$net ni $nets} {lappend nets $net}
    }
    dict set row_nets $row $nets

    # one metal2 strap a net; VDD ends on the ring
    foreach net $nets {
        set y_strap [track_y $row $net]
        if {$net eq "VDD"} {
            rect m2 $ring_left [expr {$y_strap - 0.18}] $ring_right [expr {$y_strap + 0.18}]
            via1 $ring_left $y_strap
            via1 $ring_right $y_strap
        } else {
            rect m2 [expr {-$unit_half_x}] [expr {$y_strap - 0.18}] $strap_right [expr {$y_strap + 0.18}]
        }
    }

    # gate rails, one for each run of matched units or of dummies; dummy runs end on the ring
    set start 0
    for {set column 1} {$column <= $columns} {incr column} {
        set dummy [expr {[lindex $letters $start] eq "X"}]
        if {$column < $columns && ([lindex $letters $column] eq "X") == $dummy} continue
        set x0 [expr {[unit_x $start] - $contact_half}]
        set x1 [expr {[unit_x [expr {$column - 1}]] + $contact_half}]
        foreach side {1 -1} {
            set y_rail [expr {$y + $side * $contact_y}]
            gate_rail $x0 $x1 $y_rail
            if {$dummy && $start == 0} {
                rect m1 $ring_left [expr {$y_rail - 0.115}] $x0 [expr {$y_rail + 0.115}]
            }
            if {$dummy && $column == $columns} {
                rect m1 $x1 [expr {$y_rail - 0.115}] $ring_right [expr {$y_rail + 0.115}]
            }
        }
        set start $column
    }
}

# cascodes: in each fold, sources on the upper strap and drains on the lower one
set rail_left [expr {[lindex $cascode_x 0] - $cascode_span / 2.0 + 0.29}]
set rail_right [expr {[lindex $cascode_x end] + $cascode_span / 2.0 - 0.29}]
foreach y $fold_y {
    foreach x $cascode_x {
        place akb_mirror_cascode $x $y
        foreach {strip_start y_strap} [list 0 [expr {$y + $finger / 4.0}] 1 [expr {$y - $finger / 4.0}]] {
            for {set strip $strip_start} {$strip <= $fold_fingers} {incr strip 2} {
                via1 [expr {$x + ($strip - $fold_fingers / 2.0) * $cascode_pitch}] $y_strap
            }
            rect m2 [expr {$x - $cascode_span / 2.0 + 0.11}] [expr {$y_strap - 0.18}] \
                [expr {$x + $cascode_span / 2.0 - 0.11}] [expr {$y_strap + 0.18}]
        }
    }
    gate_rail $rail_left $rail_right [expr {$y + $finger / 2.0 + 0.32}]
}

# between folds, li-only tap stripes, and VBC in metal1 across them between the cascodes
foreach lower [lrange $fold_y 0 end-1] upper [lrange $fold_y 1 end] {
    set y [expr {($lower + $upper) / 2.0}]
    tap_line $ring_left $y $ring_middle $y nsd nsc 0
}
if {$folds > 1} {
    foreach left [lrange $cascode_x 0 end-1] {
        set x [expr {$left + $cascode_span / 2.0 + 1.0}]
        rect m1 [expr {$x - 0.15}] [expr {[lindex $fold_y 0] + $finger / 2.0 + 0.2}] [expr {$x + 0.15}] [expr {$rail_y + 0.115}]
    }
}

# VBC diode, its gate and drain on the cascode gate rail, its source on the ring
place akb_mirror_diode $diode_x $diode_y
gate_rail $rail_right $vbc_x $rail_y
rect m1 [expr {$diode_x - $diode_strip - 0.115}] $diode_y [expr {$diode_x - $diode_strip + 0.115}] $rail_y
rect m1 [expr {$diode_x + $diode_strip - 0.115}] [expr {$diode_y - 0.115}] $ring_middle [expr {$diode_y + 0.115}]
via1 $vbc_x $rail_y

# NMOS sink pair: left drain NC (diode), middle source VSS, right drain VBC
place akb_mirror_sink $sink_x $sink_y
tap_ring $sink_ring_left $sink_ring_bottom [expr {$sink_x + $sink_half_x + $ring_gap}] \
    [expr {$sink_y + $sink_half_y + $ring_gap}] psd psc
gate_rail [expr {$sink_x - $sink_contact_half}] [expr {$sink_x + $sink_contact_half}] [expr {$sink_y + $sink_contact}]
rect m1 [expr {$sink_x - $sink_pitch - 0.115}] [expr {$sink_y + $sink_width / 2.0 - 0.1}] \
    [expr {$sink_x - $sink_contact_half + 0.1}] [expr {$sink_y + $sink_contact + 0.115}]
via1 [expr {$sink_x + $sink_pitch}] [expr {$sink_y + 1.0}]
rect m2 [expr {$vbc_x - 0.15}] [expr {$sink_y + 0.85}] [expr {$vbc_x + 0.15}] $rail_y
rect m2 [expr {$vbc_x - 0.15}] [expr {$sink_y + 0.85}] [expr {$sink_x + $sink_pitch}] [expr {$sink_y + 1.15}]
via1 $sink_x [expr {$sink_y - 1.0}]
via1 $sink_x $sink_ring_bottom
rect m2 [expr {$sink_x - 0.15}] $sink_ring_bottom [expr {$sink_x + 0.15}] [expr {$sink_y - 1.0}]

# n-taps on VDD and the n-well
tap_ring $ring_left $ring_shared $ring_right $ring_top nsd nsc
tap_ring $ring_left $ring_bottom $ring_middle $ring_shared nsd nsc
foreach tap $tap_rows {
    set y [expr {([unit_y $tap] + [unit_y [expr {$tap - 1}]]) / 2.0}]
    tap_line $ring_left $y $ring_right $y nsd nsc
}
rect nwell [expr {$ring_left - 0.4}] [expr {$ring_shared - 0.4}] [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]
rect nwell [expr {$ring_left - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$ring_middle + 0.4}] [expr {$ring_shared + 0.4}]

# metal3 trunks from the row straps down to the cascodes and the sink pair
set trunk_top [expr {[unit_y 1] + 2.5}]
foreach net {D0 D1 DM D2 D3 NC} {
    set x [dict get $trunk $net]
    if {$net eq "NC"} {
        set landings [list [expr {$sink_y + $sink_contact}]]
        via1 $x [lindex $landings 0]
    } else {
        set landings [lmap y $fold_y {expr {$y + $finger / 4.0}}]
    }
    rect m3 [expr {$x - 0.2}] [lindex $landings 0] [expr {$x + 0.2}] $trunk_top
    foreach y $landings {via2 $x $y}
    dict for {row nets} $row_nets {
        if {$net in $nets} {via2 $x [track_y $row $net]}
    }
}

# MIN trunk from the top gate rails to the master cascode's drains and the pin
set x [dict get $trunk MIN]
rect m3 [expr {$x - 0.2}] $pin_y [expr {$x + 0.2}] [expr {[unit_y 1] + $contact_y + 0.2}]
foreach y $fold_y {via2 $x [expr {$y - $finger / 4.0}]}
for {set row 1} {$row < $rows - 1} {incr row} {
    set y_rail [expr {[unit_y $row] + $contact_y}]
    via1 $x $y_rail
    via2 $x $y_rail
}

# outputs down to pins under the cascode row
foreach net {OUT0 OUT1 OUT2 OUT3} {
    set x [dict get $trunk $net]
    rect m3 [expr {$x - 0.2}] $pin_y [expr {$x + 0.2}] [expr {[lindex $fold_y end] - $finger / 4.0}]
    foreach y $fold_y {via2 $x [expr {$y - $finger / 4.0}]}
}

# ports
set index 1
foreach net {MIN OUT0 OUT1 OUT2 OUT3} {
    label_port $net metal3 [dict get $trunk $net] [expr {$pin_y + 0.2}] $index
    incr index
}
set x [expr {($ring_left + $ring_right) / 2.0}]
rect m1 [expr {$x - 0.5}] $ring_top [expr {$x + 0.5}] [expr {$ring_top + 0.6}]
label_port VDD metal1 $x [expr {$ring_top + 0.4}] $index
incr index
set x [expr {$sink_x + $sink_pitch / 2.0}]
rect m1 [expr {$x - 0.5}] [expr {$sink_ring_bottom - 0.6}] [expr {$x + 0.5}] $sink_ring_bottom
label_port VSS metal1 $x [expr {$sink_ring_bottom - 0.4}] $index

file mkdir [file dirname $output_file]
gds write $output_file
quit -noprompt
