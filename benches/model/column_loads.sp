sram16x16 model: one column's pin loads, read current and bitline capacitance

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/kit/hd_cells.sp

vdd vdd 0 {vdd}

* bitlines forced through 100 ohm, currents read at their sources
* row 0 written to 0 on bl, read current at bl = vdd and vdd/2, then a 200 mV step on bl alone
vbl bl_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.5n 0 3.6n {vdd} 6.5n {vdd} 6.6n {vdd/2} 7.9n {vdd/2} 8n {vdd}
+ 10n {vdd} 10.1n {vdd-0.2} 12n {vdd-0.2} 12.1n {vdd})
rbl bl_source bl 100
vblb blb_source 0 {vdd}
rblb blb_source blb 100

* row 0 for the write and the read, row 1 for its gate load
vwl0 wl0 0 pwl(0 0 1.5n 0 1.6n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 8.5n {vdd} 8.6n 0)
vwl1 wl1 0 pwl(0 0 13n 0 13.1n {vdd} 14n {vdd} 14.1n 0)

* controls, each ramped once while the charge into it is read
vsae sae 0 pwl(0 0 15n 0 15.1n {vdd} 16n {vdd} 16.1n 0)
vpre_n pre_n 0 pwl(0 0 0.5n 0 0.6n {vdd} 17n {vdd} 17.1n 0 18n 0 18.1n {vdd})
vwen wen 0 pwl(0 0 19n 0 19.1n {vdd} 20n {vdd} 20.1n 0)
vwb wb 0 0
vwdata wdata 0 0
vinv inv 0 0
vload_dout load_dout 0 0
vload_flip load_flip 0 0

xcolumn wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb pre_n wen wb wdata sae inv load_dout load_flip dout
+ vdd 0 sram_column
xdout_load dout 0 0 vdd vdd dout_buffer sky130_fd_sc_hd__buf_1
cdout dout 0 10f

.control
set num_threads=1
option klu
tran 10p 21n
meas tran i_bl_full find i(vbl) at=6.4n
meas tran i_bl_half find i(vbl) at=7.8n
meas tran q_bl integ i(vbl) from=9.9n to=11.9n
meas tran q_wl integ i(vwl1) from=12.9n to=13.9n
meas tran q_sae integ i(vsae) from=14.9n to=15.9n
meas tran q_pre_n integ i(vpre_n) from=16.9n to=17.9n
meas tran q_wen integ i(vwen) from=18.9n to=19.9n
echo "i_cell_full = $&i_bl_full" > column_loads.txt
echo "i_cell_half = $&i_bl_half" >> column_loads.txt
echo "q_bitline = $&q_bl" >> column_loads.txt
echo "q_wordline = $&q_wl" >> column_loads.txt
echo "q_sae = $&q_sae" >> column_loads.txt
echo "q_pre_n = $&q_pre_n" >> column_loads.txt
echo "q_wen = $&q_wen" >> column_loads.txt
.endc
.end
