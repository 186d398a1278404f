* obuf: phase output buffer
.subckt obuf vdd vss in out

* input stage
* size 5 (unit 0.65/1.3 um): fanout 2.8 into the output stage, 14 fF on the trim output
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=3.25 l=0.15 ad=0.94 as=0.94 pd=7.08 ps=7.08
* p/n 2.4 for equal rise and fall at tt (inverter table size 4, 20 fF: 36.0/32.6 ps at p/n 2)
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.26 as=2.26 pd=16.18 ps=16.18

* output stage
* size 14: fall within 80 ps at ss_hot into 70 fF (inverter table size 8, 50 fF: fall 57 ps)
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.64 as=2.64 pd=18.78 ps=18.78
* p/n 2.4: rise within 80 ps at ss_hot (inverter table size 8, 50 fF: rise 78 ps at p/n 2)
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=21.8 l=0.15 ad=6.32 as=6.32 pd=44.18 ps=44.18

* wire estimates
Cwmid mid vss 3f
Cwout out vss 4f
.ends obuf
