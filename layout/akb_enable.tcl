# akb_enable: the two inverters of the enable buffer, NMOS in a substrate ring, PMOS in an n-well ring

source layout/common.tcl

# unit sizes (w l)
set nmos_unit {1 0.5}
set pmos_unit {3 0.5}

set pitch 3.0
set gate_offset 1.2
set ring_gap 1.0
set well_gap 2.6
set output_file build/layout/akb_enable.gds

device akb_enable_nmos nfet_01v8 [dict create w [lindex $nmos_unit 0] l [lindex $nmos_unit 1] nf 1 guard 0]
device akb_enable_pmos pfet_01v8 [dict create w [lindex $pmos_unit 0] l [lindex $pmos_unit 1] nf 1 guard 0]

load akb_enable

# floor plan: input inverter at x = 0, output inverter at x = pitch, NMOS
# on y = 0, PMOS above. Each gate leaves its contact row to the left onto a
# metal2 line that crosses both rings; each drain rises from its strip in
# metal2. The input inverter's sources go to the left ring, the output
# inverter's to the right ring.
set strip [expr {[lindex $nmos_unit 1] / 2.0 + 0.145}]
set nmos_diffusion [expr {[lindex $nmos_unit 1] / 2.0 + 0.29}]
set nmos_gate [expr {[lindex $nmos_unit 0] / 2.0 + 0.275}]
set pmos_gate [expr {[lindex $pmos_unit 0] / 2.0 + 0.32}]
set nmos_half_y [expr {[lindex $nmos_unit 0] / 2.0 + 0.44}]
set pmos_half_y [expr {[lindex $pmos_unit 0] / 2.0 + 0.5}]

set ring_left [expr {-$gate_offset - $ring_gap}]
set ring_right [expr {$pitch + $nmos_diffusion + $ring_gap}]
set nmos_top [expr {$nmos_half_y + $ring_gap}]
set nmos_bottom [expr {-$nmos_top}]
set well_bottom [expr {$nmos_top + $well_gap}]
set pmos_y [expr {$well_bottom + $ring_gap + $pmos_half_y}]
set well_top [expr {$pmos_y + $pmos_half_y + $ring_gap}]
set middle_y [expr {($nmos_top + $well_bottom) / 2.0}]

# inverters: input (EN to ENB), then output (ENB to ENA)
foreach {x input output source} [list 0 EN ENB -1 $pitch ENB ENA 1] {
    place akb_enable_nmos $x 0
    place akb_enable_pmos $x $pmos_y

    # gate contact rows across the source or drain strip to the gate line
    set gate_x [expr {$x - $gate_offset}]
    foreach y [list $nmos_gate [expr {$pmos_y - $pmos_gate}]] {
        rect m1 [expr {$gate_x - 0.18}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
        via1 $gate_x $y
    }
    vertical m2 $gate_x $nmos_gate [expr {$pmos_y - $pmos_gate}] 0.13
    dict set gate_line $input $gate_x

    # drain strips joined in metal2
    set drain_x [expr {$x - $source * $strip}]
    via1 $drain_x 0
    via1 $drain_x $pmos_y
    vertical m2 $drain_x 0 $pmos_y 0.13
    dict set drain_line $output $drain_x

    # sources out to the ring
    set source_x [expr {$x + $source * $strip}]
    set ring [expr {$source < 0 ? $ring_left : $ring_right}]
    foreach y [list 0 $pmos_y] {
        rect m1 [expr {$source_x - $source * 0.115}] [expr {$y - 0.15}] $ring [expr {$y + 0.15}]
    }
}

# ENB from the input inverter's drains to the output inverter's gate line
horizontal m2 $middle_y [expr {[dict get $drain_line ENB] - 0.13}] [expr {[dict get $gate_line ENB] + 0.13}] 0.18

# substrate ring on VSS, n-tap ring and well on VDD
tap_ring $ring_left $nmos_bottom $ring_right $nmos_top psd psc
tap_ring $ring_left $well_bottom $ring_right $well_top nsd nsc
rect nwell [expr {$ring_left - 0.4}] [expr {$well_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$well_top + 0.4}]

# ports
label_port EN metal2 [dict get $gate_line EN] $middle_y 1
label_port ENA metal2 [dict get $drain_line ENA] $middle_y 2
label_port ENB metal2 [expr {([dict get $drain_line ENB] + [dict get $gate_line ENB]) / 2.0}] $middle_y 3
label_port VDD metal1 [expr {($ring_left + $ring_right) / 2.0}] $well_top 4
label_port VSS metal1 [expr {($ring_left + $ring_right) / 2.0}] $nmos_bottom 5

file mkdir [file dirname $output_file]
gds write $output_file
quit -noprompt
