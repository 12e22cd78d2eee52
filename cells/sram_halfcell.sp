* sram_halfcell: one inverter of the 6T cell and its access transistor
* every diffusion is contacted: ad=as=W*0.29, pd=ps=2*(W+0.29)
.subckt sram_halfcell in out bl wl vdd vss
* pull-up at minimum, weakest against the pass gate for writes
Xpu out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cell ratio 1.2/0.42 = 2.86 for read SNM at sf hot
Xpd out in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* pass gate at minimum, sets the read current
Xpg bl wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
