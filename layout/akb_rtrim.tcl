# akb_rtrim: res_high_po trim string with Kelvin taps and its tap switches

source layout/common.tcl

# sizes, as in ip/gen_rtrim.py
set resistor_width 1.41
set body_length 61.62
set step_length 3.34
set step_units 14
set codes 16
set switch_width 6
set switch_length 0.15
set output_file build/layout/akb_rtrim.gds

# A step row is a dummy strip, the step's units and a dummy strip; the body
# cell is the body with a dummy strip on its left.
device akb_rtrim_row res_high_po_1p41 [dict create w $resistor_width l $step_length nx [expr {$step_units + 2}] guard 0]
device akb_rtrim_body res_high_po_1p41 [dict create w $resistor_width l $body_length nx 2 guard 0]
device akb_rtrim_switch nfet_01v8 [dict create w $switch_width l $switch_length nf 1 guard 0 botc 0]
load akb_rtrim

# Columns of strips at the generator's pitch: 0 the body's dummy, 1 the body,
# 2 and the last the rows' dummies, the units between them. Rows run from
# step 0 (P at its bottom) up to step 14 (T15 at its top).
set pitch_x [expr {$resistor_width + 0.48}]
set pitch_y [expr {$step_length + 2 * 2.08 + 0.52}]
set last [expr {$step_units + 3}]
set steps [expr {$codes - 1}]
set head_half [expr {$resistor_width / 2.0 - 0.05}]
proc column_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}
proc row_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

# head metal of a strip of length l runs from l/2 - 0.055 to l/2 + 2.05 off its centre
set head_inner [expr {$step_length / 2.0 - 0.055}]
set head_outer [expr {$step_length / 2.0 + 2.05}]

# switch column beside the rows' right dummies, one switch a tap
set switch_x [expr {[column_x $last] + 2.2}]
set sense_x [expr {$switch_x + 1.3}]
proc switch_y {tap} {
    global pitch_y
    return [expr {($tap - 0.5) * $pitch_y}]
}

set ring_left [expr {[column_x 0] - $resistor_width / 2.0 - 1.0}]
set ring_right [expr {$sense_x + 1.0}]
set ring_bottom [expr {[switch_y 0] - $switch_width / 2.0 - 1.5}]
set ring_top [expr {[switch_y $steps] + $switch_width / 2.0 + 1.7}]

# rows of units
set row_x [expr {([column_x 2] + [column_x $last]) / 2.0}]
for {set row 0} {$row < $steps} {incr row} {
    place akb_rtrim_row $row_x [row_y $row]
}

# Tap straps: one metal1 plate over the heads of both steps that meet at a
# tap, so the string's current passes straight from one step to the next.
set plate_left [expr {[column_x 3] - $head_half}]
set plate_right [expr {[column_x [expr {$last - 1}]] + $head_half}]
set plates {}
for {set tap 0} {$tap < $codes} {incr tap} {
    if {$tap == 0} {
        set low [expr {[row_y 0] - $head_outer}]
        set high [expr {[row_y 0] - $head_inner}]
    } elseif {$tap == $steps} {
        set low [expr {[row_y [expr {$tap - 1}]] + $head_inner}]
        set high [expr {[row_y [expr {$tap - 1}]] + $head_outer}]
    } else {
        set low [expr {[row_y [expr {$tap - 1}]] + $head_inner}]
        set high [expr {[row_y $tap] - $head_inner}]
    }
    rect m1 $plate_left $low $plate_right $high
    lappend plates [list $low $high]
}

# body: top head level with T15's plate, joined to it in metal2 over the
# rows' left dummy column; its lower head and its dummy go to VSS
set body_half [expr {$body_length / 2.0}]
set body_y [expr {[row_y [expr {$steps - 1}]] + $step_length / 2.0 - $body_half}]
place akb_rtrim_body [expr {([column_x 0] + [column_x 1]) / 2.0}] $body_y
lassign [lindex $plates end] low high
set y [expr {($low + $high) / 2.0}]
foreach offset {-0.5 0.5} {
    via1 [column_x 1] [expr {$y + $offset}]
    via1 [column_x 3] [expr {$y + $offset}]
}
rect m2 [expr {[column_x 1] - 0.3}] [expr {$y - 0.8}] [expr {[column_x 3] + 0.3}] [expr {$y + 0.8}]
rect m1 [expr {[column_x 0] - $head_half}] [expr {$body_y - $body_half - 2.05}] \
    [expr {[column_x 1] + $head_half}] [expr {$body_y - $body_half + 0.055}]

# dummy columns: one metal1 line over each joins both heads of every dummy to the ring
foreach column [list 0 2 $last] {
    rect m1 [expr {[column_x $column] - $head_half}] $ring_bottom [expr {[column_x $column] + $head_half}] $ring_top
}

# Tap switches: left strip on the tap, right strip on SENSE, gate from its
# upper contact. Each tap's wire leaves the right end of its plate in
# metal2, so it carries the switch's current only.
set strip 0.25
for {set tap 0} {$tap < $codes} {incr tap} {
    set y [switch_y $tap]
    place akb_rtrim_switch $switch_x $y
    lassign [lindex $plates $tap] low high
    set y_tap [expr {max($low + 0.3, min($high - 0.3, $y + 1.0))}]
    via1 [column_x [expr {$last - 1}]] $y_tap
    via1 [expr {$switch_x - $strip}] $y_tap
    horizontal m2 $y_tap [expr {[column_x [expr {$last - 1}]] - 0.13}] [expr {$switch_x - $strip + 0.13}] 0.18

    set y_sense [expr {$y - 1.5}]
    via1 [expr {$switch_x + $strip}] $y_sense
    horizontal m2 $y_sense [expr {$switch_x + $strip - 0.13}] [expr {$sense_x + 0.14}] 0.18
    via2 $sense_x $y_sense

    set y_gate [expr {$y + $switch_width / 2.0 + 0.7}]
    vertical m1 $switch_x [expr {$y + $switch_width / 2.0 + 0.16}] [expr {$y_gate + 0.2}] 0.145
    via1 $switch_x $y_gate
    horizontal m2 $y_gate [expr {$switch_x - 0.13}] [expr {$ring_right + 1.0}] 0.18
    label_port SEL$tap metal2 [expr {$ring_right + 0.8}] $y_gate [expr {$tap + 3}]
}
vertical m3 $sense_x [expr {[switch_y 0] - 1.7}] [expr {$ring_top + 1.0}]

# substrate ring on VSS
tap_ring $ring_left $ring_bottom $ring_right $ring_top psd psc

# P down from the middle of its plate, SENSE up, VSS on the ring
lassign [lindex $plates 0] low high
set x [column_x [expr {($last + 3) / 2}]]
via1 $x [expr {($low + $high) / 2.0}]
vertical m2 $x [expr {$ring_bottom - 1.0}] [expr {($low + $high) / 2.0 + 0.18}] 0.13
label_port P metal2 $x [expr {$ring_bottom - 0.8}] 1
label_port SENSE metal3 $sense_x [expr {$ring_top + 0.8}] 2
label_port VSS metal1 [expr {($ring_left + $ring_right) / 2.0}] $ring_bottom [expr {$codes + 3}]

file mkdir [file dirname $output_file]
gds write $output_file
quit -noprompt
