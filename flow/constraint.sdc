# flip_ctrl at 50 MHz, timed from the macro's clk pin

create_clock -name clk -period 20 [get_ports clk]
set_input_transition 0.1 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# macro inputs
# The benches change every input half a cycle before the edge. The minimum of 0 stands for a
# driving flop on the same clock edge with no clock-to-output at all.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 10 $inputs
set_input_delay -clock clk -min 0 $inputs

# Outputs into the core have no output delay. The core takes them on edges of tick, not of clk,
# so sram.flow reports each clock-to-output and holds it against the benches' t_ctrl and tick.

# core input loads
# Charge into each pin of the extracted core on a 1 ns ramp at tt_27C_1v80 (benches/core_pins.sp),
# plus 3 fF of feed from the controller to the core.
# tick and row: the core's input buffers, 3.75 fF
set_load 0.007 [get_ports {tick row[*]}]
# rd: inverter and the replica wordline pass gate, 10.1 fF
set_load 0.013 [get_ports rd]
# wr: write-enable NAND, 12.5 fF
set_load 0.016 [get_ports wr]
# wb, inv, load_dout, load_flip: sram_ctrl_buf input and its feed, 5.9 fF
set_load 0.009 [get_ports {wb inv load_dout load_flip}]
# wdata: a column's data select from its pin on the bottom edge, 2.9 fF
set_load 0.006 [get_ports {wdata[*]}]
# done: macro pin, an hd buffer input and 10 fF as on dout
set_load 0.012 [get_ports done]
