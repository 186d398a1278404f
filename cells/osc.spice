* osc: four-stage differential ring with band dac and fine port

* one ring stage with its own starved rails, latch load and standby clamp
.subckt osc_stage vdd vss vbp vbn en enb inp inn outp outn

* starve devices
* 4x the sum mirror at L 0.5; wide, so the rails keep most of the supply at the top band and the
* ring's gain moves little over the corners (at half the width, or at L 0.3, Kv spread 1.6:1 from
* ss_hot to ff_cold against 1.4:1)
XSP vp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XSN vn vbn vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58

* inverters
* 4/8 at L 0.15 against about 10 fF of fixed load a node: the extracted ring (node
* capacitance x 1/0.6) still reaches 640 MHz at ss_hot on code 31
XMPA outp inp vp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNA outp inp vn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB outn inn vp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB outn inn vn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch
* a quarter of the inverter: at a third, the current for 630 MHz extracted at ss_hot rose by 15%
XLPA outp outn vp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNA outp outn vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPB outn outp vp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNB outn outp vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* standby clamp
* outp high and outn low while en is low; the unused pair is tied off so both outputs see the same load
XCPA outp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCNA outp vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCPB outn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCNB outn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
Cwp outp vss 3f
Cwn outn vss 3f
.ends osc_stage

* gate load matching a trim input, for the inner stage outputs
.subckt osc_dummy vdd vss in
* trim input inverter 1.3/2.6 at L 0.15
XDN vss in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDP vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* wire estimate of a phase route
Cw in vss 3f
.ends osc_dummy

.subckt osc vdd vss vctrl vmid ibp_osc band0 band1 band2 band3 band4 en bias_fast i ib q qb irep

* enable
* minimum inverter, static
XENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clamp release and wake kick
* The clamps let go about 15 ns after en rises. Until then a kick of about 50 uA adds to the band
* current, so the starve rails, about 1.2 pF on vbp, carry current within 15 ns instead of 60, and
* the ring runs within 1% of its band 40 ns after en. With the clamps released at en and no kick,
* the outputs met across the still floating rails and the ring stayed at its balanced point.
* 60 kohm on 0.37 pF, then two minimum inverters. The kick copies the unfiltered reference, so
* its switching stays off the band-bias filter.
XRH enb hd vss sky130_fd_pr__res_high_po_0p35 l=60
XCH hd vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
XHN holdb hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHP holdb hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGN hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGP hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XKS sum hold kick vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKC kick ibp_osc vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* reference
* 20 uA at gm/ID 16, L 1 (1.22 uA/um at tt): low VDSAT for the tail copies
XREF ibp_osc ibp_osc vss vss sky130_fd_pr__nfet_01v8 w=16.4 l=1 ad=4.76 as=4.76 pd=33.38 ps=33.38

* band-bias filter
* 5 Mohm and 15 pF: pole near 2 kHz, far below the loop's fn. Above the pole the resistor's own
* noise falls as 1/(R C^2), which sets the size; the ten bars fold under the capacitor.
XRBF0 ibp_osc rbf1 vss sky130_fd_pr__res_high_po_0p35 l=500
XRBF1 rbf1 rbf2 vss sky130_fd_pr__res_high_po_0p35 l=500
XRBF2 rbf2 rbf3 vss sky130_fd_pr__res_high_po_0p35 l=500
XRBF3 rbf3 rbf4 vss sky130_fd_pr__res_high_po_0p35 l=500
XRBF4 rbf4 rbf5 vss sky130_fd_pr__res_high_po_0p35 l=500
XRBF5 rbf5 rbf6 vss sky130_fd_pr__res_high_po_0p35 l=500
XRBF6 rbf6 rbf7 vss sky130_fd_pr__res_high_po_0p35 l=500
XRBF7 rbf7 rbf8 vss sky130_fd_pr__res_high_po_0p35 l=500
XRBF8 rbf8 rbf9 vss sky130_fd_pr__res_high_po_0p35 l=500
XRBF9 rbf9 vbias vss sky130_fd_pr__res_high_po_0p35 l=500
XCBF0 vbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCBF1 vbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCBF2 vbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* bypass, closed from power-up to the end of the band search; the filter alone takes about
* 0.4 ms to charge
XBF ibp_osc bias_fast vbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* band current: base and binary dac into the sum node
* base 28 uA at the 20 uA reference, less the fold's 6 uA: code 0 near 460 MHz at tt and 560 MHz
* at ss_hot at vctrl 0.45 V, where the dac and the ring are fastest
XB0 sum vbias vss vss sky130_fd_pr__nfet_01v8 w=23 l=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
* LSB 0.82 uA at ss_hot: with every ring node's capacitance raised for an extraction ratio of
* 0.6, code 31 still reaches 630 MHz at ss_hot at vctrl 0.45 V; the step near 600 MHz is about 3%
XD0 d0 vbias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.218 as=0.218 pd=2.08 ps=2.08
XD1 d1 vbias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.218 as=0.218 pd=2.08 ps=2.08 m=2
XD2 d2 vbias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.218 as=0.218 pd=2.08 ps=2.08 m=4
XD3 d3 vbias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.218 as=0.218 pd=2.08 ps=2.08 m=8
XD4 d4 vbias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.218 as=0.218 pd=2.08 ps=2.08 m=16
* band switches, a few mV at the bit current
XS0 sum band0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1 sum band1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XS2 sum band2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XS3 sum band3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
XS4 sum band4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16

* fine port
* A native pair degenerated by R compares vctrl with vmid. The vmid side's current is folded
* into the sum node, so the ring gets the dac current less 6 uA plus (vctrl - vmid) / 230 kohm,
* within 8% of its slope at vmid from 0.55 to 1.25 V. The native devices sit 0.1 V under their
* gates, which leaves the tails 0.3 V at vctrl 0.45 V; a 1.8 V nfet pair would cut off below 0.8 V.
* tails 6 uA each, a 0.3 copy of the reference
XTA ca vbias vss vss sky130_fd_pr__nfet_01v8 w=4.92 l=1 ad=1.427 as=1.427 pd=10.42 ps=10.42
XTB cb vbias vss vss sky130_fd_pr__nfet_01v8 w=4.92 l=1 ad=1.427 as=1.427 pd=10.42 ps=10.42
* R 215 kohm: Kv about 86 MHz/V at tt, 2/gm of the pair about 10% of it
XRD ca cb vss sky130_fd_pr__res_high_po_0p35 l=215
* native pair at gm/ID about 25, L 0.9 (longest length the model bins allow)
XFP dump vctrl ca vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XFM fold vmid cb vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
* fold mirror, low-threshold pfets: 0.45 V across the diode keeps the vmid side out of triode
XFF fold fold fsrc vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFC sum fold fsrc vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* switches that cut the fine path in standby
XFD dump enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFE fsrc enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sum diode and copies
* enable switch between the sum node and its diode; vbp sits near 0.7 V, so an nfet
XEN vbp en sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 23 to 50 uA over the bands at L 0.5
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCN vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
* irep: a copy of the sum current
XRP irep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* standby
* bias rails to their off levels
XOFP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XOFN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ring
* the even stages are placed with both pairs swapped, so the standby clamp sets
* i, q high and ib, qb low, a state the loop can't hold
XST1 vdd vss vbp vbn holdb hold s4b s4a i ib osc_stage
XST2 vdd vss vbp vbn holdb hold ib i s2b s2a osc_stage
XST3 vdd vss vbp vbn holdb hold s2a s2b q qb osc_stage
XST4 vdd vss vbp vbn holdb hold qb q s4b s4a osc_stage

* inner stage loads
XL2A vdd vss s2a osc_dummy
XL2B vdd vss s2b osc_dummy
XL4A vdd vss s4a osc_dummy
XL4B vdd vss s4b osc_dummy

* wire estimates
Cwsum sum vss 3f
Cwca ca vss 2f
Cwcb cb vss 2f
Cwfold fold vss 2f
Cwvbp vbp vss 10f
Cwvbn vbn vss 10f
.ends osc
