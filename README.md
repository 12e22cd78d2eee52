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

The extracted figures come from one run, called **CI 2026-12-24b** here: `.ci/run` on a clean
clone of commit 7736a47, with an empty HOME, on 2026-12-24, which passed in 3,585 s. Its `signoff
run signoff/sram16x16.toml -j 6` ended SIGNOFF OPEN: every gating row that it measured was met, and
the six rows that it could not measure stand in `signoff/pending`. Its `signoff run
signoff/sram_column.toml -j 2` ended SIGNOFF PASS, with DRC clean in the kit's KLayout deck and in
Magic's full rules, LVS matched and both planted faults caught. In that run sram_column is
simulated from its drawn layout, extracted by Magic with capacitance only, while the decoder,
timing block, replica and control buffers are still schematics with estimated wire loads, so
signoff reports the macro's rows as on the schematic. The schematic figures are from **CI
2026-12-24**, the same check on commit 9c9af80 before the column was drawn. The worst figure is
over the five corners tt_27C_1v80, ss_n40C_1v62, ff_125C_1v98, sf_125C_1v62 and fs_n40C_1v62,
unless the row names fewer.

| Row | Limit | Schematic column, CI 2026-12-24 | Extracted column, CI 2026-12-24b | Status |
|---|---|---|---|---|
| function_typical: sweep bit errors | 0 | 0 at tt | 0 at tt | met |
| bit_errors: sweep bit errors | 0 | 0, every corner | 0, every corner | met |
| bit_errors_test: test_sweep bit errors | 0 | 0, every corner | 0, every corner | met |
| access_time: clock to dout | at most 5 ns | 3.10 ns, ss | 4.05 ns, ss (2.91 ns at tt) | met |
| bitline_split at sae | at least 100 mV | 889 mV, fs | 1,024 mV, fs | met |
| sa_offset, sigma of 30 samples | at most 12 mV | 8.33 mV, sf | 7.91 mV, ff | met |
| read_snm, mean minus 3 sigma of 100 samples (schematic bitcell) | at least 80 mV | 284 mV, sf | 284 mV, sf | met |
| supply_current at 50 MHz | at most 0.5 mA | 0.215 mA, tt | 0.280 mA, tt | met |
| hold_leakage per bit (stretch) | none | 15.8 nA, ff | 15.8 nA, ff | measured |
| write_margin, mean minus 3 sigma of 100 samples (project row) | at least 162 mV | not built | 170 mV, fs (schematic cell and driver) | met |
| model_agreement, logic_bench, logic_reset | | not measured | not measured | pending: no model, logic bench or reset test yet |
| flow_violations, setup_slack, hold_slack | | not measured | not measured | pending: the controller has not been through the flow yet |

After that run the write-margin bench's bitlines were loaded with the drawn column's extracted
wiring (18.5 fF in place of the 9.1 fF estimate). `signoff sim` of that bench at fs_n40C_1v62 on
2026-12-24 then gave 169.4 mV, and CI was not run again on it.

The extracted offset row of the column's own configuration, sa_offset_extracted at tt with 30
samples, gave 6.68 mV. The drawn column is 6.0 um wide, its pitch in the array, and 132.27 um
high, 793.6 um2 in all or 49.6 um2 per bit.

![Layout of sram_column](doc/column_layout.png)

The layout plot is drawn by `scripts/plot_layout.py` from the GDS that `make` writes.

Project rows (our own, not in the specification's table), from CI 2026-12-24b:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| read_errors | 0 | 0 | every corner | met |
| dout_extra_crossings | 0 | 0 | every corner | met |
| ctrl_wlen_margin, last control edge to wlen | at least 0 | 0.138 ns | ff_125C_1v98 | met |
| write_window_ratio, write window over cell flip time | at least 3 | 3.55 | ss_n40C_1v62 | met |
| write_margin (see above) | at least 162 mV | 170 mV | fs_n40C_1v62 | met |
| startup_settle, supply at 98 % to every wordline, wen and pre_n low | at most 20 ns | 0 ns | every corner | met |
| stage_clk_tick (stretch, slow-corner budget) | 1.2 ns | 1.249 ns | ss_n40C_1v62 | missed, gates nothing |
| stage_tick_wlen (stretch) | 0.3 ns | 0.311 ns | ss_n40C_1v62 | missed, gates nothing |
| stage_wlen_wl (stretch) | 0.5 ns | 0.235 ns | ss_n40C_1v62 | met |
| stage_wl_sae (stretch) | 0.5 ns | 0.649 ns | ss_n40C_1v62 | missed, gates nothing |
| stage_sae_dout (stretch) | 1.05 ns | 1.651 ns | ss_n40C_1v62 | missed, gates nothing |

clk to tick includes the benches' fixed controller delay t_ctrl = 1 ns, which stands for the flow's
figure until the controller is routed. The stage budgets are the plan's slow-corner targets. The
drawn column misses two more of them at ss, because its sae line carries 16.7 fF of wiring in
every column and raw carries 10.7 fF of extracted wiring against the 1.3 fF estimated before. The access time still leaves
0.95 ns to 5 ns there.

![Read at tt_27C_1v80](doc/read_tt.png)

The plot is one user read of the read bench at tt_27C_1v80 with the schematic column, from a
`signoff sim signoff/sram16x16.toml read --corner tt_27C_1v80` run of commit 9c9af80 on 2026-12-24
(access time 2.37 ns, as in CI 2026-12-24), drawn by `scripts/plot_read.py`, which needs
matplotlib. It has not been redrawn from the extracted column.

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
| scripts/ | `draw_column.py`, the klayout.db script that draws sram_column into build/gds, the core's generator, the plots |
| rtl/ | `flip_ctrl.sv` and its co-simulation wrapper |
| benches/ | ngspice decks of the sign-off benches and the harness they share |
| sram/ | Python measurements, bench sequences and a cycle model of the flipping |
| tests/ | pytest tests, bench sequences in tests/cases, directed controller cases in tests/rtl, review patches in tests/review, planted faults in tests/faults |
| signoff/ | the macro's configuration (kind models), the drawn column's (kind analog), the project's copy of the locked limits, and the pending list |
| doc/ | design review, design notes and the plots |

## Run times

CPU time of each bench at tt_27C_1v80 with the extracted column, as user plus system time of
`signoff sim signoff/sram16x16.toml BENCH --corner tt_27C_1v80 -j 1` and all that it started,
measured with `/usr/bin/time` on 2026-12-24 while other runs shared the machine. read, power,
startup, snm, sa_offset, write_margin and leakage ran with the decks and cells of commit 7736a47.
sweep and test_sweep ran earlier that day, with the column drawn as in that commit but the shorter
write window of commit e29b122 and the core's supply in series with the bench's.

| Bench | Runs at tt | CPU time |
|---|---|---|
| sweep | 1 | 1,532 s (26 min) |
| test_sweep | 1 | 1,763 s (29 min) |
| read | 1 | 353 s |
| power | 1 | 470 s |
| startup | 1 | 128 s |
| sa_offset | 30 samples, 17 decisions each | 261 s |
| write_margin | 100 samples | 131 s |
| snm | 100 samples | 51 s |
| leakage | 1 (its row is judged at ff_125C_1v98) | 2 s |

The whole-macro benches use ngspice's KLU solver. Each pair below ran side by side on
2026-12-24 with the schematic column, at commit 0637569 with and without `.options klu`:

| Bench | Corner | Sparse | KLU | Figures |
|---|---|---|---|---|
| read | tt_27C_1v80 | 584 s | 318 s | t_access 2.3696 against 2.3666 ns, every other figure equal |
| test_sweep | tt_27C_1v80 | 2,417 s | 1,189 s | 0 and 0 bit errors |
| test_sweep | ff_125C_1v98 | 2,111 s | 1,215 s | 0 and 0 bit errors |

CI 2026-12-24b took 3,585 s of wall time (60 minutes) on this 8-core machine, against 4,926 s for
CI 2026-12-24 with the schematic column. One whole-macro run holds 3.2 GB at its peak, so the macro
runs six jobs in 24 GB and the column's configuration takes the other two cores beside it. The
sweeps start first. The ten sweep runs (26 to 30 minutes each under load) fill two rounds of the
six jobs, about 55 minutes, and the rest fills the gaps. What stands between this and 30 minutes
is the sweeps' CPU time and the memory per run: with every sky130 MOS instance holding its own copy
of the binned models, no more than six whole-macro runs fit, so 30 minutes needs sweeps of about
15 minutes each or smaller runs. The drawn column added about half to a sweep (test_sweep at tt took
1,763 s against 1,189 s with the schematic column). A 2-core machine
would take over 120 minutes.
