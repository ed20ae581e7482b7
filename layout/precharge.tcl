source [file join [file dirname [info script]] common.tcl]

set pull_w 0.84
set pull_l 0.15
set equal_w 0.42
set equal_l 0.15

begin precharge

set middle [expr {$::width / 2}]
set step 2.05

channel gates {pre_n}
across gates pre_n
row up lines [list \
    [list M1 sky130_fd_pr__pfet_01v8 $pull_w $pull_l [expr {$middle - $step}] pre_n vpre bl vpre] \
    [list M3 sky130_fd_pr__pfet_01v8 $equal_w $equal_l $middle pre_n bl br vpre] \
    [list M2 sky130_fd_pr__pfet_01v8 $pull_w $pull_l [expr {$middle + $step}] pre_n br vpre vpre]]
channel lines {vpre bl br}
across lines vpre

spine bl $::x_dl lines
spine br $::x_dlb lines

finish {bl br pre_n vpre}
