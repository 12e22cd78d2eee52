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
