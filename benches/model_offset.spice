* seiq model bench: the ring's frequency with a small offset on the gates of one device group
* Run in its run folder, which holds header.spice and cells.spice (linked) and stimulus.spice
* (osc_offset and osc_stage_offset, copies of osc and osc_stage with a source in series with every
* inverter, latch and starve gate, then band, vctrl, start kicks, the offset and the .tran line,
* written by benches/model.py). All copies take the same time steps, so the frequency difference
* between a copy and the clean one is its offset's alone.
.include header.spice
.include cells.spice

.include trim_front.spice

* one ring with its bias and phase loads as in the isf deck, offsets on one group's gates
.subckt model_offset_ring vdd vctrl band0 band1 band2 band3 band4 en i ib q qb
+ params: dmn=0 dmp=0 dln=0 dlp=0 dsp=0 dsn=0
vosc vdd_osc 0 {vdd}
xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias
xncp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2.24 l=1 ad=0.65 as=0.65 pd=5.06 ps=5.06
xosc vdd_osc 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en 0 i ib q qb irep iband osc_offset
+ dmn={dmn} dmp={dmp} dln={dln} dlp={dlp} dsp={dsp} dsn={dsn}
* the pump's input diode on iband, at gm/ID 10 for 20 uA
xnband iband iband 0 0 sky130_fd_pr__nfet_01v8 w=4.48 l=1 ad=1.3 as=1.3 pd=9.54 ps=9.54
xfront_i vdd 0 i trim_front
xfront_ib vdd 0 ib trim_front
xfront_q vdd 0 q trim_front
xfront_qb vdd 0 qb trim_front
xdiv vdd 0 i 0 0 div ready div8
xnrep irep irep 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends model_offset_ring

vdd vdd 0 {vdd}

* clean copy, then the inverter nfets, the latch nfets, the starve pfets and the starve nfets
xclean vdd vctrl band0 band1 band2 band3 band4 en i0 ib0 q0 qb0 model_offset_ring
xmn vdd vctrl band0 band1 band2 band3 band4 en i1 ib1 q1 qb1 model_offset_ring dmn={offset_mn}
xln vdd vctrl band0 band1 band2 band3 band4 en i2 ib2 q2 qb2 model_offset_ring dln={offset_ln}
xsp vdd vctrl band0 band1 band2 band3 band4 en i3 ib3 q3 qb3 model_offset_ring dsp={offset_sp}
xsn vdd vctrl band0 band1 band2 band3 band4 en i4 ib4 q4 qb4 model_offset_ring dsn={offset_sn}

.include stimulus.spice
.option method=trap

.control
set num_threads=1
set noaskquit
run
wrdata offset.txt v(i0) v(i1) v(i2) v(i3) v(i4)
rusage accept time
quit
.endc
.end
