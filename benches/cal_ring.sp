* cal: the ring with its loads at the corner, whose phases the cal bench then feeds to the trims
.include header.spice
.include cells.spice
.include bench_cells.spice
.include phase_load.spice

Vdd vdd 0 {vdd}
Vosc vdd_osc 0 {vdd}

* bias with ref held low; the pump's bias diode on ibp_cp
Xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias
Xncp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2.24 l=1 ad=0.65 as=0.65 pd=5.06 ps=5.06

* ring, band code, vctrl through 1 kohm, en and a start kick (ring_stimulus.spice, written by benches/cal.py)
.include ring_stimulus.spice

* each phase's trim at mid-code with its obuf and the serializer's load, as in service
Xti vdd 0 i 0 0 0 0 vdd 0 0 0 0 vdd ti trim
Xtq vdd 0 q 0 0 0 0 vdd 0 0 0 0 vdd tq trim
Xtib vdd 0 ib 0 0 0 0 vdd 0 0 0 0 vdd tib trim
Xtqb vdd 0 qb 0 0 0 0 vdd 0 0 0 0 vdd tqb trim
Xoi vdd 0 ti oi obuf
Xoq vdd 0 tq oq obuf
Xoib vdd 0 tib oib obuf
Xoqb vdd 0 tqb oqb obuf
Xli vdd 0 oi bench_phase_load
Xlq vdd 0 oq bench_phase_load
Xlib vdd 0 oib bench_phase_load
Xlqb vdd 0 oqb bench_phase_load

* divider on i held in reset, lock detector on irep
Xdiv vdd 0 i 0 0 div ready cnt div8
Xlock vdd 0 0 0 irep 0 miss lockdet

.options method=trap
.control
set num_threads=1
set noaskquit
run
wrdata cal_ring.txt v(i) v(q) v(ib) v(qb)
rusage accept time
quit
.endc
.end
