* bias: beta multiplier, ring and pump bias currents, vmid and the reference-loss detector
.subckt bias vdd vss ref ibp_osc ibp_cp vmid ref_lost

* beta multiplier
* 10 uA at gm/ID about 16, L 1 (1.2 uA/um at tt)
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* K = 4
XMN2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* about 6 kohm: 60 mV across it sets 10 uA at tt
XRB degen vss vss sky130_fd_pr__res_high_po_0p69 l=11.5
* 10 uA at L 2 for mirror accuracy; VSG 1.2 V leaves 0.45 V for XMN2 at ss_hot
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up
* XMS3 pulls pbias down while nbias is low, so start-up needs only a pfet threshold of supply.
* weak pull-up, about 0.1 uA once nbias is up
XMS1 start nbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sinks several times XMS1's current at the running nbias
XMS2 start nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a few uA into pbias, off when start is low
XMS3 pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Vgs/R reference
* The resistor carries the Vgs of XMV1 at a small current, so its current falls with temperature
* where the beta multiplier's rises. XMV2 closes the loop through the pfet diode; XCVG makes
* the Vgs device's drain the dominant pole.
* 0.63 uA, a sixteenth of XMP1
XMVB vgs_drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gm/ID about 20 at L 1 (0.4 uA/um): low density for a steep fall of Vgs with temperature
XMV1 vgs_drain vgs_gate vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 64 kohm: about 10 uA at tt
XRV vgs_gate vss vss sky130_fd_pr__res_high_po_0p69 l=135
* 10 uA at gm/ID about 16, L 1
XMV2 vgs_bias vgs_drain vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diode and its copy into the resistor, sized as XMP1
XMVD vgs_bias vgs_bias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMVR vgs_gate vgs_bias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 5 pF: loop unity gain near 4 MHz by hand, below the diode's pole near 20 MHz
XCVG vgs_drain vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* XMVB alone would take about 5 us to charge XCVG at power-up, so XMSV3 charges it while the
* resistor carries no current, and XMSV2 turns it off once vgs_gate is up.
* weak pull-up as XMS1
XMSV1 vgs_start nbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSV2 vgs_start vgs_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSV3 vdd vgs_start vgs_drain vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* curvature term
* The ring's own speed-up at a fixed current flattens toward 125 C, so a straight mix leaves a bow
* of several percent. XMCA sinks a copy of the Vgs/R current and XMCB sources a copy of the beta
* multiplier's; the excess flows in XMCD only while Vgs/R is the larger, below about 45 C at tt,
* and steepens the fall there.
XMCA vcurve vgs_drain vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB vcurve pbias vdd vdd sky130_fd_pr__pfet_01v8 w=15.3 l=2 ad=4.437 as=4.437 pd=31.18 ps=31.18
XMCD vcurve vcurve vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ring bias
* XMVO against XMPO sets the straight mix, XMCO the curvature term's strength and XMCB where it
* starts (make osc-temp). The beta share is only about 4%, because the Vgs/R current alone falls
* about as fast as the ring needs.
XMPO ibp_osc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=2 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMVO ibp_osc vgs_bias vdd vdd sky130_fd_pr__pfet_01v8 w=31.7 l=2 ad=9.193 as=9.193 pd=63.98 ps=63.98
XMCO ibp_osc vcurve vdd vdd sky130_fd_pr__pfet_01v8 w=1.42 l=2 ad=0.412 as=0.412 pd=3.42 ps=3.42

* pump bias
* vdd/2 is forced across a filter-type resistor, so Icp*R is a fixed fraction of vdd at any temperature.
* divider of two equal resistors, about 9 uA
XRR1 vdd refhalf vss sky130_fd_pr__res_high_po_0p35 l=100
XRR2 refhalf vss vss sky130_fd_pr__res_high_po_0p35 l=100
* a quarter of XMN1: 2.5 uA tail
XMAT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.25 uA a side at gm/ID about 22, L 1; 8 um2 keeps the offset near 2 mV (0.2% of Icp)
XMA1 aload xcp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2 cpgate refhalf tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1.25 uA at gm/ID about 13, L 1 (0.5 uA/um)
XMAL1 aload aload vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMAL2 cpgate aload vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 10 uA pass device and its copy, sized as XMP1
XMF xcp cpgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCP ibp_cp cpgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 90 kohm: vdd/2 over 10 uA; same width as the filter's resistor
XRCP xcp vss vss sky130_fd_pr__res_high_po_0p69 l=190
* Miller capacitor, 0.46 pF: unity gain near 8 MHz, well below the pole at xcp
XCC cpgate xcp sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* vmid
* two 20 kohm resistors: 10 kohm source, 45 uA
XRV1 vdd vmid vss sky130_fd_pr__res_high_po_0p69 l=41
XRV2 vmid vss vss sky130_fd_pr__res_high_po_0p69 l=41
* 1 pF to each rail holds vmid at vdd/2 through supply steps and filters it at 8 MHz
XCV1 vdd vmid sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCV2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* refdet
* Every ref edge recharges ramp to vdd; without edges it falls at I/C and trips the inverter after about 100 ns.
* 2 uA, a fifth of XMN1
XMR3 ramp nbias vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
* 0.2 pF: 2 uA takes it from vdd to the inverter threshold in about 100 ns
XCR ramp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* recharges 0.2 pF within the 0.7 ns edge pulse
XMRS ramp reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrefbuf ref vss vss vdd vdd refbuf sky130_fd_sc_hd__buf_1
Xdelay1 refbuf vss vss vdd vdd delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdelay2 delay1 vss vss vdd vdd delay2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xedge refbuf delay2 vss vss vdd vdd reset_b sky130_fd_sc_hd__xnor2_1
Xsense ramp vss vss vdd vdd lost sky130_fd_sc_hd__inv_1
Xout lost vss vss vdd vdd ref_lost sky130_fd_sc_hd__buf_2

* wire estimates
Cw_pbias pbias vss 3f
Cw_nbias nbias vss 3f
Cw_vgs_drain vgs_drain vss 2f
Cw_vgs_gate vgs_gate vss 3f
Cw_vgs_bias vgs_bias vss 3f
Cw_vcurve vcurve vss 2f
Cw_vgs_start vgs_start vss 1f
Cw_cpgate cpgate vss 2f
Cw_xcp xcp vss 2f
Cw_ramp ramp vss 2f
Cw_reset reset_b vss 2f
Cw_refbuf refbuf vss 2f
Cw_lost lost vss 2f
.ends bias
