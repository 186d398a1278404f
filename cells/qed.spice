* qed: quadrature error detector, XOR and phase averages with a mode multiplexer

* Matching
* The calibration nulls what the detector sees, so the detector's own mismatch is left on the phases.
* Every device on the signal path is sized from the kit's Vt mismatch, 3.36 mV um/sqrt(WL) for the
* nfet, scaled up by the model's short and narrow factors (2.6 at 0.84/0.15, 1.2 at 5/0.15), and
* 5.86 mV um/sqrt(WL) for the pfet. With 0.6 to 0.84 um nfets and the kit's xnor2_1 the calibrated
* spacing reached 4.6 deg at ss_hot in the cal bench. At the sizes below the detector offsets in the cal
* records stay within 0.9 deg in the spacing modes and spread over 0.4% of duty between samples.

* Phase front end: two inverters, the first gated by its header
* A gating nand here, its nfet stacked on the enable, left the detector's duty balance 0.7% lower at
* ff_cold than at ss_hot. With plain inverters the difference is 0.5%, which XP3 centres on zero.
.subckt qed_front vdd vss in run runb tap
* header, 12 um so its share of the rising edge stays small; it stops nx rising while idle
XP1 hdr runb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* one nfet on the phase, 11 mV and 7 mV sigma for about 8 fF on the phase
XP2 nx in hdr vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN1 nx in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds nx low while idle, so tap stays high and nothing behind it toggles
XN3 nx runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 6 mV sigma, drives two XOR pins and the duty inverter (about 45 fF)
XN2 tap nx vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* balances the duty path for the obuf's edges, +0.23% at ss_hot, +0.12% at tt and -0.27% at ff_cold
* in the cal bench without mismatch (--nominal)
XP3 tap nx vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
* wire estimates
Cw1 nx vss 2f
Cw2 tap vss 5f
.ends qed_front

* XOR gate, the kit's xnor2 topology on wider devices
* The kit's xnor2_1 has 0.65 um nfets, 32 mV sigma at minimum length.
.subckt qed_xnor vdd vss a b y
* nand of a and b, b on top of the stack as in the kit cell
XN1 nd b na vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XN2 na a vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XP1 nd a vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP2 nd b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* output: high through a and b both low, or through the nand
XP3 pa a vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP4 y b pa vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP5 y nd vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN3 y nd nb vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XN4 nb a vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XN5 nb b vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
* wire estimates
Cw1 nd vss 2f
Cw2 y vss 3f
.ends qed_xnor

* Inverter ahead of the duty driver
.subckt qed_invert vdd vss in out
* 2.4 um, 10 mV sigma, drives one driver input (about 30 fF)
XN1 out in vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* 5.5 um pairs this stage's skew with the front end's and the driver's (swept together)
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
Cw1 out vss 2f
.ends qed_invert

* One average: tristate driver, idle precharge, two RC sections
* The average follows the driver's edges and its resistances, vdd*(Rn-Rp)/(4*R1) for the latter, and the
* resistive part is under 0.05% of duty at these widths. When idle the driver floats and the precharge
* switch parks both sections at park, so the next mode starts near mid-rail and draws no static current.
.subckt qed_average vdd vss in run runb park out
* driver nmos, 3.5 um for 7.5 mV sigma; an edge error here is a pulse width error at 1.2 GHz
XN1 drv in nd vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* enable, same size as the signal device
XN2 nd run vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* driver pmos, 11.5 um for equal output edges with the nmos, 4.5 mV sigma
XP1 drv in pd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.335 as=3.335 pd=23.58 ps=23.58
* enable, same size as the signal device
XP2 pd runb vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.335 as=3.335 pd=23.58 ps=23.58
* precharge switch, minimum size, only has to follow park
XN3 drv runb park vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 drv run park vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* first section 100 kohm and 150 fF, 15 ns, so the 600 MHz ripple stays below 1 mV (0.32 mV in the bench)
XR1 drv mid vss sky130_fd_pr__res_high_po w=0.35 l=107
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* second section 200 kohm and 75 fF, 15 ns; half the first section's capacitance loads it lightly and
* still outweighs the multiplexer node
XR2 mid out vss sky130_fd_pr__res_high_po w=0.35 l=215
XC2 out vss sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
* wire estimates
Cw1 drv vss 4f
Cw2 mid vss 2f
Cw3 out vss 3f
.ends qed_average

* Transmission gate, on while on is high
.subckt qed_switch vdd vss a b on onb
* mid-rail levels only, minimum size keeps the output node small
XN1 a on b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP1 a onb b vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends qed_switch

.subckt qed vdd vss i ib q qb vmid mode0 mode1 mode2 en avg_p avg_n

* mode decode
Xm0 mode0 vss vss vdd vdd m0b sky130_fd_sc_hd__inv_1
Xm1 mode1 vss vss vdd vdd m1b sky130_fd_sc_hd__inv_1
Xm2 mode2 vss vss vdd vdd m2b sky130_fd_sc_hd__inv_1
Xd0 en m2b m1b m0b vss vss vdd vdd d0 sky130_fd_sc_hd__and4_1
Xd1 en m2b m1b mode0 vss vss vdd vdd d1 sky130_fd_sc_hd__and4_1
Xd2 en m2b mode1 m0b vss vss vdd vdd d2 sky130_fd_sc_hd__and4_1
Xd3 en m2b mode1 mode0 vss vss vdd vdd d3 sky130_fd_sc_hd__and4_1
Xd4 en mode2 m1b m0b vss vss vdd vdd d4 sky130_fd_sc_hd__and4_1
Xd5 en mode2 m1b mode0 vss vss vdd vdd d5 sky130_fd_sc_hd__and4_1
Xd6 en mode2 mode1 m0b vss vss vdd vdd d6 sky130_fd_sc_hd__and4_1
Xd7 mode2 mode1 mode0 vss vss vdd vdd n7 sky130_fd_sc_hd__nand3_1
Xidle en n7 vss vss vdd vdd runb sky130_fd_sc_hd__nand2_4
Xrun runb vss vss vdd vdd run sky130_fd_sc_hd__inv_4
Xp46 d4 d6 vss vss vdd vdd s_iq sky130_fd_sc_hd__or2_1
Xn56 d5 d6 vss vss vdd vdd s_ibq sky130_fd_sc_hd__or2_1
Xnref d4 d5 d6 vss vss vdd vdd s_nref sky130_fd_sc_hd__nor3_1
Xb0 d0 vss vss vdd vdd d0b sky130_fd_sc_hd__inv_1
Xb1 d1 vss vss vdd vdd d1b sky130_fd_sc_hd__inv_1
Xb2 d2 vss vss vdd vdd d2b sky130_fd_sc_hd__inv_1
Xb3 d3 vss vss vdd vdd d3b sky130_fd_sc_hd__inv_1
Xb4 d4 vss vss vdd vdd d4b sky130_fd_sc_hd__inv_1
Xb5 d5 vss vss vdd vdd d5b sky130_fd_sc_hd__inv_1
Xbiq s_iq vss vss vdd vdd s_iqb sky130_fd_sc_hd__inv_1
Xbibq s_ibq vss vss vdd vdd s_ibqb sky130_fd_sc_hd__inv_1
Xbref s_nref vss vss vdd vdd s_nrefb sky130_fd_sc_hd__inv_1

* phase copies
Xfi vdd vss i run runb ti qed_front
Xfib vdd vss ib run runb tib qed_front
Xfq vdd vss q run runb tq qed_front
Xfqb vdd vss qb run runb tqb qed_front

* XOR gates
* Pin A always takes the input whose edges start the output pulse and pin B the one that ends it, so
* every pulse is (tB - tA) plus the same cell skew (dB - dA). Each comparison sets two such pulse widths
* against each other and the skew cancels. The gates are XNORs because the driver inverts.
Xiq vdd vss ti tq xn_iq qed_xnor
Xiqb vdd vss tqb ti xn_iqb qed_xnor
Xibqb vdd vss tib tqb xn_ibqb qed_xnor
Xibq vdd vss tq tib xn_ibq qed_xnor

* duty paths
Xvi vdd vss ti di qed_invert
Xvib vdd vss tib dib qed_invert
Xvq vdd vss tq dq qed_invert
Xvqb vdd vss tqb dqb qed_invert

* park level
* The averages are parked on a local divider, switched on only while idle, because dumping their charge
* into the shared vmid at every entry to idle would step it by tens of mV.
* switch, its 2 kohm is 1% of the divider
XP1 ptop run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2 x 200 kohm, 4.5 uA while idle
XR1 ptop park vss sky130_fd_pr__res_high_po w=0.35 l=215
XR2 park vss vss sky130_fd_pr__res_high_po w=0.35 l=215

* averages
Xai vdd vss di run runb park a_i qed_average
Xaib vdd vss dib run runb park a_ib qed_average
Xaq vdd vss dq run runb park a_q qed_average
Xaqb vdd vss dqb run runb park a_qb qed_average
Xaiq vdd vss xn_iq run runb park a_iq qed_average
Xaiqb vdd vss xn_iqb run runb park a_iqb qed_average
Xaibqb vdd vss xn_ibqb run runb park a_ibqb qed_average
Xaibq vdd vss xn_ibq run runb park a_ibq qed_average

* vmid reference through the same sections
* Its driver never runs and its precharge switch stays on, so the reference side has the averages'
* impedance and the comparator's kickback lands equally on both inputs.
Xaref vdd vss vss vss vdd vmid a_ref qed_average

* output multiplexer on settled levels
Xsp0 vdd vss a_i avg_p d0 d0b qed_switch
Xsp1 vdd vss a_ib avg_p d1 d1b qed_switch
Xsp2 vdd vss a_q avg_p d2 d2b qed_switch
Xsp3 vdd vss a_qb avg_p d3 d3b qed_switch
Xsp4 vdd vss a_iq avg_p s_iq s_iqb qed_switch
Xsp5 vdd vss a_ibqb avg_p d5 d5b qed_switch
Xspr vdd vss a_ref avg_p runb run qed_switch
Xsnr vdd vss a_ref avg_n s_nref s_nrefb qed_switch
Xsn4 vdd vss a_iqb avg_n d4 d4b qed_switch
Xsn5 vdd vss a_ibq avg_n s_ibq s_ibqb qed_switch

* dummies, so both outputs carry seven switches
Xsd0 vdd vss a_ref avg_n vss vdd qed_switch
Xsd1 vdd vss a_ref avg_n vss vdd qed_switch
Xsd2 vdd vss a_ref avg_n vss vdd qed_switch
Xsd3 vdd vss a_ref avg_n vss vdd qed_switch

* wire estimates
Cwrun run vss 8f
Cwrunb runb vss 8f
Cwp avg_p vss 5f
Cwn avg_n vss 5f
.ends qed
