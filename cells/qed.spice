* qed: quadrature error detector, XOR and phase averages with a mode multiplexer

* Phase front end: gated copy of one ring phase
* Every stage up to the driver has near-equal edges, and the pairs (nand and tap inverter, duty inverter
* and driver) cancel what is left, so the average keeps the phase's duty to 0.3% at every corner.
.subckt qed_front vdd vss in run tap
* gating nand, 4 fF on the ring phase with its pmos (bench figure)
XN1 nx in n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* stack of two, 0.84 for 845 ohm um triode per device against the pmos
XN2 n1 run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 1.45 um sets the nand's edge skew so that the tap inverter cancels it (swept at tt, 0.05% of duty)
XP1 nx in vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48
* holds nx high when idle
XP2 nx run vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48
* tap inverter, drives two xnor2 pins and the duty path (about 15 fF)
XN3 tap nx vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pmos 2.9x nmos for equal edges, sat current 143 against 426 uA/um
XP3 tap nx vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.84 as=0.84 pd=6.38 ps=6.38
* wire estimates
Cw1 nx vss 1f
Cw2 tap vss 3f
.ends qed_front

* Inverter ahead of the duty driver, pairs with the driver's skew
.subckt qed_invert vdd vss in out
* drives one driver input (about 7 fF)
XN1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
* 1.7 um pairs this stage's skew with the driver's (swept together)
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98
Cw1 out vss 1f
.ends qed_invert

* One average: tristate driver, idle precharge, two RC sections
* The average follows the driver's edges and its resistances, vdd*(Rn-Rp)/(4*R1) for the latter, so the
* pmos width was swept with the sections settled at mid-rail (0.00% of duty at tt, 0.27% at ss_hot,
* 0.11% at ff_cold through the whole front end). R1 = 100 kohm keeps the resistive part at 0.1% per 450 ohm.
* When idle the driver floats and the precharge switch parks both sections at park, so the next mode
* starts near mid-rail and draws no static current.
.subckt qed_average vdd vss in run runb park out
* driver nmos: two in series at 845 ohm um give 2.4 kohm
XN1 drv in nd vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
* enable, same size as the signal device
XN2 nd run vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
* driver pmos: 2.3 um gives equal output edges (sweep above), 3.2 kohm for the pair in triode
XP1 drv in pd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.67 as=0.67 pd=5.18 ps=5.18
* enable, same size as the signal device
XP2 pd runb vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.67 as=0.67 pd=5.18 ps=5.18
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
Cw1 drv vss 2f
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
Xidle en n7 vss vss vdd vdd runb sky130_fd_sc_hd__nand2_1
Xrun runb vss vss vdd vdd run sky130_fd_sc_hd__inv_2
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
Xfi vdd vss i run ti qed_front
Xfib vdd vss ib run tib qed_front
Xfq vdd vss q run tq qed_front
Xfqb vdd vss qb run tqb qed_front

* XOR gates
* Pin A always takes the input whose edges start the output pulse and pin B the one that ends it, so
* every pulse is (tB - tA) plus the same cell skew (dB - dA). Each comparison sets two such pulse widths
* against each other and the skew cancels. The gates are XNORs because the driver inverts.
Xiq ti tq vss vss vdd vdd xn_iq sky130_fd_sc_hd__xnor2_1
Xiqb tqb ti vss vss vdd vdd xn_iqb sky130_fd_sc_hd__xnor2_1
Xibqb tib tqb vss vss vdd vdd xn_ibqb sky130_fd_sc_hd__xnor2_1
Xibq tq tib vss vss vdd vdd xn_ibq sky130_fd_sc_hd__xnor2_1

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
