* sram_replica: replica bitline and sense enable driver, drawn by scripts/draw_replica.py
* contacted diffusion ad=as=W*0.29, pd=ps=2*(W+0.29); a node between two series devices W*0.15, 2*(W+0.15), half to each
.subckt sram_replica rwl pre_n sae vdd vss

* replica wordline driver
* same devices as one row of sram_rowdec, rwl in the wlen position and the predecode inputs tied high
Xgate_p1 replica_wl_n rwl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgate_p2 replica_wl_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgate_p3 replica_wl_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgate_n1 replica_wl_n rwl gate_stack1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.09 pd=2.98 ps=1.35
Xgate_n2 gate_stack1 vdd gate_stack2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.09 pd=1.35 ps=1.35
Xgate_n3 gate_stack2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.09 as=0.348 pd=1.35 ps=2.98
Xline_p replica_wl replica_wl_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xline_n replica_wl replica_wl_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* replica cells on replica_wl
* Each cell is two sram_halfcell with the left input tied high, so q stays low and the cell
* pulls rbl down whenever replica_wl is high. Eight of them take rbl to the detector in about
* a third of the array's wordline-to-sae time at tt and average their mismatch. They are the
* array's cells in the eight rows farthest from the detector, at the far end of replica_wl.
xcell0_left vdd q0 rbl replica_wl vdd vss sram_halfcell
xcell0_right q0 qb0 rblb replica_wl vdd vss sram_halfcell
xcell1_left vdd q1 rbl replica_wl vdd vss sram_halfcell
xcell1_right q1 qb1 rblb replica_wl vdd vss sram_halfcell
xcell2_left vdd q2 rbl replica_wl vdd vss sram_halfcell
xcell2_right q2 qb2 rblb replica_wl vdd vss sram_halfcell
xcell3_left vdd q3 rbl replica_wl vdd vss sram_halfcell
xcell3_right q3 qb3 rblb replica_wl vdd vss sram_halfcell
xcell4_left vdd q4 rbl replica_wl vdd vss sram_halfcell
xcell4_right q4 qb4 rblb replica_wl vdd vss sram_halfcell
xcell5_left vdd q5 rbl replica_wl vdd vss sram_halfcell
xcell5_right q5 qb5 rblb replica_wl vdd vss sram_halfcell
xcell6_left vdd q6 rbl replica_wl vdd vss sram_halfcell
xcell6_right q6 qb6 rblb replica_wl vdd vss sram_halfcell
xcell7_left vdd q7 rbl replica_wl vdd vss sram_halfcell
xcell7_right q7 qb7 rblb replica_wl vdd vss sram_halfcell

* replica cells held off
* same forced state, so that all eight leak from rbl as in a worst-case real column
xcell8_left vdd q8 rbl vss vdd vss sram_halfcell
xcell8_right q8 qb8 rblb vss vdd vss sram_halfcell
xcell9_left vdd q9 rbl vss vdd vss sram_halfcell
xcell9_right q9 qb9 rblb vss vdd vss sram_halfcell
xcell10_left vdd q10 rbl vss vdd vss sram_halfcell
xcell10_right q10 qb10 rblb vss vdd vss sram_halfcell
xcell11_left vdd q11 rbl vss vdd vss sram_halfcell
xcell11_right q11 qb11 rblb vss vdd vss sram_halfcell
xcell12_left vdd q12 rbl vss vdd vss sram_halfcell
xcell12_right q12 qb12 rblb vss vdd vss sram_halfcell
xcell13_left vdd q13 rbl vss vdd vss sram_halfcell
xcell13_right q13 qb13 rblb vss vdd vss sram_halfcell
xcell14_left vdd q14 rbl vss vdd vss sram_halfcell
xcell14_right q14 qb14 rblb vss vdd vss sram_halfcell
xcell15_left vdd q15 rbl vss vdd vss sram_halfcell
xcell15_right q15 qb15 rblb vss vdd vss sram_halfcell

* wordline load
* Eight more cells complete the 32 access gates of a real row. Their bitline ends are tied
* to the level of the node behind each pass gate, so they add the gate load but draw no current.
* They fill a second drawn column, so replica_wl runs over 16 cell widths as a real wordline
* does. The met3 trunk that joins the rows adds about 9 fF, so replica_wl extracts 33 fF of
* wiring against 24.5 fF for a wordline of the array.
xload0_left vdd load_q0 vss replica_wl vdd vss sram_halfcell
xload0_right load_q0 load_qb0 vdd replica_wl vdd vss sram_halfcell
xload1_left vdd load_q1 vss replica_wl vdd vss sram_halfcell
xload1_right load_q1 load_qb1 vdd replica_wl vdd vss sram_halfcell
xload2_left vdd load_q2 vss replica_wl vdd vss sram_halfcell
xload2_right load_q2 load_qb2 vdd replica_wl vdd vss sram_halfcell
xload3_left vdd load_q3 vss replica_wl vdd vss sram_halfcell
xload3_right load_q3 load_qb3 vdd replica_wl vdd vss sram_halfcell
xload4_left vdd load_q4 vss replica_wl vdd vss sram_halfcell
xload4_right load_q4 load_qb4 vdd replica_wl vdd vss sram_halfcell
xload5_left vdd load_q5 vss replica_wl vdd vss sram_halfcell
xload5_right load_q5 load_qb5 vdd replica_wl vdd vss sram_halfcell
xload6_left vdd load_q6 vss replica_wl vdd vss sram_halfcell
xload6_right load_q6 load_qb6 vdd replica_wl vdd vss sram_halfcell
xload7_left vdd load_q7 vss replica_wl vdd vss sram_halfcell
xload7_right load_q7 load_qb7 vdd replica_wl vdd vss sram_halfcell

* replica bitline
* a column's own precharge block, so pre_n sees the replica as one more column and rbl is drawn
* as a column's bitline
xprecharge rbl rblb pre_n vdd sram_precharge

* detector and sae driver
* each stage is skewed toward the edge that fires sae
* 2/0.42 detector trips just above half supply and adds 2.4 um of gate to rbl
Xdetect_p detect rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdetect_n detect rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3/6 into the 32 um driver input at an effort near 4
Xsae_n_p sae_n detect vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsae_n_n sae_n detect vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 24/8 lifts about 250 fF: 16 extracted columns at 6.1 fF of tail and reset gates and 8.5 fF
* of wiring each, the feed, and the timing block's sae_n input. 24 um of p is what fits in
* eight fingers beside the precharge's column.
Xsae_p sae sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xsae_n sae sae_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
