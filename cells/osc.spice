* osc: four-stage differential ring with band dac and fine port

* one ring stage with its own starved rails, latch load and standby clamp
.subckt osc_stage vdd vss vbp vbn en enb inp inn outp outn

* starve devices
* 4x the sum-current diodes, so the stage gets 4 x isum at the diode's gm/ID (about 5, L 0.5)
XSP vp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSN vn vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58

* inverters
* L 0.15: at L 0.3 the free-running limit drops from 1.6 to 1.1 GHz at tt (dev sweep), too close to the top band
XMPA outp inp vp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA outp inp vn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB outn inn vp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB outn inn vn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch
* half the inverter width: holds the outputs apart, still flipped by the inverters
XLPA outp outn vp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNA outp outn vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPB outn outp vp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNB outn outp vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* standby clamp
* outp high and outn low while en is low; the unused pair is tied off so both outputs see the same load
XCPA outp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCNA outp vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCPB outn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCNB outn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
Cwp outp vss 3f
Cwn outn vss 3f
.ends osc_stage

* gate load matching a trim input, for the inner stage outputs
.subckt osc_dummy vdd vss in
* trim input inverter 1.0/2.4 at L 0.15
XDN vss in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
* wire estimate of a phase route
Cw in vss 3f
.ends osc_dummy

.subckt osc vdd vss vctrl vmid ibp_osc band0 band1 band2 band3 band4 en bias_fast i ib q qb irep

* enable
* minimum inverter, static
XENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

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
* base 22.8 uA, 1.14 x the reference: code 0 near 440 MHz at tt
XB0 sum vbias vss vss sky130_fd_pr__nfet_01v8 w=18.7 l=1 ad=5.42 as=5.42 pd=37.98 ps=37.98
* LSB 1.81 uA: code 31 near 1 GHz at tt, about 3% a step at the 600 MHz band
XD0 d0 vbias vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=1 ad=0.43 as=0.43 pd=3.54 ps=3.54
XD1 d1 vbias vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=1 ad=0.43 as=0.43 pd=3.54 ps=3.54 m=2
XD2 d2 vbias vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=1 ad=0.43 as=0.43 pd=3.54 ps=3.54 m=4
XD3 d3 vbias vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=1 ad=0.43 as=0.43 pd=3.54 ps=3.54 m=8
XD4 d4 vbias vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=1 ad=0.43 as=0.43 pd=3.54 ps=3.54 m=16
* band switches, a few mV at the bit current
XS0 sum band0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1 sum band1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XS2 sum band2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XS3 sum band3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
XS4 sum band4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16

* fine tail: the band current again, scaled by 0.17
* base copy 3.9 uA
XT0 cs vbias vss vss sky130_fd_pr__nfet_01v8 w=3.18 l=1 ad=0.92 as=0.92 pd=6.94 ps=6.94
* bit copies 0.31 uA per LSB; the LSB is made long instead of narrow
XTD0 t0 vbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.66 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTD1 t1 vbias vss vss sky130_fd_pr__nfet_01v8 w=0.505 l=1 ad=0.15 as=0.15 pd=1.59 ps=1.59
XTD2 t2 vbias vss vss sky130_fd_pr__nfet_01v8 w=0.505 l=1 ad=0.15 as=0.15 pd=1.59 ps=1.59 m=2
XTD3 t3 vbias vss vss sky130_fd_pr__nfet_01v8 w=0.505 l=1 ad=0.15 as=0.15 pd=1.59 ps=1.59 m=4
XTD4 t4 vbias vss vss sky130_fd_pr__nfet_01v8 w=0.505 l=1 ad=0.15 as=0.15 pd=1.59 ps=1.59 m=8
XTS0 cs band0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTS1 cs band1 t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTS2 cs band2 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XTS3 cs band3 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XTS4 cs band4 t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8

* fine pair
* gm/ID about 10 at L 1 with 3.6 uA a side (600 MHz band): VGS 0.77 V leaves the tail 0.13 V under vmid
XFP sum vctrl cs vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
XFM dump vmid cs vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
* dump switch, cuts the tail in standby
XFD dump enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sum diode and copies
* enable switch between the sum node and its diode; vbp sits near 0.5 V, so an nfet
XEN vbp en sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 25 to 92 uA over the bands at gm/ID 5 to 8, L 0.5 (9.8 to 3.8 uA/um at tt)
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCN vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* nfet diode at gm/ID about 8, L 0.5 (14 uA/um at tt)
XDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
* irep: the sum current, 1/16 of the four stages' starve current
XRP irep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* standby
* bias rails to their off levels
XOFP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XOFN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ring
* the even stages are placed with both pairs swapped, so the standby clamp sets
* i, q high and ib, qb low, a state the loop can't hold
XST1 vdd vss vbp vbn en enb s4b s4a i ib osc_stage
XST2 vdd vss vbp vbn en enb ib i s2b s2a osc_stage
XST3 vdd vss vbp vbn en enb s2a s2b q qb osc_stage
XST4 vdd vss vbp vbn en enb qb q s4b s4a osc_stage

* inner stage loads
XL2A vdd vss s2a osc_dummy
XL2B vdd vss s2b osc_dummy
XL4A vdd vss s4a osc_dummy
XL4B vdd vss s4b osc_dummy

* wire estimates
Cwsum sum vss 3f
Cwcs cs vss 2f
Cwvbp vbp vss 10f
Cwvbn vbn vss 10f
.ends osc
