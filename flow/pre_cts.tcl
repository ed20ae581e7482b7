# The tree builder connects its buffers to the clock pins of the kept cells, which it
# refuses on a dont_touch instance, so they are released for the tree alone.
source $::env(EUPCRAM_ROOT)/flow/kept.tcl
unset_dont_touch [kept_cells]
