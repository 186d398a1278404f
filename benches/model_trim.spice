* seiq model bench: one trim at mid-code and its obuf, node slopes and capacitances
* Run in its run folder, which holds header.spice and cells.spice (linked) and stimulus.spice
* (the phase source and the kit cells the deck places, written by benches/model.py).
.include header.spice
.include cells.spice
.include stimulus.spice
.option method=trap

vdd vdd 0 {vdd}

* phase edges through two kit inverters, as a ring phase reaches the trim; vhold holds the input
* high for the capacitance runs
vhold phase phase_pwl 0
xfront1 phase 0 0 vdd vdd front sky130_fd_sc_hd__inv_2
xfront2 front 0 0 vdd vdd tin sky130_fd_sc_hd__inv_2

* trim at duty and delay code 16
xtrim vdd 0 tin 0 0 0 0 vdd 0 0 0 0 vdd tout trim
xobuf vdd 0 tout out obuf

* serializer load: two mux2i_2 select pins, the route and the idle detector's input
xm1 0 vdd out 0 0 vdd vdd y1 sky130_fd_sc_hd__mux2i_2
xm2 vdd 0 out 0 0 vdd vdd y2 sky130_fd_sc_hd__mux2i_2
cwire out 0 50f
cqed out 0 10f

* current probes for the node capacitance, off in the transient
itn1 0 xtrim.n1 dc 0 ac 0
ita 0 xtrim.a dc 0 ac 0
itb 0 xtrim.b dc 0 ac 0
itout 0 tout dc 0 ac 0
itmid 0 xobuf.mid dc 0 ac 0
itouto 0 out dc 0 ac 0

.control
set num_threads=1
set noaskquit
tran 2p 9n 0 2p
wrdata trim_wave.txt v(xtrim.n1) v(xtrim.a) v(xtrim.b) v(tout) v(xobuf.mid) v(out)
rusage accept time
* each node's capacitance at 1 THz, where its driver's channel no longer matters, with the phase
* input held low and then high
alter @itn1[acmag] = 1
ac lin 1 1e12 1e12
let itn1_c0 = 1 / (2 * pi * 1e12 * mag(v(xtrim.n1)))
print itn1_c0
alter @itn1[acmag] = 0
alter @ita[acmag] = 1
ac lin 1 1e12 1e12
let ita_c0 = 1 / (2 * pi * 1e12 * mag(v(xtrim.a)))
print ita_c0
alter @ita[acmag] = 0
alter @itb[acmag] = 1
ac lin 1 1e12 1e12
let itb_c0 = 1 / (2 * pi * 1e12 * mag(v(xtrim.b)))
print itb_c0
alter @itb[acmag] = 0
alter @itout[acmag] = 1
ac lin 1 1e12 1e12
let itout_c0 = 1 / (2 * pi * 1e12 * mag(v(tout)))
print itout_c0
alter @itout[acmag] = 0
alter @itmid[acmag] = 1
ac lin 1 1e12 1e12
let itmid_c0 = 1 / (2 * pi * 1e12 * mag(v(xobuf.mid)))
print itmid_c0
alter @itmid[acmag] = 0
alter @itouto[acmag] = 1
ac lin 1 1e12 1e12
let itouto_c0 = 1 / (2 * pi * 1e12 * mag(v(out)))
print itouto_c0
alter @itouto[acmag] = 0
let high = @vdd[dc]
alter vhold dc = $&high
alter @itn1[acmag] = 1
ac lin 1 1e12 1e12
let itn1_c1 = 1 / (2 * pi * 1e12 * mag(v(xtrim.n1)))
print itn1_c1
alter @itn1[acmag] = 0
alter @ita[acmag] = 1
ac lin 1 1e12 1e12
let ita_c1 = 1 / (2 * pi * 1e12 * mag(v(xtrim.a)))
print ita_c1
alter @ita[acmag] = 0
alter @itb[acmag] = 1
ac lin 1 1e12 1e12
let itb_c1 = 1 / (2 * pi * 1e12 * mag(v(xtrim.b)))
print itb_c1
alter @itb[acmag] = 0
alter @itout[acmag] = 1
ac lin 1 1e12 1e12
let itout_c1 = 1 / (2 * pi * 1e12 * mag(v(tout)))
print itout_c1
alter @itout[acmag] = 0
alter @itmid[acmag] = 1
ac lin 1 1e12 1e12
let itmid_c1 = 1 / (2 * pi * 1e12 * mag(v(xobuf.mid)))
print itmid_c1
alter @itmid[acmag] = 0
alter @itouto[acmag] = 1
ac lin 1 1e12 1e12
let itouto_c1 = 1 / (2 * pi * 1e12 * mag(v(out)))
print itouto_c1
alter @itouto[acmag] = 0
quit
.endc
.end
