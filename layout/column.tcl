source [file join [file dirname [info script]] common.tcl]

set rows 16
set ::width 5.5

file mkdir build/layout
cd build/layout
file delete -force column.mag column.gds
load column
set ::problems {}

# leaf frames and the word-line strap of the cell
set cell_shapes [read_device bitcell]
set precharge_shapes [read_device colprecharge]
lassign [lindex [dict get $cell_shapes FIXED_BBOX] 0] cell_x1 cell_y1 cell_x2 cell_y2
lassign [lindex [dict get $precharge_shapes FIXED_BBOX] 0] pre_x1 pre_y1 pre_x2 pre_y2
set pitch [expr {$cell_y2 - $cell_y1}]
set word_y [expr {[lindex [dict get $cell_shapes labels wl] 2] - $cell_y1}]
set bottom [expr {-($pre_y2 - $pre_y1)}]

# precharge below the bottom cell
box 0 [um $bottom] 0 [um $bottom]
getcell colprecharge
identify xprecharge
select clear

# Cells pair up mirrored in y, so that two cells share each supply rail.
# The schematic's instance names are kept, so that the extraction names
# the storage nodes as the benches probe them (xcell3_q).
set words {}
for {set row 0} {$row < $rows} {incr row} {
    box 0 [um [expr {$row * $pitch}]] 0 [um [expr {$row * $pitch}]]
    if {$row % 2} {
        getcell bitcell v
        lappend words [expr {($row + 1) * $pitch - $word_y}]
    } else {
        getcell bitcell
        lappend words [expr {$row * $pitch + $word_y}]
    }
    identify xcell$row
    select clear
}
set top [expr {$rows * $pitch}]

# The rails run across the column only, so a metal2 strap on each supply
# joins them between the bit lines.
set x_vdd 2.45
set x_vss 3.05
set vdd_rails {}
set vss_rails {}
for {set edge 0} {$edge <= $rows} {incr edge} {
    if {$edge % 2} {lappend vdd_rails [expr {$edge * $pitch}]} else {lappend vss_rails [expr {$edge * $pitch}]}
}
foreach {net x rails} [list vdd $x_vdd $vdd_rails vss $x_vss $vss_rails] {
    set ys {}
    foreach y $rails {
        if {$y < 0.01} {set y 0.13} elseif {$y > $top - 0.01} {set y [expr {$top - 0.13}]}
        via1 $x $y
        lappend ys $y
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.14}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.14}]
    rect metal2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
    pin $net metal2 $x [expr {($low + $high) / 2}]
}

# ports on patches of metal in the top cell
proc port {net layer x y} {
    rect $layer [expr {$x - 0.14}] [expr {$y - 0.1}] [expr {$x + 0.14}] [expr {$y + 0.1}]
    pin $net $layer $x $y
}
for {set row 0} {$row < $rows} {incr row} {
    port wl$row metal1 0.3 [lindex $words $row]
}
foreach {net x} {bl 1.375 br 4.125} {
    port $net metal3 $x [expr {$bottom + 0.17}]
}
foreach net {pre_n vpre} {
    port $net metal1 0.3 [expr {[lindex [dict get $precharge_shapes labels $net] 2] - $pre_y2}]
}

property FIXED_BBOX [format "0 %d %d %d" [expr {round($bottom * 100)}] [expr {round($::width * 100)}] [expr {round($top * 100)}]]
save column
gds write column.gds
foreach problem $::problems {puts stderr "column: $problem"}
puts "column: [format %.2f $::width] um by [format %.2f [expr {$top - $bottom}]] um, [format %.2f $pitch] um row pitch"
if {[llength $::problems]} {exit 1}
quit -noprompt
