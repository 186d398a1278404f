* osc ring nodes: each node's own capacitance at the operating point
* Run from a folder that holds header.spice, cells.spice, bench_cells.spice and ring_loads.spice
* (the loads of the band deck). The ring sits at its dc operating point with en high, band code 0
* and vctrl at vmid. For node k every other ring node is held at ac ground by 1 F, 1 A of ac
* current goes into node k, and its capacitance is Im(1/v)/(2 pi f) at 100 MHz: the capacitance of
* every device and wire on the node, each to ground.
.include header.spice
.include cells.spice
.include bench_cells.spice
.include osc_ring.spice
.include ring_loads.spice

* operating point
Vctrl vctrl_src vmid 0
Ven en_src 0 {vdd}
Vbf bias_fast_src 0 {vdd}
Vb0 b0_src 0 0
Vb1 b1_src 0 0
Vb2 b2_src 0 0
Vb3 b3_src 0 0
Vb4 b4_src 0 0

* ring nodes: those under the phases, the inner stage outputs and each stage's starved rails
Vn1 n1 xosc.ri 0
Vn2 n2 xosc.rib 0
Vn3 n3 xosc.rq 0
Vn4 n4 xosc.rqb 0
Vn5 n5 xosc.s2a 0
Vn6 n6 xosc.s2b 0
Vn7 n7 xosc.s4a 0
Vn8 n8 xosc.s4b 0
Vn9 n9 xosc.xst1.vp 0
Vn10 n10 xosc.xst1.vn 0
Vn11 n11 xosc.xst2.vp 0
Vn12 n12 xosc.xst2.vn 0
Vn13 n13 xosc.xst3.vp 0
Vn14 n14 xosc.xst3.vn 0
Vn15 n15 xosc.xst4.vp 0
Vn16 n16 xosc.xst4.vn 0

* ac ground and probe of each node
Cg1 n1 0 1
Cg2 n2 0 1
Cg3 n3 0 1
Cg4 n4 0 1
Cg5 n5 0 1
Cg6 n6 0 1
Cg7 n7 0 1
Cg8 n8 0 1
Cg9 n9 0 1
Cg10 n10 0 1
Cg11 n11 0 1
Cg12 n12 0 1
Cg13 n13 0 1
Cg14 n14 0 1
Cg15 n15 0 1
Cg16 n16 0 1
Ip1 0 n1 dc 0 ac 0
Ip2 0 n2 dc 0 ac 0
Ip3 0 n3 dc 0 ac 0
Ip4 0 n4 dc 0 ac 0
Ip5 0 n5 dc 0 ac 0
Ip6 0 n6 dc 0 ac 0
Ip7 0 n7 dc 0 ac 0
Ip8 0 n8 dc 0 ac 0
Ip9 0 n9 dc 0 ac 0
Ip10 0 n10 dc 0 ac 0
Ip11 0 n11 dc 0 ac 0
Ip12 0 n12 dc 0 ac 0
Ip13 0 n13 dc 0 ac 0
Ip14 0 n14 dc 0 ac 0
Ip15 0 n15 dc 0 ac 0
Ip16 0 n16 dc 0 ac 0

.control
set num_threads=1
set noaskquit
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    alter cg$j = 1
    alter ip$j acmag = 0
  end
  alter cg$k = 1e-30
  alter ip$k acmag = 1
  ac lin 1 100meg 100meg
  let cap = imag(1/v(n$k))/(2*pi*1e8)
  echo "nodecap $k $&cap"
end
quit
.endc
.end
