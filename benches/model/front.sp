sram16x16 model: controller clock-to-output, input buffers, timing block, row decoder and replica into the array's loads

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/kit/hd_cells.sp
.include model_parameters.inc

vdd vdd 0 {vdd}

* tick from the controller's clock tree and output flop, as in the macro's benches; a read on
* each edge
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rclk clk_source clk 50
xclock_root clk 0 0 vdd vdd clock_trunk sky130_fd_sc_hd__clkbuf_16
cclock_trunk clock_trunk 0 5f
xclock_leaf clock_trunk 0 0 vdd vdd flop_clk sky130_fd_sc_hd__clkbuf_16
cclock_leaf flop_clk 0 9f
vtick_next tick_next 0 pwl(0 {vdd} 12n {vdd} 12.05n 0)
xflop_tick flop_clk tick_next vdd 0 0 vdd vdd tick sky130_fd_sc_hd__dfrtp_1
cfeed_tick tick 0 3f

* the other 27 output flops on the leaf
xflop1 flop_clk 0 vdd 0 0 vdd vdd idle1 sky130_fd_sc_hd__dfrtp_1
xflop2 flop_clk 0 vdd 0 0 vdd vdd idle2 sky130_fd_sc_hd__dfrtp_1
xflop3 flop_clk 0 vdd 0 0 vdd vdd idle3 sky130_fd_sc_hd__dfrtp_1
xflop4 flop_clk 0 vdd 0 0 vdd vdd idle4 sky130_fd_sc_hd__dfrtp_1
xflop5 flop_clk 0 vdd 0 0 vdd vdd idle5 sky130_fd_sc_hd__dfrtp_1
xflop6 flop_clk 0 vdd 0 0 vdd vdd idle6 sky130_fd_sc_hd__dfrtp_1
xflop7 flop_clk 0 vdd 0 0 vdd vdd idle7 sky130_fd_sc_hd__dfrtp_1
xflop8 flop_clk 0 vdd 0 0 vdd vdd idle8 sky130_fd_sc_hd__dfrtp_1
xflop9 flop_clk 0 vdd 0 0 vdd vdd idle9 sky130_fd_sc_hd__dfrtp_1
xflop10 flop_clk 0 vdd 0 0 vdd vdd idle10 sky130_fd_sc_hd__dfrtp_1
xflop11 flop_clk 0 vdd 0 0 vdd vdd idle11 sky130_fd_sc_hd__dfrtp_1
xflop12 flop_clk 0 vdd 0 0 vdd vdd idle12 sky130_fd_sc_hd__dfrtp_1
xflop13 flop_clk 0 vdd 0 0 vdd vdd idle13 sky130_fd_sc_hd__dfrtp_1
xflop14 flop_clk 0 vdd 0 0 vdd vdd idle14 sky130_fd_sc_hd__dfrtp_1
xflop15 flop_clk 0 vdd 0 0 vdd vdd idle15 sky130_fd_sc_hd__dfrtp_1
xflop16 flop_clk 0 vdd 0 0 vdd vdd idle16 sky130_fd_sc_hd__dfrtp_1
xflop17 flop_clk 0 vdd 0 0 vdd vdd idle17 sky130_fd_sc_hd__dfrtp_1
xflop18 flop_clk 0 vdd 0 0 vdd vdd idle18 sky130_fd_sc_hd__dfrtp_1
xflop19 flop_clk 0 vdd 0 0 vdd vdd idle19 sky130_fd_sc_hd__dfrtp_1
xflop20 flop_clk 0 vdd 0 0 vdd vdd idle20 sky130_fd_sc_hd__dfrtp_1
xflop21 flop_clk 0 vdd 0 0 vdd vdd idle21 sky130_fd_sc_hd__dfrtp_1
xflop22 flop_clk 0 vdd 0 0 vdd vdd idle22 sky130_fd_sc_hd__dfrtp_1
xflop23 flop_clk 0 vdd 0 0 vdd vdd idle23 sky130_fd_sc_hd__dfrtp_1
xflop24 flop_clk 0 vdd 0 0 vdd vdd idle24 sky130_fd_sc_hd__dfrtp_1
xflop25 flop_clk 0 vdd 0 0 vdd vdd idle25 sky130_fd_sc_hd__dfrtp_1
xflop26 flop_clk 0 vdd 0 0 vdd vdd idle26 sky130_fd_sc_hd__dfrtp_1
xflop27 flop_clk 0 vdd 0 0 vdd vdd idle27 sky130_fd_sc_hd__dfrtp_1

* the core's input buffer and tick delay
xin_tick tick tick_b vdd 0 sram_ctrl_buf
xtick_late1 tick_b tick_late1 vdd 0 sram_ctrl_buf
xtick_late2 tick_late1 tick_late2 vdd 0 sram_ctrl_buf
xtick_late3 tick_late2 tick_late3 vdd 0 sram_ctrl_buf
vrd rd_source 0 {vdd}
rrd rd_source rd 1k
vwr wr_source 0 0
rwr wr_source wr 1k

* row 0
vaddress address_source 0 0
ra0 address_source a0 1k
ra1 address_source a1 1k
ra2 address_source a2 1k
ra3 address_source a3 1k

xtiming tick_late3 rd wr sae pre_n wlen wen rwl vdd 0 sram_timing
xrowdec a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 sram_rowdec
xreplica rwl pre_n sae vdd 0 sram_replica

* the 16 columns, as the charge each pin took in one extracted column, and the core's feeds
cwl0 wl0 0 {c_wordline}
cwl1 wl1 0 {c_wordline}
cwl2 wl2 0 {c_wordline}
cwl3 wl3 0 {c_wordline}
cwl4 wl4 0 {c_wordline}
cwl5 wl5 0 {c_wordline}
cwl6 wl6 0 {c_wordline}
cwl7 wl7 0 {c_wordline}
cwl8 wl8 0 {c_wordline}
cwl9 wl9 0 {c_wordline}
cwl10 wl10 0 {c_wordline}
cwl11 wl11 0 {c_wordline}
cwl12 wl12 0 {c_wordline}
cwl13 wl13 0 {c_wordline}
cwl14 wl14 0 {c_wordline}
cwl15 wl15 0 {c_wordline}
csae sae 0 {c_sae}
cpre_n pre_n 0 {c_pre_n}
cwen wen 0 {c_wen}

* two more decoders on a long wlen pulse with its measured edge, one wordline at the array's
* load and one at twice that, for the driver's resistance
* The edge is fixed, because only the difference between the two is used.
.param wlen_ramp=100p
vwlen_long wlen_long 0 pwl(0 0 2n 0 {2n+wlen_ramp} {vdd} 7n {vdd} {7n+wlen_ramp} 0)
xrowdec_single address_source address_source address_source address_source wlen_long
+ single0 single1 single2 single3 single4 single5 single6 single7 single8 single9 single10 single11
+ single12 single13 single14 single15 vdd 0 sram_rowdec
xrowdec_double address_source address_source address_source address_source wlen_long
+ double0 double1 double2 double3 double4 double5 double6 double7 double8 double9 double10 double11
+ double12 double13 double14 double15 vdd 0 sram_rowdec
csingle single0 0 {c_wordline}
cdouble double0 0 {2*c_wordline}

.control
set num_threads=1
option klu

* Steps of at most 10 ps: at tt_27C_1v80 every figure of this deck came within 1.2 ps (0.2 %) of
* those with 5 ps steps, in 130 s of analysis against 224 s; 20 ps moved tick to wlen by 6 ps and
* 50 ps by 34 ps (design notes, Time step of the whole-macro benches).
tran 5p 40n 0 10p
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.2
let high = v(vdd)[0]*0.8
meas tran clock_tick_rise trig v(clk) val=$&half rise=1 targ v(tick) val=$&half rise=1
meas tran clock_tick_fall trig v(clk) val=$&half rise=2 targ v(tick) val=$&half fall=1
meas tran tick_wlen_rise trig v(tick) val=$&half rise=1 targ v(wlen) val=$&half rise=1
meas tran tick_wlen_fall trig v(tick) val=$&half fall=1 targ v(wlen) val=$&half rise=2
meas tran wlen_wl_rise trig v(wlen) val=$&half rise=1 targ v(wl0) val=$&half rise=1
meas tran wlen_wl_fall trig v(wlen) val=$&half rise=2 targ v(wl0) val=$&half rise=2
meas tran wlen_sae_rise trig v(wlen) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran wlen_sae_fall trig v(wlen) val=$&half rise=2 targ v(sae) val=$&half rise=2
meas tran sae_edge trig v(sae) val=$&low rise=1 targ v(sae) val=$&high rise=1
meas tran wordline_single trig v(wlen_long) val=$&half rise=1 targ v(single0) val=$&half rise=1
meas tran wordline_double trig v(wlen_long) val=$&half rise=1 targ v(double0) val=$&half rise=1
echo "clock_tick_rise = $&clock_tick_rise" > front.txt
echo "clock_tick_fall = $&clock_tick_fall" >> front.txt
echo "tick_wlen_rise = $&tick_wlen_rise" >> front.txt
echo "tick_wlen_fall = $&tick_wlen_fall" >> front.txt
echo "wlen_wl_rise = $&wlen_wl_rise" >> front.txt
echo "wlen_wl_fall = $&wlen_wl_fall" >> front.txt
echo "wlen_sae_rise = $&wlen_sae_rise" >> front.txt
echo "wlen_sae_fall = $&wlen_sae_fall" >> front.txt
echo "sae_rise_2080 = $&sae_edge" >> front.txt
echo "wordline_single = $&wordline_single" >> front.txt
echo "wordline_double = $&wordline_double" >> front.txt
.endc
.end
