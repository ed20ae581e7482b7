source [file join [file dirname [info script]] common.tcl]

set wide_w 0.84
set narrow_w 0.64
set clear_w 0.42
set l 0.15
set pump_c 8
set hold_c 2

begin pump

set nfet sky130_fd_pr__nfet_01v8
set middle [expr {$::width / 2}]
set step 2.05
proc at {middle step i} {return [expr {$middle + ($i - 3.5) * $step}]}

# charge switches, next to the capacitors
channel control {share recycle clear}
across control share
across control recycle
across control clear
row up plates [list \
    [list M7 $nfet $clear_w $l [at $middle $step 0] clear vss cap1 vss] \
    [list M3 $nfet $wide_w $l [at $middle $step 1] share cap1 out vss] \
    [list M1 $nfet $wide_w $l [at $middle $step 2] share out steer vss] \
    [list M2 $nfet $narrow_w $l [at $middle $step 3] recycle steer out vss] \
    [list M6 $nfet $clear_w $l [at $middle $step 4] clear out vss vss] \
    [list M4 $nfet $narrow_w $l [at $middle $step 5] recycle cap1 cap2 vss] \
    [list M5 $nfet $narrow_w $l [at $middle $step 6] share cap2 vss vss] \
    [list M8 $nfet $clear_w $l [at $middle $step 7] clear cap2 vss vss]]
channel plates {steer out cap1 cap2 vss}

spine steer $::x_steer plates
spine vss $::x_vss plates
spine vss $::x_vss_right plates

# C1 and C2 side by side and mirrored, C3 under the middle of the pair
# wires near the capacitors run on metal4, because other metal3 must keep
# 1.2 um from a bottom plate
# The transfer level is 1.7 um above the plates, because the d and q spines
# end 0.37 um below it, near the outer corners of C1 and C2.
set plate_top [expr {$::bottom - 1.8}]
set transfer [expr {$plate_top + 1.7}]
set gap 0.6
set drop 1.4

proc size {name c} {
    set probe [capacitor $name $c $c 0 0]
    select cell $name
    delete
    select clear
    return [dict get $probe bottom]
}
lassign [size C1 $pump_c] x1 y1 x2 y2
set half [expr {($x2 - $x1) / 2}]
set c_y [expr {$plate_top - $y2}]
set c1 [capacitor C1 $pump_c $pump_c [expr {$middle - $gap / 2 - $half}] $c_y]
set c2 [capacitor C2 $pump_c $pump_c [expr {$middle + $gap / 2 + $half}] $c_y 1]
lassign [size C3 $hold_c] x1 y1 x2 y2
set c3_y [expr {[lindex [dict get $c1 bottom] 1] - $drop - $y2}]
set c3 [capacitor C3 $hold_c $hold_c $middle $c3_y 1]

# metal4 risers
proc riser {x bottom top} {
    rect metal4 [expr {$x - 0.24}] $bottom [expr {$x + 0.24}] [expr {$top + 0.165}]
    via3 $x $top
}
proc middle_x {r} {return [expr {([lindex $r 0] + [lindex $r 2]) / 2}]}

foreach {net x c} [list cap1 [expr {$middle - 7.5}] $c1 cap2 [expr {$middle + 7.5}] $c2] {
    riser $x [expr {[lindex [dict get $c top] 3] - 0.5}] $transfer
    link $net $x plates "" [expr {$transfer - 0.16}]
}
foreach {net c} [list vss $c1 out $c2] {
    set strip [dict get $c strip]
    set x [middle_x $strip]
    riser $x [lindex $strip 1] $transfer
    link $net $x plates "" [expr {$transfer - 0.16}]
}

# C3 to the bottom plate vias of C2 and C1
set strip [dict get $c2 strip]
set x [middle_x $strip]
rect metal4 [expr {$x - 0.24}] [expr {[lindex [dict get $c3 top] 3] - 0.5}] [expr {$x + 0.24}] [lindex $strip 1]
set upper [dict get $c1 strip]
set lower [dict get $c3 strip]
set jog [expr {[lindex [dict get $c1 bottom] 1] - $drop / 2}]
rect metal4 [expr {[middle_x $upper] - 0.24}] [expr {$jog - 0.25}] [expr {[middle_x $upper] + 0.24}] [lindex $upper 1]
rect metal4 [expr {[middle_x $lower] - 0.24}] [expr {$jog - 0.25}] [expr {[middle_x $upper] + 0.24}] [expr {$jog + 0.25}]
rect metal4 [expr {[middle_x $lower] - 0.24}] [lindex $lower 3] [expr {[middle_x $lower] + 0.24}] [expr {$jog + 0.25}]

set ::bottom [expr {[lindex [dict get $c3 bottom] 1] - 0.6}]
lappend ::pins [list transfer $transfer]

finish {steer share recycle clear vss}
