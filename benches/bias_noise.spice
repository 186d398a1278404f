* bias-noise: fractional noise of a ring stage's starve current from the whole bias chain
*
* The run folder holds header.spice (corner), cells.spice (cells netlist), params.spice
* (.param band=N vctrl=V) and probe.spice (copies of the stage's starve devices, written from
* cells/osc.spice by benches/bias_noise.py). Run by hand with `ngspice -b bias_noise.spice`.
.include header.spice
.include cells.spice
.include params.spice
* Sparse: KLU breaks .noise; the ring's mid-supply operating point needs more iterations
.options sparse itl1=500

* supply and held inputs
vdd vdd 0 {vdd}
vref ref 0 0
ven en 0 {vdd}
vfast bias_fast 0 0
vctrl vctrl 0 dc {vctrl} ac 1
vb0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vb1 band1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb2 band2 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vb3 band3 0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
vb4 band4 0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}

* bias, the pump's bias diode, the ring
xbias vdd 0 ref ibp_osc ibp_cp vmid ref_lost bias
xncp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2.24 l=1 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
xosc vdd 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en bias_fast i ib q qb irep iband osc
* the pump's input diode on iband, at gm/ID 10 for 20 uA
xnband iband iband 0 0 sky130_fd_pr__nfet_01v8 w=4.48 l=1 ad=1.3 as=1.3 pd=9.54 ps=9.54
vrep irep 0 0

* starve-device copies on the ring's vbp and vbn, drains held at mid-supply, and quiet copies
* whose gates follow vbp and vbn only at dc, for each device's own noise
.include probe.spice
vdp dp 0 {vdd / 2}
vdn dn 0 {vdd / 2}
vdqp dqp 0 {vdd / 2}
vdqn dqn 0 {vdd / 2}

* branch currents as voltages, all positive
hp out_p 0 vsense_p 1
hn out_n 0 vsense_n 1
hqp out_qp 0 vsense_qp 1
hqn out_qn 0 vsense_qn 1

.control
set num_threads=1
set noaskquit
set sqrnoise
op
let ip = v(out_p)
let in = v(out_n)
print ip in > bias_noise_op.txt

* one point at 1 MHz for each device's share, pfet then nfet; files, because warnings on
* stderr can split lines of the log
noise v(out_p) vctrl lin 1 1meg 1meg 1
print all > bias_noise_shares_p.txt
noise v(out_n) vctrl lin 1 1meg 1meg 1
print all > bias_noise_shares_n.txt

* spectra, 10 a decade (plots noise3 to noise6)
noise v(out_p) vctrl dec 10 1k 100meg
noise v(out_n) vctrl dec 10 1k 100meg
setplot noise3
let sii_p = onoise_spectrum / (op1.ip * op1.ip)
let sii_n = noise5.onoise_spectrum / (op1.in * op1.in)
set wr_singlescale
wrdata bias_noise_spectrum.txt sii_p sii_n

* the shared gates vbp and vbn, their difference for the correlation, and the quiet copies'
* own noise (plots noise7 to noise16)
noise v(xosc.vbp) vctrl dec 10 1k 100meg
noise v(xosc.vbn) vctrl dec 10 1k 100meg
noise v(xosc.vbp, xosc.vbn) vctrl dec 10 1k 100meg
noise v(out_qp) vctrl dec 10 1k 100meg
noise v(out_qn) vctrl dec 10 1k 100meg
setplot noise7
let s_vbp = onoise_spectrum
let s_vbn = noise9.onoise_spectrum
let s_diff = noise11.onoise_spectrum
let s_own_p = noise13.onoise_spectrum
let s_own_n = noise15.onoise_spectrum
wrdata bias_noise_gates.txt s_vbp s_vbn s_diff s_own_p s_own_n
setplot op1
print @m.xprobe_p.msky130_fd_pr__pfet_01v8[gm] @m.xprobe_n.msky130_fd_pr__nfet_01v8[gm] > bias_noise_gm.txt
print @m.xquiet_p.msky130_fd_pr__pfet_01v8[gm] @m.xquiet_n.msky130_fd_pr__nfet_01v8[gm] >> bias_noise_gm.txt
rusage accept time
quit
.endc
.end
