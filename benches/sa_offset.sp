* sram16x16 sense amplifier offset, column with its wordlines low

Vdd vdd 0 {vdd}
Vss vss 0 0

* bitlines from sources through 2 kohm, common mode 50 mV below vdd as at a 100 mV split
.param diff=0
Vbl bl_source 0 {vdd - 0.05 + diff/2}
Vblb blb_source 0 {vdd - 0.05 - diff/2}
Rbl bl_source bl 2k
Rblb blb_source blb 2k

* sae through the replica's last two stages
* Cother stands for the other 15 columns, each 6.1 fF of tail and reset gates and 8.5 fF of extracted wiring
Vsae sae_source 0 pwl(0 0 1n 0 1.1n {vdd})
Xsae_p1 sae_mid sae_source vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsae_n1 sae_mid sae_source vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsae_p2 sae sae_mid vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xsae_n2 sae sae_mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cother sae vss 220f

* column idle: precharge off, no write, every wordline low
xcolumn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl blb vdd vss vss vss sae vss vdd vss dout vdd vss sram_column
Cdout dout vss 12f

* every latch starts in a set state, half the cells at 1, so none settles from metastability during a decision
.ic v(xcolumn.xb0.q)={vdd*0} v(xcolumn.xb0.qb)={vdd*1} v(xcolumn.xb1.q)={vdd*1} v(xcolumn.xb1.qb)={vdd*0} v(xcolumn.xb2.q)={vdd*0} v(xcolumn.xb2.qb)={vdd*1} v(xcolumn.xb3.q)={vdd*1} v(xcolumn.xb3.qb)={vdd*0} v(xcolumn.xb4.q)={vdd*0} v(xcolumn.xb4.qb)={vdd*1} v(xcolumn.xb5.q)={vdd*1} v(xcolumn.xb5.qb)={vdd*0} v(xcolumn.xb6.q)={vdd*0} v(xcolumn.xb6.qb)={vdd*1} v(xcolumn.xb7.q)={vdd*1} v(xcolumn.xb7.qb)={vdd*0}
.ic v(xcolumn.xb8.q)={vdd*0} v(xcolumn.xb8.qb)={vdd*1} v(xcolumn.xb9.q)={vdd*1} v(xcolumn.xb9.qb)={vdd*0} v(xcolumn.xb10.q)={vdd*0} v(xcolumn.xb10.qb)={vdd*1} v(xcolumn.xb11.q)={vdd*1} v(xcolumn.xb11.qb)={vdd*0} v(xcolumn.xb12.q)={vdd*0} v(xcolumn.xb12.qb)={vdd*1} v(xcolumn.xb13.q)={vdd*1} v(xcolumn.xb13.qb)={vdd*0} v(xcolumn.xb14.q)={vdd*0} v(xcolumn.xb14.qb)={vdd*1} v(xcolumn.xb15.q)={vdd*1} v(xcolumn.xb15.qb)={vdd*0}
.ic v(xcolumn.raw)=0 v(xcolumn.raw_n)={vdd} v(xcolumn.xwd.flip)=0 v(xcolumn.xdout.held)=0

.save v(xcolumn.raw) v(xcolumn.raw_n)

.control
set num_threads=1

* every vector is made before the first run, so that destroy all keeps it
* The search spans +-200 mV, so that a badly matched latch still gives a figure.
let low = -0.2
let high = 0.2
let middle = 0
let last = 0
let at_low = 0
let at_high = 0
let decision = 0
let step = 0
let offset = 0

* Each decision is read 3.9 ns after sae. With 1.4 ns the latch had not resolved the last steps
* of the search at ss_n40C_1v62, and the initial state of the set-reset latch read as a 0.

* decision at each end of the range
alterparam diff = $&low
reset
tran 10p 5n
let last = length(time) - 1
let at_low = v(xcolumn.raw)[last] - v(xcolumn.raw_n)[last]
destroy all
alterparam diff = $&high
reset
tran 10p 5n
let last = length(time) - 1
let at_high = v(xcolumn.raw)[last] - v(xcolumn.raw_n)[last]
destroy all

* binary search for the flip
* raw is 1 once bl exceeds blb by the offset
if at_low < 0 & at_high > 0
  while step < 15
    let middle = (low + high) / 2
    alterparam diff = $&middle
    reset
    tran 10p 5n
    let last = length(time) - 1
    let decision = v(xcolumn.raw)[last] - v(xcolumn.raw_n)[last]
    destroy all
    if decision > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offset = 500 * (low + high)
  echo "offset_mv = $&offset"
else
  echo "no flip between -200 and +200 mV"
end
.endc

.end
