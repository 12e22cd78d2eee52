* sram16x16 row decoder, wlen to the selected wordline under the drawn array

Vdd vdd 0 {vdd}
Vss vss 0 0

.include $ROOT/build/kit/hd_cells.sp

* address 1111 (row 15) settles first, then wlen rises through a kit buffer
Vaddress address_source 0 pwl(0 0 0.2n 0 0.3n {vdd})
Vwlen wlen_source 0 pwl(0 0 1.4n 0 1.5n {vdd})
Xbuf_a0 address_source vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2
Xbuf_a1 address_source vss vss vdd vdd a1 sky130_fd_sc_hd__buf_2
Xbuf_a2 address_source vss vss vdd vdd a2 sky130_fd_sc_hd__buf_2
Xbuf_a3 address_source vss vss vdd vdd a3 sky130_fd_sc_hd__buf_2
Xbuf_wlen wlen_source vss vss vdd vdd wlen sky130_fd_sc_hd__buf_2

xdecoder a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss sram_rowdec

* the 16 drawn columns load every wordline with its cells and wiring
* They sit idle with pre_n low, so every bitline is held at vdd, and the cells hold a checkerboard.
xcolumn0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 vss vss vss vss vss vss vss vss dout0 vdd vss sram_column
xcolumn1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl1 blb1 vss vss vss vss vss vss vss vss dout1 vdd vss sram_column
xcolumn2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl2 blb2 vss vss vss vss vss vss vss vss dout2 vdd vss sram_column
xcolumn3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl3 blb3 vss vss vss vss vss vss vss vss dout3 vdd vss sram_column
xcolumn4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl4 blb4 vss vss vss vss vss vss vss vss dout4 vdd vss sram_column
xcolumn5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl5 blb5 vss vss vss vss vss vss vss vss dout5 vdd vss sram_column
xcolumn6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl6 blb6 vss vss vss vss vss vss vss vss dout6 vdd vss sram_column
xcolumn7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl7 blb7 vss vss vss vss vss vss vss vss dout7 vdd vss sram_column
xcolumn8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl8 blb8 vss vss vss vss vss vss vss vss dout8 vdd vss sram_column
xcolumn9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl9 blb9 vss vss vss vss vss vss vss vss dout9 vdd vss sram_column
xcolumn10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl10 blb10 vss vss vss vss vss vss vss vss dout10 vdd vss sram_column
xcolumn11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl11 blb11 vss vss vss vss vss vss vss vss dout11 vdd vss sram_column
xcolumn12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl12 blb12 vss vss vss vss vss vss vss vss dout12 vdd vss sram_column
xcolumn13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl13 blb13 vss vss vss vss vss vss vss vss dout13 vdd vss sram_column
xcolumn14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl14 blb14 vss vss vss vss vss vss vss vss dout14 vdd vss sram_column
xcolumn15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl15 blb15 vss vss vss vss vss vss vss vss dout15 vdd vss sram_column
.ic v(xcolumn0.xb0.q)={vdd*0} v(xcolumn0.xb0.qb)={vdd*1} v(xcolumn0.xb1.q)={vdd*1} v(xcolumn0.xb1.qb)={vdd*0} v(xcolumn0.xb2.q)={vdd*0} v(xcolumn0.xb2.qb)={vdd*1} v(xcolumn0.xb3.q)={vdd*1} v(xcolumn0.xb3.qb)={vdd*0} v(xcolumn0.xb4.q)={vdd*0} v(xcolumn0.xb4.qb)={vdd*1} v(xcolumn0.xb5.q)={vdd*1} v(xcolumn0.xb5.qb)={vdd*0} v(xcolumn0.xb6.q)={vdd*0} v(xcolumn0.xb6.qb)={vdd*1} v(xcolumn0.xb7.q)={vdd*1} v(xcolumn0.xb7.qb)={vdd*0} v(xcolumn0.xb8.q)={vdd*0} v(xcolumn0.xb8.qb)={vdd*1} v(xcolumn0.xb9.q)={vdd*1} v(xcolumn0.xb9.qb)={vdd*0} v(xcolumn0.xb10.q)={vdd*0} v(xcolumn0.xb10.qb)={vdd*1} v(xcolumn0.xb11.q)={vdd*1} v(xcolumn0.xb11.qb)={vdd*0} v(xcolumn0.xb12.q)={vdd*0} v(xcolumn0.xb12.qb)={vdd*1} v(xcolumn0.xb13.q)={vdd*1} v(xcolumn0.xb13.qb)={vdd*0} v(xcolumn0.xb14.q)={vdd*0} v(xcolumn0.xb14.qb)={vdd*1} v(xcolumn0.xb15.q)={vdd*1} v(xcolumn0.xb15.qb)={vdd*0}
.ic v(xcolumn1.xb0.q)={vdd*1} v(xcolumn1.xb0.qb)={vdd*0} v(xcolumn1.xb1.q)={vdd*0} v(xcolumn1.xb1.qb)={vdd*1} v(xcolumn1.xb2.q)={vdd*1} v(xcolumn1.xb2.qb)={vdd*0} v(xcolumn1.xb3.q)={vdd*0} v(xcolumn1.xb3.qb)={vdd*1} v(xcolumn1.xb4.q)={vdd*1} v(xcolumn1.xb4.qb)={vdd*0} v(xcolumn1.xb5.q)={vdd*0} v(xcolumn1.xb5.qb)={vdd*1} v(xcolumn1.xb6.q)={vdd*1} v(xcolumn1.xb6.qb)={vdd*0} v(xcolumn1.xb7.q)={vdd*0} v(xcolumn1.xb7.qb)={vdd*1} v(xcolumn1.xb8.q)={vdd*1} v(xcolumn1.xb8.qb)={vdd*0} v(xcolumn1.xb9.q)={vdd*0} v(xcolumn1.xb9.qb)={vdd*1} v(xcolumn1.xb10.q)={vdd*1} v(xcolumn1.xb10.qb)={vdd*0} v(xcolumn1.xb11.q)={vdd*0} v(xcolumn1.xb11.qb)={vdd*1} v(xcolumn1.xb12.q)={vdd*1} v(xcolumn1.xb12.qb)={vdd*0} v(xcolumn1.xb13.q)={vdd*0} v(xcolumn1.xb13.qb)={vdd*1} v(xcolumn1.xb14.q)={vdd*1} v(xcolumn1.xb14.qb)={vdd*0} v(xcolumn1.xb15.q)={vdd*0} v(xcolumn1.xb15.qb)={vdd*1}
.ic v(xcolumn2.xb0.q)={vdd*0} v(xcolumn2.xb0.qb)={vdd*1} v(xcolumn2.xb1.q)={vdd*1} v(xcolumn2.xb1.qb)={vdd*0} v(xcolumn2.xb2.q)={vdd*0} v(xcolumn2.xb2.qb)={vdd*1} v(xcolumn2.xb3.q)={vdd*1} v(xcolumn2.xb3.qb)={vdd*0} v(xcolumn2.xb4.q)={vdd*0} v(xcolumn2.xb4.qb)={vdd*1} v(xcolumn2.xb5.q)={vdd*1} v(xcolumn2.xb5.qb)={vdd*0} v(xcolumn2.xb6.q)={vdd*0} v(xcolumn2.xb6.qb)={vdd*1} v(xcolumn2.xb7.q)={vdd*1} v(xcolumn2.xb7.qb)={vdd*0} v(xcolumn2.xb8.q)={vdd*0} v(xcolumn2.xb8.qb)={vdd*1} v(xcolumn2.xb9.q)={vdd*1} v(xcolumn2.xb9.qb)={vdd*0} v(xcolumn2.xb10.q)={vdd*0} v(xcolumn2.xb10.qb)={vdd*1} v(xcolumn2.xb11.q)={vdd*1} v(xcolumn2.xb11.qb)={vdd*0} v(xcolumn2.xb12.q)={vdd*0} v(xcolumn2.xb12.qb)={vdd*1} v(xcolumn2.xb13.q)={vdd*1} v(xcolumn2.xb13.qb)={vdd*0} v(xcolumn2.xb14.q)={vdd*0} v(xcolumn2.xb14.qb)={vdd*1} v(xcolumn2.xb15.q)={vdd*1} v(xcolumn2.xb15.qb)={vdd*0}
.ic v(xcolumn3.xb0.q)={vdd*1} v(xcolumn3.xb0.qb)={vdd*0} v(xcolumn3.xb1.q)={vdd*0} v(xcolumn3.xb1.qb)={vdd*1} v(xcolumn3.xb2.q)={vdd*1} v(xcolumn3.xb2.qb)={vdd*0} v(xcolumn3.xb3.q)={vdd*0} v(xcolumn3.xb3.qb)={vdd*1} v(xcolumn3.xb4.q)={vdd*1} v(xcolumn3.xb4.qb)={vdd*0} v(xcolumn3.xb5.q)={vdd*0} v(xcolumn3.xb5.qb)={vdd*1} v(xcolumn3.xb6.q)={vdd*1} v(xcolumn3.xb6.qb)={vdd*0} v(xcolumn3.xb7.q)={vdd*0} v(xcolumn3.xb7.qb)={vdd*1} v(xcolumn3.xb8.q)={vdd*1} v(xcolumn3.xb8.qb)={vdd*0} v(xcolumn3.xb9.q)={vdd*0} v(xcolumn3.xb9.qb)={vdd*1} v(xcolumn3.xb10.q)={vdd*1} v(xcolumn3.xb10.qb)={vdd*0} v(xcolumn3.xb11.q)={vdd*0} v(xcolumn3.xb11.qb)={vdd*1} v(xcolumn3.xb12.q)={vdd*1} v(xcolumn3.xb12.qb)={vdd*0} v(xcolumn3.xb13.q)={vdd*0} v(xcolumn3.xb13.qb)={vdd*1} v(xcolumn3.xb14.q)={vdd*1} v(xcolumn3.xb14.qb)={vdd*0} v(xcolumn3.xb15.q)={vdd*0} v(xcolumn3.xb15.qb)={vdd*1}
.ic v(xcolumn4.xb0.q)={vdd*0} v(xcolumn4.xb0.qb)={vdd*1} v(xcolumn4.xb1.q)={vdd*1} v(xcolumn4.xb1.qb)={vdd*0} v(xcolumn4.xb2.q)={vdd*0} v(xcolumn4.xb2.qb)={vdd*1} v(xcolumn4.xb3.q)={vdd*1} v(xcolumn4.xb3.qb)={vdd*0} v(xcolumn4.xb4.q)={vdd*0} v(xcolumn4.xb4.qb)={vdd*1} v(xcolumn4.xb5.q)={vdd*1} v(xcolumn4.xb5.qb)={vdd*0} v(xcolumn4.xb6.q)={vdd*0} v(xcolumn4.xb6.qb)={vdd*1} v(xcolumn4.xb7.q)={vdd*1} v(xcolumn4.xb7.qb)={vdd*0} v(xcolumn4.xb8.q)={vdd*0} v(xcolumn4.xb8.qb)={vdd*1} v(xcolumn4.xb9.q)={vdd*1} v(xcolumn4.xb9.qb)={vdd*0} v(xcolumn4.xb10.q)={vdd*0} v(xcolumn4.xb10.qb)={vdd*1} v(xcolumn4.xb11.q)={vdd*1} v(xcolumn4.xb11.qb)={vdd*0} v(xcolumn4.xb12.q)={vdd*0} v(xcolumn4.xb12.qb)={vdd*1} v(xcolumn4.xb13.q)={vdd*1} v(xcolumn4.xb13.qb)={vdd*0} v(xcolumn4.xb14.q)={vdd*0} v(xcolumn4.xb14.qb)={vdd*1} v(xcolumn4.xb15.q)={vdd*1} v(xcolumn4.xb15.qb)={vdd*0}
.ic v(xcolumn5.xb0.q)={vdd*1} v(xcolumn5.xb0.qb)={vdd*0} v(xcolumn5.xb1.q)={vdd*0} v(xcolumn5.xb1.qb)={vdd*1} v(xcolumn5.xb2.q)={vdd*1} v(xcolumn5.xb2.qb)={vdd*0} v(xcolumn5.xb3.q)={vdd*0} v(xcolumn5.xb3.qb)={vdd*1} v(xcolumn5.xb4.q)={vdd*1} v(xcolumn5.xb4.qb)={vdd*0} v(xcolumn5.xb5.q)={vdd*0} v(xcolumn5.xb5.qb)={vdd*1} v(xcolumn5.xb6.q)={vdd*1} v(xcolumn5.xb6.qb)={vdd*0} v(xcolumn5.xb7.q)={vdd*0} v(xcolumn5.xb7.qb)={vdd*1} v(xcolumn5.xb8.q)={vdd*1} v(xcolumn5.xb8.qb)={vdd*0} v(xcolumn5.xb9.q)={vdd*0} v(xcolumn5.xb9.qb)={vdd*1} v(xcolumn5.xb10.q)={vdd*1} v(xcolumn5.xb10.qb)={vdd*0} v(xcolumn5.xb11.q)={vdd*0} v(xcolumn5.xb11.qb)={vdd*1} v(xcolumn5.xb12.q)={vdd*1} v(xcolumn5.xb12.qb)={vdd*0} v(xcolumn5.xb13.q)={vdd*0} v(xcolumn5.xb13.qb)={vdd*1} v(xcolumn5.xb14.q)={vdd*1} v(xcolumn5.xb14.qb)={vdd*0} v(xcolumn5.xb15.q)={vdd*0} v(xcolumn5.xb15.qb)={vdd*1}
.ic v(xcolumn6.xb0.q)={vdd*0} v(xcolumn6.xb0.qb)={vdd*1} v(xcolumn6.xb1.q)={vdd*1} v(xcolumn6.xb1.qb)={vdd*0} v(xcolumn6.xb2.q)={vdd*0} v(xcolumn6.xb2.qb)={vdd*1} v(xcolumn6.xb3.q)={vdd*1} v(xcolumn6.xb3.qb)={vdd*0} v(xcolumn6.xb4.q)={vdd*0} v(xcolumn6.xb4.qb)={vdd*1} v(xcolumn6.xb5.q)={vdd*1} v(xcolumn6.xb5.qb)={vdd*0} v(xcolumn6.xb6.q)={vdd*0} v(xcolumn6.xb6.qb)={vdd*1} v(xcolumn6.xb7.q)={vdd*1} v(xcolumn6.xb7.qb)={vdd*0} v(xcolumn6.xb8.q)={vdd*0} v(xcolumn6.xb8.qb)={vdd*1} v(xcolumn6.xb9.q)={vdd*1} v(xcolumn6.xb9.qb)={vdd*0} v(xcolumn6.xb10.q)={vdd*0} v(xcolumn6.xb10.qb)={vdd*1} v(xcolumn6.xb11.q)={vdd*1} v(xcolumn6.xb11.qb)={vdd*0} v(xcolumn6.xb12.q)={vdd*0} v(xcolumn6.xb12.qb)={vdd*1} v(xcolumn6.xb13.q)={vdd*1} v(xcolumn6.xb13.qb)={vdd*0} v(xcolumn6.xb14.q)={vdd*0} v(xcolumn6.xb14.qb)={vdd*1} v(xcolumn6.xb15.q)={vdd*1} v(xcolumn6.xb15.qb)={vdd*0}
.ic v(xcolumn7.xb0.q)={vdd*1} v(xcolumn7.xb0.qb)={vdd*0} v(xcolumn7.xb1.q)={vdd*0} v(xcolumn7.xb1.qb)={vdd*1} v(xcolumn7.xb2.q)={vdd*1} v(xcolumn7.xb2.qb)={vdd*0} v(xcolumn7.xb3.q)={vdd*0} v(xcolumn7.xb3.qb)={vdd*1} v(xcolumn7.xb4.q)={vdd*1} v(xcolumn7.xb4.qb)={vdd*0} v(xcolumn7.xb5.q)={vdd*0} v(xcolumn7.xb5.qb)={vdd*1} v(xcolumn7.xb6.q)={vdd*1} v(xcolumn7.xb6.qb)={vdd*0} v(xcolumn7.xb7.q)={vdd*0} v(xcolumn7.xb7.qb)={vdd*1} v(xcolumn7.xb8.q)={vdd*1} v(xcolumn7.xb8.qb)={vdd*0} v(xcolumn7.xb9.q)={vdd*0} v(xcolumn7.xb9.qb)={vdd*1} v(xcolumn7.xb10.q)={vdd*1} v(xcolumn7.xb10.qb)={vdd*0} v(xcolumn7.xb11.q)={vdd*0} v(xcolumn7.xb11.qb)={vdd*1} v(xcolumn7.xb12.q)={vdd*1} v(xcolumn7.xb12.qb)={vdd*0} v(xcolumn7.xb13.q)={vdd*0} v(xcolumn7.xb13.qb)={vdd*1} v(xcolumn7.xb14.q)={vdd*1} v(xcolumn7.xb14.qb)={vdd*0} v(xcolumn7.xb15.q)={vdd*0} v(xcolumn7.xb15.qb)={vdd*1}
.ic v(xcolumn8.xb0.q)={vdd*0} v(xcolumn8.xb0.qb)={vdd*1} v(xcolumn8.xb1.q)={vdd*1} v(xcolumn8.xb1.qb)={vdd*0} v(xcolumn8.xb2.q)={vdd*0} v(xcolumn8.xb2.qb)={vdd*1} v(xcolumn8.xb3.q)={vdd*1} v(xcolumn8.xb3.qb)={vdd*0} v(xcolumn8.xb4.q)={vdd*0} v(xcolumn8.xb4.qb)={vdd*1} v(xcolumn8.xb5.q)={vdd*1} v(xcolumn8.xb5.qb)={vdd*0} v(xcolumn8.xb6.q)={vdd*0} v(xcolumn8.xb6.qb)={vdd*1} v(xcolumn8.xb7.q)={vdd*1} v(xcolumn8.xb7.qb)={vdd*0} v(xcolumn8.xb8.q)={vdd*0} v(xcolumn8.xb8.qb)={vdd*1} v(xcolumn8.xb9.q)={vdd*1} v(xcolumn8.xb9.qb)={vdd*0} v(xcolumn8.xb10.q)={vdd*0} v(xcolumn8.xb10.qb)={vdd*1} v(xcolumn8.xb11.q)={vdd*1} v(xcolumn8.xb11.qb)={vdd*0} v(xcolumn8.xb12.q)={vdd*0} v(xcolumn8.xb12.qb)={vdd*1} v(xcolumn8.xb13.q)={vdd*1} v(xcolumn8.xb13.qb)={vdd*0} v(xcolumn8.xb14.q)={vdd*0} v(xcolumn8.xb14.qb)={vdd*1} v(xcolumn8.xb15.q)={vdd*1} v(xcolumn8.xb15.qb)={vdd*0}
.ic v(xcolumn9.xb0.q)={vdd*1} v(xcolumn9.xb0.qb)={vdd*0} v(xcolumn9.xb1.q)={vdd*0} v(xcolumn9.xb1.qb)={vdd*1} v(xcolumn9.xb2.q)={vdd*1} v(xcolumn9.xb2.qb)={vdd*0} v(xcolumn9.xb3.q)={vdd*0} v(xcolumn9.xb3.qb)={vdd*1} v(xcolumn9.xb4.q)={vdd*1} v(xcolumn9.xb4.qb)={vdd*0} v(xcolumn9.xb5.q)={vdd*0} v(xcolumn9.xb5.qb)={vdd*1} v(xcolumn9.xb6.q)={vdd*1} v(xcolumn9.xb6.qb)={vdd*0} v(xcolumn9.xb7.q)={vdd*0} v(xcolumn9.xb7.qb)={vdd*1} v(xcolumn9.xb8.q)={vdd*1} v(xcolumn9.xb8.qb)={vdd*0} v(xcolumn9.xb9.q)={vdd*0} v(xcolumn9.xb9.qb)={vdd*1} v(xcolumn9.xb10.q)={vdd*1} v(xcolumn9.xb10.qb)={vdd*0} v(xcolumn9.xb11.q)={vdd*0} v(xcolumn9.xb11.qb)={vdd*1} v(xcolumn9.xb12.q)={vdd*1} v(xcolumn9.xb12.qb)={vdd*0} v(xcolumn9.xb13.q)={vdd*0} v(xcolumn9.xb13.qb)={vdd*1} v(xcolumn9.xb14.q)={vdd*1} v(xcolumn9.xb14.qb)={vdd*0} v(xcolumn9.xb15.q)={vdd*0} v(xcolumn9.xb15.qb)={vdd*1}
.ic v(xcolumn10.xb0.q)={vdd*0} v(xcolumn10.xb0.qb)={vdd*1} v(xcolumn10.xb1.q)={vdd*1} v(xcolumn10.xb1.qb)={vdd*0} v(xcolumn10.xb2.q)={vdd*0} v(xcolumn10.xb2.qb)={vdd*1} v(xcolumn10.xb3.q)={vdd*1} v(xcolumn10.xb3.qb)={vdd*0} v(xcolumn10.xb4.q)={vdd*0} v(xcolumn10.xb4.qb)={vdd*1} v(xcolumn10.xb5.q)={vdd*1} v(xcolumn10.xb5.qb)={vdd*0} v(xcolumn10.xb6.q)={vdd*0} v(xcolumn10.xb6.qb)={vdd*1} v(xcolumn10.xb7.q)={vdd*1} v(xcolumn10.xb7.qb)={vdd*0} v(xcolumn10.xb8.q)={vdd*0} v(xcolumn10.xb8.qb)={vdd*1} v(xcolumn10.xb9.q)={vdd*1} v(xcolumn10.xb9.qb)={vdd*0} v(xcolumn10.xb10.q)={vdd*0} v(xcolumn10.xb10.qb)={vdd*1} v(xcolumn10.xb11.q)={vdd*1} v(xcolumn10.xb11.qb)={vdd*0} v(xcolumn10.xb12.q)={vdd*0} v(xcolumn10.xb12.qb)={vdd*1} v(xcolumn10.xb13.q)={vdd*1} v(xcolumn10.xb13.qb)={vdd*0} v(xcolumn10.xb14.q)={vdd*0} v(xcolumn10.xb14.qb)={vdd*1} v(xcolumn10.xb15.q)={vdd*1} v(xcolumn10.xb15.qb)={vdd*0}
.ic v(xcolumn11.xb0.q)={vdd*1} v(xcolumn11.xb0.qb)={vdd*0} v(xcolumn11.xb1.q)={vdd*0} v(xcolumn11.xb1.qb)={vdd*1} v(xcolumn11.xb2.q)={vdd*1} v(xcolumn11.xb2.qb)={vdd*0} v(xcolumn11.xb3.q)={vdd*0} v(xcolumn11.xb3.qb)={vdd*1} v(xcolumn11.xb4.q)={vdd*1} v(xcolumn11.xb4.qb)={vdd*0} v(xcolumn11.xb5.q)={vdd*0} v(xcolumn11.xb5.qb)={vdd*1} v(xcolumn11.xb6.q)={vdd*1} v(xcolumn11.xb6.qb)={vdd*0} v(xcolumn11.xb7.q)={vdd*0} v(xcolumn11.xb7.qb)={vdd*1} v(xcolumn11.xb8.q)={vdd*1} v(xcolumn11.xb8.qb)={vdd*0} v(xcolumn11.xb9.q)={vdd*0} v(xcolumn11.xb9.qb)={vdd*1} v(xcolumn11.xb10.q)={vdd*1} v(xcolumn11.xb10.qb)={vdd*0} v(xcolumn11.xb11.q)={vdd*0} v(xcolumn11.xb11.qb)={vdd*1} v(xcolumn11.xb12.q)={vdd*1} v(xcolumn11.xb12.qb)={vdd*0} v(xcolumn11.xb13.q)={vdd*0} v(xcolumn11.xb13.qb)={vdd*1} v(xcolumn11.xb14.q)={vdd*1} v(xcolumn11.xb14.qb)={vdd*0} v(xcolumn11.xb15.q)={vdd*0} v(xcolumn11.xb15.qb)={vdd*1}
.ic v(xcolumn12.xb0.q)={vdd*0} v(xcolumn12.xb0.qb)={vdd*1} v(xcolumn12.xb1.q)={vdd*1} v(xcolumn12.xb1.qb)={vdd*0} v(xcolumn12.xb2.q)={vdd*0} v(xcolumn12.xb2.qb)={vdd*1} v(xcolumn12.xb3.q)={vdd*1} v(xcolumn12.xb3.qb)={vdd*0} v(xcolumn12.xb4.q)={vdd*0} v(xcolumn12.xb4.qb)={vdd*1} v(xcolumn12.xb5.q)={vdd*1} v(xcolumn12.xb5.qb)={vdd*0} v(xcolumn12.xb6.q)={vdd*0} v(xcolumn12.xb6.qb)={vdd*1} v(xcolumn12.xb7.q)={vdd*1} v(xcolumn12.xb7.qb)={vdd*0} v(xcolumn12.xb8.q)={vdd*0} v(xcolumn12.xb8.qb)={vdd*1} v(xcolumn12.xb9.q)={vdd*1} v(xcolumn12.xb9.qb)={vdd*0} v(xcolumn12.xb10.q)={vdd*0} v(xcolumn12.xb10.qb)={vdd*1} v(xcolumn12.xb11.q)={vdd*1} v(xcolumn12.xb11.qb)={vdd*0} v(xcolumn12.xb12.q)={vdd*0} v(xcolumn12.xb12.qb)={vdd*1} v(xcolumn12.xb13.q)={vdd*1} v(xcolumn12.xb13.qb)={vdd*0} v(xcolumn12.xb14.q)={vdd*0} v(xcolumn12.xb14.qb)={vdd*1} v(xcolumn12.xb15.q)={vdd*1} v(xcolumn12.xb15.qb)={vdd*0}
.ic v(xcolumn13.xb0.q)={vdd*1} v(xcolumn13.xb0.qb)={vdd*0} v(xcolumn13.xb1.q)={vdd*0} v(xcolumn13.xb1.qb)={vdd*1} v(xcolumn13.xb2.q)={vdd*1} v(xcolumn13.xb2.qb)={vdd*0} v(xcolumn13.xb3.q)={vdd*0} v(xcolumn13.xb3.qb)={vdd*1} v(xcolumn13.xb4.q)={vdd*1} v(xcolumn13.xb4.qb)={vdd*0} v(xcolumn13.xb5.q)={vdd*0} v(xcolumn13.xb5.qb)={vdd*1} v(xcolumn13.xb6.q)={vdd*1} v(xcolumn13.xb6.qb)={vdd*0} v(xcolumn13.xb7.q)={vdd*0} v(xcolumn13.xb7.qb)={vdd*1} v(xcolumn13.xb8.q)={vdd*1} v(xcolumn13.xb8.qb)={vdd*0} v(xcolumn13.xb9.q)={vdd*0} v(xcolumn13.xb9.qb)={vdd*1} v(xcolumn13.xb10.q)={vdd*1} v(xcolumn13.xb10.qb)={vdd*0} v(xcolumn13.xb11.q)={vdd*0} v(xcolumn13.xb11.qb)={vdd*1} v(xcolumn13.xb12.q)={vdd*1} v(xcolumn13.xb12.qb)={vdd*0} v(xcolumn13.xb13.q)={vdd*0} v(xcolumn13.xb13.qb)={vdd*1} v(xcolumn13.xb14.q)={vdd*1} v(xcolumn13.xb14.qb)={vdd*0} v(xcolumn13.xb15.q)={vdd*0} v(xcolumn13.xb15.qb)={vdd*1}
.ic v(xcolumn14.xb0.q)={vdd*0} v(xcolumn14.xb0.qb)={vdd*1} v(xcolumn14.xb1.q)={vdd*1} v(xcolumn14.xb1.qb)={vdd*0} v(xcolumn14.xb2.q)={vdd*0} v(xcolumn14.xb2.qb)={vdd*1} v(xcolumn14.xb3.q)={vdd*1} v(xcolumn14.xb3.qb)={vdd*0} v(xcolumn14.xb4.q)={vdd*0} v(xcolumn14.xb4.qb)={vdd*1} v(xcolumn14.xb5.q)={vdd*1} v(xcolumn14.xb5.qb)={vdd*0} v(xcolumn14.xb6.q)={vdd*0} v(xcolumn14.xb6.qb)={vdd*1} v(xcolumn14.xb7.q)={vdd*1} v(xcolumn14.xb7.qb)={vdd*0} v(xcolumn14.xb8.q)={vdd*0} v(xcolumn14.xb8.qb)={vdd*1} v(xcolumn14.xb9.q)={vdd*1} v(xcolumn14.xb9.qb)={vdd*0} v(xcolumn14.xb10.q)={vdd*0} v(xcolumn14.xb10.qb)={vdd*1} v(xcolumn14.xb11.q)={vdd*1} v(xcolumn14.xb11.qb)={vdd*0} v(xcolumn14.xb12.q)={vdd*0} v(xcolumn14.xb12.qb)={vdd*1} v(xcolumn14.xb13.q)={vdd*1} v(xcolumn14.xb13.qb)={vdd*0} v(xcolumn14.xb14.q)={vdd*0} v(xcolumn14.xb14.qb)={vdd*1} v(xcolumn14.xb15.q)={vdd*1} v(xcolumn14.xb15.qb)={vdd*0}
.ic v(xcolumn15.xb0.q)={vdd*1} v(xcolumn15.xb0.qb)={vdd*0} v(xcolumn15.xb1.q)={vdd*0} v(xcolumn15.xb1.qb)={vdd*1} v(xcolumn15.xb2.q)={vdd*1} v(xcolumn15.xb2.qb)={vdd*0} v(xcolumn15.xb3.q)={vdd*0} v(xcolumn15.xb3.qb)={vdd*1} v(xcolumn15.xb4.q)={vdd*1} v(xcolumn15.xb4.qb)={vdd*0} v(xcolumn15.xb5.q)={vdd*0} v(xcolumn15.xb5.qb)={vdd*1} v(xcolumn15.xb6.q)={vdd*1} v(xcolumn15.xb6.qb)={vdd*0} v(xcolumn15.xb7.q)={vdd*0} v(xcolumn15.xb7.qb)={vdd*1} v(xcolumn15.xb8.q)={vdd*1} v(xcolumn15.xb8.qb)={vdd*0} v(xcolumn15.xb9.q)={vdd*0} v(xcolumn15.xb9.qb)={vdd*1} v(xcolumn15.xb10.q)={vdd*1} v(xcolumn15.xb10.qb)={vdd*0} v(xcolumn15.xb11.q)={vdd*0} v(xcolumn15.xb11.qb)={vdd*1} v(xcolumn15.xb12.q)={vdd*1} v(xcolumn15.xb12.qb)={vdd*0} v(xcolumn15.xb13.q)={vdd*0} v(xcolumn15.xb13.qb)={vdd*1} v(xcolumn15.xb14.q)={vdd*1} v(xcolumn15.xb14.qb)={vdd*0} v(xcolumn15.xb15.q)={vdd*0} v(xcolumn15.xb15.qb)={vdd*1}

.control
set num_threads=1
tran 5p 2.6n
let half = v(vdd)[0] / 2
meas tran t_wl trig v(wlen) val=$&half rise=1 targ v(wl15) val=$&half rise=1
let t_wl_ns = t_wl * 1e9
echo "t_wl_ns = $&t_wl_ns"
.endc

.end
