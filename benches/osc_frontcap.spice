* trim front capacitors: the whole trim's own capacitance on n1 and a, against the front's devices
* Run from a folder that holds header.spice, cells.spice and trim_front.spice. As in
* osc_nodecap.spice, every other probed node is held at ac ground by 1 F, 1 A of ac current goes
* into node k, and its capacitance is Im(1/v)/(2 pi f) at 100 MHz. Each circuit is placed with its
* input low and high, because a swings rail to rail and bank a's NMOS switches are off with a high.
* What the whole trim shows beyond the front's own devices is what the front's capacitors stand for.
* They do so only on average: a front with the tt means (75 and 2 fF) ran the ring 0.2% fast at
* code 16, so the band bench places trim_mid of osc_fronts.spice instead.
.include header.spice
.include cells.spice
.include trim_front.spice

Vdd vdd 0 {vdd}

* whole trims at mid-code and fronts, input low and high
Xwhole0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 vdd out0 trim
Xwhole1 vdd 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd out1 trim
Xfront0 vdd 0 0 trim_front
Xfront1 vdd 0 vdd trim_front

* probed nodes: n1 and a of each
Vn1 n1 xwhole0.n1 0
Vn2 n2 xwhole0.a 0
Vn3 n3 xwhole1.n1 0
Vn4 n4 xwhole1.a 0
Vn5 n5 xfront0.n1 0
Vn6 n6 xfront0.a 0
Vn7 n7 xfront1.n1 0
Vn8 n8 xfront1.a 0

* ac ground and probe of each node
Cg1 n1 0 1
Cg2 n2 0 1
Cg3 n3 0 1
Cg4 n4 0 1
Cg5 n5 0 1
Cg6 n6 0 1
Cg7 n7 0 1
Cg8 n8 0 1
Ip1 0 n1 dc 0 ac 0
Ip2 0 n2 dc 0 ac 0
Ip3 0 n3 dc 0 ac 0
Ip4 0 n4 dc 0 ac 0
Ip5 0 n5 dc 0 ac 0
Ip6 0 n6 dc 0 ac 0
Ip7 0 n7 dc 0 ac 0
Ip8 0 n8 dc 0 ac 0

.control
set num_threads=1
set noaskquit
foreach k 1 2 3 4 5 6 7 8
  foreach j 1 2 3 4 5 6 7 8
    alter cg$j = 1
    alter ip$j acmag = 0
  end
  alter cg$k = 1e-30
  alter ip$k acmag = 1
  ac lin 1 100meg 100meg
  let cap = imag(1/v(n$k))/(2*pi*1e8)
  echo "frontcap $k $&cap"
end
quit
.endc
.end
