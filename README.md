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
from the GDS. The figures come from one run, called **CI 2026-12-25b** here: `.ci/run` on a clean
clone of commit 002082d on 2026-12-25, run with `env -i`, an empty HOME, `CI=true` and PATH cut
down to the system's standard directories (so its Python was the system's externally managed
3.13 and make's own virtual environment), which exited 0 in 3,902 s (65 minutes) on this 8-core
machine. Every configuration but the macro's ended SIGNOFF PASS. The macro's ended SIGNOFF OPEN,
because the two locked read rows stand in `signoff/pending` with a reason that starts with
'tool:' (below), and its other rows, project rows and both faults passed. An earlier run of the
same kind on commit 319408f gave every figure of every configuration's values.csv equal to CI
2026-12-25b, and failed only on its planted decoder fault (design notes, Planted decoder fault
left uncaught with the core extracted whole). `.ci/run` was also run with the machine's own
environment (its PATH, pyenv's Python 3.11 first, an empty HOME, `CI=true`) on a clean clone of
commit 31ee89c, whose changes since 002082d are the order of the project rows and documents: it
exited 0 in 3,700 s (62 minutes), with the same verdicts, both macro faults caught, and every
figure of every configuration's values.csv equal to CI 2026-12-25b's (the macro's in another row
order); its sign-off took 3,631 s of wall time and 20,759 s of CPU.

In `signoff run signoff/sram16x16.toml` every whole-macro bench (read, sweep, test_sweep, power,
startup, leakage and the model bench's transistor read) simulates the core from a copy of its
extraction (Magic, capacitance only) that make writes, with the wiring between the blocks, and a
run folder's cells.spice lists sram16x16_core as "extracted by the project". The block benches
(sa_offset, and the model bench's block runs) keep the blocks' own extractions. Only the kit's hd
buffers that stand for the controller's outputs stay schematics, which is why signoff reports the
read rows as met "on the schematic". The worst figure is over the five corners tt_27C_1v80,
ss_n40C_1v62, ff_125C_1v98, sf_125C_1v62 and fs_n40C_1v62, unless the row names fewer. The middle
column is CI 2026-12-25 (commit 2e92d19), where the drawn blocks were joined by estimated feeds.
The datasheet (doc/datasheet.rst) gives every corner and the plots.

| Row | Limit | Blocks drawn, CI 2026-12-25 | Core extracted whole, CI 2026-12-25b | Status |
|---|---|---|---|---|
| function_typical: sweep bit errors | 0 | 0 at tt | 0 at tt | met |
| bit_errors: sweep bit errors | 0 | 0, every corner | 0, every corner | met |
| bit_errors_test: test_sweep bit errors | 0 | 0, every corner | 0, every corner | met |
| access_time: clock to dout | at most 5 ns | 4.26 ns, ss (3.28 ns at tt) | 4.37 ns, ss (3.34 ns at tt) | met, as access_time_core; the locked row is pending (tool) |
| bitline_split at sae | at least 100 mV | 695 mV, fs | 783 mV, fs | met, as bitline_split_core; the locked row is pending (tool) |
| sa_offset, sigma of 30 samples, extracted column | at most 12 mV | 6.88 mV, ff | 6.88 mV, ff | met |
| read_snm, mean minus 3 sigma of 100 samples (schematic bitcell) | at least 80 mV | 284 mV, sf | 284 mV, sf | met |
| supply_current at 50 MHz | at most 0.5 mA | 0.277 mA, tt | 0.284 mA, tt | met |
| hold_leakage per bit (stretch, schematic cells) | none | 15.8 nA, ff | 15.8 nA, ff | measured |
| model_agreement, model against transistors on access time | at most 15 % | 2.00 %, fs | 4.20 %, ss | met |
| logic_bench, failures of the controller's testbench | 0 | 0 | 0 | met |
| logic_reset, unknown outputs after reset | 0 | 0 | 0 | met |
| flow_violations | 0 | 0 | 0 | met |
| setup_slack, slow and fast corners with 5 % derate | at least 0 | 3.156 ns | 3.156 ns | met |
| hold_slack, slow and fast corners with 5 % derate | at least 0 | 0.132 ns | 0.132 ns | met |

The locked rows access_time and bitline_split name sram_column as the block that the read must
hold. signoff counts only the cells that a deck instantiates, and the read now instantiates the
core, whose extraction holds all 16 extracted columns, so both rows read as "not measured". They
stand in `signoff/pending` as tool rows, and the project rows access_time_core and
bitline_split_core hold the same figures of the same runs to the same limits (design notes,
Netlists with the core extracted whole). This macro is not signed off while they stand there.

The assembled core and every block have a configuration of kind analog, which runs DRC (the kit's
KLayout deck and Magic's full rules), LVS, the extraction and one row on the block alone at
tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98; the core's also checks its LEF. All six ended SIGNOFF
PASS in CI 2026-12-25b, with the same block figures as CI 2026-12-25:

| Block | Size | Area | Own row | Limit | Worst, CI 2026-12-25b |
|---|---|---|---|---|---|
| sram16x16_core | 129.7 x 154.6 um | 20,052 um2, 78.3 um2 a bit | core_standby_current, after power-up with every input low (tt and ss) | at most 2 uA | 0.247 uA, tt |
| | | | core_standby_current_hot, the same at ff_125C_1v98 | at most 100 uA | 70.1 uA |
| sram_column | 6.0 x 132.69 um | 796.1 um2, 16 in the core | sa_offset_extracted, sigma of 30 samples (tt only) | at most 12 mV | 5.82 mV |
| sram_rowdec | 17.25 x 51.86 um | 894.6 um2 | wlen_to_wordline, into the 16 extracted columns | at most 0.5 ns | 0.345 ns, ss |
| sram_replica | 12.0 x 73.115 um | 877.4 um2 | replica_wl_to_sae, into the sense enable of 16 extracted columns | at most 0.5 ns | 0.381 ns, ss |
| sram_timing | 45.1 x 12.415 um | 559.9 um2 | tick_wlen, the worse edge | at most 0.44 ns | 0.386 ns, ss |
| sram_ctrl_buf | 6.0 x 7.915 um | 47.5 um2, 4 in the core | ctrl_buf_delay, on the inv line of 16 columns | at most 0.3 ns | 0.270 ns, ss |

The drawn blocks add up to 15,260 um2 (16 columns, four buffers and one of each other block),
59.6 um2 a bit. The core's outline adds the feeds, the data bus below the array, the supply bars
and the channel between the timing block and the array. Its planted layout fault,
fault_assembly (the loop over the decoder's wordline feeds stops one row short), was caught by
LVS in CI 2026-12-25b.

![Layout of the assembled core: decoder top left, timing block and control buffers below it, the 16 columns, the replica column at the right, met4 straps over everything](doc/core_layout.png)

![The drawn blocks at one scale: decoder, timing block, control buffer, column and replica column](doc/blocks_layout.png)

![Layout of sram_column](doc/column_layout.png)

The core's plot is drawn by `scripts/plot_layout.py build/gds/sram16x16_core.gds
doc/core_layout.png --bits 256 --height 900` from the GDS that `make` writes at commit 002082d.
The blocks' plots are drawn by `scripts/plot_blocks.py doc/blocks_layout.png` with the five GDS
files and by `scripts/plot_layout.py build/gds/sram_column.gds doc/column_layout.png --detail
0,-4.2,6,9.3 --zoom 6.5`, from the GDS that `make` writes at commit 0c78264. Its five layouts are
those of commit 2e92d19, and the move of the shared drawing code into the kit module left every
block's GDS equal (KLayout's LayoutDiff).

What the drawing costs, at ss_n40C_1v62, the slowest corner: every block schematic with the
estimated wire loads of the plan (`signoff sim signoff/sram16x16.toml read --corner ss_n40C_1v62
--schematic` on the build of CI 2026-12-25, commit 2e92d19, run after it), every block extracted
and joined by estimated feeds (CI 2026-12-25), and the core extracted whole (CI 2026-12-25b).

| Read figure at ss_n40C_1v62 | Schematic | Blocks extracted | Core extracted |
|---|---|---|---|
| t_access, clk to dout | 3.39 ns | 4.26 ns | 4.37 ns |
| clk to tick (t_ctrl 1.55 ns and a kit buffer) | 1.802 ns | 1.811 ns | 1.815 ns |
| tick to wlen | 0.308 ns | 0.396 ns | 0.415 ns |
| wlen to wordline | 0.156 ns | 0.353 ns | 0.339 ns |
| wordline to sae | 0.306 ns | 0.493 ns | 0.548 ns |
| sae to dout | 0.859 ns | 1.343 ns | 1.370 ns |
| least bitline split at sae | 1,125 mV | 720 mV | 849 mV |
| ctrl_wlen_margin | 0.223 ns | 0.295 ns | 0.303 ns |
| latch_margin | 0.107 ns | 0.323 ns | 0.293 ns |
| write_window_ratio | 9.13 | 4.83 | 4.69 |

Project rows (our own, not in the specification's table):

| Row | Limit | Blocks drawn, CI 2026-12-25 | Core extracted whole, CI 2026-12-25b | Status |
|---|---|---|---|---|
| access_time_core, clock to dout on the core extracted whole | at most 5 ns | | 4.37 ns, ss | met |
| bitline_split_core, split at sae on the core extracted whole | at least 100 mV | | 783 mV, fs | met |
| read_errors | 0 | 0, every corner | 0, every corner | met |
| dout_extra_crossings | 0 | 0, every corner | 0, every corner | met |
| latch_margin, a latch's inputs settled to its opening | at least 0 | 0.086 ns, ff | 0.074 ns, ff | met |
| ctrl_wlen_margin, last control edge to wlen | at least 0 | 0.146 ns, ff | 0.147 ns, ff | met |
| sa_offset_nominal, the extracted column's offset without mismatch | -3 to +3 mV | +0.60 to +1.09 mV | +0.60 to +1.09 mV | met |
| write_window_ratio, write window over cell flip time | at least 3 | 4.83, ss | 4.69, ss | met |
| write_margin, mean minus 3 sigma of 100 samples | at least 162 mV | 186 mV, fs | 186 mV, fs | met |
| write_margin_fs_hot, the same at fs, 125 C, 1.62 V | at least 162 mV | 172 mV | 172 mV | met |
| startup_settle, supply at 98 % to every wordline, wen and pre_n low | at most 20 ns | 0 ns, every corner | 0 ns, every corner | met |
| model_split, the model's bitline split at sae | at least 100 mV | 752 mV, fs | 752 mV, fs | met |
| periodic_duty, 16 reads and 65 idle cycles a period | at most 0.01 | 0 | 0 | met |
| t_ctrl_margin, benches' t_ctrl over the routed slow clock-to-output | at least 0 | 0.040 ns | 0.040 ns | met |
| tick_skew_slow, latest control minus earliest tick | at most 0.206 ns | 0.157 ns | 0.157 ns | met |
| tick_skew_fast | at most 0.137 ns | 0.051 ns | 0.051 ns | met |
| frame_duty_min and frame_duty_max (stretch) | 0.49 to 0.51 | 0.499981 to 0.500019 | 0.499981 to 0.500019 | met |
| stage_clk_tick (stretch, slow-corner budget) | 1.2 ns | 1.811 ns, ss | 1.815 ns, ss | missed, gates nothing |
| stage_tick_wlen (stretch) | 0.3 ns | 0.396 ns, ss | 0.415 ns, ss | missed, gates nothing |
| stage_wlen_wl (stretch) | 0.5 ns | 0.353 ns, ss | 0.339 ns, ss | met |
| stage_wl_sae (stretch) | 0.5 ns | 0.493 ns, ss | 0.548 ns, ss | missed, gates nothing |
| stage_sae_dout (stretch) | 1.05 ns | 1.343 ns, ss | 1.370 ns, ss | missed, gates nothing |

clk to tick includes the benches' controller delay t_ctrl = 1.55 ns, which the flow's slowest
routed clock-to-output (1.51 ns at ss_n40C_1v60 with the 5 % derate) sets, so the plan's 1.2 ns
budget for that stage is out of reach with the stock flow. The drawn decoder and timing block are
slower than their schematics (design notes, Sense enable far later than the sense amplifier
needs), so tick to wlen and sae to dout miss the plan's stage budgets at ss as well. With the core
extracted whole, rwl and sae carry their drawn wiring (28 and 153 fF, against about 18 and 144 fF
before), so wordline to sae now misses its 0.5 ns budget too, by 48 ps, and sae waits for a larger
split. The access time at ss is 4.37 ns, 0.63 ns inside the limit, and 4.61 ns at ss with the
wiring 20 % heavy, the worst of the crossings (design notes, Crossings of the assembled core).

The planted faults of the macro's configuration are inclusive_end (the controller's range test
takes in word end, caught by the logic bench) and wordline_driver_narrow (every wordline driver
drawn and entered as one minimum inverter, caught by the model's split). The column's own are
missing_bitline_contact (caught by LVS) and sense_latch_minimum_width (caught by the offset row),
and the core's is fault_assembly (caught by LVS). All five were caught in CI 2026-12-25b.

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
for the small ones, one for the core, three for the decoder, two for the replica, and six for the
macro. On a machine with 2 cores every configuration runs with two jobs, so the sign-off's wall
time there is about half its CPU time. The script prints the sign-off's wall time and the CPU time
of everything that it ran (user and system, summed over every run).

CI 2026-12-25b took 3,902 s of wall time (65 minutes), of which the sign-off took 3,837 s, the
build and the Python tests the rest. The sign-off spent 21,984 s of CPU (6.11 CPU-hours): user
21,700 s, system 284 s. The core's, the decoder's and the replica's configurations ran side by side
for the first 3 minutes, the small ones beside them, and the macro's from then on, with six jobs.
The run of the same kind on commit 319408f took 3,297 s (55 minutes) with its decoder fault ending
in 20 s instead of 441 s, and CI 2026-12-25b's runs were longer than its own on the same benches
and netlists (each read by 16 to 23 %, each test_sweep by 4 to 20 %, each sweep by 1 to 4 %), with
nothing else of the project's running beside either. The cause of that spread was not found. CI 2026-12-25, with the blocks joined by estimated
feeds, took 58 minutes, so the core extracted whole keeps CI near the 60 minutes, and CI
2026-12-25b went 5 minutes over them.

Wall time of each run in CI 2026-12-25b, read from its run folder's file times (from its command
file to its last file), and so about its CPU time on a machine whose every core is busy. A fault's
time is that of the whole fault, whose runs went side by side:

| Bench | Runs | Time of all runs | Runs at tt_27C_1v80 |
|---|---|---|---|
| test_sweep | 5 | 5,824 s | 1,123 s |
| sweep | 5 | 4,843 s | 978 s |
| sa_offset | 155 (31 a corner: 30 samples and the mismatch-free column) | 2,604 s | 443 s |
| read | 5 | 2,297 s | 479 s |
| model | 5 | 1,102 s | 222 s |
| write_margin | 600 (100 samples at each of the five corners and at fs, 125 C) | 842 s | 140 s |
| startup | 5 | 760 s | 150 s |
| power | 1 | 548 s | 548 s |
| snm | 500 | 191 s | 38 s |
| flow | 1, no corner | 92 s | 92 s |
| logic | 1, no corner | 18 s | 18 s |
| leakage | 1, at ff_125C_1v98 | 1 s | - |
| reset | 1, no corner | 0.1 s | 0.1 s |
| fault wordline_driver_narrow (the core's and the decoder's extraction, then the model bench at five corners) | 1 | 441 s | - |
| fault inclusive_end (the logic bench) | 1 | 19 s | - |

The sweeps cost the most. A profile of one sweep (design notes, Profile of a sweep) found three
quarters of its transient in loading the devices, four Newton iterations a time point, and 28
forced steps in the quiet part of every cycle, which the print step of 500 ps capped. With a
2 ns print step the sweep took 12 % fewer accepted points for the same stored levels, so both
sweeps now print at 2 ns. A 5 ns step saved only 1 % more. With ngspice's device bypass a sweep
took 746 s of CPU at tt against 900 s, with the same bit errors and stored levels within 1 uV, so
both sweeps carry it; the read does not, because bypass moved its latch margin at ss by 34 ps, and
neither does the power bench, which it did not speed up. A 2 ns print step in the read moved clk to
tick by 50 ps and was dropped. Earlier attempts, recorded in the design notes, were KLU (which took
the whole-macro runs to about 60 % of the Sparse solver's time and stays), reltol=3e-3 in the
sweeps (about two thirds of the default's time, stays), reltol=1e-2 (written cells flipped back,
dropped), and a larger trtol and gear integration (slower, dropped). The block configurations no
longer run one at a time before the macro's, which had held the machine for 13 minutes at about
two busy cores, and a whole-macro run is budgeted at its measured 3.3 GB and a tenth more instead
of 4.2 GB, which gives the macro six jobs instead of five (design notes, Sign-off time with every
block drawn). Nothing that a bench proves was shortened.

CI 2026-12-25b needed 6.11 CPU-hours, against the 3.3 CPU-hours that would let it land on a
2-core machine inside CI's 120 minutes. Those CPU-hours were counted with six to eight runs sharing
the machine's memory, where a run is slower than alone (the sweep at tt took 978 s in CI and 746 s
of CPU alone). On 2 cores the sign-off would therefore take between about 2.4 hours (every run a
fifth faster than in CI) and 3.1 hours, so CI would not land there. On this machine the memory,
not the cores, bounds it: a whole-macro run holds 3.3 GB because every kit MOS instance carries
its own copy of its model, so six of them fill the 23.5 GB.

signoff starts the runs in the order of the rows. In CI 2026-12-25b the five startup runs started
last, after the write margin's 600 short samples, and ended 51 s after the power bench. The
startup row now stands first among the project rows, so that those samples fill the jobs beside
it; that change came after CI 2026-12-25b, and its effect on CI's time is not in the figures above.

The whole-macro benches use ngspice's KLU solver, each pair below side by side on 2026-12-24 with
the schematic column, at commit 0637569 with and without `.options klu`:

| Bench | Corner | Sparse | KLU | Figures |
|---|---|---|---|---|
| read | tt_27C_1v80 | 584 s | 318 s | t_access 2.3696 against 2.3666 ns, every other figure equal |
| test_sweep | tt_27C_1v80 | 2,417 s | 1,189 s | 0 and 0 bit errors |
| test_sweep | ff_125C_1v98 | 2,111 s | 1,215 s | 0 and 0 bit errors |
