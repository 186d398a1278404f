* seiq lf: loop filter with precharge to vmid
.subckt lf vctrl vss pre vmid

* Sized from the measured Kv of 83 MHz/V near 600 MHz at tt with Icp 20 uA: fn 1.0 MHz and
* zeta 1.0 at tt.
* R 9.65 kohm, l from the kit model at tt
xr vctrl zero vss sky130_fd_pr__res_high_po_0p69 l=19.4

* C1 32.9 pF in eight plates (2 fF/um2 with the 0.15 um edge)
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=45.2 l=45.2 m=8

* C2 0.56 pF; with the native pair's gate, the pump's switches and amplifiers and the wire on
* vctrl about 0.7 pF, under C1/40
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6

* The precharge switch sits on the C1 plate, not on vctrl, so its junction
* and gate overlap stay off the C2 budget and C1 charges without R in the
* path. vctrl follows through R within 10 ns.
* 4 um for about 2 kohm at vgs 0.85 V (ss_hot), C1 then charges in about 0.4 us from 10 kohm
xpre zero pre vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cw_vctrl vctrl vss 5f
cw_zero zero vss 10f
.ends lf
