Real-number model
=================

``rtl/eupcram_model.sv`` is the macro's model for chip simulations. It has the
macro's signal ports and contains the real sequencer ``eupcram_ctrl`` (instance
``sequencer``) on the kit's cell models, so ``ready``, the operation periods,
the warm-up after reset and the pump refresh are those of the logic that is
built. The array and the bit slices are modelled from the sequencer's phase
outputs. Every figure that the model gives is a model figure, and its
parameters come from transistor runs of the extracted bit slice.

Array and reads
---------------

The array holds 64 words of 4 bits, with ``addr[5:2]`` as the row and
``addr[1:0]`` as the column of the 4:1 mux. A write stores ``d`` at ``a`` when
``wen`` rises. A read takes the word at ``a`` when ``rd`` rises at the capturing
edge and puts it on ``dout`` after ``access_ns``. ``dout`` holds its word until
the next read and is 0 while ``rst_n`` is low and after it. A reset cancels a
read in flight. The stored words are not cleared by reset, and a word never
written reads as unknown.

Pump and charge
---------------

Each bit has one state, the level x of its pump capacitors as a fraction of
vdd. The level v of the line that a write pulls low follows the phases:

=========  ===========  ==========================================
Phase      Edge         Update
=========  ===========  ==========================================
clear      ``clear``    x = 0
share      ``share``    v = s = (1 + a x) / (1 + a), x = s
write      ``wen``      v = 0, the cell takes ``d``
recycle    ``recycle``  v = r = g x, x = r / 2
precharge  ``pre_n``    supply charge Q, then v = 1
=========  ===========  ==========================================

For the ideal pump of two capacitors C on a line C_b, a = 2C/C_b and
g = 2a/(4 + a), which gives the architecture's steady state x = a/(4 + 5a). The
drawn pump returns less than that, because of the hold capacitor, the plate
parasitics and the switches, so g is taken from the transistors. The warm-up
after reset and after each refresh is the same share with no write, so its
charge counts in the running total but not as a write.

The precharge charge of a line refilled from level v is

    Q(v) = C_b vdd ((1 - v) + k (1 - v)^2 / 2)

for a line capacitance of C_b (1 + k (1 - v)), which rises towards ground
because most of the line is junctions. In a write that flips its cell the high
line also droops, because the rising storage node draws charge from it until
the falling node turns the pull-down off, and it is refilled from 1 - h. A
write's charge is therefore Q(0) + Q(1 - h_fast) for a fast write and
Q(r) + Q(1 - h_recycle) for a recycling write, with no droop term where the
cell keeps its value. The droop is smaller in a recycling write, because the
shared line is already low when the word line opens, so the cell flips sooner.
The four columns of a bit also draw from the precharge supply while they are
not written, as a current I_leak each. At ff, 1.98 V, 125 C this is leakage
through the cells and the precharge devices (56 nA). At tt and ss the charge that
the precharge gates couple back is larger, and I_leak is a little below zero
(-0.15 nA and -1.1 nA). A write of n clock periods T therefore adds
4 I_leak n T to its charge, with n = 4 for a recycling write and 2 for a fast
write. Each write's ratio is its charge over that of a fast write that flips its
cell.

Parameters
----------

The defaults are those of the model bench at tt (1.80 V, 25 C). A chip
simulation at another corner takes the figures that the bench prints there.

==================== ======= ==========================================================
Parameter            Default Meaning
==================== ======= ==========================================================
vdd                  1.8     supply (V)
pump_ratio           4.835   a, share equation
return_gain          1.018   g, return level over the capacitor level
line_ff              48.01   C_b at vdd (fF)
line_slope           0.275   k, rise of the line capacitance towards ground
flip_droop_fast      0.115   h of a fast write, fraction of vdd
flip_droop_recycle   0.093   h of a recycling write, fraction of vdd
column_leak_na       -0.15   I_leak, current of one unwritten column from the precharge supply (nA)
period_ns            5.0     T, clock period of the leakage term (ns)
access_ns            3.3     dout after the capturing edge (ns)
report_writes        0       prints one line for each bit of each write
==================== ======= ==========================================================

``access_ns`` defaults to 3.3 ns, above the slowest read access of the macro
over its range (3.07 ns at ss, 1.62 V, -40 C, extracted slice), so ``dout`` is
settled in the model no earlier than in the macro.

Charge outputs
--------------

A chip testbench can read these variables of the model instance:

======================== ===============================================================
Variable                 Content
======================== ===============================================================
``pump_level[b]``        x of bit b
``write_charge_fc[b]``   charge of bit b in the last write (fC)
``write_ratio[b]``       that charge over a fast write that flips its cell
``charge_fc``            running total of every precharge the model meters (fC)
``writes``               number of writes metered
``write_done``           event, triggered at the precharge of each write
======================== ===============================================================

With ``report_writes`` set, each bit of each write prints a line such as::

    eupcram_model: time_ns=92.500 bit=0 kind=recycle charge_fc=60.0562 ratio=0.55391

Reads are not metered.

Model bench
-----------

The ``model`` bench (``benches/model/run.py``) runs at each corner in three
steps, on the extracted bit slice and the kit's models:

#. The block deck ``benches/model/pump.sp`` drives the slice with one written
   column and three idle ones through reset, the two warm-up shares, a fast write that sets the cell, six
   recycling writes of alternating data and two fast writes. From the last
   recycling write on each line it takes the share level s, the level r and
   the high line's level at the start of precharge, and the charge from the
   precharge supplies. The fast writes give the same levels and charge.
   Then x = r/2, a = (1 - s)/(s - x), g = r/s, and h is one less the high
   line's level. The idle columns, metered together, give I_leak. The written
   column's own leakage over each write is taken off its charge, and the two
   charges that remain give C_b and k. A k outside 0 to 1 fails the bench.
#. The model runs in Icarus over the slice traffic, fed through its ports at
   200 MHz with the capturing edges of the transistor run.
#. The slice deck (``benches/slice.sp``) runs on the same traffic.

The ratio of both runs is the worst recycling write over the mean of the four
fast writes after the first recycling write.

=========================== ============================================================
Figure                      Source and content
=========================== ============================================================
ratio                       model, worst recycling write over the mean fast write
transistor_ratio            extracted slice, same definition
ratio_error_pct             model against transistors, 100 abs(model - transistor) / transistor
model_steady_ratio          model, mean of the fifth to eighth recycling writes
model_first_ratio           model, first recycling write after the warm-up
model_fast_fc               model, mean fast write (fC)
transistor_steady_ratio     extracted slice, as model_steady_ratio
transistor_first_ratio      extracted slice, as model_first_ratio
transistor_fast_fc          extracted slice, as model_fast_fc
transistor_block_ratio      extracted slice, steady write of the block deck
model_pump_ratio and others  the model's parameters from the block deck
=========================== ============================================================
