* sram_ctrl_buf: two-stage buffer for a control that spans the 16 columns
* contacted diffusion ad=as=W*0.29, pd=ps=2*(W+0.29)
* Drawn by scripts/draw_ctrl_buf.py, the last stage in two fingers.
.subckt sram_ctrl_buf in out vdd vss
* 1.5/0.75 is about 2.5 fF on the controller's output flop and drives the last stage at an effort
* near 4. In the core's input stack the same buffer drives a row's address line (about 25 fF) or
* the next tick delay stage.
Xmid_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmid_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* 6/3 drives up to about 120 fF (inv: 16 columns at 4 fF of gates and 3.4 fF of drawn wiring,
* and the core's feed) at an effort near 12
Xout_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xout_n out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
