* lockdet clear: a 400 ps skew in each reference cycle of a logic cycle in turn, clr from a divide-by-4 register, miss read at three clock-tree delays
.include header.spice
.include cells.spice
.param code=4
.include lockdet_ring.spice

* Reference at 75 MHz. Every cycle carries up and dn pulses, up tpfd after the reference edge.
* A skew of 400 ps goes into every fifth cycle, so it falls in each of the four places of a
* logic cycle in turn: dn late in cycles 5 to 20, dn early in cycles 25 to 40.
.param period={1/75meg} first_edge=10n edge=100p tpfd=400p skew_size=400p overlap=350p
.param delay1=0 delay2=1n delay3=3n
.param release={first_edge-period/2} cycles=46 stop={first_edge+(cycles-1)*period+delay3+1n}
.func ramp(x) {min(max(x/edge, 0), 1)}

Vref ref_source 0 pulse(0 {vdd} {first_edge-edge/2} {edge} {edge} {period/2-edge} {period})
Rref ref_source ref 50

* cycle, time into it and its skew (positive: dn late)
* The cycle index sits half way between integers, so the solver's tolerance can't move its floor.
Bcycle cycle 0 v=floor(max(time-first_edge+period/2, 0)/period)+0.5
Bphase phase 0 v=time-first_edge-floor(v(cycle))*period
Bskew skew 0 v=(floor(v(cycle))-5*floor(floor(v(cycle))/5) < 0.5 && v(cycle) > 1 && v(cycle) < 41) ? (v(cycle) < 21 ? skew_size : -skew_size) : 0

* up and dn through 50 ohm; both end overlap after the later one
Bup up_source 0 v=(time > release) ? vdd*(ramp(v(phase)-tpfd)-ramp(v(phase)-tpfd-max(v(skew), 0)-overlap)) : 0
Bdn dn_source 0 v=(time > release) ? vdd*(ramp(v(phase)-tpfd-v(skew))-ramp(v(phase)-tpfd-max(v(skew), 0)-overlap)) : 0
Rup up_source up 50
Rdn dn_source dn 50

* divide-by-4 register, a two-bit Johnson counter on the reference, out of reset half a cycle
* before the first edge; clr is its second bit
Vrst rst_source 0 pwl(0 0 {release} 0 {release+edge} {vdd})
Rrst rst_source rst_n 50
Xdiv1 ref div2b rst_n 0 0 vdd vdd div1 sky130_fd_sc_hd__dfrtp_1
Xdiv2 ref div1 rst_n 0 0 vdd vdd clr sky130_fd_sc_hd__dfrtp_1
Xdiv2b clr 0 0 vdd vdd div2b sky130_fd_sc_hd__inv_1
Cwdiv1 div1 0 2f
Cwdiv2b div2b 0 2f

* the logic's reads at three clock-tree delays
* Each copy of the reference comes delayed by its own source, in place of the flow's clock tree,
* and clocks a copy of the counter (the logic clock) and the falling-edge flop that takes miss.
* That flop is an inverter and dfrtp_1, as the netlist holds no negative-edge kit flop. The logic's
* first synchronizer flop on the logic clock loads it. miss carries three flop inputs here, where
* the logic puts one on it.
.subckt logic_read ref rst_n miss clk taken vdd
Xdiv1 ref div2b rst_n 0 0 vdd vdd div1 sky130_fd_sc_hd__dfrtp_1
Xdiv2 ref div1 rst_n 0 0 vdd vdd clk sky130_fd_sc_hd__dfrtp_1
Xdiv2b clk 0 0 vdd vdd div2b sky130_fd_sc_hd__inv_1
Xrefb ref 0 0 vdd vdd refb sky130_fd_sc_hd__inv_1
Xtake refb miss rst_n 0 0 vdd vdd taken sky130_fd_sc_hd__dfrtp_1
Xfirst clk taken rst_n 0 0 vdd vdd first sky130_fd_sc_hd__dfrtp_1
Cwdiv1 div1 0 2f
Cwdiv2b div2b 0 2f
Cwrefb refb 0 2f
Cwtaken taken 0 3f
Cwclk clk 0 5f
.ends logic_read

Vref1 ref1_source 0 pulse(0 {vdd} {first_edge-edge/2+delay1} {edge} {edge} {period/2-edge} {period})
Rref1 ref1_source ref1 50
Xread1 ref1 rst_n miss clk1 taken1 vdd logic_read
Vref2 ref2_source 0 pulse(0 {vdd} {first_edge-edge/2+delay2} {edge} {edge} {period/2-edge} {period})
Rref2 ref2_source ref2 50
Xread2 ref2 rst_n miss clk2 taken2 vdd logic_read
Vref3 ref3_source 0 pulse(0 {vdd} {first_edge-edge/2+delay3} {edge} {edge} {period/2-edge} {period})
Rref3 ref3_source ref3 50
Xread3 ref3 rst_n miss clk3 taken3 vdd logic_read

.tran 10p {stop} 0 20p
.meas tran ta when v(i)={vdd/2} rise=1 td={first_edge}
.meas tran tb when v(i)={vdd/2} rise=11 td={first_edge}
.meas tran f_mhz param='10e-6/(tb-ta)'
.meas tran irep avg i(virep) from={first_edge} to={stop}
.meas tran irep_ua param='irep*1e6'

.control
set num_threads=1
run
wrdata lockdet_clear.txt v(ref) v(up) v(dn) v(clr) v(miss) v(clk1) v(taken1) v(clk2) v(taken2) v(clk3) v(taken3)
rusage accept time
quit
.endc
.end
