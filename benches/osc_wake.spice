* osc wake: the ring in lock conditions put in standby and woken, or woken from a settled standby
* Run from a folder that holds header.spice, cells.spice, bench_cells.spice, ring_loads.spice (the
* loads cut to what moves, osc_fronts.spice) and wake_case.spice (the band sources, en's wave, the
* start kick where the run starts running, and the .tran line, written by benches/osc_wake.py).
.include header.spice
.include cells.spice
.include bench_cells.spice
.include ring_loads.spice
.include wake_case.spice

* supplies: the bias, the oscillator, and the loads with the input buffers, each on its own source
Vbias_supply vdd_bias 0 {vdd}
Vosc vdd_osc 0 {vdd}
Vdd vdd 0 {vdd}

* bias, with ref held low and the pump's bias sunk by a diode
Xbias vdd_bias 0 0 ibp_osc ibp_cp vmid ref_lost bias
XNcp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl on vmid through 1 kohm
Rctrl vmid vctrl 1k

* enable, bypass and band code through kit buffers; the bypass stays open, as in lock
Xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vbf bias_fast_src 0 0
Xbbf bias_fast_src 0 0 vdd vdd bias_fast sky130_fd_sc_hd__buf_2
Xbb0 b0_src 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
Xbb1 b1_src 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
Xbb2 b2_src 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
Xbb3 b3_src 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
Xbb4 b4_src 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2

* ring
Xosc vdd_osc 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en bias_fast i ib q qb irep iband osc

* the pump's input diode on iband, at gm/ID 10 for 20 uA, its current read by Viband
Viband iband iband_pump 0
XNband iband_pump iband_pump 0 0 sky130_fd_pr__nfet_01v8 w=4.48 l=1 ad=1.3 as=1.3 pd=9.54 ps=9.54

.option method=trap

.control
set num_threads=1
set noaskquit
run
wrdata wake_wave.txt v(i) v(xosc.vbias) i(vbias_supply) i(vosc) i(vdd) i(viband) v(ibp_osc) v(en)
rusage accept time
quit
.endc
.end
