# akb_follower: the loop's lvt NMOS source follower in a substrate ring on VSS

source layout/common.tcl

set width 20
set length 1
set fingers 4
set output_file build/layout/akb_follower.gds

# device, centred on the origin
set finger [expr {double($width) / $fingers}]
load akb_follower_device
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
    [dict create w $finger l $length nf $fingers guard 0]]

load akb_follower
box values 0 0 0 0
getcell akb_follower_device child 0 0 parent 0 0

# device features, from its centre
set pitch [expr {$length + 0.29}]
set strip_x [expr {$fingers / 2.0 * $pitch}]
set strip_top [expr {$finger / 2.0}]
set pad_y [expr {$finger / 2.0 + 0.275}]
set pad_x [expr {$strip_x - 0.29 / 2.0 - 0.02}]
set ring_x [expr {$strip_x + 0.57}]
set ring_y [expr {$pad_y + 0.51}]

# gates joined by metal1 along both contact rows
foreach y [list $pad_y [expr {-$pad_y}]] {
    rect m1 [expr {-$pad_x}] [expr {$y - 0.115}] $pad_x [expr {$y + 0.115}]
}

# even strips are the source, odd ones the drain, each net on its metal2 rail
set rail {S -1.0 D 1.0}
for {set strip 0} {$strip <= $fingers} {incr strip} {
    set x [expr {$strip * $pitch - $strip_x}]
    via1 $x [dict get $rail [expr {$strip % 2 ? "D" : "S"}]]
}
foreach {net y} $rail {
    set x0 [expr {$net eq "S" ? -$strip_x : $pitch - $strip_x}]
    rect m2 [expr {$x0 - 0.13}] [expr {$y - 0.18}] [expr {-$x0 + 0.13}] [expr {$y + 0.18}]
}

# substrate ring on VSS
tap_ring [expr {-$ring_x}] [expr {-$ring_y}] $ring_x $ring_y psd psc

# ports
label_port G metal1 0 $pad_y 1
label_port D metal2 0 1.0 2
label_port S metal2 [expr {-$strip_x + 0.5 * $pitch}] -1.0 3
label_port VSS metal1 0 [expr {-$ring_y}] 4

file mkdir [file dirname $output_file]
gds write $output_file
quit -noprompt
