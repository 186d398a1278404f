* osc start-up: the ring from standby through en, or released from a forced common-mode state
* The second cut leaves the common-mode state at code 0 only after about 29 ns at tt, so the run is 100 ns.
* Run from a folder that holds header.spice, cells.spice, bench_cells.spice, ring_loads.spice (the
* whole loads, osc_loads.spice) and start_case.spice (the case's vctrl, en and band sources, and the
* .ic of the common-mode case).
.include header.spice
.include cells.spice
.include bench_cells.spice
.include osc_ring.spice
.include ring_loads.spice
.include start_case.spice

* band-bias bypass open, as in lock
Vbf bias_fast_src 0 0

.option klu

.control
set num_threads=1
set noaskquit
tran 35p 100n
wrdata start_wave.txt v(i) v(ib) v(q)
rusage accept time
quit
.endc
.end
