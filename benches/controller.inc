* flip_ctrl as the core sees it: the logic co-simulated in Icarus, and every output from its own
* kit dfrtp_1 flop at transistor level, clocked through kit clock buffers
.include $ROOT/build/kit/hd_cells.sp

* clock tree
* The routed controller (the stock flow's clock tree synthesis) has 40 flops under a root
* clkbuf_16 and four leaf clkbuf_16 of 8 to 11 flops each. Here one root and one leaf clkbuf_16
* clock the 28 output flops: the same depth and cells, with a heavier leaf. The flow's
* clock_tree_depth row holds the routed tree to these two levels.
xclock_root clk 0 0 vdd vdd clock_trunk sky130_fd_sc_hd__clkbuf_16
* trunk wire, about 30 um at 0.15 fF/um
cclock_trunk clock_trunk 0 5f
xclock_leaf clock_trunk 0 0 vdd vdd flop_clk sky130_fd_sc_hd__clkbuf_16
* leaf wire, about 60 um
cclock_leaf flop_clk 0 9f

* logic
* The logic runs t_lead ahead of clk, so that each output's next value stands at its flop's D
* input when the tree's edge comes. Every macro input changes half a cycle before the edge, so
* the logic samples the same inputs as on clk itself.
.param t_lead=3n
vlogic_clock logic_clock 0 pulse(0 {vdd} {10n-t_lead} 100p 100p 9.9n 20n)
Actrl_clock [logic_clock] [ctrl_clk] ctrl_threshold
.model ctrl_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

Actrl
+ [ctrl_clk rst_n en we test a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [tick_next row3_next row2_next row1_next row0_next rd_next wr_next wb_next inv_next
+ load_dout_next load_flip_next wdata15_next wdata14_next wdata13_next wdata12_next wdata11_next
+ wdata10_next wdata9_next wdata8_next wdata7_next wdata6_next wdata5_next wdata4_next wdata3_next
+ wdata2_next wdata1_next wdata0_next done_next]
+ ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/flip_ctrl"] delay=100p

* next values and rst_n as levels
Actrl_levels [tick_next row3_next row2_next row1_next row0_next rd_next wr_next wb_next inv_next
+ load_dout_next load_flip_next wdata15_next wdata14_next wdata13_next wdata12_next wdata11_next
+ wdata10_next wdata9_next wdata8_next wdata7_next wdata6_next wdata5_next wdata4_next wdata3_next
+ wdata2_next wdata1_next wdata0_next done_next rst_n]
+ [tick_d row3_d row2_d row1_d row0_d rd_d wr_d wb_d inv_d load_dout_d load_flip_d wdata15_d
+ wdata14_d wdata13_d wdata12_d wdata11_d wdata10_d wdata9_d wdata8_d wdata7_d wdata6_d wdata5_d
+ wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d done_d reset_b]
+ ctrl_levels
.model ctrl_levels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* output flops
* The routed controller drives every output straight from a dfrtp_1 (sram.flow's
* unregistered_outputs row), reset by rst_n. Each reaches its core pin through about 3 fF of feed.
Xflop_tick flop_clk tick_d reset_b 0 0 vdd vdd tick sky130_fd_sc_hd__dfrtp_1
Xflop_row0 flop_clk row0_d reset_b 0 0 vdd vdd row0 sky130_fd_sc_hd__dfrtp_1
Xflop_row1 flop_clk row1_d reset_b 0 0 vdd vdd row1 sky130_fd_sc_hd__dfrtp_1
Xflop_row2 flop_clk row2_d reset_b 0 0 vdd vdd row2 sky130_fd_sc_hd__dfrtp_1
Xflop_row3 flop_clk row3_d reset_b 0 0 vdd vdd row3 sky130_fd_sc_hd__dfrtp_1
Xflop_rd flop_clk rd_d reset_b 0 0 vdd vdd rd sky130_fd_sc_hd__dfrtp_1
Xflop_wr flop_clk wr_d reset_b 0 0 vdd vdd wr sky130_fd_sc_hd__dfrtp_1
Xflop_wb flop_clk wb_d reset_b 0 0 vdd vdd wb sky130_fd_sc_hd__dfrtp_1
Xflop_inv flop_clk inv_d reset_b 0 0 vdd vdd inv sky130_fd_sc_hd__dfrtp_1
Xflop_load_dout flop_clk load_dout_d reset_b 0 0 vdd vdd load_dout sky130_fd_sc_hd__dfrtp_1
Xflop_load_flip flop_clk load_flip_d reset_b 0 0 vdd vdd load_flip sky130_fd_sc_hd__dfrtp_1
Xflop_wdata0 flop_clk wdata0_d reset_b 0 0 vdd vdd wdata0 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata1 flop_clk wdata1_d reset_b 0 0 vdd vdd wdata1 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata2 flop_clk wdata2_d reset_b 0 0 vdd vdd wdata2 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata3 flop_clk wdata3_d reset_b 0 0 vdd vdd wdata3 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata4 flop_clk wdata4_d reset_b 0 0 vdd vdd wdata4 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata5 flop_clk wdata5_d reset_b 0 0 vdd vdd wdata5 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata6 flop_clk wdata6_d reset_b 0 0 vdd vdd wdata6 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata7 flop_clk wdata7_d reset_b 0 0 vdd vdd wdata7 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata8 flop_clk wdata8_d reset_b 0 0 vdd vdd wdata8 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata9 flop_clk wdata9_d reset_b 0 0 vdd vdd wdata9 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata10 flop_clk wdata10_d reset_b 0 0 vdd vdd wdata10 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata11 flop_clk wdata11_d reset_b 0 0 vdd vdd wdata11 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata12 flop_clk wdata12_d reset_b 0 0 vdd vdd wdata12 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata13 flop_clk wdata13_d reset_b 0 0 vdd vdd wdata13 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata14 flop_clk wdata14_d reset_b 0 0 vdd vdd wdata14 sky130_fd_sc_hd__dfrtp_1
Xflop_wdata15 flop_clk wdata15_d reset_b 0 0 vdd vdd wdata15 sky130_fd_sc_hd__dfrtp_1
Xflop_done flop_clk done_d reset_b 0 0 vdd vdd done sky130_fd_sc_hd__dfrtp_1

cfeed_tick tick 0 3f
cfeed_row0 row0 0 3f
cfeed_row1 row1 0 3f
cfeed_row2 row2 0 3f
cfeed_row3 row3 0 3f
cfeed_rd rd 0 3f
cfeed_wr wr 0 3f
cfeed_wb wb 0 3f
cfeed_inv inv 0 3f
cfeed_load_dout load_dout 0 3f
cfeed_load_flip load_flip 0 3f
cfeed_wdata0 wdata0 0 3f
cfeed_wdata1 wdata1 0 3f
cfeed_wdata2 wdata2 0 3f
cfeed_wdata3 wdata3 0 3f
cfeed_wdata4 wdata4 0 3f
cfeed_wdata5 wdata5 0 3f
cfeed_wdata6 wdata6 0 3f
cfeed_wdata7 wdata7 0 3f
cfeed_wdata8 wdata8 0 3f
cfeed_wdata9 wdata9 0 3f
cfeed_wdata10 wdata10 0 3f
cfeed_wdata11 wdata11 0 3f
cfeed_wdata12 wdata12 0 3f
cfeed_wdata13 wdata13 0 3f
cfeed_wdata14 wdata14 0 3f
cfeed_wdata15 wdata15 0 3f

* done goes to the macro's pin: an hd buffer input and 10 fF, as each dout
xload_done done vdd 0 dout_load
