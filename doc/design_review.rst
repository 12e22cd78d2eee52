Design review
=============

The plan was reviewed before any circuit was designed, and the cases below were
worked through it. Each row gives the failing case, its severity, the fix that
the design now carries and the test or run that covers it. "Exists" says
whether that test is in the project today.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 24 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - The core timed its wordline from the clock while every control came a
       fixed delay later, so at tt and ff a read sensed the previous word and
       a write landed in the previous row.
     - fatal
     - The core has no clock. The controller toggles tick from the same flop
       type and drive as the slowest control, and the core starts on its edges.
     - read prints ``ctrl_wlen_margin_ns`` at every corner, held positive by a
       project row; read.seq writes word 3, reads word 6, then word 3.
     - yes
   * - 2
     - The slow-corner access budget left out the controller's clock tree and
       flop, the set-reset latch and the output stage (4.05 to 5.1 ns once
       recomputed).
     - serious
     - Budget rebuilt from the hd Liberty (3.55 ns at ss_n40C_1v62). Critical
       controls come straight from flops, the dout path has few stages.
     - read prints each stage time beside ``t_access_ns``. The flow prints
       every output's clock-to-output at both corners, and the t_ctrl_margin
       row holds the benches' t_ctrl above the slowest (finding 18).
     - yes
   * - 3
     - A level-enabled dout latch passed the stale raw value xor the new inv,
       so dout moved twice in one read.
     - serious
     - The dout latch loads on a strobe taken from sae after the sense
       amplifier resolves, gated by load_dout.
     - read counts dout crossings in every cycle (``dout_extra_crossings``)
       and checks the held value at the end of every later cycle.
     - yes
   * - 4
     - With a user access in every other cycle each flip read was cancelled by
       the next access, so the sweep never advanced.
     - serious
     - A flip latch in every column. A pending flip survives user reads and
       user writes to other words, and only a user write to word end cancels it.
     - sweep writes with an idle cycle between writes. The logic bench runs
       reads and writes alternating with and without idle cycles, and random
       traffic of 20,000 cycles for each of three seeds.
     - yes
   * - 5
     - No transistor bench read or wrote inside a partly flipped range or
       between a flip read and its write, so a controller with inv = pol, or
       one that kept a cancelled flip, passed every row.
     - serious
     - sweep interleaves reads inside and outside the range and user accesses
       between a flip read and its write.
     - The two broken controllers in tests/review are run once at tt outside
       CI; results below.
     - yes
   * - 6
     - The forced sweep began on entry into test mode, so idle cycles before
       the tester's writes flipped words that were then written raw.
     - serious
     - Entering test mode stops flipping. An idle cycle with we high requests
       the sweep, and writes keep storing din xor inv(w).
     - test_sweep leaves an idle pair before its first write. The logic bench
       has idle pairs before the first test-mode write and descending writes.
     - yes
   * - 7
     - In this kit sf is fast NMOS with slow PMOS and fs the reverse, so the
       planned read and write corners were the easiest ones.
     - serious
     - Read stability at sf_125C_1v62, write at fs_n40C_1v62, cell ratio
       near 2.5 to 3.
     - snm with 100 samples at every corner; sweep at fs_n40C_1v62.
     - yes
   * - 8
     - The sign-off run was estimated at 45 to 60 minutes on 8 cores, and
       further rows or faults aimed at the sweeps pushed CI to 120 minutes.
     - serious
     - Offset samples at 30, faults aimed at short benches, sweeps with their
       own time limit.
     - The CI run records its wall time and every bench's CPU time in the
       README.
     - yes
   * - 9
     - The bitline split at sae is set by the sae driver's delay, so a planted
       fault of one replica cell too many moved no row.
     - minor
     - Split budget rewritten as I_cell (t_replica + t_sae) / C_bl. Planted
       faults must push a gating figure past its limit.
     - read prints ``bl_split_mv`` at every corner. The planted fault
       wordline_driver_narrow drops the model's split (model_split row) to
       0 mV at ss_n40C_1v62.
     - yes

Second round
------------

These cases were found by reading the plan after the first round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 24 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 10
     - Every controller output gets the same fixed delay in simulation, so
       skew between tick and a row bit in the routed controller (tick at
       0.8 ns, row[2] at 1.2 ns at the slow corner) is never seen. wlen would
       rise before the row settles, and a write could hit the previous word.
     - serious
     - Project rows hold each group of outputs, after the earliest tick in
       the routed controller, below the margin that read measures for it.
     - The flow prints each output's delay at both corners. tick_skew holds
       the latest row pin minus the earliest tick below the read bench's
       decode_wlen_margin, control_skew holds rd and wr below ctrl_wlen_margin,
       and data_skew holds the data pins below data_wen_margin.
     - yes
   * - 11
     - A periodic workload whose idle cycles per period are a multiple of 64
       (960 reads then 64 idle cycles) starts every burst with the same pol
       and end, so each cell spends about 97 % of its life in one state.
     - serious
     - The datasheet states that the idle cycles in a repeating access period
       must not be a multiple of 64, besides the idle share. The logic bench
       will check the per-word duty over periodic traffic.
     - README states the rule. The cycle model shows the case in
       tests/test_flipmodel.py: 64 idle cycles a period leave a word 96.9 %
       of the cycles in one state, 65 leave it at 50 %. The logic bench runs
       the controller with 16 reads and 64 or 65 idle cycles a period and
       prints each word's largest deviation from 0.5 (0.1 and 0), the
       periodic_duty row holding the 65 case.
     - yes
   * - 12
     - A tester that holds the sweep request until done would start a second
       sweep, and word 0 would read back in its first polarity.
     - serious
     - One forced sweep per entry into test mode. Later requests are ignored
       and done stays high until test falls.
     - test_sweep holds the request while it waits for done. The Icarus case
       in tests/test_flip_ctrl_rtl.py holds it for 200 cycles and counts 16
       flip writes; it was also run once against a copy whose request was not
       blocked by done, and saw 96. The logic bench holds the request until
       done and long after and counts exactly one sweep.
     - yes
   * - 13
     - A write sampled at the edge that enters test mode, after a sweep left
       pol = 1, could take din xor the old polarity.
     - serious
     - An access sampled with the rising test already uses the cleared state
       (pol = 0, empty range).
     - The Icarus case in tests/test_flip_ctrl_rtl.py writes 0x5555 at the
       edge that enters test mode after a sweep; it was also run once against
       a copy that took the registered pol there, and saw 0xAAAA. The logic
       bench enters test mode with a read and with a write at the same edge.
     - yes

Third round
-----------

These cases were found in a review of the landed schematic macro, with its read bench rerun at
three corners and its sweep at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 24 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 14
     - CI took 82 minutes on 8 cores with the schematic column. A run past 120 minutes does not
       land, and the extracted column adds to every bench.
     - serious
     - The whole-macro benches use KLU, the sweeps start first, and the sign-off runs six jobs,
       which the 3.1 GB peak of one whole-macro run allows in 24 GB.
     - test_sweep at tt_27C_1v80 and ff_125C_1v98 and read at tt_27C_1v80, each run with and
       without KLU (README, Run times). The README records the CI wall time.
     - yes
   * - 15
     - Nothing measured the write. The plan asks for the cell to flip within 1 ns at
       fs_n40C_1v62 in a window of at least three times that, and a slow write showed only as
       bit errors in the sweeps.
     - serious
     - read prints the least ratio of write window to cell flip time over its writes, and the
       write_margin bench prints the highest bitline level that still flips the cell. The drawn
       cell flipped in 1.16 ns at fs, so the write window was lengthened (design notes).
     - project rows write_window_ratio (at least 3) and write_margin (mean minus 3 sigma of 100
       samples) at every corner.
     - yes
   * - 16
     - The timing block is a self-timed latch, and no bench showed that it comes out of power-up
       with every wordline low, precharge on and the write drivers off.
     - serious
     - None needed. The write-window timeout clears a latch that comes up set, and a scratch
       copy with the timeout tied off kept a wordline high and failed the row.
     - startup ramps the supply from 0 V with the controller in reset, project row
       startup_settle (at most 20 ns) at every corner.
     - yes
   * - 17
     - .ci/run did not install Icarus and went on without ngspice or signoff, so a fresh machine
       failed late with a confusing error.
     - minor
     - .ci/run installs make and iverilog from Debian when they are missing, and stops at once
       with a message that names a missing tool that no registry serves.
     - every CI run
     - yes

Fourth round
------------

These cases were found while the model, the controller's testbench and its flow were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 24 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 18
     - The benches co-simulated the controller with a clock-to-output of 1 ns, while the routed
       controller's outputs leave it 1.41 to 1.51 ns after clk at ss_n40C_1v60 with the 5 %
       derate. Every simulated access was then about 0.5 ns too early.
     - serious
     - t_ctrl raised to 1.55 ns in every bench that co-simulates the controller (design notes).
     - the flow's t_ctrl_margin row, and every bench rerun in the full sign-off run.
     - yes
   * - 19
     - The sae driver was sized for 6 fF of load a column, while one extracted column takes
       about 28 fF on sae (50 fC at 1.8 V in the model bench's column run), most of it wiring.
       The wordline-to-sae stage then misses its plan budget at ss.
     - minor
     - None yet. The read and model benches simulate the real load, and the access time is met
       at every corner.
     - read prints ``t_wl_sae_ns`` (stretch row stage_wl_sae); the model bench's column run
       measures the charge.
     - yes
   * - 20
     - The controller's outputs in the flow run straight from flops into the core, but the
       stock flow would add port buffers that change the clock-to-output of each output.
     - minor
     - DONT_BUFFER_PORTS in the flow's configuration. The flow script counts outputs that are
       not driven straight by a flop.
     - flow prints ``unregistered_outputs`` (0).
     - yes

Fifth round
-----------

These cases were found by running the landed macro, with its column drawn and extracted, at the
crossings, and by reading its netlists, benches and Makefile.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 24 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 21
     - sae fired at a bitline split of 0.77 to 1.41 V on the extracted column, where 100 mV is
       asked for and the offset sigma is under 8 mV. The replica's 12/4 driver was sized for
       104 fF and carried about 450 fF, and the dout latches opened a fixed delay after sae,
       set for a 100 mV split.
     - serious
     - The strobe comes from the sense amplifier's decision (NAND2 of set_n and reset_n and two
       inverters). Eight replica cells, and a 3/6 into 24/8 driver sized for the extracted 250
       fF (design notes, Sense enable far later than the sense amplifier needs).
     - read prints ``bl_split_mv`` and the stage times at every corner; the replica's own
       configuration holds replica_wl to sae at 0.5 ns; read at the crossings on the extracted
       netlists, and the supply current at tt split by block with scripts/power_by_block.py
       (design notes, Crossings of the drawn core, and Supply current by block).
     - yes
   * - 22
     - The access time left 0.40 ns to 5 ns at ss_n40C_1v62 while the decoder, timing block,
       replica and control buffers were schematics with estimated wiring.
     - serious
     - Every block of the core drawn and extracted, each with its own configuration; the macro
       simulates them from their extraction.
     - read at every corner (4.26 ns at ss_n40C_1v62 in the run of commit 88c543e), and the
       access_time row.
     - yes
   * - 23
     - The crossings of the design notes had been run on the schematic column before it was
       drawn; the read table of the extracted column was the only crossing run of it.
     - minor
     - read, sa_offset and write_margin run once at each crossing on the extracted netlists of
       every drawn block.
     - design notes, Crossings of the drawn core.
     - yes
   * - 24
     - tick_skew_fast was held below 0.138 ns, the margin of ff_125C_1v98, while the flow's
       fast corner is cold and ff, -40 C, 1.98 V gave 0.129 ns. Both skew limits were constants
       from one read run.
     - serious
     - Both limits re-derived from the least ctrl_wlen_margin over the corners and crossings
       that each flow corner stands for, named in each row's about.
     - flow rows tick_skew_slow and tick_skew_fast.
     - yes
   * - 25
     - Comments no longer held: the sae driver's 104 fF and the strobe's 1.3 fF of wire.
     - minor
     - Both circuits changed, and their comments now give the extracted loads.
     - none; the comments were read again after the change.
     - yes
   * - 26
     - The sign-off spent about six CPU-hours, about three hours on a 2-core machine, and the
       Makefile ran -j 6 whatever the machine.
     - serious
     - Jobs from the machine's cores and free memory, each configuration counted at its measured
       peak a run; the sign-off's CPU time printed; the sweeps' largest step raised after a
       profile, and device bypass in the sweeps (design notes, Profile of a sweep, and Sign-off
       time with every block drawn).
     - CI prints the sign-off's wall and CPU time; the README says whether CI lands on 2 cores.
     - yes
   * - 27
     - The datasheet's schematic access times predated the wider write-driver pull-ups.
     - minor
     - The datasheet's electrical table and access plot are drawn from one named run of the
       final design.
     - datasheet.
     - yes
   * - 28
     - wire_scale moved only the estimated wire capacitors, and the corners' res and cap
       settings reach only the kit's resistors and capacitors, so a wiring crossing moved none
       of the extracted wiring.
     - serious
     - make writes copies of every drawn block's extraction with its capacitors scaled
       (WIRE_SCALE), and the macro simulates them through its ``extracted`` keys (-D wiring).
     - read, sa_offset and write_margin at ss_n40C_1v62 with the wiring 20 % heavy and at
       ff_125C_1v98 with it 20 % light (design notes).
     - yes
   * - 29
     - The Makefile started every other configuration at -j 2 beside the macro's -j 6; with
       four more configurations that is 16 jobs on 8 cores, beside whole-macro runs of up to 4
       GB.
     - serious
     - scripts/signoff_all.py runs the small block configurations one after another beside the
       rest, the decoder's and the replica's side by side, then the macro's, each with the jobs
       that the cores and the free memory left over hold at its measured peak a run.
     - make signoff prints the jobs it gives each part; tests/test_signoff_plan.py checks for 1
       to 32 cores and 8 to 64 GB that the jobs running together fit.
     - yes
   * - 30
     - The drawn sense amplifier leaned to one side: without mismatch the extracted column gave
       +3.9 mV at tt (+10.1 mV at ss with the bench's short read), where the schematic gives
       zero.
     - serious
     - out_bl carries the mirror image of out_blb's crossing, out_blb a 1.2 um met2 finger; the
       offset bench reads 3.9 ns after sae (design notes).
     - row sa_offset_nominal, the offset without mismatch between -3 and +3 mV at every corner.
     - yes

Sixth round
-----------

These cases were found by a fresh reviewer who read only the specification, the plan and the
floorplan of the assembled core (design notes, Floorplan of the assembled core), before the
core was drawn. Figures that the reviewer estimated are marked as estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 24 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 31
     - The floorplan said that the replica's wordline sees the same wire and gate load as an
       array wordline. A 12 um wide replica cannot hold 96 um of straight wire, and with eight
       active cells it would see 16 access gates against 32, so sae would fire 50 to 80 ps early
       at ss_n40C_1v62 (estimate).
     - minor
     - None needed in the circuit. The drawn replica already carries 32 access gates on
       replica_wl (eight active cells and eight load cells in its second column) and a folded
       met3 trunk, 33 fF of extracted wiring against 24.5 fF for an array wordline, so it is
       slower, not faster. The floorplan now gives those figures.
     - bitline_split at every corner and read at the crossings on the extracted core (design
       notes, Crossings of the assembled core); the replica's own row replica_wl_to_sae.
     - yes
   * - 32
     - The decoder's supply straps are at its left edge, 15 um from the wordline drivers, and a
       wordline edge draws about 0.8 mA (estimate). On li1 rails that would add about 30 ps to
       each wordline edge.
     - minor
     - The decoder's rails are met1, 0.34 um wide (3.7 ohm over 15 um, 3 mV at 0.8 mA). The
       decoder now stands 1.3 um clear of column 0, and its 17 rails cross the gap as drawn met1
       feeds, so the drivers also draw from column 0's straps, which drop to met4 every 3.2 um.
     - the static drop by hand (design notes, Supply grid of the assembled core); the read on the
       extracted core times the wordlines, but the extraction holds capacitance only, so no
       simulation sees the rails' resistance.
     - yes
   * - 33
     - The left edge carries the controller's outputs in its port order, not in the order of
       their targets. tick crosses the four row feeds and wlen, wb's buffer feeds the lowest
       spine from the top of the stack, and wr runs about 50 um under the timing block and up
       the channel, about 7 fF more than a direct feed (estimate).
     - minor
     - Kept, so that the controller beside the core can reach its pins without crossing. A
       crossing of a met3 and a met2 feed costs about 0.03 fF (estimate), and every feed's
       capacitance is in the core's extraction.
     - read at every corner on the extracted core: ctrl_wlen_margin, latch_margin and
       write_window_ratio see the longer feeds.
     - yes
   * - 34
     - In R90, R270, MXR90 or MYR90 the met4 straps run parallel to the stock met5 straps and
       meet none of them, so the core would be placed unpowered.
     - serious
     - The macro's flow must place the core in R0, R180, MX or MY, and fail when a supply pin of
       the core has no special-net connection.
     - the flow of the macro with its controller, not built yet.
     - no
   * - 35
     - The supply grid is in no simulation, because the extraction holds capacitance only, so a
       missing drop would still pass LVS and every row.
     - minor
     - The worst static drop is worked out by hand from the sheet resistances and the grid's
       lengths, from the power bench's peak current. A resistive extraction of the whole core
       was not run.
     - design notes, Supply grid of the assembled core.
     - no

The reviewer also asked for three things to be checked in the drawn core. The wordlines meet
column 15's right edge beside the replica's own met1, pre_n runs 0.22 um below the decoder's
lowest rail, and the LEF must obstruct every metal of the core. The first two are covered by the
core's DRC (the kit's KLayout deck and Magic's full rules) and LVS in its own configuration, and
the third by that configuration's LEF check. The nearest feed to column 0's bitline is pre_n's
track, 2.1 um from bl0 with column 0's vss strap between them, so the channel was left in its
order.

Seventh round
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 24 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 36
     - Driven by the controller's own dfrtp_1 outputs, the heavy row pins settle after wlen at
       ss_n40C_1v62, and reads fail.
     - fatal
     - Tick and rows enter through matched buffers; three more delay tick.
     - read's decode_wlen_margin at every corner.
     - yes
   * - 37
     - At ngspice's trtol above 1 (xtrtol 3 or 7) the sweeps lose cells at
       tt, fs and ff: the solver steps half a nanosecond across a falling
       wordline, and unselected cells that the wiring couples to it jump to
       the opposite rail, above the supply. Traced in the sweep at tt and in
       the first 130 ns of test_sweep at ff (xtrtol=3); the other losses
       were not traced.
     - serious
     - Both sweeps run at trtol=1, where the same edge takes steps of tens of
       picoseconds (design notes, Time step of the whole-macro benches).
     - sweep and test_sweep at every corner in CI; the traced runs at tt and
       ff are in the design notes.
     - yes

Broken controllers
------------------

Review finding 5 names two broken controllers that the sweep must catch. Each is a patch in
tests/review that says in its first lines that it is a deliberate test bug. Each was applied to
a copy of the project at the commit that added the project rows of the read bench, built with
``make all`` and run once outside CI with
``signoff sim signoff/sram16x16.toml sweep --corner tt_27C_1v80`` on 2026-12-24. test_sweep was
not run on them. The sweep deck of that commit still ran at reltol=1e-2 (see the design notes on
cells flipping back); at tt the same deck with the unbroken controller gave 0 bit errors in the
first full run of that day, so the errors below come from the patches.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Patch
     - Broken rule
     - sweep bit_errors at tt_27C_1v80
     - Caught
   * - range_ignored.patch
     - a word's polarity follows pol alone and ignores the range [start, end)
     - 336 (320 wrong read bits, 16 wrong stored bits); 14.5 min of CPU
     - yes
   * - stale_flip.patch
     - a user write to word end leaves the pending flip in place
     - 168 (168 wrong read bits, 0 wrong stored bits); 13.9 min of CPU
     - yes

Both patches were run once more the same way at commit a2058d6, whose sweep deck keeps ngspice's
default tolerances: range_ignored again gave 336 bit errors and stale_flip 168, in 32 minutes of
CPU each. Neither is a miss, so none stays listed. They were run a third time on 2026-12-25, on
copies of commit ce64ad2 with every block drawn and the sweep deck that carries device bypass, with
the same command: range_ignored gave 336 bit errors (320 read, 16 stored) and stale_flip 168 (168
read, 0 stored), as before. A fourth time, on 2026-12-26, on copies of the working tree with the
sweep deck of commit 9c81f45, which sets ngspice's trtol to 7 (design notes, Time step of the
whole-macro benches), with the same command: range_ignored gave 336 bit errors (320 read, 16
stored) and stale_flip 168 (168 read, 0 stored), in 13 minutes each.

The logic bench was also run once outside CI on copies with each patch applied. Both failed its
directed cases, and its first random seed alone counted 8,019 failures with range_ignored and
18,761 with stale_flip.
