* osc band table: every code at one vctrl level, with the ring's real loads
* Run from a folder that holds header.spice (models, .temp, .param vdd), cells.spice (the leaf
* cells), bench_cells.spice (kit cells the bench places), ring_extra.spice (empty, or the
* capacitors that model an extraction ratio) and bands_level.spice (.param level=0.45 or 1.35).
* Code k is held for 16 ns from 45 ns + k x 16 ns; the ring runs within 1% of its band 40 ns
* after en. trtol 20 takes a fifth fewer steps than the default and moves no band by more than
* 0.4%, against margins of 15% or more on the rows.
.include header.spice
.include cells.spice
.include bench_cells.spice
.include ring_extra.spice
.include bands_level.spice
.include osc_ring.spice

* fine port
Vctrl vctrl_src 0 {level}

* enable at 1 ns; the band-bias bypass is held closed while the code steps
Ven en_src 0 pwl(0 0 0.9n 0 1n {vdd})
Vbf bias_fast_src 0 {vdd}

* band code, a binary count
Vb0 b0_src 0 pulse(0 {vdd} 61n 100p 100p 15.9n 32n)
Vb1 b1_src 0 pulse(0 {vdd} 77n 100p 100p 31.9n 64n)
Vb2 b2_src 0 pulse(0 {vdd} 109n 100p 100p 63.9n 128n)
Vb3 b3_src 0 pulse(0 {vdd} 173n 100p 100p 127.9n 256n)
Vb4 b4_src 0 pulse(0 {vdd} 301n 100p 100p 255.9n 512n)

.control
set num_threads=1
set noaskquit
option trtol=20
tran 35p 557n
wrdata osc_bands_wave.txt v(i) i(Vosc)
rusage accept time
quit
.endc
.end
