sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for SKY130. It runs at 50 MHz from 1.62
to 1.98 V and from -40 to 125 C, and reads from clock to data-out within 5 ns. It was built to hold
the per-pixel calibration table of an image sensor, which is written once and then read for years,
so it flips its own contents against BTI. In idle cycles the controller reads one word, inverts it
and writes it back, and it keeps track of which words are stored inverted, so reads and writes
always see true data.

The core is transistor-level: a 6T array of 16 rows and 16 columns with no column multiplexer, a
NAND row decoder with inverter wordline drivers, PMOS precharge and equalisation, a cross-coupled
write driver, a StrongARM sense amplifier timed by a replica column, and an output stage that
applies each word's polarity. The controller, flip_ctrl, is synthesised onto sky130_fd_sc_hd cells
and drives the core from its flops. The core has no clock of its own and starts every access on an
edge of tick.

::

      clk rst_n en we addr[3:0] din[15:0] test
       |    |    |  |     |         |       |
     +-v----v----v--v-----v---------v-------v--------------+
     |                      flip_ctrl                      |---------------> done
     +--+--------+-----------+--------------------------+--+
        | tick   | rd, wr    | row[3:0]                 | wb, inv, load_dout,
        |        |           |                          | load_flip, wdata[15:0]
     +--v--------v--+     +--v----------+             +-v-----------------------+
     |  sram_timing | wlen| sram_rowdec |  wl[15:0]   | 16 x sram_column        |
     |              |---->| NAND decode |------------>| 16 bitcells, precharge, |
     |              |     | and wordline|             | write driver with flip  |
     |              |     | drivers     |             | latch, StrongARM sense  |
     |              |     +-------------+             | amplifier, dout stage   |
     |              |------------ pre_n, wen -------->|                         |
     |              |                                 +----^--------------+-----+
     |              |                  sae                 |              |
     |              |<-------------------------------------+---+      dout[15:0]
     |              |                                          |
     |              |------------ rwl ------------>+-----------+------+
     +--------------+                              | sram_replica     |
                                                   | 16-cell bitline, |
                                                   | detector and sae |
                                                   | driver           |
                                                   +------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - clock, rising edge, 50 MHz
   * - rst_n
     - input
     - asynchronous reset of the controller, active low
   * - en
     - input
     - access in this cycle
   * - we
     - input
     - with en high, 1 writes din to addr and 0 reads addr. In test mode an idle cycle with we
       high requests the forced sweep.
   * - addr[3:0]
     - input
     - word address
   * - din[15:0]
     - input
     - write data
   * - test
     - input
     - production test mode
   * - dout[15:0]
     - output
     - read data, valid t_access after the read's clock edge and held until the next user read
   * - done
     - output
     - test mode only, the forced sweep is complete
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Reads and writes
----------------

The controller samples en, we, addr, din and test at the rising edge of clk. The controller was
timed in the stock OpenROAD flow with every input arriving up to 10 ns after the previous edge and
changing again no earlier than the sampling edge, so an input must be settled 10 ns before the edge
and may change at the edge itself.

A read returns its word on dout t_access after the clock edge (5 ns at most, the specification's
limit). dout then holds that word through writes, flip cycles and idle cycles until the next user
read. In that read each bit changes at most once. A write stores din at addr in the cycle of its
edge, and a read of the same word in the next cycle returns the new data. The least time from a
read's edge to the first change on dout is not characterised, because the testbenches apply the
controller's slow-corner clock-to-output at every corner. A flop that takes dout at the next rising
edge of clk relies on that time for its hold.

The drawing shows a write of word A, a read of A, an idle cycle and a read of word B.

::

                                 write A           read A            idle              read B
                                _________         _________         _________         _________
   clk       __________________|         |_______|         |_______|         |_______|         |
                        ___________________________________                   __________________
   en        __________|                                   |_________________|
                        _________________
   we        __________|                 |______________________________________________________
             __________ _________________ _________________ _________________ __________________
   addr      __________X________A________X________A________X_________________X________B_________
             __________ _________________ ______________________________________________________
   din       __________X________D________X______________________________________________________
             _________________________________________ ___________________________________ _____
   dout      ___________________old___________________X_________________D_________________X__B__
                                                 |----|                              |----|
                                                t_access                            t_access

Flipping
--------

Each cycle the array does a user read or write (en high), a flip read, a flip write, or nothing.
User accesses always win, so flipping never stalls traffic. Word w stores its data xor inv(w) on
all 16 bits, where inv(w) = pol xor (w lies in the cyclic range [start, end)), and the controller
applies inv(w) on every user read and write.

Flipping uses only idle cycles (en low). An idle cycle with no flip pending reads word end into the
flip latches, and the next idle cycle, adjacent or not, writes its inverse back and advances end. A
user write to word end cancels the pending flip, which then starts again with its read. When end
comes back to start, pol toggles. So one word is flipped per two idle cycles, and a sweep of the
array takes 32 idle cycles whatever the traffic between them. Over each pair of sweeps every cell
spends half its idle time in each state.

A workload must therefore leave idle cycles, and their share sets how often the array is swept. For
example, a workload that is 90 % busy leaves on average 2 idle cycles in 20, so a sweep completes
every 320 cycles (6.4 us at 50 MHz). Only a workload with no idle cycle at all stops the flipping.

Periodic traffic needs one more rule. Two sweeps take 64 idle cycles and bring pol and end back to
where they started. If the traffic repeats with a period that holds a multiple of 64 idle cycles,
every period therefore finds the array in the same state, the flips lock to the traffic and each
word spends the busy part of every period in the same polarity. For a burst of B accesses and 64
idle cycles a period, every cell is then away from a 0.5 duty by 0.5 - 32/(B + 64). A burst of 16
reads gives 0.1 (cells at 40 % and 60 %), and 960 reads give 0.47 (97 % of the time in one state).
One idle cycle more or less in each period breaks the lock, because the flips then walk through the
traffic.

The controller testbench around the real-number model of the core measured these cases
(``python3 -m sram.logic bench`` at commit 41151f4, and the same figures in the CI run of commit
370ac64 and in CI 2026-12-25):

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Workload
     - Length
     - Largest distance of a cell's duty from 0.5
   * - 16 reads and 64 idle cycles a period
     - 256 periods
     - 0.1 (duty_dev_64)
   * - 16 reads and 65 idle cycles a period
     - 256 periods
     - 0 to six places (duty_dev_65)
   * - sensor frames: 16 reads and 100 idle cycles a line, 480 lines, then 45 idle lines
     - 1,000,000 cycles
     - 0.000019 (frame_duty_min 0.499981, frame_duty_max 0.500019)

Test mode
---------

Test mode lets a production tester read every cell in both stored polarities:

#. Raise test. Entry into test mode clears the flip state (pol = 0, empty range, nothing pending)
   and stops flipping. An access sampled at the same edge already uses the cleared state.
#. Write the pattern. Writes still store din xor inv(w), which is din itself until the sweep.
#. Read the pattern back. In test mode reads return the stored bits without inversion.
#. Request the forced sweep with one idle cycle (en low) with we high.
#. Leave idle cycles until done rises. The sweep takes 32 idle cycles and then toggles pol. Further
   requests are ignored, and done stays high until test falls.
#. Read every word again. It must return the inverse of the pattern.

Once test is low again, flipping resumes and reads return the data as written. Note that a reset or
an entry into test mode discards the polarity of the stored words, so the table must be written
again afterwards, after the production test too.

Electrical characteristics
--------------------------

The figures come from CI 2026-12-26, the CI run of commit 7cefc3f on 2026-12-26 (``signoff run
signoff/sram16x16.toml`` in ``.ci/run`` on a clean clone). Every configuration ended SIGNOFF
PASS, with no row pending. The model bench's front deck now steps at up to 10 ps in place of 5
ps; with that deck the CI run of commit 9c81f45 gave a model agreement of 3.98 to 4.65 %, which
the table below does not yet carry (that run failed on its sweeps, design notes, Time step of
the whole-macro benches). In its whole-macro runs
the core is the netlist that Magic extracts from the assembled core's layout (capacitance only),
with the wiring between its blocks. The testbenches drive every core input as the controller
does: from its own kit dfrtp_1 at transistor level, clocked from clk through two clkbuf_16 (the
depth and cells of the routed controller's clock tree) and through 3 fF of feed into the
extracted core's pin. These are the kit's SPICE models at each corner. The hd Liberty gives the
routed controller about 0.8 ns more from clk to its outputs at the slow corner (design notes,
Decode race with the controller's own output flops). The limits are the specification's, except
the write margin's and that of the offset without mismatch, which are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 20 9 8 8 8 8 8 31

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
     - sf_125C_1v62
     - fs_n40C_1v62
     - Source
   * - access time, clk to dout (ns)
     - at most 5
     - 2.43
     - 3.85
     - 1.87
     - 2.92
     - 2.99
     - the core extracted whole, read bench
   * - access time (ns)
     - within 15 % of the transistors
     - 2.33
     - 3.67
     - 1.79
     - 2.79
     - 2.84
     - model, model bench (4.09 to 4.72 % from its own transistor read on the core extracted whole)
   * - bitline split at sae, least (mV)
     - at least 100
     - 906
     - 968
     - 901
     - 850
     - 842
     - the core extracted whole, read bench
   * - sense-amplifier offset, sigma of 30 samples (mV)
     - at most 12
     - 5.82
     - 5.21
     - 6.88
     - 6.47
     - 5.21
     - extracted column
   * - sense-amplifier offset without mismatch (mV)
     - -3 to +3 (project)
     - +0.62
     - +1.09
     - +0.60
     - +0.69
     - +0.60
     - extracted column
   * - read SNM, mean minus 3 sigma of 100 samples (mV)
     - at least 80
     - 401
     - 397
     - 364
     - 284
     - 414
     - schematic bitcell
   * - write margin, mean minus 3 sigma of 100 samples (mV)
     - at least 162
     - 372
     - 262
     - 466
     - 417
     - 186
     - schematic cell, precharge and write driver
   * - supply current at 50 MHz, reads and writes alternating (mA)
     - at most 0.5
     - 0.294
     -
     -
     -
     -
     - core (array and periphery), extracted whole
   * - core standby current after power-up, every input low (uA)
     - 2 at tt and ss, 100 at ff (project)
     - 0.256
     - 0.144
     - 78.7
     -
     -
     - core extracted whole, its own configuration
   * - hold leakage per bit (nA)
     - none
     -
     -
     - 15.8
     -
     -
     - schematic cells and precharge

Access time runs from clk at 50 % to dout at 50 %, with each dout loaded by an hd buffer input and
10 fF, and is the latest over every read and bit of the testbench. The least margin is at
ss_n40C_1v62 with the core extracted whole, 3.85 ns against 5 ns, and 4.09 ns with the core's
wiring 20 % heavy (design notes, Crossings with the controller's own flops). The controller's
clock-to-output in these figures is the kit's SPICE models; with the hd Liberty's slow-corner
delay the access at ss would be about 4.6 ns (estimate).

The write margin is the highest written-bitline level that still flips the cell. The write corner
fs_n40C_1v62 was also run at 125 C, where it gave 172 mV.

The leakage figure is the array's hold current per bit with every wordline low, so the 256 bits
draw about 4 uA at ff_125C_1v98.

The core is drawn whole. Its blocks are placed side by side by ``scripts/assemble_core.py``, with
the feeds between them, met4 supply straps with the pins VDD and VSS, and every signal pin on the
core's edge: the controls on met3 on the left edge (from the top row3 to row0 and tick, then rd,
wr, wb, inv, load_dout and load_flip), and wdata0 to wdata15 and dout0 to dout15 on met2 on the
bottom edge. tick and the row address enter through matched input buffers, so each of those five
pins carries 3.75 fF, and tick passes three more buffers before the timing block, so that the
decoder has settled when the wordline enable rises. Its outline is 140.4 by 143.3 um, 20,119 um2
or 78.6 um2 a bit,
and make writes its LEF abstract from the GDS (build/lef/sram16x16_core.lef). The blocks' bounding
boxes, from the GDS that ``make`` writes:

=====================  ===============  =============
Block                  Size (um)        Area (um2)
=====================  ===============  =============
sram_column            6.0 x 132.69     796.1, x 16
sram_rowdec            17.25 x 51.86    894.6
sram_replica           12.0 x 73.115    877.4
sram_timing            45.1 x 12.415    559.9
sram_ctrl_buf          6.0 x 7.915      47.5, x 12
=====================  ===============  =============

The blocks add up to 15,640 um2, 61.1 um2 a bit. The rest of the core's outline holds the feeds,
the supply bars and the channel between the timing block and the array. The macro with its controller is not drawn yet, so its outline is not given.

Plots
-----

.. figure:: datasheet_read.png

   One user read at tt_27C_1v80 with the core extracted whole, from the read bench of CI
   2026-12-26 (commit 7cefc3f): word 3 read after word 6, so dout0 rises 2.36 ns after the clock
   edge. The 2.43 ns in the table is the latest bit of every read.

.. figure:: datasheet_access.png

   Access time at the five corners, from CI 2026-12-26 (commit 7cefc3f): the read bench with the
   core extracted whole, the model bench's own transistor read and its model.

.. figure:: datasheet_snm.png

   Read butterfly of the bitcell schematic at sf_125C_1v62, the corner with the least mean minus
   3 sigma, in its sample with the smallest SNM (CI 2026-12-26, commit 7cefc3f). Each square is
   the largest that fits in its lobe, and the read SNM is the smaller one.

.. figure:: datasheet_offset.png

   Sense-amplifier offset of the extracted column, 30 samples at each corner, from CI 2026-12-26
   (commit 7cefc3f). The bars span the mean plus and minus 3 sigma, and the figure beside each bar
   is sigma.

.. figure:: core_layout.png

   Layout of the assembled core, drawn by ``scripts/plot_layout.py`` from the GDS that ``make``
   writes at commit 7cefc3f: the input buffers and tick delay at the left edge, the decoder at the
   top left, the timing block and the four control buffers below it, the 16 columns, the replica
   column at the right, the supply bars along the top and bottom, and the met4 straps over
   everything.

.. figure:: column_layout.png

   Layout of sram_column, drawn by ``scripts/plot_layout.py`` from the GDS that ``make`` writes:
   the whole column on the left, and the two lowest rows of the array, the precharge and the top
   of the write driver magnified on the right.

The first four plots are drawn by ``scripts/plot_datasheet.py``, which needs matplotlib. It takes
the output folder, the name and folder of a sign-off run with the core extracted whole, and
optionally the names and folders of schematic read runs and of model bench runs. It finds each
bench's corners and samples in the folders, and fails on any figure that is missing. The plots above came from this command, where ``CI_BUILD`` is the CI run's
``build/signoff/sram16x16``; no schematic read runs were given to it:

.. code-block:: sh

   python3 scripts/plot_datasheet.py doc \
       --extracted "CI 2026-12-26, commit 7cefc3f" CI_BUILD \
       --model "CI 2026-12-26, commit 7cefc3f" CI_BUILD
