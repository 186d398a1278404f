* bias-fast: the band-bias filter after its bypass opens
*
* The run folder holds header.spice, cells.spice, params.spice (.param band=N) and probe.spice
* (a copy of the dac's base device on vbias, written by benches/bias_noise.py). bias_fast falls at
* 2 us; the dac copy's current is read before it and until 400 us, about five filter time constants.
.include header.spice
.include cells.spice
.include params.spice

* supply and held inputs, ring in standby
vdd vdd 0 {vdd}
vref ref 0 0
ven en 0 0
vctrl vctrl 0 {vdd / 2}
vfast bias_fast 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
vb0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vb1 band1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb2 band2 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vb3 band3 0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
vb4 band4 0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}

xbias vdd 0 ref ibp_osc ibp_cp vmid ref_lost bias
xncp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2.24 l=1 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
xosc vdd 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en bias_fast i ib q qb irep iband osc
* the pump's input diode on iband, at gm/ID 10 for 20 uA
xnband iband iband 0 0 sky130_fd_pr__nfet_01v8 w=4.48 l=1 ad=1.3 as=1.3 pd=9.54 ps=9.54
vrep irep 0 0

* dac copy, drain held at mid-supply
.include probe.spice
vdb db 0 {vdd / 2}

.control
set num_threads=1
set noaskquit
tran 10n 400u 0 200n
meas tran i_before avg i(vsense_b) from=1u to=1.9u
meas tran i_peak max i(vsense_b) from=2u to=3u
meas tran i_low min i(vsense_b) from=2u to=3u
meas tran i_10u find i(vsense_b) at=12u
meas tran i_50u find i(vsense_b) at=52u
meas tran i_100u find i(vsense_b) at=102u
meas tran i_end find i(vsense_b) at=400u
print i_before i_peak i_low i_10u i_50u i_100u i_end > bias_fast_measures.txt
set wr_singlescale
wrdata bias_fast_wave.txt i(vsense_b) v(xosc.vbias)
rusage accept time
quit
.endc
.end
