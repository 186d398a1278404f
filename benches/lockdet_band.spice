* lockdet band: ring frequency and irep at one band code
.include header.spice
.include cells.spice
* The free-running ring slows by 2 to 5% over its first tens of ns, so the period is read at 60 ns.
.param code=4 settle=60n stop=68n
.include lockdet_ring.spice

* detector inputs quiet
Vref ref 0 0
Vup up 0 0
Vdn dn 0 0
Vclr clr 0 0

.tran 10p {stop} 0 20p
.meas tran ta when v(i)={vdd/2} rise=1 td={settle}
.meas tran tb when v(i)={vdd/2} rise=3 td={settle}
.meas tran f_mhz param='2e-6/(tb-ta)'
.meas tran irep avg i(virep) from={settle} to={stop}
.meas tran irep_ua param='irep*1e6'

.control
set num_threads=1
run
rusage accept time
quit
.endc
.end
