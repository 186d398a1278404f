* seiq model bench: the held band at vctrl = vmid at three temperatures, one tran each
* Run in its run folder, which holds header.spice and cells.spice (linked) and stimulus.spice (the
* oscillator's instance, its codes, the temperatures and the read window, written by benches/model.py).
.include header.spice
.include cells.spice

.include trim_front.spice

vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}

* bias with ref held low; the pump's bias diode on ibp_cp
xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias
xncp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2.24 l=1 ad=0.65 as=0.65 pd=5.06 ps=5.06

* vctrl on vmid through 1 kohm
* en is high from the operating point and one charge kick starts the ring, because after a start
* through en the band bias still moved the frequency by 0.14% over 20 ns at 100 ns.
rctrl vmid vctrl 1k
ven en_source 0 {vdd}
ren en_source en 50
vfast fast_source 0 {vdd}
rfast fast_source bias_fast 50
istart 0 i pulse(0 9m 0.2n 10p 10p 10p 1)

* phase loads as in the band runs: the q trim at mid-code with its obuf and the serializer's load,
* the others as their input stages; divider on i held in reset, lock detector's replica diode on irep
xfront_i vdd 0 i trim_front
xfront_ib vdd 0 ib trim_front
xtrim_q vdd 0 q 0 0 0 0 vdd 0 0 0 0 vdd t_q trim
xobuf_q vdd 0 t_q o_q obuf
cload_q o_q 0 67f
xfront_qb vdd 0 qb trim_front
xdiv vdd 0 i 0 0 div ready cnt div8
xnrep irep irep 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.include stimulus.spice
.option method=trap

.control
set num_threads=1
set noaskquit
let temps = vector(3)
let temps[0] = temp_0
let temps[1] = temp_1
let temps[2] = temp_2
let k = 0
while k < 3
  let t = temps[k]
  option temp=$&t
  tran $&step $&stop 0 $&step
  echo drift point $&k at $&t C
  meas tran first_half trig v(i) val=$&half rise=1 td=$&read targ v(i) val=$&half rise=$&middle td=$&read
  meas tran second_half trig v(i) val=$&half rise=$&middle td=$&read targ v(i) val=$&half rise=$&last td=$&read
  destroy all
  let k = k + 1
end
rusage accept time
quit
.endc
.end
