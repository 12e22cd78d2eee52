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
# Gate at 1.4 fF/um of width (the hd inv_1 input) plus a 20 um feed at 0.13 fF/um (2.6 fF).
# tick: timing block inverters, 2.5 um at L 0.15, 1.7 um at 0.2 and 0.4 um at 0.3
set_load 0.010 [get_ports tick]
# row: address inverter and two predecode NANDs, 9.9 um
set_load 0.016 [get_ports {row[*]}]
# rd: inverter and the replica wordline pass gate, 4.5 um
set_load 0.009 [get_ports rd]
# wr: write-enable NAND, 5 um
set_load 0.010 [get_ports wr]
# wb, inv, load_dout, load_flip: sram_ctrl_buf input, 2.25 um
set_load 0.006 [get_ports {wb inv load_dout load_flip}]
# wdata: data-select diffusion and 1.4 fF of extracted column wire
set_load 0.005 [get_ports {wdata[*]}]
# done: macro pin, an hd buffer input and 10 fF as on dout
set_load 0.012 [get_ports done]
