eupcram datasheet
=================

eupcram is a 256-bit single-port 6T SRAM macro for SKY130, organised as 64
words of 4 bits in 16 rows by 16 columns with a 4:1 column mux. Each data bit
has an integrated bit-line charge pump of two cap_mim_m3_1 capacitors. In a
recycling write the pump takes charge from the low-going data line before the
write driver grounds it, and returns it with the capacitors in series after
the write, so the precharge starts from a raised level. A recycling write
draws at most 0.7 of the bit-line charge of a full-swing write at the typical
corner. The mode pin selects recycling writes at 50 MHz or full-swing fast
writes at 100 MHz. Reads run at 100 MHz in either mode.

The macro is intended for descriptor and flow-table memories in network and
optical-link chips with narrow words. At its 16 rows the pump does not yet pay
for itself in supply charge: a recycling write at tt draws 36.9 fC less from
the bit-line supply than a fast write's 118.8 fC for each bit, and driving the
pump's share and recycle lines takes 38.4 fC (charge bench, drawn blocks
extracted, routed sequencer), so a recycling write costs about as much supply
charge as a fast write. Of the 195.0 uA that the macro draws at tt with recycling
writes and reads alternating at 50 MHz, 127.7 uA is the sequencer and its
control lines, and the four bit slices and the bit-line precharge together
take 35.3 uA (power section). The saving
grows with the bit-line capacitance, that is with the number of rows, while
the drive of the pump's lines does not depend on it.

.. image:: datasheet/pump_sheet.png
   :alt: pump schematic

.. image:: datasheet/bitcell_sheet.png
   :alt: bit cell schematic

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 200 MHz phase clock, 50 % duty cycle
   * - rst_n
     - in
     - asynchronous reset, low active: precharge on, pump cleared, word lines
       and drivers off, dout = 0, then the warm-up
   * - req
     - in
     - operation request, captured at a rising edge while ready = 1
   * - we
     - in
     - 1 write, 0 read
   * - mode
     - in
     - 1 recycling write, 0 fast write
   * - addr[5:0]
     - in
     - addr[5:2] row, addr[1:0] column
   * - din[3:0]
     - in
     - write data
   * - dout[3:0]
     - out
     - read data, held until the next read
   * - ready
     - out
     - 1 when the next rising edge accepts req
   * - vdd
     - supply
     - periphery and array
   * - vpre
     - supply
     - bit-line and data-line precharge, tied to vdd
   * - vddl
     - supply
     - sequencer logic, tied to vdd
   * - vss
     - ground
     -

The three supplies are separate pins so that the bit-line charge and the logic
current can be metered. They must be at the same voltage.

Operation
---------

All timing is derived from clk. req, we, mode, addr and din pass through
latches, and the rising edge that ends a low half with ready high captures
them (the capturing edge, E0). The req, we and mode latches are open while
clk is low and ready is high. The addr and din latches stay open through idle
periods as well and close at E0. A request while ready is low is ignored, and the inputs are held by the latches until
the operation ends. Inputs are launched most easily from flip-flops on the
falling edge of clk, which meets both the setup and the hold below. Each period after E0 is split into its high half (H) and
its low half (L). The last period of every operation accepts the next
request, so operations follow each other with no idle period.

.. list-table:: Slot timing from the capturing edge
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9 9

   * - Operation
     - Periods
     - P1.H
     - P1.L
     - P2.H
     - P2.L
     - P3.H
     - P3.L
     - P4.H
     - P4.L
   * - Recycling write (mode = 1)
     - 4
     - gap
     - share
     - gap
     - write
     - gap
     - recycle
     - gap
     - precharge
   * - Fast write (mode = 0)
     - 2
     - gap
     - write
     - gap
     - precharge
     -
     -
     -
     -
   * - Read
     - 2
     - access
     - gap
     - precharge
     - precharge
     -
     -
     -
     -
   * - Warm-up share, after reset and in each refresh
     - 2
     - gap
     - share
     - gap
     - precharge
     -
     -
     -
     -

In a share half the low-going data line (dl for din = 0, dlb for din = 1)
shares its charge with the pump capacitors in parallel. In a write half the
word line is high and the write driver pulls that line to vss. In a recycle
half the capacitors, now in series, return charge to the line. In an access
half the word line is high and the sense amplifier fires inside the pulse, and
its output latch drives dout until the next read.

Leakage drains the pump while no recycling write runs, so once in 512 clock
periods (2.6 us at 200 MHz) the sequencer clears the pump and shares it twice
with a precharged column, as after reset. ready falls as soon as a refresh is
due and stays low for five periods. A request that waits for the refresh is
taken at the first edge with ready high. The refresh counts clock periods, so
after the clock has been stopped for more than 20 us, rst_n must be pulsed
before the next recycling write.

Reset clears and warms the pump again and leaves the stored words as they
are. Hold rst_n low for at least one whole clock period with the clock
running, because the sequencer's clock gates take their enables in the first
high half of clk.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Parameter
     - Min
     - Max
     - Note
   * - clk period
     - 5 ns
     -
     - 200 MHz, every slot is one half period
   * - request setup to E0 (req, we, mode, addr, din)
     - 1.5 ns
     -
     - the latches and the decode in front of the clock gates settle before E0
   * - request hold after E0
     - 1.5 ns
     -
     - covers the sequencer's clock tree and the latch gate once routed
   * - rst_n release after the falling edge of clk
     - 0.5 ns
     - 1.5 ns
     - the release must fall in a low half
   * - read access, clk at E0 to dout at 50 %
     -
     - 2.59 ns
     - ss, 1.62 V, worst of -40, 25 and 125 C, at -40 C (2.45 ns at 125 C)
   * - recycling write, request to next request
     - 20 ns
     -
     - 50 MHz
   * - fast write or read, request to next request
     - 10 ns
     -
     - 100 MHz
   * - refresh interval
     - 512 periods
     - 519 periods
     - ready low for five periods

The read access at ss and 1.62 V is 2.626 ns at -40 C, 2.533 ns at 25 C and
2.457 ns at 125 C (``read``, drawn blocks extracted, routed sequencer). The
specification's 3 ns limit is set at 125 C, and the project's row holds the
same limit at all three temperatures. The access is longest at the cold end,
because the sense timer fires with more split than it needs when cold
(795 mV at -40 C against 513 mV at 125 C). The sweep over the supply range
(``make datasheet-sweep``) was not run on this design; its last run, on the
synthesised sequencer and the earlier sense timer, gave the longest access
at 1.62 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vdd = vpre = vddl
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 125 C
   * - dout load
     - one sky130_fd_sc_hd__dfxtp_1 and 10 fF, as every bench loads it
   * - input drive
     - sky130_fd_sc_hd__buf_2 with 100 ps edges, as every bench drives them

Electrical characteristics
--------------------------

Every figure below is from one clean run of the continuous integration on a
fresh clone of commit e8bab06 (``signoff run`` on ``signoff/eupcram.toml``,
``signoff/sequencer.toml`` for the refresh rows, ``signoff/bitslice.toml`` for
the slice row and ``signoff/bitcell.toml`` for the drawn cell's rows). It
ended SIGNOFF PASS on all four. "Drawn blocks extracted" means that the drawn
bit slice, the sixteen drawn columns (cells and column precharge) and the
drawn word-line drivers are simulated as their extractions (capacitance
only), with the decoders' gates, the sense timer and its replica as
schematics and the sequencer as the routed netlist of the stock flow: the
kit's transistor netlists of its cells, its clock buffer and the wire
capacitance of each net. The word line's run across the four bits is an 8 fF
estimate, because the array is drawn one column at a time. Limits are maxima unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 14 14 12

   * - Parameter
     - Limit
     - Result
     - Corner
     - Source
     - Bench
   * - Pattern write and read, fast writes at 100 MHz
     - 0 errors
     - 0 errors, highest unselected word line 8.7 mV
     - every corner
     - drawn blocks extracted
     - pattern_fast
   * - Pattern write and read, recycling writes at 50 MHz
     - 0 errors
     - 0 errors, highest unselected word line 6.6 mV
     - every corner
     - drawn blocks extracted
     - pattern_recycle
   * - Reads through the bit slice under mismatch
     - 0 errors
     - 0 errors in 30 samples
     - tt
     - drawn blocks extracted
     - sense
   * - Bit-line charge, recycling over fast write, typical
     - 0.7
     - 0.690 (steady 0.686)
     - tt
     - drawn blocks extracted
     - charge
   * - Bit-line charge, recycling over fast write
     - 0.8
     - 0.705
     - worst at ff
     - drawn blocks extracted
     - charge
   * - Total write charge, pump drive included (stretch)
     - 0.85
     - 1.118, not met
     - tt
     - drawn blocks extracted
     - charge
   * - Read access, clk to dout
     - 3 ns
     - 2.457 ns
     - ss, 1.62 V, 125 C
     - drawn blocks extracted
     - read
   * - Read SNM
     - 120 mV
     - 314.8 mV
     - worst at sf
     - schematic
     - snm
   * - Read SNM, mean minus 3 sigma
     - 40 mV
     - 250.0 mV
     - worst at sf, 30 samples
     - schematic
     - snm
   * - Write trip point
     - 250 mV
     - 537.6 mV
     - ss, 1.62 V, -40 C
     - schematic
     - write_trip
   * - Read SNM of the drawn cell
     - 120 mV
     - 306.0 mV
     - worst at sf
     - extracted cell
     - snm (bit cell)
   * - Write trip point of the drawn cell (project row)
     - 250 mV
     - 547.6 mV
     - ss, 1.62 V, -40 C
     - extracted cell
     - write_trip (bit cell)
   * - Average supply current, recycling writes and reads alternating at 50 MHz
     - 200 uA
     - 195.0 uA (127.7 uA on vddl)
     - tt
     - drawn blocks extracted
     - current
   * - Average supply current, fast writes and reads alternating at 50 MHz
     - 200 uA
     - 191.4 uA (119.7 uA on vddl)
     - tt
     - drawn blocks extracted
     - current_fast
   * - Standby current (stretch)
     - 5 uA
     - 0.866 uA
     - ff, 1.98 V, 125 C
     - drawn blocks extracted
     - standby
   * - Model charge ratio against the transistors
     - 10 %
     - 1.06 %
     - worst at sf
     - model and drawn blocks extracted
     - model
   * - Sequencer bench failures
     - 0
     - 0
     - none (RTL)
     - RTL with the kit's functional cell models
     - sequencer
   * - Unknown outputs after reset
     - 0
     - 0
     - none (RTL)
     - RTL with the kit's functional cell models
     - sequencer
   * - Flow routing and DRC violations
     - 0
     - 0
     - slow and fast
     - routed layout
     - flow
   * - Flow derate
     - 5 % or more
     - 5 %
     - slow and fast
     - routed layout
     - flow
   * - Worst setup slack, slow
     - 0 ns or more
     - 0.000 ns
     - ss_100C_1v60
     - routed layout
     - flow
   * - Worst hold slack, slow
     - 0 ns or more
     - 0.591 ns
     - ss_100C_1v60
     - routed layout
     - flow
   * - Worst setup slack, fast
     - 0 ns or more
     - 0.000 ns (a latch borrowing)
     - ff_n40C_1v95
     - routed layout
     - flow
   * - Worst hold slack, fast
     - 0 ns or more
     - 0.182 ns
     - ff_n40C_1v95
     - routed layout
     - flow
   * - Recycling write after 2.6 us of idle, over the write before it (project row)
     - 1.01
     - 0.998
     - worst at ff
     - drawn blocks extracted
     - pump_idle
   * - Sequencer schedule over a pump refresh (project row)
     - 0 errors
     - 0
     - tt, ss, ff
     - routed sequencer on transistors
     - ctrl_refresh
   * - Clock edges from reset release to the refresh (project row)
     - 512 to 519
     - 515
     - tt, ss, ff
     - routed sequencer on transistors
     - ctrl_refresh
   * - Read access, clk to dout, over the temperature range (project row)
     - 3 ns
     - 2.626 ns (2.533 ns at 25 C, 2.457 ns at 125 C)
     - ss, 1.62 V, worst at -40 C
     - drawn blocks extracted
     - read
   * - Average supply current, the design's own budget (project row)
     - 150 uA
     - 195.0 uA, not met
     - tt
     - drawn blocks extracted
     - current
   * - Model charge ratio (project row)
     - 0.8
     - 0.713
     - worst at ff
     - model
     - model
   * - Model charge ratio, typical (project row)
     - 0.7
     - 0.688
     - tt
     - model
     - model
   * - Bit slice alone with its four columns (slice row)
     - 0.8
     - 0.714
     - worst at ff
     - drawn blocks extracted
     - slice

The average current is met by 5.0 uA with recycling writes and by 8.6 uA
with fast writes. The read access over the whole range is
given in the timing table, from the read sweep (``make datasheet-sweep``).
Further figures of the charge bench at tt: share level 0.303 and return level
0.303 of vdd, pump nodes within -0.077 V and 0.84 V, 0.564 for the first write
after reset, 118.8 fC for a fast write, and of a recycling write's drive 19.7
fC on the share line and 18.7 fC on the recycle line. Each refresh, spread
over its interval, adds 1.42 fC a write.

Power
-----

The current bench runs recycling writes and reads alternating at 50 MHz at
tt, and the fast-write bench (``current_fast``) the same traffic with each
recycling write made a fast write and two idle periods, so that an operation
starts every 20 ns in both. Each meters every block of the macro through a
0 V source on each of its supply pins and on each of the sequencer's eight
control lines. The blocks add up to the three supplies (tt, drawn blocks
extracted, routed sequencer, clean CI run of e8bab06):

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Recycling writes
     - Fast writes
   * - sequencer, its control lines left out
     - vddl
     - 101.1 uA
     - 97.9 uA
   * - sequencer control lines: pre_n, wl_en, share, recycle, col_en, wen, rd, clear
     - vddl
     - 26.7 uA
     - 21.8 uA
   * - sense timer with its replica word line
     - vdd
     - 12.0 uA
     - 12.0 uA
   * - four bit slices (column mux, sense amplifier, write driver, pump)
     - vdd
     - 17.5 uA
     - 17.7 uA
   * - bit-line and data-line precharge
     - vpre
     - 17.8 uA
     - 22.1 uA
   * - row decoder with the word-line drivers
     - vdd
     - 11.1 uA
     - 11.1 uA
   * - column decoder
     - vdd
     - 8.5 uA
     - 8.5 uA
   * - bit cells
     - vdd
     - 0.4 uA
     - 0.4 uA
   * - total (rows ``average_current`` and ``average_current_fast``, at most 200 uA)
     -
     - 195.0 uA
     - 191.4 uA

Most of the current is the sequencer's: its clock pins and flip-flops switch
at 200 MHz whether or not an operation runs, and its lines drive the
precharge gates of the whole array and the pump's switches. The project's own
goal of 150 uA at tt is not met. Per bit and write at tt, the charge bench
gives 118.8 fC of precharge charge for a fast write and 82.0 fC for the
worst recycling one (ratio 0.690), a saving of 36.9 fC, against 19.7 fC on
the share line and 18.7 fC on the recycle line, and 1.4 fC of each write's
share of the pump refresh. The worst recycling write, all of this included,
draws 1.118 times the supply charge of a fast write (stretch row
``total_charge_ratio``, 0.85, not met). The standby current at ff, 1.98 V,
125 C is 0.87 uA (``standby``).

Curves
------

The two charge curves are from the clean CI run of a2f3e07, on the synthesised
sequencer and with windows from clock edge to clock edge; they were not drawn
again from the run of the table above, whose charge figures at tt differ from
that run's by under 0.002 in ratio.

.. image:: datasheet/charge_per_write.png
   :alt: bit-line charge per recycling write

The charge of every recycling write of the charge bench's traffic at tt,
against the mean of its four fast writes. The first write after reset and the
warm-up is the lowest, and the writes after the reads are as low as the
steady ones, because the pump keeps its charge.

.. image:: datasheet/pump_levels.png
   :alt: share and return levels over corners

The share level is where the low-going line settles in a share half, and the
return level is where the recycle half leaves it, both in the steady state of
the charge traffic.

.. image:: datasheet/snm_butterfly.png
   :alt: bit cell butterfly

The read butterfly of the bit cell at sf, its worst corner, on the schematic.
The largest square in its smaller lobe is the read SNM of 314.8 mV.

Layout
------

One bit slice (column mux, data-line precharge, sense amplifier, write driver
and pump) is drawn, 22.00 um by 93.36 um, for a bit-cell pitch of 5.5 um or
less. It has 0 DRC errors in the kit's KLayout deck and in Magic's full rules,
and its extraction matches the schematic in netgen. The column edge is on the
left, the capacitors are on the right.

.. image:: datasheet/bitslice_layout.png
   :alt: bit slice layout

The bit cell, the column precharge, the column and the word-line driver are
drawn under the kit's logic rules, each with 0 DRC errors in both rule sets
and an extraction that matches its schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - bit cell
     - 5.50 um by 1.84 um
     - 10.12 um2
   * - column precharge
     - 5.50 um by 1.94 um
     - 10.67 um2
   * - column of sixteen cells with its precharge
     - 5.50 um by 31.38 um
     - 172.65 um2
   * - word-line driver, at the row pitch
     - 4.54 um by 1.84 um
     - 8.35 um2
   * - array of sixteen columns
     - 88.0 um by 31.38 um
     - 2761 um2

The column's bit lines carry 10.2 fF of wiring each (extracted layout,
capacitance only). The cells of a column are mirrored in pairs and share
their supply rails, which a metal2 strap for each supply joins along the
column. The word lines of a whole array, four in each row of cells, are not
drawn, and their run across the four bits is an 8 fF estimate.

.. image:: datasheet/bitcell_layout.png
   :alt: bit cell layout

.. image:: datasheet/column_layout.png
   :alt: column layout, turned a quarter left with the precharge on the right

Model
-----

``rtl/eupcram_model.sv`` is the macro's real-number model for chip
simulations, with the signal pins above. It contains the sequencer itself, so
ready, the periods, the warm-up and the refresh are exact, and it gives each
write's bit-line charge as a real number. Its equations and parameters are in
the real-number model reference. It needs the kit's cell Verilog
(``primitives.v`` and ``sky130_fd_sc_hd.v`` with ``FUNCTIONAL`` defined).
