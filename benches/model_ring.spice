* seiq model bench: the ring with its phase loads, band code, vctrl and the q trim's codes stepped
* Run in its run folder, which holds header.spice and cells.spice (linked) and stimulus.spice
* (vctrl, band, trim code and bias_fast sources and the .tran line, written by benches/model.py).
.include header.spice
.include cells.spice

.include trim_front.spice

vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}

* bias with ref held low; the pump's bias diode on ibp_cp
xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias
xncp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2.24 l=1 ad=0.65 as=0.65 pd=5.06 ps=5.06

* ring
xosc vdd_osc 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en bias_fast i ib q qb irep iband osc
* the pump's input diode on iband, at gm/ID 10 for 20 uA
xnband iband iband 0 0 sky130_fd_pr__nfet_01v8 w=4.48 l=1 ad=1.3 as=1.3 pd=9.54 ps=9.54

* phase loads: the q trim as built, with its obuf and the serializer's pins and wire as one
* capacitor, the others as their input stages; divider on i held in reset, lock detector's
* replica diode on irep
xfront_i vdd 0 i trim_front
xfront_ib vdd 0 ib trim_front
xtrim_q vdd 0 q duty0 duty1 duty2 duty3 duty4 delay0 delay1 delay2 delay3 delay4 t_q trim
xobuf_q vdd 0 t_q o_q obuf
cload_q o_q 0 67f
xfront_qb vdd 0 qb trim_front
xdiv vdd 0 i 0 0 div ready div8
xnrep irep irep 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.include stimulus.spice
.option method=trap

.control
set num_threads=1
set noaskquit
run
wrdata ring.txt v(i) i(vosc) v(q) v(o_q) v(ib) v(qb)
rusage accept time
quit
.endc
.end
