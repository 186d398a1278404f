* seiq model bench: operating points, vctrl impedance and noise at the lock point
* Run in its run folder, which holds header.spice and cells.spice (linked) and stimulus.spice
* (.param lines for the lock point and the ring stage's bias points, whether the noise runs go,
* and the stage's core taken from cells/osc.spice, written by benches/model.py).
.include header.spice
.include cells.spice
.include stimulus.spice
.options sparse itl1=500

vdd vdd 0 {vdd}
ven en 0 {vdd}
vb0 band0 0 {vdd * b0}
vb1 band1 0 {vdd * b1}
vb2 band2 0 {vdd * b2}
vb3 band3 0 {vdd * b3}
vb4 band4 0 {vdd * b4}

* ring stage at one point of its cycle without its starve devices (their noise is the stage
* current's, in the bias-noise deck): rails, inputs and outputs held, outp's current sensed and
* added to the chain of senses, so one noise run gives every point's devices
.subckt model_stage_point vdd sense_in sense params: vp=0 vn=0 inp=0 inn=0 outp=0 outn=0
xst vdd 0 rail_p rail_n vdd 0 in_p in_n out_p out_n model_stage_core
vrp rail_p 0 {vp}
vrn rail_n 0 {vn}
vinp in_p 0 {inp}
vinn in_n 0 {inn}
vsense out_p out_hold 0
vout out_hold 0 {outp}
voutn out_n 0 {outn}
hsense sense sense_in vsense 1
.ends model_stage_point

xpoint0 vdd 0 sense0 model_stage_point vp={vp0} vn={vn0} inp={inp0} inn={inn0} outp={outp0} outn={outn0}
xpoint1 vdd sense0 sense1 model_stage_point vp={vp1} vn={vn1} inp={inp1} inn={inn1} outp={outp1} outn={outn1}
xpoint2 vdd sense1 sense2 model_stage_point vp={vp2} vn={vn2} inp={inp2} inn={inn2} outp={outp2} outn={outn2}
xpoint3 vdd sense2 sense3 model_stage_point vp={vp3} vn={vn3} inp={inp3} inn={inn3} outp={outp3} outn={outn3}
xpoint4 vdd sense3 sense4 model_stage_point vp={vp4} vn={vn4} inp={inp4} inn={inn4} outp={outp4} outn={outn4}
xpoint5 vdd sense4 sense5 model_stage_point vp={vp5} vn={vn5} inp={inp5} inn={inn5} outp={outp5} outn={outn5}
xpoint6 vdd sense5 sense6 model_stage_point vp={vp6} vn={vn6} inp={inp6} inn={inn6} outp={outp6} outn={outn6}
xpoint7 vdd sense6 sense7 model_stage_point vp={vp7} vn={vn7} inp={inp7} inn={inn7} outp={outp7} outn={outn7}
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k

* pump copies at the lock vctrl, each with its own bias and its own osc at the lock band, whose
* iband is the pump's current reference: held pumping up, held pumping down, and both on as in
* the pfd's reset overlap
.subckt model_pump vdd en up dn upb dnb out band0 band1 band2 band3 band4
xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias
xosc vdd 0 out vmid ibp_osc band0 band1 band2 band3 band4 en 0 i ib q qb irep iband osc
vrep irep 0 0
xcp vdd 0 up dn upb dnb en out vlow vhigh iband vmid cp
.ends model_pump
xpump_up vdd en vdd 0 0 vdd out_up band0 band1 band2 band3 band4 model_pump
vpump_up lock_up out_up 0
vlock_up lock_up 0 {vctrl}
xpump_dn vdd en 0 vdd vdd 0 out_dn band0 band1 band2 band3 band4 model_pump
vpump_dn lock_dn out_dn 0
vlock_dn lock_dn 0 {vctrl}
xpump_both vdd en vdd vdd 0 0 out_both band0 band1 band2 band3 band4 model_pump
vpump_both lock_both out_both 0
vlock_both lock_both 0 dc {vctrl} ac 1
hpump pump_noise 0 vpump_both 1

* vctrl as the loop sees it: idle pump, filter with its precharge off, osc fine port, top-level wire
xbias_z vdd 0 0 ibp_osc_z ibp_cp_z vmid_z ref_lost_z bias
xcp_z vdd 0 0 0 vdd vdd en vz vlow_z vhigh_z iband_z vmid_z cp
xlf_z vz 0 0 vmid_z lf
xosc_z vdd 0 vz vmid_z ibp_osc_z band0 band1 band2 band3 band4 en 0 i_z ib_z q_z qb_z irep_z iband_z osc
vrep_z irep_z 0 0
cw_vz vz 0 20f
iz 0 vz dc 0 ac 1
rhold vz hold 1g
vhold hold 0 {vctrl}

* detector with i and q high, ib and qb low, averages running: each average at the level its
* driver gives for a phase high or low, which is its response to duty
xqed vdd 0 vdd 0 vdd 0 vmid_z 0 0 vdd vdd avg_p avg_n qed

* comparator in its reset half, inputs at vmid, for the preamplifier's noise
vcmp_p cmp_p 0 dc {vdd / 2} ac 1
vcmp_n cmp_n 0 {vdd / 2}
xcmp vdd 0 0 0 cmp_p cmp_n cmp_out sacmp

.control
set num_threads=1
set noaskquit
set wr_singlescale
op
print i(vpump_up) i(vpump_dn) i(vpump_both) v(xqed.a_i) v(xqed.a_ib) v(xqed.a_iq) v(xqed.a_iqb) > model_static_op.txt
ac dec 20 1k 3g
wrdata model_static_z.txt v(vz)
* the noise runs and the stage points' gm serve the jitter estimate alone, so the loop bench's
* fit leaves them out (noise_runs = 0 in stimulus.spice)
if noise_runs > 0
  noise v(pump_noise) vlock_both dec 2 10k 100meg
  * each analysis leaves its spectrum in the plot before the current one
  setplot noise1
  wrdata model_static_pump.txt onoise_spectrum
  noise v(xcmp.pa1, xcmp.pa2) vcmp_p dec 5 1k 10g
  setplot noise3
  wrdata model_static_cmp.txt onoise_spectrum inoise_spectrum

  * every stage point's devices at 1 MHz, thermal and flicker apart, in V^2/Hz of the sensed currents
  set sqrnoise
  noise v(sense7) vnoise_in lin 1 1meg 1meg 1
  print all > model_static_stages.txt

  * gm of each stage point's outp devices, to refer their flicker to the gate
  setplot op1
  print @m.xpoint0.xst.xmna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint0.xst.xmpa.msky130_fd_pr__pfet_01v8[gm] @m.xpoint0.xst.xlna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint0.xst.xlpa.msky130_fd_pr__pfet_01v8[gm] > model_static_gm.txt
  print @m.xpoint1.xst.xmna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint1.xst.xmpa.msky130_fd_pr__pfet_01v8[gm] @m.xpoint1.xst.xlna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint1.xst.xlpa.msky130_fd_pr__pfet_01v8[gm] >> model_static_gm.txt
  print @m.xpoint2.xst.xmna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint2.xst.xmpa.msky130_fd_pr__pfet_01v8[gm] @m.xpoint2.xst.xlna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint2.xst.xlpa.msky130_fd_pr__pfet_01v8[gm] >> model_static_gm.txt
  print @m.xpoint3.xst.xmna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint3.xst.xmpa.msky130_fd_pr__pfet_01v8[gm] @m.xpoint3.xst.xlna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint3.xst.xlpa.msky130_fd_pr__pfet_01v8[gm] >> model_static_gm.txt
  print @m.xpoint4.xst.xmna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint4.xst.xmpa.msky130_fd_pr__pfet_01v8[gm] @m.xpoint4.xst.xlna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint4.xst.xlpa.msky130_fd_pr__pfet_01v8[gm] >> model_static_gm.txt
  print @m.xpoint5.xst.xmna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint5.xst.xmpa.msky130_fd_pr__pfet_01v8[gm] @m.xpoint5.xst.xlna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint5.xst.xlpa.msky130_fd_pr__pfet_01v8[gm] >> model_static_gm.txt
  print @m.xpoint6.xst.xmna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint6.xst.xmpa.msky130_fd_pr__pfet_01v8[gm] @m.xpoint6.xst.xlna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint6.xst.xlpa.msky130_fd_pr__pfet_01v8[gm] >> model_static_gm.txt
  print @m.xpoint7.xst.xmna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint7.xst.xmpa.msky130_fd_pr__pfet_01v8[gm] @m.xpoint7.xst.xlna.msky130_fd_pr__nfet_01v8[gm] @m.xpoint7.xst.xlpa.msky130_fd_pr__pfet_01v8[gm] >> model_static_gm.txt
end
rusage accept time
quit
.endc
.end
