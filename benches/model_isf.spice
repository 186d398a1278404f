* seiq model bench: impulse sensitivity of the ring, a clean copy beside a kicked copy
* Run in its run folder, which holds header.spice and cells.spice (linked) and stimulus.spice
* (band, vctrl and kick sources and the .tran line, written by benches/model.py). Both copies take
* the same time steps, so the phase difference between them is the kicks' alone.
.include header.spice
.include cells.spice

* a trim's input stage as the ring sees it: its inverter, then stage a (8 and 11.5 um) loaded by
* stage b's gates and the mid-code banks
.subckt model_trim_front vdd vss in
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
xn2 a n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 a n1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.33 as=3.33 pd=23.58 ps=23.58
ca a vss 60f
cw n1 vss 3f
.ends model_trim_front

* one ring with its bias and phase loads, band filter bypass open as in lock
.subckt model_ring vdd vctrl band0 band1 band2 band3 band4 en i ib q qb
vosc vdd_osc 0 {vdd}
xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias
xncp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2.24 l=1 ad=0.65 as=0.65 pd=5.06 ps=5.06
xosc vdd_osc 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en 0 i ib q qb irep osc
xfront_i vdd 0 i model_trim_front
xfront_ib vdd 0 ib model_trim_front
xfront_q vdd 0 q model_trim_front
xfront_qb vdd 0 qb model_trim_front
xdiv vdd 0 i 0 0 div ready div8
xnrep irep irep 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends model_ring

vdd vdd 0 {vdd}
xclean vdd vctrl band0 band1 band2 band3 band4 en i ib q qb model_ring
xkicked vdd vctrl band0 band1 band2 band3 band4 en ki kib kq kqb model_ring

.include stimulus.spice
.option method=trap

.control
set num_threads=1
set noaskquit
run
wrdata isf.txt v(i) v(ki) v(ib) v(xclean.xosc.s4b) v(xclean.xosc.s4a) v(xclean.xosc.xst1.vp) v(xclean.xosc.xst1.vn)
rusage accept time
quit
.endc
.end
