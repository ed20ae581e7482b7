Design notes
============

Each entry is a failure met while the design was built, with its cause and
the fix that was made. Figures come from schematic runs with the kit's
models, at the corner named.

Word-line enable too slow through the column predecode
------------------------------------------------------

The word-line enable reached a word line 622 ps after ``wl_en`` at ss, 1.62 V,
125 C, against about 500 ps left for the decoder in the read budget. Each
gated column predecode line drives the third input of 16 final nor3 gates, and
a single nand2 took 300 ps to pull it down. The gated predecode now uses three
nand2 instances in parallel on each line, which gives 472 ps at that corner
and 315 ps at tt.

Cell leakage dominated by the pull-up
-------------------------------------

At ff, 1.98 V, 125 C a cell with every device at 0.15 um length leaked
15.7 nA, of which 15.4 nA went through the off pull-up, against the 5 uA
standby row for 256 cells. The pull-up is drawn at 0.25 um length, which cuts
the cell to 0.65 nA. The cell NMOS stay at minimum length for read current.

Pump output kicked below ground
-------------------------------

When clear and the share switches turned off, the floating pump output and
the C2 node were kicked to -0.15 V at tt, near the -0.2 V limit of a pump
node. A 20 fF hold capacitor from the pump output to vss brings the worst
case to -0.084 V at ff and is charge-neutral in steady state.

Share too slow with minimum switches
------------------------------------

Minimum NMOS pump switches gave a share time constant of 1.37 ns at ss
against the 0.3 ns budget. S1, S2, S4 and S5 are 0.84 um and S3 1.26 um,
which gives 0.26 ns at ss.

Sense amplifier fired before the word line
------------------------------------------

With the sense timer started straight from the access pulse ``rd``, sae rose
about 0.2 ns after ``rd`` at tt, while the decoded word line still lagged
``rd`` by about 0.4 ns. The amplifier resolved on its offset, and the fast
pattern read every word as 0 (16 errors at tt). The sense timer now starts
from a replica word line (``spice/wlreplica.spice``): the same gated
predecode with its 16 final-gate loads, one final gate, one word-line driver
and a word line loaded with four access gates. The fast pattern then read
without error, and at ss, 1.62 V, 125 C the split at sae is above 1 V.

Periphery leakage at the fast corner
------------------------------------

The first standby run drew 43.7 uA at ff, 1.98 V, 125 C, although the 256
cells leak about 0.2 uA. A run of each leaf in its idle state showed that a
word-line driver alone leaked 461 nA through its off 2.52 um output pfet, and
64 of them made up 30 uA. Every pfet of the logic leaves (inv, nand2, nor3,
wldriver, senseamp, sensetimer, the pump's select logic and the write driver)
is now the kit's high-threshold pfet, as in the kit's standard cells. The
driver then leaks 0.39 nA and the macro 0.38 uA at that corner. The decoder
delay at ss, 1.62 V, 125 C rose from 472 ps to 535 ps. The precharge and the
column mux keep the standard pfet, because they carry no leakage path in
standby and need the drive.

Slow set-up of the macro netlist
--------------------------------

A macro run spent over four minutes before its first time point with
ngspice's default sparse solver, which set up the matrix of about 4,000 kit
devices slowly. The macro benches select KLU (``.options klu``), which brought
the fast pattern run from 15 minutes to under 4 at tt.

Charge ratio above the typical limit
------------------------------------

The charge bench (``signoff sim signoff/eupcram.toml charge``, schematic)
gave a worst recycling write of 0.740 of a fast write at tt, against 0.7,
before the pump refresh, and gives 0.753 after it (see the end of this entry).
The pump itself behaves as its equations say: the steady share level is 0.314
and the return level 0.343 of vdd, close to 0.311 and 0.345 for a = 4.97. Three
other terms raise the ratio:

* The unselected line of the bit (the side that stays high) droops by about
  0.28 V in every write, fast and recycling alike. While the word line rises,
  that line discharges through the access device and the still-on pull-down of
  the cell until the cell flips. Its refill costs about 15 % of a full swing
  in both writes, so it pulls the ratio toward 1.
* The low line drops by 31 mV when the pump switch opens after the recycle
  half, from its gate charge.
* The first write after the warm-up shares into a pump slightly below its
  steady level, because the hold capacitor and the plate parasitics take part
  in the warm-up share.

Attempts, each at tt on the schematic:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst ratio
     - Steady ratio
     - Note
   * - a = 4.97 (C1, C2 6.2 um square), standard logic pfets
     - 0.721
     - 0.714
     - first write 0.642, with cells whose power-up state made some writes
       flip nothing
   * - a = 8.1 (8 um square)
     - 0.804
     - 0.727
     - the single warm-up share leaves the larger pump far below its steady
       level, so the first write is the worst
   * - a = 4.97, high-threshold logic pfets
     - 0.757
     - 0.724
     - first write the worst
   * - a = 4.97, traffic opened by four fast writes that make every later write
       flip its cell
     - 0.740
     - 0.727
     - every write flips, as the reference writes do

The droop of the unselected line is the largest term. It is the charge that
the flipping cell takes from its high bit line: the access device charges the
rising storage node from the line, and the line feeds the still-on pull-down
until the falling node turns it off. A bit slice bench (``slice``: the slice
with its four columns, driven with the sequencer's phases through kit
buffers) reproduces the macro's figure (0.738 against 0.753), runs in about a
minute, and carries the next attempts, each at tt on the schematic:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst ratio
     - Steady ratio
     - Note
   * - old pump, slice bench
     - 0.738
     - 0.724
     - the select logic draws 32 to 43 fC of the slice supply a write
   * - pump steered through the write driver (below)
     - 0.706
     - 0.698
     - the write driver's floating stack node no longer takes 2 fC from the
       high line when wen rises
   * - and C1, C2 8 um square
     - 0.752
     - 0.695
     - one warm-up share leaves the larger pump cold
   * - and two warm-up shares
     - 0.693
     - 0.689
     - first write 0.652
   * - and C1, C2 10 um square, three warm-up shares
     - 0.693
     - 0.687
     - the share level falls as a grows, so the return gains little
   * - 8 um, two shares, hold capacitor 2 um square
     - 0.686
     - 0.684
     - with the tight charge tolerance of the next entry; cap2 reaches
       -0.13 V at tt
   * - and cell pull-down 0.64 um
     - 0.681
     - 0.678
     - not kept, because it lowers the read current where read access has
       0.5 ns of margin
   * - cell pull-up 0.84 um wide, or 0.35 um long
     - 0.720, 0.703
     - 0.716, 0.699
     - a stronger pull-up slows the falling node, so the crowbar lasts longer

The design keeps the steered pump with C1 and C2 8 um square, a 2 um hold
capacitor and two warm-up shares, with the cell unchanged. The charge bench
then gives 0.682 at tt (steady 0.681, first write 0.635) on the schematic
with the 8 fF data-line estimates. The 0.66 that would leave 0.04 for the
drawn wiring is not reached. What remains above the pump's own 1 - r is the
flip charge of the high line, about 0.15 V on 37 fF (5.5 fC, 8 % of a fast
write) in both modes, and the injection of the share and recycle switches,
which moves out and cap2 by 50 to 90 mV when they open.

Pump steering through the write driver
--------------------------------------

The pump had its own select logic, a NOR of share and recycle and a pair of
gates that chose dl or dlb from d, which drew 32 to 43 fC of the slice supply
in every recycling write, against 64 fC for a fast write's lines, so the total
with the drive was 1.35 times a fast write. The write driver now joins the
line that a write pulls low to one node, steer, through two data-selected
NMOS devices, and grounds steer through a third device gated by wen. The pump
shares and returns through steer with switches driven straight by the share
and recycle lines and keeps no logic and no vdd. The floating middle node of
the old stack on the unselected side, which took about 2 fC from the high
line when wen rose, is gone as well. The change was reviewed before it was
built (design review, review of the pump steering).

Charge figures that moved with the time step
--------------------------------------------

A 20 ps shift of the precharge edges moved the charge ratio by 0.013 in the
macro and by 0.005 to 0.007 in the slice bench (first write 0.015). The lines
settle well inside their windows, and a column that no write opens draws no
charge, so neither an unsettled line nor a window that meters part of
another write is the cause. The default step bound of 0.1 ns is: the
trapezoidal rule rings at the switch edges (the slice supply current
alternates sign from step to step), and the charge integrated over a
window depends on where the steps fall. With a 10 ps bound, trapezoidal
and gear integration agree within 0.0014 and the 20 ps shift moves the ratio
by less than 0.0001. Gear with the default bound moved the worst write from
0.706 to 0.722, so it is no fix by itself. A charge tolerance of 1e-16
(``.options chgtol=1e-16``) gives 0.7080 against 0.7076 for the 10 ps
references, at about twice the time of the default run and a third of the
10 ps one, and the 20 ps shift then moves it by 0.002. The slice and charge
benches use it. A tolerance of 1e-15 is only 10 % faster and 0.004 off.

The charge measurement checks this from now on: every line must be within
5 mV of vdd at both ends of each window, and a column that no write opens
may draw at most 0.5 fC in a window beyond its median in windows of the same
kind. The median is needed because the columns leak at the hot corners (70
to 140 nA a column at fs and ff), which precharge replaces, and more so in
the short fast-write windows, whose precharge half is a larger share. That
leakage is real bit-line charge, and a recycling write's window holds twice
as much of it as a fast write's, so the ratio at ff and fs is 0.02 to 0.04
higher than at the cold corners.

Input latches open between the two warm-up shares
-------------------------------------------------

With two warm-up shares, the sequencer is idle for one period between them,
and the input latches open in its low half. The sequencer schedule check of
``ctrl_smoke`` first expected the address and data of the warm-up to stay at
zero, as after one share, and counted 20 errors after the mid-write reset,
where the inputs still held the cut write's word. The latched word is
harmless (ready is low, and the second share may use either precharged line),
so the check now leaves address and data unchecked from that low half on.

Pump drained by leakage during a long idle
------------------------------------------

The plan clears the pump only at reset and warms it with one share, so a long
idle leaves it to leakage. The pump bench with its sixth recycling write
delayed (``signoff sim signoff/eupcram.toml pump_idle --corner ff --at
idle=200u,1m``, schematic) shows that at ff, 1.98 V, 125 C C1 keeps 0.437 of
its level after 200 us and 0.048 after 1 ms, and the write after the idle
draws 1.048 and 1.105 times the charge of the write of the same data before
it. The macro's steady ratio of 0.758 at ff times 1.105 gives about 0.84 for
a write after 1 ms of idle, over the 0.8 limit; that is an estimate, as no
macro run idles that long. After 1 us the loss does not
show (the charge bench's ``cold_ratio`` of that time), which is why the
traffic of the charge bench did not find it.

The fix is a refresh in the sequencer: a ripple divider counts 512 clock
periods (2.6 us at 200 MHz), and the sequencer then clears the pump and warms
it with a precharged column, as after reset. A first version waited
for an idle period with no request, so back-to-back reads could hold the
refresh off for ever; now ``ready`` falls as soon as the refresh is due, the
refresh starts in the next idle period, and ``ready`` is low for three
periods in all (five since the warm-up shares twice). The interval is longer than every macro bench, so none of
them meets a refresh; the ``ctrl_refresh`` bench runs the sequencer alone
over one interval. After one whole interval and the longest wait, 2.6 us, a
write costs at most 0.9998 of the one before it at every corner
(``pump_idle``, schematic); after 20 us 1.003 and after 50 us 1.010 at ff
(``--at idle=20u,50u``), which sets the 20 us clock stop after which the
datasheet asks for a reset.

The divider and its synchroniser cost logic supply current: the
``ctrl_smoke`` bench at tt draws 106.6 uA on vddl over its recycling write and
the read after it, against 92.7 uA without them.

Refresh bench miscounting with a coarse step
--------------------------------------------

To save time the ``ctrl_refresh`` bench was first given a 1 ns step bound
between clock edges. In the CI run with it the sequencer showed no refresh at
tt and one at edge 379 at ss, while the same netlist with a 0.2 ns bound gives
edge 515 at every corner, and a 0.2 ns run of tt and ss repeated that. A
0.5 ns bound failed in the same way at ss and fs; a run at fs with the
divider's nodes saved showed its sixth stage missing the fall that the 512th
edge should ripple into it, which the same run with 0.2 ns did not. The likely
cause is the simulator's charge tolerance, which is larger than the charge of
a flip-flop's inner nodes, so that a long step resolves a latch the wrong way;
with the finer step the divider counts right at every corner run. The bench
keeps the 0.2 ns bound (the macro benches run at 0.1 ns). A run with a
tighter charge tolerance and the 1 ns bound also gave 515 at tt, but took
longer than the 0.2 ns one.

Pump capacitors too close to other metal3
-----------------------------------------

The first drawn pump placed C1 and C2 0.6 um apart and took each top plate
to metal3 through a via 0.45 um above the bottom plates. The kit's deck
reported capm.2b (bottom plates closer than 1.2 um) and capm.2b_a (a bottom
plate closer than 1.2 um to other metal3), and Magic's full rules reported
capm.11 (a capacitor closer than 1.34 um to unrelated metal3). The plates are
now 1.2 um apart side by side and 1.4 um above C3. Every connection near the
capacitors runs on metal4 from the plates or the bottom-plate vias up to a
transfer level 1.5 um above the plates, where it drops to metal3. d and q pass
the capacitors on metal4 for the same reason.

Via pads of one net too close on a track
----------------------------------------

Where both diffusions of a device go to the same track (the shorted dummies,
for example), the two via pads were 0.12 um apart, and two body stubs of
neighbouring devices put via cuts 0.15 um apart. The deck reported m1.2 and
via.2. Stubs that meet a track less than 0.5 um apart now share one metal1
bar, with a via only where it is 0.34 um or more from the last one.

Lone spine pads below the metal3 area
-------------------------------------

A leaf whose net meets a spine on one track only left a 0.34 um square of
metal3 there, which failed met3.6 (0.24 um2) when the leaf was checked on its
own. The leaves draw each spine pad 0.74 um tall and join their own taps of a
spine, so every leaf passes DRC and LVS by itself as well as in the slice.

Leaves placed 13.79 um too high
-------------------------------

The slice top first placed every leaf one leaf height off, because Magic
reads the FIXED_BBOX property in lambda (10 nm), while the scripts had written
it on the 5 nm internal grid, so the frame that getcell aligned was twice the
leaf. The property is now written in lambda. Magic also reloads an existing
.mag file of the same name before a script paints into it, so each script
deletes its own cell first.

Data lines heavier than the estimate
------------------------------------

The extracted slice gives 29.4 fF of wiring on dl and 29.7 fF on dlb, against
the 8 fF that the schematic assumed. About 10 fF of each is in the column mux
(a 15 um track and the pass gates' stubs, with about 1 fF of coupling to each
bit line), and most of the rest is the metal3 spine that joins the leaves over
about 80 um. Putting the pump's charge switches above its select logic
shortened the spines and gave 26.7 fF, but lengthened the capacitor wiring,
which added 4.2 fF on the pump output, 2.5 fF on cap1 and 1.5 fF on cap2.
The switches stay next to the capacitors, because parasitics on the pump
nodes cost charge in both phases. The larger data-line load lowers the
pump's capacitance ratio, so the slice bench must show whether the ratio
stays within 0.8 at every corner. Since the pump lost its select logic, the
data lines end at the write driver, and the redrawn slice gives 23.7 fF on dl
and 24.1 fF on dlb.

Spine ends too close to the larger capacitors
---------------------------------------------

The 8 um capacitors made the slice 22 um wide, with the outer edges of C1's
and C2's bottom plates 0.84 um from the slice edges. The d and q spines end
0.37 um below the transfer level, and with that level 1.5 um above the plates
the kit's deck reported capm.2b_a at the outer corners of both plates, where
the spine ends came within 1.2 um of them. The transfer level is now 1.7 um
above the plates. C1 and C2 are 0.6 um apart, because their bottom-plate vias
face each other and capm.2b measures from the MIM area grown by 0.14 um, which
leaves 3.6 um between the two.

Sense amplifier wiring grew with its resized devices
----------------------------------------------------

After the sense amplifier was resized (tail 4 um, input halves 1.5 um,
latch and output stages doubled), LVS of the slice failed on every resized
device until ``layout/senseamp.tcl`` drew the new widths. With the widths
alone redrawn, the extracted wiring of the inner nodes rose by 1 to 2 fF
(out_b 19.1 fF, side_a 14.4 fF, cleared 15.4 fF), because the taller rows
lengthened the metal3 links, and the links of out_a and side_a (and of held,
cleared and rst) ran only 0.36 um apart, with out_a 0.56 um from the vdd
spine. The tail is now split into two halves, the links of side_a and side_b
sit between the vss and data-line spines, out_a and out_b lie midway between
the data lines and vdd, and rst is linked on the right, next to the devices
it drives. out_a and out_b came to 16.8 fF and 17.4 fF, cleared to 13.7 fF
and rst to 7.1 fF.

Read access with the drawn slice
--------------------------------

With the slice simulated as its extraction, the read at ss, 1.62 V, 125 C took
4.00 ns from the clock pin to dout (``signoff sim signoff/eupcram.toml read
--corner ss --at temp=125``), against 2.52 ns on the schematic and the 3 ns
row. The word line was as fast as before (1.14 ns); sae came 0.33 ns later,
because the drawn sae line of each slice carries 14 fF, and the sense
amplifier then took 1.87 ns to dout instead of 0.71, because its latch nodes
carry 10 to 17 fF of wiring each against 1 to 2 fF of devices. A schematic
stand-in with those wiring loads added as capacitors gave 3.70 ns against 3.69
for the extraction and carried the sizing runs:

.. list-table::
   :header-rows: 1

   * - Change
     - Access at ss, 125 C
   * - sae driver 4.2 and 2.1 um, extracted slice
     - 3.69 ns
   * - and cross-coupled pairs 2 um, tail 3 um (stand-in)
     - 3.61 ns
   * - and the output latch and nor doubled (stand-in)
     - 3.25 ns
   * - and input pair 2 um (stand-in)
     - 3.09 ns
   * - and input pair 3 um, tail 4 um, replica twice the cell (stand-in)
     - 2.94 ns
   * - the same drawn, extracted slice
     - 3.00 ns
   * - and replica four times the cell, replica capacitor 1 um square
     - 2.95 ns

The sense amplifier keeps the last sizes, drawn, and the sense timer the
faster replica. sae still fires after more than 1.1 V of split, so the timer
has room to fire earlier, but its fixed stages, not the replica, now set its
delay. The larger amplifier and sae driver raise the average current at tt to
194.7 uA against the 200 uA row.

Model charge with one line capacitance
--------------------------------------

The first model took C_b and a single flip charge of the high line from the
charges of the block deck's recycling and fast writes (``model`` bench, tt,
extracted slice). That gave C_b = 62.3 fF and a flip charge of -3.7 fC,
although the high line visibly droops by about 0.2 V in every write. Two
terms were missing. The high line droops less in a recycling write (0.17 V
against 0.21 V at the start of precharge), because the shared line is already
low when the word line opens, and the line capacitance rises towards ground,
so a refill from the return level costs less per volt than one from 0 V. The
model now takes each write's droop from the levels at the start of precharge
and a line capacitance of C_b (1 + k (1 - v)), fitted to both charges, which
gives C_b = 47.3 fF and k = 0.31 at tt.

Model slope taking up the idle columns
--------------------------------------

The block deck of the model bench first had one column, with the other three
mux inputs on a precharge device and 6 fF each. The transistor run of the
slice meters four real columns, and at ff, 1.98 V, 125 C each unwritten column
draws 56 nA, about 4.5 fC over a recycling write. The fit of k took that charge
up, so k fell from 0.27 at tt to 0.04 at ff, and nothing bounded it. The block
deck now carries the three idle columns, metered together, the model adds the
charge of four columns over each write's periods, and a k outside 0 to 1 fails
the bench. At ff the model's ratio then moved from 0.6936 to 0.7066 against
0.7069 on the transistors, and its first write from 0.560 to 0.575 against
0.576 (``model`` bench, extracted slice). At tt and ss the unwritten columns
draw slightly less than nothing over a write, because the precharge gates
couple charge back, and the model keeps that sign.

Clock tree refused the kept cells
---------------------------------

The first run of the stock flow stopped in the clock tree step with ODB-0370,
because the cells that the RTL instantiates were set dont_touch before the
floorplan and the tree builder could not connect its buffers to their clock
pins. They are now released before the tree and set dont_touch again after it.
The repair after the tree then stopped with ODB-0445, which the tree's
``-apply_ndr none`` avoids.

Divider clocks that never finished timing
-----------------------------------------

A generated clock on the first divider output, with the register's own clock
pin as its source, left OpenSTA searching for minutes without a result. Each
stage's clock now takes the pin that defines its master as its source (the
clk port for the first stage, the previous stage's output for the others),
and timing finishes in under a second.

Kept cells without supplies in the routed netlist
-------------------------------------------------

``write_cdl`` on the final database left the supply pins of every kept cell
unconnected, because the flow's ``global_connect`` skips dont_touch
instances. ``flow/write_cdl.tcl`` clears dont_touch and connects the supplies
again before the netlist is written.

Clock trees on the gated pulses
-------------------------------

With the tree builder's defaults the routed sequencer had 20 clkbuf_8, five
levels between clk and the registers and a tree of its own on each gated net
(the column, access and input-latch enables). At the slow corner the busy
register's clock came 1.24 ns late, so pre_n missed its half period by
0.61 ns, and the input latches closed 1.3 ns after the edge, a hold miss of
1.03 ns. The read access at ss, 1.62 V, 125 C was 3.807 ns (``read``, routed
netlist). The tree is now built on clk alone with no delay buffers, a root and
two leaves.

Latch gate and input timing behind the tree
-------------------------------------------

Behind the tree the synthesised or3_1 that opens the thirteen input latches
took 0.78 ns to fall at the slow corner, and the latch opened too late for the
clock gates' enables (slow setup -0.67 ns). A kept or3_4 was still 0.93 ns,
because of its three-high stack, and a kept or2_4 of clk and busy or clearing
takes 0.54 ns. The latches also close 0.95 ns after the pin edge at the slow
corner, behind the tree and the gate, so inputs that change 0.5 ns after the
edge missed hold by 0.23 ns, and the input latch with the decode behind it
needs 1.5 ns of setup (-0.18 ns with 1 ns). The macro's inputs now have a
setup and a hold of 1.5 ns each, the benches change their inputs 1.5 ns after
the edge, and rst_n is released 0.5 ns to 1.5 ns into a low half. The flow
then meets every slack (``flow`` bench: slow setup 0.019 ns, slow hold
0.587 ns).

Routed sequencer over the current row
-------------------------------------

On the routed netlist the read access at ss, 1.62 V, 125 C was 3.278 ns with
the word line at 1.463 ns, because the tree adds two buffers in front of the
access gate. The sense timer fired with 1.18 V of split, so its replica load
was removed and its buffer and sae driver were enlarged, and the access fell
to 2.954 ns, with sae 0.36 ns after the word line and 693 mV of split. The
average current at tt, though, rose from 194.7 uA to 261.9 uA, 163.5 uA of it on
vddl (``current``, routed netlist). The tree's three clkbuf_8, the wire of
the clock net and the clock pins of fourteen sinks, which the bench's own
clock driver charged before, now draw from vddl at 200 MHz. Smaller tree
buffers (clkbuf_4, and clkbuf_2 with a root clkbuf_4) and a denser placement
(60 % utilisation, density 0.8) moved the flow's power estimate at the slow
corner only from 434 uW to 410 uW to 441 uW, because the sinks' own clock
power dominates. The sign-off benches therefore simulate the synthesised
netlist, and the routed one stays on the pending list with its figures.

On the synthesised netlist the larger timer and a buf_4 rd driver gave
2.641 ns and 200.48 uA, a timer driver of 6.3 um and a buf_2 rd driver
2.687 ns and 199.94 uA, and the timer's own sizes with only the replica load
removed 2.787 ns and 199.03 uA (``read`` at ss, 125 C and ``current`` at tt).
The last is kept. The kept or2_4 latch gate, which the flow needs, costs
3.1 uA on vddl against the synthesised or3_1, and a kept or2_2 missed the slow
setup by 0.30 ns.

Memory of a macro run
---------------------

A macro run held 2.96 GB on the synthesised sequencer and 3.06 GB on the
routed one (``read`` at tt, peak resident size), and eight of them at once
left 534 MB of the 24 GB machine free. The memory is live data, not freed
heap: ``malloc_trim`` called into a running macro run released about 1 MB.
It grows with the number of kit transistors, at about 0.7 MB each (4,200 in
the macro, of which 1,169 are the synthesised sequencer, 1,584 the array and
756 the row decoder). The kit's ``sky130_fd_pr__nfet_01v8`` subcircuit holds
48 binned model cards (5,329 lines), and ngspice expands that subcircuit once
for every instance. In the hs compatibility mode that the sign-off runs use,
ngspice keeps only the card that fits each device in the expanded deck, but
the memory stays held. An operating point of 800 such nfets alone took
640 MB, against 54 MB with a copy of the subcircuit that holds only the one
card those devices use (the copy was a diagnosis in a scratch folder, and no
bench uses it, because the kit's models are the ones signoff supplies).

No setting within the project's reach lowers the memory of a run, so CI sets
the number of runs at once from the machine's memory (``tools/signoff_jobs.py``):
at 3.1 GB a run and 1.5 GB for the rest, a quarter of the memory stays free,
which gives five runs on the 24 GB machine. CI samples the available memory
every 5 s and prints the lowest.

Clock tree of the routed sequencer
----------------------------------

Once the sign-off benches took the routed sequencer, the tree that the stock
flow built on clk set both the current and the read access. The tree builder
put a clkbuf_8 root, two clkbuf_8 leaves and a clkinv_4 dummy load on clk,
and the stock ``repair_clock_inverters`` cloned the clock inverter once for
each of its three clock gates. All of it switched from vddl at 200 MHz,
together with the clock pins that the bench's clock driver had charged on the
synthesised netlist. The macro drew 258.0 uA at tt, 161.0 uA of it on
vddl, against the 200 uA row, and the word line rose 1.456 ns after the clock
pin at ss, 1.62 V, 125 C, which took the read access to 3.136 ns against 3 ns.

Smaller tree buffers (clkbuf_2, or clkbuf_4 with sink clustering, each
without the dummy load) still gave a root and two leaves, because the
builder always adds one level below its root. The tree is therefore written
in the RTL as one kept ``clock_driver``. A clkbuf_4 as the only load on clk,
which the builder then leaves alone, took vddl down by 23.8 uA, but its
0.4 ns at the slow corner left the read access at 3.053 ns. With the access
gate alone on the pin, the input latches opened too late behind the buffer
for the access gate's enable (slow setup -0.18 ns, with the builder's tree
still in front of both). With every sink on the pin and no buffer at all,
the slow setup missed by 0.086 ns. The access gate and the latch gate now
both take the pin, the other sinks hang on a kept clkbuf_2,
``flow/post_cts.tcl`` removes the buffers that the builder puts on clk, and
the clock inverter stays dont_touch through the tree step, so that it is not
cloned.

A kept clock gate in front of the state registers, open whenever a request
could arrive, was tried as well. With busy behind it, pre_n missed its half
period by 0.025 ns at the slow corner, and with busy on the free clock the
share gate's enable through step missed by 0.028 ns. Where the repair closed
timing, the gate still cost 6.8 uA on vddl, because the gate itself is clocked
in every period and the four registers behind it idle for only part of the
traffic. It is not used.

The current is from ``signoff sim signoff/eupcram.toml current --corner tt``,
the word line and access from ``signoff sim signoff/eupcram.toml read
--corner ss --at temp=125``, and the power and slacks from the flow's reports
(slow corner), each on the routed netlist of the tree named.

===========================================================  =====  =======  =====  =============  =========  ======
Tree                                                         vddl   Average  Power  Slow setup,    Word line  Access
                                                             (uA)   (uA)     (uW)   hold (ns)      (ns)       (ns)
===========================================================  =====  =======  =====  =============  =========  ======
stock: three clkbuf_8, clkinv_4 dummy load                   161.0  258.0    433    0.030, 0.589   1.456      3.136
stock: three clkbuf_2, no dummy load                         --     --       391    0.021, 0.589   --         --
stock: three clkbuf_4, sink clustering                       --     --       399    0.045, 0.589   --         --
kept clkbuf_2 behind the stock tree, access gate on the pin  --     --       443    -0.199, 0.268  --         --
kept clkbuf_4, the only load on clk                          137.2  234.2    382    0.000, 0.589   1.399      3.053
kept clkbuf_4, state gate                                    --     --       394    -0.025, 0.592  --         --
kept clkbuf_4, state gate, busy free                         --     --       397    -0.028, 0.590  --         --
no buffer, every sink on the pin                             --     --       348    -0.086, 0.589  --         --
kept clkbuf_2, two gates on the pin, state gate              135.4  232.8    395    0.000, 0.592   1.141      2.807
kept clkbuf_2, two gates on the pin                          128.5  225.6    370    0.000, 0.594   1.117      2.781
===========================================================  =====  =======  =====  =============  =========  ======

The last row is kept. Rows without a current or an access failed the flow's
slacks or kept the builder's three buffers, so they were not simulated. The
synthesised netlist gave 199.0 uA with the bench's clock driver charging every
clock pin. On the routed netlist the clkbuf_2 and the ten clock pins behind
it draw from vddl instead, and the flow's repair adds buffers on busy, step
and writing and about 210 fF of wire.

Sense timer without a DC path
-----------------------------

The replica word line loaded go with four bit cells whose bit lines were tied
to vdd, so each of them drew its read current for as long as go was high. The
sense timer with that replica took 44.0 uA of the average current at tt,
against 10.8 uA with the replica cells' bit lines floating. The replica line
of the timer was pulled down by two stacks of four times the cell's width at
0.25 um length with no added load, so it fell within tens of picoseconds, and
the trip inverter, buffer and sae driver behind it set the delay. Their hvt
pull-ups are slower at -40 C than at 125 C while the cell's read current is
larger, so at ss, 1.62 V sae came 0.68 ns after the word line at -40 C with
1.50 V of bit-line split, against 0.53 ns and 0.94 V at 125 C. On the routed
sequencer the access was 3.385 ns at -40 C and 3.136 ns at 125 C (``read``,
extracted slice, routed sequencer), and the sense amplifier took 0.95 ns from
sae to its output and the word-line driver at dout another 0.26 ns.

The replica now holds two cells, each with its bit lines on nodes of its own,
and the timer's four read stacks put the access gates of two more cells on go.
Each stack has the cell's own access and pull-down sizes, and the four pull a
replica line with a 2 um square MIM capacitor, so the replica delay follows
the cell's read current over corner and temperature. The trip inverter has a
regular-vt pull-up of 1.68 um, the buffer a 4.2 um pull-down and the sae
driver a 12.6 um pull-up. The sense amplifier's output nor drives dout
directly, since its pull-up was sized for a flop and 10 fF, and the word-line
driver behind it was removed (also from the charge bench's copy of the bit).

Read access at ss, 1.62 V (``read``, extracted slice, routed sequencer) and
average current at tt (``current``, routed sequencer):

.. list-table::
   :header-rows: 1

   * - Timer and output
     - -40 C
     - 25 C
     - 125 C
     - Split at sae, -40 C and 125 C
     - Current at tt
   * - replica cells on vdd, timer as before, word-line driver at dout
     - 3.385 ns
     - not run
     - 3.136 ns
     - 1501 mV, 945 mV
     - not run
   * - open replica bit lines, four cell-sized stacks and the MIM load, hvt
       trip inverter, buffer pull-down 2.1 um, driver pull-up 12.6 um
     - 3.074 ns
     - not run
     - not run
     - 1161 mV
     - not run
   * - the same, dout from the sense amplifier
     - 2.902 ns
     - not run
     - not run
     - 1161 mV
     - not run
   * - two replica cells and the stacks on go, regular-vt trip pull-up,
       buffer pull-down 4.2 um (kept)
     - 2.871 ns
     - 2.780 ns
     - 2.700 ns
     - 1092 mV, 576 mV
     - 225.8 uA
   * - and a regular-vt sae driver pull-up
     - 2.821 ns
     - not run
     - not run
     - 1003 mV
     - not run

With the kept timer the average current at tt is 166.8 uA on the synthesised
sequencer, against 199.0 uA before. sae now comes 0.41 ns after the word line
at -40 C and 0.31 ns at 125 C (ss, 1.62 V, routed sequencer). The split at sae
still grows towards the cold end, because the hvt pull-ups of the buffer and
sae driver, not the replica stacks, set most of the timer's delay. A
regular-vt driver pull-up took 31 ps off sae at -40 C, but it was not kept,
because a pull-up of 12.6 um at regular threshold leaks far more at the
standby corner, and it was run at no other temperature or corner. The split
exceeds the 100 mV that the sense amplifier needs at every corner (``read``,
extracted slice, routed sequencer, 1.62 V at ss and the corner's own supply
elsewhere):

.. list-table::
   :header-rows: 1

   * - Corner
     - Split at -40 C
     - Split at 25 C
     - Split at 125 C
     - Longest access
   * - tt
     - 1019 mV
     - 821 mV
     - 699 mV
     - 1.826 ns
   * - ss
     - 1092 mV
     - 733 mV
     - 576 mV
     - 2.871 ns
   * - ff
     - 1156 mV
     - 952 mV
     - 893 mV
     - 1.471 ns
   * - sf
     - 1311 mV
     - 1115 mV
     - 887 mV
     - 2.415 ns
   * - fs
     - 670 mV
     - 570 mV
     - 464 mV
     - 2.273 ns

On the synthesised sequencer the access at ss, 1.62 V, -40 C is 2.543 ns. The
fast pattern reads without error at tt and ss (``pattern_fast``, routed
sequencer), and the sense bench reads every one of its 30 mismatch samples at
tt with 486 mV to 719 mV of split at sae. The project's row
``read_access_range`` holds the access at ss, 1.62 V to 3 ns at -40, 25 and
125 C. The standby current at the fast corner rose from 0.445 uA to
0.765 uA (``standby``, ff, synthesised sequencer). The trip inverter's
regular-vt pull-up, off while the macro idles, is the likely path, but the
rise was not split between the changed devices.

Block meters and the routed sequencer
-------------------------------------

The current bench meters each block of the macro through a 0 V source on
every supply pin and on each of the sequencer's eight control lines (57
sources). On the synthesised sequencer the metered run gave the supplies of
the unmetered deck (199.03 uA in all, 102.09 uA on vddl, 16.554 uA on vpre and
80.384 uA against 80.385 uA on vdd) with the same 2768 time points, and took
10.8 min against 7.2 min on a loaded machine (``current`` and an unmetered
copy of the deck at tt, synthesised sequencer).

On the routed sequencer the metered run did not finish within the bench's
30 minutes. The unmetered copy of the deck took 12 min and gave 258.03 uA
(161.03 uA on vddl, 16.642 uA on vpre, 80.353 uA on vdd). A metered run with
four times the time-out was stopped after 75 min of CPU without a result
(``current`` at tt, routed netlist). Every meter adds a branch current that
the simulator's Newton test holds to 1 pA plus the relative tolerance, far
tighter than the 1 uV held on a node voltage, but that is not the whole cause:
a metered run with abstol at 1 nA was stopped after 36 min of CPU, three times
the unmetered deck. The block split of the routed sequencer is therefore not
measured yet.

The metered run that did not finish used the routed netlist of the stock tree.
On the routed netlist with the one-buffer clock and the timer without its DC
path it finished in 13.9 minutes beside two other runs (``current`` at tt):
198.55 uA in all, of which the sequencer core took 103.2 uA, its lines
29.7 uA, the timer 11.9 uA, the slices 18.0 uA, the precharge 16.9 uA, the row
decoder 10.2 uA, the column decoder 8.5 uA and the cells 0.26 uA.

Run time of a macro run
-----------------------

A clean CI run at five macro runs at once did not finish within two hours:
the routed sequencer made each run slower than the synthesised one, and the
refresh bench, which started after every locked row's bench, ran last. The
read bench at tt (85 ns, 1285 time points) took 138 s and held 3.005 GB.
Profiling that one deck gave:

- The step bound is not the lever. With ``bypass=1`` and a 0.2 ns or 0.5 ns
  maximum step the run took 108 s and 109 s with 1076 and 1026 points: the
  truncation error, not the bound, sets the step, so no ``.tran`` was changed.
- Gear integration, a looser abstol and rshunt gave no gain on this deck.
- Device bypass (``.options bypass=1``): ngspice skips the evaluation of a
  device whose terminal voltages moved less than its tolerances since the last
  iteration, and most of the 4,300 kit devices sit still at any time point.
  The run took 100 s against 138 s with the same 1285 points and memory, and
  the figures moved by at most 0.01 % (access 1.58788 ns against 1.58803 ns,
  word line 0.722758 ns against 0.72278 ns, sae 0.917039 ns against
  0.917063 ns, split 1064.38 mV against 1064.23 mV).

Both configurations of the macro and the sequencer set ``bypass=1`` in their
``[spice]`` table. With it, six runs at once at tt gave (``signoff sim``, one
bench each, routed sequencer): pattern_fast 4.9 min, 0 errors; pattern_recycle
6.0 min, 0 errors; current 5.7 min, 198.665 uA (198.55 uA in the metered run
without bypass above); model 1.4 min, ratio 0.6829; charge 12.5 min, ratio
0.6858; ctrl_refresh 16.2 min, 0 errors and the refresh after 515 periods, as
without bypass. The refresh bench, the sequencer alone over 2.6 us, is the
longest run of sign-off and holds 0.81 GB against 2.87 GB for a macro run, so
its two rows moved to a configuration of their own, ``signoff/sequencer.toml``,
which CI runs in a second lane beside the macro's runs from the start, with
the drawn blocks' configurations after it (README, CI).

Refresh at the skewed corners
-----------------------------

The refresh rows are judged at tt, ss and ff, the slowest and fastest corners
of logic on the kit's cells. On the routed sequencer with device bypass the
bench was run once at sf and fs as well (``signoff sim signoff/eupcram.toml
ctrl_refresh --corner sf,fs``, before the rows moved to
``signoff/sequencer.toml``): 0 errors and the refresh after 515 periods at
both, with 70.4 uA (sf) and 74.3 uA (fs) on vddl while idle. The sf run took
26.8 minutes beside four other runs, against 16.2 minutes for tt.

Charge windows behind the routed sequencer's clock
--------------------------------------------------

The first clean CI run with the routed sequencer in every macro bench (commit
ba3e98d) gave no charge figure at ss: the charge bench's check that every line
is within 5 mV of vdd at each window's end found the data line 9.6 mV short
(``charge`` at ss, extracted slice; the same with and without device bypass,
two ``signoff sim`` runs). The windows ran from clock edge to clock edge, but
pre_n follows the clock pin through the sequencer's clock buffer and gates,
and at ss its precharge half started 1.1 ns after the nominal half (0.6 ns at
tt), so the precharge that closes a write was still running at the next edge:
the data line rose from 1.436 V at 43.6 ns to 1.611 V at the 45 ns edge and
settled by 45.5 ns, before pre_n rose at about 46 ns.

A window now runs from the end of one precharge to the end of the next: 0.2 ns
before pre_n reaches 10 % of its high level after the clock edge, because the
rise itself couples onto the lines through the precharge devices' gates (at
the 10 % point the bit lines were already 10 mV off). Where no rise follows
within half a period, after the last write, the window ends half a period
after the edge. The settle limit of 5 mV is unchanged. Re-measured from the
saved waveforms of that run, the lines are within 1.3 mV at every window end
at every corner, and the charge ratio moved by at most 0.001 (0.6851 at tt,
0.6830 at ss, 0.6995 at ff, 0.6857 at sf, 0.6926 at fs; total ratio 1.134 at
tt). The slice bench's windows, whose pre_n comes from the bench, moved its
ratio by at most 0.006 (sf, 0.682 to 0.688).

With both lanes, clean CI runs on a fresh clone with an empty HOME took 45
minutes (commit ba3e98d, 30.1 % of the memory free at its peak) and 40 minutes
(commit f8c423a, 30.0 % free, 16.47 of 23.54 GB used). In the latter the macro
lane took 34 minutes (its spec rows 1885 s at five runs at once) and the
second lane 40, of which the sequencer's three refresh runs, two at once, took
37 (2120 s). The 30 minutes that the project aims at are not reached: the
refresh bench at ss takes about 27 minutes alone, and starting all three
refresh runs at once would leave about 26 % free by the memory rule of
``tools/signoff_jobs.py`` with no margin, so it was not tried.

Run time of the charge bench
----------------------------

The charge bench was the longest macro bench of sign-off, at about 12 minutes
a run and 58 core-minutes over its five corners in the clean CI run of
f8c423a. The time of a run follows its accepted time points, and the charge
tolerance of 1e-16 (charge figures that moved with the time step) triples them:
at tt the 345 ns traffic took 15,932 points, against 5,286 with the default
tolerance (``signoff sim signoff/eupcram.toml charge --corner tt``, extracted
slice, routed sequencer, 12.9 minutes beside five other runs).

The four fast writes that set each cell opposite to its first recycling write
were removed. The deck now sets the same four cells during reset through
switches on their storage nodes, which open at 6 ns and leave 1e15 ohm, so
every write still flips its cell and the run is 305 ns long. A test of
the charge script checks the switches against the first write of each address.
The first recycling write now follows the warm-up directly instead of 40 ns
of fast writes. At tt the run took 13,842 points and 613 s, against 15,932
points and 772 s, with ss beside it in both cases (``signoff sim``, extracted
slice, routed sequencer).

Simulator settings were tried on copies of the tt deck, against the sign-off
setting of trapezoidal integration and a charge tolerance of 1e-16, on the
new traffic (ending 5 ns earlier, at 300 ns) where no length is given:

.. list-table::
   :header-rows: 1

   * - Setting
     - Points
     - Worst ratio
     - Note
   * - sign-off setting, 345 ns traffic
     - 15,932
     - 0.6851
     - reference
   * - sign-off setting, 300 ns traffic
     - 13,700
     - 0.6842
     - single writes up to 0.004 off the sign-off deck of the same writes
   * - default charge tolerance, 345 ns traffic
     - 5,286
     - 0.6755
     - fast writes 0.8 fC higher, the high line 23 mV lower at a write's end
   * - the same, with the simulator's own integral of every metered current
     - 5,286
     - 0.6755
     - within 0.0001 of the script's integral, so the waveforms are off, not
       the integration of the current samples
   * - charge tolerance 1e-15
     - 7,916
     - 0.6890
     - every write 0.004 to 0.006 higher
   * - charge tolerance 1e-15, gear
     - 11,705
     - 0.6869
     - fast writes 0.9 fC lower, recycle line 0.5 fC lower
   * - gear
     - --
     - --
     - stopped after 15 minutes, slower than trapezoidal
   * - trapezoidal damping, ``xmu=0.4``
     - 13,650
     - 0.6825
     - no fewer points, fast writes 0.5 fC higher

None of them holds the ratio within 0.001 at fewer points, so the sign-off
setting is kept. The settings were not the only source of spread: the same
writes in the scratch deck and in the sign-off deck, whose elements
are named and ordered otherwise, gave single writes up to 0.004 apart (the
write after the reads on column 1, 0.6805 against 0.6843), while the worst
write moved by 0.0002. The worst write is a steady one at every corner
(column 2 with data 1 at tt and ff, column 3 with data 0 at ss), and the
other steady writes and the writes after the reads lie within 0.003 of it.
The recycling writes were therefore all kept, because a worst figure over
fewer of them would read lower by chance.

The bench with the cells set during reset gave, against the runs before it
(``signoff sim signoff/eupcram.toml charge --corner tt,ss,sf,fs,ff -j 2``,
extracted slice, routed sequencer; the earlier sf and fs ratios are those of
the clean CI run of f8c423a):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst ratio
     - First write
     - Total ratio
     - Points
     - Run time
   * - tt
     - 0.6851, 0.6843
     - 0.5629, 0.5642
     - 1.1344, 1.1340
     - 15,932, 13,842
     - 12.9, 10.2 min
   * - ss
     - 0.6830, 0.6825
     - 0.5991, 0.6015
     - 1.1334, 1.1346
     - 16,579, 14,450
     - 13.6, 11.0 min
   * - sf
     - 0.6857, 0.6854
     - --, 0.5710
     - --, 1.1539
     - --, 14,486
     - --, 10.7 min
   * - fs
     - 0.6926, 0.6920
     - --, 0.6056
     - --, 1.1235
     - --, 12,447
     - --, 9.0 min
   * - ff
     - 0.6995, 0.6988
     - 0.5706, 0.5673
     - 1.1407, 1.1396
     - 15,026, 13,080
     - 11.0, 9.2 min

The worst ratio moved by at most 0.0008, the fast write by at most 0.16 fC,
the share and return levels by at most 0.0002 of vdd, the pump lines by
0.002 fC and the refresh charge by 0.002 fC a write, and the phase gap by
under 1 ps (1.566 ns at ss, 1.641 ns at sf). The first write moved by 0.001
to 0.003, because it now follows the warm-up directly and because single
writes spread by that much, and the total ratio at ss by 0.0012, which is its
share of the same spread. The five runs took 50 core-minutes beside other
runs, against about 58 before, so the goal of about 25 is not reached with
figures held to 0.001.

Run time of a pattern run
-------------------------

In the last clean CI run the pattern benches took 23.7 (fast) and 31.3
(recycling) core-minutes over their five corners. Their time points are spread
evenly, about 70 accepted points in every 5 ns period whether the macro is idle
or not: the 0.1 ns step bound sets about 50 of them, and each corner of the
clock's pwl source is a breakpoint, after which ngspice restarts with a short
step. A point took about five Newton iterations, and the device load was
72 % of the analysis time.

Settings were compared on the fast deck cut at 100 ns (the run.sp of
``signoff sim signoff/eupcram.toml pattern_fast --corner tt``, run by ngspice
in a scratch folder with the sign-off's .spiceinit and ``rusage all``;
schematic array, extracted slice, routed sequencer):

.. list-table::
   :header-rows: 1

   * - Settings
     - Accepted
     - Rejected
     - Iterations
   * - as signed off (trapezoidal, 0.1 ns bound, reltol 1e-3)
     - 1525
     - 194
     - 8796
   * - 0.2 ns bound
     - 1286
     - 236
     - 8365
   * - 0.5 ns bound
     - 1237
     - 244
     - 8516
   * - 0.5 ns bound, trtol 12
     - 1002
     - 150
     - 6967
   * - abstol 1e-10, vntol 1e-5
     - 1528
     - 197
     - 8847
   * - reltol 2e-3
     - 1367
     - 71
     - 7674
   * - reltol 2e-3, 0.2 ns bound
     - 1028
     - 105
     - 6779
   * - reltol 2e-3, 0.5 ns bound (kept)
     - 941
     - 115
     - 6341
   * - and itl4 25
     - 941
     - 115
     - 6341
   * - and trtol 12
     - 833
     - 95
     - 6523
   * - and xmu 0.4
     - 955
     - 155
     - 7504
   * - and minbreak 0.15 ns
     - 483
     - 86
     - 9498
   * - reltol 3e-3, 0.5 ns bound
     - 872
     - 101
     - 6418
   * - gear
     - 1994
     - 451
     - 12171

A longer step needs more iterations, so the bound alone saves little, and
merging the two breakpoints of each clock edge (minbreak) halves the points
but costs more iterations than it saves. The run with itl4 at 25 is identical,
so no point is rejected for want of convergence. A relative tolerance of 3e-3
takes as many iterations as 2e-3 and puts spikes of up to 1.4 mV on idle word
lines.

The pattern decks now set ``reltol=2e-3``, their stimulus bounds the step at
0.5 ns, and each run stops where its last read ends (195 ns and 275 ns instead
of 205 ns and 285 ns), 4 ns after the capture flops are sampled. The stimulus of
every other bench is unchanged. Over the whole runs at tt the iterations
fell from 19,468 to 13,467 (fast) and from 25,708 to 18,253 (recycling). The
table gives the full runs (``signoff sim signoff/eupcram.toml BENCH --corner
CORNER`` for the new deck, and the old deck with the same corner header in a
scratch folder, with the schematic array, the extracted slice and the routed
sequencer) and the CPU seconds of ngspice. Each old and new pair was started
together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Errors
     - Highest unselected word line, old and new
     - CPU, old and new
   * - tt
     - fast
     - 0, 0
     - 2.487, 2.626 mV
     - 264, 175
   * - tt
     - recycling
     - 0, 0
     - 2.487, 2.433 mV
     - 308, 218
   * - ss
     - fast
     - 0, 0
     - 1.492, 1.533 mV
     - 240, 211 (wall)
   * - ss
     - recycling
     - 0, 0
     - 1.593, 1.422 mV
     - 338, 261
   * - ff
     - fast
     - 0, 0
     - 3.998, 4.099 mV
     - 247, 172 (wall)
   * - ff
     - recycling
     - 0, 0
     - 3.661, 3.210 mV
     - 318, 232 (wall)
   * - sf
     - fast
     - 0, 0
     - 1.292, 1.353 mV
     - 358, 354
   * - sf
     - recycling
     - 0, 0
     - 1.426, 1.438 mV
     - 442, 438
   * - fs
     - fast
     - 0, 0
     - 3.450, 3.297 mV
     - 218, 154
   * - fs
     - recycling
     - 0, 0
     - 3.177, 2.727 mV
     - 287, 210

The old runs at ff were not started beside their pair. Where ngspice's CPU
time was not recorded, the wall time of the run folder is given, which
includes about 15 s of set-up. The old figures at ff agree with the last clean
CI run (4.0 mV and 3.7 mV). Over the ten runs the CPU time falls by about a
fifth, from 50 to 40 minutes, short of the third that a CI run on two cores
needs. At tt, ss and fs the runs take 23 to 34 % less, and at sf, the longest
corner, the same time as before. The sf runs were not profiled.

The errors are unchanged, and the highest unselected word line moves by up to
0.45 mV (recycling writes at fs and ff), beyond the 0.1 mV to which the
datasheet gives it. The figure is the sampled top of a pulse about 0.3 ns
wide that couples onto every unselected line at a few clock edges in each run,
2.3 to 2.5 mV at tt, so it depends on where the time points fall. A run with
a 20 ps bound (fast deck to 106 ns at tt, scratch folder as above) puts the
pulse near 103.5 ns at 2.483 mV, where the old deck samples 2.417 mV and the
new one 2.626 mV, and puts the pulses near 73.5 ns and 93.5 ns at 2.374 mV and
2.336 mV, where the new deck samples 2.382 mV and 2.292 mV. Either deck
therefore carries an error of about 0.15 mV on the pulse at tt, against the
0.3 V that the design review wants. The pattern runs end long before the
sequencer's first refresh and do not look at its divider, which miscounted
with a 0.5 ns bound in the refresh bench. The ``ctrl_refresh`` bench keeps its
0.2 ns bound.

Run time of the refresh bench
-----------------------------

The refresh bench spends nearly all of its time in the idle, and every idle
period takes the same steps. In the first 300 ns of the deck at tt a 5 ns
period took about 67 accepted and 14 rejected time points at 4.8 Newton
iterations each. Each ramp of the clock source is a pair of breakpoints, and
after a breakpoint the simulator cuts the step to a tenth of the shorter of
the step before it and the gap to the next breakpoint, so every clock edge
starts with about eight steps of 5 to 40 ps. The truncation error then holds
the step between 20 and 90 ps for about a nanosecond while the clock tree and
the divider switch, and about 14 steps a period sit at the 0.2 ns bound. The
rejections are truncation rejections (``itl4=30`` left every count as it
was).

Two changes leave the steps as they were and are kept. The KLU solver
(``klu`` in the ``[spice]`` options of ``signoff/sequencer.toml``) gave the
same points, iterations and figures in 86.0 s of analysis against 115.7 s for
the default solver, the two runs started together. The thirteen inputs that
stay low for the whole run now share one kit buffer instead of one each. The
idle buffers had cost 12 % of the run (Newton load 54.5 s against 62.3 s) and
the idle current over 60 to 295 ns moved from 80.503 uA to 80.504 uA. These
figures are from the deck that ``signoff sim`` writes at tt, cut to 300 ns and
run with ``ngspice -b`` and ``rusage all``, the runs compared started together.

Whole runs with both changes (``signoff sim signoff/sequencer.toml
ctrl_refresh --corner tt,ss,ff``, routed sequencer on transistors):

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Refresh periods
     - Idle vddl current
     - Before
   * - tt
     - 0
     - 515
     - 80.598 uA
     - 0, 515, 80.598 uA
   * - ss
     - 0
     - 515
     - 68.139 uA
     - 0, 515, 68.1 uA
   * - ff
     - 0
     - 515
     - 105.24 uA
     - 0, 515, 105.2 uA
   * - sf
     - 0
     - 515
     - 70.359 uA
     - 0, 515, 70.4 uA
   * - fs
     - 0
     - 515
     - 74.289 uA
     - 0, 515, 74.3 uA

The tt figures before are from the unchanged bench on the same machine, those
at ss and ff from the last clean CI run, and those at sf and fs from the runs
of the refresh at the skewed corners. The sf and fs runs used a copy of the
configuration with those two corners in place of the sign-off ones. A whole run at tt
took 694 s of analysis with both changes against 1038 s for the unchanged
bench, the two started together beside other runs on the shared machine
(35,531 and 35,532 accepted points). Copies of the five changed decks that also saved the divider's nine
stages showed the divider holding the number of clock edges since reset
release, modulo 512, at the end of every one of the 521 periods at every
corner, so the shared buffer and the solver leave the count as it was.

The settings below were tried on the 300 ns deck and moved the idle current
(80.50 uA with the bench's settings):

.. list-table::
   :header-rows: 1

   * - Setting
     - Accepted points
     - Idle current
   * - bench (gear, 0.2 ns bound)
     - 4074
     - 80.50 uA
   * - trapezoidal rule
     - 3287
     - 82.78 uA
   * - trapezoidal rule, 0.5 ns bound
     - 2890
     - 82.69 uA
   * - trtol=12
     - 3547
     - 80.55 uA
   * - trtol=20
     - 3236
     - 80.99 uA
   * - trtol=30
     - 2880
     - 81.29 uA
   * - reltol=1.5e-3
     - 3633
     - 80.95 uA
   * - reltol=2e-3
     - 3357
     - 80.31 uA
   * - clock source without breakpoints, trapezoidal rule
     - 1735
     - 86.80 uA

Whole runs with trtol=12 gave 80.573 uA at tt, 68.303 uA at ss and
107.03 uA at ff, so it was dropped. A clock source with smooth edges and no
breakpoints (a tanh of the same 80 ps) let the simulator step 200 ps across
every clock edge, because the truncation test hardly sees the small charges of
the buffers' nodes. With trtol=3 it needed more points than the pulse
source. A Gear order of 3 changed nothing, and abstol=1e-10 with vntol=1e-5
saved 2.5 % of the iterations. Runs with reltol=1e-4 and chgtol=1e-16 took
nine times the points and gave 80.23 uA (Gear) and 80.30 uA (trapezoidal rule),
so the bench's idle current reads about 0.25 uA high at tt. It moves by up to
2 uA when the steps change, which is why no tolerance, bound or source was
changed.

CI on two cores
---------------

CI gave each of its two lanes at least one core and the macro's lane as many
runs as the memory allowed, whatever the number of cores. On a machine of two
cores the macro's lane would have run its runs one at a time, about 134
core-minutes in the clean CI run of f8c423a, against CI's limit of 120
minutes. ``tools/signoff_jobs.py`` now counts the cores in its CPU affinity
(``os.cpu_count()`` ignores ``taskset``) and estimates each configuration's
wall time from its recorded core-minutes and its longest run. It chooses two
lanes where they finish first and one lane, every configuration in turn on
every core, where a second lane would idle. On 8 cores it keeps two lanes with
five macro runs and two small runs at once, and on 2 cores it runs
``signoff/eupcram.toml`` with two runs at once, then the small configurations.

The three longest benches were shortened without dropping a row, a corner, a
sample or a fault (the entries above). In the clean CI run of 2bd9bf8 on 8
cores the simulations took 152.3 core-minutes (charge 51.4, ctrl_refresh 30.9,
pattern_recycle 22.0, pattern_fast 16.9), against about 194 with the model,
the flow and the faults in the run of f8c423a, and CI took 26 minutes with
30.3 % of the memory free at its peak. Under ``taskset -c 0,1`` the clean CI
run of 0b1bb4d took 92 minutes with 73.4 % of the memory free: 5 for
``make test``, 57 for the macro's configuration with two runs at once and 30
for the small ones, whose third refresh run ran alone on one core. Its
simulations took 164.2 core-minutes, more than beside six other runs on 8
cores (ctrl_refresh 40.5 against 30.9, charge 49.5 against 51.4), so fewer
runs at once did not make each run faster. The 2-core run is within CI's
120 minutes, but not within the project's 75, and the budget of 100
core-minutes is not met. What remains is bounded by
the charge tolerance that the charge figures need, by the 0.2 ns step bound
that the refresh divider needs, and by the idle current of the refresh bench,
which moves by up to 2 uA with the steps.

With the drawn column, cell and word-line driver each macro run holds about
3.6 GB instead of 3.0 GB and runs a quarter to a half longer (charge 64.6
against 51.4 core-minutes, the pattern benches 55.7 against 38.9), so CI now
starts four macro runs at once on 8 cores. The clean CI run of fa3181a took
41 minutes and 188.7 core-minutes with 30.5 % of the memory free at its peak.

Drawn bit cell and column
-------------------------

The bit cell is drawn at the column pitch of the slice, 5.5 um, and 1.84 um
high. At that height the nwell must start 1.0 um above the vss edge, so that
the column precharge below the column can keep its own nwell (on vpre)
1.27 um away, and an nfet diffusion needs 0.34 um to the nwell. A single
0.84 um pull-down does not fit below it, so each pull-down is drawn as two
0.42 um fingers, which the match merges back into the schematic's device.
Mirrored pairs share the supply rails and the nwell, but not the diffusion
contacts, because every gate of the cell crosses its strip vertically.

The rails run across one column only, so the column script joins them with a
metal2 strap for each supply between the bit lines. With the straps 0.55 um
from the bit lines (x = 2.2 and 3.3 um) the extracted wiring was 10.48 fF on
bl and 10.55 fF on br; with them in the middle (x = 2.45 and 3.05 um) it is
10.24 fF and 10.26 fF (``signoff extract``, capacitance only, column alone).
Either is well above the 6 fF that the schematic carried, most of it to the
rails and straps (3.9 fF to vss and 1.9 fF to vdd on bl), 1.26 fF to the
storage node under the line and 0.16 fF to each word line. The drawn access
drains are about half the area that the schematic gave them (0.0588 against
0.1218 um2), which takes back part of it.

The charge of a fast write and the charge ratio at tt rose with the drawn
column, cell and driver (extracted slice, routed sequencer, ``signoff sim
signoff/eupcram.toml charge --corner tt`` against the clean CI run of
0fd9e9c; in this run the replica's cells and the word-line loads were drawn
cells too, which the sign-off now takes from the schematic):

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Estimated column
     - Drawn column
   * - fast write, bit-line supply
     - 112.6 fC
     - 118.9 fC
   * - worst recycling write over a fast write
     - 0.684
     - 0.689
   * - steady recycling write over a fast write
     - 0.682
     - 0.686
   * - total ratio, pump drive included
     - 1.134
     - 1.116
   * - share line, recycle line
     - 19.7 fC, 18.7 fC
     - 19.7 fC, 18.7 fC
   * - slice bench ratio (``slice``)
     - 0.687
     - 0.697

The drive of the pump's lines did not move, so the total ratio falls as the
fast write grows. The ratio stays within the 0.7 row, and the project's 0.66
is further away.

By supply, the current bench's traffic (one write and one read every 40 ns,
recycling writes, tt) drew the charge below in each 40 ns period, before
(clean CI run of 0fd9e9c) and with the drawn column, cell and driver (clean CI
run named in the README's results). No bench separates a read's charge from a
write's yet.

.. list-table::
   :header-rows: 1

   * - Supply, charge a period
     - Estimated column
     - Drawn column
   * - vpre (bit lines and data lines)
     - 675 fC
     - 710 fC
   * - vdd (slices, decoders, timer, cells)
     - 1956 fC
     - 1995 fC
   * - vddl (sequencer and its lines)
     - 5315 fC
     - 5235 fC
   * - fast write of one bit, vpre (charge bench)
     - 112.6 fC
     - 118.9 fC
   * - worst recycling write of one bit, vpre (charge bench)
     - 77.0 fC
     - 82.0 fC

The sequencer's vddl figure moves by up to 2 uA (80 fC a period) whenever the
time steps change (run time of the refresh bench), so its fall here is not
a saving of the drawn array.

Word-line driver at the cell pitch
----------------------------------

At the 1.84 um pitch the driver's 2.52 um hvt pull-up is folded into six
0.42 um fingers and its 1.26 um pull-down into three, which makes the driver
4.54 um wide. In a bench of the driver alone, outside the project (50 ps input
edge, four access gates and 8 fF, tt), the extracted driver took 114 ps
(rising) and 137 ps (falling) against 105 ps and 120 ps on the schematic,
mostly from about 1.3 fF of wiring on the node between its stages.
With the drawn column, cell and driver the read access at ss, 1.62 V, 125 C is
2.460 ns against 2.387 ns (``signoff sim signoff/eupcram.toml read --corner ss
--at temp=125``), within the 3 ns row.

Current bench stalled on the drawn column
-----------------------------------------

With the drawn column the current bench did not finish in the 60 minutes that
signoff allows, against about 5 minutes before. Between 1 and 3 ns, at the
end of the supply ramp and reset, it took 50 Newton iterations for each time
point against 4 to 10 elsewhere, and without device bypass it stopped with a
time step too small. The same deck with the column's schematic, or the
pattern deck with the drawn column, converged normally. The current bench is
the only one that places the columns at the top level with a 0 V meter on
each supply pin and control line (the metered harness). ngspice's default
sparse solver and a 1 Tohm shunt from every node to ground (``rshunt``) each
brought the first 3 ns back to 4 iterations a point, so the cause is the
conditioning of that matrix under KLU, and no node of the extracted column
floats. The current bench now sets ``rshunt=1e12``, which draws well under
0.1 uA in all, and runs in 6.0 minutes at tt (copies of the deck run by hand
on the same machine, tt).

Average current with fast writes
--------------------------------

With each recycling write of the current traffic made a fast write and two
idle periods, so that an operation still starts every 20 ns, the macro drew
200.41 uA at tt against the 200 uA row, and 198.51 uA with the recycling
writes (``current_fast`` and ``current``). A fast write refills the
full-swing bit line, so vpre rose by 4.4 uA, and the share and recycle lines
no longer switch. A fast write also leaves the sequencer idle for six
periods of every eight instead of four, and its core drew 3.2 uA more. The
cause is the input latches' gate, which opened all thirteen input latches in
the low half of every idle period, while a busy period holds them closed.

The address and data latches now have a gate of their own. It keeps them open
through an idle period and closes them only at an edge that finds the request
latch set, so their ten enables switch once for each operation. The request,
write and mode latches stay on the or2_4 on the clock pin, because they
decide the clock gates' enables.

The attempts, each on the routed sequencer with the drawn blocks extracted
(``signoff sim signoff/eupcram.toml current --corner tt``, and the same for
``current_fast``), with the worst slack of a and d, which must settle 0.5 ns
after the rising edge, at the flow's slow corner:

=============================================================  =======  ============  ===========
Gate of the address and data latches                           current  current_fast  a and d
                                                               (uA)     (uA)          slack (ns)
=============================================================  =======  ============  ===========
the or2_4 of every input latch (before)                        198.51   200.41        0.773
an or2_4 of clk and busy, clearing or not req                  --       --            --
an and2_1 of clk and the request latch, then an or2_4          195.72   192.87        0.776
an and2_1 of clk and the request latch, then an or2_2          195.04   191.45        0.447
=============================================================  =======  ============  ===========

With req on the gate, the latches would open late whenever req settles inside
the low half, which the inputs' 1.5 ns setup allows. The flow's clock-gating
check on that gate then failed by 1.06 ns at the slow corner, and OpenSTA
times no data path through a latch's enable, so the late opening could not
be checked in its place. It was not simulated.

Behind a request that follows the operation before it, the or2_2 opens the
latches 0.57 ns later than the old gate and a settles 0.33 ns later, still
inside its budget. The highest unselected word line of ``pattern_fast``, where
a late address would show, is 4.1 mV at ss and 8.7 mV at ff, against 4.2 mV
and 8.0 mV with the or2_4 (9.7 mV at ff before). The or2_4 keeps a and d as
early as before but draws 0.7 uA more, and its routed netlist doubled the
Newton iterations of both current benches in the metered harness, with
short steps in the write halves (``current`` at tt: 38,847 against 18,490
transient iterations in ngspice runs of the two run folders, 682 s against
362 s in signoff sim on the same machine). The clean CI run of dccb485, which had
the or2_4, took 11.1 and 12.0 core-minutes for the two benches, and that of
e8bab06, with the or2_2, 5.7 and 6.1. The or2_2 is kept. In that run the read
access at ss, 1.62 V is 2.626 ns at -40 C against 2.587 ns before, with sae
1.657 ns after the clock edge against 1.613 ns, and 2.457 ns at 125 C against
2.453 ns, within the 3 ns rows. The read bench reads one address, so the
address latches are not on its path, and the change comes through the routed
clock pin and access gate. Its and2 switches once for each request and its or2_2 once for each
operation.

Charge by supply over the 160 ns window of each bench, before and after (the
window holds four writes and four reads, and no bench separates a read's
charge from a write's):

============  ==========================  ==========================
Supply        current, before and after   current_fast, before and after
============  ==========================  ==========================
vdd           7.982 and 7.922 pC          7.991 and 7.944 pC
vpre          2.840 and 2.846 pC          3.548 and 3.539 pC
vddl          20.94 and 20.44 pC          20.53 and 19.15 pC
============  ==========================  ==========================
