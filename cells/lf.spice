* seiq lf: loop filter with precharge to vmid
.subckt lf vctrl vss pre vmid

* Sized from the measured Kv of 86 MHz/V near 600 MHz at tt with Icp 50 uA:
* fn = sqrt(Icp Kv / (N C1)) / 2 pi = 1.0 MHz and zeta = R C1 wn / 2 = 1.0 at tt (Kv in Hz/V).
* R 23.4 kohm, l from the kit model at tt
xr vctrl zero vss sky130_fd_pr__res_high_po_0p69 l=48.5

* C1 13.6 pF in four plates (2 fF/um2 with the 0.15 um edge)
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1 m=4

* C2 0.18 pF; with the native pair's gate, the pump's switches and amplifiers and the wire on
* vctrl about 0.32 pF, under C1/40
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3

* The precharge switch sits on the C1 plate, not on vctrl, so its junction
* and gate overlap stay off the C2 budget and C1 charges without R in the
* path. vctrl follows through R within 10 ns.
* 4 um for about 2 kohm at vgs 0.85 V (ss_hot), C1 then charges in about 0.2 us from 10 kohm
xpre zero pre vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cw_vctrl vctrl vss 5f
cw_zero zero vss 10f
.ends lf
