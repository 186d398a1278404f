* osc band table: every code at one vctrl level, with the ring's loads
* Run from a folder that holds header.spice (models, .temp, .param vdd), cells.spice (the leaf
* cells), bench_cells.spice (kit cells the bench places), ring_extra.spice (empty, or the
* capacitors that model an extraction ratio), bands_level.spice (.param level=0.45 or 1.35) and
* ring_loads.spice (osc_fronts.spice, or osc_loads.spice for the whole blocks).
* Code k is held for 24 ns from 61 ns + k x 24 ns. The lowest bands at ss_hot carry about 50 uA,
* where the starve rails settle with a time constant near 9 ns, so 16 ns holds from 45 ns left
* code 0 0.8% off its band and 2% steps 0.35% off over the measured cycles.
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

* only the vectors the bench reads: the run's other 2600 vectors took about 0.65 GB
.save v(i) i(Vosc) v(xosc.vbias) v(ibp_osc)

* fine port
Vctrl vctrl_src 0 {level}

* enable at 1 ns; the band-bias bypass is held closed while the code steps
Ven en_src 0 pwl(0 0 0.9n 0 1n {vdd})
Vbf bias_fast_src 0 {vdd}

* band code, a binary count
Vb0 b0_src 0 pulse(0 {vdd} 85n 100p 100p 23.9n 48n)
Vb1 b1_src 0 pulse(0 {vdd} 109n 100p 100p 47.9n 96n)
Vb2 b2_src 0 pulse(0 {vdd} 157n 100p 100p 95.9n 192n)
Vb3 b3_src 0 pulse(0 {vdd} 253n 100p 100p 191.9n 384n)
Vb4 b4_src 0 pulse(0 {vdd} 445n 100p 100p 383.9n 768n)

.control
set num_threads=1
set noaskquit
tran 18p 829n
wrdata osc_bands_wave.txt v(i) i(Vosc) v(xosc.vbias) v(ibp_osc)
rusage accept time
quit
.endc
.end
