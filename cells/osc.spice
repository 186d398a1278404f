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
* 18/36 at L 0.15, 28 times the inverter table's unit; L 0.3 costs the extracted ring's headroom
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

* a dac source steered to the sum node only while both selects are high
.subckt osc_dac_and2 vss sum dump a b ab bb d
XSA x a d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB sum b x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDA dump ab d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDB dump bb d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends osc_dac_and2

* the same with three selects
.subckt osc_dac_and3 vss sum dump a b c ab bb cb d
XSA x a d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB y b x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSC sum c y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDA dump ab d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDB dump bb d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDC dump cb d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends osc_dac_and3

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
* the 14-unit sink less (vctrl - vmid) / R, and its copy sources that into the sum node, so the
* ring gets the dac current less the sink plus (vctrl - vmid) / R. R is split into a base branch
* and branches switched as the dac's sources, so 1/R follows the dac's weights and the current per
* volt stays a fixed share of the band current at every code.
.subckt osc_fine vdd vss vctrl vmid en sum vbias ibp_osc band0 band1 band2 band3 band4 bandb3 bandb4

* amplifiers
Xampf follow vctrl gate_follow en ibp_osc vdd vss osc_fine_amp
Xampc centre vmid gate_centre en ibp_osc vdd vss osc_fine_centre_amp

* drivers and the copy into sum
* 7 to 53 uA over the codes, the range and the corners at L 0.5, the sum diode's density at 26 uA
XDF follow gate_follow vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XDC centre gate_centre vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XDO sum gate_centre vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58

* sinks, 14 dac units under centre and 16 under follow
* The centre sink is in the ring's current, so it sits on the filtered dac gate and keeps
* conducting in standby. The follow sink only carries the follow driver's current, so it copies
* the reference and is cut in standby, where its switching stays off the band-bias filter. At
* code 31 (80 units) and ff_cold the port moves up to about 33 uA over half the range, so each
* driver keeps at least about 13 uA; with nine and twelve units the centre driver was cut off
* there and the follow driver fell to a few uA.
XTCS centre en tcd vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
XTC tcd vbias tc vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=14
* In standby the centre sink draws from vdd instead, as the dac units draw from the dump, so it
* stays in saturation and its gate keeps its charge. Cut, it handed that charge to the band-bias
* filter: after a long standby vbias woke 4.9 to 6.6 mV high, 1.2 to 1.9% of frequency.
XTCP tcd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRTC tc vss vss sky130_fd_pr__res_high_po_1p41 l=20.93
XTFS follow en tfd vss sky130_fd_pr__nfet_01v8 w=10.7 l=0.15 ad=3.103 as=3.103 pd=21.98 ps=21.98
XTF tfd ibp_osc tf vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=16
XRTF tf vss vss sky130_fd_pr__res_high_po_1p41 l=18.3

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
* Drivers off, and follow and centre held at vdd with their sinks off them, so each Miller capacitor
* waits near the voltage it holds in operation. With the nodes pulled to vss instead, each
* capacitor had to swing about 2 V at the amplifier's tail current after en, and at ss_hot the
* ring's period was still 13% long 95 ns after en.
XOF gate_follow en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOC gate_centre en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPF follow en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPC centre en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* code-scaled resistor
* One unit of ring current is 2.86 uA at tt, and one unit's branch is 1.49 Mohm, so (vctrl - vmid)
* / R is about 23.5% of the band current per volt at tt. The branches follow the dac's three
* segments through the same selects. The 2/3 and 4/3 unit bits of the lowest segment have no
* branch: their mean, one unit, is in the base branch (29 units) and taken back from band4's (11),
* so the current per volt is within 3.6% of its share at every code. The switches sit at the centre
* end, whose level is fixed; a chain of n switches is n times as wide, about 1% of its branch.
XR0 follow r0 vss sky130_fd_pr__res_high_po_0p35 l=51.4
XRA2 follow ra2 vss sky130_fd_pr__res_high_po_0p35 l=558.8
XRA3 follow ra3 vss sky130_fd_pr__res_high_po_0p35 l=279.4
XRO1 follow ro1 vss sky130_fd_pr__res_high_po_0p35 l=135.5
XRE0 follow re0 vss sky130_fd_pr__res_high_po_0p35 l=827.8
XRE1 follow re1 vss sky130_fd_pr__res_high_po_0p35 l=413.9
XRE2 follow re2 vss sky130_fd_pr__res_high_po_0p35 l=206.9
XRO2 follow ro2 vss sky130_fd_pr__res_high_po_0p35 l=103.5
XRC0 follow rc0 vss sky130_fd_pr__res_high_po_0p35 l=413.9
XRC1 follow rc1 vss sky130_fd_pr__res_high_po_0p35 l=206.9
XRC2 follow rc2 vss sky130_fd_pr__res_high_po_0p35 l=103.5
XS0 r0 en centre vss sky130_fd_pr__nfet_01v8 w=7.54 l=0.15 ad=2.187 as=2.187 pd=15.66 ps=15.66
XSA2a ra2 band2 ra2_1 vss sky130_fd_pr__nfet_01v8 w=1.39 l=0.15 ad=0.403 as=0.403 pd=3.36 ps=3.36
XSA2b ra2_1 bandb4 centre vss sky130_fd_pr__nfet_01v8 w=1.39 l=0.15 ad=0.403 as=0.403 pd=3.36 ps=3.36
XSA3a ra3 band3 ra3_1 vss sky130_fd_pr__nfet_01v8 w=2.77 l=0.15 ad=0.803 as=0.803 pd=6.12 ps=6.12
XSA3b ra3_1 bandb4 centre vss sky130_fd_pr__nfet_01v8 w=2.77 l=0.15 ad=0.803 as=0.803 pd=6.12 ps=6.12
XSO1 ro1 band4 centre vss sky130_fd_pr__nfet_01v8 w=2.86 l=0.15 ad=0.829 as=0.829 pd=6.3 ps=6.3
XSE0a re0 band0 re0_1 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSE0b re0_1 band4 re0_2 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSE0c re0_2 bandb3 centre vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSE1a re1 band1 re1_1 vss sky130_fd_pr__nfet_01v8 w=2.81 l=0.15 ad=0.815 as=0.815 pd=6.2 ps=6.2
XSE1b re1_1 band4 re1_2 vss sky130_fd_pr__nfet_01v8 w=2.81 l=0.15 ad=0.815 as=0.815 pd=6.2 ps=6.2
XSE1c re1_2 bandb3 centre vss sky130_fd_pr__nfet_01v8 w=2.81 l=0.15 ad=0.815 as=0.815 pd=6.2 ps=6.2
XSE2a re2 band2 re2_1 vss sky130_fd_pr__nfet_01v8 w=5.62 l=0.15 ad=1.63 as=1.63 pd=11.82 ps=11.82
XSE2b re2_1 band4 re2_2 vss sky130_fd_pr__nfet_01v8 w=5.62 l=0.15 ad=1.63 as=1.63 pd=11.82 ps=11.82
XSE2c re2_2 bandb3 centre vss sky130_fd_pr__nfet_01v8 w=5.62 l=0.15 ad=1.63 as=1.63 pd=11.82 ps=11.82
XSO2a ro2 band3 ro2_1 vss sky130_fd_pr__nfet_01v8 w=7.49 l=0.15 ad=2.172 as=2.172 pd=15.56 ps=15.56
XSO2b ro2_1 band4 centre vss sky130_fd_pr__nfet_01v8 w=7.49 l=0.15 ad=2.172 as=2.172 pd=15.56 ps=15.56
XSC0a rc0 band0 rc0_1 vss sky130_fd_pr__nfet_01v8 w=2.81 l=0.15 ad=0.815 as=0.815 pd=6.2 ps=6.2
XSC0b rc0_1 band4 rc0_2 vss sky130_fd_pr__nfet_01v8 w=2.81 l=0.15 ad=0.815 as=0.815 pd=6.2 ps=6.2
XSC0c rc0_2 band3 centre vss sky130_fd_pr__nfet_01v8 w=2.81 l=0.15 ad=0.815 as=0.815 pd=6.2 ps=6.2
XSC1a rc1 band1 rc1_1 vss sky130_fd_pr__nfet_01v8 w=5.62 l=0.15 ad=1.63 as=1.63 pd=11.82 ps=11.82
XSC1b rc1_1 band4 rc1_2 vss sky130_fd_pr__nfet_01v8 w=5.62 l=0.15 ad=1.63 as=1.63 pd=11.82 ps=11.82
XSC1c rc1_2 band3 centre vss sky130_fd_pr__nfet_01v8 w=5.62 l=0.15 ad=1.63 as=1.63 pd=11.82 ps=11.82
XSC2a rc2 band2 rc2_1 vss sky130_fd_pr__nfet_01v8 w=11.23 l=0.15 ad=3.257 as=3.257 pd=23.04 ps=23.04
XSC2b rc2_1 band4 rc2_2 vss sky130_fd_pr__nfet_01v8 w=11.23 l=0.15 ad=3.257 as=3.257 pd=23.04 ps=23.04
XSC2c rc2_2 band3 centre vss sky130_fd_pr__nfet_01v8 w=11.23 l=0.15 ad=3.257 as=3.257 pd=23.04 ps=23.04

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
* The clamps let go about 15 ns after en rises. Until then a kick of about 220 uA adds to the band
* current, so the starve rails carry current within 15 ns instead of 60, and the ring's period
* settles within 2% 27 to 49 ns after en (make osc-start). With the clamps released at en and no
* kick, the outputs met across the still floating rails and the ring stayed at its balanced point.
* The kick is 4.5 times the second cut's, with the rails' capacitance. It is a switched resistor
* from the sum node, because a copy of the reference (77 dac units on ibp_osc) kicked that node by
* 0.48 V at en and left the band-bias filter 60 mV off for microseconds.
* 60 kohm on 0.37 pF, then two minimum inverters
XRH enb hd vss sky130_fd_pr__res_high_po_0p35 l=60
XCH hd vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
XHN holdb hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHP holdb hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGN hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGP hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XKS sum hold kick vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
* 2.7 kohm for 220 uA with the sum node near 0.6 V, with XKE's 40 ohm taken off its length, so
* the kick is within 0.5% of its value before XKE at every corner
XRK kick kick_foot vss sky130_fd_pr__res_high_po_1p41 l=10.32
* hold is high through all of standby, so en cuts the kick there and it acts only in the 15 ns
* after en; without it the kick drew about 0.17 mA from the sum node for the whole of standby
XKE kick_foot en vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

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
* 0.4 ms to charge. A transmission gate, because the degenerated reference puts vbias near 1.0 V,
* where a lone nfet barely conducts.
XBF ibp_osc bias_fast vbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBFP ibp_osc bias_fastb vbias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBIN bias_fastb bias_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIP bias_fastb bias_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* band current: base and a three-segment dac into the sum node
* With the temperature-compensated ibp_osc the process spread is no longer offset by the corner
* temperatures, so 600 MHz needs 30, 36 and 44 units of ring current at ff_cold, tt and ss_hot and
* 75 on the headroom deck at ss_hot. A binary dac over that span put tt on code 6, so the step grows with the
* code instead. Codes 0 to 15 step by 2/3 unit, 16 to 23 by 1.8 units and 24 to 31 by 3.6, which
* keeps the step near 600 MHz under 4% at ss_hot and every overlap over a third at ff_cold.
* base 42 units, less the fine port's centre sink of 14: code 0 near 490 MHz at ff_cold, vctrl 0.45 V
XB0 sum vbias b0s vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=42
XRB0 b0s vss vss sky130_fd_pr__res_high_po_1p41 l=6.17

* codes 0 to 15: band0 to band3 at 2/3, 4/3, 8/3 and 16/3 units while band4 is low
XA0 a0 vbias as0 vss sky130_fd_pr__nfet_01v8 w=0.87 l=2 ad=0.252 as=0.252 pd=2.32 ps=2.32
XA1 a1 vbias as1 vss sky130_fd_pr__nfet_01v8 w=0.87 l=2 ad=0.252 as=0.252 pd=2.32 ps=2.32 m=2
XA2 a2 vbias as2 vss sky130_fd_pr__nfet_01v8 w=0.87 l=2 ad=0.252 as=0.252 pd=2.32 ps=2.32 m=4
XA3 a3 vbias as3 vss sky130_fd_pr__nfet_01v8 w=0.87 l=2 ad=0.252 as=0.252 pd=2.32 ps=2.32 m=8
XRA0 as0 vss vss sky130_fd_pr__res_high_po_1p41 l=452.9
XRA1 as1 vss vss sky130_fd_pr__res_high_po_1p41 l=225.8
XRA2 as2 vss vss sky130_fd_pr__res_high_po_1p41 l=112.3
XRA3 as3 vss vss sky130_fd_pr__res_high_po_1p41 l=55.55

* band4: 12 units, so code 16 sits two units above code 15
XO1 o1 vbias os1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=12
XRO1 os1 vss vss sky130_fd_pr__res_high_po_1p41 l=24.12

* codes 16 to 23: band0 to band2 at 1.8, 3.6 and 7.2 units while band4 is high and band3 low
XE0 e0 vbias es0 vss sky130_fd_pr__nfet_01v8 w=1.17 l=2 ad=0.339 as=0.339 pd=2.92 ps=2.92 m=2
XE1 e1 vbias es1 vss sky130_fd_pr__nfet_01v8 w=1.17 l=2 ad=0.339 as=0.339 pd=2.92 ps=2.92 m=4
XE2 e2 vbias es2 vss sky130_fd_pr__nfet_01v8 w=1.17 l=2 ad=0.339 as=0.339 pd=2.92 ps=2.92 m=8
XRE0 es0 vss vss sky130_fd_pr__res_high_po_1p41 l=167.6
XRE1 es1 vss vss sky130_fd_pr__res_high_po_1p41 l=83.21
XRE2 es2 vss vss sky130_fd_pr__res_high_po_1p41 l=41.0

* band3 with band4: 14.4 units, so code 24 sits 1.8 units above code 23
XO2 o2 vbias os2 vss sky130_fd_pr__nfet_01v8 w=1.17 l=2 ad=0.339 as=0.339 pd=2.92 ps=2.92 m=16
XRO2 os2 vss vss sky130_fd_pr__res_high_po_1p41 l=19.89

* codes 24 to 31: band0 to band2 at 3.6, 7.2 and 14.4 units while band4 and band3 are high
XC0 c0 vbias cs0 vss sky130_fd_pr__nfet_01v8 w=1.17 l=2 ad=0.339 as=0.339 pd=2.92 ps=2.92 m=4
XC1 c1 vbias cs1 vss sky130_fd_pr__nfet_01v8 w=1.17 l=2 ad=0.339 as=0.339 pd=2.92 ps=2.92 m=8
XC2 c2 vbias cs2 vss sky130_fd_pr__nfet_01v8 w=1.17 l=2 ad=0.339 as=0.339 pd=2.92 ps=2.92 m=16
XRC0 cs0 vss vss sky130_fd_pr__res_high_po_1p41 l=83.21
XRC1 cs1 vss vss sky130_fd_pr__res_high_po_1p41 l=41.0
XRC2 cs2 vss vss sky130_fd_pr__res_high_po_1p41 l=19.89

* band switches
* A few mV at the source current, one switch width a unit. Every source is steered by series
* switches to the sum node and by parallel ones to the dump, so exactly one path conducts and no
* decoder is needed; each bit's complement comes from a minimum inverter.
XSA0 vss sum dump band0 bandb4 bandb0 band4 a0 osc_dac_and2
XSA1 vss sum dump band1 bandb4 bandb1 band4 a1 osc_dac_and2 m=2
XSA2 vss sum dump band2 bandb4 bandb2 band4 a2 osc_dac_and2 m=3
XSA3 vss sum dump band3 bandb4 bandb3 band4 a3 osc_dac_and2 m=6
XSO1 vss sum dump band4 bandb4 o1 osc_dac_bit m=12
XSE0 vss sum dump band0 band4 bandb3 bandb0 bandb4 band3 e0 osc_dac_and3 m=2
XSE1 vss sum dump band1 band4 bandb3 bandb1 bandb4 band3 e1 osc_dac_and3 m=4
XSE2 vss sum dump band2 band4 bandb3 bandb2 bandb4 band3 e2 osc_dac_and3 m=7
XSO2 vss sum dump band3 band4 bandb3 bandb4 o2 osc_dac_and2 m=14
XSC0 vss sum dump band0 band4 band3 bandb0 bandb4 bandb3 c0 osc_dac_and3 m=4
XSC1 vss sum dump band1 band4 band3 bandb1 bandb4 bandb3 c1 osc_dac_and3 m=7
XSC2 vss sum dump band2 band4 band3 bandb2 bandb4 bandb3 c2 osc_dac_and3 m=14
XIN0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* band3 and band4 select whole segments, about 0.1 pF of switch gates each, so four times the minimum
XIN3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIP3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XIN4 bandb4 band4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIP4 bandb4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* dump
* A pfet diode at the sum diode's density, so a bit's drain moves little when it is steered. In
* standby the sum node joins the dump, so every dac unit keeps its current (about 320 uA at tt)
* and its gate charge. With the dac cut in standby each unit's gate held 8 fC more charge, which
* put 40 mV on vbias at wake, 12% of the band current, and the filter takes 75 us to drain it.
XDD dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58
XSB dump enb sum vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58

* fine port
XFINE vdd vss vctrl vmid en sum vbias ibp_osc band0 band1 band2 band3 band4 bandb3 bandb4 osc_fine

* sum diode and copies
* enable switch between the sum node and its diode; vbp sits near 0.7 V, so an nfet
XEN vbp en sum vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
* about 60 to 300 uA over the bands and corners at L 0.5, gm/ID about 12 at tt near 600 MHz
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
* ri, rq high and rib, rqb low (i, q high and ib, qb low), a state the loop can't hold
XST1 vdd vss vbp vbn holdb hold s4b s4a ri rib osc_stage
XST2 vdd vss vbp vbn holdb hold rib ri s2b s2a osc_stage
XST3 vdd vss vbp vbn holdb hold s2a s2b rq rqb osc_stage
XST4 vdd vss vbp vbn holdb hold rqb rq s4b s4a osc_stage

* phase restorers
* Each output is the inverse of the opposite ring node. The ring's edges are slow (about 320 ps
* from 20 to 80%) and its i/ib crossing sits near 0.82 V at every corner, so its duty cycle at
* vdd/2 falls to 46% at ff_cold, 47.3% at tt and 48.7% at ss_hot. p/n 1.6 puts the switching
* point near that crossing, and without mismatch the phases read 49.9 to 50.2% at every corner.
* 3.9 um of gate, as much as the trim input that the ring nodes carried before.
XRNi i rib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRPi i rib vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XRNib ib ri vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRPib ib ri vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XRNq q rqb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRPq q rqb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XRNqb qb rq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRPqb qb rq vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* divider input on ib, q and qb
* i carries the divider's input inverter, so the other phases carry its copy to keep the four
* restorers' edges equal; without it ib read 0.3% more duty than i
XDLNib vss ib vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XDLPib vdd ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.45 as=0.45 pd=3.7 ps=3.7
XDLNq vss q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XDLPq vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.45 as=0.45 pd=3.7 ps=3.7
XDLNqb vss qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XDLPqb vdd qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.45 as=0.45 pd=3.7 ps=3.7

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
Cwi i vss 3f
Cwib ib vss 3f
Cwq q vss 3f
Cwqb qb vss 3f
.ends osc
