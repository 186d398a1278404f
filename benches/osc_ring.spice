* osc with its real loads, shared by the oscillator decks
* The deck that includes it drives vctrl_src, en_src, bias_fast_src and b0_src to b4_src.

* select pins of the serializer (2 x 6.4 fF), the detector input (4 fF) and 50 fF of wire
.subckt bench_phase_load vdd vss s
Cload s vss 67f
.ends bench_phase_load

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
Xosc vdd_osc 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en bias_fast i ib q qb irep osc

* divider on i, held in reset
Xdiv vdd 0 i 0 0 div ready div8

* trims at mid-code, each with its obuf and the serializer's load beyond it
Xtrim_i vdd 0 i 0 0 0 0 vdd 0 0 0 0 vdd t_i trim
Xobuf_i vdd 0 t_i o_i obuf
Xload_i vdd 0 o_i bench_phase_load
Xtrim_ib vdd 0 ib 0 0 0 0 vdd 0 0 0 0 vdd t_ib trim
Xobuf_ib vdd 0 t_ib o_ib obuf
Xload_ib vdd 0 o_ib bench_phase_load
Xtrim_q vdd 0 q 0 0 0 0 vdd 0 0 0 0 vdd t_q trim
Xobuf_q vdd 0 t_q o_q obuf
Xload_q vdd 0 o_q bench_phase_load
Xtrim_qb vdd 0 qb 0 0 0 0 vdd 0 0 0 0 vdd t_qb trim
Xobuf_qb vdd 0 t_qb o_qb obuf
Xload_qb vdd 0 o_qb bench_phase_load

* lock detector on irep
Xlock vdd 0 0 0 irep 0 miss lockdet
