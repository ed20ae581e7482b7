source [file join [file dirname [info script]] common.tcl]

set ::problems {}

# the bit cell's frame gives the pitch, and its wl strap the word line
proc read_bitcell {def} {
    set shapes [read_device $def]
    if {![dict exists $shapes FIXED_BBOX] || ![dict exists $shapes labels wl]
            || [lindex [dict get $shapes labels wl] 0] ne "metal1"} {
        lappend ::problems "$def.mag has no FIXED_BBOX or no wl label on metal1"
        return
    }
    set frame [lindex [dict get $shapes FIXED_BBOX] 0]
    set label [lindex [dict get $shapes labels wl] 2]
    set strips {}
    foreach r [dict get $shapes metal1] {
        lassign $r x1 y1 x2 y2
        lappend strips [list $x1 $y1 $y2]
    }
    lassign $frame left bottom right top
    set ::pitch [expr {$top - $bottom}]
    set ::word_y [expr {$label - $bottom}]

    # strap width from the metal1 that meets the left edge around the label
    set low $label
    set high $label
    foreach strip [lsort -real -index 1 $strips] {
        lassign $strip x y1 y2
        if {abs($x - $left) < 0.001 && $y1 <= $high + 0.001 && $y2 >= $low - 0.001} {
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
    }
    if {$high - $low < 0.14} {
        lappend ::problems "the wl label of $def.mag is not on a strap at the left edge"
        return
    }
    set ::word_y [expr {($low + $high) / 2 - $bottom}]
    set ::word_width [expr {$high - $low}]
}

if {[file exists build/layout/bitcell.mag]} {
    read_bitcell build/layout/bitcell
} else {
    lappend ::problems "build/layout/bitcell.mag is missing, so the row pitch is unknown"
}
if {[llength $::problems]} {
    foreach problem $::problems {puts stderr "wldriver: $problem"}
    exit 1
}

file mkdir build/layout
cd build/layout
file delete -force wldriver.mag
load wldriver

# The rows start 0.235 um inside the top and bottom edges and the rail
# contacts 0.095 um inside, because the mirrored neighbour's poly ends and
# contacts face them there. A gate contact between the rows needs 0.19 um to
# the ndiff and 0.235 um to the pdiff, hence the larger gap for it.
set edge 0.235
set cut_edge 0.095
set step 0.43
set n_width 0.42
set well_gap 0.52
set contact_gap 0.595
set x_first 0.77

# rows: pfet fingers of 0.84 um where the pitch allows, else 0.42 um
set p_width 0.84
if {$pitch - 2 * $edge - $n_width - $p_width < $well_gap} {set p_width 0.42}
set n_low $edge
set n_high [expr {$edge + $n_width}]
set p_high [expr {$pitch - $edge}]
set p_low [expr {$p_high - $p_width}]
set gap [expr {$p_low - $n_high}]
if {$gap < $well_gap - 0.001} {
    lappend ::problems "pitch $pitch um leaves [format %.3f $gap] um between the rows"
}
set middle [grid [expr {($n_high + $p_low) / 2}]]

set first_fingers [expr {round(0.84 / $p_width)}]
set second_fingers [expr {round(2.52 / $p_width)}]
set n_fingers 3

# region nets left to right; the nfet side starts under the first n1 drain
if {$first_fingers == 1} {
    set p_nets {n1 vdd}
} else {
    set p_nets {vdd n1 vdd}
}
set p_gates [lrepeat $first_fingers a]
for {set k 0} {$k < $second_fingers} {incr k} {
    lappend p_gates n1
    lappend p_nets [expr {$k % 2 ? "vdd" : "y"}]
}
set n_start [expr {$first_fingers - 1}]
set n_nets {n1 vss}
set n_gates {a}
for {set k 0} {$k < $n_fingers} {incr k} {
    lappend n_gates n1
    lappend n_nets [expr {$k % 2 ? "vss" : "y"}]
}
set p_last [expr {[llength $p_nets] - 1}]
set n_last [expr {$n_start + [llength $n_nets] - 1}]

proc region_x {index} {return [expr {$::x_first + $index * $::step}]}
proc slot_x {index} {return [expr {[region_x $index] - $::step / 2}]}

# the n1 gate contact: between the rows if they are far enough apart, else
# under the pfet row past the nfet row's end, else past both rows
set n1_slot [expr {$first_fingers + 1}]
if {$gap >= $contact_gap} {
    set n1_place inner
    set n1_x [slot_x $n1_slot]
    set n1_y [grid [expr {max($n_high + 0.275, min($middle, $p_low - 0.32))}]]
} elseif {$p_last >= $n_last + 2} {
    set n1_place under
    set n1_x [region_x [expr {$n_last + 1}]]
    set n1_y [expr {$p_low - 0.32}]
} else {
    set n1_place outer
    set n1_x [expr {[region_x [expr {max($p_last, $n_last)}]] + 0.465}]
    set n1_y $middle
}

# the a contact and the taps share a column left of the rows
set x_left [expr {$x_first - 0.5}]
set a_y [grid [expr {max($n_high + 0.15, 0.86, min($middle, $p_low - 0.15, $pitch - 0.905))}]]

# right edge: the nwell covers the pfet row by 0.18 um, and the bit cell's
# substrate tap reaches its left edge, so the nfet row keeps the full
# diffusion spacing from it
set right [expr {max([region_x $p_last] + 0.325, [region_x $n_last] + 0.415)}]
if {$n1_place eq "outer"} {set right [expr {max($right, $n1_x + 0.25)}]}
set width [expr {ceil($right / 0.01 - 0.001) * 0.01}]

# wells and rails
rect nwell 0 [expr {min($p_low - 0.18, $pitch - 0.84)}] $width $pitch
rect metal1 0 0 $width 0.17
rect metal1 0 [expr {$pitch - 0.17}] $width $pitch

# taps
rect psubdiff [expr {$x_left - 0.085}] 0.135 [expr {$x_left + 0.085}] 0.585
rect psubdiffcont [expr {$x_left - 0.085}] 0.255 [expr {$x_left + 0.085}] 0.465
rect locali [expr {$x_left - 0.085}] $cut_edge [expr {$x_left + 0.085}] 0.545
rect nsubdiff [expr {$x_left - 0.085}] [expr {$pitch - 0.63}] [expr {$x_left + 0.085}] [expr {$pitch - 0.18}]
rect nsubdiffcont [expr {$x_left - 0.085}] [expr {$pitch - 0.51}] [expr {$x_left + 0.085}] [expr {$pitch - 0.3}]
rect locali [expr {$x_left - 0.085}] [expr {$pitch - 0.59}] [expr {$x_left + 0.085}] [expr {$pitch - $cut_edge}]

proc rail_cut {x side} {
    if {$side eq "vss"} {
        rect viali [expr {$x - 0.085}] $::cut_edge [expr {$x + 0.085}] [expr {$::cut_edge + 0.17}]
        rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {$::cut_edge + 0.23}]
    } else {
        rect viali [expr {$x - 0.085}] [expr {$::pitch - $::cut_edge - 0.17}] [expr {$x + 0.085}] [expr {$::pitch - $::cut_edge}]
        rect metal1 [expr {$x - 0.115}] [expr {$::pitch - $::cut_edge - 0.23}] [expr {$x + 0.115}] $::pitch
    }
}
rail_cut $x_left vss
rail_cut $x_left vdd

# diffusion
rect pdiff [expr {[region_x 0] - 0.145}] $p_low [expr {[region_x $p_last] + 0.145}] $p_high
rect ndiff [expr {[region_x $n_start] - 0.145}] $n_low [expr {[region_x $n_last] + 0.145}] $n_high

# gates: each poly line runs from its rows to the bar of its net
set bar_y [dict create a $a_y n1 $middle]
if {$n1_place eq "inner"} {dict set bar_y n1 $n1_y}
set slots [lmap net $p_gates {list $net 1 0}]
for {set k 0} {$k < [llength $n_gates]} {incr k} {
    lset slots [expr {$n_start + $k}] 2 1
}
set index 1
foreach slot $slots {
    lassign $slot net pfet nfet
    set x [slot_x $index]
    set y [dict get $bar_y $net]
    set low [expr {$nfet ? $n_low - 0.13 : $y - 0.075}]
    set high [expr {$pfet ? $p_high + 0.13 : $y + 0.075}]
    rect poly [expr {$x - 0.075}] $low [expr {$x + 0.075}] $high
    if {$pfet} {rect pfethvt [expr {$x - 0.075}] $p_low [expr {$x + 0.075}] $p_high}
    incr index
}

# gate bars and the a contact
set a_last [slot_x $first_fingers]
rect poly [expr {$x_left - 0.135}] [expr {$a_y - 0.075}] [expr {$a_last + 0.075}] [expr {$a_y + 0.075}]
rect poly [expr {$x_left - 0.135}] [expr {$a_y - 0.165}] [expr {$x_left + 0.135}] [expr {$a_y + 0.165}]
rect polycont [expr {$x_left - 0.085}] [expr {$a_y - 0.085}] [expr {$x_left + 0.085}] [expr {$a_y + 0.085}]
rect locali [expr {$x_left - 0.165}] [expr {$a_y - 0.1}] [expr {$x_left + 0.165}] [expr {$a_y + 0.1}]
rect viali [expr {$x_left - 0.085}] [expr {$a_y - 0.085}] [expr {$x_left + 0.085}] [expr {$a_y + 0.085}]
rect metal1 [expr {$x_left - 0.115}] 0.465 [expr {$x_left + 0.115}] [expr {$pitch - 0.465}]

set n1_bar [dict get $bar_y n1]
set bar_end [expr {max([slot_x [llength $slots]] + 0.075, $n1_x + 0.135)}]
rect poly [expr {[slot_x $n1_slot] - 0.075}] [expr {$n1_bar - 0.075}] $bar_end [expr {$n1_bar + 0.075}]

# n1 contact, and the li1 track from the first stage's drains
if {$n1_place eq "under"} {
    rect poly [expr {$n1_x - 0.14}] [expr {$n1_y - 0.165}] [expr {$n1_x + 0.14}] [expr {max($n1_y + 0.165, $n1_bar + 0.075)}]
} else {
    rect poly [expr {$n1_x - 0.135}] [expr {$n1_y - 0.165}] [expr {$n1_x + 0.135}] [expr {$n1_y + 0.165}]
}
rect polycont [expr {$n1_x - 0.085}] [expr {$n1_y - 0.085}] [expr {$n1_x + 0.085}] [expr {$n1_y + 0.085}]
set drain_x [region_x $n_start]
rect locali [expr {$drain_x - 0.085}] [expr {$n1_bar - 0.085}] [expr {$n1_x + 0.165}] [expr {$n1_bar + 0.085}]
rect locali [expr {$n1_x - 0.165}] [expr {min($n1_y, $n1_bar) - 0.085}] [expr {$n1_x + 0.165}] [expr {max($n1_y, $n1_bar) + 0.085}]
rect locali [expr {$drain_x - 0.085}] [expr {$n_low - 0.02}] [expr {$drain_x + 0.085}] [expr {$p_high + 0.02}]

# diffusion contacts, rail taps and the y bars
set y_bars {}
foreach side {p n} {
    if {$side eq "p"} {
        set nets $p_nets; set first 0; set contact pdiffc
        set c_low [expr {$p_low + 0.1}]; set c_high [expr {$p_high - 0.06}]
        set cut_low [expr {$p_low + 0.1}]; set cut_high [expr {$pitch - 0.34}]
    } else {
        set nets $n_nets; set first $n_start; set contact ndiffc
        set c_low [expr {$n_low + 0.06}]; set c_high [expr {$n_high - 0.1}]
        set cut_low 0.34; set cut_high [expr {$n_high - 0.1}]
    }
    set index $first
    foreach net $nets {
        set x [region_x $index]
        rect $contact [expr {$x - 0.085}] $c_low [expr {$x + 0.085}] $c_high
        rect locali [expr {$x - 0.085}] [expr {$c_low - 0.08}] [expr {$x + 0.085}] [expr {$c_high + 0.08}]
        switch $net {
            vdd {
                rect locali [expr {$x - 0.085}] $c_low [expr {$x + 0.085}] [expr {$pitch - $cut_edge}]
                rail_cut $x vdd
            }
            vss {
                rect locali [expr {$x - 0.085}] $cut_edge [expr {$x + 0.085}] $c_high
                rail_cut $x vss
            }
            y {
                rect viali [expr {$x - 0.085}] $cut_low [expr {$x + 0.085}] $cut_high
                rect metal1 [expr {$x - 0.145}] [expr {$cut_low - 0.03}] [expr {$x + 0.145}] [expr {$cut_high + 0.03}]
                lappend y_bars [list $x [expr {$cut_low - 0.03}] [expr {$cut_high + 0.03}]]
            }
        }
        incr index
    }
}

# y: bars joined between the rows, and a strap to the right edge at the
# bit cell's word line
set xs [lsort -real [lmap bar $y_bars {lindex $bar 0}]]
set y_left [lindex $xs 0]
set y_right [lindex $xs end]
rect metal1 [expr {$y_left - 0.145}] [expr {$middle - 0.1}] [expr {$y_right + 0.145}] [expr {$middle + 0.1}]
foreach bar $y_bars {
    lassign $bar x low high
    rect metal1 [expr {$x - 0.145}] [expr {min($low, $middle)}] [expr {$x + 0.145}] [expr {max($high, $middle)}]
}
set word_low [expr {$word_y - $word_width / 2}]
set word_high [expr {$word_y + $word_width / 2}]
if {$word_low < 0.31 || $word_high > $pitch - 0.31} {
    lappend ::problems "word line at $word_y um is too close to a rail"
}
rect metal1 [expr {$y_right - 0.145}] [expr {min($word_low, $middle)}] [expr {$y_right + 0.145}] [expr {max($word_high, $middle)}]
rect metal1 [expr {$y_right - 0.145}] $word_low $width $word_high

# ports
pin a metal1 $x_left [expr {$a_y + 0.2}]
pin y metal1 [expr {$width - 0.07}] $word_y
pin vdd metal1 [expr {$width / 2}] [expr {$pitch - 0.085}]
pin vss metal1 [expr {$width / 2}] 0.085

property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 100)}] [expr {round($pitch * 100)}]]

# own rule check before saving
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc listall count total]
if {$errors ne "" && $errors > 0} {
    lappend ::problems "magic finds $errors rule errors"
    foreach {why boxes} [drc listall why] {
        set at [lmap value [lindex $boxes 0] {format %.3f [expr {$value * $::unit}]}]
        lappend ::problems "$why at $at"
    }
}

save wldriver
foreach problem $::problems {puts stderr "wldriver: $problem"}
puts "wldriver: [format %.2f $width] um by [format %.2f $pitch] um"
if {[llength $::problems]} {exit 1}
quit -noprompt
