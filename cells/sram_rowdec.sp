* sram_rowdec: 4-to-16 row decoder with wordline drivers
* contacted diffusion ad=as=W*0.29, pd=ps=2*(W+0.29); a node between two series devices W*0.15, 2*(W+0.15), half to each
.subckt sram_rowdec a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address inverters
* 1.68/0.84, each drives two predecode NAND inputs and their wire (about 8 fF)
Xa0_n_p a0_n a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xa0_n_n a0_n a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa1_n_p a1_n a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xa1_n_n a1_n a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa2_n_p a2_n a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xa2_n_n a2_n a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa3_n_p a3_n a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xa3_n_n a3_n a3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* predecode, low bits
* low_n[j] falls when a1 a0 = j, 1.68 stacks and 2 um pull-ups into the 6.5 fF line driver
Xlow0_p1 low0_n a0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow0_p2 low0_n a1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow0_n1 low0_n a0_n low0_stack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.126 pd=3.94 ps=1.83
Xlow0_n2 low0_stack a1_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.126 as=0.4872 pd=1.83 ps=3.94
Xlow1_p1 low1_n a0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow1_p2 low1_n a1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow1_n1 low1_n a0 low1_stack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.126 pd=3.94 ps=1.83
Xlow1_n2 low1_stack a1_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.126 as=0.4872 pd=1.83 ps=3.94
Xlow2_p1 low2_n a0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow2_p2 low2_n a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow2_n1 low2_n a0_n low2_stack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.126 pd=3.94 ps=1.83
Xlow2_n2 low2_stack a1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.126 as=0.4872 pd=1.83 ps=3.94
Xlow3_p1 low3_n a0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow3_p2 low3_n a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow3_n1 low3_n a0 low3_stack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.126 pd=3.94 ps=1.83
Xlow3_n2 low3_stack a1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.126 as=0.4872 pd=1.83 ps=3.94

* predecode, high bits
Xhigh0_p1 high0_n a2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh0_p2 high0_n a3_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh0_n1 high0_n a2_n high0_stack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.126 pd=3.94 ps=1.83
Xhigh0_n2 high0_stack a3_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.126 as=0.4872 pd=1.83 ps=3.94
Xhigh1_p1 high1_n a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh1_p2 high1_n a3_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh1_n1 high1_n a2 high1_stack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.126 pd=3.94 ps=1.83
Xhigh1_n2 high1_stack a3_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.126 as=0.4872 pd=1.83 ps=3.94
Xhigh2_p1 high2_n a2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh2_p2 high2_n a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh2_n1 high2_n a2_n high2_stack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.126 pd=3.94 ps=1.83
Xhigh2_n2 high2_stack a3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.126 as=0.4872 pd=1.83 ps=3.94
Xhigh3_p1 high3_n a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh3_p2 high3_n a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh3_n1 high3_n a2 high3_stack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.126 pd=3.94 ps=1.83
Xhigh3_n2 high3_stack a3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.126 as=0.4872 pd=1.83 ps=3.94

* predecode line drivers
* 4/2, each line carries four row gate inputs (about 7 fF) and its wire down the rows
Xlow0_p low0 low0_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlow0_n low0 low0_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow1_p low1 low1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlow1_n low1 low1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow2_p low2 low2_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlow2_n low2 low2_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow3_p low3 low3_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlow3_n low3 low3_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh0_p high0 high0_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhigh0_n high0 high0_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh1_p high1 high1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhigh1_n high1 high1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh2_p high2 high2_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhigh2_n high2 high2_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhigh3_p high3 high3_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhigh3_n high3 high3_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* row gates and wordline drivers
* wlen sits at the top of each NAND3 stack because it arrives last. The 1.2 stack pulls the
* 5 fF driver input down like a 0.4 inverter, and only the wlen pull-up needs width (0.84)
* because it is the one that closes the row.
* A single 3/1.5 inverter drives the wordline, 32 access gates and the 24.5 fF of wiring that the
* 16 drawn columns extract (1.53 fF each), in about 0.35 ns at ss_n40C_1v62. The driver sits at
* the array edge, so the decoder's own layout holds all the wiring up to the first column.
Xrow0_p1 wl0_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow0_p2 wl0_n low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow0_p3 wl0_n high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow0_n1 wl0_n wlen row0_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow0_n2 row0_stack1 low0 row0_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow0_n3 row0_stack2 high0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl0_p wl0 wl0_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl0_n wl0 wl0_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow1_p1 wl1_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow1_p2 wl1_n low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow1_p3 wl1_n high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow1_n1 wl1_n wlen row1_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow1_n2 row1_stack1 low1 row1_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow1_n3 row1_stack2 high0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl1_p wl1 wl1_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl1_n wl1 wl1_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow2_p1 wl2_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow2_p2 wl2_n low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow2_p3 wl2_n high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow2_n1 wl2_n wlen row2_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow2_n2 row2_stack1 low2 row2_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow2_n3 row2_stack2 high0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl2_p wl2 wl2_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl2_n wl2 wl2_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow3_p1 wl3_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow3_p2 wl3_n low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow3_p3 wl3_n high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow3_n1 wl3_n wlen row3_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow3_n2 row3_stack1 low3 row3_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow3_n3 row3_stack2 high0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl3_p wl3 wl3_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl3_n wl3 wl3_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow4_p1 wl4_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow4_p2 wl4_n low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow4_p3 wl4_n high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow4_n1 wl4_n wlen row4_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow4_n2 row4_stack1 low0 row4_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow4_n3 row4_stack2 high1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl4_p wl4 wl4_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl4_n wl4 wl4_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow5_p1 wl5_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow5_p2 wl5_n low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow5_p3 wl5_n high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow5_n1 wl5_n wlen row5_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow5_n2 row5_stack1 low1 row5_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow5_n3 row5_stack2 high1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl5_p wl5 wl5_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl5_n wl5 wl5_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow6_p1 wl6_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow6_p2 wl6_n low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow6_p3 wl6_n high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow6_n1 wl6_n wlen row6_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow6_n2 row6_stack1 low2 row6_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow6_n3 row6_stack2 high1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl6_p wl6 wl6_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl6_n wl6 wl6_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow7_p1 wl7_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow7_p2 wl7_n low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow7_p3 wl7_n high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow7_n1 wl7_n wlen row7_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow7_n2 row7_stack1 low3 row7_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow7_n3 row7_stack2 high1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl7_p wl7 wl7_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl7_n wl7 wl7_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow8_p1 wl8_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow8_p2 wl8_n low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow8_p3 wl8_n high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow8_n1 wl8_n wlen row8_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow8_n2 row8_stack1 low0 row8_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow8_n3 row8_stack2 high2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl8_p wl8 wl8_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl8_n wl8 wl8_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow9_p1 wl9_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow9_p2 wl9_n low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow9_p3 wl9_n high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow9_n1 wl9_n wlen row9_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow9_n2 row9_stack1 low1 row9_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow9_n3 row9_stack2 high2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl9_p wl9 wl9_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl9_n wl9 wl9_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow10_p1 wl10_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow10_p2 wl10_n low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow10_p3 wl10_n high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow10_n1 wl10_n wlen row10_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow10_n2 row10_stack1 low2 row10_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow10_n3 row10_stack2 high2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl10_p wl10 wl10_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl10_n wl10 wl10_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow11_p1 wl11_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow11_p2 wl11_n low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow11_p3 wl11_n high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow11_n1 wl11_n wlen row11_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow11_n2 row11_stack1 low3 row11_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow11_n3 row11_stack2 high2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl11_p wl11 wl11_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl11_n wl11 wl11_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow12_p1 wl12_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow12_p2 wl12_n low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow12_p3 wl12_n high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow12_n1 wl12_n wlen row12_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow12_n2 row12_stack1 low0 row12_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow12_n3 row12_stack2 high3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl12_p wl12 wl12_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl12_n wl12 wl12_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow13_p1 wl13_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow13_p2 wl13_n low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow13_p3 wl13_n high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow13_n1 wl13_n wlen row13_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow13_n2 row13_stack1 low1 row13_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow13_n3 row13_stack2 high3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl13_p wl13 wl13_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl13_n wl13 wl13_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow14_p1 wl14_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow14_p2 wl14_n low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow14_p3 wl14_n high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow14_n1 wl14_n wlen row14_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow14_n2 row14_stack1 low2 row14_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow14_n3 row14_stack2 high3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl14_p wl14 wl14_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl14_n wl14 wl14_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

Xrow15_p1 wl15_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrow15_p2 wl15_n low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow15_p3 wl15_n high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrow15_n1 wl15_n wlen row15_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xrow15_n2 row15_stack1 low3 row15_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xrow15_n3 row15_stack2 high3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xwl15_p wl15 wl15_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwl15_n wl15 wl15_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
