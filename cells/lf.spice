* seiq lf: loop filter with precharge to vmid
.subckt lf vctrl vss pre vmid

* Sized from Kv and Icp near 600 MHz at each corner, with fn = sqrt(Icp Kv / (N C1)) / 2 pi and
* zeta = R C1 wn / 2 (Kv in Hz/V). The fine port's current per volt is a fixed share of the band
* current and Icp is a copy of it, so Icp Kv moves with the ring alone: fn 1.12 MHz at tt and
* ff_cold in the model bench. zeta follows R C1, which is low at ff_cold.
* R 6.8 kohm: at 6.5 kohm ff_cold's zeta was 0.94 and its peaking 1.50 dB (Kv 123 MHz/V there);
* 6.8 kohm gives 1.42 dB there and zeta 1.31 at tt (model bench, clean-clone CI run)
xr vctrl zero vss sky130_fd_pr__res_high_po_0p69 l=13.08

* C1 55 pF in eight plates (2 fF/um2 with the 0.15 um edge)
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=58.7 l=58.7 m=8

* C2 1.13 pF; with the pump's switches and amplifiers, the fine port's amplifier inputs and the
* wire, about 1.23 pF on vctrl, C1/45
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=23.7 l=23.7

* The precharge switch sits on the C1 plate, not on vctrl, so its junction
* and gate overlap stay off the C2 budget and C1 charges without R in the
* path. vctrl follows through R within 10 ns.
* 20 um for about 0.4 kohm at vgs 0.85 V (ss_hot); C1 then charges in about 0.6 us from vmid's
* 10 kohm
xpre zero pre vmid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire estimates
cw_vctrl vctrl vss 5f
cw_zero zero vss 20f
.ends lf
