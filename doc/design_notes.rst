Design notes
============

Each failure we met on the way, with its cause and its fix. The newest is last.

Read bench out of time
----------------------

The first whole-macro read run at tt_27C_1v80 was stopped by signoff after 20 minutes. The deck
asked for a 20 ps print step, and ngspice also takes the print step as its largest time step, so
the quiet 15 ns of every cycle were simulated in 20 ps steps. We now give 500 ps. The solver still
cuts its step around every edge, and the same read ran in 9.4 minutes of CPU with every read right.

Set-up time and memory of a whole-macro run
-------------------------------------------

Every sky130 MOS instance carries its own copy of the kit's binned models, so a run of the macro
(about 3,800 devices with the controller's hd cells) holds 3 GB and takes 10 to 20 s to set up with
signoff's ngspice settings. Without them (``ngbehavior=hsa``) the same set-up took 320 s, which a
hand run must keep in mind. Eight such runs at once would not fit the machine's 24 GB, so the sign-off
run is limited to six parallel jobs.

Wordline and control wire counted twice
---------------------------------------

The row decoder held 45 um of wordline wire while every column also held its own 2.6 um crossing of
each wordline, and the core added the full width of the array to pre_n, wen, sae and the buffered
controls on top of the columns' crossings. About 6 fF of every wordline and 5 fF of every control
line were counted twice. The column now owns its crossings, because its layout will be extracted,
and the decoder and the core keep only the feed to the array edge (5 um and 20 um).

Decode set-up over its budget
-----------------------------

tick to wlen measured 0.20 to 0.22 ns at tt against a 0.15 ns budget, because the NAND predecoder
needs about 0.15 ns from the row pins and wlen must wait for it. We did not shorten it, because the
margin from the last predecode line to wlen is only 33 to 50 ps in the control-path bench. The
wordline driver is faster than its budget (0.12 against 0.25 ns), so tick to wordline still meets
the sum of both budgets at every corner.

Write window longer than planned at tt
--------------------------------------

The write window comes from a chain of long-channel inverters sized to give at least 3 ns at
fs_n40C_1v62. The same chain gives 3.7 ns at tt instead of about 2 ns. It costs no access time,
because a write never precedes a read in the same cycle, and the whole access still ends within
7.5 ns of its tick at every corner we ran.

Written cells flipping back in the sweeps
-----------------------------------------

The first run of every bench at every corner (``signoff run signoff/sram16x16.toml -j 5`` on
2026-12-24, at the commit that added the project rows of the read bench) gave 14 bit errors in the
sweep at fs_n40C_1v62 and 264 in test_sweep at ff_125C_1v98; the other eight sweep runs had none.
In the fs sweep, word 6 took its new data 2 ns after the clock edge, and then, as its wordline fell
3 ns later, six of its cells flipped back against bitlines that the write drivers still held at
the rails, while the other columns with the same data and the same history kept theirs. These runs
have no mismatch, so identical columns that behave differently point at the solver, not the
circuit: both sweep decks ran with reltol=1e-2 to take a third of the time. The same first 262 ns
at fs run again with ngspice's default tolerances, and with reltol=3e-3, wrote word 6 and kept it.
Those 262 ns took 9.4 minutes of CPU with the defaults and 8.8 with reltol=3e-3, against about
3.3 at reltol=1e-2, scaled from a run of 880 ns. Runs with trtol raised to 30 and to 70 at
reltol=1e-3, which let the step grow without loosening the Newton test, and one with reltol=1e-2
and gear integration, had not finished the 262 ns after 8 minutes and were stopped, so none of
them won the time back. The test_sweep errors at ff_125C_1v98 were not looked at in the
waveforms: words 1 to 8, written back to back in test mode, read back wrong, and they are put
down to the same cause only because the rerun at the default tolerances below has none.
Both sweep decks now keep ngspice's default tolerances, and each may take 90 minutes.
With the defaults, ``signoff sim`` on 2026-12-24 ran the sweep at fs_n40C_1v62, tt_27C_1v80 and
ss_n40C_1v62 and test_sweep at ff_125C_1v98, tt_27C_1v80 and ss_n40C_1v62 with no bit errors, in
33 to 39 minutes of CPU each. In CI 2026-12-24 (the README's results), all ten sweep runs at the
five corners had no bit errors.

Write margin
------------

The write_margin bench contains one cell with the column's precharge and write driver. Each of its
two passes lets the driver write the old bit, and then write the new one while the bench holds
the written bitline through 10 ohm and lowers it from vdd at 9 mV/ns (at 1.8 V). The other
bitline is left to the driver's cross-coupled pull-up. A pass gives the written bitline at the
moment the cell's node on that side falls through vdd/2, and ``wm_mv`` is the lower of the pass
on bl and the pass on blb. Both passes are made in one ngspice run, so they see the same mismatch
draw. A sample takes about 1.3 s of CPU.

The pull-up on the other bitline is gated by the written one, so it only turns on once the
written bitline is well below vdd. Until then the cell discharges the other bitline as in a read,
and at tt without mismatch that bitline sits near 0.16 V when the cell flips at 498 mV. The figure
includes this weak hold. The read bench shows the same thing at speed: at fs_n40C_1v62 the high
bitline of a cell that flips dips to about 0.5 V before the pull-up brings it back, and the cell still
flips 0.5 ns after its wordline.

The project row holds the mean minus 3 sigma of 100 samples at 162 mV or more at every corner.
In the read bench at fs_n40C_1v62 the driver takes the written bitline below 162 mV 0.40 ns after
the wordline crosses vdd/2 and below 10 mV by 0.62 ns, and holds it within 5 mV of ground until
the wordline falls, about 3.5 ns after it rose (0.39 and 0.60 ns at tt). The driver on its own would therefore
allow a limit near zero. We keep 10 % of the lowest supply above that as margin for what the
schematic does not carry: ground bounce while 16 drivers discharge their bitlines at once, the
drop along the vss rail and the bitline, and coupling. A cell that trips at 162 mV also starts to
flip 0.4 ns into its window, which leaves most of the 1 ns flip time of the write row in the
Budgets table of the sram16x16 architecture for its own regeneration.

``signoff sim signoff/sram16x16.toml write_margin --corner CORNER --samples 100 -j 1`` was run at
each corner on 2026-12-24 (sigma of the samples with n - 1):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Mean minus 3 sigma
     - Row
   * - tt_27C_1v80
     - 474.4 mV
     - 40.5 mV
     - 353.0 mV
     - met
   * - ss_n40C_1v62
     - 370.4 mV
     - 39.9 mV
     - 250.8 mV
     - met
   * - ff_125C_1v98
     - 552.6 mV
     - 38.2 mV
     - 437.9 mV
     - met
   * - sf_125C_1v62
     - 505.0 mV
     - 34.6 mV
     - 401.2 mV
     - met
   * - fs_n40C_1v62
     - 290.8 mV
     - 40.2 mV
     - 170.1 mV
     - met

fs_n40C_1v62 leaves only 8 mV to the limit. The bl and blb sides have the same mean within 4 mV
at every corner, and the lower one is blb in 57 or 58 of the 100 samples.

Write window against flip time
------------------------------

The read bench prints ``write_ratio_min``, the least ratio of write window to flip time over
every user write and flip write of its case and every cell that the write changes. The window is
the time in which the selected wordline and wen are both above vdd/2, and the flip time runs from
the wordline crossing vdd/2 to the cell's q crossing it. A cell that should flip and does not, or
that is not on its new side 18 ns after the clock edge, withholds the figure, so the project row
(3 or more) fails. The runs below are ``signoff sim signoff/sram16x16.toml read --corner CORNER``
on 2026-12-24 with the schematic column, and each line is the write that gave the least ratio. The ss_n40C_1v62 run did
not finish within the read bench's 25 minutes while the machine ran other simulations, and the
figure there comes from the same deck in a copy of the project with ``patience = 3``, where it took
about 49 minutes of CPU.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window
     - Flip time
     - write_ratio_min
     - Write
   * - tt_27C_1v80
     - 3.55 ns
     - 0.44 ns
     - 8.1
     - user write of word 0, column 5
   * - ss_n40C_1v62
     - 4.62 ns
     - 0.63 ns
     - 7.3
     - user write of word 0, column 5
   * - ff_125C_1v98
     - 3.05 ns
     - 0.36 ns
     - 8.5
     - flip write of word 1, column 4
   * - sf_125C_1v62
     - 5.09 ns
     - 0.57 ns
     - 9.0
     - flip write of word 1, column 7
   * - fs_n40C_1v62
     - 3.54 ns
     - 0.49 ns
     - 7.2
     - flip write of word 1, column 4

Every flip is well inside the 1 ns that the write row of the Budgets table allows. The same bench
at tt_27C_1v80 with sram_column extracted from its drawn layout gave write_ratio_min = 4.3, from the
flip write of word 0, column 12 (window 3.55 ns, flip time 0.82 ns). At fs_n40C_1v62 it gave 3.04
from the same cell (window 3.54 ns, flip time 1.16 ns). The drawn column flips a cell nearly twice
as slowly as the schematic one, which misses the 1 ns flip time and leaves the row met by 1 %
there. Note that these
runs have no mismatch, so the operating point at the start leaves some cells near vdd/2 (0.77 to
0.86 V at tt). The first write to such a word checks them for their new bit but takes no flip
time from them.

Start-up
--------

At power-up the timing latch may come up set, with a wordline high and precharge off. tick does
not move while rst_n is low, so only the write-window timeout can reset it. The startup bench
ramps the bench supply from 0 V to vdd in 1 us with rst_n low throughout and prints
``settle_ns``, the time from the supply reaching 98 % of vdd until all 16 wordlines, wen and pre_n
are below 10 % of vdd and stay there to the end of the run, 100 ns later. A signal that is still
high at the end withholds the figure. The project row allows one cycle (20 ns). The ramp reaches
the core because benches/macro.inc now feeds it from the bench supply through vcore, a 0 V source
kept as the ammeter. The power bench reads that current with the opposite sign from before, and
gave idd_ma = 0.2176 at tt_27C_1v80 on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Corner
     - sram_column
     - settle_ns
     - CPU time
   * - tt_27C_1v80
     - schematic
     - 0
     - 573 s
   * - tt_27C_1v80
     - extracted
     - 0
     - 142 s
   * - ss_n40C_1v62
     - extracted
     - 0
     - 133 s
   * - ff_125C_1v98
     - extracted
     - 0
     - 139 s
   * - sf_125C_1v62
     - schematic
     - none, stopped by signoff after 30 minutes
     - 1,799 s
   * - sf_125C_1v62
     - extracted
     - 0
     - 116 s
   * - fs_n40C_1v62
     - extracted
     - 0
     - 126 s

These are ``signoff sim signoff/sram16x16.toml startup --corner CORNER -j 1`` on 2026-12-24, with
user plus system time from ``/usr/bin/time``. The configuration took sram_column from its drawn
layout, as extracted by Magic, from the middle of these runs on, so tt and sf were run with both.
In every run that finished, the latch came up reset and every signal was already low at the 98 %
point. With the schematic column the sf run is slow from the start of the ramp: a copy of the
deck that stopped at 400 ns, with the supply at 0.65 V, had not finished after 8 minutes of CPU.
The extracted column, which the sign-off run now uses, takes about 2 minutes at every corner.

A scratch copy of the project, with the schematic column, checked that the bench sees a latch
that stays set. Its sram_timing
had the timeout input of the NAND3 tied to vdd, and a 2 mA current pulled active_n low for 1 ns at
985 ns, 5 ns after the 98 % point. At tt wl0 and pre_n stayed high to the end, no settling time
was printed and the row failed. With the timeout left in place, the same pull gave settle_ns =
9.8 ns, since the timeout cleared the latch and precharge was back 3.8 ns after the pull ended.
A first version pushed the current into wlen instead and took it 0.9 V above vdd.
That opened the PMOS of the rwl pass gate, the replica fired sae and reset the latch, so that
version could not tell a stuck latch from a good one.
