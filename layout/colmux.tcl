source [file join [file dirname [info script]] common.tcl]

set nmos_w 1
set nmos_l 0.15
set pmos_w 1
set pmos_l 0.15

begin colmux

# one column of the bit above each quarter of the width
set pitch [expr {$::width / 4}]

channel select {sel0 sel1 sel2 sel3}
foreach k {0 1 2 3} {across select sel$k}

set nmos {}
set pmos {}
set count 1
foreach k {0 1 2 3} {
    set x_bl [expr {$k * $pitch + $pitch / 4}]
    set x_br [expr {$k * $pitch + 3 * $pitch / 4}]
    lappend nmos [list M$count sky130_fd_pr__nfet_01v8 $nmos_w $nmos_l $x_bl sel$k bl$k dl vss]
    lappend pmos [list M[expr {$count + 1}] sky130_fd_pr__pfet_01v8 $pmos_w $pmos_l $x_bl sel_n$k bl$k dl vdd]
    lappend nmos [list M[expr {$count + 2}] sky130_fd_pr__nfet_01v8 $nmos_w $nmos_l $x_br sel$k br$k dlb vss]
    lappend pmos [list M[expr {$count + 3}] sky130_fd_pr__pfet_01v8 $pmos_w $pmos_l $x_br sel_n$k br$k dlb vdd]
    incr count 4
}

# the nmos and pmos of each pass gate face each other across one channel
row up lines $nmos
channel lines {vss {bl0 bl1 bl2 bl3} {br0 br1 br2 br3} dl dlb vdd}
# the well runs to both edges, so that it merges with the next slice's
row down deselect $pmos [list 0 $::width]
channel deselect {sel_n0 sel_n1 sel_n2 sel_n3}
foreach k {0 1 2 3} {across deselect sel_n$k}

# bit lines enter on metal3 from the top edge
foreach k {0 1 2 3} {
    link bl$k [expr {$k * $pitch + $pitch / 4}] lines 0
    link br$k [expr {$k * $pitch + 3 * $pitch / 4}] lines 0
}

spine vss $::x_vss lines
spine vss $::x_vss_right lines
spine vdd $::x_vdd lines
spine dl $::x_dl lines
spine dlb $::x_dlb lines

finish {bl0 bl1 bl2 bl3 br0 br1 br2 br3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 dl dlb vdd vss}
