source [file join [file dirname [info script]] common.tcl]

set pick_w 0.84
set share_w 1.26
set series_w 0.84
set ground_w 0.84
set clear_w 0.42
set logic_p_w 0.84
set logic_n_w 0.42
set l 0.15
set pump_c 6.2
set hold_c 3

begin pump

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt
set middle [expr {$::width / 2}]
set step 2.05
proc at {middle step i} {return [expr {$middle + ($i - 3) * $step}]}
proc switch_at {middle step i} {return [expr {$middle + ($i - 3.5) * $step}]}

# select logic, each pfet over the nfet that shares its gate
channel logic {share recycle d idle d_n}
row up upper [list \
    [list M9 $pfet $logic_p_w $l [at $middle $step 0] share vdd idle_a vdd] \
    [list M10 $pfet $logic_p_w $l [at $middle $step 1] recycle idle_a idle vdd] \
    [list M13 $pfet $logic_p_w $l [at $middle $step 2] d vdd d_n vdd] \
    [list M15 $pfet $logic_p_w $l [at $middle $step 3] idle vdd pick_dl_a vdd] \
    [list M16 $pfet $logic_p_w $l [at $middle $step 4] d pick_dl_a pick_dl vdd] \
    [list M19 $pfet $logic_p_w $l [at $middle $step 5] idle vdd pick_dlb_a vdd] \
    [list M20 $pfet $logic_p_w $l [at $middle $step 6] d_n pick_dlb_a pick_dlb vdd]]
channel upper {vdd idle_a pick_dl_a pick_dlb_a idle d_n pick_dl pick_dlb vss}
row down lower [list \
    [list M11 $nfet $logic_n_w $l [at $middle $step 0] share vss idle vss] \
    [list M12 $nfet $logic_n_w $l [at $middle $step 1] recycle vss idle vss] \
    [list M14 $nfet $logic_n_w $l [at $middle $step 2] d vss d_n vss] \
    [list M18 $nfet $logic_n_w $l [at $middle $step 3] idle vss pick_dl vss] \
    [list M17 $nfet $logic_n_w $l [at $middle $step 4] d vss pick_dl vss] \
    [list M22 $nfet $logic_n_w $l [at $middle $step 5] idle vss pick_dlb vss] \
    [list M21 $nfet $logic_n_w $l [at $middle $step 6] d_n vss pick_dlb vss]]

# charge switches, next to the capacitors
channel lower {d idle d_n share recycle pick_dl pick_dlb clear}
across lower share
across lower recycle
across lower clear
row up plates [list \
    [list M7 $nfet $clear_w $l [switch_at $middle $step 0] clear vss cap1 vss] \
    [list M3 $nfet $share_w $l [switch_at $middle $step 1] share cap1 out vss] \
    [list M1 $nfet $pick_w $l [switch_at $middle $step 2] pick_dl out dl vss] \
    [list M6 $nfet $clear_w $l [switch_at $middle $step 3] clear out vss vss] \
    [list M2 $nfet $pick_w $l [switch_at $middle $step 4] pick_dlb out dlb vss] \
    [list M4 $nfet $series_w $l [switch_at $middle $step 5] recycle cap1 cap2 vss] \
    [list M5 $nfet $ground_w $l [switch_at $middle $step 6] share cap2 vss vss] \
    [list M8 $nfet $clear_w $l [switch_at $middle $step 7] clear cap2 vss vss]]
channel plates {dl dlb out cap1 cap2 vss}

link share 1.3 {logic lower}
link recycle 2.0 {logic lower}
link pick_dl 6.6 {upper lower}
link idle 8.4 {logic upper lower}
link d_n 11.6 {logic upper lower}
link pick_dlb 13.4 {upper lower}

spine d $::x_d {logic lower}
spine vdd $::x_vdd upper
spine vss $::x_vss {upper plates}
spine dl $::x_dl plates
spine dlb $::x_dlb plates

# C1 and C2 side by side and mirrored, C3 under the middle of the pair
# wires near the capacitors run on metal4, because other metal3 must keep
# 1.2 um from a bottom plate
set plate_top [expr {$::bottom - 1.6}]
set transfer [expr {$plate_top + 1.5}]
set gap 1.2
set drop 1.4

set probe [capacitor C1 $pump_c $pump_c 0 0]
set half [expr {([lindex [dict get $probe bottom] 2] - [lindex [dict get $probe bottom] 0]) / 2}]
set rise [lindex [dict get $probe bottom] 3]
select cell C1
delete
select clear
set c_y [expr {$plate_top - $rise}]
set c1 [capacitor C1 $pump_c $pump_c [expr {$middle - $gap / 2 - $half}] $c_y]
set c2 [capacitor C2 $pump_c $pump_c [expr {$middle + $gap / 2 + $half}] $c_y 1]
set c3_y [expr {[lindex [dict get $c1 bottom] 1] - $drop - 1.7}]
set c3 [capacitor C3 $hold_c $hold_c $middle $c3_y 1]

# metal4 risers
proc riser {x bottom top} {
    rect metal4 [expr {$x - 0.24}] $bottom [expr {$x + 0.24}] [expr {$top + 0.165}]
    via3 $x $top
}
proc middle_x {r} {return [expr {([lindex $r 0] + [lindex $r 2]) / 2}]}

foreach {net x c} [list cap1 3.0 $c1 cap2 17.0 $c2] {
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

finish {dl dlb d share recycle clear vdd vss}
