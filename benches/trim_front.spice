* a trim's input stage as the ring sees it: its inverter, then stage a (8 and 11.5 um) loaded by
* stage b's gates and the mid-code banks
.subckt trim_front vdd vss in
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
xn2 a n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 a n1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.33 as=3.33 pd=23.58 ps=23.58
ca a vss 60f
cw n1 vss 3f
.ends trim_front
