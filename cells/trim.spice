* trim: duty and delay trim of one phase
.subckt trim vdd vss in duty0 duty1 duty2 duty3 duty4 delay0 delay1 delay2 delay3 delay4 out

* input stage
* light load on the oscillator's restorer, about 5 fF. p/n 2.0 keeps its rise and fall equal at ss_hot: it drives 20 um
* of gate, and at p/n 2.4 it alone moved the duty cycle by 1.4% there.
XMN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78

* duty stage a, slow rise
* p/n 1.4, well under equal edges (2.6 at tt), so a unit load moves the rise of a by about
* 0.8 ps more than its fall at tt (PMOS 5.5, NMOS 2.1 ps um/fF, inverter table size 1)
XMN2 a n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 a n1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.33 as=3.33 pd=23.58 ps=23.58

* duty stage b, slow rise
* the same skew as stage a, so the two banks cancel in the mean delay
XMN3 b a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 b a vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.33 as=3.33 pd=23.58 ps=23.58

* delay stage
* sets the step with the 1.0 um unit: 0.36 ps/fF at ss_hot by the inverter table (size 1, 20 to
* 50 fF), about 2 ps a unit with the slow edge from b
XMN4 out b vss vss sky130_fd_pr__nfet_01v8 w=7.7 l=0.15 ad=2.23 as=2.23 pd=15.98 ps=15.98
* p/n 2.1, a little under equal edges (2.6 by the inverter table at tt), which centres the
* duty cycle of trim and obuf over the corners
XMP4 out b vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.78 as=4.78 pd=33.58 ps=33.58

* code drivers
* A minimum inverter takes each code bit, then bit drivers scaled with the bank, so the
* gate bounce through a switch's overlap is the same per unit on every bit. A shared
* minimum driver lets the big bits bootstrap, and the duty step at 15 to 16 grew to 2.3 LSB.
XNdu0 dus0 duty0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdu0 dus0 duty0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdb0 gb0 dus0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdb0 gb0 dus0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNda0 ga0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPda0 ga0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNde0 des0 delay0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPde0 des0 delay0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdd0 gd0 des0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdd0 gd0 des0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdn0 gdn0 gd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdn0 gdn0 gd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdu1 dus1 duty1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdu1 dus1 duty1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdb1 gb1 dus1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
XPdb1 gb1 dus1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=2 m=2
XNda1 ga1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
XPda1 ga1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=2 m=2
XNde1 des1 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPde1 des1 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdd1 gd1 des1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
XPdd1 gd1 des1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=2 m=2
XNdn1 gdn1 gd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=2 m=2
XPdn1 gdn1 gd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=2 m=2
XNdu2 dus2 duty2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdu2 dus2 duty2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdb2 gb2 dus2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XPdb2 gb2 dus2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=4 m=4
XNda2 ga2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XPda2 ga2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=4 m=4
XNde2 des2 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPde2 des2 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdd2 gd2 des2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XPdd2 gd2 des2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=4 m=4
XNdn2 gdn2 gd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XPdn2 gdn2 gd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=4 m=4
XNdu3 dus3 duty3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdu3 dus3 duty3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdb3 gb3 dus3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
XPdb3 gb3 dus3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=8 m=8
XNda3 ga3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
XPda3 ga3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=8 m=8
XNde3 des3 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPde3 des3 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdd3 gd3 des3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
XPdd3 gd3 des3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=8 m=8
XNdn3 gdn3 gd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=8 m=8
XPdn3 gdn3 gd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=8 m=8
XNdu4 dus4 duty4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdu4 dus4 duty4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdb4 gb4 dus4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
XPdb4 gb4 dus4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=16 m=16
XNda4 ga4 gb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
XPda4 ga4 gb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=16 m=16
XNde4 des4 delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPde4 des4 delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdd4 gd4 des4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
XPdd4 gd4 des4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=16 m=16
XNdn4 gdn4 gd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=16 m=16
XPdn4 gdn4 gd4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=16 m=16

* switched loads
* Units: MIM 1.2 x 1.2 um (3.6 fF at tt) on a and b, 1.0 x 1.0 um (2.6 fF) on out; capm.1
* sets a 1.0 um minimum width. Each sits behind a 0.5 um switch (about 2 kohm), and bits
* scale both by m, so every bit has the same time constant. Bank a takes the complement
* of the duty code and bank b the code, so the total load and the mean delay stay put.
XSa0 a ga0 ac0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCa0 ac0 vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XSa1 a ga1 ac1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
XCa1 ac1 vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=2 m=2
XSa2 a ga2 ac2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
XCa2 ac2 vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=4 m=4
XSa3 a ga3 ac3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
XCa3 ac3 vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=8 m=8
XSa4 a ga4 ac4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
XCa4 ac4 vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=16 m=16
XSb0 b gb0 bc0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCb0 bc0 vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XSb1 b gb1 bc1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
XCb1 bc1 vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=2 m=2
XSb2 b gb2 bc2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
XCb2 bc2 vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=4 m=4
XSb3 b gb3 bc3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
XCb3 bc3 vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=8 m=8
XSb4 b gb4 bc4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
XCb4 bc4 vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=16 m=16
* The delay bank uses transmission gates: behind an NMOS alone the unit follows out only
* up to vdd - Vt, so it loads the rise of out about three times more than the fall and
* the delay code would also move the duty cycle.
XSd0 out gd0 dc0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTd0 out gdn0 dc0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCd0 dc0 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
XSd1 out gd1 dc1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
XTd1 out gdn1 dc1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
XCd1 dc1 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mult=2 m=2
XSd2 out gd2 dc2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
XTd2 out gdn2 dc2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
XCd2 dc2 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mult=4 m=4
XSd3 out gd3 dc3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
XTd3 out gdn3 dc3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
XCd3 dc3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mult=8 m=8
XSd4 out gd4 dc4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
XTd4 out gdn4 dc4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
XCd4 dc4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mult=16 m=16

* wire estimates
Cwn1 n1 vss 2f
Cwa a vss 6f
Cwb b vss 6f
Cwout out vss 6f
.ends trim
