sram16x16 startup: core state after the supply ramp, controller held in reset

* supply from 0 V to its level in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* stimulus from tests/cases/startup.seq, rst_n low throughout
astimulus [rst_n en we test a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] stimulus
.model stimulus d_source(input_file="$ROOT/build/vectors/startup.vec")

.include $ROOT/benches/macro.inc

* the core's own source takes the same ramp
.param core_ramp=1

.control
set num_threads=1

save vdd xcore.wen xcore.pre_n
save xcore.wl0 xcore.wl1 xcore.wl2 xcore.wl3 xcore.wl4 xcore.wl5 xcore.wl6 xcore.wl7
save xcore.wl8 xcore.wl9 xcore.wl10 xcore.wl11 xcore.wl12 xcore.wl13 xcore.wl14 xcore.wl15

* With the co-simulated controller, an XSPICE device, in the circuit ngspice lowers the truncation
* error tolerance trtol from 7 to 1 unless xtrtol is set. Here it stays at 7: at tt_27C_1v80 and
* ss_n40C_1v62 this bench took 425 and 378 s against 573 and 529 s, settle 0 ns in all four, and
* every saved level after the ramp within 1.2 uV; in CI 2026-12-26b all five corners settled in
* 0 ns (design notes, Time step of the whole-macro benches). The sweeps lost cells at trtol=7 in the steps
* across a falling wordline; here the controller is held in reset, no wordline rises, and only
* settling is judged.
set xtrtol=7

* 1 ns steps are enough for a settling time judged against a 20 ns cycle
tran 1n 1080n
set filetype=binary
write startup.raw
.endc
.end
