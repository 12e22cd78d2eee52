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
high at the end withholds the figure. The project row allows one cycle (20 ns). The core's own
source, vcore, takes the same ramp as the bench supply, because the bench sets core_ramp to 1.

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

Column layout: array and precharge
----------------------------------

The column is drawn by ``scripts/draw_column.py`` with klayout.db, and ``make`` writes it to
``build/gds/sram_column.gds``. The column is 6.0 um wide, which is its pitch in the array, so the
16 columns and the replica abut with no gap. Its 16 bitcells sit at the top, the precharge below
them, and the periphery below the precharge. The precharge's
bottom edge is the column's y = 0.

Every horizontal line shared by the columns runs across the full width on met1 and reaches both
edges, so neighbours join by abutment. bl and blb run on met2, 0.3 um wide, at x = 1.5 um and
x = 4.5 um, from the top of the array down into the sense amplifier. The supplies are tied through
the column by met2 straps: vss on both side edges (0.34 um each, so two neighbours make one 0.68 um
strap) and vdd on the axis at x = 3.0 um. Only bl, blb, the vss straps and a shared vdd rail (met1,
0.24 um on each side) cross the boundary between the precharge and the periphery. Everything else
keeps half its own spacing rule from every edge of the column.

.. image:: column_layout.png

The picture is drawn by ``scripts/plot_layout.py`` from the GDS: the whole column on the left, and
on the right the two lowest rows of the array, the precharge and the top of the write driver at
6.5 times the scale.

Bitcell
~~~~~~~

One bitcell is one row, 6.0 um by 3.2 um. Its two half-cells are mirror images about the column's
axis. Each has its pull-down (1.2/0.15) and pull-up (0.42/0.15) on one vertical poly stripe, with
the pass gate (0.42/0.15) beside them and its bitline contact jogged to the bitline on met1. The
pull-downs sit near the vss edge of the row and the pull-ups near the vdd edge. The storage nodes
cross over on li1 to poly contacts of the opposite inverter, q at one height and qb at another, so
the two wires never meet.

Every second row is drawn upside down, so each row shares its vss rail, ptap and
pull-down sources with one neighbour and its vdd rail, ntap and nwell with the other. An nwell
strip therefore runs across the full width at every second row boundary. Taps sit on the axis
at every row boundary, alternately ptap and ntap, so every device is within 2 um of a tap of its
own well. Each row carries its wordline on a met1 rail 1.2 um above its vss edge, contacted to both
pass-gate polys.

Precharge
~~~~~~~~~

The precharge is 2.9 um high. The two pull-ups (0.84/0.15) sit under bl and blb, and the
equaliser (0.42/0.15) sits on the axis with its gate along the axis, bl on its left and blb on its
right. All three share one poly, contacted to the pre_n rail through the equaliser's gate. The
pull-up sources and two ntaps drop on met1 to the vdd rail on the bottom edge.

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Placement
     - Effect
   * - bitcell halves mirrored about the axis
     - bl and blb see the same pass-gate junction, contact and met1 jog in every row
   * - bl and blb at mirrored x, 1.5 um from the axis
     - equal coupling to the vss straps, the vdd strap and every rail they cross
   * - precharge pull-ups mirrored, equaliser on the axis
     - equal drain load on bl and blb, one equaliser junction on each side

Magic's extraction gives bl and blb 13.1 fF of wiring each over the array and precharge alone, and
18.6 fF and 18.4 fF in the whole column, where the periphery adds a little more to bl. The
schematic had estimated 9.1 fF. Each wordline carries 1.5 fF in every column, against the 0.34 fF
of the estimate.

Area
~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Area
   * - bitcell (one row)
     - 6.0 um x 3.2 um
     - 19.2 um2
   * - array of 16 rows
     - 6.0 um x 51.2 um
     - 307 um2
   * - whole column with precharge and periphery
     - 6.0 um x 132.27 um
     - 793.6 um2, 49.6 um2 per bit

The column's area is signoff's ``sram_column.area_um2``.

Bitcell right half mirrored about the wrong axis
------------------------------------------------

The first draft of the array and precharge alone, checked with the kit's KLayout deck and Magic's
full rules, had poly spacing errors in every right half-cell. The right half was placed with
KLayout's mirror flag, which mirrors about the x axis, so the right pass gate's poly ran down from
its diffusion instead of up to its wordline contact. The transistor function now adds a turn of
180 degrees to the flag, which makes it a mirror about the y axis.

Poly notch at the cross-coupling contacts
-----------------------------------------

The same run reported poly.2 at both cross-coupling contacts. The poly stub from each inverter's
gate to its contact was 0.15 um high and the contact's poly pad 0.27 um, so the pad's overhang
faced the gate stripe 0.16 um away. The stub is now as high as the pad.

Poly contact too close to the pull-up
-------------------------------------

Magic's full rules (not the KLayout deck) then found the qb contact 0.215 um from the pull-up's
diffusion. Inside psdm Magic asks 0.235 um of a poly contact to P diffusion (licon.9 with
psdm.5a), more than the 0.19 um that we had allowed for. The pull-ups were moved up by 30 nm.

Via spacing across the column edge
----------------------------------

Three abutted copies of the array and precharge, checked with both decks, failed via.2: the vss
strap vias sat 0.15 um from each side edge, so those of two neighbours came 0.15 um apart. The
vss straps were widened from 0.3 um to 0.34 um and the vias centred on them, now 0.19 um apart
across the edge.

Inner probes of the core benches after extraction
-------------------------------------------------

The first read at tt_27C_1v80 on the extracted column (``signoff sim signoff/sram16x16.toml read
--corner tt_27C_1v80``) gave no figures, because its post script found no vector
xcore.xcol0.xb0.q in the raw file. In the extracted netlist that node is xb0_q inside each column,
and signoff renames a probe to it only where the deck itself places the extracted cell. The read,
sweep and test_sweep decks reach the cells through the core and build the names in a foreach
loop, so nothing renames them. The sweep decks now save and read xcore.xcol{C}.xb{R}_q, so they
need the extracted column. The read deck asks for both names and ngspice keeps the one that
exists, and the measurement takes whichever is in the raw file.

Column layout: periphery
------------------------

The periphery of the column is drawn by ``scripts/draw_column.py`` into one cell,
``sram_column_periphery``, 6.0 um wide and 77.84 um high. Its top edge is its own y = 0 and meets
the bottom edge of the precharge. It uses the same transistor, contact and tap functions as the array
and adds only placement code: a row frame, inverter, NAND2 and pass-gate
islands, and the wires, drawn net by net. The ports that start in the periphery are listed in
``PORT_LABELS`` (layer, x and y in the periphery's frame), and the top cell labels them there.

Rows
~~~~

Most of the logic sits in rows. A row has an n strip and a p strip with a 1.0 um gap between
them, and each strip is 0.85 um from its rail (0.9 um where gates are contacted beyond the strip).
Devices are aligned on the gap side of their strip, so a shared gate is one straight poly stripe
across the gap. Its pad sits in the gap, 0.18 um above or below the centre, and is offset 0.21 um
towards the source column so that the drain can cross the gap on li1 beside it. Neighbouring rows
are mirrored to share a rail, its tap and the nwell. The nwell, nsdm and psdm are drawn as
full-width bands, so the wells join those of the neighbouring columns.

Pass gates and the clocked feedback inverters have split gates, and their two controls swap
between the strips (load on the p gate of one device and on the n gate of the next, for example).
These gates are contacted beyond their strips, and the two nets cross in the gap: one on met2, the
other underneath it on met1. Where the met2 leg would cut the vdd strap on the axis it goes up to
met3 instead.

Wiring follows one plan throughout. Vertical signals run on met2, horizontal ones inside a row on
li1 in the gap or on met1 over the strips, and the shared controls (wen, sae, inv, load_dout,
load_flip, wb) on met3 across the full width. Supplies follow the array: vss on the met2 straps at
both side edges, vdd on the met2 strap on the axis, with a via from every rail to its strap. The
periphery draws the lower half of the vdd rail that it shares with the precharge and relies on the
precharge's via to the vdd strap there.

Floorplan
~~~~~~~~~

The write driver is split. Its bitline devices and the inverters that drive them sit right under
the precharge. Its flip latch and data select sit at the bottom, because raw and strobe are made
below the sense amplifier, and only dsel then has to climb past the latch.

=================================  ===========  ==========================================
Part (top to bottom)               Height (um)  Contents
=================================  ===========  ==========================================
write driver, bitline devices      10.38        pull-ups, pull-downs, wen_n, d and d_n
StrongARM latch                    13.90        resets, p pair, n pair, input pair, tail
output buffers                     5.22         b1 to b4
set-reset latch                    6.06         two NAND2 of 1.68 um devices
strobe chain                       7.50         delay inverters, NAND2 and buffer
dout stage                         20.09        polarity gates, latch, held_n, pin driver
write driver, flip latch           14.36        load, flip latch, data select, wb_n
=================================  ===========  ==========================================

The last 0.33 um is the implant band under the bottom rail. wdata and dout leave at the bottom
edge on met2, at x = 5.3 um and x = 1.565 um.

Matching
~~~~~~~~

Every matched pair is a mirror image about the column's axis (x = 3.0 um), with each device of a
pair in one orientation, so the two halves see the same diffusion, poly neighbours and wiring.

* The write driver's pull-ups and pull-downs are two four-finger strips centred on the axis,
  sharing the vdd or vss column there, so bl and blb carry the same drain and gate load. The
  cross-coupled pull-up gates are reached by equal met1 wires, bl on one track and blb on the
  other.
* The input pair is one diffusion of eight fingers of 3.0/0.25, the four on the left for bl and the
  four on the right for blb, sharing the tail column on the axis. Each gate bar is contacted right
  under its bitline. Dummy poly stripes at both ends give the outer fingers the same neighbours as
  the inner ones.
* The n pair is two fingers of 3.0/0.3 on each side, and the p pair one finger of 1.5/0.3 on each
  side sharing a vdd column on the axis, with the reset devices outside it.
* The cross-coupling cannot be symmetric in one layer, so out_bl reaches the right gate bar over
  the top of the n pair and out_blb reaches the left one underneath it, on met1.
* sae comes down two trunks that are mirror images, 0.5 um outside the bitlines, and goes on to the
  strobe chain on met3. A met3 stub on the other side and a vss wire opposite the dsel track keep
  the neighbours of out_bl and out_blb alike.
* The output buffers and the two NAND2 of the set-reset latch are mirror images too.

In the extracted column bl carries 18.57 fF and blb 18.40 fF. Most of the difference is wen_n, whose
met2 runs 0.5 um from bl through the bitline devices and is static during a read.

Checks
~~~~~~

Each block was checked alone with ``signoff extract`` on a scratch configuration of kind analog,
and with the kit's KLayout deck (one thread) and Magic's full rules. The strobe chain has no
subcircuit of its own, so its 14 devices were copied out of ``cells/sram_column.sp`` into a scratch
subcircuit for that check. The whole column was run with the array and precharge of
``scripts/draw_column.py``, against ``cells/sram_column.sp`` without its Cw wire capacitors.

==========================================  ==========  ==============================
Layout                                      DRC         LVS
==========================================  ==========  ==============================
sram_write_driver                           clean       matches
sram_sense_amp                              clean       matches
strobe chain                                clean       matches its scratch subcircuit
sram_dout                                   clean       matches
sram_column_periphery                       clean       (covered by the column)
sram_column, with the array and precharge   clean       matches
==========================================  ==========  ==============================

The offset bench was then run on that extracted column with ``signoff sim`` at tt_27C_1v80 with 30
samples, and on its schematic for comparison:

==================  ==============  ================
Netlist             Mean offset     Sigma
==================  ==============  ================
schematic           -2.0 mV         7.04 mV
extracted column    +2.3 mV         6.65 mV
==================  ==============  ================

Problems met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first Magic run on the sense amplifier alone flagged li.5 at both ends of every column of the
2.0 um tail device. For 1.68 um and 2.0 um devices the outer licons land 0.06 um from the diffusion
ends and the li1 strip from ``transistor()`` stops 0.065 um past them, short of the 0.08 um that
the rule asks for. Such strips are now lengthened by 0.03 um at both ends.

The same run flagged diff/tap.10 at the side edges, because the rail taps ran to the edge and the
nwell around them ended there. A column is checked without neighbours to continue the well, so the
taps now stop 0.25 um inside each edge. It also found that a poly contact must be 0.235 um from p
diffusion (licon.9 with psdm.5a), not the 0.19 um that holds for n diffusion.

The first ``signoff extract`` of the strobe chain failed with every pull-up at 0.84 um where the
schematic has 0.42 um. The delay inverters and the NAND2 had been drawn at the buffer's width and
now have their own.

The first ``signoff extract`` of sram_dout found open shorted to vdd. The met2 leg of the crossing
between the latch's pass gate and its feedback inverter ran across the axis and cut the vdd strap.
That leg now goes up to met3 over the strap.

The first offset run on the extracted column gave a mean of -20.5 mV against -2.0 mV on the
schematic, with the same sigma. sae then came down a single trunk on the right, which coupled
0.51 fF into blb and 0.15 fF into bl, so every rising edge of sae kicked blb harder. With the two
mirrored trunks and the met3 drop described above, the mean came to +2.3 mV.

Circuit fault of the drawn column
---------------------------------

The drawn column has a second planted fault, ``sense_latch_minimum_width``, next to the layout
fault that LVS catches. It stands for a sizing slip. The StrongARM's cross-coupled NMOS pair
(``Xn_bl``, ``Xn_blb``) is entered in ``cells/sram_sense_amp.sp`` and drawn in
``scripts/draw_column.py`` at the kit's minimum finger width, two fingers of 0.42 um a side
(w=0.84) as in the reset devices, in place of two fingers of 3.0 um (w=6). Schematic and layout
agree, so the layout stays DRC clean and LVS matches all 196 devices. The offset row is then
simulated on a consistent extracted column and has to catch the slip on its own.

=====================  =========================  ==========
Column                 sa_offset_extracted sigma  Limit
=====================  =========================  ==========
as drawn               6.68 mV                    12 mV
with the fault         39.2 mV                    12 mV
=====================  =========================  ==========

Both figures are at tt_27C_1v80 with 30 samples, from
``signoff sim signoff/sram_column.toml sa_offset --corner tt_27C_1v80 -j 3`` on 2026-12-24, once in
the project and once in a patched copy of it (about 230 s of CPU each).
``signoff run signoff/sram_column.toml --only faults -j 3`` on the same day caught both faults,
this one at 39.15 mV, in about 455 s of CPU. The faulty samples spread from -93.4 mV to +86.3 mV, close
to the +/-100 mV that the offset search then covered. A sample outside the range prints no figure,
and the fault would be caught by a missing figure instead of the limit. The search now spans
+/-200 mV in 15 steps, with the same 12 uV resolution.

Crossings outside the sign-off corners
--------------------------------------

The five sign-off corners leave out several combinations that the specification's ranges allow.
Before the corners count as closed, each block's shortest bench was run once at each of them with
``signoff sim signoff/sram16x16.toml BENCH --corner CORNER --at NAME=VALUE -j 1`` on 2026-12-24, at
commit c9ecb54, so with the schematic column and its estimated wire loads (the column was not
drawn yet). ``wire_scale`` multiplies every estimated wire capacitor of the core, so the last two
rows put the wiring 20 % heavy against fast transistors and 20 % light against slow ones. The SNM
and offset benches carry no estimated wire, so they were not run at those two. snm ran its 100
samples and sa_offset its 30, and the figure is the row's statistic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run as
     - t_access (ns)
     - split (mV)
     - ctrl to wlen (ns)
     - SNM 3-sigma (mV)
     - offset sigma (mV)
   * - ss, 125 C, 1.62 V
     - ss_n40C_1v62, temp=125
     - 2.98
     - 769
     - 0.251
     - 365
     - 7.67
   * - ff, -40 C, 1.98 V
     - ff_125C_1v98, temp=-40
     - 1.98
     - 1158
     - 0.129
     - 434
     - 6.99
   * - ff, 125 C, 1.62 V
     - ff_125C_1v98, vdd=1.62
     - 2.40
     - 873
     - 0.190
     - 315
     - 8.06
   * - sf, -40 C, 1.62 V
     - sf_125C_1v62, temp=-40
     - 2.87
     - 1264
     - 0.200
     - 328
     - 6.82
   * - fs, 125 C, 1.62 V
     - fs_n40C_1v62, temp=125
     - 2.68
     - 691
     - 0.211
     - 380
     - 7.50
   * - tt, 27 C, 1.62 V
     - tt_27C_1v80, vdd=1.62
     - 2.67
     - 955
     - 0.211
     - 363
     - 7.25
   * - tt, 27 C, 1.98 V
     - tt_27C_1v80, vdd=1.98
     - 2.17
     - 1041
     - 0.155
     - 430
     - 7.39
   * - wires 20 % high, ff
     - ff_125C_1v98, wire_scale=1.2
     - 2.08
     - 1021
     - 0.139
     - not run
     - not run
   * - wires 20 % low, ss
     - ss_n40C_1v62, wire_scale=0.8
     - 3.08
     - 995
     - 0.228
     - not run
     - not run

Every read run had no read error and no extra dout crossing, so no block stopped working and no
gating row was missed at a crossing. Of the stretch rows, the slow-corner stage budgets missed by
as much as at ss_n40C_1v62 itself (clock to tick 1.22 ns at ss and 125 C). The least control-to-wlen margin, 0.129 ns at ff and -40 C, is close
to the 0.139 ns of ff_125C_1v98 itself, so the fast corner stays the one that guards it.

Write window too short for the drawn cell
-----------------------------------------

The drawn cell flips about twice as slowly as the schematic one, because its storage nodes carry
the wiring of the cross-coupling. The read bench on the extracted column gave a flip time of
1.16 ns and write_ratio_min = 3.04 at fs_n40C_1v62, and 2.85 at ss_n40C_1v62, which missed the
project row (``signoff sim signoff/sram16x16.toml read --corner CORNER -j 1`` on 2026-12-24).
The plan's 1 ns flip time at fs is missed too. We did not widen the pass gate, since that costs
read SNM, and lengthened the write window instead. The five long pull-downs of the window chain
in sram_timing went from 3 um to 3.5 um, which also lengthens the timeout that ends a read whose
sae never comes. A write never precedes a read in the same cycle, so the access time does not
move. The same command then gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - write_ratio_min, 3 um
     - write_ratio_min, 3.5 um
     - t_access, 3.5 um
   * - tt_27C_1v80
     - 4.31
     - 5.41
     - 2.91 ns
   * - ss_n40C_1v62
     - 2.85
     - 3.55
     - 4.05 ns
   * - fs_n40C_1v62
     - 3.04
     - 3.83
     - 3.37 ns

Note that ss_n40C_1v62, not fs, now gives the least ratio.

Operating point lost with the core's ammeter in series
------------------------------------------------------

To let the start-up ramp reach the core, the core's source was first replaced by a 0 V ammeter in
series with the bench supply. With that change the read bench at ss_n40C_1v62 failed every
operating-point method (gmin and source stepping) and fell back to a transient operating point,
after which the run took about 49 minutes of CPU and overran its 25-minute limit. The same deck
with the core on its own source solved the operating point by gmin stepping at once and ran in
6.6 minutes. The core keeps its own source, a PWL that is flat at vdd, and the startup bench sets
core_ramp so that the same source ramps with the bench supply.

Replica loads from the extracted column
---------------------------------------

The replica column is not drawn, so its wire loads stay estimates, but they now follow the drawn
column. Its wordline carries 24.5 fF, the extracted wiring of 16 columns at 1.53 fF each, in place
of 5.9 fF, and its bitline 18.5 fF, the extracted bitline wiring, in place of 9.1 fF. Every column
also hangs 16.7 fF of extracted wiring on sae, mostly the two mirrored trunks through the sense
amplifier, so the offset bench now loads its sae driver with 370 fF for the other 15 columns and
drives it with the replica's own 12/4 last stage.

The write-margin and start-up benches were run at the same crossings on 2026-12-24 at commit
7736a47, with the drawn column, by the same command. startup gave settle_ns = 0 at ss and 125 C,
ff at 1.62 V, sf at -40 C, fs at 125 C and with the wires 20 % high at ff and 20 % low at ss. Its
runs at ff and -40 C and at tt with 1.62 V and 1.98 V were stopped to keep the memory within six
whole-macro runs and were not repeated. write_margin (mean minus 3 sigma of 100 samples, project
limit 162 mV) gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - write_margin
   * - ss, 125 C, 1.62 V
     - 220 mV
   * - ff, -40 C, 1.98 V
     - 478 mV
   * - ff, 125 C, 1.62 V
     - 307 mV
   * - sf, -40 C, 1.62 V
     - 432 mV
   * - fs, 125 C, 1.62 V
     - 161.6 mV, missed by 0.4 mV
   * - tt, 27 C, 1.62 V
     - 280 mV
   * - tt, 27 C, 1.98 V
     - 427 mV

The fs crossing at 125 C misses the row. These runs still loaded the bench's bitlines with the old
9.1 fF estimate. With the 18.5 fF of the drawn column's extracted bitline wiring, the same command
gave 160.6 mV there and 169.4 mV at fs_n40C_1v62 itself (met, against 170.1 mV before). The miss
was later mended by widening the driver's cross-coupled pull-ups (section Write margin at fs and
125 C).

Controller clock-to-output over t_ctrl
--------------------------------------

The controller's first run through the kit's stock OpenROAD flow (``signoff sim
signoff/sram16x16.toml flow`` on 2026-12-24, on commit bf502e3 with the flow's files added) routed
with no violation and met setup and hold at both corners. Its outputs, though, leave it 1.41 to
1.51 ns after clk at ss_n40C_1v60 with the 5 % derate, against the benches' t_ctrl of 1 ns. The
flow's clock tree is two clkbuf_16 deep (0.58 ns at that corner), and the dfrtp_1 behind each
output takes another 0.91 ns into its core load. A larger flop does not help at these loads,
because dfrtp_2 and dfrtp_4 are slower than dfrtp_1 below about 20 fF, and a tree of one buffer
would still leave about 1.2 ns. So it is the benches' t_ctrl that has grown instead, to 1.55 ns
(the slowest output rounded up), in every deck that co-simulates the controller, and the
t_ctrl_margin row now holds it above the flow's figure. The buf_2 of each bench output still comes
on top, which is conservative. The read bench gave 1.25 ns from clk to tick at ss with the old
t_ctrl, so the simulated access time at ss grows by about 0.55 ns, inside the 0.95 ns that was left
to 5 ns. The plan's 1.2 ns budget for this stage is not met by the stock flow.

Real-number model
-----------------

The model (rtl/sram16x16_model.sv) follows one access stage by stage. The controller's
clock-to-output is the benches' clock tree and tick's output flop. The core's input buffer, its
tick delay and the timing block give tick to wlen. The decoder and driver give t_decode plus
ln 2 R C into the wordline's load C. The replica column and sae
driver give wlen to sae. The cell discharges its bitline between the wordline and sae, as an RC
with the cell as a resistor vdd / I_cell, and the sense amplifier with the output stage takes
t_sense plus tau ln(v_ref / split) from sae to dout.

The model bench takes these figures from three block runs at the bench's corner, through the
sign-off's header and netlist, so that the column is the extracted one:

* column_loads: one extracted column, with its bitlines forced through 100 ohm. It writes row 0,
  reads the cell current at bl = vdd and at vdd/2, steps bl by 200 mV with every wordline low for
  the bitline capacitance, and ramps wl1, sae, pre_n and wen in turn to read the charge that each
  pin takes.
* front: the clock tree and tick's flop, the input buffer and tick delay, timing block, decoder
  and replica, with every wordline, sae, pre_n and wen loaded by 16 times that charge over vdd
  plus the core's feed. Two more decoders on a long
  wlen pulse drive one wordline at that load and one at twice it, and the difference gives R.
* column_sense: the extracted column's sense amplifier and output stage into an hd buffer and
  10 fF, sae ramped with the edge that front measured, at splits of 0.1 and 0.6 of vdd in both
  directions.

Then the model runs in Icarus under flip_ctrl on tests/cases/model.seq, and the whole macro reads
the same case on transistors. In the tt_27C_1v80 run of the CI run of commit a4c0952 the column
took 4.2 fC on a wordline, 50 fC on sae, 7.7 fC on pre_n and 15 fC on wen, the cell gave 148 uA and
the bitline 36.2 fF (35.6 fF before the write driver's pull-ups grew). The sense time hardly
depends on the split (0.963 ns at 0.18 V, 0.959 ns at 1.08 V, the slower falling dout of each),
because the strobe chain's fixed delay dominates it.

Note that the agreement at the bench's own loads does not test how the wordline stage is split
between t_decode and ln 2 R C, because t_decode is what remains of the measured stage once R C is
taken off. R comes from the two extra decoders alone, and only a change of driver or load, such
as the planted narrow driver below, exercises it.

With t_ctrl = 1 ns, ``signoff sim signoff/sram16x16.toml model --corner CORNER`` on commit de1424f
(2026-12-24, with R still taken from a second front run) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
     - Model split
   * - tt_27C_1v80
     - 2.880 ns
     - 2.904 ns
     - 0.83 %
     - 1,110 mV
   * - ss_n40C_1v62
     - 4.019 ns
     - 4.044 ns
     - 0.63 %
     - 1,096 mV
   * - ff_125C_1v98
     - 2.420 ns
     - 2.444 ns
     - 0.99 %
     - 1,162 mV
   * - sf_125C_1v62
     - 3.241 ns
     - 3.257 ns
     - 0.50 %
     - 1,046 mV
   * - fs_n40C_1v62
     - 3.336 ns
     - 3.368 ns
     - 0.95 %
     - 969 mV

With t_ctrl = 1.55 ns, the same command on commit 679aaaf (sf and fs on 5ea8fdf, which changed documents only) gave 3.430 against 3.454 ns at tt
(0.69 %), 4.569 against 4.598 ns at ss (0.62 %), 2.970 against 2.995 ns at ff (0.82 %), 3.791
against 3.807 ns at sf (0.41 %) and 3.886 against 3.916 ns at fs (0.78 %), with the same splits.

The model runs about 25 ps early everywhere. Most of it is the controller's co-simulation, whose
bridge takes about 50 ps more from clk to tick in the macro than the front run's buffer stage.
The read bench measured a split of 1,165 mV at tt against the model's 1,110 mV.

The planted fault wordline_driver_narrow (tests/faults) enters every wordline driver's pull-up
at 0.42 um in place of 3 um. It was run on two patched copies, at ss_n40C_1v62 with the benches of
commit 3fdb6d0 (t_ctrl 1 ns) and at tt_27C_1v80 at commit f67ebec. The model's wordline resistance
rose from 2.6 to 33 kohm at ss, its wordline crossed half supply after sae, and its
split fell to 0 mV at ss and at tt, so the model_split row fails. The transistor read of the same
bench was wrong in all three reads at ss, but right at tt (3.452 ns). The model counts the cell's
discharge from the wordline's 50 % point, while the pass gate conducts from its threshold, so its
split is pessimistic for a wordline that rises several times slower than designed. With the
drawn drivers the model's split is 1,110 mV at tt against the read bench's 1,165 mV, and 1,096 mV
at ss against 1,217 mV (read bench figures from the CI run of commit 7736a47).

Model bench slips
-----------------

The first model run printed a split of 1.7 mV, because a factor of 1e-3 for kohm times fF was
also applied to uA times ns over fF, which is already in volts. The test of the model in Icarus
now checks the split against the RC formula. The first run with the narrow wordline driver fault
stopped on a failed measure: R came from a second run with twice the load on the same wordline,
and with the weak driver the self-timed wlen pulse ended before that wordline reached half
supply. R now comes from two extra decoders driven by a long wlen pulse of their own.

Load on sae
-----------

The column_loads run shows that one extracted column takes about 28 fF on sae (50 fC at 1.8 V),
16.7 fF of it wiring, where the replica's sae driver was sized for 6 fF a column. Sixteen columns
and the feed are about 450 fF against the 104 fF in the driver's sizing comment. The read and
model benches simulate the real load, and the access time is met at every corner, but the
wordline-to-sae stage misses its plan budget at ss (stretch row stage_wl_sae). A larger sae
driver, or a shorter sae trunk in the column, is the place to win back time. Neither was tried.

Sweep tolerance
---------------

The two sweeps take two thirds of the sign-off's CPU time, so their tolerance was revisited. The
sweep at tt_27C_1v80 was run three times side by side on 2026-12-24 from commit bf502e3: as it was,
with ``option trtol=14`` and with ``option reltol=3e-3``. trtol gained nothing (1,451 s against
1,447 s of CPU), which was read then as the truncation error not setting the time step; ngspice had
kept trtol at 1 (section Time step of the whole-macro benches). reltol=3e-3 took 995 s. All
three gave 0 bit errors, the 256 stored cell levels at the end agreed with the default run within
14 uV, and the 19 dout access times within 29 ps (2.913 against 2.917 ns worst). Both sweeps were
then run at fs_n40C_1v62, the write corner, at commit de1424f with the reltol=3e-3 line added to
both decks: 0 bit errors each,
959 s and 1,059 s of CPU, and stored levels within 20 uV of the default-tolerance runs of the CI
run of commit 7736a47. The sweeps now run at reltol=3e-3. Every other bench keeps the default,
including read, whose write ratio and access time are measured figures.

Write margin at fs and 125 C
----------------------------

The write margin's miss at the crossing fs, 125 C, 1.62 V (160.6 mV against 162 mV, section
Replica loads from the extracted column) came from the driver's cross-coupled pull-ups. At 0.84 um
they let the cell discharge the held bitline far enough to weaken the flip. At 1.26 um, with the
schematic driver of commit 5989a7b, ``signoff sim signoff/sram16x16.toml write_margin --corner
fs_n40C_1v62 --at temp=125 -j 1`` gave 172.1 mV for 100 samples on 2026-12-24. The drawn pull-ups
were widened the same way, which makes the column 0.42 um taller (132.69 um, 796.1 um2), and
sign-off's DRC, LVS and extraction checks of the column passed on it in a ``signoff run
signoff/sram_column.toml --only drc,lvs,pex`` of that day. The crossing is now a row of its own,
write_margin_fs_hot, and the pending list holds nothing.

Offset bench read before the latch had decided
----------------------------------------------

The offset bench finds the decision point by a binary search of 15 steps, and each step reads
raw - raw_n at the end of its transient. With the transient ending 1.4 ns after sae, the schematic
column without mismatch gave +2.56 mV at ss_n40C_1v62, where its symmetry should give zero. In the
last steps of the search the split is a few tens of microvolts, the StrongARM takes longer than
1.4 ns to resolve it at ss, and the set-reset latch still holds its initial raw = 0, which the
search takes as a decision for blb. The bench now reads 3.9 ns after sae. The same schematic then
gave +0.20 mV (run folder of ``signoff sim signoff/sram16x16.toml sa_offset --samples 0
--schematic --corner ss_n40C_1v62`` at commit 425208e, its deck run by hand with both windows).
Every offset figure before this change carried part of that error at ss.

Drawn sense amplifier tilted by its own wiring
-----------------------------------------------

Without mismatch the extracted column gave +3.94 mV at tt_27C_1v80 (``signoff sim
signoff/sram16x16.toml sa_offset --samples 0`` at commit 6f5964d, whose column is that of CI
2026-12-24c), and the schematic 0.02 mV. The same deck with every wiring capacitor of the column
taken out gave 0.03 mV, so the tilt is in the
wiring and not in the devices' drawn junctions. Setting one coupling at a time to its mirror
image's value (scratch copies of that run folder) showed where it comes from:

=====================================  ==========  ===========  ============
Coupling                               out_bl      out_blb      Offset after
=====================================  ==========  ===========  ============
own mid node                           0.527 fF    0.571 fF     +2.59 mV
other side's mid node                  0.168 fF    0.208 fF     +2.20 mV
sae                                    0.393 fF    0.372 fF     +2.40 mV
=====================================  ==========  ===========  ============

out_blb reaches the left gate bar underneath the n pair, and that met1 crossing runs over the mid
columns of both sides. The mid nodes fall with the tail when sae rises, so they pull out_blb
down and the latch leans towards raw = 0. out_bl now carries a met1 stub 0.5 um below the
crossing, its mirror image in length and position. That brought the figure to +2.0 mV at tt and
+1.5 to +2.5 mV at the other corners with the longer read of the section above. The sae coupling
was left, because we could not find a drawn shape of sae that is nearer one output than the other.
Moving both sae trunks to met3 did not help: it took the trunk's coupling off the dsel track but
put bl and out_bl next to dsel instead (0.51 and 0.31 fF), and the offset stayed at +2.1 mV. With
a retuned sae driver in the bench (the 40/8 of a first retune), whose edge is sharper, the figure
rose to +3.9 mV at ff_125C_1v98 and +3.1 mV at sf_125C_1v62 (``signoff sim ... sa_offset
--samples 0``, all five corners, commit 425208e), so out_blb now also carries a 1.2 um met2 finger
beside the vdd strap, about 0.14 fF of static load. The five corners then gave +0.67 to +1.14 mV,
and with the final 24/8 driver the crossings below gave +0.37 to +1.32 mV.

Floorplan of the drawn core
---------------------------

Every block of the core is now drawn by its own klayout.db script, and every script takes the
kit's rules and the transistor-drawing function from ``scripts/layout_kit.py``. The blocks are not
assembled yet. The plan for their places is below, and each block was drawn so that it can abut
its neighbours there. Sizes are the bounding boxes that ``scripts/plot_blocks.py`` prints from
the GDS that ``make`` writes.

==================  ===============  ========  ==================================================
Block               Size (um)        Area      Place
==================  ===============  ========  ==================================================
sram_column (16)    6.0 x 132.69     796.1     side by side at a 6.0 um pitch, 96.0 um in all
sram_rowdec         17.25 x 51.86    894.6     left of column 0, rows level with the array's
sram_replica        12.0 x 73.115    877.4     right of column 15, cells level with the array's
sram_timing         45.1 x 12.415    559.9     below the decoder, beside the columns' periphery
sram_ctrl_buf (4)   6.0 x 7.915      47.5      beside the timing block
==================  ===============  ========  ==================================================

The blocks add up to 15,260 um2 (16 columns, the decoder, the replica, the timing block and four
buffers), 59.6 um2 a bit, before any feed, supply ring or pin.

The decoder's rows stand at the array's 3.2 um row pitch with the array's mirroring, so each
wordline driver meets its row on met1 at the array's left edge and the supply rails continue
into the array. Its nwell bands run to the edge and merge with the array's. A scratch placement
of the decoder against the column was clean in the kit's KLayout deck and joined all 16
wordlines.

The replica column is two column pitches wide. Its first column holds the replica bitline, drawn
as a column's bitline with the column's own precharge cell, and 16 cells of the array's bitcell
in the array's orientation and rows: the eight in the rows farthest from the detector are the
active replica cells, their inner node forced by tying the left gate to vdd, and the other eight
are held off with their wordline on vss. The second column holds the eight load cells, so
replica_wl runs over 16 cell widths as a wordline of the array does and sees 32 access gates.
The detector, the sae_n stage and the sae driver sit below the precharge, where a column's
periphery starts, and sae leaves on met3 at the height of the columns' sae line, so that the
driver's load is the columns' line itself, spread evenly over the 16 columns. A scratch
placement against the column was clean in the kit's KLayout deck and joined sae, pre_n, vdd and
vss by abutment.

Between the blocks the core keeps only estimated feeds, each at 0.13 fF/um and scaled by
wire_scale: 20 um for pre_n, wen, sae, wlen and each buffered control from the timing block and
buffers to the array or the decoder, and 116 um for rwl, which crosses the array to the replica.

Sense enable far later than the sense amplifier needs
-----------------------------------------------------

With the drawn column in the core, sae fired at a bitline split of 0.77 to 1.41 V, where the row
asks for 100 mV and the offset is under 8 mV a sigma, and the access time at ss_n40C_1v62 left only
0.40 ns to 5 ns. Two things made sae late. The replica's 12/4 driver had been sized for about
104 fF, and sixteen drawn columns put about 450 fF on sae (section Load on sae). And the dout
latches opened from a fixed delay after sae, set for a 100 mV split, so every extra millivolt of
split was waited for twice.

The retune has three parts.

* The strobe now comes from the sense amplifier's own decision. set_n and reset_n both sit high
  until the StrongARM decides and one of them falls, so strobe = NAND2(set_n, reset_n) followed
  by two inverters. The set-reset latch settles raw and raw_n two NAND delays after that edge,
  and the strobe reaches the latches' enables one gate later than that. raw and raw_n alone
  could not serve, because they keep the last read's value when the new bit equals it. sae no
  longer runs down to the strobe chain, which took 8.2 fF of wiring a column off sae (16.7 to
  8.5 fF).
* The replica fires earlier. Eight replica cells in place of four pull rbl to the detector in
  about half the time, and the sae driver is sized for the load that the extraction gives: 3/6
  into 24/8, about 250 fF for 16 columns (6.1 fF of tail and reset gates and 8.5 fF of wiring
  each) and the feed. The offset bench's sae driver is the same two stages.
* The wordline already closes from sae through the active latch of the timing block. In the
  schematic the start pulse, which holds the latch set, lasts 0.21 ns at ff_125C_1v98 and 0.3 to
  0.35 ns at tt, shorter than wlen to sae in the runs below (0.37 and 0.50 ns), so letting sae
  end the wordline needed no change. The drawn block's start pulse was not measured.

The read bench now prints ``latch_margin_ns``, the least time from a latch's inputs settling
(within 10 % of the rail) to that latch opening: raw and raw_n to the dout latch in user reads,
raw to the flip latch in flip reads. Its limit is zero, because a latch that opens before its
inputs have settled passes the first transition of the set-reset latch, and a dout latch can
then pass the old raw_n for a read of an inverted word. The latch follows its input while it is
open, so a negative margin shows as a glitch on dout before it shows as a wrong read. The first
version of this figure timed strobe itself at its 50 % point and gave -0.037 to -0.068 ns, because
the latches' own enable gates come one gate after strobe. Against the enables, as the row now
reads, it gave 0.086 ns at ff_125C_1v98 and 0.323 ns at ss_n40C_1v62.

Stage times at ss_n40C_1v62, worst over the reads of the read bench:

=======================  ====================  =======================  ======================
Stage (ns)               CI 2026-12-24c        retuned, other blocks    retuned, every block
                                               schematic                drawn
=======================  ====================  =======================  ======================
clk to tick              1.802                 1.802                    1.811
tick to wlen             0.309                 0.309                    0.396
wlen to wordline         0.235                 0.235                    0.353
wordline to sae          0.650                 0.405                    0.493
sae to dout              1.650                 1.317                    1.343
access time              4.60                  4.02                     4.26
least split at sae       1,195 mV              740 mV                   720 mV
=======================  ====================  =======================  ======================

The middle column is ``signoff sim signoff/sram16x16.toml read`` on a working copy of commit
425208e with the replica retuned, the last column the same command at commit 88c543e with every
block of the core drawn and extracted. The retune won back 0.58 ns at ss. Drawing the timing
block and the decoder gave 0.24 ns of it back: the drawn timing block's wlen is 0.09 ns slower
than its schematic and the drawn decoder's wordline 0.12 ns slower, from the wiring of the wlen
spine and of the predecode lines that the schematics held as estimates. The access time at ss is
4.26 ns, 0.06 ns over the 4.2 ns that we aimed for and 0.74 ns inside the limit. CI 2026-12-25
(commit 2e92d19) gave every figure of the last column again at ss to the digits shown.

Profile of a sweep
------------------

One sweep at tt_27C_1v80 was profiled by running the deck of a ``signoff sim`` run folder by hand
with ``rusage all`` after the transient. The deck was that of a read run of a working copy made
between commits 6f5964d and 425208e, with the strobe taken from the decision and eight replica
cells, its control block replaced by the sweep's. ngspice was
run without the ``.spiceinit`` that signoff writes into each run folder, so its set-up of 523 s
(403 s of subcircuit and parameter expansion, 119 s of parsing) is not what signoff pays, and
only the transient's figures below count.

=============================  =================  =================  =================
Figure                         print step 500 ps  print step 2 ns    print step 5 ns
=============================  =================  =================  =================
accepted time points           9,750              8,589              8,509
rejected time points           2,643              2,660              2,675
Newton iterations              50,352             48,528             48,462
transient analysis time        922 s              788 s              1,041 s
=============================  =================  =================  =================

Of the 922 s of the first run, loading the devices took 704 s, factoring the matrix 114 s,
solving it 22 s and the truncation error 29 s. Each time point took 4.1 Newton iterations. The
cycles cost about the same whatever they do: a write took 125 accepted points, a flip read 140, a
flip write 123 and a user read 145. 5,852 of the 9,750 points fall in the first 6 ns of a cycle,
where the access happens, and the rest mostly in the quiet 14 ns, where the 500 ps print step,
which ngspice also takes as its largest step, held the solver to 28 steps a cycle.

With a 2 ns print step the sweep gave the same bit errors (0) and stored levels within 4 uV of
the first run, with 12 % fewer accepted points. With 5 ns it saved only 80 points more. Its
analysis time is higher because the machine was busier during that run, which also makes the
times of the first two less exact than their counts. Both sweep decks now print at 2 ns. The
read bench keeps 500 ps, because it measures edges. The solver's rejected steps (21 %) and its
device loading, three quarters of the time, were not attacked: earlier tries with a larger trtol
and with gear integration were slower (section Written cells flipping back in the sweeps); the
trtol tries never took effect (section Time step of the whole-macro benches).

Crossings of the drawn core
---------------------------

After the retune, with every block of the core drawn, read, sa_offset (30 samples, and once
without mismatch) and write_margin (100 samples) were run once at each crossing below on the
extracted netlists, with ``signoff sim signoff/sram16x16.toml read sa_offset write_margin
--corner CORNER --at ...`` at commit 88c543e on 2026-12-25. The wiring crossings build copies of
every drawn block's extraction with the capacitors scaled (``make wiring WIRE_SCALE=1.2``) and
simulate them with ``-D wiring=1.2``; the read also takes ``--at wire_scale=1.2`` for the core's
feeds. The write-margin bench keeps its own bitline wiring estimate, so its wiring crossings
repeat its corner.

=========================  =======  ======  ========  ========  ==========  ==========  =======
Crossing                   Access   Split   Control   Latch     Offset      Offset      Write
                           (ns)     (mV)    to wlen   margin    sigma (mV)  nominal     margin
                                            (ns)      (ns)                  (mV)        (mV)
=========================  =======  ======  ========  ========  ==========  ==========  =======
ss, 125 C, 1.62 V          4.05     550     0.288     0.227     6.10        +0.79       243
ss_n40C_1v62, wiring +20%  4.46     696     0.303     0.359     5.17        +1.32       262
sf, -40 C, 1.62 V          3.95     938     0.252     0.264     5.39        +0.93       439
fs, 125 C, 1.62 V          3.69     519     0.245     0.133     6.01        +0.65       172
ff, 125 C, 1.62 V          3.30     726     0.206     0.118     6.40        +0.54       328
ff, -40 C, 1.98 V          2.80     945     0.138     0.084     5.80        +0.59       494
tt, 27 C, 1.62 V           3.70     732     0.258     0.203     5.70        +0.64       296
tt, 27 C, 1.98 V           3.02     777     0.176     0.137     6.23        +0.71       449
ff_125C_1v98, wiring -20%  2.80     843     0.143     0.074     6.77        +0.37       466
=========================  =======  ======  ========  ========  ==========  ==========  =======

Every run read right, with no extra dout crossing. Every row is met at every crossing: the
least split is 519 mV (fs at 125 C), the longest access 4.46 ns (ss with the wiring 20 %
heavy, 0.20 ns more than at the corner), and the least write margin 172 mV (fs at 125 C)
against the project's 162 mV. The control-to-wlen margins set the skew limits of the flow: the
least at 1.62 V and 1.80 V, 0.206 ns at ff, 125 C, 1.62 V, for the slow corner, and the least at
1.98 V, 0.138 ns at ff, -40 C, for the fast one.

The split column is the least split at sae over the reads of each run. Over these crossings it ran
from 519 mV to 945 mV, the largest at ff, -40 C, 1.98 V, and over the five corners of CI 2026-12-25
(commit 2e92d19) from 695 mV (fs_n40C_1v62) to 817 mV (ff_125C_1v98), against 773 to 1,408 mV
at the crossings before the retune (section Sense enable far later than the sense amplifier needs).
sae still waits for three to six times the 150 mV that the retune kept as its floor.

Supply current by block
-----------------------

The power bench's supply current, 0.2767 mA at tt_27C_1v80 with reads and writes alternating at
50 MHz, is 10.0 pJ a cycle at 1.8 V. ``scripts/power_by_block.py`` reran the power run of CI
2026-12-25 (commit 2e92d19) at tt with each block of the core on a 0 V source of its own, averaged
over the same twenty cycles:

=================  ==========  ========
Block              Current     Share
=================  ==========  ========
16 columns         0.1988 mA   71.8 %
timing block       0.0432 mA   15.6 %
replica column     0.0209 mA   7.6 %
decoder            0.0109 mA   3.9 %
control buffers    0.0030 mA   1.1 %
core               0.2767 mA   100 %
=================  ==========  ========

The blocks add up to the core's current to four places. Each column draws 12.4 uA; the run does
not split a column further, so how much of that restores the swung bitlines was not measured. The
timing block, next, drives the wlen, pre_n and wen spines across the array. The breakdown was not
run at the other corners.

Sign-off out of memory
----------------------

The first CI run with every block drawn gave the macro five jobs and the block configurations
three beside it, on the reckoning that a block's runs are small. They are not all small: the
decoder's and the replica's own benches load their block with 16 extracted columns, about 3 GB a
run. With five whole-macro runs of up to 4.2 GB beside them the machine ran out of its 24 GB, and
the kernel ended all five sweeps of the macro 15 minutes in (its log, 2026-12-25 at 10:58). make
now runs the block configurations first, one at a time, and the macro's after them, each with as
many jobs as the free memory holds at 4.2 GB a job and the cores allow: five on this machine.

Netlists the macro's benches simulate
-------------------------------------

Each drawn block has a ``layout`` key in signoff/sram16x16.toml and an ``extracted`` key that
points at the copy of its extraction that make writes in build/wiring. A run folder of the macro
shows what a bench really simulates: the cells.spice of a read run at ss_n40C_1v62, 125 C, holds
sram_timing, sram_rowdec, sram_replica, sram_ctrl_buf and sram_column, each headed "extracted by
the project", and the kit's sky130_fd_sc_hd__buf_2 and buf_1 as schematics. The core itself,
typed out by scripts/gen_core.py, stays a netlist of those blocks joined by the estimated feeds.
The block benches keep their own blocks: sa_offset the extracted column, write_margin and snm the
schematic cells.

Sign-off time with every block drawn
------------------------------------

Until then CI with every block drawn had not finished: the first run ran out of memory (section
Sign-off out of memory), and a second, started on commit 6d4c65b, left no log behind when the
machine that ran it was shut down. The parts were therefore timed one by one on 2026-12-25, on a clean clone of commit 6d4c65b, with ``/usr/bin/time
-v`` around each command, several at a time on the 8 cores.

The block configurations, ``signoff run CONFIG -j 3`` each, one after another:

=================  ==========  ============================  =====================
Configuration      Wall time   CPU time (user plus system)   Peak memory of a run
=================  ==========  ============================  =====================
sram_column        456 s       689 s                         413 MB
sram_rowdec        220 s       635 s                         2,969 MB
sram_replica       85 s        239 s                         2,741 MB
sram_timing        15 s        39 s                          412 MB
sram_ctrl_buf      3 s         10 s                          410 MB
=================  ==========  ============================  =====================

make ran them one at a time before the macro's configuration, so they held the machine for 13
minutes at about two busy cores. The column's own faults took 336 s of it.

The macro's benches at tt_27C_1v80, ``signoff sim signoff/sram16x16.toml BENCH --corner
tt_27C_1v80`` (CPU time as user plus system; the samples of sa_offset, write_margin and snm ran
side by side, so their peak is that of one sample):

================  =============  ============
Bench             CPU time       Peak memory
================  =============  ============
sweep             900 s          3,294 MB
test_sweep        863 s (with    3,296 MB
                  bypass)
read              363 s          3,291 MB
power             463 s          3,276 MB
model             239 s          3,276 MB
startup           148 s          3,277 MB
sa_offset         486 s          185 MB
write_margin      293 s          107 MB
snm               57 s           107 MB
================  =============  ============

Every whole-macro run holds 3.3 GB, not the 4.2 GB that make had budgeted, whatever the bench:
the memory is that of the core's 3,900 or so kit MOS instances, each with its own copy of its model,
and not that of the saved waveforms. Three changes came of these figures.

1. The two sweeps run with ``option bypass=1``, which lets ngspice skip a device's model
   evaluation while its terminal voltages stay within the tolerances. Profiled, a sweep spent three
   quarters of its transient loading the devices (section Profile of a sweep), and the cells of
   the rows that a cycle does not access sit still. Each pair below ran side by side on the same
   build, without and with bypass (for the sweep as an option line in its control section, for
   the others in benches/macro.inc of a working copy):

   ===============  ========  ========  ====================================================
   Bench, corner    Without   With      Figures, without against with
   ===============  ========  ========  ====================================================
   sweep, tt        900 s     746 s     0 and 0 bit errors, the 256 stored levels within
                                        0.9 uV
   read, tt         363 s     299 s     t_access 3.2781 and 3.2795 ns, split 755.5 and
                                        754.6 mV, latch margin 0.1505 and 0.1506 ns
   read, ss         433 s     368 s     t_access 4.2621 and 4.2618 ns, split 719.9 and
                                        719.7 mV, latch margin 0.3232 and 0.2887 ns
   power, tt        463 s     455 s     0.27675 and 0.27674 mA
   startup, tt      148 s     139 s     settle 0 and 0 ns
   ===============  ========  ========  ====================================================

   Bypass saves a sixth of a sweep, and the sweeps count bits and stored levels, which it left
   alone. It moved the read's latch margin at ss_n40C_1v62 by 34 ps, because that figure is read
   where raw comes within 10 % of its rail on a slow tail, and it saved the power bench nothing, so
   only the sweep decks carry it. test_sweep with bypass took 863 s at tt and gave 0 bit errors
   and 0 done errors; it was not run without bypass on this build. A 2 ns print step in the read,
   tried with bypass, moved clk to tick 50 ps later (1.7878 against 1.7378 ns) and t_access with
   it, so the read and power benches keep their 500 ps print step; only the sweeps, which measure
   no edge, print at 2 ns. With bypass the sweep still catches the two broken controllers of the
   design review (section Broken controllers there): 336 and 168 bit errors at tt, as without it.
2. A whole-macro run is budgeted at 3.7 GB, its measured peak and 12 % more, so the macro takes
   six jobs in the 23.7 GB free instead of five.
3. scripts/signoff_all.py, which ``make signoff`` runs, no longer runs the block configurations
   one at a time before the macro's. The three whose runs hold under 1 GB (column, timing block,
   control buffer) run one after another beside everything else, with the cores and memory that
   the macro's jobs leave over (two jobs here); the decoder's and the replica's run side by side
   with the cores and memory that are left beside that chain (three jobs each here); the macro's
   runs after them. Each configuration's peak a run is written beside it in the script, and a
   test (tests/test_signoff_plan.py) checks for 1 to 32 cores and 8 to 64 GB free that the jobs
   running together never hold more cores than the machine has or more memory than it had free.
   On a machine with 2 cores the chain runs first and alone, and every configuration gets two
   jobs or, side by side, one each.

With these changes ``.ci/run`` passed on a clean clone of commit 2e92d19 on 2026-12-25 (CI
2026-12-25 in the README) in 3,481 s, 58 minutes, with every configuration SIGNOFF PASS. The
sign-off took 3,424 s of wall time and 18,255 s of CPU. The decoder's and the replica's
configurations took the first 6 minutes beside the small ones, and the macro's six jobs the rest.
Under load a run is slower than alone: the sweep at tt took 939 s in CI against 746 s alone, and the
test_sweep 1,047 s against 863 s. The likely cause, which was not profiled, is that six to eight
runs of 3.3 GB each, whose devices each carry their own model, share one memory bus and one 32 MB
cache. 58 minutes is near the 60 that CI must stay under; the memory per run, which sets both the
six jobs and the slowdown, comes from the kit's model files and signoff's ngspice settings, which
the project does not change.

A second run of ``.ci/run`` on a clean clone of commit f74be1f, whose changes since 2e92d19 leave
the benches alone, took 3,393 s, with the decoder's and the replica's configurations done in 4
minutes instead of 6, and every figure equal.

Floorplan of the assembled core
-------------------------------

The core is assembled from the drawn blocks by one klayout.db script, which places them by
abutment and draws only straight feeds between them, the supply straps and bars, and a label on
metal for every port at the core's edge. Coordinates below are in the plan's frame, with column
0's lower left corner of the precharge at the origin. The GDS is shifted so that its own lower
left corner is at (0, 0), as the LEF needs.

================  ==========================  ===========================================
Block             Outline (x, y in um)        Placement
================  ==========================  ===========================================
16 columns        0 to 96, -78.26 to 54.43    side by side at 6.0 um, column k at x = 6k
sram_replica      96 to 108, -18.69 to 54.43  abuts column 15, in the columns' frame
sram_rowdec       -18.55 to -1.30,            1.3 um left of column 0, its rows level with the
                  2.57 to 54.43               array's
sram_timing       -18.92 to -6.50,            turned 90 degrees clockwise, below the decoder,
                  -47.40 to -2.30             its outputs facing the columns
sram_ctrl_buf     -12.50 to -6.50,            four in a stack below the timing block, every
(wb, inv,         -78.39 to -48.82            other one mirrored so that two share a rail
load_dout,
load_flip)
sram_ctrl_buf     -30.60 to -24.60,           eight in a stack at the left edge, rows above
(row3 to row0,    -5.99 to 52.39              tick; the first and third delay stages also
tick, three                                   mirrored left to right
tick delay
stages)
================  ==========================  ===========================================

The core's outline is 140.4 by 143.3 um (x from -31.8 to 108.6, y from -83.7 to 59.6), 20,119 um2
or 78.6 um2 a bit, against 15,640 um2 for the blocks alone.

The decoder stands 1.3 um clear of column 0, more than the 1.27 um that two separate nwells need,
so that its wells and implants do not have to meet the array's. Its 16 wordlines and 17 rails
cross the gap on met1 as drawn feeds.

Spines and feeds
~~~~~~~~~~~~~~~~

The columns already carry every spine across the array by abutment: the wordlines and pre_n on
met1, the bitlines and the supply straps on met2 (vss at every column edge, vdd at the middle), and
wen, sae and the buffered controls inv_b, load_dout_b, load_flip_b and wb_b on met3 lines across
the periphery at y = -6.28, -11.33, -44.04, -50.87, -65.52 and -73.83. sae enters the array from
the replica's driver at the right, so the sae driver sees the columns' line itself, and the
timing block picks sae up at column 0's left edge.

Every feed that the script draws is a horizontal run on met3 (0.34 um wide, 0.7 um pitch) and a
vertical run on met2 (0.28 um wide, 0.6 um pitch), joined by via2, so two feeds can cross but never
touch. The channel between the timing block and column 0 is 6.5 um wide and holds nine vertical
tracks: pre_n, rwl, wen, sae and wr for the timing block, and wb_b, inv_b, load_dout_b and
load_flip_b from the buffers. pre_n turns onto met1 at y = 2.35, right below the decoder, to meet
the columns' pre_n line. wlen leaves the timing block on its left side and reaches the decoder's
wlen input from below, through a channel between the timing block and the decoder (y from -1.4
to 2.1) that also holds the four buffered row feeds. The input stack's outputs come down five
met2 tracks between the stack and the decoder (x from -23.4 to -21.0) into that channel, and the
tick delay's links run on two more tracks beside the stack (x = -31.2 and -24.0).

rwl runs from the timing block across the whole array to the replica's wordline driver on met3 at
y = -3.0, between the precharge and the wen line, where the columns have no met3. It crosses the
32 bitlines at right angles, about 108 um of wire in all, against the 116 um that the estimated
feed of the block netlist assumed. The wordlines' far end is column 15's right edge at x = 96,
beside the replica's own wordline driver. The replica's wordline carries 32 access gates, as a
wordline of the array does (eight active cells and eight load cells), on a folded met3 trunk with
33 fF of extracted wiring against 24.5 fF for an array wordline, and it starts from rwl, which the
timing block passes from wlen in a read.

Supply grid
~~~~~~~~~~~

The stock sky130hd grid reaches a macro only from its horizontal met5 straps (1.6 um wide at a
27.2 um pitch) down to met4 pins named VDD or VSS. The core carries vertical met4 straps, 1.2 um
wide, over every block, and every strap spans the core's full height of about 143 um, so it crosses
at least five met5 straps wherever the core is placed. They are the core's VDD and VSS pins.

=====================  ============================  ====================================
Straps                 x (um)                        Joined down to
=====================  ============================  ====================================
VSS over the columns   0.17, 6, 12, ... 96, 102,     the columns' and the replica's met2
and replica            107.83                        vss straps, by via2 and via3
VDD over the columns   3, 9, ... 93, 99, 105         the met2 vdd straps
and replica
VSS, left              -19.19 to -17.94              the decoder's met2 vss strap and the
                                                     timing block's vss rail (met1)
VDD over the decoder   -17.57 to -16.37              the decoder's met2 vdd strap
VSS and VDD over the   -12.33 and -9.50              the buffers' rails, through their
buffers                                              met2 pads
VSS and VDD over the   -30.43 and -27.60             the same, for the input stack
input stack
VDD over the timing    -6.89                         the timing block's vdd rail (met1)
block
=====================  ============================  ====================================

A drop is a via2 and a via3 stacked on a met3 pad (and a via1 where the rail is met1), placed only
where the met3 of the blocks and feeds leaves room. Over the array every strap drops about every
3.2 um, because the array has no met3. Two met3 bars, 2 um wide, above the array (VSS at y = 55.0
to 57.0, VDD at 57.6 to 59.6) and two below it (VSS at -79.0 to -81.0, VDD at -81.6 to -83.6)
join every strap of their net, so that the core is one VDD and one VSS net on its own and
the blocks that have no strap of the array's (timing block, buffers) are tied to the rest.

The SPICE ports vdd and vss of sram16x16_core are the LEF pins VDD and VSS.

Pins
~~~~

The controller will stand on the left. The controls reach the core's left edge on met3, from the
top: row3 to row0 and tick at their input buffers, then rd, wr, wb, inv, load_dout and load_flip.
wdata0 to wdata15 and dout0 to dout15 leave each column straight down on met2 to the bottom edge,
wdata k at x = 6k + 5.3 and dout k at x = 6k + 1.565, so no two data feeds cross.

Order and crossings on the left:

* Buffered tick runs down its track to the channel and then on met2 down to the timing block,
  crossing the row feeds. The decoder's address inputs are at its bottom, above the timing
  block's tick input.
* rwl's, pre_n's and sae's vertical runs cross other feeds' horizontal runs in the channel.
* wr enters the timing block on its right side, so its feed passes below the timing block to
  its track in the channel.

The floorplan above is the one that was reviewed (design review, Sixth round), with the decoder's
gap, the replica's wordline load and the straps' coordinates as drawn. Two changes came of the
review and of the first drawing. The decoder's rails now cross its gap to column 0, so its
wordline drivers draw from column 0's straps as well as from their own. And every drop has two
cuts of each via, and the replica's straps drop over its periphery too, where the sae driver
draws most of the replica's current.

Assembly
~~~~~~~~

``scripts/assemble_core.py`` reads the five blocks' GDS that make writes, places them, and takes
every port's position from the blocks' own labels, so a block that moves a port moves its feed
with it. The labels inside the blocks are then removed, so that only the core's own labels name
nets. The core's GDS takes about a second to write. Its DRC (the kit's KLayout deck and Magic's
full rules), LVS, extraction and LEF check each take about 10 s in its own configuration. The
extraction holds 3,902 devices and 13,919 capacitors, against 12,700 capacitors in the blocks'
own extractions, and LVS matches the core's structural netlist, which holds devices only.

The SPICE ports vdd and vss of sram16x16_core are the met4 pins VDD and VSS. The labels on the
straps name those two nets, and LVS matches them to the schematic's vdd and vss, so the benches,
which connect the core by position, need no change.

Supply grid of the assembled core
---------------------------------

The grid was sized from the peak of the power bench's supply current at tt_27C_1v80. Its deck was
run once more by hand with the current written out, on a working copy between commits 6c153fe
and 9463b2f with the core extracted whole: the average was 0.284 mA, as the bench prints, and the
peak 6.54 mA (5.95 mA over the worst 100 ps), 2.9 ns after the clock edge of every fourth cycle,
where the precharge restores the bitlines. We take that peak as drawn evenly by the 16 columns,
0.41 mA a column, and the sae driver's own edge (250 fF in a 0.10 ns 20 to 80 % rise at tt, about
3.4 mA at its peak) as the largest load of any other block. Resistances are the kit's typical
values from Magic's technology file: met1 and met2 0.125 ohm/sq, met3 and met4 0.047 ohm/sq, one
via2 or via3 cut 3.41 ohm.

======================================================  ==========  ==========
Path of a column's vdd at the peak                      Resistance  Drop
======================================================  ==========  ==========
met4 strap to the nearest stock met5 strap (13.6 um)     0.53 ohm    0.2 mV
two nearest drops in parallel, each two via2 and two     2.0 ohm     0.8 mV
via3 cuts and up to 1.6 um of the 0.32 um met2 strap
column's vdd rail to its farthest pull-up (3 um, met1)   0.78 ohm    0.3 mV
total                                                    3.3 ohm     1.4 mV
======================================================  ==========  ==========

The vss side is the same, so the precharge sees about 2.7 mV of its 1.8 V collapse. The sae
driver's 3.4 mA flows through the two drops nearest it on the replica's vdd strap and the met4
strap above (about 2.5 ohm), about 9 mV for the 0.1 ns of its edge, which is the worst static
drop of the core. The wlen driver of the timing block (64 fF) and a wordline driver (about 40 fF)
draw under 1 mA each, within 1.6 um of a drop, about 2 mV. On its own, without the stock met5
straps, the core's straps reach the met3 bars at its top and bottom edges, up to 75 um away, and
a column's path grows by up to 2.9 ohm. These are estimates from the geometry, because the
extraction holds capacitance only, and no simulation sees the grid's resistance (design review,
finding 35).

Netlists with the core extracted whole
--------------------------------------

sram16x16_core has its own layout key in signoff/sram16x16.toml and an ``extracted`` key that
points at make's copy of its extraction in build/wiring, whose wiring the crossings scale. A
listed parent hides its children's layouts, so every whole-macro bench (read, sweep, test_sweep,
power, startup, leakage and the model bench's transistor read) simulates the core extracted
whole: the cells.spice of a read run at ss_n40C_1v62 holds sram16x16_core, headed "extracted by
the project", and beside it only the kit's hd cells of the controller's outputs
(sky130_fd_sc_hd__dfrtp_1 and clkbuf_16) and of the dout loads (buf_1), as schematics. The model bench
lists the core among its cells, and its deck leaves out the core's structural netlist when the
sign-off's netlist defines the core.

The blocks keep their own layout and extracted keys for the benches that place a block alone:
sa_offset (the extracted column), the model bench's block runs (column, decoder, replica, timing
block and control buffer), and write_margin and snm, which use the schematic cells. Inner nodes
of the core now carry the extraction's flat names (xcol3_xb5_q, xcol3_raw), which the read and
sweep decks and the measurements ask for.

The locked rows access_time and bitline_split name sram16x16_core as the block that their bench
must hold, and signoff measures them on the read of the core extracted whole. They first named
sram_column, which the read no longer instantiates, so they read as not measured and stood in
signoff/pending, with two project rows holding the same figures, until the locked limits named
the core.

The model's front end still adds an estimated 2.6 fF feed to each of sae, pre_n and wen beside the
16 columns' own loads. In the core's extraction (make's build of commit 92244b7, capacitors on
the net summed) the wiring beyond the columns', the timing block's and the replica's own is about
12 fF on sae, 5 fF on pre_n and 13 fF on wen. The model still agreed with the transistors within
2.9 to 4.2 % in CI 2026-12-25b, so the estimate was left as it is; reading those feeds from the
core's extraction is open work of the model.

Crossings of the assembled core
-------------------------------

The read was run once at each crossing of the section Crossings of the drawn core, now on the core
extracted whole, with ``signoff sim signoff/sram16x16.toml read --corner CORNER --at ...`` on the
build of commit 4cf2bd1 on 2026-12-25. The wiring crossings scale every capacitor of the core's
extraction (``make wiring WIRE_SCALE=1.2`` and ``-D wiring=1.2``), which now includes the wiring
between the blocks. That build had one cut of each via in a supply drop, where the committed core
has two, which changes no signal net's capacitance. Each run took 380 to 460 s of CPU, four at a
time on the machine.

=========================  ===============  ===============  ========  ========  =======
Crossing                   Access (ns),     Split (mV),      Control   Latch     Write
                           blocks / core    blocks / core    to wlen   margin    window
                                                             (ns)      (ns)      ratio
=========================  ===============  ===============  ========  ========  =======
ss, 125 C, 1.62 V          4.05 / 4.17      550 / 607        0.293     0.231     7.45
ss_n40C_1v62, wiring +20%  4.46 / 4.61      696 / 834        0.312     0.325     4.24
sf, -40 C, 1.62 V          3.95 / 4.04      938 / 1,069      0.252     0.238     5.58
fs, 125 C, 1.62 V          3.69 / 3.76      519 / 568        0.252     0.135     7.04
ff, 125 C, 1.62 V          3.30 / 3.40      726 / 785        0.208     0.116     9.32
ff, -40 C, 1.98 V          2.80 / 2.84      945 / 1,025      0.138     0.085     7.19
tt, 27 C, 1.62 V           3.70 / 3.78      732 / 822        0.261     0.190     6.91
tt, 27 C, 1.98 V           3.02 / 3.11      777 / 857        0.178     0.130     8.23
ff_125C_1v98, wiring -20%  2.80 / 2.84      843 / 891        0.145     0.062     9.94
=========================  ===============  ===============  ========  ========  =======

The first figure of each pair is the blocks drawn and joined by estimated feeds (section
Crossings of the drawn core), the second the core extracted whole, and the last three columns are
the core's. Every run read right, with no extra dout crossing, and every row is met at every
crossing. The core is 0.04 to 0.15 ns slower than the blocks with estimated feeds, the most at ss
with its wiring 20 % heavy (4.61 ns, 0.39 ns inside the limit, with 0.61 ns from wordline to sae).
In the core's extraction rwl carries 28 fF of wiring, against about 18 fF in the blocks' own
extractions and the estimated feed, and sae 153 fF against 144 fF, so the replica fires later and
sae waits for a larger split: the least split at the crossings is 568 mV (fs at 125 C), against
519 mV before. The least control-to-wlen margins, 0.208 ns at 1.62 V
(ff, 125 C) and 0.138 ns at 1.98 V (ff, -40 C), still hold the flow's skew limits of 0.206 and
0.137 ns. The least latch margin is 0.062 ns (ff_125C_1v98 with the wiring 20 % light).

Planted decoder fault left uncaught with the core extracted whole
-----------------------------------------------------------------

The first CI run with the core extracted whole (``.ci/run`` on a clean clone of commit 319408f,
with the cut-down PATH) ended SIGNOFF FAIL on the fault wordline_driver_narrow: no run gave
model_split. The fault's patch narrows the decoder's wordline drivers in the decoder's script and
schematic, and its build rebuilt only the decoder's extraction. The core's extraction in the
fault's copy was still the unpatched one, so signoff refused it as no extraction of the patched
core's schematic, in every model run. The fault's build now rebuilds the core's extraction with
the decoder's, so that the model's block runs and its transistor read both see the narrow
drivers.

Sign-off time with the core assembled
-------------------------------------

The core's own configuration was timed before it joined CI, with ``/usr/bin/time -v`` around
``signoff run signoff/sram16x16_core.toml -j 1`` on the build of commit 99eb7e2 on 2026-12-25,
beside four read runs of the crossings: 151 s of wall time, 155 s of CPU (user plus system), and
3,132 MB at its peak, in its standby runs. Its DRC, LVS, extraction and LEF check take under a
minute of that, the three standby runs and the LVS of its planted fault the rest.
scripts/signoff_all.py budgets 3.5 GB for one of its runs.

The first two CI runs with the core extracted whole, on clean clones with ``env -i``, an empty
HOME and PATH cut down to the system's standard directories:

=================  ==========  ===========  ===========  ============================================
Commit             CI          Sign-off     Sign-off     Outcome
                   wall time   wall time    CPU time
=================  ==========  ===========  ===========  ============================================
319408f            3,297 s     3,232 s      19,301 s     SIGNOFF FAIL on wordline_driver_narrow
                                                         (section Planted decoder fault left uncaught
                                                         with the core extracted whole)
002082d            3,902 s     3,837 s      21,984 s     exit 0, CI 2026-12-25b in the README
=================  ==========  ===========  ===========  ============================================

Every figure of every configuration's values.csv was equal in the two runs. The decoder's fault
took 441 s in the second run against 20 s in the first, where it stopped at once. The rest of the
difference is that the benches ran longer in the second, on the same netlists and decks, with
nothing else of the project's running beside it: each read run by 16 to 23 %, each test_sweep run
by 4 to 20 % and each sweep run by 1 to 4 %. We did not find why. Against CI 2026-12-25 (58 minutes,
the blocks joined by estimated feeds), CI 2026-12-25b took 7 minutes more. The phase before the
macro's configuration got shorter (under 3 minutes against about 4), because the block
configurations that run side by side there now share their jobs by their CPU time (the
decoder's three, the replica's two and the core's one), so the difference lies in the macro's
runs: the decoder's fault now rebuilds the core's extraction, and the benches ran slower. How
much of that comes from the core's extra wiring (13,975 capacitors against about 12,700) was not
measured apart. CI therefore stays near the 60 minutes and went 5 minutes over them in CI
2026-12-25b. After that run the startup row was moved first among
the project rows, which lets its five whole-macro runs start about 3 minutes earlier, beside the
write margin's short samples. A third run, with the machine's own environment (its PATH, an empty
HOME) on commit 31ee89c, which has that order, took 3,700 s of CI wall time, 3,631 s of sign-off
wall time and 20,759 s of CPU, with every figure equal to CI 2026-12-25b's. How much of its 3.4
minutes less came from the order and how much from the spread between runs was not measured.

Decode race with the controller's own output flops
--------------------------------------------------

Until this change every bench drove the core from the co-simulated controller through a fixed
delay (t_ctrl, 1.55 ns) and a kit buf_2 on each output, so every core input switched at the same
instant with the same edge. The routed controller drives each output from its own dfrtp_1, and the
core's pins were far from alike. Charge into each pin of the core of commit 4ff60c5 on a 1 ns ramp
at tt_27C_1v80 (benches/core_pins.sp) gave 10.1 fF on tick against 26.2 to 31.4 fF on the four row
pins, because each row pin fed its address inverter, two predecode NAND gates with 2 um pull-ups
and a line up the decoder. The flow's constraint file had given the rows 16 fF.

The macro benches now clock the logic 3 ns ahead of clk and put the next value of every output
on the D input of its own dfrtp_1 at transistor level, clocked through a root and a leaf
clkbuf_16 (the routed tree's depth and cells) and reset by rst_n. Each flop drives its pin through
3 fF of feed. The read case gained reads across a change of every row bit, 5 to 10 and back, and 0
to 15 and back, with every dout bit changing. The read bench also prints decode_wlen_margin, the
time from the last of the decoder's eight predecode lines settling (within 10 % of its rail) to
wlen, which holds the controller's edges, the pin loads and the decoder's own delay from its pins.
On the core of commit 4ff60c5 that bench gave (``signoff sim signoff/sram16x16.toml read --corner
CORNER``, 2026-12-26):

=================  ===========  ==========  ==================  ===========
Corner             Read errors  Split (mV)  decode_wlen_margin  Access (ns)
=================  ===========  ==========  ==================  ===========
ss_n40C_1v62       4 bits       21          -0.568 ns           none
fs_n40C_1v62       0            6           -0.377 ns           4.49
ff_125C_1v98       0            232         -0.229 ns           1.78
=================  ===========  ==========  ==================  ===========

At ss the rising row edges reached the pins 0.2 ns after tick with 10 to 90 % times near 0.9 ns,
and wlen rose 0.41 ns after tick, so wordlines of intermediate codes rose beside the addressed one
and both bitlines of a column fell. Even the falling row edges, which came with tick, left their
predecode lines settling 0.1 to 0.2 ns after wlen, so the timing block's start delay had never
covered the decoder from its pins. The old benches passed because their rows switched with tick
through strong buffers, and because ctrl_wlen_margin stopped at the pins.

The fix is in the core. Each of tick and row0 to row3 now enters through its own sram_ctrl_buf,
the drawn two-stage buffer of the column controls, at the left edge, so the five pins carry the
same 3.75 fF and the controller's identical flops deliver them together (the core's rows
address_pin_load and address_pin_spread hold this). The buffered rows drive the decoder with
sharp edges. Tick then passes three more sram_ctrl_buf before the timing block, which gives the
decoder's predecode time to settle before wlen and tracks it over the corners, because both are
chains of ordinary gates. We chose the number of stages on the core's extraction with the buffers
typed into its netlist (and into the structural netlist that the extraction is compared with), on
copies of the tree outside the project, with ``signoff sim signoff/sram16x16.toml read --corner
ss_n40C_1v62`` on 2026-12-26:

=====================  ==================  ===========
Tick delay stages      decode_wlen_margin  Access (ns)
=====================  ==================  ===========
0 (input buffers only) -0.112 ns           3.48
2                      +0.148 ns           3.73
3                      +0.263 ns           3.87
=====================  ==================  ===========

Three stages leave more margin than the routed controller's skew between tick and a row pin at
its slow corner. The stack of eight buffers stands left of the old edge, with its five output
tracks, and widens the core by 10.7 um. The delay stages alternate sides, so each link is a short
met2 run beside the stack, and the last one sends tick under the stack to its track.

Correcting the constraint file's loads showed one more problem. The wdata pins sat on the left
edge too, each on a met3 track of a bus under the array, up to 31 fF for bit 15 (core_pins at
tt), and with those loads in the constraint file ``python3 -m sram.flow`` gave a data skew of
0.50 ns at its slow corner. In the read at ss on the build with the input stack and the bus
(``signoff sim signoff/sram16x16.toml read --corner ss_n40C_1v62``, 2026-12-26), writing 0xa5a5
after 0x5a5a, wdata13 rose 1.03 ns after tick, slowed by both its neighbours falling along the
bus, and settled 0.40 ns before wen. The wdata pins now leave each column straight down on met2 to the
bottom edge, beside dout, at 2.9 fF, and the bus is gone, which also took 11.3 um off the core's
height. The flow's data skew at the slow corner is now 0.177 ns.

The benches' clock-to-output is now the kit's transistors at each corner, not the flow's Liberty
figure. The two disagree. At ss_n40C_1v62 the bench gives 0.68 ns from clk to tick (the read of
CI 2026-12-26; 0.28 ns of it in the two clkbuf_16, at flop_clk in the waveforms of the first read
with the new harness), where the flow times the routed tick at 1.47 ns at
ss_n40C_1v60 with its 5 % derate (the flow bench of CI 2026-12-26), and the table of
sky130_fd_sc_hd__ss_n40C_1v60.lib gives 0.75 ns from CLK to Q of a dfrtp_1 rising into 12 fF at
10 ps of input slew, read from the file. So the simulated access times are about 0.8 ns shorter than they
would be with the Liberty's delays; 3.86 ns at ss would be about 4.6 ns (estimate). We did not
find which of the two views is nearer the silicon. The clock_tree_depth row holds the routed tree
to the benches' two levels, in place of the t_ctrl_margin row, which compared the old fixed delay
with the routed clock-to-output.

The flow's skew rows now take each group of outputs against the margin that the read bench
measures for it: the row address against decode_wlen_margin (tick_skew), rd and wr against
ctrl_wlen_margin (control_skew), and wdata, wb, inv, load_dout and load_flip against
data_wen_margin (data_skew), at the slow corner against the least margin of the corners and
crossings at 1.62 V and 1.80 V and at the fast corner against the least at 1.98 V. The bench's own
skew is already inside its margins, so each comparison counts that skew twice.

Crossings with the controller's own flops
-----------------------------------------

The read was run at the four corners other than fs_n40C_1v62 and at the nine crossings of the
section Crossings of the assembled core, on the build of the fix with
``signoff sim signoff/sram16x16.toml read --corner CORNER [--at ...] [-D wiring=...]`` on
2026-12-26, each run taking 16 to 19 minutes, five at a time. The fix's first read at
fs_n40C_1v62 ran before the wdata pins moved to the bottom edge, so that corner's row is CI
2026-12-26's read (README), on the same build; its other four corners gave the same figures as
the runs here.

=========================  ======  =====  ======  =======  ======  ======
Run                        Access  Split  Decode  Control  Data    Latch
                           (ns)    (mV)   margin  margin   margin  margin
                                          (ns)    (ns)     (ns)    (ns)
=========================  ======  =====  ======  =======  ======  ======
tt_27C_1v80                2.43    906    0.207   0.567    0.921   0.152
ss_n40C_1v62               3.86    968    0.234   0.793    1.322   0.289
ff_125C_1v98               1.87    901    0.180   0.437    0.713   0.086
sf_125C_1v62               2.92    850    0.240   0.678    1.103   0.179
fs_n40C_1v62 (CI)          2.99    842    0.257   0.688    1.109   0.198
ss, 125 C, 1.62 V          3.59    674    0.292   0.807    1.306   0.231
ss_n40C_1v62, wiring +20%  4.09    972    0.213   0.813    1.368   0.325
sf, -40 C, 1.62 V          3.38    1,188  0.181   0.653    1.110   0.272
fs, 125 C, 1.62 V          3.03    628    0.234   0.685    1.105   0.134
ff, 125 C, 1.62 V          2.47    815    0.240   0.587    0.946   0.098
ff, -40 C, 1.98 V          1.75    1,069  0.144   0.397    0.657   0.104
tt, 27 C, 1.62 V           3.00    882    0.250   0.685    1.109   0.189
tt, 27 C, 1.98 V           2.08    926    0.183   0.491    0.799   0.129
ff_125C_1v98, wiring -20%  1.77    911    0.187   0.426    0.691   0.074
=========================  ======  =====  ======  =======  ======  ======

Every run read right, with no extra dout crossing. The least margins set the flow's skew limits:
0.180, 0.567 and 0.921 ns at 1.62 V and 1.80 V (decode at sf, -40 C, 1.62 V, control and data at
tt_27C_1v80), and 0.143, 0.397 and 0.657 ns at 1.98 V (all three at ff, -40 C, 1.98 V). The
routed controller's skews are 0.130, 0.193 and 0.177 ns at its slow corner and 0.036, 0.063 and
0.055 ns at its fast one (``python3 -m sram.flow`` on the same build). The access time is longest
at ss with the wiring 20 % heavy, 4.09 ns, and the least split is 628 mV (fs, 125 C).

Time step of the whole-macro benches
------------------------------------

CI 2026-12-26 took 117 minutes on this machine, and the project's CI did not finish it inside its
120. Its sign-off spent 37,206 s of CPU against 20,759 s in the last run before the benches drove
the core from the controller's own flops (section Sign-off time with the core assembled).

The first 300 ns of the sweep at tt_27C_1v80 were run four ways on 2026-12-26, the first three side
by side and the fourth beside two model decks, from the run folder of CI 2026-12-26 with the
``.spiceinit`` that signoff writes, with ``rusage all`` after the transient:

============================  ========  ========  ===========  ==========
Deck                          Accepted  Rejected  Newton       Analysis
                              points    points    iterations   time
============================  ========  ========  ===========  ==========
as in CI (28 flops, 2 clock   2,650     817       15,380       361 s
buffers)
each flop a 1 ohm resistor    2,523     727       13,495       294 s
from D to its pin
flops clocked by an ideal     2,678     678       14,307       344 s
source
as in CI, ``set xtrtol=7``    1,338     128       8,672        190 s
============================  ========  ========  ===========  ==========

The flops and their clock tree cost about a fifth of the time, mostly in loading their devices at
every step. The larger cost was in every whole-macro run from the start: each log says "Reducing
trtol to 1 for xspice 'A' devices". With any XSPICE device in the circuit, here the co-simulated
controller and its bridges, ngspice sets the truncation error tolerance trtol to 1 in place of its
default 7, whatever ``.option`` says, unless the control variable xtrtol is set. So the earlier
tries with a larger trtol (sections Written cells flipping back in the sweeps and Sweep tolerance)
never changed the tolerance: their runs took the same time as the default ones because they were
the same runs, and the conclusion drawn there, that the truncation error does not set the time
step, was wrong. That log line had not been read.

Whole runs with ``set xtrtol=7`` (``signoff sim signoff/sram16x16.toml BENCH --corner CORNER -j
1`` on a copy of the tree whose configuration set it for every run, 2026-12-26, five to eight runs
at a time), against the same runs in CI 2026-12-26 (wall time of its run folders, six runs at a
time):

===============  ========  =========  ===================================================
Bench, corner    trtol=1   xtrtol=7   Figures, trtol=1 against 7
===============  ========  =========  ===================================================
sweep, ss        1,585 s   897 s      0 and 0 bit errors, the 256 stored levels within
                                      3.4 uV
test_sweep, ss   2,067 s   1,021 s    0 and 0 bit and done errors, the 256 stored levels
                                      within 3.3 uV
startup, tt      573 s     425 s      settle 0 and 0 ns; every saved level after the
                                      ramp within 1.2 uV, pre_n up to 13 mV apart during
                                      it
startup, ss      529 s     378 s      settle 0 and 0 ns; after the ramp within 1.2 uV,
                                      pre_n up to 0.22 V apart at 678 ns, mid-ramp
read, tt         1,111 s   624 s      t_access 2.430 against 2.553 ns, clk to tick 0.427
                                      against 0.440, tick to wlen 0.656 against 0.737,
                                      split 906 against 867 mV
read, ss         1,242 s   629 s      t_access 3.855 against 4.012 ns, tick to wlen 0.992
                                      against 1.074, write ratio 7.77 against 8.46
power, tt        1,121 s   528 s      0.29378 against 0.29596 mA
===============  ========  =========  ===================================================

The sweeps and the start-up count bits and judge levels, which trtol=7 had left alone in these
runs, so commit 9c81f45 set ``xtrtol=7`` in those three decks. The read's edges moved by up to
0.16 ns and the supply current by 0.7 %, so the read and power benches kept trtol=1, and so did the
model bench's transistor read, whose edges the model is compared with. Which of the two read
figures is nearer a converged answer was not measured; the front deck below shows delays growing
with the step, which points to trtol=1. The sweep at trtol=7 still caught the design review's
broken controllers: with tests/review/range_ignored.patch applied to a copy of the tree,
``signoff sim signoff/sram16x16.toml sweep --corner tt_27C_1v80`` gave 336 bit errors (320 read,
16 stored) on 2026-12-26, as many as on 2026-12-24, in 792 s, and stale_flip.patch gave 168 (168
read, 0 stored), as before, in 778 s.

That choice was wrong, because the sweeps had been compared at one corner only. ``.ci/run`` on a
clean clone of commit 9c81f45 (CI 2026-12-26b, 2026-12-26, machine PATH, empty HOME, CI=true)
ended SIGNOFF FAIL on the macro in 4,925 s: the sweep gave 16 bit errors at tt_27C_1v80 and 2 at
fs_n40C_1v62, and test_sweep 14 at ff_125C_1v98; the other seven sweep runs, the five start-up
runs and every other row passed, and both planted faults were caught. The sign-off took 4,863 s
of wall time and 26,164 s of CPU (user 25,753 s, system 411 s). The runs have no mismatch. In the
tt sweep all eight cells that hold a 1 in word 11 ended at 0. Run again with the cells of word 11
and the column controls saved (``signoff sim ... sweep --corner tt_27C_1v80``, same 16 errors),
the cell of word 11 in column 0 rose from 0 V to 1.88 V, above the supply, in about 1 ns at 756
ns, while wl11 stayed at 0 V and the column's write driver held blb0 low for a write of word 7. A
cell whose wordline is off cannot take that charge from its bitlines, so that flip is the
integration's, not the circuit's. The flip of word 11 at 930 and 950 ns then read that 1 and
wrote back a 0 where a 1 was due. The cells of the other columns were not saved. In test_sweep at ff the 14 errors are word 5, left at 0xfffe where
0xaaaa was due (read right after the forced sweep, cycle 73), and that run was not looked at in
the waveforms, which hold only clk, done and dout.

Four other settings were run on 2026-12-26 and 2026-12-27 (``signoff sim`` on copies of the
tree, five or six runs at a time, wall times):

==========================================  ==================  ==================  =======================
Deck settings                               sweep, tt           sweep, fs           test_sweep, ff
==========================================  ==================  ==================  =======================
xtrtol=3, reltol=3e-3, bypass               0 errors, 1,177 s   0 errors, 1,273 s   336 errors, 1,251 s
xtrtol=7, reltol=1e-3 (default), bypass     0 errors, 1,340 s   not run             296 errors, 1,462 s
xtrtol=7, reltol=3e-3, no bypass            0 errors, 1,087 s   8 errors, 1,252 s   2 errors, 1,216 s
xtrtol=7, reltol=3e-3, bypass, gear         16 errors, 1,109 s  not run             274 errors, 1,239 s
==========================================  ==================  ==================  =======================

At xtrtol=3 test_sweep at ff read words 0, 1 and 2 inverted already in the raw reads right after
the test-mode writes (cycles 18 to 20: 0x5555 where 0xaaaa was written, and so on), while words 3
to 15 read right there. Its first 130 ns were run again at xtrtol=3 and at trtol=1 with the
column-0 cells, wordlines, bitlines and write driver saved (``signoff sim signoff/sram16x16.toml
test_sweep --corner ff_125C_1v98`` on copies of the tree, 2026-12-27). At trtol=1 the first four
words held their data. At xtrtol=3 all three wrote right, and then, in the write of word 3, as wlen
and wl3 fell from 1.98 V to 0.19 V at 115 ns, the solver stepped from 114.84 to 115.49 and 115.98
ns, and in those two steps the column-0 cells of words 0, 1 and 2, whose wordlines stayed at 0 V,
moved to their opposite rails, overshooting to 2.14 V on a 1.98 V supply, and the cell of word 0 in
column 1 with them. So the cells lost in those 130 ns at ff are the integration's too: a step of
half a nanosecond across the falling wordline kicks the storage nodes that the wiring couples to
it, and the cross-coupled pair keeps the kick. Steps that size are what trtol above 1 allows there;
at trtol=1 the same edge took steps of tens of picoseconds. The sweep at tt lost its word the same
way, at the fall of a write's wordline. The losses of test_sweep at ff after 130 ns, at its other
settings, and of the sweep at fs were not traced. The sweeps therefore stay at trtol=1 (commit
c86269c); at trtol=7 neither dropping device bypass nor gear integration kept every cell (table
above), and a bounded largest step was not tried. The start-up deck keeps xtrtol=7: its five runs
in CI 2026-12-26b each settled in 0 ns, as at trtol=1, in 406 to 459 s against 524 to 605 s in CI
2026-12-26. Without the sweeps' saving CI stays near its limit: the sweeps at trtol=1 took 17,068 s
of the 37,206 s of CPU in CI 2026-12-26.

``.ci/run`` on a clean clone of commit c86269c, with both sweeps back at trtol=1, was started on
2026-12-27 at 00:37 and stopped by hand at 01:20, because it could not end inside the working
session. By then every block configuration had ended SIGNOFF PASS, and the five sweep runs and
test_sweep at tt_27C_1v80 had read back right (0 bit errors each), the sweeps in 1,544 to 1,831 s
and that test_sweep in 2,011 s, each 13 to 16 % longer than in CI 2026-12-26, with six runs at a
time in both. Its remaining runs, and so its wall time, were not measured. CI 2026-12-26's 117
minutes less the start-up's and the model's 1,503 s of run time, shared by six jobs, give about 113
minutes at that run's speed, and about 125 at this one's: CI at trtol=1 does not fit its 120
minutes with a margin.

The model bench's front deck has no XSPICE device and so ran at trtol=7 already, but its print
step of 5 ps capped every step at 5 ps: 8,041 points in 224 s of analysis at tt_27C_1v80. Run with
a largest step of 10, 20 and 50 ps on 2026-12-26 (from CI 2026-12-26's run folder, the deck's own
``ngspice -b``), its eleven figures moved against 5 ps by at most 1.1, 6 and 34 ps, in 130, 65 and
29 s. The deck now takes steps of at most 10 ps.
