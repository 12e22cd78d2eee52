* sram_precharge: bitline pull-ups and equaliser
* every diffusion is contacted: ad=as=W*0.29, pd=ps=2*(W+0.29)
.subckt sram_precharge bl blb pre_n vdd
* returns a fully written bitline to 95 % of vdd within 0.7 ns at ss cold
Xup_bl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* equaliser at minimum, only removes the last few mV
Xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
