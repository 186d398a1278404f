* seiq model bench: the ring with its phase loads, band code, vctrl and the q trim's codes stepped
* Run in its run folder, which holds header.spice and cells.spice (linked) and stimulus.spice
* (vctrl, band, trim code and bias_fast sources and the .tran line, written by benches/model.py).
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

vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}

* bias with ref held low; the pump's bias diode on ibp_cp
xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias
xncp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2.24 l=1 ad=0.65 as=0.65 pd=5.06 ps=5.06

* ring
xosc vdd_osc 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en bias_fast i ib q qb irep osc

* phase loads: the q trim as built, with its obuf and the serializer's pins and wire as one
* capacitor, the others as their input stages; divider on i held in reset, lock detector's
* replica diode on irep
xfront_i vdd 0 i model_trim_front
xfront_ib vdd 0 ib model_trim_front
xtrim_q vdd 0 q duty0 duty1 duty2 duty3 duty4 delay0 delay1 delay2 delay3 delay4 t_q trim
xobuf_q vdd 0 t_q o_q obuf
cload_q o_q 0 67f
xfront_qb vdd 0 qb model_trim_front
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
