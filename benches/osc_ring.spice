* osc with its bias and input buffers, shared by the oscillator decks
* The deck that includes it drives vctrl_src, en_src, bias_fast_src and b0_src to b4_src, and places
* the ring's loads (osc_loads.spice as built, or osc_fronts.spice).

* supplies
Vdd vdd 0 {vdd}
Vosc vdd_osc 0 {vdd}

* bias, with ref held low and the pump's bias sunk by a diode
Xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias
XNcp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fine port through 1 kohm
Rctrl vctrl_src vctrl 1k

* enable, bypass and band code through kit buffers
Xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbbf bias_fast_src 0 0 vdd vdd bias_fast sky130_fd_sc_hd__buf_2
Xbb0 b0_src 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
Xbb1 b1_src 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
Xbb2 b2_src 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
Xbb3 b3_src 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
Xbb4 b4_src 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2

* ring
Xosc vdd_osc 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en bias_fast i ib q qb irep iband osc

* the pump's input diode on iband, at gm/ID 10 for 20 uA
XNband iband iband 0 0 sky130_fd_pr__nfet_01v8 w=4.48 l=1 ad=1.3 as=1.3 pd=9.54 ps=9.54
