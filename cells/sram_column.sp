* sram_column: 16 bitcells with precharge, write driver, sense amplifier and output stage
* contacted diffusion ad=as=W*0.29, pd=ps=2*(W+0.29); a node between two series devices W*0.15, 2*(W+0.15), half to each
.subckt sram_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb pre_n wen wb wdata sae inv load_dout load_flip dout vdd vss

* array
xb0 bl blb wl0 vdd vss sram_bitcell
xb1 bl blb wl1 vdd vss sram_bitcell
xb2 bl blb wl2 vdd vss sram_bitcell
xb3 bl blb wl3 vdd vss sram_bitcell
xb4 bl blb wl4 vdd vss sram_bitcell
xb5 bl blb wl5 vdd vss sram_bitcell
xb6 bl blb wl6 vdd vss sram_bitcell
xb7 bl blb wl7 vdd vss sram_bitcell
xb8 bl blb wl8 vdd vss sram_bitcell
xb9 bl blb wl9 vdd vss sram_bitcell
xb10 bl blb wl10 vdd vss sram_bitcell
xb11 bl blb wl11 vdd vss sram_bitcell
xb12 bl blb wl12 vdd vss sram_bitcell
xb13 bl blb wl13 vdd vss sram_bitcell
xb14 bl blb wl14 vdd vss sram_bitcell
xb15 bl blb wl15 vdd vss sram_bitcell

* periphery
xpre bl blb pre_n vdd sram_precharge
xwd bl blb wdata wb wen raw raw_n strobe load_flip vdd vss sram_write_driver
xsa bl blb sae raw raw_n set_n reset_n vdd vss sram_sense_amp
xdout raw raw_n inv strobe load_dout dout vdd vss sram_dout

* strobe
* Rises once the sense amplifier has decided, when set_n or reset_n falls, and falls with sae.
* The set-reset latch settles raw and raw_n two NAND delays after that edge, so the NAND and
* the two inverters after it open the latches one gate later than the latch's second transition.
* minimum width, set_n and reset_n carry the set-reset latch's 1.68 um inputs besides
Xd_p1 decided set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_p2 decided reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_n1 decided reset_n d_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0315 pd=1.42 ps=0.57
Xd_n2 d_stack set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0315 as=0.1218 pd=0.57 ps=1.42
Xdn_p decided_n decided vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_n decided_n decided vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strobe loads two NAND inputs and the wire down to the flip latch
Xsb_p strobe decided_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsb_n strobe decided_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
