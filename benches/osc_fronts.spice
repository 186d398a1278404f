* the ring's loads for the band table, cut to the part that moves while the code and vctrl are held
* The band tables on these agree with those on the whole loads (osc_loads.spice) within 0.032% at
* tt, ss_hot and ff_cold, and take 7.6 CPU minutes at tt where the whole loads take 23.4.

* a trim at mid-code (duty and delay 16) with its code drivers replaced by the levels they hold
* Each bank's on units and off units are merged into one device each. Every unit has the same
* time constant, so the merged node moves exactly as each unit's did.
.subckt trim_mid vdd vss in out
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
xn2 a n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 a n1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.33 as=3.33 pd=23.58 ps=23.58
xn3 b a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 b a vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.33 as=3.33 pd=23.58 ps=23.58
xn4 out b vss vss sky130_fd_pr__nfet_01v8 w=7.7 l=0.15 ad=2.23 as=2.23 pd=15.98 ps=15.98
xp4 out b vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.78 as=4.78 pd=33.58 ps=33.58

* bank a: 15 units on, 16 off
xsaon a vdd acon vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=15 m=15
xcaon acon vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=15 m=15
xsaoff a vss acoff vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xcaoff acoff vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=16 m=16

* bank b: 16 units on, 15 off
xsbon b vdd bcon vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xcbon bcon vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=16 m=16
xsboff b vss bcoff vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=15 m=15
xcboff bcoff vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=15 m=15

* delay bank: 16 units on, 15 off
xsdon out vdd dcon vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xtdon out vss dcon vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xcdon dcon vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mult=16 m=16
xsdoff out vss dcoff vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=15 m=15
xtdoff out vdd dcoff vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=15 m=15
xcdoff dcoff vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mult=15 m=15

cwn1 n1 vss 2f
cwa a vss 6f
cwb b vss 6f
cwout out vss 6f
.ends trim_mid

* the divider's input buffer and its first stage, held in reset as in the whole divider
.subckt div8_front vdd vss clk
xn1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.45 as=0.45 pd=3.7 ps=3.7
xn2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xp2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.9 as=0.9 pd=6.78 ps=6.78
xs1 vdd vss ck s1 vss div8_tspc
xtap vdd vss s1 cnt div8_tap
ccnt cnt vss 62f
cwckb ckb vss 1f
cwck ck vss 3f
.ends div8_front

* the lock detector's starve bias and its stage's starve devices, whose rails stay put while up and
* dn are low
.subckt lockdet_front vdd vss irep
xdn irep irep vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmn vbp irep vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkn vss irep vss vss sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsn vss irep vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
cwirep irep vss 5f
.ends lockdet_front

* trims with their obufs and the serializer's load, as in osc_loads.spice
Xtrim_i vdd 0 i t_i trim_mid
Xobuf_i vdd 0 t_i o_i obuf
Cload_i o_i 0 67f
Xtrim_ib vdd 0 ib t_ib trim_mid
Xobuf_ib vdd 0 t_ib o_ib obuf
Cload_ib o_ib 0 67f
Xtrim_q vdd 0 q t_q trim_mid
Xobuf_q vdd 0 t_q o_q obuf
Cload_q o_q 0 67f
Xtrim_qb vdd 0 qb t_qb trim_mid
Xobuf_qb vdd 0 t_qb o_qb obuf
Cload_qb o_qb 0 67f

Xdiv_front vdd 0 i div8_front
Xlock_front vdd 0 irep lockdet_front
