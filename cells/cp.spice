* seiq cp: steered charge pump with replica loop and window comparator
.subckt cp vdd vss up dn upb dnb en vctrl vlow vhigh ibp_cp vmid

* enable, minimum inverter (static)
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias input, gated onto vbn
* ibp_cp is the oscillator's iband, a quarter of the selected band current, about 25 uA at tt near
* 600 MHz. The pump's sources are six copies of it, so Icp is 1.5 times the band current (about
* 150 uA), which brings the pump's jitter line near 2 ps from 3.2 ps at 50 uA.
* 32 uA at gm/ID 10, L 1: 4.48 uA/um (tt), Vgs 0.77 V
xdiode ibp_cp ibp_cp vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=15.18 ps=15.18
* transmission gate, no dc current, minimum size
xgate_n ibp_cp en vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_p ibp_cp en_b vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls vbn low with en low, minimum size
xoff_n vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet bias: one diode unit copied into a pfet diode of one source unit
xcopy_n vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=15.18 ps=15.18
xcopy_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=1 ad=11.14 as=11.14 pd=77.38 ps=77.38
* pulls vbp high with en low, minimum size
xoff_p vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds vbp against kicks from the switched drains, about 0.6 pF for the six units
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

* pump sources
* up: 32 uA a unit at gm/ID 11, L 1 (0.85 uA/um at tt), Vsd sat 0.2 V fits 1.71-1.35 V
xsrc_p xp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=1 m=6 ad=11.14 as=11.14 pd=77.38 ps=77.38
* dn: 32 uA a unit at gm/ID 7, L 1 (9.16 uA/um at tt), so that its gate
* sits near 0.85 V where the amplifier output still has headroom
xsrc_n xn vbn_rep vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=6 ad=1.015 as=1.015 pd=7.58 ps=7.58

* steering switches, off currents into the dump node held at vctrl
* pfet twice the nfet width, both six units to match the replica
xup_on vctrl upb xp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=6 ad=0.487 as=0.487 pd=3.94 ps=3.94
xup_off dump up xp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=6 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdn_on vctrl dn xn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn_off dump dnb xn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* replica branch, one unit of each source and switch
xrep_p rep_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=1 ad=11.14 as=11.14 pd=77.38 ps=77.38
xrep_ps rep vss rep_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrep_ns rep vdd rep_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_n rep_n vbn_rep vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* replica amplifier: the nfet gates move until rep sits at vctrl
xamp_rep rep vctrl vbn_rep en en_b vdd vss cp_amp
* Miller capacitor across the replica nfet, about 0.2 pF
xcc vbn_rep rep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* pulls the nfet gates low with en low, minimum size
xoff_rep vbn_rep en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump buffer, unity gain from vctrl
xamp_dump vctrl dump dump en en_b vdd vss cp_amp
* load capacitor, about 0.6 pF: the off side's 150 uA flows into dump for each pulse, so it
* holds the dump step under 0.1 V for a 300 ps pulse
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
* dump and rep parked at vmid with en low, minimum size
xpark_d dump en_b vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_r rep en_b vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* window thresholds, 11:14:11 of vdd (0.55 and 1.25 V at 1.8 V), 5 uA
* header sized for 5 mV at 5 uA
xdiv_on div_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 110 kohm
xr_top div_top th_high vss sky130_fd_pr__res_high_po_0p35 l=109.42
* 140 kohm
xr_mid th_high th_low vss sky130_fd_pr__res_high_po_0p35 l=139.53
* 110 kohm
xr_bot th_low vss vss sky130_fd_pr__res_high_po_0p35 l=109.42

* comparators on the buffered vctrl, which keeps their gates off the filter
xcmp_high dump th_high high_b vbn vdd vss cp_cmp_n
xcmp_low th_low dump low_b vbn vdd vss cp_cmp_p
xnor_high high_b en_b vss vss vdd vdd vhigh sky130_fd_sc_hd__nor2_1
xnor_low low_b en_b vss vss vdd vdd vlow sky130_fd_sc_hd__nor2_1

* wire estimates
cw_vctrl vctrl vss 5f
cw_xp xp vss 3f
cw_xn xn vss 3f
cw_dump dump vss 8f
cw_rep rep vss 3f
cw_vbp vbp vss 5f
cw_vbn vbn vss 5f
cw_vbn_rep vbn_rep vss 3f
.ends cp

* Amplifier with an nfet and a pfet pair, each without a tail, so that its
* inputs work from 0.45 to 1.35 V at every corner (a tail pair of either
* type covers only part of that range in this kit). The nfet pair carries the
* upper part of the range and the pfet pair the lower, each into its own
* mirror, and out = gain * (inp - inn).
.subckt cp_amp inp inn out en en_b vdd vss
* nfet pair, long to hold the current near 3 uA at 1.35 V
xn_a drain_a inp foot_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_b out inn foot_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* footer, wide for a few mV
xfoot foot_n en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet mirror, L 1 for gm/gds 365 (table, gm/ID 10)
xmir_pd drain_a drain_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir_pm out drain_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet pair, about 3 uA at 0.45 V
xp_a drain_b inp head_p vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_b out inn head_p vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* header, wide for a few mV
xhead head_p en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet mirror, L 1 for gm/gds 158 (table, gm/ID 10)
xmir_nd drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmir_nm out drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimates
cw_drain_a drain_a vss 2f
cw_drain_b drain_b vss 2f
cw_out out vss 3f
.ends cp_amp

* Comparator for the upper threshold: nfet pair, then a pfet gain stage.
* out is low when inp > inn.
.subckt cp_cmp_n inp inn out vbn vdd vss
* tail 2 uA, a sixteenth of the bias diode
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* pair at 1 uA each, gm/ID about 15 at L 1
xm1 drain_1 inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 stage_1 inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror load
xl1 drain_1 drain_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 stage_1 drain_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gain stage against a 2 uA sink
xcs out stage_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* wire estimates
cw_stage stage_1 vss 2f
cw_out out vss 2f
.ends cp_cmp_n

* Comparator for the lower threshold: pfet pair with its well on the tail,
* then an nfet gain stage. out is low when inp > inn.
.subckt cp_cmp_p inp inn out vbn vdd vss
* pfet bias: 2 uA sink into a pfet diode, gm/ID 10 at L 1 (1.165 uA/um)
xbias_n bias_p vbn vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
* tail 2 uA
xtail tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
* pair at 1 uA each, well on the tail for the lowest Vsg
xm1 drain_1 inp tail tail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 stage_1 inn tail tail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load
xl1 drain_1 drain_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 stage_1 drain_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gain stage against a 2 uA source
xcs out stage_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsource out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
* wire estimates
cw_stage stage_1 vss 2f
cw_out out vss 2f
.ends cp_cmp_p
