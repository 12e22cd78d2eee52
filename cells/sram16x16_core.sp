* sram16x16_core: typed out by scripts/gen_core.py, do not edit by hand
.subckt sram16x16_core tick row0 row1 row2 row3 rd wr wb inv load_dout load_flip wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss

* input buffers, and three tick delay stages that cover the decoder's buffer and predecode
xin_tick tick tick_b vdd vss sram_ctrl_buf
xin_row0 row0 row0_b vdd vss sram_ctrl_buf
xin_row1 row1 row1_b vdd vss sram_ctrl_buf
xin_row2 row2 row2_b vdd vss sram_ctrl_buf
xin_row3 row3 row3_b vdd vss sram_ctrl_buf
xtick_late1 tick_b tick_late1 vdd vss sram_ctrl_buf
xtick_late2 tick_late1 tick_late2 vdd vss sram_ctrl_buf
xtick_late3 tick_late2 tick_late3 vdd vss sram_ctrl_buf

* timing, decoder, replica
xtiming tick_late3 rd wr sae pre_n wlen wen rwl vdd vss sram_timing
xrowdec row0_b row1_b row2_b row3_b wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss sram_rowdec
xreplica rwl pre_n sae vdd vss sram_replica

* control buffers
xbuf_wb wb wb_b vdd vss sram_ctrl_buf
xbuf_inv inv inv_b vdd vss sram_ctrl_buf
xbuf_load_dout load_dout load_dout_b vdd vss sram_ctrl_buf
xbuf_load_flip load_flip load_flip_b vdd vss sram_ctrl_buf

* columns
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 pre_n wen wb_b wdata0 sae inv_b load_dout_b load_flip_b dout0 vdd vss sram_column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl1 blb1 pre_n wen wb_b wdata1 sae inv_b load_dout_b load_flip_b dout1 vdd vss sram_column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl2 blb2 pre_n wen wb_b wdata2 sae inv_b load_dout_b load_flip_b dout2 vdd vss sram_column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl3 blb3 pre_n wen wb_b wdata3 sae inv_b load_dout_b load_flip_b dout3 vdd vss sram_column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl4 blb4 pre_n wen wb_b wdata4 sae inv_b load_dout_b load_flip_b dout4 vdd vss sram_column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl5 blb5 pre_n wen wb_b wdata5 sae inv_b load_dout_b load_flip_b dout5 vdd vss sram_column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl6 blb6 pre_n wen wb_b wdata6 sae inv_b load_dout_b load_flip_b dout6 vdd vss sram_column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl7 blb7 pre_n wen wb_b wdata7 sae inv_b load_dout_b load_flip_b dout7 vdd vss sram_column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl8 blb8 pre_n wen wb_b wdata8 sae inv_b load_dout_b load_flip_b dout8 vdd vss sram_column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl9 blb9 pre_n wen wb_b wdata9 sae inv_b load_dout_b load_flip_b dout9 vdd vss sram_column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl10 blb10 pre_n wen wb_b wdata10 sae inv_b load_dout_b load_flip_b dout10 vdd vss sram_column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl11 blb11 pre_n wen wb_b wdata11 sae inv_b load_dout_b load_flip_b dout11 vdd vss sram_column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl12 blb12 pre_n wen wb_b wdata12 sae inv_b load_dout_b load_flip_b dout12 vdd vss sram_column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl13 blb13 pre_n wen wb_b wdata13 sae inv_b load_dout_b load_flip_b dout13 vdd vss sram_column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl14 blb14 pre_n wen wb_b wdata14 sae inv_b load_dout_b load_flip_b dout14 vdd vss sram_column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl15 blb15 pre_n wen wb_b wdata15 sae inv_b load_dout_b load_flip_b dout15 vdd vss sram_column
.ends sram16x16_core
