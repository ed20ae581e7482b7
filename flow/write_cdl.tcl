read_db $::env(RESULTS)/6_final.odb

# The flow's global_connect skips dont_touch instances, which leaves the supply pins of
# the kept cells unconnected in the database.
foreach instance [[ord::get_db_block] getInsts] {
    $instance setDoNotTouch 0
}
global_connect

write_cdl -masters $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
    $::env(RESULTS)/6_final.cdl
