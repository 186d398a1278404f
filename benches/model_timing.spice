* seiq model bench: pfd overlap, divider latency, comparator offset, bias start-up
* Run in its run folder, which holds header.spice and cells.spice (linked) and stimulus.spice
* (the clock and ramp sources, whether the start-up run goes, and the kit cells the deck places,
* written by benches/model.py).
.include header.spice
.include cells.spice
.include stimulus.spice
.option method=trap

vdd vdd 0 {vdd}

* pfd with ref and div rising together, the pump's switches and lockdet's input gates as its load
xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias
xnosc ibp_osc ibp_osc 0 0 sky130_fd_pr__nfet_01v8 w=16.4 l=1 ad=4.76 as=4.76 pd=33.38 ps=33.38
xpfd vdd 0 pref pdiv vdd up dn upb dnb pfd
xcp vdd 0 up dn upb dnb vdd vctrl vlow vhigh ibp_cp vmid cp
vctrl vctrl 0 {vdd / 2}
xlock_first up dn 0 0 vdd vdd lock_first sky130_fd_sc_hd__or2_1
xlock_firstb up dn 0 0 vdd vdd lock_firstb sky130_fd_sc_hd__nor2_1
xlock_bothb up dn 0 0 vdd vdd lock_bothb sky130_fd_sc_hd__nand2_1

* divider on a 600 MHz clock, released by rst_n on a ref edge
xdiv vdd 0 dclk dref drst div ready cnt div8
xdload div 0 0 vdd vdd div_load sky130_fd_sc_hd__buf_2

* comparator on a slow differential ramp about vmid
xcmp vdd 0 cclk 0 cinp cinn cout sacmp

* bias on its own supply ramp, ibp_osc into the osc's reference diode
vsup sup 0 pwl(0 0 {ramp} {vdd})
xbias_start sup 0 0 ibs_osc ibs_cp vmid_s lost_s bias
vsense_s ibs_osc ibs_d 0
xns ibs_d ibs_d 0 0 sky130_fd_pr__nfet_01v8 w=16.4 l=1 ad=4.76 as=4.76 pd=33.38 ps=33.38
xncps ibs_cp ibs_cp 0 0 sky130_fd_pr__nfet_01v8 w=2.24 l=1 ad=0.65 as=0.65 pd=5.06 ps=5.06

.control
set num_threads=1
set noaskquit
tran 20p 60n 0 20p
wrdata timing_fast.txt v(pref) v(pdiv) v(up) v(dn) v(xpfd.ref_buf) v(dclk) v(dref) v(div) v(cclk) v(cout) v(cinp) v(cinn)
rusage accept time
* the bias start-up on its own, with long steps, which the loop bench's fit leaves out
* (start_run = 0 in stimulus.spice)
if start_run > 0
  tran 2n 1.3u 0 10n
  wrdata timing_start.txt i(vsense_s)
  rusage accept time
end
quit
.endc
.end
