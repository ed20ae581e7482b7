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

RESULTS_TABLE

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
| ready | out | 1 when the next rising edge accepts req |
| vdd | supply | periphery and array |
| vpre | supply | bit-line and data-line precharge, tied to vdd |
| vddl | supply | sequencer logic, tied to vdd |
| vss | ground | |

Request inputs pass through latches that are open while clk is low and ready
is high, with a setup time of 1 ns before the capturing edge. A request while
ready is low is ignored.

## Building and testing

The sign-off of this project is the machine's `signoff` command. The project
needs it as a tool, together with ngspice, xschem, Yosys with read_slang,
Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. The last line of a
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`.

On a fresh machine two commands do all the set-up:

| Command | What it does |
| --- | --- |
| `make demo` | installs what is missing, builds the cells and the sequencer, then runs the pattern in both modes and the charge bench at the typical corner and prints their figures |
| `make test` | installs what is missing, builds everything from source and runs the project's own tests |

CI (`.ci/run`) runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

## Layout of the sources

| Folder | Content |
| --- | --- |
| `xschem/` | leaf cells: bitcell, precharge, colmux, pump, senseamp, writedriver, sensetimer, nand2, nor3, inv, wldriver |
| `spice/` | hand-written levels above the leaves: column, rowdec, coldec, bitslice, eupcram |
| `rtl/` | eupcram_ctrl in SystemVerilog |
| `synth/` | Yosys script and the converter to a SPICE netlist with the kit's cells |
| `benches/` | ngspice decks, their stimulus and their measurement scripts (`benches/post/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, cases and planted faults |
| `doc/` | design review and design notes |
