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
xsa bl blb sae raw raw_n vdd vss sram_sense_amp
xdout raw raw_n inv strobe load_dout dout vdd vss sram_dout

* strobe
* Rises a fixed delay after sae and falls with it. The sense amplifier has no completion
* output, so the chain is set to open the latches after both raw and raw_n have settled
* at a 100 mV split, with at least 65 ps to spare at every corner (least at ff hot).
* minimum width, the middle two 0.4 um long for delay in little area
Xc1_p sae_d1 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_n sae_d1 sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_p sae_d2 sae_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2_n sae_d2 sae_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_p sae_d3 sae_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_n sae_d3 sae_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc4_p sae_late sae_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc4_n sae_late sae_d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate and buffer, strobe loads two NAND inputs and 1.3 fF of wire
Xsn_p1 strobe_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn_p2 strobe_n sae_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn_n1 strobe_n sae_late sn_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0315 pd=1.42 ps=0.57
Xsn_n2 sn_stack sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0315 as=0.1218 pd=0.57 ps=1.42
Xsb_p strobe strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsb_n strobe strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
