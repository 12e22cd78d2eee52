* sram16x16 read SNM of the bitcell

* read bias: wordline high, both bitlines held at vdd
Vdd vdd 0 {vdd}
Vss vss 0 0

* loop opened: both half-cells take the same swept input
Vsweep sweep 0 0
Ein in 0 sweep 0 {vdd}
xleft in left vdd vdd vdd vss sram_halfcell
xright in right vdd vdd vdd vss sram_halfcell

.control
set num_threads=1
dc vsweep 0 1 1m
set wr_singlescale
set wr_vecnames
wrdata snm.dat v(in) v(left) v(right)
.endc

.end
