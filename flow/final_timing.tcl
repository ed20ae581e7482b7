set corner $::env(CORNER_NAME)
set results $::env(RESULTS)
set libs [dict create \
    slow sky130_fd_sc_hd__ss_100C_1v60.lib \
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib]
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

read_liberty $lib_dir/[dict get $libs $corner]
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_power

# Derate as applied: the first divider stage's D is fed by its own Q through one
# inverter, so the ratio of its clock-to-D delay with and without the derate is the
# derate of that path.
set stage [get_cells -of_objects [get_pins -of_objects [get_nets {divider\[1\]}] -filter "direction == output"]]
set clock_pin [get_pins [get_full_name $stage]/CLK_N]
set data_pin [get_pins [get_full_name $stage]/D]

proc stage_delays {clock_pin data_pin} {
    set late [expr {[get_property $data_pin arrival_max_fall] - [get_property $clock_pin arrival_max_fall]}]
    set early [expr {[get_property $data_pin arrival_min_fall] - [get_property $clock_pin arrival_min_fall]}]
    return [list $late $early]
}

lassign [stage_delays $clock_pin $data_pin] late_derated early_derated
set_timing_derate -early 1.0
set_timing_derate -late 1.0
lassign [stage_delays $clock_pin $data_pin] late_plain early_plain
puts [format "derate late %.4f early %.4f" \
    [expr {$late_derated / $late_plain}] [expr {$early_derated / $early_plain}]]
