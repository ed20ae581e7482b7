source $::env(EUPCRAM_ROOT)/flow/kept.tcl

set kept [kept_cells]
if {[llength $kept] != 48} {
    error "expected 48 instantiated cells, found [llength $kept]"
}
set_dont_touch $kept
