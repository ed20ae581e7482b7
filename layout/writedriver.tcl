source [file join [file dirname [info script]] common.tcl]

set drive_w 1.5
set drive_l 0.15
set inv_n_w 0.42
set inv_p_w 0.84
set inv_l 0.15

begin writedriver

# the dl and dlb stacks are mirror images about the middle of the slice
set middle [expr {$::width / 2}]
set step 2.05
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt

channel gates {wen d_n d}
across gates wen
row up lines [list \
    [list M2 $nfet $drive_w $drive_l [expr {$middle - 1.5 * $step}] d_n vss stack_dl vss] \
    [list M1 $nfet $drive_w $drive_l [expr {$middle - 0.5 * $step}] wen stack_dl dl vss] \
    [list M3 $nfet $drive_w $drive_l [expr {$middle + 0.5 * $step}] wen dlb stack_dlb vss] \
    [list M4 $nfet $drive_w $drive_l [expr {$middle + 1.5 * $step}] d stack_dlb vss vss] \
    [list M6 $nfet $inv_n_w $inv_l 16.0 d d_n vss vss]]
channel lines {vss {stack_dl stack_dlb} dl dlb d_n vdd}
row down inputs [list [list M5 $pfet $inv_p_w $inv_l 16.0 d d_n vdd vdd]]
channel inputs {d}

link d_n 17.5 {gates lines}

spine d $::x_d {gates inputs}
spine vss $::x_vss lines
spine vss $::x_vss_right lines
spine vdd $::x_vdd lines
spine dl $::x_dl lines
spine dlb $::x_dlb lines

finish {dl dlb d wen vdd vss}
