* flip_ctrl co-simulated in Icarus, each output through a kit hd buf_2 at transistor level
.include $ROOT/build/kit/hd_cells.sp

* clock into the logic
Actrl_clock [clk] [ctrl_clk] ctrl_threshold
.model ctrl_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* The controller's clock-to-output t_ctrl is the d_cosim output delay, counted from the clock
* event to the start of the bridge ramp. The buf_2 and its load come on top.
Actrl
+ [ctrl_clk rst_n en we test a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [tick_flop row3_flop row2_flop row1_flop row0_flop rd_flop wr_flop wb_flop inv_flop
+ load_dout_flop load_flip_flop wdata15_flop wdata14_flop wdata13_flop wdata12_flop wdata11_flop
+ wdata10_flop wdata9_flop wdata8_flop wdata7_flop wdata6_flop wdata5_flop wdata4_flop wdata3_flop
+ wdata2_flop wdata1_flop wdata0_flop done_flop]
+ ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/flip_ctrl"] delay={t_ctrl}

* flop levels
* The 50 ps edges stand for a flop output driving one buf_2 input.
Actrl_levels
+ [tick_flop row3_flop row2_flop row1_flop row0_flop rd_flop wr_flop wb_flop inv_flop
+ load_dout_flop load_flip_flop wdata15_flop wdata14_flop wdata13_flop wdata12_flop wdata11_flop
+ wdata10_flop wdata9_flop wdata8_flop wdata7_flop wdata6_flop wdata5_flop wdata4_flop wdata3_flop
+ wdata2_flop wdata1_flop wdata0_flop done_flop]
+ [tick_bridge row3_bridge row2_bridge row1_bridge row0_bridge rd_bridge wr_bridge wb_bridge
+ inv_bridge load_dout_bridge load_flip_bridge wdata15_bridge wdata14_bridge wdata13_bridge
+ wdata12_bridge wdata11_bridge wdata10_bridge wdata9_bridge wdata8_bridge wdata7_bridge
+ wdata6_bridge wdata5_bridge wdata4_bridge wdata3_bridge wdata2_bridge wdata1_bridge wdata0_bridge
+ done_bridge]
+ ctrl_levels
.model ctrl_levels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* output buffers
Xctrl_tick tick_bridge 0 0 vdd vdd tick sky130_fd_sc_hd__buf_2
Xctrl_row0 row0_bridge 0 0 vdd vdd row0 sky130_fd_sc_hd__buf_2
Xctrl_row1 row1_bridge 0 0 vdd vdd row1 sky130_fd_sc_hd__buf_2
Xctrl_row2 row2_bridge 0 0 vdd vdd row2 sky130_fd_sc_hd__buf_2
Xctrl_row3 row3_bridge 0 0 vdd vdd row3 sky130_fd_sc_hd__buf_2
Xctrl_rd rd_bridge 0 0 vdd vdd rd sky130_fd_sc_hd__buf_2
Xctrl_wr wr_bridge 0 0 vdd vdd wr sky130_fd_sc_hd__buf_2
Xctrl_wb wb_bridge 0 0 vdd vdd wb sky130_fd_sc_hd__buf_2
Xctrl_inv inv_bridge 0 0 vdd vdd inv sky130_fd_sc_hd__buf_2
Xctrl_load_dout load_dout_bridge 0 0 vdd vdd load_dout sky130_fd_sc_hd__buf_2
Xctrl_load_flip load_flip_bridge 0 0 vdd vdd load_flip sky130_fd_sc_hd__buf_2
Xctrl_wdata0 wdata0_bridge 0 0 vdd vdd wdata0 sky130_fd_sc_hd__buf_2
Xctrl_wdata1 wdata1_bridge 0 0 vdd vdd wdata1 sky130_fd_sc_hd__buf_2
Xctrl_wdata2 wdata2_bridge 0 0 vdd vdd wdata2 sky130_fd_sc_hd__buf_2
Xctrl_wdata3 wdata3_bridge 0 0 vdd vdd wdata3 sky130_fd_sc_hd__buf_2
Xctrl_wdata4 wdata4_bridge 0 0 vdd vdd wdata4 sky130_fd_sc_hd__buf_2
Xctrl_wdata5 wdata5_bridge 0 0 vdd vdd wdata5 sky130_fd_sc_hd__buf_2
Xctrl_wdata6 wdata6_bridge 0 0 vdd vdd wdata6 sky130_fd_sc_hd__buf_2
Xctrl_wdata7 wdata7_bridge 0 0 vdd vdd wdata7 sky130_fd_sc_hd__buf_2
Xctrl_wdata8 wdata8_bridge 0 0 vdd vdd wdata8 sky130_fd_sc_hd__buf_2
Xctrl_wdata9 wdata9_bridge 0 0 vdd vdd wdata9 sky130_fd_sc_hd__buf_2
Xctrl_wdata10 wdata10_bridge 0 0 vdd vdd wdata10 sky130_fd_sc_hd__buf_2
Xctrl_wdata11 wdata11_bridge 0 0 vdd vdd wdata11 sky130_fd_sc_hd__buf_2
Xctrl_wdata12 wdata12_bridge 0 0 vdd vdd wdata12 sky130_fd_sc_hd__buf_2
Xctrl_wdata13 wdata13_bridge 0 0 vdd vdd wdata13 sky130_fd_sc_hd__buf_2
Xctrl_wdata14 wdata14_bridge 0 0 vdd vdd wdata14 sky130_fd_sc_hd__buf_2
Xctrl_wdata15 wdata15_bridge 0 0 vdd vdd wdata15 sky130_fd_sc_hd__buf_2
Xctrl_done done_bridge 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
