* sacmp: chopped StrongARM comparator with SR latch
.subckt sacmp vdd vss clk chop inp inn out

* clock buffer, evaluates while clk is high
Xck1 clk vss vss vdd vdd ckb sky130_fd_sc_hd__inv_1
Xck2 ckb vss vss vdd vdd ck sky130_fd_sc_hd__inv_2

* chop capture
* chop is taken a delay after clk falls, once the latch outputs have reset, so the swap never changes
* under a decision and the output swap below only ever sees two low inputs when it moves.
* dlygate4sd3 is avoided because its 0.5 um hvt pmos fails the kit's model check at ss_hot
Xckd1 ckb vss vss vdd vdd ckd1 sky130_fd_sc_hd__dlygate4sd1_1
Xckd2 ckd1 vss vss vdd vdd ckd2 sky130_fd_sc_hd__dlygate4sd1_1
Xckd3 ckd2 vss vss vdd vdd ckd3 sky130_fd_sc_hd__dlygate4sd1_1
Xckd4 ckd3 vss vss vdd vdd ckd sky130_fd_sc_hd__dlygate4sd1_1
Xchop ckd chop vss vss vdd vdd swap sky130_fd_sc_hd__dfxtp_1
Xswb swap vss vss vdd vdd swapb sky130_fd_sc_hd__inv_1

* input swap
* minimum width, they only pass DC levels and settle in the reset half cycle
XN1 inp swapb g1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP1 inp swap g1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XN2 inn swapb g2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP2 inn swap g2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XN3 inp swap g2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP3 inp swapb g2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XN4 inn swap g1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP4 inn swapb g1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* preamplifier
* The averages behind inp and inn are 100 kohm nodes of about 100 fF. Driven straight into the latch, its
* kickback moved them by 100 mV every cycle and left 15 mV of difference at the next sample, so a
* static stage isolates them and carries the offset budget.
* input pair: WL 2.5 um2 gives 3.2 mV of offset at 5 mV um (pair delta Vt); 4 uA/um at L 1 is gm/ID 10
XN5 pa1 g1 ps vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XN6 pa2 g2 ps vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* tail 7 kohm: about 0.14 V across it (vgs 0.76 at 4 uA/um) sets 20 uA
XR1 ps vss vss sky130_fd_pr__res_high_po w=0.69 l=13.8
* loads 60 kohm: gain near 6 and an output common mode near 1.2 V for the latch
XR2 vdd pa1 vss sky130_fd_pr__res_high_po w=0.35 l=63.8
XR3 vdd pa2 vss sky130_fd_pr__res_high_po w=0.35 l=63.8

* StrongARM
* tail, triode switch, 2 um is ample for the small pair
XN7 tail ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch pair: 6.5 mV of offset at WL 0.6 um2, divided by the preamplifier's gain
XN8 x1 pa1 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN9 x2 pa2 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch nmos, WL 0.45 um2, their offset is divided by both stages' gain
XN10 a b x1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
XN11 b a x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
* latch pmos, the same area; they act only once the nmos latch has split the outputs
XP5 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
XP6 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
* reset, 0.84 um recharges each node within 1 ns
XP7 a ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP8 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP9 x1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP10 x2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output swap and latch
* b falls when g1 is above g2, as pa2 is then the higher latch input; with the inputs swapped the other
* side carries the answer.
Xia a vss vss vdd vdd ab sky130_fd_sc_hd__inv_1
Xib b vss vss vdd vdd bb sky130_fd_sc_hd__inv_1
Xset bb ab swap vss vss vdd vdd set sky130_fd_sc_hd__mux2_1
Xrst ab bb swap vss vss vdd vdd rst sky130_fd_sc_hd__mux2_1
Xq rst qn vss vss vdd vdd qp sky130_fd_sc_hd__nor2_1
Xqn set qp vss vss vdd vdd qn sky130_fd_sc_hd__nor2_1
Xout qp vss vss vdd vdd out sky130_fd_sc_hd__buf_1

* wire estimates
Cwg1 g1 vss 2f
Cwg2 g2 vss 2f
Cwa a vss 1f
Cwb b vss 1f
Cwck ck vss 3f
Cwp1 pa1 vss 2f
Cwp2 pa2 vss 2f
.ends sacmp
