set ::unit 0.005
set ::track_pitch 0.42
set ::track_width 0.28
set ::link_width 0.34
set ::row_space 0.3

# slice width and spine positions
# The pump sets the width: two 8 um capacitors side by side, the d and q
# lines beside them, and the plate spacing to the next slice. The spines sit
# between the column links, so they scale with the width.
set ::width 22.0
set ::x_d 0.6
set ::x_vss [expr {$::width / 4}]
set ::x_dl [expr {$::width * 3 / 8}]
set ::x_steer [expr {$::width / 2 - 1.25}]
set ::x_vdd [expr {$::width / 2}]
set ::x_dlb [expr {$::width * 5 / 8}]
set ::x_vss_right [expr {$::width * 3 / 4}]
set ::x_q [expr {$::width - 0.6}]

proc grid {value} {
    return [expr {round($value / $::unit) * $::unit}]
}

proc um {value} {
    return [format "%.3fum" [grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# contacts with their surrounds
proc mcon {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# cell start and end
proc begin {cell} {
    file mkdir build/layout
    cd build/layout
    file delete -force $cell.mag $cell.pins
    load $cell
    set ::cell $cell
    set ::saved {}
    set ::tracks {}
    set ::stubs {}
    set ::links {}
    set ::channels {}
    set ::pins {}
    set ::pending {}
    set ::pads {}
    set ::bottom 0.0
    set ::problems {}
}

proc finish {ports} {
    foreach command $::pending {{*}$command}
    draw_pads
    check_stubs
    check_links
    draw_tracks
    foreach net $ports {label_net $net}
    load $::cell
    fixed_bbox $::bottom
    save $::cell
    foreach problem $::problems {
        puts stderr "$::cell: $problem"
    }
    write_pins
    if {[llength $::problems]} {exit 1}
}

# magic reads this property in lambda, twice the internal grid
proc fixed_bbox {bottom} {
    property FIXED_BBOX [format "0 %d %d 0" [expr {round($bottom * 100)}] [expr {round($::width * 100)}]]
}

# geometry of a saved cell: rectangles by layer, FIXED_BBOX, and each label's
# layer and centre under "labels"
proc read_device {def} {
    set layers {}
    set layer ""
    set file [open $def.mag]
    set scale $::unit
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {set scale [expr {0.01 * $num / $den}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set layers FIXED_BBOX [list [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]]
        }
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> kind x1 y1 x2 y2 net]} {
            dict set layers labels $net [list $kind [expr {($x1 + $x2) * $scale / 2}] [expr {($y1 + $y2) * $scale / 2}]]
        }
    }
    close $file
    return $layers
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# one kit device from its generator, saved once, placed with its frame at x y;
# returns its shapes in its own coordinates
proc generate {name x y generator args} {
    if {[magic::gencell $generator $name {*}$args] != 0} {
        lappend ::problems "generator refused $name"
    }
    set def [instance list celldef $name]
    if {[lsearch $::saved $def] < 0} {
        load $def
        save $def
        load $::cell
        lappend ::saved $def
    }
    set shapes [read_device $def]
    lassign [lindex [dict get $shapes FIXED_BBOX] 0] fx1 fy1
    select cell $name
    move [um [expr {$x + $fx1}]] [um [expr {$y + $fy1}]]
    select clear
    return $shapes
}

# orient up puts the gate contact on top, down puts it below
proc device {name model w l x y orient} {
    box 0 0 0 0
    if {$orient eq "up"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    set shapes [generate $name $x $y sky130::$model w $w l $l nf 1 {*}$contacts]

    set diff [expr {[string match *nfet* $model] ? "ndiffc" : "pdiffc"}]
    set tap [expr {[string match *nfet* $model] ? "psubdiff" : "nsubdiff"}]
    set well [expr {[string match *nfet* $model] ? "pwell" : "nwell"}]
    set contacts [lsort -real -index 0 [dict get $shapes $diff]]
    set gate [extent [dict get $shapes polycont]]
    set ring [extent [concat [dict get $shapes $tap] [dict get $shapes ${tap}cont]]]
    set info [dict create name $name model $model x $x y $y orient $orient \
        gate [list [expr {$x + ([lindex $gate 0] + [lindex $gate 2]) / 2}] \
                   [expr {$y + ([lindex $gate 1] + [lindex $gate 3]) / 2}]] \
        ring [shift $ring $x $y] \
        well [shift [extent [dict get $shapes $well]] $x $y]]
    foreach side {left right} r $contacts {
        lassign $r a b c d
        dict set info $side [list [expr {$x + ($a + $c) / 2}] [expr {$y + ($b + $d) / 2}] \
            [expr {$y + $b}] [expr {$y + $d}]]
    }
    return $info
}

proc shift {box dx dy} {
    lassign $box a b c d
    return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

# mim capacitor: bottom plate, top plate contact and bottom plate vias
proc capacitor {name w l x y {mirror 0}} {
    box 0 0 0 0
    set shapes [generate $name $x $y sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set dx $x
    set dy $y
    set result [dict create \
        bottom [shift [extent [dict get $shapes metal3]] $dx $dy] \
        top [shift [extent [dict get $shapes mimcapcontact]] $dx $dy] \
        strip [shift [extent [dict get $shapes via3]] $dx $dy]]
    if {$mirror} {
        select cell $name
        set middle [expr {([lindex [box values] 0] + [lindex [box values] 2]) * $::unit / 2}]
        sideways
        select clear
        dict for {key r} $result {
            lassign $r a b c d
            dict set result $key [list [expr {2 * $middle - $c}] $b [expr {2 * $middle - $a}] $d]
        }
    }
    return $result
}

# channels of metal2 tracks, from the top down
proc channel {name nets} {
    set top [expr {$::bottom - 0.35}]
    set index 0
    foreach slot $nets {
        set y [grid [expr {$top - $::track_width / 2 - $index * $::track_pitch}]]
        foreach net $slot {dict set ::channels $name $net $y}
        incr index
    }
    set ::bottom [expr {$top - ($index - 1) * $::track_pitch - $::track_width - 0.35}]
    set ::last_channel $name
}

proc track_y {channel net} {
    if {![dict exists $::channels $channel $net]} {
        lappend ::problems "no track for $net in channel $channel"
        return 0
    }
    return [dict get $::channels $channel $net]
}

# track extent
proc use {channel net x} {
    lappend ::tracks [list $channel $net $x]
}

# row of devices: {name model w l x gate left right body}
proc row {orient below devices {well_span ""}} {
    set above $::last_channel
    if {$orient eq "up"} {
        set gate_channel $above
        set diff_channel $below
    } else {
        set gate_channel $below
        set diff_channel $above
    }

    # row height from the devices placed at zero
    set placed {}
    foreach spec $devices {
        lassign $spec name model w l x
        lappend placed [device $name $model $w $l $x 0 $orient]
    }
    set top -1e9
    set low 1e9
    foreach info $placed {
        lassign [dict get $info well] a b c d
        set top [expr {max($top, $d)}]
        set low [expr {min($low, $b)}]
    }
    set dy [grid [expr {$::bottom - $::row_space - $top}]]
    set ::bottom [expr {$::bottom - $::row_space - ($top - $low)}]
    set moved {}
    foreach info $placed {
        select cell [dict get $info name]
        move 0 [um $dy]
        select clear
        dict set info y [expr {[dict get $info y] + $dy}]
        foreach key {gate left right} {
            set p [dict get $info $key]
            lset p 1 [expr {[lindex $p 1] + $dy}]
            if {$key ne "gate"} {
                lset p 2 [expr {[lindex $p 2] + $dy}]
                lset p 3 [expr {[lindex $p 3] + $dy}]
            }
            dict set info $key $p
        }
        dict set info ring [shift [dict get $info ring] 0 $dy]
        dict set info well [shift [dict get $info well] 0 $dy]
        lappend moved $info
    }

    # one well over the pfets
    set wells {}
    foreach info $moved {
        if {[string match *pfet* [dict get $info model]]} {lappend wells [dict get $info well]}
    }
    if {[llength $wells]} {
        lassign [extent $wells] a b c d
        if {$well_span ne ""} {lassign $well_span a c}
        rect nwell $a $b $c $d
    }

    # stubs wait for the channel below
    foreach info $moved spec $devices {
        lassign $spec name model w l x gate left right body
        lappend ::pending [list stub_gate $info $gate $gate_channel]
        lappend ::pending [list stub_diff $info left $left $diff_channel]
        lappend ::pending [list stub_diff $info right $right $diff_channel]
        lappend ::pending [list stub_body $info $body $diff_channel]
    }
    set ::last_channel $below
    return $moved
}

proc stub_gate {info net channel} {
    lassign [dict get $info gate] x y
    set ty [track_y $channel $net]
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    pad $channel $net $x
    stub $net $x 0.13 $y $ty
}

proc stub_diff {info side net channel} {
    lassign [dict get $info $side] x y low high
    set ty [track_y $channel $net]
    set from [expr {$ty > $y ? $low : $high}]
    rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $ty
    pad $channel $net $x
    stub $net $x 0.115 $from $ty
}

# body tap on the guard ring
proc stub_body {info net channel} {
    lassign [dict get $info ring] a b c d
    set x [expr {$c - 0.085}]
    set y [expr {($b + $d) / 2}]
    set ty [track_y $channel $net]
    mcon $x $y
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    pad $channel $net $x
    stub $net $x 0.13 [expr {$ty > $y ? $y - 0.145 : $y + 0.145}] $ty
}

proc pad {channel net x} {
    dict lappend ::pads [list $channel $net] $x
    use $channel $net $x
}

# stubs that meet a track less than 0.5 um apart share one metal1 bar,
# because separate pads would break the metal1 and via spacing
proc draw_pads {} {
    dict for {key xs} $::pads {
        lassign $key channel net
        set y [track_y $channel $net]
        set xs [lsort -real -unique $xs]
        set group [list [lindex $xs 0]]
        foreach x [concat [lrange $xs 1 end] 1e9] {
            if {$x - [lindex $group end] < 0.5} {
                lappend group $x
                continue
            }
            rect metal1 [expr {[lindex $group 0] - 0.16}] [expr {$y - 0.13}] [expr {[lindex $group end] + 0.16}] [expr {$y + 0.13}]
            set last -1e9
            foreach g $group {
                if {$g - $last >= 0.34} {
                    via1 $g $y
                    set last $g
                }
            }
            set group [list $x]
        }
    }
}

# stub and pad outlines for the checks
proc stub {net x half from ty} {
    lappend ::stubs [list $net [expr {$x - $half}] [expr {min($from, $ty)}] [expr {$x + $half}] [expr {max($from, $ty)}]]
    lappend ::stubs [list $net [expr {$x - 0.16}] [expr {$ty - 0.13}] [expr {$x + 0.16}] [expr {$ty + 0.13}]]
}

# metal3 link between the tracks of one net
proc link {net x channels {top ""} {bottom ""}} {
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        via2 $x $y
        use $channel $net $x
        lappend ys $y
    }
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
    if {$top ne ""} {set high $top}
    if {$bottom ne ""} {set low $bottom}
    if {$high - $low < 0.74} {
        set middle [expr {($high + $low) / 2}]
        set high [expr {$middle + 0.37}]
        set low [expr {$middle - 0.37}]
    }
    rect metal3 [expr {$x - $::link_width / 2}] $low [expr {$x + $::link_width / 2}] $high
    lappend ::links [list $net [expr {$x - $::link_width / 2}] $low [expr {$x + $::link_width / 2}] $high]
}

# track across the full width
proc across {channel net} {
    use $channel $net 0.16
    use $channel $net [expr {$::width - 0.16}]
}

# taps of a slice spine
proc spine {net x channels} {
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        via2 $x $y
        use $channel $net $x
        lappend ::pins [list spine $net $x $y]
        lappend ys $y
    }
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.37}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.37}]
    rect metal3 [expr {$x - $::link_width / 2}] $low [expr {$x + $::link_width / 2}] $high
    lappend ::links [list $net [expr {$x - $::link_width / 2}] $low [expr {$x + $::link_width / 2}] $high]
}

proc draw_tracks {} {
    set spans {}
    foreach t $::tracks {
        lassign $t channel net x
        set key [list $channel $net]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] a b
            dict set spans $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
    dict for {key span} $spans {
        lassign $key channel net
        lassign $span a b
        set y [track_y $channel $net]
        rect metal2 [expr {$a - 0.16}] [expr {$y - $::track_width / 2}] [expr {$b + 0.16}] [expr {$y + $::track_width / 2}]
        lappend ::pins [list track $net $channel [expr {$a - 0.16}] [expr {$b + 0.16}] $y]
    }
    dict for {channel slots} $::channels {
        dict for {net y} $slots {
            dict for {other z} $slots {
                if {$net ne $other && $y == $z && [dict exists $spans [list $channel $net]] && [dict exists $spans [list $channel $other]]} {
                    lassign [dict get $spans [list $channel $net]] a b
                    lassign [dict get $spans [list $channel $other]] c d
                    if {$a < $d + 0.6 && $c < $b + 0.6} {
                        lappend ::problems "tracks $net and $other overlap in channel $channel"
                    }
                }
            }
        }
    }
}

# port labels
proc label_net {net} {
    foreach l $::links {
        lassign $l name x1 y1 x2 y2
        if {$name eq $net && $y2 >= 0} {
            pin $net metal3 [expr {($x1 + $x2) / 2}] [expr {$y2 - 0.17}]
            return
        }
    }
    foreach p $::pins {
        lassign $p kind name channel x1 x2 y
        if {$kind eq "track" && $name eq $net} {
            pin $net metal2 [expr {$x1 + 0.14}] $y
            return
        }
    }
    lappend ::problems "no metal for the port $net"
}

proc overlap {r s space} {
    lassign $r n a b c d
    lassign $s m e f g h
    return [expr {$n ne $m && $a < $g + $space && $e < $c + $space && $b < $h + $space && $f < $d + $space}]
}

proc check_stubs {} {
    set count [llength $::stubs]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[overlap [lindex $::stubs $i] [lindex $::stubs $j] 0.14]} {
                lappend ::problems "metal1 stubs too close: [lindex $::stubs $i] and [lindex $::stubs $j]"
            }
        }
    }
}

proc check_links {} {
    set count [llength $::links]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[overlap [lindex $::links $i] [lindex $::links $j] 0.3]} {
                lappend ::problems "metal3 links too close: [lindex $::links $i] and [lindex $::links $j]"
            }
        }
    }
}

# tracks and links for the slice top
proc write_pins {} {
    set file [open $::cell.pins w]
    puts $file [list bottom $::bottom]
    foreach p $::pins {puts $file $p}
    foreach l $::links {puts $file [list link {*}$l]}
    close $file
}
