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

The figures come from one run, called **CI 2026-12-24c** here: `.ci/run` on a clean clone of
commit 370ac64, with an empty HOME, on 2026-12-24, which passed in 3,170 s. Both configurations
ended SIGNOFF PASS, and `signoff/pending` holds no row. In `signoff run signoff/sram16x16.toml -j 6`
sram_column is simulated from its drawn layout, extracted by Magic with capacitance only, while the
decoder, timing block, replica and control buffers are still schematics with estimated wire loads,
so signoff reports the macro's rows as on the schematic. `signoff run signoff/sram_column.toml -j 2`
found DRC clean, LVS matched, the column's offset at tt within its row and both of its planted
faults caught. The worst figure is over the five corners tt_27C_1v80, ss_n40C_1v62, ff_125C_1v98,
sf_125C_1v62 and fs_n40C_1v62, unless the row names fewer. The datasheet (doc/datasheet.rst) gives
every corner and the plots. `.ci/run` was run once more the same way on commit a4c0952, which
removed an unused variable from the model and changed documents only: it passed in 3,402 s, both
configurations SIGNOFF PASS, with every figure in its values.csv equal to those of CI 2026-12-24c.
It was run a third time on 2026-12-25, on a new machine of the same kind (8 cores, 23 GB), on
commit 8819617, whose only change to a source since a4c0952 is the real-number model's default
controller delay (1.55 ns, the benches' t_ctrl, which every bench passes in any case): it passed in
3,735 s, both configurations SIGNOFF PASS, with every figure that the two tables below give equal to
those of CI 2026-12-24c.

| Row | Limit | Worst figure, CI 2026-12-24c | Status |
|---|---|---|---|
| function_typical: sweep bit errors | 0 | 0 at tt | met |
| bit_errors: sweep bit errors | 0 | 0, every corner | met |
| bit_errors_test: test_sweep bit errors | 0 | 0, every corner | met |
| access_time: clock to dout, extracted column | at most 5 ns | 4.60 ns, ss (3.46 ns at tt) | met |
| bitline_split at sae, extracted column | at least 100 mV | 1,007 mV, fs | met |
| sa_offset, sigma of 30 samples, extracted column | at most 12 mV | 7.65 mV, ff | met |
| read_snm, mean minus 3 sigma of 100 samples (schematic bitcell) | at least 80 mV | 284 mV, sf | met |
| supply_current at 50 MHz | at most 0.5 mA | 0.280 mA, tt | met |
| hold_leakage per bit (stretch) | none | 15.8 nA, ff | measured |
| model_agreement, model against transistors on access time | at most 15 % | 0.83 %, ff | met |
| logic_bench, failures of the controller's testbench | 0 | 0 | met |
| logic_reset, unknown outputs after reset | 0 | 0 | met |
| flow_violations | 0 | 0 | met |
| setup_slack, slow and fast corners with 5 % derate | at least 0 | 3.156 ns | met |
| hold_slack, slow and fast corners with 5 % derate | at least 0 | 0.132 ns | met |

The extracted offset row of the column's own configuration, sa_offset_extracted at tt with 30
samples, was met as well. The drawn column is 6.0 um wide, its pitch in the array, and 132.69 um
high, 796.1 um2 in all or 49.8 um2 per bit.

![Layout of sram_column](doc/column_layout.png)

The layout plot is drawn by `scripts/plot_layout.py build/gds/sram_column.gds doc/column_layout.png
--detail 0,-4.2,6,9.3 --zoom 6.5` from the GDS that `make` writes at commit 370ac64.

Project rows (our own, not in the specification's table), from CI 2026-12-24c:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| read_errors | 0 | 0 | every corner | met |
| dout_extra_crossings | 0 | 0 | every corner | met |
| ctrl_wlen_margin, last control edge to wlen | at least 0 | 0.138 ns | ff_125C_1v98 | met |
| write_window_ratio, write window over cell flip time | at least 3 | 3.69 | ss_n40C_1v62 | met |
| write_margin, mean minus 3 sigma of 100 samples | at least 162 mV | 186 mV | fs_n40C_1v62 | met |
| write_margin_fs_hot, the same at fs, 125 C, 1.62 V | at least 162 mV | 172 mV | fs_n40C_1v62 at 125 C | met |
| startup_settle, supply at 98 % to every wordline, wen and pre_n low | at most 20 ns | 0 ns | every corner | met |
| model_split, the model's bitline split at sae | at least 100 mV | 959 mV | fs_n40C_1v62 | met |
| periodic_duty, 16 reads and 65 idle cycles a period | at most 0.01 | 0 | logic bench | met |
| t_ctrl_margin, benches' t_ctrl over the routed slow clock-to-output | at least 0 | 0.040 ns | flow | met |
| tick_skew_slow, latest control minus earliest tick | at most 0.23 ns | 0.157 ns | flow, slow corner | met |
| tick_skew_fast | at most 0.138 ns | 0.051 ns | flow, fast corner | met |
| frame_duty_min and frame_duty_max (stretch) | 0.49 to 0.51 | 0.499981 to 0.500019 | logic bench | met |
| stage_clk_tick (stretch, slow-corner budget) | 1.2 ns | 1.802 ns | ss_n40C_1v62 | missed, gates nothing |
| stage_tick_wlen (stretch) | 0.3 ns | 0.309 ns | ss_n40C_1v62 | missed, gates nothing |
| stage_wlen_wl (stretch) | 0.5 ns | 0.235 ns | ss_n40C_1v62 | met |
| stage_wl_sae (stretch) | 0.5 ns | 0.650 ns | ss_n40C_1v62 | missed, gates nothing |
| stage_sae_dout (stretch) | 1.05 ns | 1.650 ns | ss_n40C_1v62 | missed, gates nothing |

clk to tick includes the benches' controller delay t_ctrl = 1.55 ns, which the flow's slowest
routed clock-to-output (1.51 ns at ss_n40C_1v60 with the 5 % derate) sets, so the plan's 1.2 ns
budget for that stage is out of reach with the stock flow. The drawn column misses two more of the
plan's stage budgets at ss, because its sae line carries about 28 fF a column against the 6 fF
that the sae driver was sized for, and raw carries 10.7 fF of extracted wiring. The access time
still leaves 0.40 ns to 5 ns there.

The planted faults of the macro's configuration are inclusive_end (the controller's range test
takes in word end, caught by the logic bench) and wordline_driver_narrow (the wordline drivers'
pull-ups at a seventh of their width, caught by the model's split). The column's own are
missing_bitline_contact (caught by LVS) and sense_latch_minimum_width (caught by the offset row).
All four were caught in CI 2026-12-24c.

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

The plot scripts in scripts/ need matplotlib, which CI does not install, so they run outside it.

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
| scripts/ | `layout_kit.py`, the kit's layers and rules and the one transistor-drawing function; one klayout.db drawing script a block (`draw_column.py`, `draw_rowdec.py`, `draw_replica.py`, `draw_timing.py`, `draw_ctrl_buf.py`) that writes build/gds; the core's generator; `scale_wiring.py`, which scales an extraction's wiring for the crossings; `power_by_block.py`; the plots |
| rtl/ | `flip_ctrl.sv`, its co-simulation wrapper, and `sram16x16_model.sv`, the real-number model of the core |
| benches/ | ngspice decks of the sign-off benches and the harness they share; benches/model holds the model bench's block decks and its Icarus testbench |
| flow/ | the controller's configuration, constraints and timing script for the stock OpenROAD flow |
| sram/ | Python measurements, bench sequences, a cycle model of the flipping, the model bench, the controller's testbench runner and the flow script |
| tests/ | pytest tests, bench sequences and report snippets in tests/cases, the controller's testbench, reset test and directed cases in tests/rtl, review patches in tests/review, planted faults in tests/faults |
| signoff/ | the macro's configuration (kind models), one configuration of kind analog for each drawn block, the project's copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design notes and the plots |

## Run times

CPU time of each bench at tt_27C_1v80 with the extracted column, as user plus system time of
`signoff sim signoff/sram16x16.toml BENCH --corner tt_27C_1v80 -j 1` and all that it started,
measured with `/usr/bin/time` on 2026-12-24 while other runs shared the machine. read, power,
startup, snm, sa_offset, write_margin and leakage ran with the decks and cells of commit 7736a47
and t_ctrl = 1 ns. sweep ran from a copy of commit bf502e3 with the reltol=3e-3 line that its deck
now holds (design notes, Sweep tolerance), model at commit de1424f, logic, reset and flow at commit
41151f4. test_sweep at reltol=3e-3 was timed at fs_n40C_1v62 only, and no bench was timed again after t_ctrl became 1.55 ns or the write driver's
pull-ups grew.

| Bench | Runs at tt | CPU time |
|---|---|---|
| sweep | 1 | 995 s (1,447 s at the default reltol) |
| test_sweep | 1 | 1,059 s at fs_n40C_1v62 (1,763 s at tt at the default reltol) |
| read | 1 | 353 s |
| power | 1 | 470 s |
| model | 1 (three block runs, the model, one short macro read) | 144 s |
| startup | 1 | 128 s |
| sa_offset | 30 samples, 17 decisions each | 261 s |
| write_margin | 100 samples | 131 s |
| flow | 1, no corner | 83 s |
| snm | 100 samples | 51 s |
| logic | 1, no corner | 19 s |
| leakage | 1 (its row is judged at ff_125C_1v98) | 2 s |
| reset | 1, no corner | 1.3 s |

The whole-macro benches use ngspice's KLU solver, and the two sweeps a relative tolerance of 3e-3,
which gave the same bit errors, stored levels within 20 uV and access times within 29 ps of the
default (design notes, Sweep tolerance). Each pair below ran side by side on 2026-12-24 with the
schematic column, at commit 0637569 with and without `.options klu`:

| Bench | Corner | Sparse | KLU | Figures |
|---|---|---|---|---|
| read | tt_27C_1v80 | 584 s | 318 s | t_access 2.3696 against 2.3666 ns, every other figure equal |
| test_sweep | tt_27C_1v80 | 2,417 s | 1,189 s | 0 and 0 bit errors |
| test_sweep | ff_125C_1v98 | 2,111 s | 1,215 s | 0 and 0 bit errors |

CI 2026-12-24c took 3,170 s of wall time (53 minutes) on this 8-core machine, against 3,585 s for
CI 2026-12-24b before the sweeps' tolerance changed and before the model, logic, reset and flow
benches and the macro's two faults were added. Its sign-off of the macro spent 2,793 s on the spec
rows and 337 s on the faults (the model bench at five corners with the narrow wordline driver, and
the logic bench). One whole-macro run holds 3.2 GB at its peak, so the macro runs six jobs in
24 GB and the column's configuration takes the other two cores beside it. The ten sweep runs fill
two rounds of the six jobs, and the rest fills the gaps. What stands between this and 30 minutes is
still the sweeps' CPU time and the memory per run: with every sky130 MOS instance holding its own
copy of the binned models, no more than six whole-macro runs fit. A 2-core machine would take over
120 minutes.

The same benches do not always take the same time. CI 2026-12-24c and the run on a4c0952 took
3,170 s and 3,402 s on one machine; the run of 2026-12-25 on commit 8819617 took 3,735 s (62
minutes, over the 60 minutes that this project aims to stay under) on another, with 3,342 s on the
macro's spec rows and 341 s on its faults. Its schedule, read from the run folders' times: the ten
sweep runs from the start to 41 minutes in, the five reads and then the offset samples beside
them, then the SNM and write-margin samples, the model bench, power, flow and logic, and the
start-up bench last. Counted from the same times, six runs or more were under way in every minute
but the first and the last, so the longer time is the benches' CPU time on that machine, not slots
left idle.
