set period 5.0
set hd_lib sky130_fd_sc_hd

create_clock -name clk -period $period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# environment of the macro's own pins
set control_inputs [get_ports {rst_n req we mode addr[*] din[*]}]
set pulse_outputs [get_ports {pre_n col_en wl_en wen share recycle rd}]
set level_outputs [get_ports {a[*] d[*] ready clear}]
set_driving_cell -lib_cell ${hd_lib}__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell ${hd_lib}__buf_2 -pin X $control_inputs
set_load 0.02 [all_outputs]
set_load 0.1 [get_ports pre_n]
set_max_transition 1.5 [current_design]

# Inputs are held 1.5 ns after a rising edge and settle 1.5 ns before the next one, which
# closes the input latches that are open while clk is low. The hold covers the latch
# gate in front of the latches, the setup the latch and the decode in front of the
# clock gates' enables.
set_input_delay -clock clk -max [expr {$period - 1.5}] $control_inputs
set_input_delay -clock clk -min 1.5 $control_inputs

# rst_n is released 0.5 ns to 1.5 ns into a low half, so its removal and recovery at the
# registers are timed from there.
set_input_delay -clock clk -max [expr {$period / 2 + 1.5}] [get_ports rst_n]
set_input_delay -clock clk -min [expr {$period / 2 + 0.5}] [get_ports rst_n]

# ready and clear are used from the next rising edge on. a and d may settle 0.5 ns after
# the rising edge, because the pulses that use them reach the array later, behind the
# clock gates.
set_output_delay -clock clk -max 1.0 [get_ports {ready clear}]
set_output_delay -clock clk -max -0.5 [get_ports {a[*] d[*]}]
set_output_delay -clock clk -min 0.0 $level_outputs

# The pulses leave as ports and drive the array directly, with no register to capture
# them, so each must arrive within the half period that starts it.
set_max_delay [expr {$period / 2}] -from [get_clocks clk] -to $pulse_outputs

# Reset is asserted at any time and turns a running pulse off at once, while its release
# falls in the low half, when every enable is already low and no pulse runs.
set_false_path -from [get_ports rst_n] -to $pulse_outputs

# ripple divider, once the tree is built
proc divider_stage {bit} {
    set net [get_nets -quiet "divider\\\[$bit\\\]"]
    if {$net eq ""} {
        set net [get_nets "divider\[$bit\]"]
    }
    set driver [get_pins -of_objects $net -filter "direction == output"]
    return [get_full_name [get_cells -of_objects $driver]]
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    # The tree builder fails on a generated clock at a divider's own output, so the
    # stages get their clocks only after the tree is built.
    # Each stage's source is the pin that defines its master, because OpenSTA does not
    # finish the latency search from a register's own clock pin.
    set source [get_ports clk]
    set master clk
    set edges {1 3 5}
    set divided {}
    for {set bit 0} {$bit < 9} {incr bit} {
        set output [get_pins [divider_stage $bit]/Q]
        create_generated_clock -name divider_$bit -source $source -master_clock $master \
            -edges $edges $output
        set source $output
        set master divider_$bit
        set edges {2 4 6}
        lappend divided divider_$bit
    }

    # refresh_due is set by the last stage and reaches clk through a two-flop
    # synchroniser, its reset from clearing is released 509 periods before that stage
    # falls again, and a stage other than the first sees its first clock edge two
    # periods after rst_n is released, so the divided clocks are asynchronous to clk.
    set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks $divided]
}
