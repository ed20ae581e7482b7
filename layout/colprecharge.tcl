source [file join [file dirname [info script]] common.tcl]

set pull_w 0.84
set equal_w 0.42
set gate_l 0.15

# one bit-line column; the cell abuts the column above and the slice below
set ::width 5.5
set x_bl [expr {$::width / 4}]
set x_br [expr {$::width * 3 / 4}]
set x_middle [expr {$::width / 2}]

begin colprecharge

# The gates share one horizontal poly line, with the bit-line contacts above
# it and the vpre contacts below. The well stays 0.3 um below the top edge,
# because the column above has its own well on vdd.
set well_top -0.3
set diff_top [expr {$well_top - 0.18}]
set upper_y [expr {$diff_top - 0.145}]
set gate_top [expr {$upper_y - 0.14}]
set gate_bottom [expr {$gate_top - $gate_l}]
set lower_y [expr {$gate_bottom - 0.14}]
set diff_bottom [expr {$lower_y - 0.145}]
set tap_top [expr {$diff_bottom - 0.27}]
set tap_y [expr {$tap_top - 0.145}]
set tap_bottom [expr {$tap_top - 0.29}]
set ::bottom [expr {$tap_bottom - 0.18}]

# licons along a span, as many as fit
proc contacts {layer x1 x2 y} {
    set count [expr {max(1, int(($x2 - $x1 - 0.25) / 0.34 + 1e-6) + 1)}]
    set start [expr {($x1 + $x2) / 2 - ($count - 1) * 0.17}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$start + $i * 0.34}]
        rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        lappend xs $x
    }
    rect li [expr {[lindex $xs 0] - 0.165}] [expr {$y - 0.085}] [expr {[lindex $xs end] + 0.165}] [expr {$y + 0.085}]
    return $xs
}

# devices
set devices [list \
    M1 [expr {$x_bl - $pull_w / 2}] [expr {$x_bl + $pull_w / 2}] \
    M3 [expr {$x_middle - $equal_w / 2}] [expr {$x_middle + $equal_w / 2}] \
    M2 [expr {$x_br - $pull_w / 2}] [expr {$x_br + $pull_w / 2}]]
foreach {name x1 x2} $devices {
    rect pdiff $x1 $diff_top $x2 $diff_bottom
    dict set upper $name [contacts pdiffc $x1 $x2 $upper_y]
    dict set lower $name [contacts pdiffc $x1 $x2 $lower_y]
    dict set span $name [list $x1 $x2]
}
lassign [dict get $span M1] m1_left m1_right
lassign [dict get $span M3] m3_left m3_right
set m2_right [lindex [dict get $span M2] 1]
rect poly [expr {$m1_left - 0.13}] $gate_top [expr {$m2_right + 0.13}] $gate_bottom

# pre_n
set x_gate [grid [expr {($m1_right + $m3_left) / 2}]]
rect poly [expr {$x_gate - 0.135}] $gate_top [expr {$x_gate + 0.135}] [expr {$lower_y - 0.165}]
rect polycont [expr {$x_gate - 0.085}] [expr {$lower_y - 0.085}] [expr {$x_gate + 0.085}] [expr {$lower_y + 0.085}]
rect li [expr {$x_gate - 0.165}] [expr {$lower_y - 0.085}] [expr {$x_gate + 0.165}] [expr {$lower_y + 0.085}]
mcon $x_gate $lower_y
rect metal1 0 [expr {$lower_y + 0.13}] $::width [expr {$lower_y - 0.13}]

# bl from M1 and M3 above the gate
set m3_upper [lindex [dict get $upper M3] 0]
rect li [expr {[lindex [dict get $upper M1] 0] - 0.165}] [expr {$upper_y - 0.085}] [expr {$m3_upper + 0.165}] [expr {$upper_y + 0.085}]

# br from M3 below the gate, over the poly line to M2 above it
set m3_lower [lindex [dict get $lower M3] 0]
set x_turn [expr {$m3_right + 0.37}]
rect li [expr {$m3_lower - 0.165}] [expr {$lower_y - 0.085}] [expr {$x_turn + 0.085}] [expr {$lower_y + 0.085}]
rect li [expr {$x_turn - 0.085}] [expr {$lower_y - 0.085}] [expr {$x_turn + 0.085}] [expr {$upper_y + 0.085}]
rect li [expr {$x_turn - 0.085}] [expr {$upper_y - 0.085}] [expr {[lindex [dict get $upper M2] end] + 0.165}] [expr {$upper_y + 0.085}]

# bit lines: metal2 from the column above, metal3 down to the slice
foreach x [list $x_bl $x_br] {
    mcon $x $upper_y
    via1 $x $upper_y
    via2 $x $upper_y
    rect metal2 [expr {$x - $::track_width / 2}] 0 [expr {$x + $::track_width / 2}] $upper_y
    rect metal3 [expr {$x - $::link_width / 2}] $upper_y [expr {$x + $::link_width / 2}] $::bottom
}

# body tap and vpre
rect nsubdiff 0.3 $tap_top [expr {$::width - 0.3}] $tap_bottom
set taps [contacts nsubdiffc 0.3 [expr {$::width - 0.3}] $tap_y]
foreach name {M1 M2} {
    set xs [dict get $lower $name]
    rect li [expr {[lindex $xs 0] - 0.085}] $lower_y [expr {[lindex $xs end] + 0.085}] $tap_y
}
# mcon spacing is wider than the licon pitch, so every other gap takes one
for {set i 0} {$i < [llength $taps] - 1} {incr i 2} {
    mcon [expr {[lindex $taps $i] + 0.17}] $tap_y
}
rect metal1 0 [expr {$tap_y + 0.145}] $::width [expr {$tap_y - 0.145}]
rect nwell 0 $well_top $::width $::bottom

# ports
pin bl metal2 $x_bl -0.14
pin br metal2 $x_br -0.14
pin pre_n metal1 0.2 $lower_y
pin vpre metal1 0.2 $tap_y

# checks
load colprecharge
select top cell
lassign [box values] x1 y1 x2 y2
set drawn [list [expr {$x1 * $::unit}] [expr {$y1 * $::unit}] [expr {$x2 * $::unit}] [expr {$y2 * $::unit}]]
if {[lindex $drawn 0] < -1e-6 || [lindex $drawn 2] > $::width + 1e-6 || [lindex $drawn 1] < $::bottom - 1e-6 || [lindex $drawn 3] > 1e-6} {
    lappend ::problems "drawing $drawn leaves the frame"
}
fixed_bbox $::bottom
drc style drc(full)
box [um -1] [um [expr {$::bottom - 1}]] [um [expr {$::width + 1}]] [um 1]
drc check
drc catchup
set errors [drc list count total]
if {$errors ne "" && $errors > 0} {lappend ::problems "$errors drc errors: [drc listall why]"}

save colprecharge
foreach problem $::problems {puts stderr "colprecharge: $problem"}
puts "colprecharge: [format %.2f $::width] um by [format %.2f [expr {-$::bottom}]] um"
if {[llength $::problems]} {exit 1}
quit -noprompt
