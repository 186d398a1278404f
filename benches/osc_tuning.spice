* osc tuning curve: one band code at ten vctrl levels from 0.45 to 1.35 V, real loads
* Run from a folder that holds header.spice, cells.spice, bench_cells.spice, ring_extra.spice and
* tuning_code.spice (.param code=N). Level k (0.45 + 0.1 k V) is held for 30 ns from 60 + 30 k ns.
* The ring runs within 1% of its band 40 ns after en, and the fine path settles to 0.1% of a step
* in about 25 ns.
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
+ 89.9n 0.45 90.0n 0.55
+ 119.9n 0.55 120.0n 0.65
+ 149.9n 0.65 150.0n 0.75
+ 179.9n 0.75 180.0n 0.85
+ 209.9n 0.85 210.0n 0.95
+ 239.9n 0.95 240.0n 1.05
+ 269.9n 1.05 270.0n 1.15
+ 299.9n 1.15 300.0n 1.25
+ 329.9n 1.25 330.0n 1.35 )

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
tran 25p 360n
wrdata osc_tuning_wave.txt v(i) i(Vosc)
rusage accept time
quit
.endc
.end
