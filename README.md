# eupcram

eupcram is a 256-bit single-port 6T SRAM macro for SKY130 (64 words of 4 bits,
16 rows by 16 columns, 4:1 column mux) with an integrated bit-line charge pump.
In a recycling write each data bit's pump takes charge from the low-going data
line before the write driver grounds it, and returns it with its two
capacitors in series after the write, so the precharge starts from a raised
level. The target is a bit-line supply charge of at most 0.7 of a full-swing
write. The macro is meant for descriptor and flow-table memories in network
and optical-link chips. It runs from 1.62 to 1.98 V and -40 to 125 C. The mode
pin selects a recycling write at 50 MHz or a full-swing fast write at 100 MHz.
Reads run at 100 MHz in either mode.

```
                 clk rst_n req we mode addr din
                          |
                 +--------v---------+   ready
                 |   eupcram_ctrl   |------------>
                 | latches, slots,  |
                 |   clock gates    |
                 +--+-----+-----+---+
           a[5:0]   |     |     | pre_n col_en wen share recycle clear
         wl_en      |     |     +----------------------------+
   +----------v--+  |  +--v-----+                             |
   |   rowdec    |  |  | coldec |  sel[3:0] sel_n[3:0]        |
   | 64 word     |  |  +---+----+                             |
   | lines       |  |      |      rd +------------+ sae       |
   +------+------+  |      |    ---->| sensetimer |-----+     |
          |         |      |         +------------+     |     |
   +------v------------------------------------------+  |     |
   | 16 columns: 4 bits x 4 columns of 16 cells      |  |     |
   +------+----------+----------+----------+---------+  |     |
          |          |          |          |            |     |
   +------v---+ +----v-----+ +--v-------+ +v---------+  |     |
   | bitslice | | bitslice | | bitslice | | bitslice |<-+-----+
   | mux pump | |          | |          | |          |
   | sa write | |          | |          | |          |
   +----+-----+ +----+-----+ +----+-----+ +----+-----+
        dout0        dout1        dout2        dout3
```

## Results

The datasheet (`doc/datasheet.rst`) is the reference for users of the macro:
pins, slot timing, operating conditions, the electrical table with every row
of the specification and of the project, the current of each block, and the
main curves. Its figures and the table below are from the clean CI run of
commit e8bab06 on a fresh clone with an empty HOME (46 minutes on 8
cores, 30.7 % of the memory free at its peak), which ended SIGNOFF PASS on
every configuration: `signoff/eupcram.toml` (26 of 26 rows, 3 of 3 planted
faults caught), `signoff/sequencer.toml`, `signoff/bitslice.toml` (the slice
row on the drawn column, cell and word-line driver, 2 of 2 layout faults
caught) and `signoff/bitcell.toml` (the drawn cell's read SNM and write trip).

The drawn bit slice, the sixteen drawn columns with their cells and column
precharge, and the drawn word-line drivers are simulated as their extractions
in every macro bench ("drawn blocks extracted" below). The decoders' gates,
the sense timer and its replica are schematics, the word line's run across
the four bits is an 8 fF estimate, and the sequencer is the routed netlist of
the stock OpenROAD flow, with the kit's transistor netlists of its cells, its
clock buffer and the wire capacitance of each net (`make routed`). The cell's
own rows in `signoff/eupcram.toml` (read SNM, write trip) hold its schematic,
as the specification sets them.

| Row | Limit | Result | Source | Corner | Bench |
| --- | --- | --- | --- | --- | --- |
| pattern, fast writes at 100 MHz | 0 errors | 0 errors | drawn blocks extracted | every corner | pattern_fast |
| pattern, recycling writes at 50 MHz | 0 errors | 0 errors | drawn blocks extracted | every corner | pattern_recycle |
| reads through the bit slice under mismatch | 0 errors | 0 errors in 30 samples | drawn blocks extracted | tt | sense |
| bit-line charge, recycling over fast write, typical | 0.7 | 0.690 | drawn blocks extracted | tt | charge |
| bit-line charge, recycling over fast write, every corner | 0.8 | 0.705 | drawn blocks extracted | worst at ff | charge |
| total write charge, pump drive included (stretch) | 0.85 | **1.118, not met** | drawn blocks extracted | tt | charge |
| read access, clock pin to dout | 3 ns | 2.457 ns | drawn blocks extracted | ss, 1.62 V, 125 C | read |
| read access over the temperature range (project row) | 3 ns | 2.626 ns | drawn blocks extracted | ss, 1.62 V, worst at -40 C | read |
| read SNM | 120 mV | 314.8 mV | schematic | worst at sf | snm |
| read SNM, mean minus 3 sigma | 40 mV | 250.0 mV | schematic | worst at sf, 30 samples | snm |
| write trip point | 250 mV | 537.6 mV | schematic | ss, 1.62 V, -40 C | write_trip |
| read SNM of the drawn cell | 120 mV | 306.0 mV | extracted cell | worst at sf | snm (bitcell.toml) |
| write trip point of the drawn cell (project row) | 250 mV | 547.6 mV | extracted cell | ss, 1.62 V, -40 C | write_trip (bitcell.toml) |
| bit slice alone with its four drawn columns | 0.8 | 0.714 | drawn blocks extracted | worst at ff | slice (bitslice.toml) |
| average supply current, recycling writes and reads alternating at 50 MHz | 200 uA | 195.0 uA | drawn blocks extracted | tt | current |
| average supply current, fast writes and reads alternating at 50 MHz | 200 uA | 191.4 uA | drawn blocks extracted | tt | current_fast |
| average supply current, the design's own budget (project row) | 150 uA | **195.0 uA, not met** | drawn blocks extracted | tt | current |
| standby current (stretch) | 5 uA | 0.866 uA | drawn blocks extracted | ff, 1.98 V, 125 C | standby |
| model charge ratio against the transistors | 10 % | 1.06 % | model | worst at sf | model |
| sequencer bench, failures | 0 | 0 | RTL | none | sequencer |
| sequencer reset test, unknown outputs | 0 | 0 | RTL | none | sequencer |
| flow: violations, derate | 0, 5 % | 0, 5 % | routed layout | slow and fast | flow |
| flow: slow setup and hold slack | 0 ns | 0.000 ns, 0.591 ns | routed layout | slow | flow |
| flow: fast setup and hold slack | 0 ns | 0.000 ns, 0.182 ns | routed layout | fast | flow |
| sequencer schedule and refresh interval (project rows) | 0 errors, 512 to 519 periods | 0, 515 | routed sequencer | tt, ss, ff | ctrl_refresh |

The datasheet lists the project's own rows as well. Everything not met or not
built is listed in `signoff/pending`.

## Ports

| Pin | Direction | Function |
| --- | --- | --- |
| clk | in | 200 MHz phase clock |
| rst_n | in | asynchronous reset, low active: precharge on, pump cleared, word lines and drivers off, dout = 0, then warm-up |
| req | in | operation request, captured at a rising edge while ready = 1 |
| we | in | 1 write, 0 read |
| mode | in | 1 recycling write, 0 fast write |
| addr[5:0] | in | addr[5:2] row, addr[1:0] column |
| din[3:0] | in | write data |
| dout[3:0] | out | read data, held until the next read |
| ready | out | 1 when the next rising edge accepts req; low during an operation and for five periods of each pump refresh |
| vdd | supply | periphery and array |
| vpre | supply | bit-line and data-line precharge, tied to vdd |
| vddl | supply | sequencer logic, tied to vdd |
| vss | ground | |

Request inputs pass through latches, with a setup and a hold time of 1.5 ns
about the capturing edge. The req, we and mode latches are open while clk is
low and ready is high. The address and data latches stay open through idle
periods and close at the edge that captures a request, so their enables
switch once for each operation. A request while ready is low is ignored.

Leakage drains the pump while no recycling write runs, so once in 512 clock
periods (2.6 us at 200 MHz) the sequencer clears the pump and shares it twice
with a precharged column, as after reset. ready falls as soon as a refresh is
due, also in the last period of an operation, and stays low for five periods,
so a stream of requests cannot hold the refresh off. The refresh counts clock
periods: after the clock has been stopped for more than 20 us, pulse rst_n
for at least one clock period before the next recycling write. Reset clears
and warms the pump again and leaves the stored words as they are. (At ff,
1.98 V, 125 C a recycling write after 20 us of idle draws 1.003 times the
write before it, and after 50 us 1.010, from `signoff sim
signoff/eupcram.toml pump_idle --corner ff --at idle=20u,50u`, bit slice
schematic.)

## Layout

One bit slice (column mux, data-line precharge, sense amplifier, write driver
and pump) is drawn in Magic with the kit's own device generators. Each leaf
has its own script in `layout/`, and `layout/bitslice.tcl` stacks the leaves
and joins them. `make layout` runs them into `build/layout/` (the .mag files
and a GDS there are build output), and `signoff run signoff/bitslice.toml`
judges the drawn slice.

| Figure | Value |
| --- | --- |
| width | 22.00 um |
| height | 93.36 um |
| area | 2053.9 um2 |
| bit-cell pitch assumed | 5.5 um or less (four columns over the slice width) |
| DRC, kit KLayout deck and Magic full rules | 0 errors |
| LVS, netgen | match, 75 extracted devices (6 shorted dummies dropped, 7 halves merged) |

The slice is 22 um wide because of the pump. The kit's generator draws each
8 um capacitor on a bottom plate 9.86 um wide (its bottom-plate vias
included), so the pair alone takes 20.32 um with the 0.6 um between them, and
the d and q lines and the 1.2 um plate spacing to the next slice's capacitors
take the rest.

| Net | Wiring capacitance |
| --- | --- |
| dl | 24.4 fF |
| dlb | 24.8 fF |
| steer | 6.5 fF |
| pump output (out) | 15.5 fF |
| cap1 | 12.0 fF |
| cap2 | 11.0 fF |
| sae | 14.5 fF |
| q | 10.2 fF |
| sense amplifier out_a | 16.8 fF |
| sense amplifier out_b | 17.4 fF |
| sense amplifier side_a | 12.6 fF |
| sense amplifier side_b | 12.4 fF |
| sense amplifier tail | 9.2 fF |
| sense amplifier cleared | 13.7 fF |
| sense amplifier held | 10.5 fF |
| sense amplifier rst | 7.1 fF |

The wiring figures are from `signoff extract signoff/bitslice.toml bitslice`
(extracted layout, capacitance only), summed over every capacitor on the net.
The data lines are well above the 8 fF estimate that the schematic carried,
mostly because they run as metal3 spines over about 54 um of the slice, from
the column mux to the write driver. steer is joined to one data line through
M1 or M2 of the write driver whenever d is driven, so its wiring adds to that
line's load in reads as well. Most of the wiring on the pump nodes lies in
parallel with the capacitors themselves (9.6 fF from cap1 to vss, 6.4 fF from
cap2 to out and 6.7 fF from out to vss). The estimates are gone from
`spice/bitslice.spice`, since the layout now stands for them.

The leaves are stacked from the top edge down: column mux (13.79 um), data-line
precharge (5.78 um), sense amplifier (43.71 um), write driver (8.07 um) and
pump (22.01 um). The four columns of the bit enter the mux on metal3 at the
top edge, one column in each 5.5 um quarter. Control inputs run across the
whole width on metal2, so that slices placed side by side share them, and are
labelled at the left edge. d and q leave on metal4 at the bottom edge, vdd and
vss are labelled on their metal3 spines.

Every device has its own guard ring, tied to vss for nfets, to vpre for the
precharge pfets and to vdd for the other pfets. The sense amplifier's input
pair and both cross-coupled pairs are each split into two halves of half the
width, placed A B B A between shorted dummies. The tail device is drawn as two
halves beside the input row, which keeps that row and the links across it
short. The amplifier's inner nodes are joined by metal3 links set about 1 um
from the neighbouring links and spines, and rst is linked on the right, next
to the devices that it drives. The write driver's M1 and M2,
which join dl and dlb to steer, are mirror images about the middle of the
slice. The data lines end on the write driver's top channel, and steer runs
from there to the pump's switches on a metal3 spine of its own. C1 and C2 sit
side by side, mirrored, 0.6 um apart with their bottom-plate vias facing each
other, and C3 is placed under the middle of the pair. Every wire within 1.2 um
of their bottom plates is on metal4.

![bit slice layout](doc/datasheet/bitslice_layout.png)

The plot is generated by `tools/plot_datasheet.py` (`make datasheet`) from
the GDS that `make layout` writes, turned a quarter left, so that the column
edge is on the left and the capacitors are on the right.

### Array

The bit cell, the column of sixteen cells with its precharge and the
word-line driver are drawn from plain rectangles by `layout/bitcell.tcl`,
`layout/colprecharge.tcl`, `layout/column.tcl` and `layout/wldriver.tcl`,
under the kit's logic rules. The column script places the drawn cells,
mirrored in pairs so that two cells share each supply rail, over the column
precharge. `signoff run signoff/bitcell.toml` judges the cell alone.
`signoff/bitslice.toml` and `signoff/eupcram.toml` simulate the extracted
column, whose cells are the drawn ones, and the extracted word-line driver.
The macro's read SNM and write trip rows stay on the cell's schematic, as the
specification sets them, and so do the two cells of the sense timer's replica.

| Figure | Value |
| --- | --- |
| bit cell | 5.50 um by 1.84 um, 10.12 um2 |
| column precharge | 5.50 um by 1.94 um |
| column, sixteen cells and the precharge | 5.50 um by 31.38 um, 172.65 um2 |
| word-line driver | 4.54 um by 1.84 um |
| array of sixteen columns, precharge included | 88.0 um by 31.38 um, 2761 um2 |
| bit-line wiring, bl and br | 10.24 fF and 10.26 fF (schematic estimate 6 fF) |
| word-line wiring inside the column | 1.5 fF a row |
| DRC, kit KLayout deck and Magic full rules | 0 errors for each |
| LVS, netgen | match: cell 6 devices, column 99, driver 4 (its fingers merged) |

The cell's nmos strip holds the access device and the two 0.42 um fingers of
each pull-down, and the pmos strip above the nwell edge holds both pull-ups
at 0.25 um length. The bit lines run on metal2 over the whole column (x =
1.375 and 4.125 um of its 5.5 um) and enter the slice's column mux on metal3
through the column precharge. The word line is a metal1 strap that reaches
the cell's left edge and stops 0.14 um short of its right edge, because the
four columns of a bit carry four different word lines side by side. A metal2
strap for each supply joins the rails of the column between the bit lines.
Metal3 and above are free over the cells, for the word lines of a whole array,
which is not drawn. The word line's run across the four bits keeps its 8 fF
estimate in the row decoder.

![bit cell layout](doc/datasheet/bitcell_layout.png)

![column layout](doc/datasheet/column_layout.png)

The column is turned a quarter left, so that its precharge is on the right.

## Building and testing

The sign-off of this project is the machine's `signoff` command. The project
needs it as a tool, together with ngspice, xschem, Magic, Yosys with read_slang,
Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and
the sky130A PDK under `$PDK_ROOT`. The last line of a
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`.

On a fresh machine two commands do all the set-up:

| Command | What it does |
| --- | --- |
| `make demo` | installs what is missing, builds the cells and the sequencer, then runs the pattern in both modes and the charge bench at the typical corner and prints their figures |
| `make test` | installs what is missing, builds everything from source and runs the project's own tests |

### CI

CI (`.ci/run`) runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints each verdict, the lowest free memory of the run, the
core-minutes of every bench (`tools/run_minutes.py`), `signoff/pending` and its
own minutes. `tools/signoff_jobs.py` plans the runs from the cores that CI may
use (its CPU affinity, so `taskset -c 0,1 bash .ci/run` plans for two) and from
the memory, because a macro run holds about 3.6 GB and a quarter of the
memory must stay free. It estimates each configuration's time from its
recorded core-minutes and longest run, and chooses between two lanes (the
macro's configuration in one, the sequencer alone, the drawn bit cell and the
drawn bit slice in turn in the other) and one lane that takes every
configuration in turn on every core. On the 24 GB machine it gives two lanes
with four macro runs and two small runs at once on 8 cores, and one lane with
two runs at once on 2 cores.

| Run (fresh clone, empty HOME, nothing else running) | Wall time | Memory used at peak | Free at peak | Sign-off core-minutes |
| --- | --- | --- | --- | --- |
| commit e8bab06, 8 cores, drawn array, fast-write current bench | 46 minutes | 16.30 of 23.54 GB | 30.7 % | 202.5 |
| commit fa3181a, 8 cores, drawn column, cell and word-line driver | 41 minutes | 16.37 of 23.54 GB | 30.5 % | 188.7 |
| commit 2bd9bf8, 8 cores, estimated array | 26 minutes | 16.40 of 23.54 GB | 30.3 % | 152.3 |
| commit 0b1bb4d, 2 cores (`taskset -c 0,1`), estimated array | 92 minutes | 6.27 of 23.54 GB | 73.4 % | 164.2 |

Core-minutes of each bench in the run of e8bab06 (wall time of each
single-threaded run, from its run folder; four macro runs and two sequencer
runs at once, so each run shares the memory bandwidth with five others), with
the run of fa3181a beside it:

| Bench | Configuration | Runs | Core-minutes | Run of fa3181a |
| --- | --- | --- | --- | --- |
| charge | eupcram | 5 | 68.3 | 64.6 |
| pattern_recycle | eupcram | 5 | 34.2 | 31.8 |
| pattern_fast | eupcram | 5 | 26.9 | 23.9 |
| ctrl_refresh | sequencer | 3 | 25.7 | 28.4 |
| model | eupcram | 5 | 8.5 | 8.0 |
| slice | bitslice | 5 | 7.2 | 9.6 |
| read | eupcram | 3 | 7.0 | 6.5 |
| current_fast | eupcram | 1 | 6.1 | |
| current | eupcram | 1 | 5.7 | 5.4 |
| sense | eupcram | 30 | 4.5 | 3.3 |
| standby | eupcram | 1 | 2.8 | 2.5 |
| planted faults (builds and reruns) | eupcram, bitslice | 11 | 2.2 | 1.8 |
| flow (OpenROAD on every core, wall time) | eupcram | 1 | 0.9 | 1.0 |
| snm, pump_idle, write_trip, sequencer | eupcram, bitcell | 168 | 2.4 | 1.9 |
| total | | 244 | 202.5 | 188.7 |

The bit cell's configuration adds its five snm runs and one write_trip run,
0.1 core-minutes in all. The drawn columns add about 5,900 capacitors and make
each macro run a quarter to a half longer and 0.6 GB larger. No 2-core run was
made on the drawn array. From the core-minutes above, `tools/signoff_jobs.py`
estimates 108 minutes of sign-off on 2 cores, to which `make test` adds about
5, which is within CI's limit of 120 minutes but not within the project's 75.
The fast-write current bench adds one run of about 6 core-minutes. Benches
that the change between the two runs did not touch (model, sense) took 6 to
36 % longer in the run of e8bab06, so part of the growth is the machine's.
Both the 8-core time and the core-minutes are above the project's budgets
(pending `ci_core_minutes`).

Before a release, four runs at tt write every word and read it back, with the
low address nibble, the high one and their complements as data, so that a word
line answering to another word's address shows. They take about 25 minutes
each, so no row uses them and CI leaves them out:

    signoff sim -j 4 signoff/eupcram.toml all_words_low all_words_low_n all_words_high all_words_high_n --corner tt

Their last run, on the design with the pump refresh, gave 0 errors of 256 bits
in each, with the highest unselected word line at 3.6 mV (schematic).

`make routed`, which `make all` includes, runs the stock OpenROAD flow on the
sequencer into `build/ctrl/flow` and writes the routed netlist that the
sign-off benches simulate, `build/ctrl/eupcram_ctrl_routed.spice`.

`make datasheet-sweep` runs the read access at ss over supply and temperature,
and `make datasheet` writes the datasheet's plots into `doc/datasheet/` from a
whole sign-off run of `signoff/eupcram.toml` (`DATASHEET_RUN`, by default
`build/signoff/eupcram`) and that sweep. It needs matplotlib and rsvg-convert.

`make sequencer` runs the sequencer testbench and its reset test in Icarus
outside sign-off, into `build/sequencer/`.

The crossings of the ranges that the sign-off corners leave out (ss hot, ff at
1.62 V and 125 C, ff cold, and tt with high and with low passives) run outside
CI with `make crossings`, and the mismatch records of the write trip and the
pump levels with `make mismatch`. Their commands and last results are in the
corner crossings reference. On the redesigned pump with the extracted slice
every block worked at every crossing and every row's limit held; the share
time constant misses its 0.3 ns design budget at ss and at ff, both at 1.62 V
and 125 C.

## Layout of the sources

| Folder | Content |
| --- | --- |
| `xschem/` | leaf cells: bitcell, precharge, colprecharge, colmux, pump, senseamp, writedriver, sensetimer, nand2, nor3, inv, wldriver |
| `spice/` | hand-written levels above the leaves: column, rowdec, coldec, bitslice, eupcram |
| `layout/` | Magic scripts of the drawn bit slice, the bit cell, the column and the word-line driver, and their leaves |
| `rtl/` | eupcram_ctrl and the real-number model eupcram_model in SystemVerilog |
| `flow/` | the stock OpenROAD flow of eupcram_ctrl (script, configuration, SDC, hooks), its figures and the converter of the routed netlist to SPICE with the kit's cells |
| `benches/` | ngspice decks, their stimulus and their measurement scripts (`benches/post/`), the model bench (`benches/model/`), and the Icarus testbench and reset test of the sequencer (`benches/sequencer/`) |
| `signoff/` | the sign-off configurations of the macro, of the sequencer alone, of the drawn bit slice and of the bit cell, the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings, outside CI |
| `tests/` | tests of the measurement scripts, cases and planted faults |
| `doc/` | the datasheet and its plots, the references of the model, the sequencer testbench and the flow, design review, design notes and corner crossings |
