sram16x16 read: clock to dout, bitline split and stage times

vdd vdd 0 {vdd}

* stimulus from tests/cases/read.seq
astimulus [rst_n en we test a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] stimulus
.model stimulus d_source(input_file="$ROOT/build/vectors/read.vec")

.include $ROOT/benches/macro.inc

.control
set num_threads=1
save clk flop_clk tick row0 row1 row2 row3 rd wr wb inv done xcore.wlen xcore.sae
save wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
foreach line low0 low1 low2 low3 high0 high1 high2 high3
  save xcore.xrowdec.{$line} xcore.xrowdec_{$line}
end
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
save xcore.wl0 xcore.wl1 xcore.wl2 xcore.wl3 xcore.wl4 xcore.wl5 xcore.wl6 xcore.wl7
save xcore.wl8 xcore.wl9 xcore.wl10 xcore.wl11 xcore.wl12 xcore.wl13 xcore.wl14 xcore.wl15
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save xcore.bl{$bit} xcore.blb{$bit}
  save xcore.xcol{$bit}.raw xcore.xcol{$bit}.raw_n xcore.xcol{$bit}_raw xcore.xcol{$bit}_raw_n
  save xcore.xcol{$bit}.xdout.open xcore.xcol{$bit}.xdout_open xcore.xcol{$bit}.xwd.load xcore.xcol{$bit}.xwd_load
  save xcore.xcol{$bit}_xdout_open xcore.xcol{$bit}_xwd_load
end

* cells of the written words, for the write window ratio
* The schematic column names a cell node xb3.q, the extracted column xb3_q and the extracted core
* xcol3_xb3_q. All are asked for, and ngspice saves the one that exists. A word that
* tests/cases/read.seq starts to write must be added to the rows here, or the measurement stops on
* the missing node.
save xcore.wen
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach row 0 1 2 3 5 6 10 15
    save xcore.xcol{$column}.xb{$row}.q xcore.xcol{$column}.xb{$row}_q xcore.xcol{$column}_xb{$row}_q
  end
end

tran 500p 540n
set filetype=binary
write read.raw
.endc
.end
