source $::env(EUPCRAM_ROOT)/flow/kept.tcl

# The tree builder buffers clk as soon as the pin has more than one load, but the kept
# clock cells are the whole tree, so its buffers and dummy loads are taken out again.
proc remove_clock_tree {} {
    set block [ord::get_db_block]
    set buffers {}
    foreach inst [$block getInsts] {
        set name [$inst getName]
        if {[string match clkload* $name]} {
            odb::dbInst_destroy $inst
        } elseif {[string match clkbuf_* $name]} {
            lappend buffers $inst
        }
    }
    foreach inst $buffers {
        set input [[$inst findITerm A] getNet]
        set output [[$inst findITerm X] getNet]
        if {[llength [$output getBTerms]] > 0} {
            error "clock tree net [$output getName] reaches a port"
        }
        odb::dbInst_destroy $inst
        foreach iterm [$output getITerms] {
            $iterm disconnect
            $iterm connect $input
        }
        odb::dbNet_destroy $output
    }
    puts "removed [llength $buffers] clock tree buffers"
}

remove_clock_tree
set_dont_touch [kept_cells]

# port budgets and divided clocks once the tree is built
set ::clock_tree_built 1
read_sdc $::env(EUPCRAM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
