sram16x16 model: one column's sense amplifier and output stage against the bitline split

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/kit/hd_cells.sp
.include model_parameters.inc

vdd vdd 0 {vdd}

* Five senses 4 ns apart: a large split sets dout high, then split_small pulls it low and back
* high, then split_large does the same. sae is a ramp with the sae driver's measured edge.
.param sae_ramp={sae_rise_2080/0.6}
vbl bl_source 0 pwl(0 {vdd} 4n {vdd} 4.1n {vdd-split_small} 7.5n {vdd-split_small} 7.6n {vdd}
+ 12n {vdd} 12.1n {vdd-split_large} 15.5n {vdd-split_large} 15.6n {vdd})
rbl bl_source bl 100
vblb blb_source 0 pwl(0 {vdd} 0.1n {vdd-0.5} 3.5n {vdd-0.5} 3.6n {vdd} 8n {vdd} 8.1n {vdd-split_small}
+ 11.5n {vdd-split_small} 11.6n {vdd} 16n {vdd} 16.1n {vdd-split_large} 19.5n {vdd-split_large} 19.6n {vdd})
rblb blb_source blb 100
vsae sae_source 0 pwl(0 0 1n 0 {1n+sae_ramp} {vdd} 3n {vdd} 3.1n 0
+ 5n 0 {5n+sae_ramp} {vdd} 7n {vdd} 7.1n 0 9n 0 {9n+sae_ramp} {vdd} 11n {vdd} 11.1n 0
+ 13n 0 {13n+sae_ramp} {vdd} 15n {vdd} 15.1n 0 17n 0 {17n+sae_ramp} {vdd} 19n {vdd} 19.1n 0)
rsae sae_source sae 50

* precharge and write driver off, dout latch open to the strobe
vpre_n pre_n 0 {vdd}
vwen wen 0 0
vwb wb 0 0
vwdata wdata 0 0
vinv inv 0 0
vload_dout load_dout 0 {vdd}
vload_flip load_flip 0 0

xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb pre_n wen wb wdata sae inv load_dout load_flip dout
+ vdd 0 sram_column
xdout_load dout 0 0 vdd vdd dout_buffer sky130_fd_sc_hd__buf_1
cdout dout 0 10f

.control
set num_threads=1
option klu
tran 10p 20n
let half = v(vdd)[0]/2
meas tran small_fall trig v(sae) val=$&half rise=1 td=4.5n targ v(dout) val=$&half cross=1 td=4.5n
meas tran small_rise trig v(sae) val=$&half rise=1 td=8.5n targ v(dout) val=$&half cross=1 td=8.5n
meas tran large_fall trig v(sae) val=$&half rise=1 td=12.5n targ v(dout) val=$&half cross=1 td=12.5n
meas tran large_rise trig v(sae) val=$&half rise=1 td=16.5n targ v(dout) val=$&half cross=1 td=16.5n
meas tran dout_set find v(dout) at=3.5n
meas tran dout_small_fall find v(dout) at=7.5n
meas tran dout_small_rise find v(dout) at=11.5n
meas tran dout_large_fall find v(dout) at=15.5n
meas tran dout_large_rise find v(dout) at=19.5n
echo "sense_small_fall = $&small_fall" > column_sense.txt
echo "sense_small_rise = $&small_rise" >> column_sense.txt
echo "sense_large_fall = $&large_fall" >> column_sense.txt
echo "sense_large_rise = $&large_rise" >> column_sense.txt
echo "dout_set = $&dout_set" >> column_sense.txt
echo "dout_small_fall = $&dout_small_fall" >> column_sense.txt
echo "dout_small_rise = $&dout_small_rise" >> column_sense.txt
echo "dout_large_fall = $&dout_large_fall" >> column_sense.txt
echo "dout_large_rise = $&dout_large_rise" >> column_sense.txt
.endc
.end
