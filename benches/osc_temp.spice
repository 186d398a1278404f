* osc held band over temperature: one code at vctrl = vmid, one run a temperature
* Run from a folder that holds header.spice, cells.spice, bench_cells.spice, ring_extra.spice and
* ring_loads.spice as for the band deck, temp_code.spice (.param code=N) and temp_list.spice (the
* temperatures and the run's length, as control variables). Each temperature is its own analysis
* from its own operating point, so the bias and the band-bias filter start settled there.
* The ring is enabled in the operating point and started from the standby clamp's state by .ic.
* Started through en, code 7 at tt read 1.3% fast 50 ns later and still drifted at 90 ns, because
* the charge that en puts on vbias drains slowly through the bypass, which a held band never sees.
* The step is held to 25 ps, 60 a cycle at 600 MHz.
.include header.spice
.include cells.spice
.include bench_cells.spice
.include ring_extra.spice
.include temp_code.spice
.include osc_ring.spice
.include ring_loads.spice
.include temp_list.spice

.option klu

* fine port at vmid
Vctrl vctrl_src vmid 0

* enabled from the operating point, band-bias bypass closed
Ven en_src 0 {vdd}
Vbf bias_fast_src 0 {vdd}

* ring started from the standby clamp's state
.ic v(xosc.ri)={vdd} v(xosc.rib)=0 v(xosc.rq)={vdd} v(xosc.rqb)=0 v(xosc.s2b)={vdd} v(xosc.s2a)=0 v(xosc.s4b)={vdd} v(xosc.s4a)=0

* held band code
Vb0 b0_src 0 {vdd * (code - 2 * floor(code / 2))}
Vb1 b1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2 b2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vb3 b3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vb4 b4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}

.control
set num_threads=1
set noaskquit
foreach t $temps
  option temp=$t
  tran 25p $stop
  wrdata osc_temp_{$t}.txt v(i)
  rusage accept time
  destroy all
end
quit
.endc
.end
