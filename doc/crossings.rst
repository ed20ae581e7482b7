Corner crossings
================

The sign-off corners tie slow transistors to low supply, cold and high
passives (ss), and fast transistors to high supply, heat and low passives (ff).
The supply, temperature and passive ranges allow further combinations, and each
block's shortest bench is run once at the five below. The configuration
``crossings/crossings.toml`` includes the sign-off configuration, so its cells,
benches and rows are those of sign-off, and adds only these corners. It
lies outside ``signoff/``, so CI never runs it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.62
     - 125
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 125
     - low
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - tt_rc_high
     - tt
     - 1.80
     - 25
     - high
   * - tt_rc_low
     - tt
     - 1.80
     - 25
     - low

The pump's C1, C2 and hold capacitor (cap_mim_m3_1) are the only kit passives
in these benches. The wire loads are fixed estimates, and the bit cell, the
sequencer and the logic leaves hold no kit resistor or capacitor, so the two
tt crossings differ only in the pump. The results table below is from the schematic of the design with the pump
refresh (commit e0a87a2), before any block was drawn; the redesigned blocks
follow in their own table.

Running
-------

``make crossings`` runs every bench at the five corners, three runs at a time.
For each bench it calls

::

    signoff sim -j 3 crossings/crossings.toml BENCH --corner ss_hot,ff_hot_low,ff_cold,tt_rc_high,tt_rc_low --samples 0 --out build/crossings/BENCH

and keeps the printed figures in ``build/crossings/BENCH.log``. Each bench has
its own folder, so one block can be run again without losing the others, for
example ``make crossings BENCHES="pump_levels sense pump_idle"`` after a change
to the pump or the write driver. ``CROSSING_CORNERS`` narrows the corners the
same way. ``--samples 0`` makes every run a single nominal one. The read SNM
under mismatch was run once more at the crossings with its 30 samples:

::

    signoff sim -j 3 crossings/crossings.toml snm --corner ss_hot,ff_hot_low,ff_cold,tt_rc_high,tt_rc_low --out build/crossings/snm_mismatch

Limits
------

A crossing run is held to the same limits as the sign-off corners. Two rows are
set at one corner only (``write_trip`` at ss, 1.62 V, -40 C and
``read_mismatch`` at tt), and the crossings show them against their limit for
reference. Design budgets are targets of the plan and gate nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Source
   * - ``snm.read_mv``
     - at least 120 mV
     - row ``read_snm``
   * - ``snm.read_mv``, mean minus 3 sigma of 30 samples
     - at least 40 mV
     - row ``read_snm_mismatch``
   * - ``write_trip.trip_mv``
     - at least 250 mV
     - row ``write_trip``, set at ss
   * - ``pump_levels.node_min_v``, ``node_max_v``
     - within -0.2 V and vdd + 0.2 V
     - pump node range
   * - ``pump_levels.share_tau_ns``
     - at most 0.3 ns
     - design budget, set at ss
   * - ``sense.errors``
     - 0
     - row ``read_mismatch``, set at tt under mismatch
   * - ``sense.split_mv``
     - at least 100 mV
     - design budget
   * - ``pump_idle.idle_over_steady``
     - at most 1.01
     - row ``idle_write``
   * - ``ctrl_smoke.errors``
     - 0
     - no row, outputs against the schedule
   * - ``ctrl_smoke.gap_ns``
     - at least 2 ns
     - design budget
   * - ``pattern_fast.errors``
     - 0 of 32 bits
     - rows ``pattern_fast`` and ``pattern_fast_tt``
   * - ``pattern_fast.wl_unselected_max_v``
     - below 0.3 V
     - design budget

Results
-------

Every block works at every crossing, and every limit above holds at all five.
Figures without a limit are printed for comparison with the sign-off corners.
Pump levels are fractions of vdd.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot_low
     - ff_cold
     - tt_rc_high
     - tt_rc_low
     - Limit holds
   * - ``snm.read_mv``
     - 378.0
     - 309.7
     - 400.4
     - 393.2
     - 393.2
     - yes
   * - ``snm.hold_mv``
     - 639.8
     - 607.1
     - 714.4
     - 688.9
     - 688.9
     - no limit
   * - ``snm.read_mv``, mean minus 3 sigma
     - 304.3
     - 237.2
     - 332.2
     - 322.2
     - 322.2
     - yes
   * - ``write_trip.trip_mv``
     - 536.6
     - 671.6
     - 901.6
     - 721.6
     - 721.6
     - yes
   * - ``pump_levels.a``
     - 5.45
     - 4.24
     - 4.48
     - 5.70
     - 4.30
     - no limit
   * - ``pump_levels.share_6``
     - 0.294
     - 0.331
     - 0.317
     - 0.289
     - 0.320
     - no limit
   * - ``pump_levels.return_6``
     - 0.321
     - 0.343
     - 0.325
     - 0.320
     - 0.322
     - no limit
   * - ``pump_levels.ratio``
     - 0.583
     - 0.617
     - 0.585
     - 0.568
     - 0.575
     - no limit
   * - ``pump_levels.share_tau_ns``
     - 0.297
     - 0.196
     - 0.105
     - 0.166
     - 0.172
     - yes
   * - ``pump_levels.node_min_v``
     - -0.053
     - -0.067
     - -0.082
     - -0.062
     - -0.072
     - yes
   * - ``pump_levels.node_max_v``
     - 0.751
     - 0.855
     - 1.011
     - 0.825
     - 0.927
     - yes
   * - ``sense.errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - yes
   * - ``sense.split_mv``
     - 947.6
     - 959.5
     - 1234.9
     - 1165.5
     - 1099.5
     - yes
   * - ``sense.sae_ns``
     - 0.363
     - 0.215
     - 0.146
     - 0.232
     - 0.207
     - no limit
   * - ``pump_idle.idle_over_steady``
     - 0.9972
     - 0.9997
     - 0.9988
     - 0.9958
     - 0.9994
     - yes
   * - ``ctrl_smoke.errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - yes
   * - ``ctrl_smoke.gap_ns``
     - 2.383
     - 2.401
     - 2.436
     - 2.410
     - 2.410
     - yes
   * - ``ctrl_smoke.clk_to_wl_ns``
     - 0.521
     - 0.354
     - 0.240
     - 0.335
     - 0.335
     - no limit
   * - ``ctrl_smoke.vddl_ua``
     - 95.6
     - 101.5
     - 119.2
     - 106.6
     - 106.6
     - no limit
   * - ``pattern_fast.errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - yes
   * - ``pattern_fast.wl_unselected_max_v`` (mV)
     - 3.6
     - 3.8
     - 3.6
     - 3.6
     - 3.6
     - yes

The narrowest margins are the share time constant at ss_hot, 0.297 ns against
the 0.3 ns budget, and the read SNM at ff_hot_low. Its 309.7 mV (237.2 mV mean
minus 3 sigma) lies below the 314.8 mV (250.0 mV) of sf, the worst sign-off
corner in the last CI run, and well above both limits. The passive corners move the pump's a from 4.30 to 5.70 about its
typical 4.97, and the bit slice's ratio by less than 0.01. The sixth write's
return level is nearly the same at both, because the larger pump is still
filling after six writes (its share level still rises by 0.002 a write) while
its steady return level would be higher (0.351 against 0.337 from the pump
equations).

Note that the gap of ctrl_smoke is that of the sequencer alone on lumped loads.
In the charge bench the smallest gap at ss is 1.61 ns, under the 2 ns budget,
and that case stays on the pending list.

For comparison, the pump bench at the sign-off corners (``signoff sim -j 3
signoff/eupcram.toml pump_levels --corner tt,ss,ff,sf,fs --samples 0``,
schematic) gave these figures. Note that the share time constant at fs is
0.302 ns, over the 0.3 ns that the budget sets at ss.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - ``a``
     - 4.97
     - 5.60
     - 4.24
     - 5.17
     - 4.63
   * - ``share_6``
     - 0.304
     - 0.289
     - 0.333
     - 0.301
     - 0.317
   * - ``return_6``
     - 0.322
     - 0.317
     - 0.348
     - 0.325
     - 0.333
   * - ``ratio``
     - 0.571
     - 0.554
     - 0.650
     - 0.546
     - 0.618
   * - ``share_tau_ns``
     - 0.168
     - 0.275
     - 0.130
     - 0.182
     - 0.302

Runs of the redesigned pump and the drawn slice
-----------------------------------------------

The pump was then steered through the write driver and enlarged, the sequencer
warms it with two shares, and the bit slice is drawn, so the benches of those
blocks were run again at the five crossings with the same command. The slice
is simulated as its extraction (capacitance only). The bit cell did not change,
so snm and write_trip were not run again. pump_levels and pump_idle ran before
the sense amplifier and the sense timer were resized for the drawn wiring,
which does not touch the pump; sense and pattern_fast ran after it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold
     - tt_rc_high
     - tt_rc_low
   * - ``pump_levels.a``
     -
     - 5.96
     - 4.78
     - 4.92
     - 6.14
     - 4.80
   * - ``pump_levels.share_6``
     -
     - 0.275
     - 0.300
     - 0.295
     - 0.271
     - 0.295
   * - ``pump_levels.return_6``
     -
     - 0.293
     - 0.302
     - 0.298
     - 0.298
     - 0.292
   * - ``pump_levels.share_tau_ns``
     - 0.3 (budget)
     - **0.450**
     - **0.311**
     - 0.143
     - 0.246
     - 0.253
   * - ``pump_levels.node_min_v``, ``node_max_v``
     - -0.2, vdd + 0.2
     - -0.067, 0.493
     - -0.081, 0.535
     - -0.092, 0.638
     - -0.075, 0.551
     - -0.085, 0.586
   * - ``pump_idle.idle_over_steady``
     - 1.01
     - 0.9950
     - 0.9972
     - 0.9979
     - 0.9948
     - 0.9977
   * - ``sense.errors``, ``split_mv``
     - 0, 100 (budget)
     - 0, 636
     - 0, 825
     - 0, 1149
     - 0, 914
     - 0, 901
   * - ``ctrl_smoke.errors``, ``gap_ns``
     - 0, 2 (budget)
     - 0, 2.377
     - 0, 2.396
     - 0, 2.430
     - 0, 2.404
     - 0, 2.404
   * - ``pattern_fast.errors``, highest unselected word line
     - 0 of 32 bits, 0.3 V
     - 0, 2.8 mV
     - 0, 3.2 mV
     - 0, 2.4 mV
     - 0, 2.5 mV
     - 0, 2.5 mV

Every row limit holds at every crossing. The share time constant misses its
design budget of 0.3 ns at ss_hot (0.450 ns) and at ff_hot_low (0.311 ns),
where the extracted data line (about 24 fF of wiring against the 8 fF estimate)
and the narrowed share switches meet the low supply and the heat. The share
half lasts 2.5 ns, so at 0.45 ns the line still settles to within 0.4 % of its
level before the switches open, and the budget stays on the pending list.

Runs of the redrawn sense timer and the routed sequencer
--------------------------------------------------------

Once the sense timer had its cell-sized replica stacks and the sequencer was
simulated as its routed netlist, read, ctrl_smoke and pattern_fast were run
again at the five crossings (``make crossings BENCHES="read ctrl_smoke
pattern_fast"``, device bypass on, extracted bit slice, the rest schematics,
routed sequencer). The read bench runs each crossing at its own
temperature and again at -40, 25 and 125 C, because the row
``read_access_range`` sets those three. Every limit holds: 0 errors in each
pattern run, and the longest access is 2.528 ns at ss_hot moved to -40 C,
which is the ss corner with high passives.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot_low
     - ff_cold
     - tt_rc_high
     - tt_rc_low
     - Limit holds
   * - ``read.access_ns`` at -40, 25, 125 C
     - 2.528, 2.475, 2.387
     - 1.735, 1.698, 1.722
     - 1.164, 1.194, 1.306
     - 1.581, 1.580, 1.627
     - 1.577, 1.591, 1.624
     - yes (3 ns)
   * - ``read.split_mv`` at sae, -40 and 125 C
     - 1231.5, 736.6
     - 1237.5, 907.4
     - 1370.2, 1093.6
     - 1292.5, 866.0
     - 1259.4, 835.7
     - yes (100 mV)
   * - ``ctrl_smoke.errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - yes
   * - ``ctrl_smoke.gap_ns``
     - 2.375
     - 2.377
     - 2.413
     - 2.390
     - 2.390
     - yes (2 ns budget)
   * - ``ctrl_smoke.clk_to_wl_ns``
     - 0.515
     - 0.349
     - 0.241
     - 0.332
     - 0.332
     - no limit
   * - ``ctrl_smoke.vddl_ua``
     - 127.9
     - 135.2
     - 159.0
     - 142.5
     - 142.5
     - no limit
   * - ``pattern_fast.errors``
     - 0 of 32
     - 0 of 32
     - 0 of 32
     - 0 of 32
     - 0 of 32
     - yes
   * - ``pattern_fast.wl_unselected_max_v``
     - 0.0027
     - 0.0032
     - 0.0025
     - 0.0025
     - 0.0025
     - yes (0.3 V)

The access at ss_hot moved to -40, 25 and 125 C equals the sign-off's ss
figures of the same run conditions (clean CI run of ba3e98d: 2.528, 2.475 and
2.387 ns), since ss_hot differs from ss only in its temperature. As in sign-off,
the bit slice is its extraction and the rest schematics. The two tt crossings
differ only in the pump, which no read path passes.

Drawn cell and column
---------------------

The drawn bit cell and the bit slice on the drawn column were run once at the
three crossings that move their devices, with the configurations' own corners
moved by ``--at`` (``signoff sim signoff/bitcell.toml snm --corner ss --at
temp=125``, ``--corner ff --at vdd=1.62`` and ``--corner ff --at temp=-40``,
and the same for ``slice`` in ``signoff/bitslice.toml``), commit 4de5728.
The two tt crossings with high and low passives were not run, because these
configurations have no such corner and the cell holds no kit resistor or
capacitor.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read SNM, drawn cell (120 mV)
     - Slice ratio (0.8)
     - Slice phase gap
     - Idle column leakage
   * - ss_hot (ss, 1.62 V, 125 C)
     - 369.8 mV
     - 0.693
     - 1.66 ns
     - 4.5 nA
   * - ff_hot_low (ff, 1.62 V, 125 C)
     - 300.6 mV
     - 0.715
     - 1.76 ns
     - 48.9 nA
   * - ff_cold (ff, 1.98 V, -40 C)
     - 393.3 mV
     - 0.697
     - 1.80 ns
     - 0.3 nA

Every limit holds. The drawn cell's write trip at ss_hot is 547.6 mV
(250 mV). The lowest SNM of the drawn cell is at ff_hot_low, below its
worst sign-off corner (306.0 mV at sf).

Mismatch records
----------------

The write trip at ss and the pump levels at tt were run with 30 fixed-seed
samples (seeds 1 to 30), and ``make mismatch`` repeats both:

::

    signoff sim -j 3 signoff/eupcram.toml write_trip --corner ss --samples 30 --out build/mismatch/write_trip
    signoff sim -j 3 signoff/eupcram.toml pump_levels --corner tt --samples 30 --out build/mismatch/pump_levels
    python3 tools/sample_stats.py build/mismatch/write_trip/spec/write_trip ss trip_mv:low
    python3 tools/sample_stats.py build/mismatch/pump_levels/spec/pump_levels tt share_6:high return_6:low

The script reads each sample's figures and fails on a missing sample or
figure. Sigma is the sample standard deviation, as signoff prints it. The worst
side is the low trip point, and for the pump the high share and low return
level, which go with a weaker pump and a larger bit-line charge. The
specification sets no limit on these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Nominal
     - Mean
     - Sigma
     - Worst
   * - ``write_trip.trip_mv``
     - ss
     - 537.6
     - 529.5
     - 49.6
     - 445.6 (sample 1)
   * - ``pump_levels.share_6``
     - tt
     - 0.3038
     - 0.3038
     - 0.00033
     - 0.3044 (sample 3)
   * - ``pump_levels.return_6``
     - tt
     - 0.3219
     - 0.3219
     - 0.00046
     - 0.3211 (sample 26)
   * - ``pump_levels.share_6``, redesigned pump, extracted slice
     - tt
     - not run
     - 0.2879
     - 0.00037
     - 0.2887 (sample 30)
   * - ``pump_levels.return_6``, redesigned pump, extracted slice
     - tt
     - not run
     - 0.2956
     - 0.00046
     - 0.2947 (sample 10)

The first three rows are from the schematic of the design with the pump
refresh (commit e0a87a2), the last two from the steered pump with C1 and C2
8 um square and the extracted slice. The write trip was not run again, because
the bit cell did not change.

Run time
--------

A whole ``make crossings`` took 39 CPU minutes and 15 minutes on three cores.
A pattern_fast run takes about 4 minutes, and 8 at ff_cold, and a ctrl_smoke run
about 2. ``make mismatch`` took 17 CPU minutes, nearly all of it in the pump
samples.

Not run
-------

The longer benches (pattern_recycle, charge, current, standby, ctrl_refresh
and the all-word runs) and the sense bench under mismatch were not run at the
crossings; read ran only on the redrawn timer and routed sequencer above.
