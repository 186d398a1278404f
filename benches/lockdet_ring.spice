* lockdet benches: the ring that sets irep, with its bias and phase loads
* Included after the kit header and the cells netlist; the including deck sets code and drives ref, up, dn and clr.

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vbias_fast bias_fast 0 0

* band code as five bits
Vband0 band0 0 {vdd*(code-2*floor(code/2))}
Vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vband2 band2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vband3 band3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vband4 band4 0 {vdd*floor(code/16)}

* bias, with the pump's reference current into a diode
Xbias vdd 0 ref ibp_osc ibp_cp vmid ref_lost bias
XLcp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring free-running on vmid
Xosc vdd 0 vmid vmid ibp_osc band0 band1 band2 band3 band4 en bias_fast i ib q qb irep iband osc
* the pump's input diode on iband, at gm/ID 10 for 20 uA
XNband iband iband 0 0 sky130_fd_pr__nfet_01v8 w=4.48 l=1 ad=1.3 as=1.3 pd=9.54 ps=9.54
.ic v(xosc.ri)=0 v(xosc.rib)={vdd}

* phase loads: trims at mid-code
Xtrim_i vdd 0 i 0 0 0 0 vdd 0 0 0 0 vdd trim_i trim
Xtrim_ib vdd 0 ib 0 0 0 0 vdd 0 0 0 0 vdd trim_ib trim
Xtrim_q vdd 0 q 0 0 0 0 vdd 0 0 0 0 vdd trim_q trim
Xtrim_qb vdd 0 qb 0 0 0 0 vdd 0 0 0 0 vdd trim_qb trim

* lock detector, irep through a probe
Virep irep irep_in 0
Xlockdet vdd 0 up dn irep_in clr miss lockdet
Cwup up 0 5f
Cwdn dn 0 5f
Cwclr clr 0 5f
