* sram16x16 timing block, tick to wlen on both edges of tick

Vdd vdd 0 {vdd}
Vss vss 0 0
.include $ROOT/build/kit/hd_cells.sp

* tick, rd and wr from the controller's flops through kit buffers; a read on each edge of tick
Vtick_flop tick_flop 0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0)
Xtick_buffer tick_flop vss vss vdd vdd tick sky130_fd_sc_hd__buf_2
Vrd_flop rd_flop 0 pwl(0 0 1n 0 1.05n {vdd})
Xrd_buffer rd_flop vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
Xwr_buffer vss vss vss vdd vdd wr sky130_fd_sc_hd__buf_2

Xtiming tick rd wr sae pre_n wlen wen rwl vdd vss sram_timing

* Every next stage is written out as devices, because a cell with no layout in this deck would
* hold the row to its schematic.

* wlen: the wlen pull-up and top stack device of each row's NAND3, stacks taken as on, each
* output with its 5 fF driver input, and the decoder's spine (16 rows of 3.6 um and 2 um of
* feed at 0.13 fF/um)
Xrow0_p1 wl0_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow0_n1 wl0_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl0_n wl0_n vss 5f
Xrow1_p1 wl1_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow1_n1 wl1_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl1_n wl1_n vss 5f
Xrow2_p1 wl2_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow2_n1 wl2_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl2_n wl2_n vss 5f
Xrow3_p1 wl3_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow3_n1 wl3_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl3_n wl3_n vss 5f
Xrow4_p1 wl4_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow4_n1 wl4_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl4_n wl4_n vss 5f
Xrow5_p1 wl5_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow5_n1 wl5_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl5_n wl5_n vss 5f
Xrow6_p1 wl6_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow6_n1 wl6_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl6_n wl6_n vss 5f
Xrow7_p1 wl7_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow7_n1 wl7_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl7_n wl7_n vss 5f
Xrow8_p1 wl8_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow8_n1 wl8_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl8_n wl8_n vss 5f
Xrow9_p1 wl9_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow9_n1 wl9_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl9_n wl9_n vss 5f
Xrow10_p1 wl10_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow10_n1 wl10_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl10_n wl10_n vss 5f
Xrow11_p1 wl11_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow11_n1 wl11_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl11_n wl11_n vss 5f
Xrow12_p1 wl12_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow12_n1 wl12_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl12_n wl12_n vss 5f
Xrow13_p1 wl13_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow13_n1 wl13_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl13_n wl13_n vss 5f
Xrow14_p1 wl14_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow14_n1 wl14_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl14_n wl14_n vss 5f
Xrow15_p1 wl15_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow15_n1 wl15_n wlen vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Cwl15_n wl15_n vss 5f
Cspine wlen vss 7.8f

* pre_n: the pull-ups and equaliser of 16 columns and the replica, bitlines precharged, with
* the extracted column's 2.01 fF a column of wiring and the core's 2.6 fF feed
Xup_bl0 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb0 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq0 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl1 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb1 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq1 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl2 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb2 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq2 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl3 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb3 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq3 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl4 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb4 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq4 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl5 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb5 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq5 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl6 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb6 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq6 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl7 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb7 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq7 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl8 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb8 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq8 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl9 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb9 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq9 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl10 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb10 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq10 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl11 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb11 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq11 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl12 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb12 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq12 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl13 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb13 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq13 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl14 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb14 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq14 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl15 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb15 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq15 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_bl16 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup_blb16 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeq16 vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cpre_n pre_n vss {16*2.01f + 2.6f}

* wen: the enable inverter and both pull-down gates of 16 write drivers, with the extracted
* column's 2.72 fF a column of wiring and the core's 2.6 fF feed
Xwe_p0 wen_n0 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n0 wen_n0 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl0 pd_bl0 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb0 pd_blb0 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p1 wen_n1 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n1 wen_n1 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl1 pd_bl1 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb1 pd_blb1 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p2 wen_n2 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n2 wen_n2 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl2 pd_bl2 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb2 pd_blb2 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p3 wen_n3 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n3 wen_n3 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl3 pd_bl3 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb3 pd_blb3 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p4 wen_n4 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n4 wen_n4 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl4 pd_bl4 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb4 pd_blb4 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p5 wen_n5 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n5 wen_n5 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl5 pd_bl5 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb5 pd_blb5 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p6 wen_n6 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n6 wen_n6 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl6 pd_bl6 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb6 pd_blb6 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p7 wen_n7 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n7 wen_n7 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl7 pd_bl7 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb7 pd_blb7 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p8 wen_n8 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n8 wen_n8 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl8 pd_bl8 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb8 pd_blb8 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p9 wen_n9 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n9 wen_n9 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl9 pd_bl9 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb9 pd_blb9 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p10 wen_n10 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n10 wen_n10 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl10 pd_bl10 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb10 pd_blb10 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p11 wen_n11 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n11 wen_n11 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl11 pd_bl11 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb11 pd_blb11 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p12 wen_n12 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n12 wen_n12 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl12 pd_bl12 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb12 pd_blb12 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p13 wen_n13 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n13 wen_n13 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl13 pd_bl13 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb13 pd_blb13 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p14 wen_n14 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n14 wen_n14 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl14 pd_bl14 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb14 pd_blb14 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xwe_p15 wen_n15 wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n15 wen_n15 wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_bl15 pd_bl15 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb15 pd_blb15 wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Cwen wen vss {16*2.72f + 2.6f}

* rwl: the replica's gate pull-up and stack device, and its 8.5 fF route across the array
Xreplica_p1 replica_wl_n rwl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreplica_n1 replica_wl_n rwl vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Creplica_wl_n replica_wl_n vss 5f
Crwl rwl vss 8.5f

* sae comes back from rwl about 1 ns later, as the replica column would at ss, through an RC
* and a kit buffer
Ecopy rwl_copy 0 rwl 0 1
Rdelay rwl_copy sae_slow 10k
Cdelay sae_slow 0 100f
Xsae_buffer sae_slow vss vss vdd vdd sae sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 2p 20n
let half = v(vdd)[0]/2
meas tran rise trig v(tick) val=$&half rise=1 targ v(wlen) val=$&half rise=1
meas tran fall trig v(tick) val=$&half fall=1 targ v(wlen) val=$&half rise=2
let worst = 1e9 * rise
if fall > rise
  let worst = 1e9 * fall
end
echo "t_tick_wlen_ns = $&worst"
.endc

.end
