* lockdet: flags a reference cycle whose up and dn pulses differ by more than about 250 ps

* one ring stage at a ninth of the oscillator's widths, starved from its own rails
.subckt lockdet_stage vdd vss vbp vbn inp inn outp outn

* starve devices
* a ninth of the ring stage's 360 and 252 um, so 2 x irep at the ring's current density
XSP vp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSN vn vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58

* inverters
* a ninth of the ring's 36/18 um at L 0.15
XMPA outp inp vp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA outp inp vn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB outn inn vp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB outn inn vn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch
* a ninth of the ring's 9/4.5 um latch
XLPA outp outn vp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNA outp outn vn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLPB outn outp vp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB outn outp vn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamp loads
* the ring's standby clamps, off here, at minimum width
XCPA outp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCNA outp vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCPB outn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCNB outn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* next stage's inverter gates, a ninth of the ring's
XGNA vss outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPA vdd outp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGNB vss outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPB vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase loads, half of osc_dummy (a trim input)
XPNA vss outp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPPA vdd outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XPNB vss outn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPPB vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* wire estimates
* With half a trim input this node is a ninth of the ring's (its trim, wire and node capacitor).
* Once the ring is drawn, a ninth of its extracted node capacitance goes here.
Cwp outp vss 3f
Cwn outn vss 3f
.ends lockdet_stage

.subckt lockdet vdd vss up dn irep clr miss

* starve bias
* The ring's own diodes at its current density, so the replica rails sit where the ring's do.
* the ring's vbn diode density (25.2/0.5 at half the sum current), 14/0.5 at irep
XDN irep irep vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
* a quarter of irep, to save power in the vbp branch
XMN vbp irep vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* the sum diode's density (72/0.5) for a quarter of irep
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* About 250 fF on each rail. Without them one switching stage kicked vbp down by 90 mV at
* ss_hot, as the ring's rails with four stages on them are not kicked.
XKN vss irep vss vss sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first and second edges
Xfirst up dn vss vss vdd vdd first sky130_fd_sc_hd__or2_1
Xfirstb up dn vss vss vdd vdd firstb sky130_fd_sc_hd__nor2_1
Xbothb up dn vss vss vdd vdd bothb sky130_fd_sc_hd__nand2_1

* window
* One replica stage, loaded as a ring node, delays the first edge, and an inverter turns its rising
* output into lateb, falling, on the fast part of the stage's edge. The arbiter sets the window
* against the second edge, so the kit gates before it (nor2 on one side, nand2 on the other) take
* each other's corner out, and no flop's setup is in it.
XS vdd vss vbp irep firstb first rise fall lockdet_stage
* 4/0.5 trips well below vdd/2, before the stage's slow tail; a wider nfet shortens the window
XLP lateb rise vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLN lateb rise vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the same inverter's gates on fall
XFP vdd fall vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFN vss fall vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* arbiter
* qa rises when lateb falls before bothb (a miss), qb when bothb falls first. Both inputs carry
* one nor2 input and one inv_1.
Xqa lateb qb vss vss vdd vdd qa sky130_fd_sc_hd__nor2_1
Xqb bothb qa vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
Xlate0 lateb vss vss vdd vdd late0 sky130_fd_sc_hd__inv_1
Xboth bothb vss vss vdd vdd both sky130_fd_sc_hd__inv_1

* hit
* qa sampled once a reference cycle while both pulses are still high, so the arbiter has settled
* and holds; it stands until the next sample
Xhclk both vss vss vdd vdd hclk sky130_fd_sc_hd__buf_2
Xhit hclk qa vss vss vdd vdd hit sky130_fd_sc_hd__dfxtp_1

* late set
* A hit is added to miss about 3.5 ns after the window ends (4.5 ns at ss_hot), well clear of the clear
* pulse and of the logic's sampling edge, which both sit near a reference edge as the pulses do.
* A one-shot: armed rises with late0 and falls when its delayed copy arrives, so the chain carries
* a wide pulse. Delaying a short pulse itself lost it at ss_hot.
Xarm late0 vdd lateb_n vss vss vdd vdd armed sky130_fd_sc_hd__dfrtp_1
Xlate1 armed vss vss vdd vdd late1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlate2 late1 vss vss vdd vdd late2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlate3 late2 vss vss vdd vdd late3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlate4 late3 vss vss vdd vdd late4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlate5 late4 vss vss vdd vdd late sky130_fd_sc_hd__clkdlybuf4s50_1
Xlaten late vss vss vdd vdd lateb_n sky130_fd_sc_hd__inv_1

* flag
* A pulse still alone when late comes (no second edge, so no sample) is a miss too.
Xalone first bothb vss vss vdd vdd alone sky130_fd_sc_hd__and2_1
Xhold hit miss alone vss vss vdd vdd held sky130_fd_sc_hd__or3_1
Xflag late held clearb vss vss vdd vdd miss sky130_fd_sc_hd__dfrtp_1

* clear pulse
* clearb is low for about 1 ns after clr rises, so the level of clr does not matter
Xcd1 clr vss vss vdd vdd cd1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xcd2 cd1 vss vss vdd vdd cd2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xcd3 cd2 vss vss vdd vdd cd3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xcdb cd3 vss vss vdd vdd cdb sky130_fd_sc_hd__inv_1
Xclear clr cdb vss vss vdd vdd clearb sky130_fd_sc_hd__nand2_1

* wire estimates
Cwfirst first vss 3f
Cwfirstb firstb vss 3f
Cwbothb bothb vss 3f
Cwlateb lateb vss 2f
Cwqa qa vss 2f
Cwqb qb vss 2f
Cwhit hit vss 2f
Cwarmed armed vss 2f
Cwlate late vss 2f
Cwheld held vss 2f
Cwclearb clearb vss 2f
Cwmiss miss vss 5f
Cwirep irep vss 5f
.ends lockdet
