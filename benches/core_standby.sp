sram16x16_core standby: supply current of the core alone after power-up, every input low

vdd vdd 0 {vdd}

* The core's supply is ramped from 0 V, so that its latches and cells power up on their own, as
* they do on a chip. The inputs sit low through 1 kohm, a weak driver's output.
vcore vdd_core 0 pwl(0 0 100n {vdd})
vlow low 0 0
rtick tick low 1k
rrow0 row0 low 1k
rrow1 row1 low 1k
rrow2 row2 low 1k
rrow3 row3 low 1k
rrd rd low 1k
rwr wr low 1k
rwb wb low 1k
rinv inv low 1k
rload_dout load_dout low 1k
rload_flip load_flip low 1k
rwdata0 wdata0 low 1k
rwdata1 wdata1 low 1k
rwdata2 wdata2 low 1k
rwdata3 wdata3 low 1k
rwdata4 wdata4 low 1k
rwdata5 wdata5 low 1k
rwdata6 wdata6 low 1k
rwdata7 wdata7 low 1k
rwdata8 wdata8 low 1k
rwdata9 wdata9 low 1k
rwdata10 wdata10 low 1k
rwdata11 wdata11 low 1k
rwdata12 wdata12 low 1k
rwdata13 wdata13 low 1k
rwdata14 wdata14 low 1k
rwdata15 wdata15 low 1k

xcore tick row0 row1 row2 row3 rd wr wb inv load_dout load_flip
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_core 0 sram16x16_core

* dout loads, 10 fF each
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cdout8 dout8 0 10f
cdout9 dout9 0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f

.options klu

* The start-up timeout clears the timing block within 20 ns of the ramp's end, so the current of the
* last 20 ns is the core at rest.
.control
set num_threads=1
save vcore#branch
tran 1n 160n
meas tran rest_current avg i(vcore) from=140n to=160n
let standby = -rest_current * 1e6
echo "idd_standby_ua = $&standby"
.endc
.end
