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

The oscillator stands in its second cut (a degenerated fine pair, a faster ring with headroom for its
extraction, a band-bias filter, the dac re-centred), and the loop's pump and filter were resized from
its measured gain. The band, static-error, lock, cold-start, calibration and logic rows are met at
every corner. The jitter row is not: the model puts it at 40 to 49 ps against 10.

Every figure is from the schematic (transistor netlists with estimated wire loads) unless it says
model. None is from an extracted layout. Each names its run, and its record is in `doc/runs/`.

| Row of the specification | Limit | tt | ss_hot | ff_cold | Source and run |
|---|---|---|---|---|---|
| Band coverage, low end (MHz) | ≤ 570 | 450.8 | 551.9 | 403.5 | schematic, `signoff sim signoff/seiq.toml osc` |
| Band coverage, high end (MHz) | ≥ 630 | 1012.6 | 1061.1 | 1007.9 | schematic, `osc` bench |
| Overlap of neighbouring bands (%) | ≥ 33.34 | 77.2 | 71.5 | 81.1 | schematic, `osc` bench |
| Static phase error (ps) | ≤ 150 | 24.0 | not rerun | not rerun | schematic, `python3 -m benches.pdcp --corner tt --record` on the third cut (the second cut read 42.9 and 42.2 at ss_hot and ff_cold) |
| Lock on transistors (ps, ppm, start ps), power (mW) | 300, 100, ≥ 1000, 16 | 32.0, 1.15, 1969, 5.44 | 42.4, 12.5, 2856, 5.17 | 32.3, 0.17, 3221, 5.78 | schematic, `loop` bench in the clean-clone CI run of this session |
| Model against transistors on a 2% step (%) | ≤ 20 | 5.81 | 10.08 | 5.12 | schematic and model, `loop` bench in the same run |
| Cold start (µs) | ≤ 30 | 20.7 | 21.6 | 20.1 | model, `signoff sim signoff/seiq.toml model` |
| Integrated jitter, 10 kHz to 30 MHz (ps rms) | ≤ 10 | 41.7 | 49.3 | 39.7 | model estimate, `model` bench |
| Reference spur (dBc), stretch | ≤ −35 | −131.3 | −124.9 | −132.0 | model estimate, `model` bench |
| Closed-loop peaking (dB), stretch | ≤ 1.5 | 1.35 | 1.33 | 1.54 | model, `model` bench |
| Bandwidth (MHz) and damping, reported | | 2.60, 1.00 | 1.99, 1.01 | 2.99, 0.91 | model, `model` bench |
| I/Q spacing after calibration (°), 8 samples | ≤ 3 | 1.04 | 1.49 | 0.59 | schematic with mismatch, `signoff sim signoff/seiq.toml cal --samples 8` |
| Duty after calibration (% from 50), 8 samples | ≤ 1.5 | 0.36 | 0.51 | 0.51 | schematic with mismatch, `cal` bench |
| Relock from standby | ≤ 2.5 µs | not built | | | standby is later work |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | model (RTL in Icarus around the loop model), `signoff sim signoff/seiq.toml logic` |

The `loop` bench meets every loop row at the three corners in the clean-clone CI run of this session,
whose wall time was 3629 s (`bash .ci/run`), with the ten cycles on the whole transistor deck starting
114 to 155 ps from lock and keeping eight output cycles in every reference cycle.

The whole transistor loop takes a 2% reference step at tt with fn 0.97 MHz and ζ 0.94 (`make loop-step`),
inside the 0.8 to 1.25 that the loop was sized for. The model bench gives fn 1.00, 0.75 and 1.22 MHz at
the three corners, so ss_hot sits below that range, because the fine pair's gain and Icp both follow
the res_high_po corner.

The jitter estimate takes the ring's flicker and the bias noise through the ring's own response to a
gate offset on each device group, which matches a transient of the whole ring within 1%. The ring
itself gives 6.2, 10.1 and 5.4 ps. The bias chain gives the rest (41.1, 48.2 and 39.3 ps), with the
noise of vbp and vbn adding in phase, about 9e-14 /Hz of S_I/I² at a stage at 1 MHz (`make bias-noise`)
against 2e-15. A third attempt on a copy of the oscillator steered the dac bits into a dump node and
moved the chain to long, degenerated devices. It reached 1.8e-15 /Hz and 12.9 ps at tt, but its ring
line rose to 10 ps, so it was not taken into the cells (`doc/failures.rst`).

The oscillator also fails one start-up case. Released from a forced common-mode state with en already
high, the ring settles at a balanced point at code 31 at tt and at both end codes at ss_hot
(`make osc-start`). Every start from standby through en runs.

## Blocks

Each block is one subcircuit in `cells/`, on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 and a few
kit standard cells, with the reason for each device's size beside it. `cells/seiq.spice` wires the blocks.

| Block | Ports | Design, with figures from its block run (schematic) |
|---|---|---|
| bias | vdd vss ref ibp_osc ibp_cp vmid ref_lost | Beta multiplier with start-up. Icp is vdd/2 forced across a res_high_po, so Icp·R moves by under 0.03% from -40 to 125 °C. vmid from a 2 × 20 kΩ divider. refdet raises ref_lost 98 to 108 ns after the last edge. 0.23 mW at tt. |
| pfd | vdd vss ref div rst_n up dn upb dnb | Two kit flip-flops behind matched kit buffers, reset through our own gates with a 217 to 337 ps delay. |
| cp | vdd vss up dn upb dnb en vctrl vlow vhigh ibp_cp vmid | ibp_cp takes the oscillator's iband, a quarter of the selected band current, and the steered sources are six copies of it, so Icp is 1.5 times the band current: 142.6, 139.2 and 155.7 µA near 600 MHz at tt, ss_hot and ff_cold (`make loop-sizing`). Off currents are dumped on a node held at vctrl, and a replica amplifier sits on the dn sources, which keeps up and dn within 0.18% of each other from 0.45 to 1.35 V at tt (`doc/runs/pdcp_tt.txt`). vlow and vhigh at 0.54 and 1.26 V at tt (they scale with vdd). |
| lf | vctrl vss pre vmid | R = 5.6 kΩ, C1 = 55 pF, C2 = 1.13 pF (1.23 pF on vctrl with the pump, the fine port's amplifier and wire, C1/45). With each corner's Icp and Kv this gives fn 1.02, 0.80 and 1.32 MHz and ζ 0.99, 1.03 and 0.97 at tt, ss_hot and ff_cold (`make loop-sizing`), so ff_cold sits above the 1.25 MHz the loop was sized for. The precharge switch sits on C1's plate. |
| osc | vdd vss vctrl vmid ibp_osc band0..band4 en bias_fast i ib q qb irep iband | Four differential starved stages (inverters 4/8 µm, latch a quarter of the inverter, starve devices 80/56 µm at L 0.5). The dac gives a 23 µm base device and binary steps of 0.75 µm, about a 3% band step near 600 MHz. Its gate line is low-passed by 5 MΩ and 15.5 pF, shorted by a switch while bias_fast is high. The fine port (osc_fine) holds one node at vctrl and one at vmid, each with an amplifier loop on a pfet driver, and a res_high_po ladder between them, a base branch and one branch for each of band1 to band4, so its current per volt follows the dac's weights. The vmid driver's copy feeds the sum node. Each amplifier loop keeps at least 67.5° of phase margin at codes 0, 16 and 31 from 0.45 to 1.35 V at every corner (`make fine-loops`), and the ring's period settles without ringing after a 0.15 V step (`make fine-step`). Near 600 MHz the tuning bench read Kv 126.6 and 174.1 MHz/V at tt and ff_cold, within -7.4% and +9.6% of its value at vmid over the vdd-scaled window, on the port before its compensation. On the compensated port it read 83.1 MHz/V at ss_hot and +25.2% over the window, outside the ±15% limit, with the ring still settling in the bench's 30 ns levels (`make osc-tuning`, ss_hot line). iband, a quarter of the sum current, is the pump's reference. The clamps release about 15 ns after en, with a wake kick until then. 0.74 mW at ss_hot near 600 MHz. |
| div8 | vdd vss clk ref rst_n div ready | Three TSPC stages. A kit flip-flop on ref releases the chain, and the first div edge comes one reference period later, on the next ref edge. |
| trim | vdd vss in duty0..4 delay0..4 out | Four inverter stages with binary MIM banks. Delay LSB 0.98 to 2.06 ps, duty LSB 0.11 to 0.20%, both monotonic. |
| obuf | vdd vss in out | Two inverters. 10-90% edges of 32 to 69 ps into two mux2i_2 select pins and 50 fF. |
| qed | vdd vss i ib q qb vmid mode0..2 en avg_p avg_n | Two inverters on each phase, the first gated by its header and held low while idle, four XORs of our own on 2.9/4.5 µm devices with inputs ordered so the skew cancels, nine averages of two 15 ns RC sections, a transmission-gate mux. The devices are sized for matching, and the duty balance is centred for the obuf's edges (+0.23, +0.12 and −0.27% at ss_hot, tt and ff_cold without mismatch). 1.74 mW while calibrating and about 10 fF on each phase at tt, ripple at the sampling edge at most 0.30 mV (`make qed-ripple`). |
| sacmp | vdd vss clk chop inp inn out | Static preamplifier, StrongARM latch, chop on both sides, NOR SR latch. Offset sigma 3.4 to 3.8 mV from 8 samples at tt. |
| lockdet | vdd vss up dn irep clr miss | One replica ring stage at half the ring's widths on irep delays the first edge, a kit flip-flop samples XOR(up, dn), and a one-shot sets the held miss about 3 ns after the reference edge. clr acts on its rising edge through a pulse of about 1 ns. Window 240, 270 and 230 ps at tt, ss_hot and ff_cold on the second-cut ring (`make lockdet-sweep`). |

## Logic

The control logic is SystemVerilog in `rtl/` (one module a file) for sky130_fd_sc_hd. It runs at
18.75 MHz from a ÷4 register on `ref_clk`. `enable`, `stby`, `miss`, `vlow`, `vhigh`, `ref_lost` and `we`
enter through two flip-flops, and `ref_lost` also sets a flag asynchronously, because the logic clock
stops with the reference.

On `enable` the sequencer waits 1.17 µs for the bias, turns the ring on with `bias_fast` high, and finds
the band by counting `cnt_clk` (div8's ÷2 tap, f_vco/2): three windows of 16 reference cycles, then two
of 128, then the neighbour across the target, keeping the nearer band. It then closes the loop
(`bias_fast` low, the divider restarted on a ref edge, `pre` low and `cp_en` high). After 32 reference
cycles without a lockdet miss it calibrates the trims (when `cal_en` is set) and raises `lock`.

A final count more than 3.1% off, 5 µs without 32 clean cycles, or `vlow` or `vhigh` held for 8 logic
cycles runs the search once more, and the next failure sets `band_err`. Misses in 8 consecutive logic
cycles drop `lock` and the loop re-acquires. `ref_lost` turns the pump and the flag off at once and
holds the sequencer. When the reference returns, an unfinished search or calibration restarts from its
beginning, and otherwise the loop is closed again. `stby` (pin or CTRL bit 3) only holds the sequencer
and its codes for now, because standby is not built.

Each trim code starts at mid-code 16 and moves by 8, 4, 2 and 1 LSB on the comparator's sign, then
dithers to two reversals or ten decisions, three logic cycles a decision. A code that ends at 0 or 31
without a reversal sets `cal_err`. The order is `duty_i`, `duty_ib`, `duty_q`, `duty_qb`, then
`delay_q`, `delay_ib`, and `delay_qb` with `delay_q` moved by the opposite step. sacmp has no offset
trim, so `duty_i` and `delay_q` are each searched in both chop states, and half the difference is taken
off the later codes of the same kind.

| Port | Dir | Meaning |
|---|---|---|
| `ref_clk` | in | 75 MHz reference; the logic clock is ref/4 |
| `por_n` | in | power-on reset, active low, asynchronous |
| `enable`, `stby` | in | level pins, synchronized |
| `cnt_clk` | in | div8's ÷2 tap (f_vco/2), counted during the band search |
| `vlow`, `vhigh`, `ref_lost`, `miss` | in | from cp, bias and lockdet, synchronized |
| `cmp` | in | sacmp output, taken one logic cycle after `cmp_clk` rises |
| `addr[3:0]`, `wdata[7:0]`, `we` | in | register port; one write per rising edge of `we`, held for three logic cycles |
| `band[4:0]` | out | band code to the oscillator's dac |
| `osc_en`, `bias_fast`, `pre`, `cp_en`, `div_rst_n` | out | ring enable, band-bias bypass, precharge, pump enable, divider and pfd reset |
| `qed_en`, `mode[2:0]`, `cmp_clk`, `chop` | out | detector and comparator controls during calibration |
| `clr` | out | lockdet clear, high for one reference cycle |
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
8 HOLD (reference lost) and 9 ERROR.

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

`bash .ci/run` is what CI runs: the install, `make test`, then `signoff run` on every configuration in
`signoff/`, then it prints `signoff/pending` and its wall time.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file as a SPICE subcircuit, and `seiq.spice`, the top level that wires them |
| `rtl/` | the control logic in SystemVerilog, one module a file |
| `benches/` | the testbenches: plain ngspice decks, and the Python that sweeps, measures and fits them |
| `seiq/` | kit models and corners, the measurement code, the loop model, the jitter estimate, the co-simulation |
| `tables/` | gm/ID and inverter-delay tables of the kit (generated by `make tables`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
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
| `make model`, `make model-fit` | the model bench at three corners; model-fit also writes `tests/cases/fit_*.toml` | `doc/runs/model_*.txt` |
| `make osc-bands` | oscillator band tables at three corners on the loads cut to what moves, against the whole loads | `doc/runs/osc_bands_*.txt` |
| `make osc-bands-whole`, `make osc-frontcap` | the band tables on the whole trims, obufs, divider and lock detector, and what a trim loads its input stage with | `doc/runs/osc_bands_whole_*.txt`, `osc_frontcap.txt` |
| `make osc-tuning` | tuning curves of the bands around 600 MHz at ten vctrl points | `doc/runs/osc_tuning_*.txt`, `doc/img/tuning_tt.png` |
| `make osc-headroom` | band table at ss_hot with every ring node's capacitance raised for an extraction ratio of 0.6 | `doc/runs/osc_headroom_ss_hot.txt` |
| `make osc-start` | oscillator start through en, also from the common-mode state | `doc/runs/osc_start.txt` |
| `make bias-noise` | .noise of the bias chain at a ring stage's current, per device, at three corners | `doc/runs/bias_noise.txt` |
| `make pdcp-runs` | static phase error, pump match and Kv at three corners | `doc/runs/pdcp_*.txt` |
| `make loop-sizing` | Icp from the pump on iband, R, C1 and C2 from the impedance on vctrl, and the fn and ζ they give with each corner's tuning Kv | `doc/runs/loop_sizing_*.txt` |
| `make clock-path` | div8 restart, trim codes with mismatch, obuf edges | `doc/runs/div8.txt`, `trim.txt`, `obuf.txt` |
| `make qed-ripple`, `make sacmp-runs` | detector ripple and balance at tt, comparator decisions and offset | `doc/runs/qed_ripple.txt`, `sacmp.txt` |
| `make cal` | the cal bench, 8 mismatch samples at three corners | `doc/runs/cal_*.txt` |
| `make icp-temp` | Icp and the bias outputs from -40 to 125 °C, refdet delay | `doc/runs/icp_temp.txt` |
| `make lockdet-sweep`, `make lockdet-clear` | lock window over 100 to 400 ps of skew, and the clear handshake, at three corners | `doc/runs/lockdet_sweep_*.txt`, `lockdet_clear.txt` |
| `make logic`, `make logic-synth` | the logic bench in Icarus around the model, and a Yosys synthesis check | `doc/runs/logic.txt` |

The CPU time of each bench is recorded in `doc/runs/timing.txt`. The design review of the plan and its
state are in `doc/design_review.rst`, and the failures met while designing in `doc/failures.rst`.

Python packages are pinned in `requirements.txt` (numpy, scipy, pytest, cocotb, matplotlib, gdstk), all
served by PyPI.
