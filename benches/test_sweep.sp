sram16x16 test_sweep: test mode, raw reads, forced sweep, read back

vdd vdd 0 {vdd}

* stimulus from tests/cases/test_sweep.seq
astimulus [rst_n en we test a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] stimulus
.model stimulus d_source(input_file="$ROOT/build/vectors/test_sweep.vec")

.include $ROOT/benches/macro.inc

.control
set num_threads=1
save clk done
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
* every cell's q, named as in the extracted core (xcol3_xb3_q for the schematic's xcol3.xb3.q)
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xcore.xcol{$column}_xb{$row}_q
  end
end
* reltol=3e-3 takes about two thirds of the default's time with the same stored levels and bit
* errors. reltol=1e-2 let written cells flip back as their wordline fell (see the design notes).
option reltol=3e-3
* Device bypass, as in benches/sweep.sp, whose comment gives what it saved and what it changed.
* This bench took 863 s of CPU with it at tt_27C_1v80 and 0 bit errors; on the same build it was
* not run without it. It keeps ngspice's trtol=1 for the reason given there.
option bypass=1
* The 2 ns print step lets the solver take 2 ns steps in the quiet part of each cycle, where
* 500 ps held it to a quarter of that: 12 % fewer accepted points, the same stored levels.
tran 2n 1700n

* stored bit of every cell at the end
let last = length(time) - 1
echo > stored.txt
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cell = v(xcore.xcol{$column}_xb{$row}_q)[last]
    echo "$column $row $&cell" >> stored.txt
  end
end

set filetype=binary
write test_sweep.raw clk done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
.endc
.end
