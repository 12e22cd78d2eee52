# sram16x16

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for SKY130, built to hold the per-pixel
calibration table of an image sensor for years. A table that is written once and then only read
leaves every cell under static BTI stress, so the macro flips its own contents. In idle cycles a
small SystemVerilog controller reads one word, inverts it and writes it back, and it keeps a start
index, an end index and a polarity bit so that user reads and writes see true data. Over each sweep
every cell spends half its time in each state.

The core is hand-written transistor-level SPICE on the kit's regular nfet_01v8 and pfet_01v8: a 6T
array, a NAND row decoder with inverter wordline drivers, PMOS precharge and equalisation, a
cross-coupled write driver with a flip latch, a StrongARM sense amplifier timed by a replica
column, and an output stage that applies the word's polarity. The core has no clock. Every access
starts on an edge of `tick`, a controller output, and is self-timed from there.

```
 clk rst_n en we addr[3:0] din[15:0] test
   |
 +---------------+
 |   flip_ctrl   |---------------------------------------------> done
 +---------------+
   tick  row[3:0]  rd wr  wb inv load_dout load_flip   wdata[15:0]
    |       |                    |                          |
 +--------+ +---------+ wl[15:0] +-------------------------+---------+
 | timing | | rowdec  |--------->| 16 x sram_column        | replica |
 |        |-| + WL    |          | cells, precharge, write | column  |
 |        | | drivers | pre_n    | driver, sense amp,      |         |
 |        |------------------------>  output stage         |         |
 |        |<------------------------------------ sae ---------------|
 +--------+                      +-------------------------+---------+
                                          |
                                      dout[15:0]
```

## Results

The core is drawn and extracted whole: `scripts/assemble_core.py` places the drawn blocks side by
side with straight feeds, met4 supply straps and the pins on its edge, and make writes its LEF
from the GDS. The figures come from one run, called **CI 2026-12-26** here: `.ci/run` on a clean
clone of commit 7cefc3f on 2026-12-26, with the machine's own PATH, an empty HOME and `CI=true`,
which exited 0 in 7,040 s (117 minutes) on this 8-core machine. Every one of the seven
configurations ended SIGNOFF PASS, the macro's included, and every planted fault was caught.
signoff/pending holds no row. The model bench's front deck has since stepped at up to 10 ps in
place of 5 ps; with it, CI 2026-12-26b (commit 9c81f45, section Run times) gave model_agreement
3.98 to 4.65 % (fs the worst) and model_split 752.7 mV at fs, against 4.09 to 4.72 % and 752 mV
here. That run failed on its sweeps, which it ran at trtol=7; they are back at trtol=1.

Every whole-macro bench (read, sweep, test_sweep, power, startup, leakage and the model bench's
transistor read) simulates the core from make's copy of its extraction (Magic, capacitance only)
and drives every core input as the controller does: the co-simulated logic sets the D input of
the output's own kit dfrtp_1, clocked from clk through two clkbuf_16 as in the routed controller,
and each flop reaches its pin through 3 fF of feed (design notes, Decode race with the
controller's own output flops). Those kit cells and the dout loads stay schematics, which is why
signoff reports the read rows as met "on the schematic". The block benches (sa_offset, and the
model bench's block runs) keep the blocks' own extractions. The worst figure is over the five
corners tt_27C_1v80, ss_n40C_1v62, ff_125C_1v98, sf_125C_1v62 and fs_n40C_1v62, unless the row
names fewer. The datasheet (doc/datasheet.rst) gives every corner and the plots.

| Row | Limit | CI 2026-12-26 | Status |
|---|---|---|---|
| function_typical: sweep bit errors | 0 | 0 at tt | met |
| bit_errors: sweep bit errors | 0 | 0, every corner | met |
| bit_errors_test: test_sweep bit errors | 0 | 0, every corner | met |
| access_time: clock to dout, on the core extracted whole | at most 5 ns | 3.85 ns, ss (2.43 ns at tt) | met |
| bitline_split at sae, on the core extracted whole | at least 100 mV | 842 mV, fs | met |
| sa_offset, sigma of 30 samples, extracted column | at most 12 mV | 6.88 mV, ff | met |
| read_snm, mean minus 3 sigma of 100 samples (schematic bitcell) | at least 80 mV | 284 mV, sf | met |
| supply_current at 50 MHz | at most 0.5 mA | 0.294 mA, tt | met |
| hold_leakage per bit (stretch, schematic cells) | none | 15.8 nA, ff | measured |
| model_agreement, model against transistors on access time | at most 15 % | 4.72 %, fs | met |
| logic_bench, failures of the controller's testbench | 0 | 0 | met |
| logic_reset, unknown outputs after reset | 0 | 0 | met |
| flow_violations | 0 | 0 | met |
| setup_slack, slow and fast corners with 5 % derate | at least 0 | 3.156 ns | met |
| hold_slack, slow and fast corners with 5 % derate | at least 0 | 0.132 ns | met |

The locked rows access_time and bitline_split name sram16x16_core, whose extraction holds the 16
extracted columns, and signoff measures them on the read of the core.

The assembled core and every block have a configuration of kind analog, which runs DRC (the kit's
KLayout deck and Magic's full rules), LVS, the extraction and its own rows on the block alone at
tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98; the core's also checks its LEF. All six ended SIGNOFF PASS in CI 2026-12-26:

| Block | Size | Area | Own row | Limit | Worst, CI 2026-12-26 |
|---|---|---|---|---|---|
| sram16x16_core | 140.4 x 143.3 um | 20,119 um2, 78.6 um2 a bit | core_standby_current, after power-up with every input low (tt and ss) | at most 2 uA | 0.256 uA, tt |
| | | | core_standby_current_hot, the same at ff_125C_1v98 | at most 100 uA | 78.7 uA |
| | | | address_pin_load, charge into tick or a row pin on a 1 ns ramp (tt) | at most 4 fF | 3.77 fF |
| | | | address_pin_spread, largest minus least of those five (tt) | at most 0.5 fF | 0.03 fF |
| sram_column | 6.0 x 132.69 um | 796.1 um2, 16 in the core | sa_offset_extracted, sigma of 30 samples (tt only) | at most 12 mV | 5.82 mV |
| sram_rowdec | 17.25 x 51.86 um | 894.6 um2 | wlen_to_wordline, into the 16 extracted columns | at most 0.5 ns | 0.345 ns, ss |
| sram_replica | 12.0 x 73.115 um | 877.4 um2 | replica_wl_to_sae, into the sense enable of 16 extracted columns | at most 0.5 ns | 0.381 ns, ss |
| sram_timing | 45.1 x 12.415 um | 559.9 um2 | tick_wlen, the worse edge | at most 0.44 ns | 0.386 ns, ss |
| sram_ctrl_buf | 6.0 x 7.915 um | 47.5 um2, 12 in the core | ctrl_buf_delay, on the inv line of 16 columns | at most 0.3 ns | 0.270 ns, ss |

The drawn blocks add up to 15,640 um2 (16 columns, twelve buffers and one of each other block),
61.1 um2 a bit. The core's outline adds the feeds, the supply bars, the channel between the timing
block and the array, and the tracks beside the input stack. Its planted layout fault,
fault_assembly (the loop over the decoder's wordline feeds stops one row short), was caught by
LVS in CI 2026-12-26.

![Layout of the assembled core: the input buffers at the left edge, the decoder top left, the timing block and control buffers below it, the 16 columns, the replica column at the right, met4 straps over everything](doc/core_layout.png)

![The drawn blocks at one scale: decoder, timing block, control buffer, column and replica column](doc/blocks_layout.png)

![Layout of sram_column](doc/column_layout.png)

The core's plot is drawn by `scripts/plot_layout.py build/gds/sram16x16_core.gds
doc/core_layout.png --bits 256 --height 900` from the GDS that `make` writes at commit 7cefc3f.
The blocks' plots are drawn by `scripts/plot_blocks.py doc/blocks_layout.png` with the five GDS
files and by `scripts/plot_layout.py build/gds/sram_column.gds doc/column_layout.png --detail
0,-4.2,6,9.3 --zoom 6.5`, from the GDS that `make` writes at commit 0c78264. Its five layouts are
those of commit 2e92d19, and the move of the shared drawing code into the kit module left every
block's GDS equal (KLayout's LayoutDiff).

The read at ss_n40C_1v62, the slowest corner, stage by stage:

| Read figure at ss_n40C_1v62 | CI 2026-12-26 |
|---|---|
| t_access, clk to dout | 3.85 ns |
| clk to tick (the clock tree and tick's output flop) | 0.682 ns |
| tick to wlen (input buffer, tick delay and timing block) | 0.992 ns |
| wlen to wordline | 0.280 ns |
| wordline to sae | 0.540 ns |
| sae to dout | 1.378 ns |
| least bitline split at sae | 968 mV |
| decode_wlen_margin | 0.234 ns |
| ctrl_wlen_margin | 0.793 ns |
| data_wen_margin | 1.322 ns |
| latch_margin | 0.289 ns |
| write_window_ratio | 7.77 |

Project rows (our own, not in the specification's table):

| Row | Limit | CI 2026-12-26 | Status |
|---|---|---|---|
| read_errors | 0 | 0, every corner | met |
| dout_extra_crossings | 0 | 0, every corner | met |
| decode_wlen_margin, last predecode line settled to wlen | at least 0 | 0.180 ns, ff | met |
| ctrl_wlen_margin, last of the row, rd and wr pins to wlen | at least 0 | 0.437 ns, ff | met |
| data_wen_margin, last of wdata, wb and inv to wen in a write | at least 0 | 0.713 ns, ff | met |
| latch_margin, a latch's inputs settled to its opening | at least 0 | 0.086 ns, ff | met |
| sa_offset_nominal, the extracted column's offset without mismatch | -3 to +3 mV | +0.60 to +1.09 mV | met |
| write_window_ratio, write window over cell flip time | at least 3 | 7.77, ss | met |
| write_margin, mean minus 3 sigma of 100 samples | at least 162 mV | 186 mV, fs | met |
| write_margin_fs_hot, the same at fs, 125 C, 1.62 V | at least 162 mV | 172 mV | met |
| startup_settle, supply at 98 % to every wordline, wen and pre_n low | at most 20 ns | 0 ns, every corner | met |
| model_split, the model's bitline split at sae | at least 100 mV | 752 mV, fs | met |
| periodic_duty, 16 reads and 65 idle cycles a period | at most 0.01 | 0 | met |
| clock_tree_depth, routed clock buffers to an output flop | at most 2 | 2 | met |
| tick_skew_slow, latest row pin after the earliest tick, slow corner | at most 0.180 ns (least decode_wlen_margin at 1.62 and 1.80 V) | 0.130 ns | met |
| control_skew_slow, rd and wr | at most 0.567 ns (least ctrl_wlen_margin there) | 0.193 ns | met |
| data_skew_slow, wdata, wb, inv, load_dout and load_flip | at most 0.921 ns (least data_wen_margin there) | 0.177 ns | met |
| tick_skew_fast, at the fast corner | at most 0.143 ns (least decode_wlen_margin at 1.98 V) | 0.036 ns | met |
| control_skew_fast | at most 0.397 ns (least ctrl_wlen_margin at 1.98 V) | 0.063 ns | met |
| data_skew_fast | at most 0.657 ns (least data_wen_margin at 1.98 V) | 0.055 ns | met |
| frame_duty_min and frame_duty_max (stretch) | 0.49 to 0.51 | 0.499981 to 0.500019 | met |
| stage_clk_tick (stretch, slow-corner budget) | 1.2 ns | 0.682 ns, ss | met |
| stage_tick_wlen (stretch) | 0.3 ns | 0.992 ns, ss | missed, gates nothing |
| stage_wlen_wl (stretch) | 0.5 ns | 0.280 ns, ss | met |
| stage_wl_sae (stretch) | 0.5 ns | 0.540 ns, ss | missed, gates nothing |
| stage_sae_dout (stretch) | 1.05 ns | 1.378 ns, ss | missed, gates nothing |

clk to tick is the kit's clkbuf_16 and dfrtp_1 at each corner. The stock flow times the routed
controller's outputs about 0.8 ns later at its slow corner (1.47 ns for tick at ss_n40C_1v60 with
the 5 % derate, the flow bench of CI 2026-12-26), because the hd Liberty there is slower than the kit's SPICE models at
ss_n40C_1v62. With the Liberty's delay the access at ss would be about 4.6 ns (estimate).
tick to wlen now holds the core's input buffer and three delay stages, which keep wlen back until
the decoder's predecode lines have settled (decode_wlen_margin), so that stage misses the plan's
0.3 ns budget by design. The access time at ss is 3.85 ns, 1.15 ns inside the
limit, and 4.09 ns at ss with the wiring 20 % heavy, the worst of the crossings (design notes,
Crossings with the controller's own flops).

The flow's skew rows hold each group of the routed controller's outputs, from the earliest tick
edge, below the least margin that the read measures for that group at the flow's supply, over
the corners and the nine crossings: tick_skew takes the row pins against decode_wlen_margin,
which runs from the decoder's predecode lines settling to wlen and so includes the decoder's own
delay, control_skew takes rd and wr against ctrl_wlen_margin, and data_skew takes wdata, wb, inv,
load_dout and load_flip against data_wen_margin. The slow rows use the margins at 1.62 V and 1.80 V,
the fast rows those at 1.98 V.

The planted faults of the macro's configuration are inclusive_end (the controller's range test
takes in word end, caught by the logic bench) and wordline_driver_narrow (every wordline driver
drawn and entered as one minimum inverter, caught by the model's split). The column's own are
missing_bitline_contact (caught by LVS) and sense_latch_minimum_width (caught by the offset row),
and the core's is fault_assembly (caught by LVS). All five were caught in CI 2026-12-26.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, and its last
line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, which CI prints; this macro is not signed off while any row stands
there.

Two commands do all the set-up on a fresh machine and then run:

| command | what it does |
|---|---|
| `make signoff` | builds everything from source and runs `signoff run` on every configuration in `signoff/` |
| `make test` | the same build, the Python tests, then the sign-off run (this is what CI runs) |
| `make flow` | the controller alone through the stock OpenROAD flow, into build/flow, with its figures |

make builds a virtual environment in build/venv with the Python packages that the project
imports (numpy, pytest, klayout) and puts its python first on PATH for every script, test and
sign-off bench, so both commands also work where the system Python is externally managed and
refuses `pip install` (PEP 668). `.ci/run` installs python3-venv from Debian where a virtual
environment cannot be made.

signoff/ holds seven configurations: the macro's (kind models, every row of the specification and
the project's own), the assembled core's (sram16x16_core) and one of kind analog for each drawn
block (sram_column, sram_rowdec, sram_replica, sram_timing and sram_ctrl_buf). The plot scripts in
scripts/ need matplotlib, which CI does not install, so they run outside it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | input | clock, rising edge, 50 MHz |
| rst_n | input | asynchronous reset of the controller, active low |
| en | input | access in this cycle |
| we | input | with en, 1 writes din to addr and 0 reads addr; in test mode an idle cycle with we high requests the forced sweep |
| addr[3:0] | input | word address |
| din[15:0] | input | write data |
| test | input | production test mode |
| dout[15:0] | output | read data, valid t_access after the read's clock edge, held until the next user read |
| done | output | test mode only: the forced sweep is complete |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

Each cycle the array does a user read or write (en high), a flip read, a flip write, or nothing.
The controller registers the request at the clock edge and drives the core from its flops.

Word w holds its data xor inv(w) on all 16 bits, where inv(w) = pol xor (w lies in the cyclic
range [start, end)). An idle cycle with no flip pending reads word end into the flip latches of the
columns. The next idle cycle, adjacent or not, writes the inverse back and advances end. User reads
and user writes to other words leave a pending flip alone, and a user write to word end cancels it.
When end comes back to start, pol toggles. A sweep takes 32 idle cycles (640 ns at 50 MHz) whatever
the traffic between them. In our controller start stays at zero, since only a reset or an entry
into test mode sets it.

Flipping needs idle cycles, so a workload must leave some. Note that a workload that repeats with a
fixed period must not have a multiple of 64 idle cycles in each period. Two sweeps take 64 idle
cycles and bring pol and end back to where they were, so such a workload starts every burst in the
same state and the cells stay in one state for most of their life (960 reads and 64 idle cycles per
period would leave each cell 97 % of the time in one state).

## Test mode

Entering test mode clears the flip state (pol = 0, empty range, nothing pending) and stops flipping.
An access sampled at the same clock edge as the rising test already uses the cleared state. In test
mode reads return the stored bits without inversion, and writes still store din xor inv(w). An idle
cycle with we high requests the forced sweep. The controller then makes exactly one sweep in idle
cycles, toggles pol and raises done. Further requests are ignored, and done stays high until test
falls. The tester writes a pattern, reads it raw, requests the sweep, waits for done and reads the
inverse, so every cell is read in both stored polarities. A reset or an entry into test mode
discards the polarity of the stored words, so the table must be written again afterwards.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `sram16x16_core.sp` is typed out by `scripts/gen_core.py` |
| scripts/ | `layout_kit.py`, the kit's layers and rules, the one transistor-drawing function and the array cells and rows that the blocks share; one klayout.db drawing script a block (`draw_column.py`, `draw_rowdec.py`, `draw_replica.py`, `draw_timing.py`, `draw_ctrl_buf.py`) that writes build/gds; `assemble_core.py`, which places the drawn blocks into the core's layout; `write_lef.py`, which writes a LEF abstract from a GDS; the core's netlist generator; `scale_wiring.py`, which scales an extraction's wiring for the crossings; `power_by_block.py`; the plots |
| rtl/ | `flip_ctrl.sv`, its co-simulation wrapper, and `sram16x16_model.sv`, the real-number model of the core |
| benches/ | ngspice decks of the sign-off benches and the harness they share; benches/model holds the model bench's block decks and its Icarus testbench |
| flow/ | the controller's configuration, constraints and timing script for the stock OpenROAD flow |
| sram/ | Python measurements, bench sequences, a cycle model of the flipping, the model bench, the controller's testbench runner and the flow script |
| tests/ | pytest tests, bench sequences and report snippets in tests/cases, the controller's testbench, reset test and directed cases in tests/rtl, review patches in tests/review, planted faults in tests/faults |
| signoff/ | the macro's configuration (kind models), one configuration of kind analog for the assembled core and one for each drawn block, the project's copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design notes and the plots |

## Run times

`make signoff` runs scripts/signoff_all.py, which gives every configuration as many jobs as the
machine's cores and free memory hold, each counted at the peak memory of one of its runs (3.7 GB for
the macro, 3.5, 3.3 and 3.1 GB for the core's, the decoder's and the replica's configurations, 0.5
GB for the others; the script names the runs that measured them). The column's, timing block's
and control buffer's configurations run one after another beside everything else, the core's, the
decoder's and the replica's side by side, each job going to the one with the most CPU time left a
job, and the macro's after those three. On this machine (8 cores, 23.5 GB free) that is two jobs
for the small ones, two for the core, three for the decoder, one for the replica, and six for the
macro. On a machine with 2 cores every configuration runs with two jobs, so the sign-off's wall
time there is about half its CPU time. The script prints the sign-off's wall time and the CPU time
of everything that it ran (user and system, summed over every run).

CI 2026-12-26 took 7,040 s of wall time (117 minutes), of which the sign-off took 6,969 s, the
build and the Python tests the rest. The sign-off spent 37,206 s of CPU (10.3 CPU-hours): user
36,792 s, system 414 s. That is 3 minutes inside CI's 120, far over the 60 that CI aims at, and
nearly twice CI 2026-12-25b's 65 minutes and 6.1 CPU-hours. The benches now simulate the
controller's 28 output flops and two clkbuf_16 at transistor level (about 700 devices beside the
core's 3,900), the read case is 26 cycles long instead of 17, and every whole-macro run got slower
by more than its devices would explain: the read at tt took 1,111 s against 479 s, startup 574 s
against 150 s and power 1,120 s against 548 s. The project's own CI did not finish that commit
inside its 120 minutes. Profiled on the first 300 ns of the sweep at tt, the flops and their clock
buffers cost about a fifth of the time; the rest of the slowdown against CI 2026-12-25b was not
traced (design notes, Time step of the whole-macro benches). Since then the start-up deck runs at
ngspice's default trtol of 7 and the model's front deck at steps of up to 10 ps. In CI 2026-12-26b,
`.ci/run` on a clean clone of commit 9c81f45, which ended SIGNOFF FAIL because its sweeps also ran
at trtol=7 and lost cells, the start-up runs took 406 to 459 s against 524 to 605 s and the model
runs 359 to 414 s against 516 to 598 s, 1,503 s of the runs' wall time saved in all. The sweeps,
which saved about 8,300 s there, stay at trtol=1, so CI stays close to its 120 minutes, and cutting
the benches' time without cutting what they prove is still the next work on this project.

Wall time of each run in CI 2026-12-26, read from its run folder's file times (from its command
file to its last file), and so about its CPU time on a machine whose every core is busy. A fault's
time is that of the whole fault, whose runs went side by side:

| Bench | Runs | Time of all runs | Runs at tt_27C_1v80 |
|---|---|---|---|
| test_sweep | 5 | 9,548 s | 1,765 s |
| sweep | 5 | 7,520 s | 1,550 s |
| read | 5 | 5,904 s | 1,111 s |
| model | 5 | 2,824 s | 575 s |
| startup | 5 | 2,789 s | 574 s |
| sa_offset | 155 (31 a corner: 30 samples and the mismatch-free column) | 2,030 s | 14 s a run |
| power | 1 | 1,120 s | 1,120 s |
| write_margin | 600 (100 samples at each of the five corners and at fs, 125 C) | 766 s | - |
| snm | 500 | 203 s | - |
| flow | 1, no corner | 111 s | 111 s |
| logic | 1, no corner | 18 s | 18 s |
| leakage | 1, at ff_125C_1v98 | 1 s | - |
| reset | 1, no corner | 0.1 s | 0.1 s |
| fault wordline_driver_narrow (the core's and the decoder's extraction, then the model bench at five corners) | 1 | 938 s | - |
| fault inclusive_end (the logic bench) | 1 | 16 s | - |

The sweeps cost the most. A profile of one sweep (design notes, Profile of a sweep) found three
quarters of its transient in loading the devices, four Newton iterations a time point, and 28
forced steps in the quiet part of every cycle, which the print step of 500 ps capped. With a
2 ns print step the sweep took 12 % fewer accepted points for the same stored levels, so both
sweeps now print at 2 ns. With ngspice's device bypass a sweep took 746 s of CPU at tt against
900 s, with the same bit errors and stored levels within 1 uV, so both sweeps carry it; the read
does not, because bypass moved its latch margin at ss by 34 ps, and neither does the power bench,
which it did not speed up. Earlier attempts, recorded in the design notes, were KLU (which took
the whole-macro runs to about 60 % of the Sparse solver's time and stays), reltol=3e-3 in the
sweeps (about two thirds of the default's time, stays), reltol=1e-2 (written cells flipped back,
dropped), and gear integration (slower, dropped). The earlier tries with a larger trtol changed
nothing, because ngspice sets trtol to 1 whenever the circuit holds an XSPICE device, as the
co-simulated controller is, unless the control variable xtrtol is set (design notes, Time step of
the whole-macro benches). xtrtol=7, ngspice's own default, halved a sweep's time, but in CI
2026-12-26b (commit 9c81f45) the sweeps lost cells with it at tt, fs and ff, and at xtrtol=3
test_sweep lost 336 at ff, so both sweeps are back at trtol=1. Only the start-up deck, whose five
runs settled in 0 ns with it, sets xtrtol=7. The read, the power bench and the model bench's
transistor read keep trtol=1, because their edges and current moved with it. Nothing that a
bench proves was shortened.

CI 2026-12-26 needed 10.3 CPU-hours, against the 3.3 CPU-hours that would let it land on a
2-core machine inside CI's 120 minutes, so CI would not land there. On this machine the memory,
not the cores, bounds it: a whole-macro run now holds 3.6 GB because every kit MOS instance
carries its own copy of its model, so six of them fill the 23.5 GB.

The whole-macro benches use ngspice's KLU solver, each pair below side by side on 2026-12-24 with
the schematic column, at commit 0637569 with and without `.options klu`:

| Bench | Corner | Sparse | KLU | Figures |
|---|---|---|---|---|
| read | tt_27C_1v80 | 584 s | 318 s | t_access 2.3696 against 2.3666 ns, every other figure equal |
| test_sweep | tt_27C_1v80 | 2,417 s | 1,189 s | 0 and 0 bit errors |
| test_sweep | ff_125C_1v98 | 2,111 s | 1,215 s | 0 and 0 bit errors |
