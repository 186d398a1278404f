* cal: four trims with their obufs, the detector and the comparator of one mismatch sample
.include header.spice
.include cells.spice
.include bench_cells.spice

* four-phase source
* Each phase comes from 50 ohm with 100 ps edges through two kit inverters, the way a ring phase
* reaches the trim. Its rising edge and duty are the ones the ring with its loads gave in this
* sample's own run (ring_phases.spice, written by benches/cal.py), and the inverters carry the
* sample's mismatch too.
.param period=1.6666667n
.param edge=100p
.param first=0.2n
.include ring_phases.spice

.subckt bench_drive vdd vss src out
Xi1 src vss vss vdd vdd x sky130_fd_sc_hd__inv_1
Xi2 x vss vss vdd vdd out sky130_fd_sc_hd__inv_2
Cw out vss 5f
.ends bench_drive

.include phase_load.spice

Vdd vdd 0 {vdd}

Vi si 0 pulse(0 {vdd} {first} {edge} {edge} {width_i} {period})
Vq sq 0 pulse(0 {vdd} {first+lead_q} {edge} {edge} {width_q} {period})
Vib sib 0 pulse(0 {vdd} {first+lead_ib} {edge} {edge} {width_ib} {period})
Vqb sqb 0 pulse(0 {vdd} {first+lead_qb} {edge} {edge} {width_qb} {period})
Rsi si ri 50
Rsq sq rq 50
Rsib sib rib 50
Rsqb sqb rqb 50
Xdi vdd 0 ri pi bench_drive
Xdq vdd 0 rq pq bench_drive
Xdib vdd 0 rib pib bench_drive
Xdqb vdd 0 rqb pqb bench_drive

* trim codes
* Mid-code 16 in the first segment, then every duty code at 4 and 28 and every delay code at 4 and
* 28, two periods each. The trims are independent, so all of them step at once.
.param tm=3n
.param s1={tm+2*period} s2={tm+4*period} s3={tm+6*period} s4={tm+8*period}
Vdi0 di0 0 pwl(0 0)
Vdi1 di1 0 pwl(0 0)
Vdi2 di2 0 pwl(0 0 {s1} 0 {s1+edge} {vdd} {s3} {vdd} {s3+edge} 0)
Vdi3 di3 0 pwl(0 0 {s2} 0 {s2+edge} {vdd} {s3} {vdd} {s3+edge} 0)
Vdi4 di4 0 pwl(0 {vdd} {s1} {vdd} {s1+edge} 0 {s2} 0 {s2+edge} {vdd})
Vdib0 dib0 0 pwl(0 0)
Vdib1 dib1 0 pwl(0 0)
Vdib2 dib2 0 pwl(0 0 {s1} 0 {s1+edge} {vdd} {s3} {vdd} {s3+edge} 0)
Vdib3 dib3 0 pwl(0 0 {s2} 0 {s2+edge} {vdd} {s3} {vdd} {s3+edge} 0)
Vdib4 dib4 0 pwl(0 {vdd} {s1} {vdd} {s1+edge} 0 {s2} 0 {s2+edge} {vdd})
Vdq0 dq0 0 pwl(0 0)
Vdq1 dq1 0 pwl(0 0)
Vdq2 dq2 0 pwl(0 0 {s1} 0 {s1+edge} {vdd} {s3} {vdd} {s3+edge} 0)
Vdq3 dq3 0 pwl(0 0 {s2} 0 {s2+edge} {vdd} {s3} {vdd} {s3+edge} 0)
Vdq4 dq4 0 pwl(0 {vdd} {s1} {vdd} {s1+edge} 0 {s2} 0 {s2+edge} {vdd})
Vdqb0 dqb0 0 pwl(0 0)
Vdqb1 dqb1 0 pwl(0 0)
Vdqb2 dqb2 0 pwl(0 0 {s1} 0 {s1+edge} {vdd} {s3} {vdd} {s3+edge} 0)
Vdqb3 dqb3 0 pwl(0 0 {s2} 0 {s2+edge} {vdd} {s3} {vdd} {s3+edge} 0)
Vdqb4 dqb4 0 pwl(0 {vdd} {s1} {vdd} {s1+edge} 0 {s2} 0 {s2+edge} {vdd})
Vlq0 lq0 0 pwl(0 0)
Vlq1 lq1 0 pwl(0 0)
Vlq2 lq2 0 pwl(0 0 {s3} 0 {s3+edge} {vdd})
Vlq3 lq3 0 pwl(0 0 {s4} 0 {s4+edge} {vdd})
Vlq4 lq4 0 pwl(0 {vdd} {s3} {vdd} {s3+edge} 0 {s4} 0 {s4+edge} {vdd})
Vlib0 lib0 0 pwl(0 0)
Vlib1 lib1 0 pwl(0 0)
Vlib2 lib2 0 pwl(0 0 {s3} 0 {s3+edge} {vdd})
Vlib3 lib3 0 pwl(0 0 {s4} 0 {s4+edge} {vdd})
Vlib4 lib4 0 pwl(0 {vdd} {s3} {vdd} {s3+edge} 0 {s4} 0 {s4+edge} {vdd})
Vlqb0 lqb0 0 pwl(0 0)
Vlqb1 lqb1 0 pwl(0 0)
Vlqb2 lqb2 0 pwl(0 0 {s3} 0 {s3+edge} {vdd})
Vlqb3 lqb3 0 pwl(0 0 {s4} 0 {s4+edge} {vdd})
Vlqb4 lqb4 0 pwl(0 {vdd} {s3} {vdd} {s3+edge} 0 {s4} 0 {s4+edge} {vdd})

* trims, I delay held at mid-code as the reference
Xti vdd 0 pi di0 di1 di2 di3 di4 0 0 0 0 vdd ti trim
Xtq vdd 0 pq dq0 dq1 dq2 dq3 dq4 lq0 lq1 lq2 lq3 lq4 tq trim
Xtib vdd 0 pib dib0 dib1 dib2 dib3 dib4 lib0 lib1 lib2 lib3 lib4 tib trim
Xtqb vdd 0 pqb dqb0 dqb1 dqb2 dqb3 dqb4 lqb0 lqb1 lqb2 lqb3 lqb4 tqb trim

* output buffers and their loads
Xoi vdd 0 ti oi obuf
Xoq vdd 0 tq oq obuf
Xoib vdd 0 tib oib obuf
Xoqb vdd 0 tqb oqb obuf
Xli vdd 0 oi bench_phase_load
Xlq vdd 0 oq bench_phase_load
Xlib vdd 0 oib bench_phase_load
Xlqb vdd 0 oqb bench_phase_load

* vmid as the bias block gives it
Vmid vmid_s 0 {vdd/2}
Rmid vmid_s vmid 5k
Cmid vmid 0 2p

* detector, mode 0
* It leaves its parked state at 2 ns, once the phases run, so every average starts at mid-rail.
Ven en 0 pwl(0 0 2n 0 {2n+edge} {vdd})
Vm0 mode0 0 0
Vm1 mode1 0 0
Vm2 mode2 0 0
Xqed vdd 0 oi oib oq oqb vmid mode0 mode1 mode2 en avg_p avg_n qed

* comparator at 18.75 MHz from 50 ohm
* Vinj stays at 0 V except in the search for the comparator's offset.
Vclk sclk 0 pulse(0 {vdd} 0.3n {edge} {edge} {16*period-edge} {32*period})
Rclk sclk clk 50
Vchop chop 0 0
Vinj avg_p cin_p 0
Xcmp vdd 0 clk chop cin_p avg_n out sacmp
Cout out 0 5f

.options method=trap
.control
set num_threads=1
save v(oi) v(oq) v(oib) v(oqb) v(vmid) v(out)
save v(xqed.xai.drv) v(xqed.xaib.drv) v(xqed.xaq.drv) v(xqed.xaqb.drv)
save v(xqed.xaiq.drv) v(xqed.xaiqb.drv) v(xqed.xaibqb.drv) v(xqed.xaibq.drv)
tran 2p 19.7n 0 10p

* mid-code phases, in the second period of the first segment
let half = @vdd[dc]/2
meas tran rise_i when v(oi)=$&half rise=1 td=4.67n
meas tran fall_i when v(oi)=$&half fall=1 td=4.67n
meas tran rise_q when v(oq)=$&half rise=1 td=4.67n
meas tran fall_q when v(oq)=$&half fall=1 td=4.67n
meas tran rise_ib when v(oib)=$&half rise=1 td=4.67n
meas tran fall_ib when v(oib)=$&half fall=1 td=4.67n
meas tran rise_qb when v(oqb)=$&half rise=1 td=4.67n
meas tran fall_qb when v(oqb)=$&half fall=1 td=4.67n
.endc
.end
