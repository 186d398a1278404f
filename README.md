# seiq

seiq is a quadrature clock generator for SKY130 at 1.8 V. It multiplies a 75 MHz reference by 8 and
gives four phases of 600 MHz (i, q, ib, qb) to a quarter-rate 2.4 Gb/s serializer. It is a charge-pump
PLL around a dual-control ring oscillator: a 5-bit current dac sets the band once at start-up and is
then held, and the loop drives a fine port of small, known gain. Trim buffers set the duty cycle and
the position of each phase, and a quadrature error detector with a StrongARM comparator lets the logic
find their codes.

```
 ref 75 MHz ─┬─► pfd ──up/dn──► cp ──► lf ──vctrl──► osc (ring + dac + fine) ──i,ib,q,qb──► trim x4 ──► obuf x4 ──► serializer
             │    ▲ └──► lockdet ◄─irep─────────────── ▲ band[4:0]  │                         │ duty x4, delay x3
             │    └────── div8 ◄──── i ────────────────┼────────────┘           qed + sacmp ◄─┘
             │             │ div (75 MHz)              │                               │ cmp
             └─► bias (+ refdet) ─► all blocks   logic (18.75 MHz = ref/4)
```

## Results

seiq is not signed off. Only `SIGNOFF PASS` from `signoff run` is a sign-off, and the rows that are not
met, with the parts not built yet, are listed in `signoff/pending` with their reasons.

The oscillator is in its third cut: the ring at 4.5 times the second cut's devices, node capacitance
and current, phase restorers on its outputs, a temperature-compensated ibp_osc with a three-segment
steered dac, a fine port on nfet_01v8 and pfet_01v8 whose current per volt follows the band current,
the pump's current a copy of the band current, and the loop filter resized for it. The figures below
come from the clean-clone run of `bash .ci/run` at 3e787d8 on 23 December (exit 0, SIGNOFF OPEN, 15 of
20 specification items passed, 2928 s of wall time and 20,106 CPU seconds on the 8-core machine). The
clean-clone run at 3f9a63a on 24 December (exit 0, SIGNOFF OPEN, 17 of 22 items passed, with the two
lock detector window rows, 3244 s and 21,093 CPU seconds) gave the same figures, within the last
printed digit, except the static phase error (24.9, 26.6 and 30.8 ps at tt, ss_hot and ff_cold, with
the lock detector's new input gates on up and dn), the cold start at ff_cold (20.77 µs), the cal
bench's ff_cold duty (0.48%) and the power (9.27 mW), all still met. The
band, pump, calibration, cold-start, peaking and spur rows and every loop row are met at every corner
on the schematic oscillator. On the drawn oscillator the tt cold start fails (band_err), because its
7.9% step leaves 600 MHz more than 3.1% from both neighbouring codes, and the calibration fails at
ff_cold (duty outside 1.5%, cal_err) and sets cal_err at tt, because its phases leave the ring further
from 50% duty than the duty trims can correct.
The open items are jitter, relock from standby and the logic's flow.

Every figure is from the schematic (transistor netlists with estimated wire loads) unless it says
model. None is from an extracted layout but the drawn ring's ratios, which say so.

| Row of the specification | Limit | tt | ss_hot | ff_cold | Source and run |
|---|---|---|---|---|---|
| Band coverage, low end (MHz) | ≤ 570 | 416.7 | 362.2 | 501.8 | schematic, `osc` bench |
| Band coverage, high end (MHz) | ≥ 630 | 1290 | 1049 | 1660 | schematic, `osc` bench |
| Overlap of neighbouring bands (%) | ≥ 33.34 | 70.4 | 71.4 | 68.5 | schematic, `osc` bench |
| Static phase error (ps) | ≤ 150 | 23.5 | 27.7 | 32.4 | schematic, `pdcp` bench |
| Lock: phase error (ps), frequency (ppm), start (ps) | 300, 100, ≥ 1000 | 27.5, 11.6, 2431 | 32.0, 20.0, 2516 | 28.8, 1.8, 2157 | schematic, `loop` bench's settling run; its ten cycles on the whole transistor deck, started in lock, count eight both ways and correct a 146 to 230 ps start with the right sign at every corner |
| Power in lock (mW) | ≤ 16 | 9.26 | 8.59 | 10.09 | schematic, the `loop` bench's ten cycles on the whole transistor deck (the row is judged at tt) |
| Model against transistors on a 2% step (%) | ≤ 20 | 6.7 | 18.7 | 2.3 | model against the settling run (transistor bias, pfd, cp and lf; behavioural oscillator and divider fitted at the corner), `loop` bench |
| Cold start (µs) | ≤ 30 | 20.08 | 21.47 | 20.72 | model, `model` bench (logic in Icarus around the fitted loop); on the drawn oscillator the tt cold start fails (band_err), because its 7.9% step leaves 600 MHz more than 3.1% from both neighbouring codes |
| Integrated jitter, 10 kHz to 30 MHz (ps rms) | ≤ 10 | 13.57 | 12.60 | 16.81 | model estimate, `model` bench: ring 2.93, 2.97 and 3.56, bias chain 13.11, 12.25 and 16.33, pump 1.88 (tt), R 0.29, trim and obuf 0.02 |
| Reference spur (dBc), stretch | ≤ −35 | −135.7 | −122.8 | −138.7 | model estimate, `model` bench; from vctrl's ripple in the ten transistor cycles −48.2, −55.1 and −54.7 |
| Closed-loop peaking (dB), stretch | ≤ 1.5 | 0.93 | 0.73 | 1.37 | model, `model` bench |
| Bandwidth (MHz) and damping, reported | | 3.72, 1.29 (fn 1.11) | 3.92, 1.52 (fn 0.98) | 3.02, 1.00 (fn 1.14) | model, `model` bench |
| I/Q spacing after calibration (°), 8 samples | ≤ 3 | 1.25 | 1.08 | 0.68 | schematic with mismatch, `cal` bench from the ring's own phases; on the drawn oscillator the calibration fails at ff_cold (duty outside 1.5%, cal_err) and sets cal_err at tt, because its phases leave the ring further from 50% duty than the duty trims can correct |
| Duty after calibration (% from 50), 8 samples | ≤ 1.5 | 0.37 | 0.59 | 0.51 | schematic with mismatch, `cal` bench; on the drawn oscillator the calibration fails at ff_cold (duty outside 1.5%, cal_err) and sets cal_err at tt, because its phases leave the ring further from 50% duty than the duty trims can correct |
| Relock from standby | ≤ 2.5 µs | not built | | | standby is later work |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | model (RTL in Icarus around the loop model); band_drift_ff_cold is printed as the bench's one listed miss and not counted (row band-residual of `signoff/pending`) |

The reference spur read from vctrl's component at f_ref in the ten transistor cycles is far above the
model's estimate, which counts only the pump's up/dn mismatch and reset overlap (review finding 28).
It still meets −35 dBc at every corner. The row is a stretch row judged on the model.

The ten transistor cycles start in lock. The ring runs from the operating point with en high, started
from the standby clamp's state, in the fit, latency and ten-cycle decks alike, the divider and pfd
leave reset on the third reference edge, and the loop runs three cycles in lock before the reference
steps by 100 ps on the first counted edge. In the CI run above the first counted C1 step was +0.45,
+0.29 and +0.30 mV against starts of 230, 195 and 146 ps at tt, ss_hot and ff_cold, and the error fell
to 100, 60 and 48 ps within the ten cycles.

On the second cut the `loop` bench met every loop row at the three corners in a clean-clone CI run of
3629 s (`bash .ci/run`), with the ten cycles on the whole transistor deck starting 114 to 155 ps from
lock and keeping eight output cycles in every reference cycle.

The third cut's pump copies the band current, and its fine port's current per volt is a fixed share
of that current, so Icp·Kv holds within 1.16:1 over the corners: `make loop-sizing` on the tuning
records gives Kv 128.8, 125.5 and 132.7 MHz/V near 600 MHz, fn 1.05, 0.96 and 1.16 MHz and ζ 1.22,
1.48 and 1.01 at tt, ss_hot and ff_cold (records of 22 December at 9f5438c, schematic). ζ follows R·C1,
which the kit's corners spread 1.77:1, so with R 6.8 kΩ, raised from 6.5 kΩ to keep ff_cold's peaking
under 1.5 dB (1.41 dB in the model bench), ζ at ss_hot stays above the 1.25 the loop was sized for, and
on the headroom deck at ss_hot it is 1.69 at fn 1.10 MHz (`make osc-headroom`; `signoff/pending`, row
loop-sizing). The whole transistor loop takes a 2% reference step at tt with fn 1.14 MHz and ζ 1.04
(`make loop-step`, record of 22 December at 9f5438c, schematic, `doc/img/step_tt.png`). With each vctrl
level held 80 ns, `make osc-tuning` keeps Kv within -9.8 to +6.7% of its value at vmid from vlow to
vhigh at the three corners, and the band nearest 600 MHz keeps +3.43, +1.70 and +3.71% of window after
half a step, a count, 2.5% of drift and 0.5% of margin (records of 22 December at 9f5438c, schematic).

On the second cut the jitter estimate took the ring's flicker and the bias noise through the ring's own response to a
gate offset on each device group, which matches a transient of the whole ring within 1%. The ring
itself gives 6.2, 10.1 and 5.4 ps. The bias chain gives the rest (41.1, 48.2 and 39.3 ps), with the
noise of vbp and vbn adding in phase, about 9e-14 /Hz of S_I/I² at a stage at 1 MHz (`make bias-noise`)
against 2e-15. A third attempt on a copy of the oscillator steered the dac bits into a dump node and
moved the chain to long, degenerated devices. It reached 1.8e-15 /Hz and 12.9 ps at tt, but its ring
line rose to 10 ps, so it was not taken into the cells (`doc/failures.rst`).

A held band moves with temperature much less than on the second cut. ibp_osc is now mostly a Vgs/R
current, with a 4% share of the beta multiplier's and a cold-side curvature term, and the band dac has
three segments so that the bands still cover 600 MHz over the process spread that this reference no
longer offsets. `make osc-temp` holds the band nearest 600 MHz at vctrl = vmid from -40 to 125 °C in
15 °C steps: it moves by 1.16 and 4.19% at ss at 1.71 and 1.89 V, 1.39 and 2.12% at tt, 1.69 and
3.94% at ff, and 7.95 and 1.81% on the headroom deck at ss and tt (the run on the cells recorded on
22 December at ed73d10, schematic, `doc/runs/osc_temp.txt`, plot below), against 2.5%. At 1.89 V the
ring itself slows with temperature more than at 1.71 V, which one temperature coefficient cannot follow
at both supply ends, so ss and ff at 1.89 V and the headroom deck at ss still miss (`signoff/pending`,
row osc-temp).

![Held band over temperature](doc/img/osc_temp.png)

The oscillator also fails one start-up case. Released from a forced common-mode state with en already
high, the third-cut ring settles at a balanced point at code 31 at tt and at both end codes at ss_hot,
as the second cut did (`make osc-start`). Every start from standby through en runs, settled within 27
to 49 ns. The logic turns en off for one logic
cycle and searches again when a band search counts no edges, which the logic bench shows on the
model with a ring that starts only after en is cycled (`ring_restart`) and one that never starts
(`ring_never_starts`, which ends in band_err). The circuit case itself stays open.

In standby the oscillator keeps its dac units and the fine port's centre sink conducting (the units
into the dump, the sink from vdd through XTCP), so no gate charge lands on the band-bias filter at
wake, and the wake kick is cut by en (XKE) so that it acts only in the 15 ns after en. After a
standby long against the filter's 75 µs, vbias moves 0.14, 0.10 and 0.14 mV at wake and the
frequency 100 ns after en is within 0.03, 0.03 and 0.06% of its value before standby at tt, ss_hot
and ff_cold, where the cut sink gave 5.68, 4.87 and 6.59 mV and 1.57, 1.23 and 1.85% (`make
osc-wake`, 22 December, schematic, bands 12, 18 and 2). The oscillator draws 0.69, 0.56 and 0.94 mA
in standby and the bias 0.15, 0.12 and 0.18 mA, against 2.38, 2.24 and 2.55 mA for the oscillator
running. The woken ring's period holds within 0.1% of its final value from 66 to 86 ns after en.
The pump's first pulses after idling bring 11 to 18% more charge than its steady ones, because its
dump node sits at vctrl while idle and 30 to 40 mV below it while pulsing, and when its reference
current wakes with the ring the first four cycles are off by up to 18 steady cycles' charge (`make
pump-first`, 23 December, schematic). The relock has to let both settle before it counts.

![Periods after en](doc/img/osc_wake.png)

The third cut's ring is the second cut's scaled 4.5 times in every device and node. In the model
bench its own line of the jitter estimate is 2.75, 3.02 and 3.57 ps at tt, ss_hot and ff_cold, and the
bias chain's 12.84, 12.76 and 16.88 ps, so the chain is what keeps the row from 10 ps. On the merged
oscillator it gives 7.07e-15, 8.06e-15 and 6.97e-15 /Hz of S_I/I² at a stage at 1 MHz (`make
bias-noise`, record of 22 December at 8cc2b49, schematic) against 8e-16, most of it the sum diode's
thermal noise (`doc/failures.rst`, jitter attempt four).

The oscillator is drawn (`layout/osc.py`, one gdstk script, `make layout`), 167.5 by 462 µm.
The ring's four stages stand in a row in the order 1, 2, 4, 3, the second and fourth mirrored, so
every route but the ring's twist runs parallel, and each pair's shorter route takes a higher track so
both members carry the same wire. A stage holds XSN and XSP as 18 and 20 fingers at L 0.5, the
inverters and latch as one row of twenty gate fingers shared by an n and a p diffusion (outp's drains
on the left half, outn's on the right), the clamps at its edges and the two node capacitors over XSN.
The phase restorers, the divider input copies and the inner loads sit in one strip over the ring, I's
group mirrored into Q's. Below the ring come the bias copies, whose sum diode and its three copies are
one interleaved row of 2 µm fingers, the band dac, with each segment's units in a common array, and
the fine port, whose three drivers share one centroid. The band-bias filter stands at the right, and
the blocks meet in a channel of met3 lines at the left.

![Drawn oscillator](doc/img/osc_layout.png)

The drawn oscillator, its stage and its ring pass DRC in the kit's KLayout deck and Magic's full rules
and match their schematics in netgen (`signoff run signoff/stage/osc_stage.toml --only drc,lvs`). The
oscillator is matched against `cells/osc.spice` without its ideal wire estimates, which the drawing
replaces. In the schematic oscillator at tt, the drawn stage in all four positions, with no wire between
stages, runs at 0.877, 0.873 and 0.873 of the schematic's frequency at codes 0, 16 and 31, and the
drawn ring with its routes at 0.802, 0.799 and 0.804 (`make osc-first-stage`, extracted,
`doc/runs/osc_first_stage_tt.txt`). Both ratios include the drawn
junction areas, about half the schematic's (55.8 against 104.4 µm² at XSP's drain). The whole drawn oscillator runs far slower than the ring alone suggests. Its extraction, run through
the osc bench with the loads' schematics (`make osc-signoff`, `doc/runs/osc_signoff.txt`), stopped at
every corner on the bench's 0.3% settling check at 0.45 V. Read from the same waveforms with a 2%
limit, its bands cover 187 to 953, 204 to 780 and 152 to 1164 MHz at tt, ss_hot and ff_cold, with
600 MHz on codes 24, 27 and 22. Magic extracts each finger as its own device, and a narrow finger carries
more current per µm than a wide one, so the bias mirror's 2 µm fingers carry nearly twice the current
per µm of XSP's 18 µm ones at the same vbp (`doc/failures.rst`). The schematic must be written finger by finger as
drawn and the mirror redrawn in XSP's finger width before the dac is re-centred. The drawn oscillator's own
configuration (`signoff/stage/osc.toml`, with its layout fault, caught by LVS) is not run by CI,
because its bench on the extraction takes about 32 CPU minutes a corner, and the benches of
`signoff/seiq.toml` still simulate the schematic (`signoff/pending`, row osc-layout).

## Blocks

Each block is one subcircuit in `cells/`, on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 and a few
kit standard cells, with the reason for each device's size beside it. `cells/seiq.spice` wires the blocks.

| Block | Ports | Design, with figures from its block run (schematic) |
|---|---|---|
| bias | vdd vss ref ibp_osc ibp_cp vmid ref_lost | Beta multiplier with start-up. ibp_osc is mostly a Vgs/R current (nfet_01v8 at low density over 64 kΩ of res_high_po), whose fall with temperature cancels most of the ring's own rise at a fixed current, with a 4% share of the beta multiplier's current and a cold-side curvature term, the excess of a Vgs/R copy over a beta copy (`make osc-temp`). Icp is vdd/2 forced across a res_high_po, so Icp·R moves by under 0.03% from -40 to 125 °C. vmid from a 2 × 20 kΩ divider. refdet raises ref_lost 98 to 108 ns after the last edge. 0.23 mW at tt. |
| pfd | vdd vss ref div rst_n up dn upb dnb | Two kit flip-flops behind matched kit buffers, reset through our own gates with a 217 to 337 ps delay. |
| cp | vdd vss up dn upb dnb en vctrl vlow vhigh ibp_cp vmid | ibp_cp takes the oscillator's iband, a quarter of the selected band current, and the steered sources are six copies of it, so Icp is 1.5 times the band current: 150.1, 143.1 and 156.6 µA near 600 MHz at tt, ss_hot and ff_cold (`make loop-sizing`, records of 22 December at 9f5438c, schematic). Off currents are dumped on a node held at vctrl, and a replica amplifier sits on the dn sources, which keeps up and dn within 0.18% of each other from 0.45 to 1.35 V at tt (`doc/runs/pdcp_tt.txt`). vlow and vhigh at 0.54 and 1.26 V at tt (they scale with vdd). |
| lf | vctrl vss pre vmid | R = 6.5 kΩ, C1 = 55 pF, C2 = 1.13 pF (1.23 pF on vctrl with the pump, the fine port's amplifier and wire, C1/45). R was 5.6 kΩ until the model bench read 1.60 dB of peaking and ζ 0.90 at ff_cold, where res_high_po is low and the native fine pair's Kv high; with 6.5 kΩ the fitted loops of those runs give ζ 1.17 at tt and 1.04 at ff_cold (doc/failures.rst). C1 sets fn, about 1.0 MHz at tt. The precharge switch sits on C1's plate. |
| osc | vdd vss vctrl vmid ibp_osc band0..band4 en bias_fast i ib q qb irep iband | Four differential starved stages at 4.5 times the second cut's devices (inverters 18/36 µm at L 0.15, latch a quarter of the inverter, starve devices 360/252 µm at L 0.5), each output brought to 164 fF by a MIM capacitor. Each phase is the inverse of the opposite ring node through a p/n 1.6 inverter, which puts its switching point near the ring's own crossing (about 0.82 V), so on the schematic the phases leave the ring near 50% duty at every corner; the divider's input is copied on ib, q and qb. The sum diode (72/0.5 µm) feeds each stage five times the band current. The dac is built of degenerated units (1.3/2 µm over 70 kΩ, 2.86 µA at tt) in three segments chosen by band4 and band3 through series switches: a base of 42 units less the fine port's 14-unit sink, then steps of 2/3 unit (codes 0 to 15), 1.8 units (16 to 23) and 3.6 units (24 to 31), each source steered between the sum node and a dump diode so that it never leaves saturation. Its gate line is low-passed by 5 MΩ and 15.5 pF, shorted by a transmission gate while bias_fast is high. The fine port (osc_fine) holds one node at vctrl and one at vmid, each with an amplifier loop on a pfet driver, and a res_high_po ladder between them whose branches are switched as the dac's sources, so its current per volt is 21.6 to 25.1% of the sum current per volt at every code and corner and within 1% of its value at vmid from vlow to vhigh; every amplifier loop keeps at least 73.2° of phase margin at codes 0, 16 and 31 from 0.45 to 1.35 V at every corner (`make fine-loops`). iband sources a quarter of the band current and irep 5/18 of it. Near 600 MHz (codes 12, 17 and 2) Kv is 141, 128 and 135 MHz/V at tt, ss_hot and ff_cold, the band step 1.78, 3.75 and 2.33%, and the osc draws 4.32, 3.76 and 4.87 mW (`signoff sim ... osc`, records of 22 December at 98d55a5, schematic). The clamps release about 15 ns after en, with a 220 µA kick until then. |
| div8 | vdd vss clk ref rst_n div ready cnt | Three TSPC stages. A kit flip-flop on ref releases the chain, and the first div edge comes one reference period later, on the next ref edge. cnt is the first stage's output (f_vco/2) through two inverters, and clocks the logic's band counter. |
| trim | vdd vss in duty0..4 delay0..4 out | Four inverter stages with binary MIM banks. Delay LSB 0.98 to 2.06 ps, duty LSB 0.11 to 0.20%, both monotonic. |
| obuf | vdd vss in out | Two inverters. 10-90% edges of 32 to 69 ps into two mux2i_2 select pins and 50 fF. |
| qed | vdd vss i ib q qb vmid mode0..2 en avg_p avg_n | Two inverters on each phase, the first gated by its header and held low while idle, four XORs of our own on 2.9/4.5 µm devices with inputs ordered so the skew cancels, nine averages of two 15 ns RC sections, a transmission-gate mux. The devices are sized for matching, and the duty balance is centred for the obuf's edges (+0.23, +0.12 and −0.27% at ss_hot, tt and ff_cold without mismatch). 1.74 mW while calibrating and about 10 fF on each phase at tt, ripple at the sampling edge at most 0.30 mV (`make qed-ripple`). |
| sacmp | vdd vss clk chop inp inn out | Static preamplifier, StrongARM latch, chop on both sides, NOR SR latch. Offset sigma 3.4 to 3.8 mV from 8 samples at tt. |
| lockdet | vdd vss up dn irep clr miss | One replica ring stage at a ninth of the ring's widths on twice irep delays the first edge (nor2 and or2 of up and dn), an inverter tripping below vdd/2 sharpens it, and a NOR arbiter sets it against the second edge (nand2 of up and dn); a kit flip-flop stores the arbiter's decision while both pulses are high, and a one-shot sets the held miss 4.1 and 5.3 ns after the reference edge at tt and ss_hot (`make lockdet-clear`, 23 December), or for a pulse still alone then. clr acts on its rising edge through a pulse of about 1 ns. Window 260/250, 280/270 and 260/260 ps (up/dn leading) at tt, ss_hot and ff_cold, with the kit cells extracted from their own layouts (`make lockdet-sweep`, 23 December, schematic, 10 ps steps from 190 to 300 ps; rows lockdet_window_up and lockdet_window_dn of the `lockdet` bench). |

## Logic

The control logic is SystemVerilog in `rtl/` (one module a file) for sky130_fd_sc_hd. It runs at
18.75 MHz from a ÷4 register on `ref_clk`. `enable`, `stby`, `vlow`, `vhigh`, `ref_lost` and `we` enter
through two flip-flops, and `miss` through a flip-flop on the falling edge of `ref_clk` and then two.
`ref_lost` also sets a flag asynchronously, because the logic clock stops with the reference.

On `enable` the sequencer waits 1.17 µs for the bias, turns the ring on with `bias_fast` high, and finds
the band by counting `cnt_clk` (div8's `cnt` output, f_vco/2): three windows of 16 reference cycles, then two
of 128, then the neighbour across the target, keeping the nearer band. It then closes the loop
(`bias_fast` low, the divider restarted on a ref edge, `pre` low and `cp_en` high). After 32 reference
cycles without a lockdet miss it calibrates the trims (when `cal_en` is set) and raises `lock`.

A final count more than 3.1% off, 5 µs without 32 clean cycles, or `vlow` or `vhigh` held for 8 logic
cycles runs the search once more, and the next failure sets `band_err`. Misses in 8 consecutive logic
cycles drop `lock` and the loop re-acquires.

The counter keeps its 12-bit count in 2-bit segments, each stepped by the registered carry of the one
below, so its longest path at `cnt_clk` is a flip-flop and a 2-bit increment (`make counter-timing`). Its
busy flag falls only once the last carry has landed, and the logic reads the count after busy has come
back through two flip-flops.

A window that the counter never answers ends the search at once. The ring is then taken to sit at a
balanced point, so the sequencer drops `osc_en` for one logic cycle (state RESTART), because a start
through en runs in the differential mode, and searches again from the beginning. A second silent
search counts as a failed search, so it is repeated once more (with its own restart) before
`band_err`.

`ref_lost` sets the lost flag asynchronously, and the flag turns `cp_en` and `lock` off at once and
holds the sequencer. The flag is cleared only in HOLD, OFF or ERROR, where the pump and the lock flag
are already off. refdet drops `ref_lost` on the first returning edge, about nine reference cycles
before the synchronized flag moves the state out of the closed loop, and during the loss dn has
pulled vctrl several percent off, so `ref_lost` itself cannot gate these two outputs. When the
reference returns, an unfinished search or calibration restarts from its beginning, and otherwise the
loop is closed again. `stby` (pin or CTRL bit 3) only holds the sequencer
and its codes for now, because standby is not built.

Each trim code starts at mid-code 16 and moves by 8, 4, 2 and 1 LSB on the comparator's sign, then
dithers to two reversals or ten decisions, three logic cycles a decision. A code that ends at 0 or 31
without a reversal sets `cal_err`. The order is `duty_i`, `duty_ib`, `duty_q`, `duty_qb`, then
`delay_q`, `delay_ib`, and `delay_qb` with `delay_q` moved by the opposite step. sacmp has no offset
trim, so `duty_i` and `delay_q` are each searched in both chop states, and half the difference is taken
off the later codes of the same kind.

| Port | Dir | Meaning |
|---|---|---|
| `ref_clk` | in | 75 MHz reference, high for at least 5.5 ns; the logic clock is ref/4 |
| `por_n` | in | power-on reset, active low, asynchronous |
| `enable`, `stby` | in | level pins, synchronized |
| `cnt_clk` | in | div8's `cnt` port (f_vco/2, up to 525 MHz on the top band at ss_hot and 831 MHz at ff_cold), counted during the band search |
| `vlow`, `vhigh`, `ref_lost` | in | from cp and bias, synchronized |
| `miss` | in | from lockdet, taken on the falling edge of `ref_clk`, then synchronized |
| `cmp` | in | sacmp output, taken one logic cycle after `cmp_clk` rises |
| `addr[3:0]`, `wdata[7:0]`, `we` | in | register port; one write per rising edge of `we`, held for three logic cycles |
| `band[4:0]` | out | band code to the oscillator's dac |
| `osc_en`, `bias_fast`, `pre`, `cp_en`, `div_rst_n` | out | ring enable, band-bias bypass, precharge, pump enable, divider and pfd reset |
| `qed_en`, `mode[2:0]`, `cmp_clk`, `chop` | out | detector and comparator controls during calibration |
| `clr` | out | lockdet clear, rises on the ref edge that starts a logic cycle and is high for one reference cycle |
| `duty_i`, `duty_ib`, `duty_q`, `duty_qb`, `delay_q`, `delay_ib`, `delay_qb` [4:0] | out | trim codes |
| `lock`, `band_err`, `cal_err` | out | flags |
| `rdata[7:0]` | out | register read, combinational from `addr` |

| Addr | Register | Contents | Reset |
|---|---|---|---|
| 0 | CTRL | bit 0 `cal_en`, bit 1 band override, bit 2 trim override, bit 3 stby request; bits 7:4 read 0 | 0x01 |
| 1 | STATUS (read only) | bit 0 `lock`, bit 1 `band_err`, bit 2 `cal_err`, bit 3 `ref_lost` (lost and not locked since), bits 7:4 state | |
| 2 | BAND | band code in use, or the written value while band override is set; bits 7:5 read 0 | 16 |
| 3 to 9 | DUTY_I, DUTY_IB, DUTY_Q, DUTY_QB, DELAY_Q, DELAY_IB, DELAY_QB | code in use, or the written value while trim override is set | 16 |
| 10 to 15 | none | a write changes nothing, and a read gives 0 | |

The states in STATUS bits 7:4 are 0 OFF, 1 BIAS, 2 RING, 3 SEARCH, 4 CLOSE, 5 ACQUIRE, 6 CAL, 7 LOCKED,
8 HOLD (reference lost), 9 ERROR and 10 RESTART (ring off for one logic cycle after a silent search).

### Lock detector handshake

lockdet holds a miss until `clr` rises, and `clr` rises on the ref edge that starts a logic cycle. A
flip-flop on the falling edge of `ref_clk` takes `miss` half a reference cycle before `clr` can clear it
and after lockdet has set it (4.1 and 5.3 ns after the reference edge at tt and ss_hot), and the logic
reads that flip-flop through its two synchronizer flops. So a miss in any of the four reference cycles
of a logic cycle is read once, and the order of the read and the clear does not depend on the logic's
clock tree. By this timing the logic edge may come up to about 6 ns late before a read goes wrong,
because the falling-edge flop holds its value until the next falling edge. The flow must time the path
from that flop to the first synchronizer flop as a half-cycle path of `ref_clk`, and `ref_clk` must stay
high for at least 5.5 ns.

The handshake was run on the schematic, with the kit cells extracted, with the logic edge 0, 1 and 3 ns
later than `clr` at tt and ss_hot (`make lockdet-clear`'s command a corner at a time, 23 December). These delays stand in for the clock-tree delay of the flow, which is not
built yet, and ff_cold was not run. Every skewed cycle was read exactly once at every delay, while a
read straight from `miss` at the same edges lost every skewed cycle at 1 ns (and at 3 ns at ss_hot).

| Corner | Read once, edge 0 ns late | 1 ns late | 3 ns late | Read once straight from `miss`, 1 ns late |
|---|---|---|---|---|
| tt | 8 of 8 | 8 of 8 | 8 of 8 | 0 of 8 |
| ss_hot | 8 of 8 | 8 of 8 | 8 of 8 | 0 of 8 |

## Loop model

The model (`seiq/model.py`) steps once per reference period. Inside a period the pfd is event-driven:
up rises on a ref edge and dn on a div edge, both reset one reset delay after the later one, and the
pump gives icp·(1 + m/2)·up − icp·(1 − m/2)·dn. Between events the current is constant, and the filter
(R in series with C1, C2 across both) is solved exactly. The ring's frequency is the fitted band table,
linear in vctrl between its points. The linear loop is G(s) = icp·kv·Z(s)/(N·s) with
Z(s) = (1 + s·R·C1)/(s·(C1 + C2)·(1 + s·R·Cs)), Cs = C1·C2/(C1 + C2). We quote ωn = √(icp·kv/(N·C1))
and ζ = R·C1·ωn/2, and take bandwidth, peaking and phase margin from G itself. The settling time of a
frequency step is the time until the divider's per-period frequency error stays within 1% of the step,
on the same definition for the model and the transistor run.

Jitter (`seiq/jitter.py`) is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. The ring's phase noise comes from its impulse sensitivity (charge kicks in one
transient) and the device noise at its bias points (.noise). Slow noise does not act through the
impulse sensitivity alone, because the starve devices and the rail capacitance hold each stage's current,
so the flicker of each device group and the bias chain's noise go through the ring's own response to a
gate offset on that group (offset copies of the ring beside a clean copy in one transient). The bias chain's
vbp and vbn noise and their correlation come from the bias-noise deck, and the pump's and R's noise from
.noise and 4kTR. The ring and bias sources are
shaped by |1 − H|², the pump and reference path by |H|², and each is integrated from 10 kHz to 30 MHz and
printed apart (`jitter_ring_ps`, `jitter_bias_ps`, `jitter_cp_ps`, `jitter_r_ps`, `jitter_ref_ps`).

## Quick start

seiq needs `signoff` (the project's sign-off command), ngspice 45 with its shared library, Icarus
Verilog, the SKY130 PDK under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd) and Python 3.11.
On a fresh machine:

```
make install && make loop     # the loop bench at tt: model fit, settling run with a 2% step, ten cycles on transistors
make install && make test     # the tests that CI runs
```

`make loop` takes about 40 CPU minutes. It prints a line on stderr as each stage starts and ends (the
model's block runs, the fit, the fit run, the settling run, the latency run, the ten cycles on
transistors and the step in the model), each with its CPU time and the total so far.

`bash .ci/run` is what CI runs: the install, `make test`, then `signoff run` on every configuration in
`signoff/`, then it prints `signoff/pending`, its wall time and its CPU time (the script and every
command it waited for, from bash's `times`).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file as a SPICE subcircuit, and `seiq.spice`, the top level that wires them |
| `layout/` | `osc.py`, the oscillator's layout script (gdstk), and `plot.py`, which draws a GDS as a small PNG; `build/gds/` is never committed |
| `rtl/` | the control logic in SystemVerilog, one module a file |
| `benches/` | the testbenches: plain ngspice decks, and the Python that sweeps, measures and fits them |
| `seiq/` | kit models and corners, the measurement code, the loop model, the jitter estimate, the co-simulation |
| `tables/` | gm/ID and inverter-delay tables of the kit (generated by `make tables`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list; `signoff/stage/` holds the drawn oscillator's own configuration with its layout fault (`osc.toml`, `make osc-signoff`) and the one for the DRC, LVS and extraction of the oscillator, its stage and its ring (`osc_stage.toml`, `make layout`); CI runs the second only |
| `doc/` | the design notes, the review table, design failures, run records and plots |
| `tests/` | pytest cases with known answers, the inputs they use in `tests/cases/`, the planted faults in `tests/faults/` |

## Block runs

| Target | What it runs | Record |
|---|---|---|
| `make tables` | kit sweeps for gm/ID and inverter delay at three corners | `tables/`, `doc/tables.rst` |
| `make loop` | the `loop` bench at tt, with its lock and step plot | `doc/runs/loop_two_run_tt.txt`, `doc/img/lock_tt.png` |
| `make loop-whole`, `make loop-corners` | the whole closed loop on transistors at tt, then at ss_hot and ff_cold | `doc/runs/loop_*.txt`, `doc/img/lock_whole_tt.png` |
| `make loop-two-run` | the earlier two-run loop script at three corners | `doc/runs/loop_two_run_*.txt` |
| `make loop-step` | the whole transistor deck from near lock, then a 2% reference frequency step | `doc/runs/loop_step_tt.txt` |
| `make loop-behavioural`, `make loop-swap` | the loop with behavioural stand-ins, and with transistor blocks swapped in | `doc/runs/loop_behavioural.txt`, `loop_swap_tt.txt` |
| `make model`, `make model-fit` | the model bench at three corners, with the held band at -40 °C, the corner's temperature (42.5 °C where the corner sits at an end of the range) and 125 °C for the model's drift term; model-fit also writes `tests/cases/fit_*.toml` | `doc/runs/model_*.txt` |
| `make osc-bands` | oscillator band tables at three corners on the loads cut to what moves, against the whole loads | `doc/runs/osc_bands_*.txt` |
| `make osc-bands-whole`, `make osc-frontcap` | the band tables on the whole trims, obufs, divider and lock detector, and what a trim loads its input stage with | `doc/runs/osc_bands_whole_*.txt`, `osc_frontcap.txt` |
| `make osc-tuning` | tuning curves of the band nearest 600 MHz and its neighbours at ten vctrl levels of 80 ns | `doc/runs/osc_tuning_*.txt`, `doc/img/tuning_tt.png` |
| `make osc-headroom` | band table at ss_hot with every ring node's capacitance raised for an extraction ratio of 0.6, and the loop sizing on its band nearest 600 MHz | `doc/runs/osc_headroom_ss_hot.txt`, `doc/runs/loop_sizing_headroom_ss_hot.txt` |
| `make layout` | the drawn oscillator, stage and ring, their DRC and LVS through signoff and their extraction, and the layout plot | `build/gds/`, `build/extracted/`, `doc/img/osc_layout.png` |
| `make osc-signoff` | the drawn oscillator's own configuration: DRC, LVS, its bench on the extraction at three corners and its layout fault | `doc/runs/osc_signoff.txt` |
| `make osc-first-stage` | the drawn stage and ring run in the schematic oscillator at tt | `doc/runs/osc_first_stage_tt.txt` |
| `make osc-start` | oscillator start through en, also from the common-mode state | `doc/runs/osc_start.txt` |
| `make osc-temp` | the band nearest 600 MHz held at vctrl = vmid from -40 to 125 °C at ss, tt and ff at 1.71 and 1.89 V, and on the headroom deck | `doc/runs/osc_temp.txt`, `doc/img/osc_temp.png` |
| `make osc-wake` | bias and osc from lock through a 1 µs standby and from a settled standby at three corners: vbias step, frequency 100 ns after en, every period after en, supply current per block | `doc/runs/osc_wake.txt`, `doc/img/osc_wake.png` |
| `make pump-first` | pfd, cp and lf idle then pulsing, with the dump node preset and with the pump's reference woken with the ring, at three corners | `doc/runs/pump_first_pulses.txt` |
| `make bias-noise` | .noise of the bias chain at a ring stage's current, per device, at three corners | `doc/runs/bias_noise.txt` |
| `make pdcp-runs` | static phase error, pump match and Kv at three corners | `doc/runs/pdcp_*.txt` |
| `make loop-sizing` | Icp from the pump on iband, R, C1 and C2 from the impedance on vctrl, and the fn and ζ they give with each corner's tuning Kv | `doc/runs/loop_sizing_*.txt` |
| `make clock-path` | div8 restart and its cnt tap into the band counter, trim codes with mismatch, obuf edges | `doc/runs/div8.txt`, `trim.txt`, `obuf.txt` |
| `make qed-ripple`, `make sacmp-runs` | detector ripple and balance at tt, comparator decisions and offset | `doc/runs/qed_ripple.txt`, `sacmp.txt` |
| `make cal` | the cal bench, 8 mismatch samples at three corners | `doc/runs/cal_*.txt` |
| `make icp-temp` | Icp and the bias outputs from -40 to 125 °C, refdet delay | `doc/runs/icp_temp.txt` |
| `make lockdet-sweep`, `make lockdet-clear` | lock window over 100 to 400 ps of skew (10 ps steps from 190 to 300 ps), and the clear handshake, at three corners | `doc/runs/lockdet_sweep_*.txt`, `lockdet_clear.txt` |
| `make logic`, `make logic-synth` | the logic bench in Icarus around the model, and a Yosys synthesis check | `doc/runs/logic.txt` |
| `make counter-timing` | the band counter alone through Yosys and OpenSTA (no placement, resizing or wires) at cnt_clk's top rate, slow and fast Liberty corners, beside the counter it replaced | `doc/runs/counter_timing.txt` |

The CPU time of each bench is recorded in `doc/runs/timing.txt`. The design review of the plan and its
state are in `doc/design_review.rst`, and the failures met while designing in `doc/failures.rst`.

Python packages are pinned in `requirements.txt` (numpy, scipy, pytest, cocotb, matplotlib, gdstk), all
served by PyPI.
