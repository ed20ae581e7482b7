Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a
second reading of the plan and the specification added four cases. Each finding
below names the failing case, its severity, the fix, and the bench or run that
covers it. Where the covering item is not built yet, the finding is on the
pending list (``signoff/pending``) under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pump cleared after 16 idle periods shares into empty capacitors after
       eight reads, so the next recycling write costs 0.815 of a fast write.
     - high
     - The pump is cleared only at reset and warmed by one share with a
       precharged column (two shares since the pump grew, finding 14). Every
       switch is NMOS, so leakage drains toward vss.
     - charge bench: ``ratio`` is the worst write of a traffic with writes after
       reads; ``first_ratio``, ``steady_ratio``, ``pump_min_v`` and
       ``pump_max_v`` are printed, and ``pump_idle`` covers the long idle
   * - 2
     - Free-running flip-flops at 200 MHz take about 5 uA each, so 26 of them
       push the macro past the 200 uA row.
     - high
     - Request inputs are latches gated by ``ready``. The sequencer keeps a few
       state flip-flops on its own supply pin ``vddl``. The one counter, for
       the pump refresh of finding 10, is a ripple divider, so only its first
       stage and a two-flop synchroniser run at the clock rate.
     - current bench: ``avg_ua`` and ``vddl_ua``
   * - 3
     - A registered address and a flip-flop word-line enable put read access at
       2.75 to 3.1 ns at ss, 1.62 V, 125 C.
     - high
     - Input latches are open while clk is low, so the predecode settles before
       the capturing edge. The read word line is a clock-high pulse from a kit
       clock gate.
     - read bench: ``access_ns`` with ``wordline_ns``, ``sae_ns`` and
       ``split_mv``
   * - 4
     - Phases switched on one edge overlap by the decoder delay, and the pump
       pushes its charge into an open cell or through the write driver.
     - high
     - Precharge, share, write and recycle own separate half periods with a
       half-period gap, made by kit clock-gate cells.
     - charge bench: ``gap_ns`` (2 ns wanted); pattern benches:
       ``wl_unselected_max_v`` (below 0.3 V wanted)
   * - 5
     - Half-selected columns discharge their bit lines and eat the saving.
     - medium
     - The row decoder takes all six address bits, so a word line opens only the
       four cells of its word.
     - charge bench: ``unselected_fc`` and a ratio over all four columns of the
       bit
   * - 6
     - Pump switch drive can cost more than the pump saves.
     - medium
     - Minimum NMOS switches, one line for S3 and S5, and the data select shared
       with the write driver.
     - charge bench: ``total_ratio`` (stretch row)
   * - 7
     - 256 minimum cells leak 6 to 7.5 uA at ff, 125 C against the 5 uA stretch
       row.
     - medium
     - Runs of the kit's models showed that the off pull-up pfet and the
       periphery pfets leak, not the cell NMOS. The cell pull-up is drawn at
       0.25 um length and every logic pfet is the kit's high-threshold pfet.
     - standby bench: ``ua`` at ff
   * - 8
     - Ten pattern runs with mismatch and faults overrun the CI time.
     - medium
     - The charge bench simulates one bit, the pattern uses eight words, and the
       planted fault aims at the short SNM bench.
     - CI log: minutes of the whole run
   * - 9
     - Arithmetic slip in the ratio for a = 3.
     - low
     - Corrected to 0.684.
     - none needed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - After a long idle the pump has leaked empty, and the next recycling
       write misses the charge limit. The fixed traffic pauses only for eight
       reads, so ``ratio`` does not see it.
     - high
     - Fixed. With the pump bench's write delayed, the pump keeps 0.437 of its
       level after 200 us and 0.048 after 1 ms at ff, 1.98 V, 125 C, and the
       write after 1 ms draws 1.105 times the write before it (about 0.84 for
       the macro, an estimate). Nothing shows after 5 us, so the case's few
       microseconds are too short, but the miss is real. The sequencer now
       clears the pump and shares it with a precharged column once in 512
       clock periods; ``ready`` falls while a refresh is due, so requests
       cannot hold it off. The refresh counts clock periods, so
       after a clock stop a reset does the same; it keeps the stored words.
     - ``pump_idle`` bench (row ``idle_write`` at every corner),
       ``ctrl_refresh`` bench (rows ``refresh_schedule`` and
       ``refresh_interval``); the charge bench's ``ratio`` now includes the
       write after 1 us of idle, and it prints the refresh charge
       ``refresh_fc`` and its average current ``refresh_na``
   * - 11
     - The extracted rows (charge ratio at typical, read access) pass on the
       schematic while drawn parasitics could push them over.
     - high
     - The bit slice gets a configuration of kind analog, and the charge and
       read benches take its extracted netlist once it is drawn.
     - pending keys ``extracted_charge_ratio_tt``, ``extracted_read_access`` and
       ``bitslice_layout``
   * - 12
     - Read access is simulated with the synthesised sequencer, without the
       routed clock tree and port buffers.
     - medium
     - The sign-off benches simulate the flow's routed netlist with its wire
       loads.
     - every macro bench
   * - 13
     - 56 of the 64 word lines are never selected in a transistor run, so a
       miswired final gate would pass.
     - medium
     - Fixed. Four recorded typical-corner runs write every word and read it
       back, with the low address nibble, the high one and their complements
       as data: any two words differ in one of the runs, and every cell holds
       a 0 and a 1. No row uses them, so CI leaves them out for their length;
       they are run before a release. 0 errors of 256 bits in each run.
     - benches ``all_words_low``, ``all_words_low_n``, ``all_words_high`` and
       ``all_words_high_n`` (``signoff sim``, tt, schematic); the eight-word
       pattern runs stay in CI

Review of the landed macro
--------------------------

The macro as first landed was read as netlists and waveforms of the charge
bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - charge.ratio at tt is 0.753 on the schematic against 0.7 extracted.
       The high data line droops 0.25 to 0.30 V while the cell flips, in both
       write modes (about 14 % of a fast write), and switch injection steps the
       low line by 30 to 50 mV.
     - high
     - The pump is steered through the write driver, which also removes 2 fC
       that the old stack's floating node took from the high line. C1 and C2
       grow to 8 um square with two warm-up shares, and the hold capacitor
       shrinks to 2 um square. 0.682 at tt on the schematic. The flip charge
       itself remains (design notes, charge ratio above the typical limit).
     - charge bench at tt; slice bench on the extracted slice
   * - 15
     - A 20 ps move of the precharge edge moved the ratio by 0.013.
     - medium
     - Found: the default step bound of 0.1 ns, with trapezoidal ringing at
       the switch edges. The charge benches run with a charge tolerance of
       1e-16, which agrees with 10 ps references within 0.0005 and moves 0.002
       with the same shift.
     - measurement tests of the charge script (lines settled at window ends,
       no charge in a column that no write opens); ten slice runs with the
       step, the method and the edge varied (design notes)
   * - 16
     - total_ratio 1.34: with its drive a recycling write costs more than a
       fast write, and the pump's control-line drivers are not counted.
     - medium (stretch row)
     - The pump keeps no select logic. The share, recycle and clear lines are
       metered into the bit with a quarter of each wire, and each refresh is
       spread over the recycling writes of its interval. The drive is printed
       by part (``drive_slice_fc``, ``drive_share_fc``, ``drive_recycle_fc``,
       ``refresh_per_write_fc``). The share and recycle switches are cut to
       0.84 and 0.64 um, and the stretch row stays printed as unmet.
     - charge bench ``total_ratio`` at tt
   * - 17
     - CI at its budget, set by the charge bench at sf.
     - medium
     - The charge traffic loses its 1 us idle, which ``pump_idle`` covers.
     - CI log
   * - 18
     - The bit-slice supply current alternates sign from step to step.
     - low
     - Gear integration removes the ringing but with the default step moves the
       worst write by 0.016, so it is not kept. The tight charge tolerance
       leaves the figures within 0.0005 of 10 ps runs of either method.
     - one run each of trapezoidal and gear at 10 ps, 25 ps, 50 ps and the
       default step (design notes)
   * - 19
     - The xschem leaves are device grids joined by net labels.
     - low
     - Not done yet.
     - pending

Review of the pump steering
---------------------------

The changed plan for the pump steering, the pump size and the two-share
warm-up was reviewed before it was built, by reading and hand calculation
and by small decks of the plan's devices with lumped data lines.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The plan's total ratio of 0.75 leaves out the share and recycle lines,
       which now drive every pump switch. Their gates take about 10.8 fC a
       write, so the total is about 0.92.
     - medium (stretch row)
     - The lines are metered into the bit; the switches are narrowed where the
       share still settles in 0.25 ns at ss. The figure is printed with them.
     - charge and slice benches, ``drive_share_fc`` and ``drive_recycle_fc``
   * - 21
     - The plan names no data-line precharge, so a read after a fast write
       would start from a data line at 0 V.
     - medium
     - None needed: the slice has a data-line precharge and equaliser, on in
       every precharge half, which the plan left unsaid.
     - pattern benches at every corner
   * - 22
     - cap2 is the most negative pump node when share opens, about -0.18 V at
       ff with 30 ps edges and a 2 um hold capacitor.
     - low
     - The pump node extremes include cap2 and are printed at every corner.
     - charge and slice benches, ``pump_min_v``
   * - 23
     - The refresh clears the capacitors, and leakage over 512 periods does not
       need it; each refresh discards about 87 fC a bit.
     - low
     - None. A refresh share without the clear would, repeated through a long
       idle, raise the capacitors toward vdd and the stack toward 2 vdd. The
       clear happens only at reset and once in 512 periods. Its cost is counted
       in ``total_ratio``.
     - charge bench ``refresh_fc`` and ``refresh_per_write_fc``
   * - 24
     - The figures were measured with a cell pull-down of 0.64 um, which the
       plan does not list.
     - low
     - The cell stays as it was; the figures were measured again with it.
     - charge, snm, write_trip and read benches
   * - 25
     - Refresh against requests is not stated: a refresh due inside an
       operation, and a request on the edge a refresh starts.
     - low
     - The refresh waits for the operation in progress, and ready is low from
       the period in which it is due, so no request is accepted as it starts.
     - ``ctrl_refresh`` rows ``refresh_schedule`` and ``refresh_interval``;
       the sequencer bench with its case of a request in the refresh period
       (pending)

Found sound in that review: the pump equations (a = 7 gives a steady ratio of
0.641 and 0.580 for the first write after two shares), the topology of the
parallel share and series return, the settling at ss, the node range below
vdd + 0.2 V, steer during reads, a data change between writes, a mode change
between writes and a reset in the middle of an operation.

Review of the model, the sequencer bench and the sheets
-------------------------------------------------------

A review given only the specification, the plan and the landed sources read the model, its bench, the sequencer bench, the reset test, the planted faults and the redrawn sheets, ran the model bench at ff and the sequencer bench on copies of the tree, and netlisted every sheet. The read access range was found in the datasheet sweep.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The model's block deck metered one column, while the slice run meters
       four. At ff, 1.98 V, 125 C the three idle columns draw 4.9 fC over a
       recycling write, and the fit of the line slope k took that up (0.04 at
       ff against 0.31 at tt), with nothing bounding it.
     - medium
     - The block deck carries the three idle columns on a meter of their own,
       the model adds four columns' charge over each write's periods, and a k
       outside 0 to 1 fails the bench.
     - ``model`` bench at tt, ss, ff and fs after the change (design notes)
   * - 27
     - The agreement figure is set mostly by the fit, because k is solved so
       that the model's steady write matches the block deck's, and the worst
       write is a steady one. The first write after the warm-up is not fitted.
     - low
     - The bench prints ``model_first_ratio`` beside
       ``transistor_first_ratio``. In the clean CI run the model's first write is
       lower by 2.3 % at tt, 8.1 % at ss and 10.7 % at fs. The cause is not
       traced.
     - pending ``model_first_write``
   * - 28
     - The planted pump fault was checked by one run only, and its margin is
       about 0.01.
     - low
     - The faulted model gives 0.7101 at tt against the 0.7 row (0.6846 without
       it), from a patched copy rebuilt with make cells layout. Both capacitors
       are halved, as one halved capacitor gave 0.6996 and passed.
     - [[fault]] ``pump_half_capacitors.patch`` in the sign-off run
   * - 29
     - No case holds a request across a reset or its release.
     - low
     - None yet. One directed run across a release and across a reset with a
       request standing behaved as the plan says, at both delay settings.
     - sequencer bench (not in its cases)
   * - 30
     - The sequencer bench's reference opens the input latches in three periods
       where ready is low, as the sequencer does, so the bench cannot see a
       departure from the plan there.
     - low
     - None. The design notes record the open latches as harmless, because no
       request is captured in those periods.
     - sequencer bench
   * - 31
     - The sequencer documentation put the unit delay on every latch and clock
       gate, but the kit's functional clock gates have no delay.
     - low
     - The text now says that only the input latches take the unit delay.
     - sequencer reference
   * - 32
     - The read access meets its row at ss, 1.62 V, 125 C, but was 3.10 ns at
       25 C and 3.28 ns at -40 C at ss, 1.62 V.
     - medium
     - The sense timer's replica load was removed, which gives 2.89 ns and
       3.07 ns there (2.79 ns at 125 C). The datasheet gives 3.07 ns, the
       model's access defaults to 3.3 ns, and the range is a pending row.
     - ``make datasheet-sweep``, pending ``read_access_range``

Found sound in that review: the model's equations against the plan's pump budget, parameters passed from the block run at the bench's own corner, the transistor run inside the bench on the same traffic and ratio definition, the failure paths of both benches, every case that the specification lists for the sequencer, a reset test that sees an X, all three faults applying to the current sources, and the eleven sheets, whose netlists are unchanged and whose topology reads on the sheet.

Review of the routed sequencer
------------------------------

These cases were met while the sequencer was taken through the stock flow and its routed netlist was simulated in the macro benches.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - With the stock tree settings the routed sequencer had a tree on every
       gated pulse and five buffers in front of the registers, so pre_n missed
       its half period by 0.61 ns at the slow corner and the read access at ss,
       1.62 V, 125 C was 3.807 ns.
     - high
     - The tree is built on clk alone with no delay buffers, a root and two
       leaves.
     - ``flow`` bench, ``flow_slow_setup``; ``read`` on the routed netlist
       (2.954 ns)
   * - 34
     - Behind the tree the input latches close 0.95 ns after the clock pin edge
       at the slow corner, so inputs that change 0.5 ns after the edge, as the
       benches drove them, miss hold, and the latch with the decode behind it
       needs 1.5 ns of setup.
     - high
     - The inputs have a setup and a hold of 1.5 ns each, in the SDC, the
       benches and the datasheet, and the latch gate is a kept or2_4.
     - ``flow`` bench, ``flow_slow_hold`` and ``flow_slow_setup``; every macro
       bench
   * - 35
     - The routed clock tree draws from vddl at 200 MHz what the bench's clock
       driver drew before, and the average current at tt rises to 261.9 uA
       against 200 uA.
     - high
     - Smaller tree buffers and a denser placement moved the flow's power by
       6 % at most. The tree is now one kept clkbuf_2 in the RTL, with the
       access gate and the latch gate on the clock pin, and the flow's own tree
       is removed (design notes).
     - ``current`` and ``read`` on the routed netlist, ``flow`` bench

Review of the second landing
----------------------------

The landed macro was read as netlists and run with a supply meter on each
block and at held-out crossings. These findings were carried into the work
that made the routed sequencer the signed-off netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The average current and the read access were met only on the
       synthesised sequencer. On the routed one the macro took 258.0 uA at tt
       and the read access at ss, 1.62 V was 3.136 ns at 125 C, the word line
       0.3 ns later behind the tree.
     - high
     - Every macro bench simulates the routed netlist. The clock is one kept
       clkbuf_2 with the access and latch gates on the pin: 225.6 uA before
       the timer change, word line 1.117 ns.
     - ``current`` at tt and ``read`` at ss, both on the routed netlist, in CI
   * - 37
     - The sense timer's replica cells conducted read current through each
       read's slot, 44.0 uA of the average.
     - high
     - The replica cells' bit lines are left open, and the timer discharges
       its own line through cell-sized read stacks. The macro fell from 199.0
       to 166.8 uA on the synthesised netlist.
     - ``current`` at tt, which prints every block (timer 11.9 uA, macro
       198.55 uA on the routed netlist)
   * - 38
     - At 16 rows the pump saves about 3.5 uA of bit-line current in the
       current traffic while its lines take 5.9 uA, so the datasheet's claim
       that the macro suits write-dominated chips is not shown by its figures.
     - medium
     - The current bench prints the current of every block. The datasheet is
       not yet rewritten on it.
     - ``current`` at tt; pending ``total_charge_ratio_stretch``
   * - 39
     - The read access at ss, 1.62 V was 3.073 ns at -40 C, because the timer
       fired with 1.47 V of split.
     - medium
     - The timer tracks the cell through read stacks of the cell's sizes, and
       dout is driven by the sense amplifier's output gate. On the routed
       netlist the access is 2.871, 2.780 and 2.700 ns at -40, 25 and 125 C.
     - project row ``read_access_range``
   * - 40
     - A macro run holds about 3 GB, and eight at once left 534 MB free, so the
       kernel could kill runs.
     - medium
     - The memory is the kit's binned models expanded for every transistor,
       out of the project's reach. CI sets the runs at once from the memory
       so that a quarter stays free, and prints the lowest free memory.
     - CI log, ``tools/memory_peak.py``
   * - 41
     - The slice row's pending reason started with 'tool:' although signoff
       works as described: the bit cell and word-line driver are not drawn,
       and the precharge was listed without its layout.
     - low
     - The precharge is listed with its layout in both configurations, and
       the row is listed as open drawing work.
     - ``signoff/bitslice.toml``
   * - 42
     - Build logs were committed at the root, and a hand-written Verilog
       reader made the simulated netlist.
     - low
     - The logs are removed, and the netlist comes from the flow's own
       write_cdl and SPEF through ``flow/routed_netlist.py``.
     - tree, ``make all``

Review of the third landing
---------------------------

The landed macro was read as netlists and waveforms from a clean CI run. Of
its findings, the one on CI time is entered here with the runs that cover it.
The others (43 to 49) concern the energy of each operation and the read path,
and are entered with the work that covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - The sign-off's simulations took about 184 core-minutes, and on two
       cores the lanes each had one core, so the macro's lane alone (about
       134 core-minutes) would have exceeded CI's 120 minutes.
     - high (delivery)
     - CI plans its runs from the cores in its CPU affinity and from the
       memory, and takes every configuration in turn on every core where a
       second lane would idle. The charge bench sets its cells during reset
       instead of with four fast writes, the pattern benches run with a
       relative tolerance of 2e-3, a 0.5 ns step bound and no tail after
       the last read, and the refresh bench runs on KLU with one buffer for
       its static inputs. No row, corner, sample or fault left CI. The
       simulations took 152 core-minutes on 8 cores and 164 on 2 cores, still
       above the budget of 100, and CI took 92 minutes on 2 cores against the
       project's 75 and CI's limit of 120 (pending ``ci_core_minutes``).
     - clean CI runs of 2bd9bf8 on 8 cores (26 minutes) and of 0b1bb4d
       under ``taskset -c 0,1`` (92 minutes);
       core-minutes table in the README

Review of the drawn array
-------------------------

The drawing of the bit cell, the column with its precharge and the word-line
driver turned up the faults below, each found on the layout or its extraction
before the sign-off runs. They are numbered apart from the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The four columns of a bit sit side by side and carry four different
       word lines, so a cell whose word-line strap ran to both edges would
       short the word lines of neighbouring columns.
     - high
     - The strap reaches the cell's left edge, where the driver meets it,
       and stops 0.14 um short of the right edge. Metal3 and above stay free
       over the cell for the word lines of a whole array, which is not drawn.
     - bit cell DRC and LVS (``bitcell.toml``); a 2 by 3 test array of the
       cell, outside CI, 0 DRC errors
   * - A2
     - The column precharge's nwell is on vpre and the cells' on vdd, 1.27 um
       apart at least, so a cell with its nwell near its vss edge would not
       fit over the precharge.
     - medium
     - The cell keeps its nwell 1.0 um above its vss edge, the precharge 0.3
       um below its top edge, and both ends of the column are vss edges.
     - column DRC (``bitslice.toml``)
   * - A3
     - The cells' supply rails run across one column only, so a column of
       abutted cells has eight vdd rails and nine vss rails in separate pieces.
     - high
     - A metal2 strap for each supply joins the rails between the bit lines,
       in the middle of the column, where it adds the least to the bit lines.
     - column LVS (``bitslice.toml``); bit-line wiring in the design notes
   * - A4
     - The drawn bit lines carry 10.2 fF of wiring against the 6 fF estimate,
       so the fast write grows and the charge ratio at tt rises.
     - medium
     - None needed: the ratio stays within the 0.7 row (0.690 at tt against
       0.684), and the pump was not grown.
     - charge and slice benches on the drawn column, clean CI runs of
       fa3181a and 0fd9e9c
   * - A5
     - At the 1.84 um row pitch the word-line driver's devices are folded into
       0.42 um fingers, and the extracted driver is 9 to 14 % slower than its
       schematic, which adds to the read access.
     - low
     - None needed: the read access at ss, 1.62 V, 125 C is 2.453 ns against
       the 3 ns row (2.387 ns before), and 2.587 ns at -40 C.
     - read bench on the drawn driver, clean CI run of fa3181a
   * - A6
     - The charge bench sets its cells through switches on their storage
       nodes, which the drawn column's flat extraction names xcell0_q, not
       xcell0.q, so with the old names the switches would hang on new,
       unconnected nodes.
     - high
     - The column keeps the schematic's instance names, the bench uses the
       extracted names, and a test reads them from the deck.
     - ``tests/test_charge.py``; charge bench
   * - A7
     - A slip in the column script that labels a mirrored cell's word line at
       the height of an unmirrored one leaves the port on a patch of metal
       that reaches no access gate.
     - medium
     - Planted as a fault of the layout.
     - fault ``column_unmirrored_word_labels`` (lvs, ``bitslice.toml``)
   * - A8
     - With the drawn columns at the top level of the metered harness, the
       current bench's Newton steps stopped converging at the end of reset
       under KLU, and the run did not finish within signoff's 60 minutes.
     - high
     - The current bench sets a 1 Tohm shunt from every node to ground,
       which draws well under 0.1 uA in all.
     - current bench at tt

Review of the average current with fast writes
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With fast writes at 50 MHz the macro drew 200.41 uA at tt, because
       every idle period opened all thirteen input latches.
     - high
     - The address and data latches stay open while idle and close at a
       captured request.
     - ``current_fast`` at tt
