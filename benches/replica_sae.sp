sram16x16 replica column: rwl and replica wordline to sae, into the sense enable of 16 columns

Vdd vdd 0 {vdd}
Vss vss 0 0

* rwl and pre_n from inverters of the timing block's output sizes, fed with 100 ps edges
* Precharge turns off at 1 ns, and rwl rises 0.5 ns later.
Vrwl_in rwl_in 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
Xrwl_p rwl rwl_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrwl_n rwl rwl_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpre_in pre_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Xpre_p pre_n pre_in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpre_n pre_n pre_in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* rwl's route from the timing block, across the 16 columns to the pin in the load column's
* periphery, about 120 um at 0.13 fF/um
Crwl_route rwl vss 16f

xreplica rwl pre_n sae vdd vss sram_replica

* sense enable of 16 drawn columns
* Each column is the extracted sram_column with its wordlines low and its bitlines held 100 mV
* apart, as at sae, so that every sense amplifier resolves the same way. The columns share pre_n
* with the replica, as in the core.
Vbl bl_held 0 {vdd}
Vblb blb_held 0 {vdd - 0.1}
xcol0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout0 vdd vss sram_column
xcol1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout1 vdd vss sram_column
xcol2 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout2 vdd vss sram_column
xcol3 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout3 vdd vss sram_column
xcol4 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout4 vdd vss sram_column
xcol5 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout5 vdd vss sram_column
xcol6 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout6 vdd vss sram_column
xcol7 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout7 vdd vss sram_column
xcol8 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout8 vdd vss sram_column
xcol9 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout9 vdd vss sram_column
xcol10 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout10 vdd vss sram_column
xcol11 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout11 vdd vss sram_column
xcol12 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout12 vdd vss sram_column
xcol13 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout13 vdd vss sram_column
xcol14 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout14 vdd vss sram_column
xcol15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl_held blb_held pre_n vss vss vss sae vss vss vss dout15 vdd vss sram_column
* the timing block's sae_n inverter, which ends the access
Xtiming_p sae_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtiming_n sae_n sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
save vdd rwl pre_n sae xreplica.replica_wl xreplica.rbl
tran 5p 4n
let half = v(vdd)[0] / 2
meas tran t_wl trig v(xreplica.replica_wl) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran t_rwl trig v(rwl) val=$&half rise=1 targ v(sae) val=$&half rise=1
let t_wl_sae_ns = t_wl * 1e9
let t_rwl_sae_ns = t_rwl * 1e9
echo "t_wl_sae_ns = $&t_wl_sae_ns"
echo "t_rwl_sae_ns = $&t_rwl_sae_ns"
.endc

.end
