* seiq pfd: tri-state phase and frequency detector on kit flip-flops
.subckt pfd vdd vss ref div rst_n up dn upb dnb

* matched input buffers
xbuf_ref ref vss vss vdd vdd ref_buf sky130_fd_sc_hd__buf_2
xbuf_div div vss vss vdd vdd div_buf sky130_fd_sc_hd__buf_2

* flip-flops with D high, reset together
xff_up ref_buf vdd reset_n vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
xff_dn div_buf vdd reset_n vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1

* reset path; its delay keeps both pulses about 0.5 ns wide, so there is no dead zone
xreset up dn rst_n reset_n vdd vss pfd_reset

* drivers
xdrive_up q_up up upb vdd vss pfd_driver
xdrive_dn q_dn dn dnb vdd vss pfd_driver

* wire estimates
cw_ref_buf ref_buf vss 3f
cw_div_buf div_buf vss 3f
cw_q_up q_up vss 3f
cw_q_dn q_dn vss 3f
cw_reset reset_n vss 4f
.ends pfd

* Reset once up and dn are both high: a nand and an inverter, each loaded by
* a MOS gate, then a nor with the inverted rst_n. The loads are MOS gates and
* not MIM because the MIM corner spread (capacitance and edge width) adds
* about 1.5:1 to the delay spread and pushes it out of 200 to 350 ps.
.subckt pfd_reset up dn rst_n reset_n vdd vss
* nand, series nfets at twice the unit width
xna1 both_n up mid_n vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xna2 mid_n dn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpa1 both_n up vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpa2 both_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* nfet gate load, about 22 fF: up/dn to reset_n 263 ps at tt, 337 ss_hot, 217 ff_cold (pdcp bench)
xca both_n vss vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
* unit inverter
xnb both both_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpb both both_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* pfet gate load on the rising node, the same area
xcb vdd both vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
* rst_n inverted, minimum size (static)
xnr rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor driving both RESET_B pins, parallel nfets at twice the unit
xnc1 reset_n both vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xnc2 reset_n rst vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpc1 mid_p rst vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xpc2 reset_n both mid_p vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* wire estimates
cw_both_n both_n vss 2f
cw_both both vss 2f
.ends pfd_reset

* True output through two inverters, complement through a transmission gate
* and one inverter, so both leave at about the same time. A weak latch across
* the outputs pulls the two crossings together (within 16 ps at every corner).
.subckt pfd_driver q out outb vdd vss
* size 2 inverters for the pump switch gates and lockdet
xn1 q_b q vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp1 q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xn2 out q_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp2 out q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* transmission gate in place of the first inverter
xnt q vdd q_t vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpt q vss q_t vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xn3 outb q_t vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp3 outb q_t vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* weak latch, a quarter of the drivers
xnl1 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl1 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnl2 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimates
cw_q_b q_b vss 1f
cw_q_t q_t vss 1f
cw_out out vss 3f
cw_outb outb vss 3f
.ends pfd_driver
