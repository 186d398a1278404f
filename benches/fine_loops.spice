* fine port loop gains: the osc with its bias and cut loads at its operating point, both amplifier
* loops broken at their amplifier's input pin
* Run from a folder that holds header.spice, cells_break.spice (the cells with the breaks placed by
* benches/fine_loops.py), bench_cells.spice, ring_extra.spice, ring_loads.spice and
* fine_loops_control.spice. The ring sits at its balanced operating point, so the loops see the
* mean starve bias of the running ring, not its switching.
.include header.spice
.include cells_break.spice
.include bench_cells.spice
.include ring_extra.spice
.include osc_ring.spice
.include ring_loads.spice

.global inj_v_follow inj_i_follow inj_v_centre inj_i_centre

* injection levels, set by the control block
Vinjvf inj_v_follow 0 dc 0 ac 0
Vinjif inj_i_follow 0 dc 0 ac 0
Vinjvc inj_v_centre 0 dc 0 ac 0
Vinjic inj_i_centre 0 dc 0 ac 0

Vctrl vctrl_src 0 0.9
Ven en_src 0 {vdd}
Vbf bias_fast_src 0 0
Vb0 b0_src 0 0
Vb1 b1_src 0 0
Vb2 b2_src 0 0
Vb3 b3_src 0 0
Vb4 b4_src 0 0

.include fine_loops_control.spice
.end
