sram16x16 leakage: hold current of a column of cells, per bit

vhold vdd 0 {vdd}
vwordline wl_off 0 0
vprecharge pre_n 0 0

* bitlines held at vdd by the column's own precharge
xprecharge bl blb pre_n vdd sram_precharge
xb0 bl blb wl_off vdd 0 sram_bitcell
xb1 bl blb wl_off vdd 0 sram_bitcell
xb2 bl blb wl_off vdd 0 sram_bitcell
xb3 bl blb wl_off vdd 0 sram_bitcell
xb4 bl blb wl_off vdd 0 sram_bitcell
xb5 bl blb wl_off vdd 0 sram_bitcell
xb6 bl blb wl_off vdd 0 sram_bitcell
xb7 bl blb wl_off vdd 0 sram_bitcell
xb8 bl blb wl_off vdd 0 sram_bitcell
xb9 bl blb wl_off vdd 0 sram_bitcell
xb10 bl blb wl_off vdd 0 sram_bitcell
xb11 bl blb wl_off vdd 0 sram_bitcell
xb12 bl blb wl_off vdd 0 sram_bitcell
xb13 bl blb wl_off vdd 0 sram_bitcell
xb14 bl blb wl_off vdd 0 sram_bitcell
xb15 bl blb wl_off vdd 0 sram_bitcell

* half the cells hold 1, half 0
.ic v(xb0.q)={vdd} v(xb1.q)={vdd} v(xb2.q)={vdd} v(xb3.q)={vdd}
.ic v(xb4.q)={vdd} v(xb5.q)={vdd} v(xb6.q)={vdd} v(xb7.q)={vdd}
.ic v(xb8.q)=0 v(xb9.q)=0 v(xb10.q)=0 v(xb11.q)=0
.ic v(xb12.q)=0 v(xb13.q)=0 v(xb14.q)=0 v(xb15.q)=0
.ic v(xb0.qb)=0 v(xb1.qb)=0 v(xb2.qb)=0 v(xb3.qb)=0
.ic v(xb4.qb)=0 v(xb5.qb)=0 v(xb6.qb)=0 v(xb7.qb)=0
.ic v(xb8.qb)={vdd} v(xb9.qb)={vdd} v(xb10.qb)={vdd} v(xb11.qb)={vdd}
.ic v(xb12.qb)={vdd} v(xb13.qb)={vdd} v(xb14.qb)={vdd} v(xb15.qb)={vdd}

.control
set num_threads=1
save vhold#branch xb0.q xb15.q
tran 10p 20n
meas tran hold_current avg i(vhold) from=10n to=20n
let per_bit = -hold_current / 16 * 1e9
echo "hold_na_per_bit = $&per_bit"
.endc
.end
