* sram_sense_amp: StrongARM latch with a NAND set-reset latch
* contacted diffusion ad=as=W*0.29, pd=ps=2*(W+0.29); a node between two series devices W*0.15, 2*(W+0.15), half to each
.subckt sram_sense_amp bl blb sae raw raw_n set_n reset_n vdd vss

* tail
* wide, because the node starts near 1.4 V and must fall before the pair conducts
Xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 3 um2 each for about 3.5 mV pair mismatch, wide and short for the most gm at this area
Xin_bl mid_bl bl tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xin_blb mid_blb blb tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled latch
* With the inputs at vdd the pair works at a large overdrive and gains only about 1
* before the NMOS latch conducts, so that pair's mismatch counts fully: 1.8 um2 each.
Xn_bl out_bl out_blb mid_bl vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn_blb out_blb out_bl mid_blb vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the PMOS pair turns on after the decision, so its mismatch hardly matters
Xp_bl out_bl out_blb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp_blb out_blb out_bl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset while sae is low
* minimum, the nodes have the whole precharge time to recover
Xr_out_bl out_bl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr_out_blb out_blb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr_mid_bl mid_bl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr_mid_blb mid_blb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
* The NAND inputs load the latch differently in its two states, which gave about 50 mV
* of hysteresis when they hung on the StrongARM outputs directly. Two buffers keep the
* load on out_bl and out_blb equal, since both sit high before every decision.
Xb1_p set_buf out_bl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb1_n set_buf out_bl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2_p set_n set_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xb2_n set_n set_buf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb3_p reset_buf out_blb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb3_n reset_buf out_blb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb4_p reset_n reset_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xb4_n reset_n reset_buf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set-reset latch
* set_n falls when bl > blb and sets raw, both high hold it
* wide, raw drives both output stages' gates and wire of about 4 fF
Xs_p1 raw set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xs_p2 raw raw_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xs_n1 raw set_n s_stack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.126 pd=3.94 ps=1.83
Xs_n2 s_stack raw_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.126 as=0.4872 pd=1.83 ps=3.94
Xr_p1 raw_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr_p2 raw_n raw vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr_n1 raw_n reset_n r_stack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.126 pd=3.94 ps=1.83
Xr_n2 r_stack raw vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.126 as=0.4872 pd=1.83 ps=3.94
.ends
