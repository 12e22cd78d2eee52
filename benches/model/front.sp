sram16x16 model: controller buffer, timing block, row decoder and replica into the array's loads

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/kit/hd_cells.sp
.include model_parameters.inc

vdd vdd 0 {vdd}

* tick from a flop edge through the kit buffer, as in the macro; a read on each edge
vtick_flop tick_flop 0 pwl(0 0 2n 0 2.05n {vdd} 22n {vdd} 22.05n 0)
xtick_buffer tick_flop 0 0 vdd vdd tick sky130_fd_sc_hd__buf_2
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

xtiming tick rd wr sae pre_n wlen wen rwl vdd 0 sram_timing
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

tran 5p 40n
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.2
let high = v(vdd)[0]*0.8
meas tran buffer_rise trig v(tick_flop) val=$&half rise=1 targ v(tick) val=$&half rise=1
meas tran buffer_fall trig v(tick_flop) val=$&half fall=1 targ v(tick) val=$&half fall=1
meas tran tick_wlen_rise trig v(tick) val=$&half rise=1 targ v(wlen) val=$&half rise=1
meas tran tick_wlen_fall trig v(tick) val=$&half fall=1 targ v(wlen) val=$&half rise=2
meas tran wlen_wl_rise trig v(wlen) val=$&half rise=1 targ v(wl0) val=$&half rise=1
meas tran wlen_wl_fall trig v(wlen) val=$&half rise=2 targ v(wl0) val=$&half rise=2
meas tran wlen_sae_rise trig v(wlen) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran wlen_sae_fall trig v(wlen) val=$&half rise=2 targ v(sae) val=$&half rise=2
meas tran sae_edge trig v(sae) val=$&low rise=1 targ v(sae) val=$&high rise=1
meas tran wordline_single trig v(wlen_long) val=$&half rise=1 targ v(single0) val=$&half rise=1
meas tran wordline_double trig v(wlen_long) val=$&half rise=1 targ v(double0) val=$&half rise=1
echo "buffer_rise = $&buffer_rise" > front.txt
echo "buffer_fall = $&buffer_fall" >> front.txt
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
