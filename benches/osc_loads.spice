* the ring's loads as built: the divider, the lock detector, and a trim at mid-code on each phase with
* its obuf and the serializer's load

* select pins of the serializer (2 x 6.4 fF), the detector input (4 fF) and 50 fF of wire
.subckt bench_phase_load vdd vss s
Cload s vss 67f
.ends bench_phase_load

* trims at mid-code, each with its obuf and the serializer's load beyond it
Xtrim_i vdd 0 i 0 0 0 0 vdd 0 0 0 0 vdd t_i trim
Xobuf_i vdd 0 t_i o_i obuf
Xload_i vdd 0 o_i bench_phase_load
Xtrim_ib vdd 0 ib 0 0 0 0 vdd 0 0 0 0 vdd t_ib trim
Xobuf_ib vdd 0 t_ib o_ib obuf
Xload_ib vdd 0 o_ib bench_phase_load
Xtrim_q vdd 0 q 0 0 0 0 vdd 0 0 0 0 vdd t_q trim
Xobuf_q vdd 0 t_q o_q obuf
Xload_q vdd 0 o_q bench_phase_load
Xtrim_qb vdd 0 qb 0 0 0 0 vdd 0 0 0 0 vdd t_qb trim
Xobuf_qb vdd 0 t_qb o_qb obuf
Xload_qb vdd 0 o_qb bench_phase_load

* divider on i, held in reset, its count tap into the band counter's clock pins and wire
Xdiv vdd 0 i 0 0 div ready cnt div8
Ccnt cnt 0 62f

* lock detector on irep
Xlock vdd 0 0 0 irep 0 miss lockdet
