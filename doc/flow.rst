Sequencer flow
==============

The sequencer ``eupcram_ctrl`` is taken from its RTL to a routed layout by the
stock OpenROAD flow scripts on sky130hd, with ``flow/run_flow.sh OUT``. Every
file of a run is written under ``OUT``. The ``flow`` bench of
``signoff/eupcram.toml`` runs it in its own folder and prints its figures.
``make routed`` runs it in ``build/ctrl/flow`` and writes
``build/ctrl/eupcram_ctrl_routed.spice`` from the routed result, for the macro
benches to be run on it with ``-D ctrl_netlist=build/ctrl/eupcram_ctrl_routed.spice``.
The sign-off benches simulate the synthesised netlist of ``make ctrl``, because
the routed clock tree takes the average current over its row (see the design
notes).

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
                             ``-apply_ndr none -delay_buffer_derate 0``
``SKIP_CTS_REPAIR_TIMING``   1; timing is repaired in ``flow/post_cts.tcl``
===========================  ==============================================================

The tree is built on clk alone. By default the tree builder also takes every
gated net below the clock gates (the column, word-line and access pulses and
the input latches' enable) as a clock net of its own and puts a tree in each
pulse's path. It also inserts delay buffers to balance the clock gates
against the registers. Both are turned off, so the tree is a root buffer and
two leaf buffers.

The 45 cells that the RTL instantiates (input latches and their gate, clock
gates, reset gates and output drivers) are set dont_touch before the
floorplan and kept through synthesis, placement and routing. The clock tree
builder refuses to connect to a dont_touch instance, so they are released for
the tree alone and set again before the repair that follows it.

Constraints
-----------

Inputs change 1.5 ns after a rising edge at the earliest and settle 1.5 ns
before the next one at the latest, driven by ``sky130_fd_sc_hd__buf_2`` as in
the benches. The hold covers the tree and the latch gate in front of the input
latches, the setup the latch and the decode in front of the clock gates'
enables. rst_n is released 0.5 ns to 1.5 ns into a low half. ready and clear
are budgeted 1 ns before the next rising edge. a and d may settle up to 0.5 ns
after the rising edge, because the pulses that use them reach the array behind
the tree and the clock gates. The pulses (pre_n, col_en, wl_en, wen, share,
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

The run of ``make routed`` gave the following (4 threads, 63 s wall and 98 s
CPU).

======================  ==========
Figure                  Result
======================  ==========
violations              0
derate_pct              5
slow_setup_ns           0.019
slow_hold_ns            0.587
fast_setup_ns           0.000
fast_hold_ns            0.180
slow_power_uw           434
fast_power_uw           633
======================  ==========

The worst slow setup path is an input latch's data through the decode to the
hold pulse's clock gate. The fast setup slack of zero is a latch that borrows
time. The routed netlist has the tree's and the repair's buffers and one
capacitor to vss for each net, with the net's total capacitance from the
SPEF. Tap and fill cells are left out, because the kit's subcircuits of them
hold no device.

The routed netlist was simulated once in each of these benches, on the RTL and
sense timer of the row given (``make routed``, then ``signoff sim`` with
``-D ctrl_netlist=build/ctrl/eupcram_ctrl_routed.spice``).

===============  ===========  ========================================================  ========
Bench            Corner       Result                                                    CPU
===============  ===========  ========================================================  ========
ctrl_smoke       tt           0 errors, clk to word line 0.527 ns, vddl 178.4 uA         2.6 min
ctrl_refresh     tt           0 errors, refresh after 515 periods                       16.0 min
pattern_fast     ss           0 errors                                                  5.7 min
read             ss, 125 C    access 2.954 ns, word line 1.471 ns, sae 1.835 ns         1.9 min
current          tt           261.9 uA (limit 200), 163.5 uA of it on vddl              5.1 min
===============  ===========  ========================================================  ========

These runs had the sense timer's buffer and sae driver at twice their present
size and rd on a buf_4, which the routed read access needs. The current row
is not met on the routed netlist, so the sign-off benches simulate the
synthesised one.
