Sequencer flow
==============

The sequencer ``eupcram_ctrl`` is taken from its RTL to a routed layout by the
stock OpenROAD flow scripts on sky130hd, with ``flow/run_flow.sh OUT``. Every
file of a run is written under ``OUT``. The ``flow`` bench of
``signoff/eupcram.toml`` runs it in its own folder and prints its figures.
``make routed``, which ``make all`` includes, runs it in ``build/ctrl/flow``
and writes ``build/ctrl/eupcram_ctrl_routed.spice`` from the routed result.
That netlist is the sequencer of every sign-off bench.

Settings
--------

===========================  ==============================================================
Setting                      Value
===========================  ==============================================================
clock                        clk, 5 ns (200 MHz)
corners repaired             slow (ss_100C_1v60) and fast (ff_n40C_1v95)
derate                       0.95 early, 1.05 late, on cells and nets, in the SDC
``CORE_UTILIZATION``         40 %
``HOLD_SLACK_MARGIN``        0.1 ns
``SETUP_SLACK_MARGIN``       0.05 ns
``OR_SEED``                  1
``BUFFER_PORTS_ARGS``        ``-inputs``; the outputs have the RTL's own sized drivers
``CTS_ARGS``                 ``-clk_nets clk -no_insertion_delay``, clkbuf_8 only,
                             ``-apply_ndr none -delay_buffer_derate 0``; the buffers
                             are removed again in ``flow/post_cts.tcl``
``SKIP_CTS_REPAIR_TIMING``   1; timing is repaired in ``flow/post_cts.tcl``
===========================  ==============================================================

The clock tree is written in the RTL. The access gate, the or2_4 that opens
the request, write and mode latches and the and2 in front of the address and
data latches' gate take the clk pin itself, so that the word line starts as
early as the pin allows. Every other sink (eight flip-flops, the hold gate and the
clock inverter in front of the three clock-low gates) is placed behind one
kept ``sky130_fd_sc_hd__clkbuf_2``, ``clock_driver``. The stock flow always
runs the tree builder, and it buffers clk as soon as the pin has more than
one load, so ``flow/post_cts.tcl`` removes its buffers and dummy loads and
joins their loads to the net above. The builder is still limited to clk,
because by default it also takes every gated net below the clock gates (the
column, word-line and access pulses and the input latches' enables) as a
clock net of its own and puts a tree in each pulse's path.

The 48 cells that the RTL instantiates (clock buffer, input latches and their
gates, clock gates, reset gates and output drivers) are set dont_touch before
the floorplan and kept through synthesis, placement and routing. The tree
builder refuses to connect to a dont_touch instance, so the cells on clk are
released for the tree alone and set again before the repair that follows it.
The clock inverter stays dont_touch, because the stock
``repair_clock_inverters`` would otherwise clone it once for each of its
three clock gates.

Constraints
-----------

Inputs change 1.5 ns after a rising edge at the earliest and settle 1.5 ns
before the next one at the latest, driven by ``sky130_fd_sc_hd__buf_2`` as in
the benches. The hold covers the latch gate in front of the input latches,
the setup the latch and the decode in front of the clock gates' enables. rst_n is released 0.5 ns to 1.5 ns into a low half. ready and clear
are budgeted 1 ns before the next rising edge. a and d may settle up to 0.5 ns
after the rising edge, because the pulses that use them reach the array behind
the clock gates. The pulses (pre_n, col_en, wl_en, wen, share,
recycle, rd) carry the clock to the array with no register to capture them,
so each is bounded to the half period that starts it.

=======================================  ==================================================
Exception                                Reason
=======================================  ==================================================
false path from rst_n to the pulses      reset turns a running pulse off at once, and is
                                         released when no pulse runs
generated clocks ``divider_0`` to        created after the tree, because the tree builder
``divider_8`` on the divider outputs     fails on a clock at a divider's own output
divided clocks asynchronous to clk       refresh_due reaches clk through a two-flop
                                         synchroniser, and its reset and the later stages'
                                         reset release are far from their clock edges
=======================================  ==================================================

Each stage's generated clock takes as its source the pin that defines its
master (the clk port, then the previous stage's output), because OpenSTA does
not finish the latency search when the source is a register's own clock pin.

Figures
-------

The figures are read from the flow's own reports. Slacks are those of the
final routed design with the flow's extracted SPEF, timed with one corner's
Liberty at a time. The derate is measured on the first divider stage, as the
ratio of its clock-to-D delay with and without the derate.

The ``flow`` bench (``signoff sim signoff/eupcram.toml flow``) gave the
following.

======================  ==========
Figure                  Result
======================  ==========
violations              0
derate_pct              5
slow_setup_ns           0.000
slow_hold_ns            0.591
fast_setup_ns           0.000
fast_hold_ns            0.182
slow_power_uw           373
fast_power_uw           548
======================  ==========

The setup slacks of zero at both corners are input latches that borrow time.
Of the bounded pulses, pre_n is the tightest at the slow corner, 0.249 ns
inside its half period behind busy and the column gate. The routed netlist has the RTL's
cells, the repair's buffers and one capacitor to vss for each net, with the
net's total capacitance from the SPEF. Tap and fill cells are left out,
because the kit's subcircuits of them hold no device.

The routed netlist of the present tree was simulated once in each of these
benches (``signoff sim signoff/eupcram.toml BENCH``, the sense timer as it is
in the same commit).

===============  ===========  ========================================================
Bench            Corner       Result
===============  ===========  ========================================================
ctrl_smoke       tt           0 errors, clk to word line 0.332 ns, vddl 142.5 uA
pattern_fast     ss           0 errors of 32 bits
read             ss, 125 C    access 2.781 ns, word line 1.117 ns, sae 1.611 ns
current          tt           225.6 uA (limit 200), 128.5 uA of it on vddl
===============  ===========  ========================================================

ctrl_refresh was not run again on this tree; on the later routed netlist it
gave 0 errors and the refresh after 515 periods at tt, ss and ff (sequencer
configuration, clean CI run of f8c423a) and at sf and fs (one run, design
notes). The current row is not met by this netlist alone. The clock tree's share of it and the attempts that led to
the present tree are in the design notes.
