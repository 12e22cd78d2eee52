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

Every figure in the two tables below comes from one run, called **CI 2026-12-24** here: `.ci/run` on a clean clone of
commit 9c9af80, with an empty HOME, on 2026-12-24. Its `signoff run signoff/sram16x16.toml -j 6`
ended SIGNOFF OPEN: every gating row that it measured was met, and the six rows that it could not
measure stand in `signoff/pending`. Every figure is from the schematics with estimated wire loads;
nothing is drawn or extracted yet. The worst figure is over the five corners tt_27C_1v80,
ss_n40C_1v62, ff_125C_1v98, sf_125C_1v62 and fs_n40C_1v62, unless the row names fewer.
The clone had no lock of the specification beside it, so that run marked the lock check N/A; an
earlier `signoff run` in the project's own checkout on the same day compared the lock and passed it.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical: sweep bit errors | 0 | 0 | tt_27C_1v80 | met |
| bit_errors: sweep bit errors | 0 | 0 | every corner | met |
| bit_errors_test: test_sweep bit errors | 0 | 0 | every corner | met |
| access_time: clock to dout | at most 5 ns | 3.10 ns (2.37 ns at tt) | ss_n40C_1v62 | met |
| bitline_split at sae | at least 100 mV | 889 mV | fs_n40C_1v62 | met |
| sa_offset, sigma of 30 samples | at most 12 mV | 8.33 mV | sf_125C_1v62 | met |
| read_snm, mean minus 3 sigma of 100 samples | at least 80 mV | 284 mV | sf_125C_1v62 | met |
| supply_current at 50 MHz | at most 0.5 mA | 0.215 mA | tt_27C_1v80 | met |
| hold_leakage per bit (stretch) | none | 15.8 nA | ff_125C_1v98 | measured |
| model_agreement, logic_bench, logic_reset | | not measured | | pending: no model, logic bench or reset test yet |
| flow_violations, setup_slack, hold_slack | | not measured | | pending: the controller has not been through the flow yet |

Project rows of the read bench (our own, not in the specification's table):

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| read_errors | 0 | 0 | every corner | met |
| dout_extra_crossings | 0 | 0 | every corner | met |
| ctrl_wlen_margin, last control edge to wlen | at least 0 | 0.139 ns | ff_125C_1v98 | met |
| stage_clk_tick (stretch, slow-corner budget) | 1.2 ns | 1.249 ns | ss_n40C_1v62 | missed, gates nothing |
| stage_tick_wlen (stretch) | 0.3 ns | 0.311 ns | ss_n40C_1v62 | missed, gates nothing |
| stage_wlen_wl (stretch) | 0.5 ns | 0.176 ns | ss_n40C_1v62 | met |
| stage_wl_sae (stretch) | 0.5 ns | 0.383 ns | ss_n40C_1v62 | met |
| stage_sae_dout (stretch) | 1.05 ns | 1.013 ns | ss_n40C_1v62 | met |

clk to tick includes the benches' fixed controller delay t_ctrl = 1 ns, which stands for the flow's
figure until the controller is routed. The stage budgets are the plan's slow-corner targets; the
two missed by about 4 % are within the 1.9 ns of margin that the access time leaves to 5 ns.

![Read at tt_27C_1v80](doc/read_tt.png)

The plot is one user read of the read bench at tt_27C_1v80, from a `signoff sim signoff/sram16x16.toml
read --corner tt_27C_1v80` run of the same commit on 2026-12-24 (access time 2.37 ns, as in
CI 2026-12-24), drawn by `scripts/plot_read.py`, which needs matplotlib.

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
| rtl/ | `flip_ctrl.sv` and its co-simulation wrapper |
| benches/ | ngspice decks of the sign-off benches and the harness they share |
| sram/ | Python measurements, bench sequences and a cycle model of the flipping |
| tests/ | pytest tests, bench sequences in tests/cases, directed controller cases in tests/rtl, review patches in tests/review |
| signoff/ | the configuration, the project's copy of the locked limits, and the pending list |
| doc/ | design review and design notes |

## Run times

CPU time of each bench at tt_27C_1v80, as user plus system time of `signoff sim
signoff/sram16x16.toml BENCH --corner tt_27C_1v80` and all that it started, measured with
`/usr/bin/time` on 2026-12-24, with decks, cells and controller identical to those of commit
9c9af80:

| Bench | Runs at tt | CPU time |
|---|---|---|
| read | 1 | 368 s |
| sweep | 1 | 1,968 s (33 min) |
| test_sweep | 1 | 2,177 s (36 min) |
| snm | 100 samples | 51 s |
| sa_offset | 30 samples, 16 decisions each | 204 s |
| power | 1 | 564 s |
| leakage | 1 (its row is judged at ff_125C_1v98) | 1.7 s |

The whole CI run, CI 2026-12-24, took 4,926 s of wall time (82 minutes) on this 8-core machine:
over 30 minutes. The ten sweep runs (five corners of sweep and of test_sweep, 33 to 40 minutes
each) take most of it, two rounds on the six parallel jobs that memory allows.
