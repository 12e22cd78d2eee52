sram16x16 write margin: highest bitline level that still writes the bitcell

vsupply vdd 0 {vdd}

* side written in this pass: 0 lowers bl (q from 1 to 0), 1 lowers blb (q from 0 to 1)
.param side=0

* one cell of a column with its precharge and write driver, flip latch idle
xcell bl blb wl vdd 0 sram_bitcell
xprecharge bl blb pre_n vdd sram_precharge
xdriver bl blb wdata 0 wen 0 0 0 0 vdd 0 sram_write_driver
* bitline wiring of the drawn column, from its extraction
Cw_bl bl 0 18.5f
Cw_blb blb 0 18.5f

* controls through 100 ohm with 100 ps edges
* The driver first writes the old bit from 6 to 15 ns, and the bitlines are precharged again.
* From 22 ns it writes the new bit while the bench holds the written bitline up and lowers it.
vwordline wl_source 0 pwl(0 0 6n 0 6.1n {vdd} 15n {vdd} 15.1n 0 22n 0 22.1n {vdd} 235n {vdd} 235.1n 0)
rwordline wl_source wl 100
vwen wen_source 0 pwl(0 0 6n 0 6.1n {vdd} 15n {vdd} 15.1n 0 22n 0 22.1n {vdd} 235n {vdd} 235.1n 0)
rwen wen_source wen 100
vprecharge pre_source 0 pwl(0 0 5n 0 5.1n {vdd} 16n {vdd} 16.1n 0 21n 0 21.1n {vdd})
rprecharge pre_source pre_n 100
vdata data_source 0 pwl(0 {vdd*(1-side)} 16n {vdd*(1-side)} 16.1n {vdd*side})
rdata data_source wdata 100

* bitline hold against the driver
* The written bitline is held through 10 ohm, so that the cell's current moves it by about a
* millivolt as the cell flips, and lowered at 9 mV/ns at 1.8 V for a quasi-static sweep. The
* other bitline gets 1 Tohm, which leaves it to the driver's own cross-coupled pull-up.
vforce force_source 0 pwl(0 {vdd} 30n {vdd} 230n 0)
rforce_bl force_source bl {10 + 1e12*side}
rforce_blb force_source blb {10 + 1e12*(1-side)}

.control
set num_threads=1
set filetype=binary
save wl xcell.q xcell.qb bl blb

tran 100p 240n
write write_margin_bl.raw wl xcell.q xcell.qb bl blb

alterparam side=1
reset
tran 100p 240n
write write_margin_blb.raw wl xcell.q xcell.qb bl blb
.endc
.end
