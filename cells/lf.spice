* seiq lf: loop filter with precharge to vmid
.subckt lf vctrl vss pre vmid

* R 30.9 kohm: 325 ohm/sq body over 0.689 um plus the head, l from the kit model at tt
xr vctrl zero vss sky130_fd_pr__res_high_po_0p69 l=64.39

* C1 10.3 pF in four plates of 2.58 pF (2 fF/um2 with the 0.15 um edge)
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=35.75 l=35.75
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=35.75 l=35.75
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=35.75 l=35.75
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=35.75 l=35.75

* C2 0.16 pF, the rest of C1/40 is left for the cp, osc and wire on vctrl
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8

* The precharge switch sits on the C1 plate, not on vctrl, so its junction
* and gate overlap stay off the C2 budget and C1 charges without R in the
* path. vctrl follows through R within 10 ns.
* 4 um for about 2 kohm at vgs 0.85 V (ss_hot), C1 then charges in about 0.1 us from 10 kohm
xpre zero pre vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cw_vctrl vctrl vss 5f
cw_zero zero vss 10f
.ends lf
