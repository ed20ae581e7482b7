source [file join [file dirname [info script]] common.tcl]

set drive_w 1.5
set drive_l 0.15
set inv_n_w 0.42
set inv_p_w 0.84
set inv_l 0.15

begin writedriver

# M1 and M2 are mirror images about the middle of the slice, and the data
# lines end on the top channel to keep their spines short
set middle [expr {$::width / 2}]
set step 2.05
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt

channel lines {vss {dl dlb} steer d_n vdd}
row down gates [list \
    [list M1 $nfet $drive_w $drive_l [expr {$middle - $step}] d_n dl steer vss] \
    [list M3 $nfet $drive_w $drive_l $middle wen steer vss vss] \
    [list M2 $nfet $drive_w $drive_l [expr {$middle + $step}] d steer dlb vss] \
    [list M5 $nfet $inv_n_w $inv_l [expr {$middle + 5}] d d_n vss vss] \
    [list M4 $pfet $inv_p_w $inv_l [expr {$middle + 7.3}] d d_n vdd vdd]]
channel gates {wen d_n d}
across gates wen

link d_n [expr {$middle + 9}] {lines gates}

spine d $::x_d gates
spine vss $::x_vss lines
spine vss $::x_vss_right lines
spine dl $::x_dl lines
spine dlb $::x_dlb lines
spine steer $::x_steer lines
spine vdd $::x_vdd lines

finish {dl dlb steer d wen vdd vss}
