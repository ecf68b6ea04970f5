# Drawing helpers shared by the leaves' layout scripts

# Coordinates go to Magic in um on the kit's 5 nm grid.
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Vias are centred on the grid first, so that every cut keeps its full size.
proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# metal1 up to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# A placed cell, turned by 0 or 90 degrees
proc place {cell x y {turn 0}} {
    if {$turn} {
        getcell $cell 90 child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
}

proc vertical {layer x y0 y1 {half 0.2}} {
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc horizontal {layer y x0 x1 {half 0.2}} {
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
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
