* seiq model bench: impulse sensitivity of the ring, a clean copy beside a kicked copy
* Run in its run folder, which holds header.spice and cells.spice (linked) and stimulus.spice
* (band, vctrl and kick sources and the .tran line, written by benches/model.py). Both copies take
* the same time steps, so the phase difference between them is the kicks' alone.
.include header.spice
.include cells.spice

.include trim_front.spice

* one ring with its bias and phase loads, band filter bypass open as in lock
.subckt model_ring vdd vctrl band0 band1 band2 band3 band4 en i ib q qb
vosc vdd_osc 0 {vdd}
xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias
xncp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2.24 l=1 ad=0.65 as=0.65 pd=5.06 ps=5.06
xosc vdd_osc 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en 0 i ib q qb irep iband osc
* the pump's input diode on iband, at gm/ID 10 for 20 uA
xnband iband iband 0 0 sky130_fd_pr__nfet_01v8 w=4.48 l=1 ad=1.3 as=1.3 pd=9.54 ps=9.54
xfront_i vdd 0 i trim_front
xfront_ib vdd 0 ib trim_front
xfront_q vdd 0 q trim_front
xfront_qb vdd 0 qb trim_front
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
