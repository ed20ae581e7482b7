Sequencer testbench
===================

The sequencer (``rtl/eupcram_ctrl.sv``) is verified in Icarus Verilog inside
the real-number model of the macro, which instantiates it as ``sequencer``. The
kit cells that the sequencer instantiates are simulated from the PDK's own
Verilog models (``primitives.v`` and ``sky130_fd_sc_hd.v`` with ``FUNCTIONAL``
defined). Every run is made twice, once with the kit's unit delay of 1 ns
(``UNIT_DELAY=#1``) and once with no cell delay, so that neither an ordering
race nor a delay hides a fault. The figures of both are added. Note that the
kit's functional models put the unit delay on the input latches (dlrtn) only.
The clock gates (dlclkp) and the flip-flops of the RTL switch with no delay in
both runs.

Two tops are compiled. ``benches/sequencer/sequencer_bench.sv`` drives
operations from a case file and checks every output against a reference of
the slot schedule. ``benches/sequencer/reset_test.sv`` counts unknown outputs
through reset and the warm-up. ``benches/post/sequencer.py`` compiles and runs
both in the run folder and prints the two figures.

Sequencer bench
---------------

The clock runs at 200 MHz with rising edges every 5 ns. The bench changes its
inputs 0.2 ns after a rising edge, while the request, write and mode latches
are closed, and
samples the outputs 1.7 ns and 2.4 ns into every half period. A master that
follows the port protocol is modelled: a request is held until a rising edge
with ready high captures it, and the next request is presented at once, so it
stands on req while ready is low.

The reference holds the activity of each clock period (reset, warm-up,
refresh, idle, recycling write, fast write or read), the period within it and
the phase of each half period, as in the operation and slot tables of the
architecture. Only the last period of an activity accepts a request. The input
latches are open in the low half of that period and in the idle period
between the two warm-up shares. The address and data latches are also open in
the high half of such a period while the request latch holds 0, that is
unless the low half before it latched a request. The refresh follows the sequencer's divider.
refresh_due is set at the 512th rising edge after reset release and passes two
flip-flops, so ready is low from the period that starts at edge 514 (and every
512 edges after it). The next accepting period then becomes the refresh, which
is one period with clear high and the pump cleared, then the two-share
warm-up. Ready is low for five periods in all.

.. list-table:: Checked in every sample
   :header-rows: 1

   * - Output
     - Expected
   * - pre_n, col_en
     - 1 in gap, share, write, recycle and access halves, else 0
   * - wl_en
     - 1 in write and access halves
   * - wen, share, recycle
     - 1 in their own halves
   * - rd
     - 1 in the access half of a read
   * - clear
     - 1 during reset up to the first edge after release, and in the first period of a refresh
   * - ready (sequencer and model)
     - 1 in an accepting period with no refresh due
   * - a, d
     - the request inputs while the latches are open, else the value latched last, 0 after reset
   * - dout
     - the word of the last read from the second period of that read on, 0 after reset

The reference memory takes a write when it is captured. Reset keeps the array.
A write cut by reset before its write half leaves the old word, one cut after
it leaves the new word, and one cut inside the write half leaves the word
unknown. A case that reads a word of unknown content fails as a garbled case.

Each mismatch prints one line with its time, the output, its value, the
expected value, the activity and the case line. The run ends with
``failures = N`` only after every case line has been taken up and the last
operation has ended. A run is limited to 100000 clock periods.

Case files
----------

The cases are in ``tests/cases/sequencer/``, one file per run. Each line holds
one operation, and ``#`` starts a comment. Addresses and data are decimal or
hexadecimal with a ``0x`` prefix.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``recycle ADDR DATA``
     - recycling write (we = 1, mode = 1)
   * - ``fast ADDR DATA``
     - fast write (we = 1, mode = 0)
   * - ``read ADDR``
     - read, with mode and din set from a fixed pseudo-random sequence
   * - ``idle N``
     - no request for N periods counted from the last period of the previous operation, so that N idle periods separate the two
   * - ``until E``
     - no request until edge E − 1, so the next request is presented for capture at edge E (the first rising edge after reset release is edge 1)
   * - ``reset P [H]``
     - rst_n low for P periods from half period H (default 0), counted from the edge at which the line is taken up, which is the first period after the operation before it, or at once in a warm-up or refresh
   * - option ``stray``
     - while ready is low in the operation, req is held high with we, addr and din inverted, and it is withdrawn in the last period
   * - option ``cut H [P]``
     - rst_n low in half period H of the operation, for P periods (default 1)

A reset falls 0.4 ns into its half period and rises 1.25 ns into a low half.
An unknown word, a count out of range, an ``until`` edge already passed or a
read of an unknown word stops the run with a case error, so the bench prints
no figure.

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``writes_reads.ops``
     - fast and recycling writes read back, back-to-back operations, mode changes between writes, idle gaps
   * - ``stray.ops``
     - stray requests while ready is low in every kind of operation
   * - ``reset_cut.ops``
     - reset in each half period of every operation and of the warm-up, and a reset held for three periods
   * - ``refresh.ops``
     - requests captured at edges 510 to 516 for each kind of operation, back-to-back requests held over the refresh, and reset in each half period of the refresh

Reset test
----------

Every register starts unknown. rst_n is unknown for the first 0.5 ns and then
low for four clock periods, so that every asynchronous reset sees an edge.
During reset req is low and we, mode, addr and din are unknown. After release
the inputs are set to 0 and the clock runs idle for 530 periods, through the
warm-up and the first refresh. Every output of the sequencer (pre_n, col_en,
wl_en, wen, share, recycle, clear, rd, ready, a, d) and of the model (dout,
ready) is sampled 1.7 ns and 2.4 ns into every half period from the start, and
each unknown bit (X or Z) counts once in ``reset_unknowns``.

The kit's functional models do not mask an unknown. A latch with its gate open
passes an unknown data input, and an unknown gate gives an unknown output
unless the data equals the held value. A closed latch holds an unknown value.
A clock gate's output is the AND of its latched enable and the clock, so it is
unknown while the clock is high and the enable unknown. The share, write and
recycle gates are clocked by the inverted clock and hold an unknown enable
until the first high half of clk. Their outputs are kept at 0 through that
time by the and2 cells that gate them with rst_n, so the clock must have a high
half during reset.

Running
-------

``make sequencer`` runs both tops into ``build/sequencer/``, and
``signoff sim signoff/eupcram.toml sequencer`` runs the bench as sign-off does.
Its rows are ``sequencer_bench`` (``sequencer.failures``, at most 0) and
``sequencer_reset`` (``sequencer.reset_unknowns``, at most 0). A compile error,
a simulation that exits with an error or stops early, and a log line that the
script does not read all make the command fail with no figure. One run takes
about 5 s of CPU time.

The planted fault ``tests/faults/ctrl_ready_during_refresh.patch`` keeps ready
high while a refresh is due. The bench then counts 944 failures, all in
``refresh.ops``.
