sram16x16 power: core supply current, reads and writes alternating at 50 MHz

vdd vdd 0 {vdd}

* stimulus from tests/cases/power.seq
astimulus [rst_n en we test a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] stimulus
.model stimulus d_source(input_file="$ROOT/build/vectors/power.vec")

.include $ROOT/benches/macro.inc

.control
set num_threads=1
save clk vcore#branch
tran 500p 480n

* twenty whole cycles, edges 2 to 22
meas tran core_current avg i(vcore) from=50.05n to=450.05n
let idd = -core_current * 1e3
echo "idd_ma = $&idd"
.endc
.end
