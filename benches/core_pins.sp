sram16x16_core pin loads: charge into each input on a 1 ns ramp, the others held low

vdd vdd 0 {vdd}
vcore vdd_core 0 pwl(0 0 100n {vdd})

* inputs low, then ramped one at a time, 5 ns apart
vpin_tick tick 0 pwl(0 0 160n 0 161n {vdd})
vpin_row0 row0 0 pwl(0 0 165n 0 166n {vdd})
vpin_row1 row1 0 pwl(0 0 170n 0 171n {vdd})
vpin_row2 row2 0 pwl(0 0 175n 0 176n {vdd})
vpin_row3 row3 0 pwl(0 0 180n 0 181n {vdd})
vpin_rd rd 0 pwl(0 0 185n 0 186n {vdd})
vpin_wr wr 0 pwl(0 0 190n 0 191n {vdd})
vpin_wb wb 0 pwl(0 0 195n 0 196n {vdd})
vpin_inv inv 0 pwl(0 0 200n 0 201n {vdd})
vpin_load_dout load_dout 0 pwl(0 0 205n 0 206n {vdd})
vpin_load_flip load_flip 0 pwl(0 0 210n 0 211n {vdd})
vpin_wdata0 wdata0 0 pwl(0 0 215n 0 216n {vdd})
vpin_wdata15 wdata15 0 pwl(0 0 220n 0 221n {vdd})
vpin_wdata1 wdata1 0 0
vpin_wdata2 wdata2 0 0
vpin_wdata3 wdata3 0 0
vpin_wdata4 wdata4 0 0
vpin_wdata5 wdata5 0 0
vpin_wdata6 wdata6 0 0
vpin_wdata7 wdata7 0 0
vpin_wdata8 wdata8 0 0
vpin_wdata9 wdata9 0 0
vpin_wdata10 wdata10 0 0
vpin_wdata11 wdata11 0 0
vpin_wdata12 wdata12 0 0
vpin_wdata13 wdata13 0 0
vpin_wdata14 wdata14 0 0

xcore tick row0 row1 row2 row3 rd wr wb inv load_dout load_flip
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_core 0 sram16x16_core

cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cdout8 dout8 0 10f
cdout9 dout9 0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f

.options klu

.control
set num_threads=1
save vdd vpin_tick#branch vpin_row0#branch vpin_row1#branch vpin_row2#branch vpin_row3#branch vpin_rd#branch vpin_wr#branch vpin_wb#branch vpin_inv#branch vpin_load_dout#branch vpin_load_flip#branch vpin_wdata0#branch vpin_wdata15#branch
tran 0.1n 225n
meas tran supply find v(vdd) at=100n
meas tran charge_tick integ i(vpin_tick) from=160n to=164n
let load_tick = -charge_tick / supply * 1e15
echo "cin_tick_ff = $&load_tick"
meas tran charge_row0 integ i(vpin_row0) from=165n to=169n
let load_row0 = -charge_row0 / supply * 1e15
echo "cin_row0_ff = $&load_row0"
meas tran charge_row1 integ i(vpin_row1) from=170n to=174n
let load_row1 = -charge_row1 / supply * 1e15
echo "cin_row1_ff = $&load_row1"
meas tran charge_row2 integ i(vpin_row2) from=175n to=179n
let load_row2 = -charge_row2 / supply * 1e15
echo "cin_row2_ff = $&load_row2"
meas tran charge_row3 integ i(vpin_row3) from=180n to=184n
let load_row3 = -charge_row3 / supply * 1e15
echo "cin_row3_ff = $&load_row3"
meas tran charge_rd integ i(vpin_rd) from=185n to=189n
let load_rd = -charge_rd / supply * 1e15
echo "cin_rd_ff = $&load_rd"
meas tran charge_wr integ i(vpin_wr) from=190n to=194n
let load_wr = -charge_wr / supply * 1e15
echo "cin_wr_ff = $&load_wr"
meas tran charge_wb integ i(vpin_wb) from=195n to=199n
let load_wb = -charge_wb / supply * 1e15
echo "cin_wb_ff = $&load_wb"
meas tran charge_inv integ i(vpin_inv) from=200n to=204n
let load_inv = -charge_inv / supply * 1e15
echo "cin_inv_ff = $&load_inv"
meas tran charge_load_dout integ i(vpin_load_dout) from=205n to=209n
let load_load_dout = -charge_load_dout / supply * 1e15
echo "cin_load_dout_ff = $&load_load_dout"
meas tran charge_load_flip integ i(vpin_load_flip) from=210n to=214n
let load_load_flip = -charge_load_flip / supply * 1e15
echo "cin_load_flip_ff = $&load_load_flip"
meas tran charge_wdata0 integ i(vpin_wdata0) from=215n to=219n
let load_wdata0 = -charge_wdata0 / supply * 1e15
echo "cin_wdata0_ff = $&load_wdata0"
meas tran charge_wdata15 integ i(vpin_wdata15) from=220n to=224n
let load_wdata15 = -charge_wdata15 / supply * 1e15
echo "cin_wdata15_ff = $&load_wdata15"

* the address inputs and tick, the largest load and the spread
let address_max = load_tick
let address_min = load_tick
foreach pin row0 row1 row2 row3
  if load_$pin > address_max
    let address_max = load_$pin
  end
  if load_$pin < address_min
    let address_min = load_$pin
  end
end
let address_spread = address_max - address_min
echo "cin_address_max_ff = $&address_max"
echo "cin_address_spread_ff = $&address_spread"
.endc
.end
