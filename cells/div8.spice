* div8: divide-by-8 with a reference-aligned restart

* TSPC toggle stage, held with q high while run is low
.subckt div8_tspc vdd vss ck q run

* first stage
* x charges through two PMOS in half a clock period (360 ps at 1.4 GHz), 1.3 um each
XP1 p1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XP2 x ck p1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
* two in series with the hold switch, so 1.0 um each
XN1 x q nx vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1H nx run vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds x high so that a held stage settles to q high; no contention, so minimum width
XP1H x run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge stage
* precharges y in half a period; single PMOS, so 1.0 um
XP3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two in series discharge y and the output stage gates, 1.0 um each
XN2 y x ny vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 ny ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
* drives its own D gates and the next stage's clock pins, about 8 fF
XP4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
* three in series with the hold switch, so 1.0 um each
XN4 q ck nq1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 nq1 y nq2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5H nq2 run vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sets q high at once while held, so a stopped clock still leaves the chain at its start state
XP4H q run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
Cwx x vss 1f
Cwy y vss 1f
Cwq q vss 2f
.ends div8_tspc


* count tap: the first stage's output through two inverters to the logic's band counter
.subckt div8_tap vdd vss in out
* minimum inverter, so the first stage's q carries about 2 fF more and still toggles at 1.4 GHz at ff_cold
XMN1 outb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 outb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* size 3.4 with p/n 2.4 into 18 flop clock pins and 30 fF of wire, about 62 fF: edges of 160 to 190 ps
* at ss_hot, a tenth of cnt's period on the top band
XMN2 out outb vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
XMP2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=5.3 l=0.15 ad=1.54 as=1.54 pd=11.18 ps=11.18
Cwoutb outb vss 1f
.ends div8_tap


.subckt div8 vdd vss clk ref rst_n div ready cnt

* input buffer
* first inverter is the ring load, about 3 fF: Wn 0.65 with p/n 2.4
XMN1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMP1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.45 as=0.45 pd=3.7 ps=3.7
* size 2 into 9 fF of clock pins and wire: 47 ps at ss_hot (inverter table size 2, 10 fF)
XMN2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMP2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.9 as=0.9 pd=6.78 ps=6.78

* release on the reference
Xrelease ref vdd rst_n vss vss vdd vdd ready sky130_fd_sc_hd__dfrtp_1

* divider chain
* Held, the chain sits at count 7 with every output high. The count then falls on each clock
* rise, so s3 falls after 4 clock edges and rises after 8.
Xs1 vdd vss ck s1 ready div8_tspc
Xs2 vdd vss s1 s2 ready div8_tspc
Xs3 vdd vss s2 s3 ready div8_tspc

* count output, f_clk/2, high while held
Xtap vdd vss s1 cnt div8_tap

* output gate
* s3 is high at release, so div is gated until s3 has fallen once. The first div rise then
* comes a whole output period after release, where the next reference edge lands.
* minimum inverter into one flop clock pin
XMN3 s3n s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3 s3n s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xarm s3n vdd ready vss vss vdd vdd armed sky130_fd_sc_hd__dfrtp_1
* nand: series NMOS at 0.84 um, parallel PMOS at 0.84 um, into 3 fF
XMN4 divb s3 nd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN5 nd armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP4 divb s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP5 divb armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* into a buf_2 input and its wire, about 6 fF: size 1.2 with p/n 2.4
XMN6 div divb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
XMP6 div divb vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.55 as=0.55 pd=4.38 ps=4.38

* wire estimates
Cwckb ckb vss 1f
Cwck ck vss 3f
Cwready ready vss 3f
Cwdiv div vss 2f
.ends div8
