sram16x16 model: one short read of the whole macro on transistors

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}

* stimulus from tests/cases/model.seq
astimulus [rst_n en we test a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] stimulus
.model stimulus d_source(input_file="$ROOT/build/vectors/model.vec")

.include $ROOT/benches/macro.inc

.control
set num_threads=1
save clk tick row0 row1 row2 row3 rd wr done xcore.wlen xcore.sae
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
save xcore.wl5 xcore.wl10
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save xcore.bl{$bit} xcore.blb{$bit}
end
tran 500p 112n
set filetype=binary
write model_read.raw
.endc
.end
