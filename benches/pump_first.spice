* pump's first pulses: pfd, cp and lf with the pump enabled and idle, then reference and divider edges
* Run from a folder that holds header.spice, cells.spice, bench_cells.spice and pulse_case.spice (the
* clocks, rst_n, the ring's iband and irep, vctrl's start and the .tran line, written by
* benches/pump_first.py).
.include header.spice
.include cells.spice
.include bench_cells.spice
.include pulse_case.spice

Vdd vdd 0 {vdd}

* bias with ref held low, its ring bias into the oscillator's reference diode (2/1 as in osc) and
* the pump's bias into a diode
Xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias
XNosc ibp_osc ibp_osc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clocks through 50 ohm
Rref ref_src ref 50
Rdiv div_src div 50

* pump enabled from the operating point, precharge off, pfd held in reset until rst_src rises
Xben vdd 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2
Xbpre 0 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
Xbrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

Xpfd vdd 0 ref div rst_n up dn upb dnb pfd
Xlock vdd 0 up dn irep 0 miss lockdet
Xcp vdd 0 up dn upb dnb cp_en out vlow vhigh iband vmid cp
* the pump's current into the filter
Vam out vctrl 0
Xlf vctrl 0 pre vmid lf
* vctrl's other loads: the fine port's amplifier gate and the top-level wire
Cfp vctrl 0 7f
Cw_vctrl vctrl 0 20f

.option method=trap

.control
set num_threads=1
set noaskquit
run
wrdata pulse_wave.txt v(ref) v(div) i(vam) v(xlf.zero) v(vctrl) v(up) v(dn) v(xcp.dump) v(xcp.vbp) v(xcp.vbn_rep)
rusage accept time
quit
.endc
.end
