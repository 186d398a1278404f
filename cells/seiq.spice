* seiq top level: the leaf blocks wired as in the block diagram
.subckt seiq vdd vss ref
+ band0 band1 band2 band3 band4 osc_en bias_fast cp_en pre rst_n qed_en mode0 mode1 mode2 cmp_clk chop clr
+ duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_ib0 duty_ib1 duty_ib2 duty_ib3 duty_ib4
+ duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_qb0 duty_qb1 duty_qb2 duty_qb3 duty_qb4
+ delay_q0 delay_q1 delay_q2 delay_q3 delay_q4 delay_ib0 delay_ib1 delay_ib2 delay_ib3 delay_ib4
+ delay_qb0 delay_qb1 delay_qb2 delay_qb3 delay_qb4
+ out_i out_ib out_q out_qb div ready vlow vhigh ref_lost miss cmp

* bias and refdet
xbias vdd vss ref ibp_osc ibp_cp vmid ref_lost bias

* phase detector, pump, filter
xpfd vdd vss ref div ready up dn upb dnb pfd
xcp vdd vss up dn upb dnb cp_en vctrl vlow vhigh ibp_cp vmid cp
xlf vctrl vss pre vmid lf

* ring with band dac and fine port
xosc vdd vss vctrl vmid ibp_osc band0 band1 band2 band3 band4 osc_en bias_fast i ib q qb irep iband osc

* divider
xdiv vdd vss i ref rst_n div ready div8

* trims, I delay held at mid-code as the reference
xtrim_i vdd vss i duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 vss vss vss vss vdd trim_i trim
xtrim_ib vdd vss ib duty_ib0 duty_ib1 duty_ib2 duty_ib3 duty_ib4
+ delay_ib0 delay_ib1 delay_ib2 delay_ib3 delay_ib4 trim_ib trim
xtrim_q vdd vss q duty_q0 duty_q1 duty_q2 duty_q3 duty_q4
+ delay_q0 delay_q1 delay_q2 delay_q3 delay_q4 trim_q trim
xtrim_qb vdd vss qb duty_qb0 duty_qb1 duty_qb2 duty_qb3 duty_qb4
+ delay_qb0 delay_qb1 delay_qb2 delay_qb3 delay_qb4 trim_qb trim

* output buffers
xobuf_i vdd vss trim_i out_i obuf
xobuf_ib vdd vss trim_ib out_ib obuf
xobuf_q vdd vss trim_q out_q obuf
xobuf_qb vdd vss trim_qb out_qb obuf

* quadrature detector and comparator
xqed vdd vss out_i out_ib out_q out_qb vmid mode0 mode1 mode2 qed_en avg_p avg_n qed
xcmp vdd vss cmp_clk chop avg_p avg_n cmp sacmp

* lock detector
xlockdet vdd vss up dn irep clr miss lockdet

* wire estimates on the long top-level nets
cw_vctrl vctrl vss 20f
cw_vmid vmid vss 10f
cw_ref ref vss 10f
cw_div div vss 5f
.ends seiq
