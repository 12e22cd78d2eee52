* sram_replica: replica bitline and sense enable driver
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
* wiring of a real wordline, 16 drawn columns at 1.53 fF each from their extraction
Cw_replica_wl replica_wl vss {24.5f*wire_scale}

* replica cells on replica_wl
* Each cell is two sram_halfcell with the left input tied high, so q stays low and the cell
* pulls rbl down whenever replica_wl is high. Four of them take rbl to the detector in about
* 60 ps at tt, which leaves the sae driver as the main delay and averages their mismatch.
xcell0_left vdd q0 rbl replica_wl vdd vss sram_halfcell
xcell0_right q0 qb0 rblb replica_wl vdd vss sram_halfcell
xcell1_left vdd q1 rbl replica_wl vdd vss sram_halfcell
xcell1_right q1 qb1 rblb replica_wl vdd vss sram_halfcell
xcell2_left vdd q2 rbl replica_wl vdd vss sram_halfcell
xcell2_right q2 qb2 rblb replica_wl vdd vss sram_halfcell
xcell3_left vdd q3 rbl replica_wl vdd vss sram_halfcell
xcell3_right q3 qb3 rblb replica_wl vdd vss sram_halfcell

* replica cells held off
* same forced state, so that all twelve leak from rbl as in a worst-case real column
xcell4_left vdd q4 rbl vss vdd vss sram_halfcell
xcell4_right q4 qb4 rblb vss vdd vss sram_halfcell
xcell5_left vdd q5 rbl vss vdd vss sram_halfcell
xcell5_right q5 qb5 rblb vss vdd vss sram_halfcell
xcell6_left vdd q6 rbl vss vdd vss sram_halfcell
xcell6_right q6 qb6 rblb vss vdd vss sram_halfcell
xcell7_left vdd q7 rbl vss vdd vss sram_halfcell
xcell7_right q7 qb7 rblb vss vdd vss sram_halfcell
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
* Twelve more cells complete the 32 access gates of a real row. Their bitline ends are tied
* to the level of the node behind each pass gate, so they add the gate load but draw no current.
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
xload8_left vdd load_q8 vss replica_wl vdd vss sram_halfcell
xload8_right load_q8 load_qb8 vdd replica_wl vdd vss sram_halfcell
xload9_left vdd load_q9 vss replica_wl vdd vss sram_halfcell
xload9_right load_q9 load_qb9 vdd replica_wl vdd vss sram_halfcell
xload10_left vdd load_q10 vss replica_wl vdd vss sram_halfcell
xload10_right load_q10 load_qb10 vdd replica_wl vdd vss sram_halfcell
xload11_left vdd load_q11 vss replica_wl vdd vss sram_halfcell
xload11_right load_q11 load_qb11 vdd replica_wl vdd vss sram_halfcell

* replica bitline
* a column's own precharge block, so pre_n sees the replica as one more column
xprecharge rbl rblb pre_n vdd sram_precharge
* wiring of a real bitline, 18.5 fF in the drawn column's extraction
Cw_rbl rbl vss {18.5f*wire_scale}

* detector and sae driver
* each stage is skewed toward the edge that fires sae
* 2/0.42 detector trips just above half supply and adds 2.4 um of gate to rbl
Xdetect_p detect rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdetect_n detect rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.5/3 into the 16 um driver input at an effort near 3
Xsae_n_p sae_n detect vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsae_n_n sae_n detect vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 12/4 lifts about 104 fF (16 columns at 6 fF of tail, resets and strobe gates, 8 fF of wire)
Xsae_p sae sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xsae_n sae sae_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
