* sram_dout: read polarity, dout latch and pin driver
* contacted diffusion ad=as=W*0.29, pd=ps=2*(W+0.29); a node between two series devices W*0.15, 2*(W+0.15), half to each
.subckt sram_dout raw raw_n inv strobe load_dout dout vdd vss

* polarity, pol = raw xor inv
* inv settles long before the read, so the transmission gates pass raw or raw_n without a glitch
Xiv_p inv_n inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiv_n inv_n inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpt_n raw inv_n pol vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpt_p raw inv pol vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpc_n raw_n inv pol vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpc_p raw_n inv_n pol vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* latch enable, strobe and load_dout
Xen_p1 open_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_p2 open_n load_dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_n1 open_n strobe en_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0315 pd=1.42 ps=0.57
Xen_n2 en_stack load_dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0315 as=0.1218 pd=0.57 ps=1.42
Xeb_p open open_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xeb_n open open_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dout latch, transparent while open
* pass gate as wide as the polarity gates, both sit in the access path
Xlt_n pol open held vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xlt_p pol open_n held vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* held_n stays small, since held hangs on two pass gates in series
Xhi_p held_n held vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xhi_n held_n held vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* weak feedback, minimum width and double length
Xfb_p1 fb_pstack held_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0315 as=0.1218 pd=0.57 ps=1.42
Xfb_p2 held open fb_pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.0315 pd=1.42 ps=0.57
Xfb_n2 held open_n fb_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.0315 pd=1.42 ps=0.57
Xfb_n1 fb_nstack held_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.0315 as=0.1218 pd=0.57 ps=1.42

* pin driver
* fanout about 2 into an hd buf_1 input and 10 fF
Xo_p dout held_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xo_n dout held_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
