sram16x16 model: controller buffer, timing block, row decoder and replica into the array's loads

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/kit/hd_cells.sp
.include model_parameters.inc

vdd vdd 0 {vdd}
.param wire_scale=1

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
cwl0 wl0 0 {c_wordline*wordline_scale}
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

.control
set num_threads=1
option klu

* the array's wordline load, then twice that on wl0 for the driver's resistance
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
echo "buffer_rise = $&buffer_rise" > front.txt
echo "buffer_fall = $&buffer_fall" >> front.txt
echo "tick_wlen_rise = $&tick_wlen_rise" >> front.txt
echo "tick_wlen_fall = $&tick_wlen_fall" >> front.txt
echo "wlen_wl_rise = $&wlen_wl_rise" >> front.txt
echo "wlen_wl_fall = $&wlen_wl_fall" >> front.txt
echo "wlen_sae_rise = $&wlen_sae_rise" >> front.txt
echo "wlen_sae_fall = $&wlen_sae_fall" >> front.txt
echo "sae_rise_2080 = $&sae_edge" >> front.txt

alterparam wordline_scale=2
reset
tran 5p 10n
let half = v(vdd)[0]/2
meas tran wlen_wl_double trig v(wlen) val=$&half rise=1 targ v(wl0) val=$&half rise=1
echo "wlen_wl_double = $&wlen_wl_double" >> front.txt
.endc
.end
