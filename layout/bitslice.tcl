source [file join [file dirname [info script]] common.tcl]

# the slice takes the four columns of its bit on its top edge, so it assumes
# a bit-cell pitch of a quarter of its width or less

set leaves {colmux precharge senseamp writedriver pump}
set renamed {precharge {bl dl br dlb}}

file mkdir build/layout
cd build/layout
file delete -force bitslice.mag
load bitslice
set ::problems {}

# leaves, stacked from the top edge down
set top 0.0
set spines {}
set links {}
foreach leaf $leaves {
    set file [open $leaf.pins]
    set pins [split [string trim [read $file]] \n]
    close $file
    set height [expr {-[lindex [lsearch -inline -index 0 $pins bottom] 1]}]
    set offset [expr {$top - $height}]
    box 0 [um $offset] 0 [um $offset]
    getcell $leaf
    foreach p $pins {
        if {[dict exists $renamed $leaf]} {
            set names [dict get $renamed $leaf]
            if {[dict exists $names [lindex $p 1]]} {lset p 1 [dict get $names [lindex $p 1]]}
        }
        switch [lindex $p 0] {
            spine {
                lassign $p kind net x y
                dict lappend spines [list $net $x] [expr {$y + $top}]
            }
            link {
                lassign $p kind net x1 y1 x2 y2
                lappend links [list $net $x1 [expr {$y1 + $top}] $x2 [expr {$y2 + $top}]]
            }
            track {
                lassign $p kind net channel x1 x2 y
                if {$x1 < 0.01} {dict set tracks $leaf $net [list $x1 $x2 [expr {$y + $top}]]}
            }
            transfer {
                set transfer [expr {[lindex $p 1] + $top}]
            }
        }
    }
    dict set frames $leaf [list $top $offset]
    set top $offset
}
set bottom $top

# d and q run on metal4 below the pump's transfer level, clear of the
# capacitor plates
dict lappend spines [list d $::x_d] $transfer
dict lappend spines [list q $::x_q] $transfer
foreach {net x} [list d $::x_d q $::x_q] {
    via3 $x $transfer
    rect metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$transfer + 0.165}]
}

# metal3 spines, each from its highest tap to its lowest
set lines {}
dict for {key ys} $spines {
    lassign $key net x
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.37}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.37}]
    rect metal3 [expr {$x - $::link_width / 2}] $low [expr {$x + $::link_width / 2}] $high
    lappend lines [list $net [expr {$x - $::link_width / 2}] $low [expr {$x + $::link_width / 2}] $high]
}
foreach line $lines {
    foreach l $links {
        if {[overlap $line $l 0.3]} {lappend ::problems "spine $line too close to the link $l"}
    }
}

# ports, each on a patch of metal in the top cell
proc port {net layer x y} {
    set half [expr {$layer eq "metal2" ? 0.14 : 0.17}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    pin $net $layer $x $y
}
foreach k {0 1 2 3} {
    foreach side {bl br} {
        foreach l $links {
            lassign $l net x1 y1 x2 y2
            if {$net eq "$side$k" && $y2 >= 0} {port $net metal3 [expr {($x1 + $x2) / 2}] -0.17}
        }
    }
}
foreach {leaf nets} {
    colmux {sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3}
    precharge {pre_n vpre}
    senseamp {sae rst_n}
    writedriver {wen}
    pump {share recycle clear}
} {
    foreach net $nets {
        lassign [dict get $tracks $leaf $net] x1 x2 y
        port $net metal2 [expr {$x1 + 0.14}] $y
    }
}
foreach {net x} [list d $::x_d q $::x_q] {
    rect metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.4}]
    pin $net metal4 $x [expr {$bottom + 0.2}]
}
foreach {net x} [list vdd $::x_vdd vss $::x_vss] {
    set y [expr {[tcl::mathfunc::max {*}[dict get $spines [list $net $x]]]}]
    port $net metal3 $x $y
}

fixed_bbox $bottom
save bitslice
gds write bitslice.gds
foreach problem $::problems {puts stderr "bitslice: $problem"}
puts "bitslice: [format %.2f $::width] um by [format %.2f [expr {-$bottom}]] um"
if {[llength $::problems]} {exit 1}
