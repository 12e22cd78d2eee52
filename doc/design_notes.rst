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
