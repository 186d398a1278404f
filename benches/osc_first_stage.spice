* osc first stage: one band code at vctrl = vmid, en at 1 ns, the ring with the loads that
* ring_loads.spice gives. Run from a folder that osc.prepare filled, with tuning_code.spice
* (.param code=N); the extracted variant's cells.spice carries the drawn stage in place of osc_stage.
.include header.spice
.include cells.spice
.include bench_cells.spice
.include ring_extra.spice
.include tuning_code.spice
.include osc_ring.spice
.include ring_loads.spice

Vctrl vctrl_src 0 {vdd/2}
Ven en_src 0 pwl(0 0 0.9n 0 1n {vdd})
Vbf bias_fast_src 0 0

* band code
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}
Vb0 b0_src 0 {vdd*bit0}
Vb1 b1_src 0 {vdd*bit1}
Vb2 b2_src 0 {vdd*bit2}
Vb3 b3_src 0 {vdd*bit3}
Vb4 b4_src 0 {vdd*bit4}

.control
set num_threads=1
set noaskquit
tran 20p 160n
wrdata first_stage_wave.txt v(i)
rusage accept time
quit
.endc
.end
