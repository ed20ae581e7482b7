source [file join [file dirname [info script]] common.tcl]

set cell_width 5.5
set cell_height 1.84
set middle [expr {$cell_width / 2}]

file mkdir build/layout
cd build/layout
file delete -force bitcell.mag
load bitcell
set ::problems {}

# shapes mirrored about the middle
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$::cell_width - $x1}] $y1 [expr {$::cell_width - $x2}] $y2
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc both_cut {layer x y} {
    cut $layer $x $y
    cut $layer [expr {$::cell_width - $x}] $y
}

# diffusion strips
# The nmos strip must keep 0.34 um below the well, and the well 1.0 um above
# the vss edge, so each pull-down is drawn as two fingers of 0.42 um.
set nmos_low 0.235
set nmos_high 0.655
set nmos_mid [expr {($nmos_low + $nmos_high) / 2}]
set pmos_low 1.18
set pmos_high 1.6
set pmos_mid [expr {($pmos_low + $pmos_high) / 2}]
set well_low 1.0
set gate_top 1.73
set gate_bottom [expr {$nmos_low - 0.13}]

# contact columns of the left nmos strip: bl, q, vss, q
set nmos_x {0.70 1.13 1.56 1.99}
lassign $nmos_x x_bl x_q x_vss x_q_inner
set x_access [expr {($x_bl + $x_q) / 2}]
set x_pull_a [expr {($x_q + $x_vss) / 2}]
set x_pull_b [expr {($x_vss + $x_q_inner) / 2}]

# pmos strip: q, M1, vdd, M3, qb
set x_q_up 2.22
set x_up [expr {($x_q_up + $middle) / 2}]
set x_qb_up [expr {$cell_width - $x_q_up}]
set x_up_right [expr {$cell_width - $x_up}]

set y_bar_low 0.73
set y_bar_high 0.88
set y_word 1.145
set y_cross_q 0.785
set y_cross_qb 0.425
set y_bit 0.685

# wells and rails
rect nwell 0 $well_low $cell_width $cell_height
rect metal1 0 0 $cell_width 0.17
rect metal1 0 [expr {$cell_height - 0.17}] $cell_width $cell_height

# diffusion
both ndiff [expr {$x_bl - 0.125}] $nmos_low [expr {$x_q_inner + 0.145}] $nmos_high
rect pdiff [expr {$x_q_up - 0.145}] $pmos_low [expr {$x_qb_up + 0.145}] $pmos_high

# access gates and their word-line contacts
both poly [expr {$x_access - 0.075}] $gate_bottom [expr {$x_access + 0.075}] [expr {$y_word + 0.165}]
both poly [expr {$x_access - 0.135}] [expr {$y_word - 0.165}] [expr {$x_access + 0.135}] [expr {$y_word + 0.165}]
both_cut polycont $x_access $y_word

# pull-down fingers joined by a bar to the pull-up gate
foreach x [list $x_pull_a $x_pull_b] {
    both poly [expr {$x - 0.075}] $gate_bottom [expr {$x + 0.075}] $y_bar_high
}
both poly [expr {$x_pull_a - 0.075}] $y_bar_low [expr {$x_up + 0.125}] $y_bar_high
both poly [expr {$x_up - 0.125}] [expr {$y_cross_q - 0.165}] [expr {$x_up + 0.125}] $gate_top

# cross-coupling contacts
# qb lands on M1 below the bar and q on M3 at the bar, so that their li runs
# pass each other at two heights.
rect poly [expr {$x_up - 0.135}] [expr {$y_cross_qb - 0.165}] [expr {$x_up + 0.135}] $y_bar_low
cut polycont $x_up $y_cross_qb
rect poly [expr {$x_up_right - 0.135}] [expr {$y_cross_q - 0.165}] [expr {$x_up_right + 0.135}] [expr {$y_cross_q + 0.165}]
cut polycont $x_up_right $y_cross_q

# diffusion contacts
foreach x $nmos_x {both_cut ndiffc $x $nmos_mid}
foreach x [list $x_q_up $middle $x_qb_up] {cut pdiffc $x $pmos_mid}

# local interconnect
both locali [expr {$x_bl - 0.085}] [expr {$nmos_mid - 0.165}] [expr {$x_bl + 0.085}] [expr {$y_bit + 0.085}]
both locali [expr {$x_q - 0.085}] [expr {$nmos_mid - 0.165}] [expr {$x_q + 0.085}] [expr {$y_cross_q + 0.085}]
both locali [expr {$x_vss - 0.165}] 0 [expr {$x_vss + 0.165}] [expr {$nmos_mid + 0.085}]
both locali [expr {$x_q_inner - 0.085}] [expr {$nmos_mid - 0.165}] [expr {$x_q_inner + 0.085}] [expr {$pmos_mid + 0.085}]
both locali [expr {$x_q_inner - 0.085}] [expr {$pmos_mid - 0.085}] [expr {$x_q_up + 0.165}] [expr {$pmos_mid + 0.085}]
both locali [expr {$x_q - 0.085}] [expr {$y_cross_q - 0.085}] [expr {$x_q_inner + 0.085}] [expr {$y_cross_q + 0.085}]
both locali [expr {$x_access - 0.165}] [expr {$y_word - 0.085}] [expr {$x_access + 0.165}] [expr {$y_word + 0.085}]
rect locali [expr {$x_q_inner - 0.085}] [expr {$y_cross_q - 0.085}] [expr {$x_up_right + 0.165}] [expr {$y_cross_q + 0.085}]
rect locali [expr {$x_up - 0.165}] [expr {$y_cross_qb - 0.085}] [expr {$cell_width - $x_q_inner + 0.085}] [expr {$y_cross_qb + 0.085}]
rect locali [expr {$middle - 0.085}] [expr {$pmos_mid - 0.165}] [expr {$middle + 0.085}] $cell_height

# bit lines
foreach x [list $x_bl [expr {$cell_width - $x_bl}]] line {1.375 4.125} {
    cut viali $x $y_bit
    rect metal1 [expr {min($x, $line) - 0.16}] [expr {$y_bit - 0.13}] [expr {max($x, $line) + 0.16}] [expr {$y_bit + 0.13}]
    via1 $line $y_bit
    rect metal2 [expr {$line - 0.14}] 0 [expr {$line + 0.14}] $cell_height
}

# word line
both_cut viali $x_access $y_word
rect metal1 0 [expr {$y_word - 0.115}] [expr {$cell_width - 0.14}] [expr {$y_word + 0.115}]

# Contacts to the rails sit 0.095 um inside the edge, so that they keep
# their spacing to those of the mirrored cell.
set y_vss_cut 0.18
set y_vdd_cut [expr {$cell_height - 0.18}]

# The substrate tap keeps its implant inside the frame, clear of the column
# precharge below.
set x_substrate_tap 0.21
rect psubdiff [expr {$x_substrate_tap - 0.085}] 0.135 [expr {$x_substrate_tap + 0.085}] 0.6
cut psubdiffcont $x_substrate_tap 0.345
rect locali [expr {$x_substrate_tap - 0.085}] 0 [expr {$x_substrate_tap + 0.085}] 0.51

# pull-down sources and the tap to the vss rail
foreach x [list $x_substrate_tap $x_vss [expr {$cell_width - $x_vss}]] {
    cut viali $x $y_vss_cut
    rect metal1 [expr {$x - 0.145}] 0 [expr {$x + 0.145}] [expr {$y_vss_cut + 0.115}]
}

# well tap and the pull-up source to the vdd rail
set x_well_tap 5.1
set y_well_tap [expr {$cell_height - 0.325}]
rect nsubdiff [expr {$x_well_tap - 0.205}] [expr {$y_well_tap - 0.145}] [expr {$x_well_tap + 0.205}] [expr {$y_well_tap + 0.145}]
cut nsubdiffcont $x_well_tap $y_well_tap
rect locali [expr {$x_well_tap - 0.165}] [expr {$y_well_tap - 0.085}] [expr {$x_well_tap + 0.165}] $cell_height
foreach x [list $middle $x_well_tap] {
    rect locali [expr {$x - 0.165}] [expr {$y_vdd_cut - 0.085}] [expr {$x + 0.165}] $cell_height
    cut viali $x $y_vdd_cut
    rect metal1 [expr {$x - 0.145}] [expr {$y_vdd_cut - 0.115}] [expr {$x + 0.145}] $cell_height
}

# pins and node names
pin bl metal2 1.375 [expr {$cell_height / 2}]
pin br metal2 4.125 [expr {$cell_height / 2}]
pin wl metal1 0.3 $y_word
pin vss metal1 $middle 0.085
pin vdd metal1 1.0 [expr {$cell_height - 0.085}]
pin q locali $x_q_inner 1.0
pin qb locali [expr {$cell_width - $x_q_inner}] 1.0

property FIXED_BBOX [format "0 0 %d %d" [expr {round($cell_width * 100)}] [expr {round($cell_height * 100)}]]

# full rule check
select top cell
box grow center 2um
drc euclidean on
drc style drc(full)
drc check
drc catchup
units microns
foreach {why boxes} [drc listall why] {
    foreach b $boxes {lappend ::problems "$why at $b"}
}

save bitcell
gds write bitcell.gds
foreach problem $::problems {puts stderr "bitcell: $problem"}
puts "bitcell: [format %.2f $cell_width] um by [format %.2f $cell_height] um"
if {[llength $::problems]} {exit 1}
quit -noprompt
