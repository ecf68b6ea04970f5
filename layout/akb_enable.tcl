# akb_enable: the two inverters of the enable buffer, NMOS in a substrate ring, PMOS in an n-well ring

# unit sizes (w l)
set nmos_unit {1 0.5}
set pmos_unit {3 0.5}

set pitch 3.0
set gate_offset 1.2
set ring_gap 1.0
set well_gap 2.6
set output_file build/layout/akb_enable.gds

# drawing helpers
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc vertical {layer x y0 y1 {half 0.2}} {
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc horizontal {layer y x0 x1 {half 0.2}} {
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Tap lines as in the mirror: the contacts stop short of the ends, so that
# lines which meet at a corner keep their licon and mcon spacing.
proc tap_line {x0 y0 x1 y1 diffusion contact} {
    foreach {layer half end} [list $diffusion 0.085 -0.085 li 0.085 -0.085 $contact 0.085 0.4 m1 0.145 -0.145 mcon 0.085 0.5] {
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

proc device {cell kind parameters} {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
}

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
