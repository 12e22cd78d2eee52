* sram16x16 bench harness: clock, controller, core and pin loads

* KLU takes the macro's matrix in about 60 % of the Sparse solver's time, with the same figures
.options klu

* clock through a 50 ohm source
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50

* controller, co-simulated, through kit hd cells
.include controller.inc

* core on its own supply, so that its current can be read
* An ammeter in series with the bench supply left the operating point unsolved at ss_n40C_1v62,
* so the core keeps a source of its own. The startup bench sets core_ramp to 1 and ramps it.
.param core_ramp=0
vcore vdd_core 0 pwl(0 {vdd*(1-core_ramp)} 1u {vdd})
.include ../cells/sram16x16_core.sp
xcore tick row0 row1 row2 row3 rd wr wb inv load_dout load_flip
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_core 0 sram16x16_core

* dout loads: an hd buffer input and 10 fF each
.subckt dout_load pin vdd vss
xbuffer pin vss vss vdd vdd unused sky130_fd_sc_hd__buf_1
cpin pin vss 10f
.ends dout_load
xload0 dout0 vdd 0 dout_load
xload1 dout1 vdd 0 dout_load
xload2 dout2 vdd 0 dout_load
xload3 dout3 vdd 0 dout_load
xload4 dout4 vdd 0 dout_load
xload5 dout5 vdd 0 dout_load
xload6 dout6 vdd 0 dout_load
xload7 dout7 vdd 0 dout_load
xload8 dout8 vdd 0 dout_load
xload9 dout9 vdd 0 dout_load
xload10 dout10 vdd 0 dout_load
xload11 dout11 vdd 0 dout_load
xload12 dout12 vdd 0 dout_load
xload13 dout13 vdd 0 dout_load
xload14 dout14 vdd 0 dout_load
xload15 dout15 vdd 0 dout_load
