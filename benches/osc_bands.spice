* osc band table: every code at one vctrl level, with the ring's loads
* Run from a folder that holds header.spice (models, .temp, .param vdd), cells.spice (the leaf
* cells), bench_cells.spice (kit cells the bench places), ring_extra.spice (empty, or the
* capacitors that model an extraction ratio), bands_level.spice (.param level=0.45 or 1.35) and
* ring_loads.spice (osc_fronts.spice, or osc_loads.spice for the whole blocks).
* Code k is held for 16 ns from 45 ns + k x 16 ns; the ring runs within 1% of its band 40 ns
* after en, and after the largest carry (15 to 16) vbp settles to 0.3% of the band in 16 ns at ss_hot.
* The step is held to 18 ps, 50 a cycle at 1.1 GHz, with the default trtol. With 35 ps and trtol 20
* the edges scattered by about 3 ps, most of the 0.3% drift check at 800 MHz, and each step took
* about ten Newton iterations at ff_cold.
* KLU gives the same edges as Sparse 1.3 to 1e-4 ps in the same steps, in about 20% less time.
.include header.spice
.include cells.spice
.include bench_cells.spice
.include ring_extra.spice
.include bands_level.spice
.include osc_ring.spice
.include ring_loads.spice

.option klu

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
tran 18p 557n
wrdata osc_bands_wave.txt v(i) i(Vosc) v(xosc.vbias) v(ibp_osc)
rusage accept time
quit
.endc
.end
