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
(``python3 -m sram.logic bench`` at commit 41151f4):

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

Figures come from four sets of runs, all on 2026-12-24. In the transistor runs sram_column is either
its schematic or the netlist that Magic extracts from its drawn layout (capacitance only), while the
decoder, timing block, replica column and control buffers are schematics with estimated wire loads.
The macro's testbenches stand for the controller's clock-to-output with a fixed delay, t_ctrl. The
CI run of commit 7736a47 used 1 ns. From commit 41151f4 on, the benches use 1.55 ns, the routed
controller's slow-corner clock-to-output of 1.51 ns rounded up (design notes, section Controller
clock-to-output over t_ctrl), and the access time grows by about 0.55 ns with it.

.. list-table::
   :header-rows: 1
   :widths: 26 10 12 52

   * - Run
     - Commit
     - t_ctrl
     - What ran
   * - CI run of commit 7736a47
     - 7736a47
     - 1 ns
     - ``signoff run signoff/sram16x16.toml -j 6`` in CI, every bench at the five corners, with the
       extracted column
   * - schematic read runs of commit 41151f4
     - 41151f4
     - 1.55 ns
     - ``signoff sim signoff/sram16x16.toml read --corner CORNER --schematic -j 1``, once a corner,
       with the schematic column
   * - model bench runs of commit 5ea8fdf
     - 5ea8fdf
     - 1.55 ns
     - ``signoff sim signoff/sram16x16.toml model --corner CORNER -j 1``, once a corner: the
       real-number model and its own transistor read of the whole macro with the extracted
       column (words 5 and 10 read in turn)
   * - controller testbench of commit 41151f4
     - 41151f4
     - none
     - ``python3 -m sram.logic bench``, flip_ctrl around the real-number model in Icarus

Between commits 7736a47 and 41151f4 no circuit changed. The benches' t_ctrl did, and so did the
bitline load of the write-margin testbench, as noted below. The limits are the specification's,
except the write margin's, which is the project's own.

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
     - 2.97
     - 3.75
     - 2.67
     - 3.25
     - 3.29
     - schematic column, schematic read runs of commit 41151f4, t_ctrl 1.55 ns
   * - access time (ns)
     - at most 5
     - 2.91
     - 4.05
     - 2.47
     - 3.26
     - 3.38
     - extracted column, CI run of commit 7736a47, t_ctrl 1 ns
   * - access time (ns)
     - at most 5
     - 3.45
     - 4.60
     - 3.00
     - 3.81
     - 3.92
     - extracted column, transistor read of the model bench runs of commit 5ea8fdf, t_ctrl 1.55 ns
   * - access time (ns)
     - at most 5
     - 3.43
     - 4.57
     - 2.97
     - 3.79
     - 3.89
     - model, model bench runs of commit 5ea8fdf, t_ctrl 1.55 ns
   * - bitline split at sae, least (mV)
     - at least 100
     - 1,165
     - 1,217
     - 1,161
     - 1,112
     - 1,024
     - extracted column, CI run of commit 7736a47
   * - sense-amplifier offset, sigma of 30 samples (mV)
     - at most 12
     - 6.68
     - 6.09
     - 7.91
     - 7.30
     - 6.07
     - extracted column, CI run of commit 7736a47
   * - read SNM, mean minus 3 sigma of 100 samples (mV)
     - at least 80
     - 401
     - 397
     - 364
     - 284
     - 414
     - schematic bitcell, CI run of commit 7736a47
   * - write margin, mean minus 3 sigma of 100 samples (mV)
     - at least 162
     - 353
     - 251
     - 438
     - 401
     - 170
     - schematic cell, precharge and write driver, CI run of commit 7736a47
   * - supply current at 50 MHz, reads and writes alternating (mA)
     - at most 0.5
     - 0.280
     -
     -
     -
     -
     - core (array and periphery), extracted column, CI run of commit 7736a47, t_ctrl 1 ns
   * - hold leakage per bit (nA)
     - none
     -
     -
     - 15.8
     -
     -
     - schematic cells and precharge, CI run of commit 7736a47

Access time runs from clk at 50 % to dout at 50 %, with each dout loaded by an hd buffer input and
10 fF, and is the latest over every read and bit of the testbench. It is met at every corner by
every source. The least margin is at ss_n40C_1v62 with the extracted column and t_ctrl = 1.55 ns,
4.60 ns against 5 ns. The model is within 1 % of the transistor read of its own bench at every
corner (the specification allows 15 %).

The write margin is the highest written-bitline level that still flips the cell. In the CI run the
testbench's bitlines still carried the 9.1 fF estimate. With the 18.5 fF that the drawn column
extracts, it gave 169.4 mV at fs_n40C_1v62. At the crossing fs, 125 C, 1.62 V, which is outside the
five corners, it gave 160.6 mV and misses the project's limit of 162 mV (design notes, section
Replica loads from the extracted column). That miss is not mended yet.

The leakage figure is the array's hold current per bit with every wordline low, so the 256 bits
draw about 4 uA at ff_125C_1v98.

The drawn column is 6.0 um wide, its pitch in the array, and 132.27 um high, so 793.6 um2 in all or
49.6 um2 per bit. The decoder, timing block, replica column and controller are not drawn yet, so no
area is given for the macro.

Plots
-----

.. figure:: datasheet_read.png

   One user read at tt_27C_1v80 with the extracted column, from the read testbench of the CI run of
   commit 7736a47 (t_ctrl = 1 ns): word 3 read after word 6, so dout0 rises. The dashed lines mark
   the clock edge and the crossing of dout0, 2.82 ns later. The 2.91 ns in the table is the latest
   bit of every read.

.. figure:: datasheet_access.png

   Access time at the five corners. The squares are the schematic read runs of commit 41151f4 and
   the circles the CI run of commit 7736a47 with the extracted column. The diamonds and crosses are
   the transistor read (extracted column) and the model of the model bench runs of commit 5ea8fdf.
   The CI run used t_ctrl = 1 ns and the other runs 1.55 ns, which accounts for the 0.55 ns between
   the circles and the diamonds.

.. figure:: datasheet_snm.png

   Read butterfly of the bitcell schematic at sf_125C_1v62, the corner with the least mean minus
   3 sigma, in its sample with the smallest SNM (CI run of commit 7736a47). Each square is the
   largest that fits in its lobe, and the read SNM is the smaller one.

.. figure:: datasheet_offset.png

   Sense-amplifier offset of the extracted column, 30 samples at each corner, from the CI run of
   commit 7736a47. The bars span the mean plus and minus 3 sigma, and the figure beside each bar is
   sigma.

.. figure:: column_layout.png

   Layout of sram_column, drawn by ``scripts/plot_layout.py`` from the GDS that ``make`` writes:
   the whole column on the left, and the two lowest rows of the array, the precharge and the top
   of the write driver magnified on the right.

The first four plots are drawn by ``scripts/plot_datasheet.py``, which needs matplotlib. It takes
the output folder, the name and folders of a sign-off run with the extracted column, and
optionally the names and folders of schematic read runs and of model bench runs. It finds each
bench's corners and samples in the folders, reads t_ctrl from the decks, and fails on any figure
that is missing. The plots above came from this command, where ``CI_BUILD`` is the CI run's
``build/signoff/sram16x16`` and each ``READ`` and ``MODEL`` folder is the ``--out`` folder of one
``signoff sim`` run of the table of runs:

.. code-block:: sh

   python3 scripts/plot_datasheet.py doc \
       --extracted "CI run of commit 7736a47" CI_BUILD \
       --schematic "read runs of commit 41151f4" READ_tt READ_ss READ_ff READ_sf READ_fs \
       --model "model bench runs of commit 5ea8fdf" MODEL_tt MODEL_ss MODEL_ff MODEL_sf MODEL_fs

A later CI run that also runs the model bench can stand for both, as in
``--extracted NAME CI_BUILD --model NAME CI_BUILD``.
