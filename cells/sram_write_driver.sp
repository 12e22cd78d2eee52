* sram_write_driver: cross-coupled bitline driver, data select and flip latch
* contacted diffusion ad=as=W*0.29, pd=ps=2*(W+0.29); a node between two series devices W*0.15, 2*(W+0.15), half to each
.subckt sram_write_driver bl blb wdata wb wen raw raw_n strobe load_flip vdd vss

* flip latch enable
* all logic here is minimum size, it has the whole access to settle
Xle_p1 load_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xle_p2 load_n load_flip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xle_n1 load_n strobe le_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0315 pd=1.42 ps=0.57
Xle_n2 le_stack load_flip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0315 as=0.1218 pd=0.57 ps=1.42
Xlb_p load load_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlb_n load load_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flip latch, transparent while load
Xft_n raw load flip vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xft_p raw load_n flip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfi_p flip_n flip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfi_n flip_n flip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback at minimum width and double length, so the loading gate overrides it easily
Xfb_p1 fb_pstack flip_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0315 as=0.1218 pd=0.57 ps=1.42
Xfb_p2 flip load fb_pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.0315 pd=1.42 ps=0.57
Xfb_n2 flip load_n fb_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.0315 pd=1.42 ps=0.57
Xfb_n1 fb_nstack flip_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.0315 as=0.1218 pd=0.57 ps=1.42

* data select, flip_n on a flip write and wdata otherwise
Xwb_p wb_n wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwb_n wb_n wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_n wdata wb_n dsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_p wdata wb dsel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsf_n flip_n wb dsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsf_p flip_n wb_n dsel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffers, d and d_n each drive a 1.5 um pull-down gate
Xdn_p d_n dsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_n d_n dsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_p d d_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd_n d d_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwe_p wen_n wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwe_n wen_n wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bitline pull-downs, bl low writes 0
* two 1.5 um in series take the bitline below 10 % of vdd in about 0.2 ns at ss cold
Xpd_bl1 bl d_n pd_bl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.1125 pd=3.58 ps=1.65
Xpd_bl2 pd_bl wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58
Xpd_blb1 blb d pd_blb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.1125 pd=3.58 ps=1.65
Xpd_blb2 pd_blb wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1125 as=0.435 pd=1.65 ps=3.58

* cross-coupled pull-ups hold the high bitline, gated off by wen_n for reads
* 1.26 um, because at 0.84 um the cell pulled the held bitline down far enough at fs, 125 C and
* 1.62 V to cost the write margin 11 mV (160.6 mV against 172.1 mV)
Xpu_bl1 pu_bl wen_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.0945 as=0.3654 pd=1.41 ps=3.1
Xpu_bl2 bl blb pu_bl vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.0945 pd=3.1 ps=1.41
Xpu_blb1 pu_blb wen_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.0945 as=0.3654 pd=1.41 ps=3.1
Xpu_blb2 blb bl pu_blb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.0945 pd=3.1 ps=1.41
.ends
