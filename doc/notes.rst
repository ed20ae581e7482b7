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
