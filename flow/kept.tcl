proc kept_cells {} {
    return [get_cells {*_latch *latches* *_gate *_inverter *_driver *drivers*}]
}
