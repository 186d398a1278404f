* fine port step: the ring with its cut loads at one code, vctrl stepped by 0.15 V twice
* Run from a folder that holds header.spice, cells.spice, bench_cells.spice, ring_extra.spice,
* ring_loads.spice and step_case.spice (.param code, vmid_level). vctrl is 0.45 V until 130 ns,
* 0.60 V until 230 ns, vmid until 290 ns and vmid + 0.15 V until 390 ns, each step in 100 ps.
.include header.spice
.include cells.spice
.include bench_cells.spice
.include ring_extra.spice
.include step_case.spice
.include osc_ring.spice
.include ring_loads.spice

.option klu

Vctrl vctrl_src 0 pwl(
+ 0 0.45 130n 0.45 130.1n 0.60
+ 230n 0.60 230.1n {vmid_level}
+ 290n {vmid_level} 290.1n {vmid_level + 0.15} )

* enable at 1 ns; the bypass is held open, as in the loop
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
tran 20p 390n
wrdata fine_step_wave.txt v(i)
rusage accept time
quit
.endc
.end
