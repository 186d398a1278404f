* lockdet: flags a reference cycle whose up and dn pulses differ by more than about 250 ps

* one ring stage at half the oscillator's widths, starved from its own rails
.subckt lockdet_stage vdd vss vbp vbn inp inn outp outn

* starve devices
* half the ring stage's 20 and 14 um, so 2 x irep at the ring's current density
XSP vp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSN vn vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* inverters
* half the ring's 4/2 um at L 0.15
XMPA outp inp vp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA outp inp vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB outn inn vp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB outn inn vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch
* half the ring's 2/1 um latch
XLPA outp outn vp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNA outp outn vn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLPB outn outp vp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB outn outp vn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamp loads
* the ring's standby clamps, off here; minimum width, so not halved
XCPA outp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCNA outp vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCPB outn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCNB outn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
Cwp outp vss 2f
Cwn outn vss 2f
.ends lockdet_stage

.subckt lockdet vdd vss up dn irep clr miss

* starve bias
* The ring's own diodes at its current density, so the replica rails sit where the ring's do.
* the ring's vbn diode, 3.5/0.5 at isum = irep
XDN irep irep vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
* a quarter of irep, to save power in the vbp branch
XMN vbp irep vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.5 ad=0.26 as=0.26 pd=2.34 ps=2.34
* a quarter of the ring's vbp diode (5/0.5) for a quarter of the current
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08

* first edge and skew
Xfirst up dn vss vss vdd vdd first sky130_fd_sc_hd__or2_1
Xfirstb up dn vss vss vdd vdd firstb sky130_fd_sc_hd__nor2_1
Xskew up dn vss vss vdd vdd skew sky130_fd_sc_hd__xor2_1

* window
* Two replica stages delay the first edge; A only gives B a ring-like input edge.
* skew is then sampled, and it is high only while one pulse has started and the other has not,
* so a short first pulse that the stages swallow can't set miss either.
XSA vdd vss vbp irep firstb first arise afall lockdet_stage
XSB vdd vss vbp irep arise afall bfall brise lockdet_stage

* flag
* buf_2 on the clock is the fixed part of the window, about 20 ps more than buf_1
Xclk brise vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Xclkdummy bfall vss vss vdd vdd clkdummy sky130_fd_sc_hd__buf_2
Xdata skew miss vss vss vdd vdd data sky130_fd_sc_hd__or2_1
Xclrb clr vss vss vdd vdd clrb sky130_fd_sc_hd__inv_1
Xflag clk data clrb vss vss vdd vdd miss sky130_fd_sc_hd__dfrtp_1

* wire estimates
Cwskew skew vss 3f
Cwfirst first vss 3f
Cwfirstb firstb vss 3f
Cwarise arise vss 2f
Cwafall afall vss 2f
Cwclk clk vss 2f
Cwdata data vss 2f
Cwmiss miss vss 5f
Cwirep irep vss 5f
.ends lockdet
