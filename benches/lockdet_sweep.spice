* lockdet sweep: up/dn skew at 100, 150 and 190 ps, 200 to 300 ps in 10 ps steps, then 350 and 400 ps,
* up leading, then dn leading
.include header.spice
.include cells.spice
.param code=4
.include lockdet_ring.spice

* One case a cycle. clr rises at the start of each case (the read of the case before), the pulses
* start 1.5 ns later, and the detector sets miss late in the cycle.
.param settle=8n cycle=8n steps=16
.param edge=100p overlap=350p start=1.5n clr_width=1n
.param cases={2*steps} stop={settle+cases*cycle+0.5n}
.func ramp(x) {min(max(x/edge, 0), 1)}

Vref ref 0 0

* case, time into it and skew (positive: up leads)
* The case index sits half way between integers, so the solver's tolerance can't move its floor.
Bcase case 0 v=floor(max(time-settle, 0)/cycle)+0.5
Bphase phase 0 v=time-settle-floor(v(case))*cycle
* 10 ps steps only where a threshold would pass the window's 200 to 300 ps, coarse steps outside it
Bindex index 0 v=floor(v(case))-steps*floor(floor(v(case))/steps)+0.5
Bskew skew 0 v=(v(case) < steps ? 1 : -1)*(v(index) < 2 ? 100p+50p*floor(v(index)) : (v(index) < 14 ? 190p+10p*(floor(v(index))-2) : 350p+50p*(floor(v(index))-14)))

* sources through 50 ohm; both pulses end overlap after the later one
Bup up_source 0 v=(time > settle && v(case) < cases) ? vdd*(ramp(v(phase)-start-max(-v(skew), 0))-ramp(v(phase)-start-abs(v(skew))-overlap)) : 0
Bdn dn_source 0 v=(time > settle && v(case) < cases) ? vdd*(ramp(v(phase)-start-max(v(skew), 0))-ramp(v(phase)-start-abs(v(skew))-overlap)) : 0
Bclr clr_source 0 v=(time > settle) ? vdd*(ramp(v(phase))-ramp(v(phase)-clr_width)) : 0
Rup up_source up 50
Rdn dn_source dn 50
Rclr clr_source clr 50

.tran 10p {stop} 0 20p
* ring frequency once it has settled, as in the band deck
.meas tran ta when v(i)={vdd/2} rise=1 td=60n
.meas tran tb when v(i)={vdd/2} rise=11 td=60n
.meas tran f_mhz param='10e-6/(tb-ta)'
.meas tran irep avg i(virep) from={settle} to={stop}
.meas tran irep_ua param='irep*1e6'

.control
set num_threads=1
run
wrdata lockdet_sweep.txt v(up) v(dn) v(clr) v(miss)
rusage accept time
quit
.endc
.end
