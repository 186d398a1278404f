* serializer load
* two select pins and 50 fF of wire beyond each obuf
.subckt bench_phase_load vdd vss s
Xm1 vss vdd s vss vss vdd vdd y1 sky130_fd_sc_hd__mux2i_2
Xm2 vdd vss s vss vss vdd vdd y2 sky130_fd_sc_hd__mux2i_2
Cwire s vss 50f
.ends bench_phase_load
