* sram_timing: self-timed access sequencer started by each edge of tick
* contacted diffusion ad=as=W*0.29, pd=ps=2*(W+0.29); a node between two series devices W*0.15, 2*(W+0.15), half to each
* Drawn by scripts/draw_timing.py, whose extraction holds the block's own wiring. The wlen spine
* is the decoder's own wiring, and the rwl route to the replica column a feed of the core.
.subckt sram_timing tick rd wr sae pre_n wlen wen rwl vdd vss

* tick delay line
* The edge detector takes tick through two fast inverters (tick_delay2) and its complement through
* one slow one (tick_n), so both edges start an access equally late. That delay, after the core's
* three tick delay buffers, is the decode set-up: the buffered row address reaches the decoder
* with buffered tick and needs three gates to settle.
* 1.68/0.84, fanout near 3 into the detector
Xtick_delay1_p tick_delay1 tick vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtick_delay1_n tick_delay1 tick vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtick_delay2_p tick_delay2 tick_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtick_delay2_n tick_delay2 tick_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lengthened until each edge matches tick_delay1 and tick_delay2 together
Xtick_n_p tick_n tick vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtick_n_n tick_n tick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* narrow and long, they set the start pulse (0.3 to 0.35 ns at tt, the latch sets in 0.14 ns)
Xtick_delay3_p tick_delay3 tick_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtick_delay3_n tick_delay3 tick_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtick_delay4_p tick_delay4 tick_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtick_delay4_n tick_delay4 tick_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.26/0.84, each drives one 5 um detector input
Xtick_delay5_p tick_delay5 tick_delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xtick_delay5_n tick_delay5 tick_delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtick_delay6_p tick_delay6 tick_delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xtick_delay6_n tick_delay6 tick_delay5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* edge detector
* start_n = AOI22(tick_delay2, tick_delay5, tick_n, tick_delay6)
* 2.5 um stacks pull down about 22 fF of latch and precharge inputs at an effort near 3
Xstart_p1 start_pullup tick_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xstart_p2 start_pullup tick_delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xstart_p3 start_n tick_n start_pullup vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xstart_p4 start_n tick_delay6 start_pullup vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xstart_n1 start_n tick_delay2 start_stack1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.1875 pd=5.58 ps=2.65
Xstart_n2 start_stack1 tick_delay5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.1875 as=0.725 pd=2.65 ps=5.58
Xstart_n3 start_n tick_n start_stack2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.1875 pd=5.58 ps=2.65
Xstart_n4 start_stack2 tick_delay6 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.1875 as=0.725 pd=2.65 ps=5.58

* active latch
* wlen is the set side of the latch itself, so it rises two gates after the tick edges above.
* The latch is set-dominant, so a start pulse that outlasts sae only delays the end of the access.
* 8 um from start_n lifts about 64 fF (16 row gate inputs, the spine, rwl and local gates)
* 2 um from active_n only holds wlen, the 4 um stack closes the rows
Xwlen_p1 wlen start_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xwlen_p2 wlen active_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwlen_n1 wlen start_n wlen_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.3 pd=8.58 ps=4.15
Xwlen_n2 wlen_stack active_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.3 as=1.16 pd=4.15 ps=8.58
* active_n = NAND3(wlen, sae_n, timeout_n)
* 2 um stacks set the latch in 0.11 ns at ff_125C_1v98, where the start pulse lasts 0.21 ns
Xactive_n_p1 active_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xactive_n_p2 active_n sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xactive_n_p3 active_n timeout_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xactive_n_n1 active_n wlen active_n_stack1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.15 pd=4.58 ps=2.15
Xactive_n_n2 active_n_stack1 sae_n active_n_stack2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.15 as=0.15 pd=2.15 ps=2.15
Xactive_n_n3 active_n_stack2 timeout_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.15 as=0.58 pd=2.15 ps=4.58
* 1.68/0.84 into one NAND3 input
Xsae_n_p sae_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsae_n_n sae_n sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* replica wordline enable
* A transmission gate passes wlen to rwl on a read, so rwl follows wlen without two more gates.
* rd settles with tick while wlen is still low, so the gate never switches a high level.
* 1.68/0.84 into the 4 um pass gate and the clamp
Xrd_n_p rd_n rd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xrd_n_n rd_n rd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2/4 into 11 fF keeps rwl within about 30 ps of wlen at tt
Xrwl_pass_n rwl rd wlen vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrwl_pass_p rwl rd_n wlen vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum, only holds rwl low in writes
Xrwl_clamp rwl rd_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge enable
* pre_n = NAND2(start_n, pre) turns precharge off with the start pulse, alongside wlen, and
* pre = NOR2(wlen, hold_pre) keeps it off until hold_pre falls.
* 1 um pull-downs into the 6 um NAND input, 1.5 um series pull-ups only restart precharge
Xpre_p1 pre_pullup hold_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.1125 pd=3.58 ps=1.65
Xpre_p2 pre wlen pre_pullup vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpre_n1 pre wlen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre_n2 pre hold_pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6 um from start_n lifts 17 precharge blocks (about 38 fF) and about 35 fF of column wiring,
* 3 um from pre holds them
Xpre_n_p1 pre_n start_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpre_n_p2 pre_n pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpre_n_n1 pre_n start_n pre_n_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.225 pd=6.58 ps=3.15
Xpre_n_n2 pre_n_stack pre vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.225 as=0.87 pd=3.15 ps=6.58

* release holds
* wlen_n keeps the long gates of the hold and window chains off wlen
Xwlen_n_p wlen_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwlen_n_n wlen_n wlen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Each hold rises through a short device and falls through a long one. hold_wen keeps wen on
* for about 0.3 ns after the wordline is off, hold_pre keeps precharge off for about 0.35 ns after wen.
Xhold_wen_p hold_wen wlen_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_wen_n hold_wen wlen_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_middle_p hold_middle hold_wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_middle_n hold_middle hold_wen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_pre_p hold_pre hold_middle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_pre_n hold_pre hold_middle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write enable
* wen_n = NAND2(hold_wen, wr), 3 um stack into the driver
Xwen_n_p1 wen_n hold_wen vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwen_n_p2 wen_n wr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwen_n_n1 wen_n hold_wen wen_n_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.225 pd=6.58 ps=3.15
Xwen_n_n2 wen_n_stack wr vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.225 as=0.87 pd=3.15 ps=6.58
* 8/4 drives 16 write drivers (4.3 um of gate each, about 80 fF) and about 46 fF of column wiring
* at an effort near 10
Xwen_p wen wen_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xwen_n wen wen_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* write window and timeout
* Five stages with 3.5 um long pull-downs, each loaded by the next long gate, hold timeout_n high.
* A long channel keeps the cold fs window close to the tt one, where short devices would make tt
* much shorter than fs. 3 um gave 3.5 ns at fs_n40C_1v62, under four flip times of a drawn cell.
* The chain rearms within 5 ns of the end of an access, well inside the 20 ns cycle.
Xwindow1_p window1 wlen_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwindow1_n window1 wlen_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwindow2_p window2 window1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwindow2_n window2 window1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwindow3_p window3 window2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwindow3_n window3 window2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwindow4_p window4 window3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwindow4_n window4 window3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwindow5_p window5 window4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwindow5_n window5 window4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimeout_n_p timeout_n window5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtimeout_n_n timeout_n window5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
