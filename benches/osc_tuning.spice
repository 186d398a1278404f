* osc tuning curve: one band code at ten vctrl levels from 0.45 to 1.35 V, real loads
* Run from a folder that holds header.spice, cells.spice, bench_cells.spice, ring_extra.spice and
* tuning_code.spice (.param code=N). Level k (0.45 + 0.1 k V) is held for 80 ns from 60 + 80 k ns,
* because the fine port's frequency still moves 30 ns after a step (the bench prints how much).
.include header.spice
.include cells.spice
.include bench_cells.spice
.include ring_extra.spice
.include tuning_code.spice
.include osc_ring.spice
.include osc_loads.spice

* fine port staircase
Vctrl vctrl_src 0 pwl(
+ 0 0.45
+ 139.9n 0.45 140.0n 0.55
+ 219.9n 0.55 220.0n 0.65
+ 299.9n 0.65 300.0n 0.75
+ 379.9n 0.75 380.0n 0.85
+ 459.9n 0.85 460.0n 0.95
+ 539.9n 0.95 540.0n 1.05
+ 619.9n 1.05 620.0n 1.15
+ 699.9n 1.15 700.0n 1.25
+ 779.9n 1.25 780.0n 1.35 )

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
tran 25p 860n
wrdata osc_tuning_wave.txt v(i) i(Vosc)
rusage accept time
quit
.endc
.end
