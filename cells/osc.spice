* osc: four-stage differential ring with band dac and fine port

* one ring stage with its own starved rails, latch load and standby clamp
.subckt osc_stage vdd vss vbp vbn en enb inp inn outp outn

* starve devices
* Five times the sum diode at L 0.5. Every device of the stage is 4.5 times the second cut's, so the
* ring's white noise falls as 1/P at the same band table; the rails keep most of the supply at the
* top band (at L 0.3 or half the width, Kv spread 1.6:1 from ss_hot to ff_cold against 1.4:1)
XSP vp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5 ad=104.4 as=104.4 pd=720.58 ps=720.58
XSN vn vbn vss vss sky130_fd_pr__nfet_01v8 w=252 l=0.5 ad=73.08 as=73.08 pd=504.58 ps=504.58

* inverters
* 18/36 at L 0.15, the inverter table's size 28; L 0.3 costs the headroom of the extracted ring
XMPA outp inp vp vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMNA outp inp vn vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPB outn inn vp vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMNB outn inn vn vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* latch
* a quarter of the inverter: at a third, the current for 630 MHz extracted at ss_hot rose by 15%
XLPA outp outn vp vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XLNA outp outn vn vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XLPB outn outp vp vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XLNB outn outp vn vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* standby clamp
* outp high and outn low while en is low; the unused pair is tied off so both outputs see the same load
XCPA outp en vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
XCNA outp vss vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
XCPB outn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
XCNB outn enb vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38

* node capacitors
* The trim, divider and wire loads did not scale with the stage, so each output carries a MIM that
* brings its node to 4.5 times the second cut's 36 fF
XCOA outp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCOB outn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* wire estimates
Cwp outp vss 6f
Cwn outn vss 6f
Cwvp vp vss 10f
Cwvn vn vss 10f
.ends osc_stage

* gate load matching a trim input, for the inner stage outputs
.subckt osc_dummy vdd vss in
* trim input inverter 1.3/2.6 at L 0.15
XDN vss in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDP vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* wire estimate of a phase route
Cw in vss 3f
.ends osc_dummy

* one dac bit: its units steered to the sum node or to the dump, so they never leave saturation
.subckt osc_dac_bit vss sum dump bit bitb d
XSS sum bit d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSD dump bitb d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends osc_dac_bit

* Amplifier with an nfet and a pfet pair, so its inputs work from 0.45 to 1.35 V at every corner:
* the nfet pair carries the upper part of the range and the pfet pair the lower, each into its own
* mirror. out = gain * (inp - inn). Each pair runs on a two-unit tail copied from the reference, so
* its gm stays within about 2:1 over the range. Without tails the pfet pair drew 38 uA a side at
* 0.45 V, six times the gm at vmid, and the follow loop crossed over into the mirror poles.
.subckt osc_fine_amp inp inn out en ibp_osc vdd vss

* nfet pair
XNA drain_n inp foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB out inn foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNF foot en ntail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT ntail ibp_osc nts vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=2
XRNT nts vss vss sky130_fd_pr__res_high_po_1p41 l=150.8
XMPD drain_n drain_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPM out drain_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pfet pair at L 0.3, whose threshold is 0.2 V under L 1's, so it still conducts at 0.9 V
XPA drain_p inp head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB out inn head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT head pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMND drain_p drain_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNM out drain_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet tail bias, one unit into a diode; held at vdd in standby
* 1/1, so the diode's gate line charges within about 10 ns of en
XBU pbias_d ibp_osc bus vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRBU bus vss vss sky130_fd_pr__res_high_po_1p41 l=302.7
XBS pbias en pbias_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBO pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire estimates
Cwdn drain_n vss 2f
Cwdp drain_p vss 2f
Cwout out vss 2f
Cwpb pbias vss 2f
.ends osc_fine_amp

* Amplifier for the centre loop, whose inputs stay at vmid: an nfet pair on two tails copied
* from the reference, into a pfet mirror. out = gain * (inp - inn).
.subckt osc_fine_centre_amp inp inn out en ibp_osc vdd vss

* pair at gm/ID about 16, L 0.5, degenerated so the loop keeps its phase margin while each
* side's 17 uA tail slews the driver gates
XNA drain inp source_a vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB out inn source_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS source_a source_b vss sky130_fd_pr__res_high_po_0p35 l=20

* tails, six dac units each, cut in standby
XNTA source_a ibp_osc switch_a vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=6
XNTB source_b ibp_osc switch_b vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=6
XNSA switch_a en tail_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSB switch_b en tail_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTA tail_a vss vss sky130_fd_pr__res_high_po_1p41 l=49.5
XRTB tail_b vss vss sky130_fd_pr__res_high_po_1p41 l=49.5

* mirror
XMD drain drain vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMM out drain vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire estimates
Cwd drain vss 2f
Cwsa source_a vss 2f
Cwsb source_b vss 2f
Cwout out vss 3f
.ends osc_fine_centre_amp

* Fine port. One amplifier holds follow at vctrl, the other holds centre at vmid, each through a
* pfet driver, and a resistor between them sets the current per volt. The centre driver carries
* the nine-unit tail less (vctrl - vmid) / R, and its copy sources that into the sum node, so the
* ring gets the dac current less the tail plus (vctrl - vmid) / R. R is split into a base branch
* and one branch per band bit, so 1/R follows the dac's weights and the current per volt stays a
* fixed share of the band current at every code.
.subckt osc_fine vdd vss vctrl vmid en sum vbias ibp_osc band1 band2 band3 band4

* amplifiers
Xampf follow vctrl gate_follow en ibp_osc vdd vss osc_fine_amp
Xampc centre vmid gate_centre en ibp_osc vdd vss osc_fine_centre_amp

* drivers and the copy into sum
* 7 to 53 uA over the codes, the range and the corners at L 0.5, the sum diode's density at 26 uA
XDF follow gate_follow vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XDC centre gate_centre vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XDO sum gate_centre vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58

* sinks, nine dac units (25.7 uA) under centre and twelve under follow, each cut in standby
* The centre sink is in the ring's current, so it sits on the filtered dac gate. The follow sink
* only carries the follow driver's current, so it copies the reference and its switching in
* standby stays off the band-bias filter. With nine units the follow driver fell to 2.8 uA at code
* 31 and 0.45 V at ff_cold, too little gm to split the loop's poles.
XTCS centre en tcd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTC tcd vbias tc vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=9
XRTC tc vss vss sky130_fd_pr__res_high_po_1p41 l=32.57
XTFS follow en tfd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTF tfd ibp_osc tf vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=12
XRTF tf vss vss sky130_fd_pr__res_high_po_1p41 l=24.4

* compensation
* Miller capacitors of 0.2 pF (follow) and 0.5 pF (centre) from each driver's drain to its gate,
* each in series with about 8 kohm, near 1/gm of the drivers at their lowest current, so the
* right-half-plane zero stays out of the band. Both loops cross between 6 and 34 MHz with at least
* 60 degrees (67.5 at worst) at codes 0, 16 and 31 and vctrl from 0.45 to 1.35 V at every corner.
* The centre loop's crossing, about 20 MHz, sets how fast the ring's current follows vctrl.
XCF gate_follow zero_follow sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRZF zero_follow follow vss sky130_fd_pr__res_high_po_0p35 l=4
XCC gate_centre zero_centre sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRZC zero_centre centre vss sky130_fd_pr__res_high_po_0p35 l=4

* standby
* Drivers off, and follow and centre held at vdd with their sinks cut, so each Miller capacitor
* waits near the voltage it holds in operation. With the nodes pulled to vss instead, each
* capacitor had to swing about 2 V at the amplifier's tail current after en, and at ss_hot the
* ring's period was still 13% long 95 ns after en.
XOF gate_follow en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOC gate_centre en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPF follow en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPC centre en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* code-scaled resistor
* The band current is 2.86 uA a code at tt on a base of 29 codes (38 base units less the tail's
* nine). band0 has no branch, so the base branch takes 29.5 codes. One code's branch is 1.49 Mohm,
* so (vctrl - vmid) / R is 23.5% of the band current per volt at tt. The switches sit at the
* centre end, whose level is fixed, each at about 1% of its branch.
XR0 follow r0 vss sky130_fd_pr__res_high_po_0p35 l=50.5
XR1 follow r1 vss sky130_fd_pr__res_high_po_0p35 l=745
XR2 follow r2 vss sky130_fd_pr__res_high_po_0p35 l=372
XR3 follow r3 vss sky130_fd_pr__res_high_po_0p35 l=186
XR4 follow r4 vss sky130_fd_pr__res_high_po_0p35 l=93
XS0 r0 en centre vss sky130_fd_pr__nfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XS1 r1 band1 centre vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=2.62 ps=2.62
XS2 r2 band2 centre vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68
XS3 r3 band3 centre vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XS4 r4 band4 centre vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* wire estimates
Cwfollow follow vss 5f
Cwcentre centre vss 5f
Cwgf gate_follow vss 3f
Cwgc gate_centre vss 3f
.ends osc_fine

.subckt osc vdd vss vctrl vmid ibp_osc band0 band1 band2 band3 band4 en bias_fast i ib q qb irep iband

* enable
* minimum inverter, static
XENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clamp release and wake kick
* The clamps let go about 15 ns after en rises. Until then a kick adds to the band current, so the
* starve rails carry current within 15 ns instead of 60, and the ring runs within 1% of its band
* 40 ns after en. With the clamps released at en and no kick, the outputs met across the still
* floating rails and the ring stayed at its balanced point. The kick is 77 dac units (220 uA),
* 4.5 times the second cut's with the rails' capacitance. It copies the unfiltered reference, so
* its switching stays off the band-bias filter.
XRH enb hd vss sky130_fd_pr__res_high_po_0p35 l=60
XCH hd vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
XHN holdb hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHP holdb hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGN hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGP hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XKS sum hold kick vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XKC kick ibp_osc kicks vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=77
XRK kicks vss vss sky130_fd_pr__res_high_po_1p41 l=2.74

* reference
* Seven dac units (20 uA). A unit is 1.3/2 at gm/ID about 10 (the L 1 table, W/L kept) over 70
* kohm, so 0.2 V of degeneration cuts each unit's own noise about nine times. The resistors are cut
* to length per device, because the kit's resistor ignores m and mult.
XREF ibp_osc ibp_osc refs vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=7
XRREF refs vss vss sky130_fd_pr__res_high_po_1p41 l=42.2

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
* base 38 units (108 uA), less the fine tail's 26 uA: code 0 near 460 MHz at tt and 560 MHz at
* ss_hot at vctrl 0.45 V, where the dac and the ring are fastest
XB0 sum vbias b0s vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=38
XRB0 b0s vss vss sky130_fd_pr__res_high_po_1p41 l=6.79
* LSB one unit: with every ring node's capacitance raised for an extraction ratio of 0.6, code 31
* still reaches 630 MHz at ss_hot at vctrl 0.45 V; the step near 600 MHz is about 3%
XD0 d0 vbias s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
XD1 d1 vbias s1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=2
XD2 d2 vbias s2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4
XD3 d3 vbias s3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=8
XD4 d4 vbias s4 vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=16
XRD0 s0 vss vss sky130_fd_pr__res_high_po_1p41 l=302.7
XRD1 s1 vss vss sky130_fd_pr__res_high_po_1p41 l=150.8
XRD2 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=74.8
XRD3 s3 vss vss sky130_fd_pr__res_high_po_1p41 l=36.8
XRD4 s4 vss vss sky130_fd_pr__res_high_po_1p41 l=17.8

* band switches
* a few mV at the bit current; each bit's complement from a minimum inverter
XSW0 vss sum dump band0 bandb0 d0 osc_dac_bit
XSW1 vss sum dump band1 bandb1 d1 osc_dac_bit m=2
XSW2 vss sum dump band2 bandb2 d2 osc_dac_bit m=4
XSW3 vss sum dump band3 bandb3 d3 osc_dac_bit m=8
XSW4 vss sum dump band4 bandb4 d4 osc_dac_bit m=16
XIN0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN4 bandb4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP4 bandb4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* dump
* a pfet diode at the sum diode's density, so a bit's drain moves little when it is steered; cut
* in standby
XDD dump dump dsrc vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XDE dsrc enb vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58

* fine port
XFINE vdd vss vctrl vmid en sum vbias ibp_osc band1 band2 band3 band4 osc_fine

* sum diode and copies
* enable switch between the sum node and its diode; vbp sits near 0.7 V, so an nfet
XEN vbp en sum vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
* 70 to 160 uA over the bands at L 0.5, gm/ID about 12 at tt
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58
* half the sum current into the vbn diode, a tenth of the starve nfet
XCN vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=25.2 l=0.5 ad=7.308 as=7.308 pd=50.98 ps=50.98
* irep: 5/18 of the sum current, so the lock detector's replica stage (a ninth of a ring stage
* on twice irep) runs at the ring's current density
XRP irep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* iband: a quarter of the sum current, into the pump's nfet diode
XIB iband vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* standby
* bias rails to their off levels
XOFP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
XOFN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18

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
Cwsum sum vss 10f
Cwdump dump vss 10f
Cwvbp vbp vss 30f
Cwvbn vbn vss 30f
Cwref ibp_osc vss 5f
.ends osc
