source [file join [file dirname [info script]] common.tcl]

set tail_w 4
set input_w 3
set input_l 0.3
set cross_n_w 2
set cross_p_w 2
set reset_w 0.42
set latch_p_w 1.68
set latch_n_w 1.28
set stack_n_w 1.68
set rst_p_w 0.84
set rst_n_w 0.42
set out_p_w 3.36
set out_n_w 1.68
set l 0.15

begin senseamp

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt

# the input and cross-coupled pairs are split into halves, placed A B B A
# between shorted dummies, and lvs merges the halves again. The tail is
# split as well, which keeps its row and the links across it short.
set tail_h [expr {$tail_w / 2.0}]
set input_h [expr {$input_w / 2.0}]
set cross_n_h [expr {$cross_n_w / 2.0}]
set cross_p_h [expr {$cross_p_w / 2.0}]

set middle [expr {$::width / 2}]
set step 2.05
set wide_step 2.2
proc at {middle step i} {return [expr {$middle + ($i - 2.5) * $step}]}

channel top {out_a out_b sae vdd}
row up upper [list \
    [list M8 $pfet $reset_w $l [at $middle $step -1] sae vdd out_a vdd] \
    [list DP1 $pfet $cross_p_h $l [at $middle $step 0] vdd vdd vdd vdd] \
    [list M6a $pfet $cross_p_h $l [at $middle $step 1] out_b vdd out_a vdd] \
    [list M7a $pfet $cross_p_h $l [at $middle $step 2] out_a vdd out_b vdd] \
    [list M7b $pfet $cross_p_h $l [at $middle $step 3] out_a out_b vdd vdd] \
    [list M6b $pfet $cross_p_h $l [at $middle $step 4] out_b out_a vdd vdd] \
    [list DP2 $pfet $cross_p_h $l [at $middle $step 5] vdd vdd vdd vdd] \
    [list M9 $pfet $reset_w $l [at $middle $step 6] sae vdd out_b vdd]]
channel upper {vdd out_a out_b side_a side_b vss}
row down pair [list \
    [list DN1 $nfet $cross_n_h $l [at $middle $step 0] vss vss vss vss] \
    [list M4a $nfet $cross_n_h $l [at $middle $step 1] out_b side_a out_a vss] \
    [list M5a $nfet $cross_n_h $l [at $middle $step 2] out_a side_b out_b vss] \
    [list M5b $nfet $cross_n_h $l [at $middle $step 3] out_a out_b side_b vss] \
    [list M4b $nfet $cross_n_h $l [at $middle $step 4] out_b out_a side_a vss] \
    [list DN2 $nfet $cross_n_h $l [at $middle $step 5] vss vss vss vss]]
channel pair {out_b out_a vss dl dlb sae}
across pair sae
row up tail [list \
    [list DI1 $nfet $input_h $input_l [at $middle $wide_step 0] vss vss vss vss] \
    [list M2a $nfet $input_h $input_l [at $middle $wide_step 1] dl side_a tail vss] \
    [list M3a $nfet $input_h $input_l [at $middle $wide_step 2] dlb side_b tail vss] \
    [list M3b $nfet $input_h $input_l [at $middle $wide_step 3] dlb tail side_b vss] \
    [list M2b $nfet $input_h $input_l [at $middle $wide_step 4] dl tail side_a vss] \
    [list DI2 $nfet $input_h $input_l [at $middle $wide_step 5] vss vss vss vss] \
    [list M1a $nfet $tail_h $l [expr {$middle + 7.7}] sae tail vss vss] \
    [list M1b $nfet $tail_h $l [expr {$middle + 9.75}] sae vss tail vss]]
channel tail {side_a side_b tail vss held held_a cleared cleared_a cleared_b rst q}

# output latch, each nfet facing the pfet that shares its gate
row down latch [list \
    [list M15 $nfet $latch_n_w $l [at $middle $step -1] cleared vss held_a vss] \
    [list M14 $nfet $latch_n_w $l [at $middle $step 0] out_a held_a held vss] \
    [list M19 $nfet $latch_n_w $l [at $middle $step 1] out_b cleared cleared_a vss] \
    [list M20 $nfet $stack_n_w $l [at $middle $step 2] held cleared_a cleared_b vss] \
    [list M21 $nfet $stack_n_w $l [at $middle $step 3] rst_n cleared_b vss vss] \
    [list M23 $nfet $rst_n_w $l [at $middle $step 4] rst_n vss rst vss] \
    [list M27 $nfet $out_n_w $l [at $middle $step 5] rst vss q vss] \
    [list M26 $nfet $out_n_w $l [at $middle $step 6] cleared q vss vss]]
channel latch {cleared out_a out_b held rst_n rst}
across latch rst_n
row up output [list \
    [list M13 $pfet $latch_p_w $l [at $middle $step -1] cleared vdd held vdd] \
    [list M12 $pfet $latch_p_w $l [at $middle $step 0] out_a held vdd vdd] \
    [list M16 $pfet $latch_p_w $l [at $middle $step 1] out_b vdd cleared vdd] \
    [list M17 $pfet $latch_p_w $l [at $middle $step 2] held cleared vdd vdd] \
    [list M18 $pfet $rst_p_w $l [at $middle $step 3] rst_n vdd cleared vdd] \
    [list M22 $pfet $rst_p_w $l [at $middle $step 4] rst_n vdd rst vdd] \
    [list M24 $pfet $out_p_w $l [at $middle $step 5] rst vdd q_a vdd] \
    [list M25 $pfet $out_p_w $l [at $middle $step 6] cleared q_a q vdd]]
channel output {held cleared rst q_a q vdd side_a side_b}
row down reset [list \
    [list M10 $pfet $reset_w $l [expr {$middle - 3}] sae side_a vdd vdd] \
    [list M11 $pfet $reset_w $l [expr {$middle + 3}] sae vdd side_b vdd]]
channel reset {sae}

link out_a [expr {$middle - 1.4}] {top upper pair latch}
link out_b [expr {$middle + 1.4}] {top upper pair latch}
link side_a [expr {$middle - 4.1}] {upper tail output}
link side_b [expr {$middle + 4.1}] {upper tail output}
link sae [expr {$middle - 8.7}] {top pair reset}
link held [expr {$middle - 7.8}] {tail latch output}
link cleared [expr {$middle - 6.7}] {tail latch output}
link rst [expr {$middle + 7.6}] {tail latch output}

spine vss $::x_vss {upper pair tail}
spine vss $::x_vss_right {upper pair tail}
spine vdd $::x_vdd {top upper output}
spine dl $::x_dl pair
spine dlb $::x_dlb pair
spine q $::x_q {tail output}

finish {dl dlb sae rst_n q vdd vss}
