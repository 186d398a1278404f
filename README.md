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
             └─► bias (+ refdet) ─► all blocks   logic (18.75 MHz, not built yet)
```

## Results

Every figure below comes from transistor netlists of the blocks with estimated wire loads (schematic),
none from a model or an extracted layout; in the loop bench's settling run the oscillator and divider
are behavioural, fitted to a transistor run at the same corner. The run that made each figure is named
beside it, and its record is in `doc/runs/`.

| Row of the specification | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Band coverage, low end (MHz) | ≤ 570 | 442.8 | 457.7 | 455.4 | `osc` bench, `make osc-bands` (tt with the first form of the bench) |
| Band coverage, high end (MHz) | ≥ 630 | 1089 | 930.9 | 1259.0 | `osc` bench |
| Overlap of neighbouring bands (%) | ≥ 33.34 | 54.4 | 51.9 | 56.4 | `osc` bench |
| Static phase error (ps) | ≤ 150 | 35.9 | 41.9 | 44.6 | `pdcp` bench, `make pdcp-runs` |
| Lock, largest phase error over the last 32 cycles (ps) | ≤ 300 | 41.1 | 59.3 | 49.7 | `loop` bench, settling run |
| Lock, frequency error over the last 32 cycles (ppm) | ≤ 100 | 26.6 | 58.0 | 33.1 | `loop` bench, settling run |
| Phase error preset at the start (ps) | ≥ 1000 | 2340 | 1467 | 1644 | `loop` bench, settling run |
| Power in lock (mW) | ≤ 16 at tt | 5.24 | 5.03 | 5.52 | `loop` bench, ten cycles on transistors |
| I/Q spacing and duty after calibration | 3°, 1.5% | not built | | | cal bench (pending) |
| Relock, cold start, jitter, spur, peaking | see specification | not built | | | model (pending) |
| Model against transistors on a 2% step | 20% | not built | | | model (pending) |

The table's figures are from the project's own runs of each bench, whose model setup is the
project's (`seiq/kit.py`). Under `signoff run` the same benches get signoff's model setup, and their
figures differ a little: in the CI run of `.ci/run` on a clean clone (3494 s, SIGNOFF OPEN) the worst
over the three corners were 458.7 and 931.4 MHz for the band ends, 52.0% overlap, 41.9 ps static
phase error (40.7 ps at ff_cold against 44.6 ps here), 54.3 ps and 49.1 ppm in lock, 1468 ps at the
start, and 5.24 mW at tt.

The whole transistor loop takes about an hour a corner, so the `loop` bench that CI runs is the
specification's two runs, each figure from the run named in the table (`make loop-two-run`, records
`doc/runs/loop_two_run_*.txt`):

- a fit run of the oscillator with its loads and the divider on transistors, at the preset band and
  three vctrl levels, which also measures the divider's latency from its release;
- the settling run: transistor bias, pfd, cp and lf around a behavioural oscillator and divider
  fitted from that run, locking from the preset vctrl and a reference shifted by 2 ns;
- ten reference cycles of the whole transistor deck, started at the fitted lock vctrl about 100 ps
  from lock. The bench fails unless every reference cycle holds eight out_i cycles, C1 moves with the
  sign of the start error in the first cycle, and the error shrinks.

The whole transistor loop, with every block on transistors for the whole lock, is `make loop` (tt,
with the lock plot) and `make loop-corners`. Its recorded runs, with the reference shifted by 1.5 ns,
locked at all three corners: lock errors of 54.6, 70.4 and 46.8 ps and 25.8, 40.4 and 11.9 ppm at tt,
ss_hot and ff_cold, and 5.24 mW at tt (`doc/runs/loop_*.txt`). At ss_hot and ff_cold those runs
started from 798 and 998 ps, under the start row's 1000 ps (`doc/failures.rst`); the bench now shifts
by 2.0 ns, and the whole loop has not been run again with that shift.

Near the lock point the oscillator's gain is steeper than its mean over 0.45 to 1.35 V (78, 64 and
90 MHz/V at tt, ss_hot and ff_cold in the `pdcp` bench): the fit runs give 153, 122 and 184 MHz/V at tt, ss_hot and ff_cold over ±0.15 V
around the preset. The loop's natural frequency and damping are higher than the plan's: the 2% reference
frequency step in the whole transistor deck at tt (`make loop-step`, started near lock, plot
`doc/img/step_tt.png`) fits fn = 1.47 MHz and ζ = 2.0 against the plan's 1 MHz and 1, and the
divider's frequency is within 10% of the step 33 ns after it. This stands in `signoff/pending`
(kv-local); the model (pending) takes the fitted gain.

Only `SIGNOFF PASS` from `signoff run` is a sign-off. seiq is not signed off: the rows that are not met
yet, and the parts not built yet, are listed in `signoff/pending` with their reasons.

## Blocks

Each block is one subcircuit in `cells/`, on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 and a few
kit standard cells, with the reason for each device's size beside it. `cells/seiq.spice` wires them.

| Block | Ports | Design, with figures from its block run (schematic) |
|---|---|---|
| bias | vdd vss ref ibp_osc ibp_cp vmid ref_lost | Beta multiplier with start-up. Icp is vdd/2 forced across a res_high_po, so Icp·R moves by under 0.03% from -40 to 125 °C. vmid from a 2 × 20 kΩ divider. refdet raises ref_lost 98 to 108 ns after the last edge. 0.23 mW at tt. |
| pfd | vdd vss ref div rst_n up dn upb dnb | Two kit flip-flops behind matched kit buffers, reset through our own gates with a 217 to 337 ps delay. |
| cp | vdd vss up dn upb dnb en vctrl vlow vhigh ibp_cp vmid | Steered sources of 5 × 10 µA, off currents dumped on a node held at vctrl, replica amplifier on the dn sources, up/dn mismatch at most 0.28%. vlow and vhigh at 0.54 and 1.26 V at tt (they scale with vdd). |
| lf | vctrl vss pre vmid | R = 30.9 kΩ, C1 = 10.3 pF, C2 = 0.16 pF (0.21 to 0.25 pF on vctrl with the pump and wire). The precharge switch sits on C1's plate. |
| osc | vdd vss vctrl vmid ibp_osc band0..band4 en i ib q qb irep | Four differential starved stages with half-size latches. The dac gives a 22.8 µA base plus binary steps of 1.81 µA, each stage runs on four times that, and the fine pair (tail 0.17 of the band current) compares vctrl with vmid. 0.70 mW at 600 MHz at tt. |
| div8 | vdd vss clk ref rst_n div ready | Three TSPC stages. A kit flip-flop on ref releases the chain, and the first div edge comes one reference period later, on the next ref edge. |
| trim | vdd vss in duty0..4 delay0..4 out | Four inverter stages with binary MIM banks. Delay LSB 0.98 to 2.06 ps, duty LSB 0.11 to 0.20%, both monotonic. |
| obuf | vdd vss in out | Two inverters. 10-90% edges of 32 to 69 ps into two mux2i_2 select pins and 50 fF. |
| qed | vdd vss i ib q qb vmid mode0..2 en avg_p avg_n | Four XORs with inputs ordered so the cell skew cancels, nine averages of two 15 ns RC sections, a transmission-gate mux. Ripple at the sampling edge at most 0.32 mV. |
| sacmp | vdd vss clk chop inp inn out | Static preamplifier, StrongARM latch, chop on both sides, NOR SR latch. Offset sigma 3.4 to 3.8 mV from 8 samples at tt. |
| lockdet | vdd vss up dn irep clr miss | Two replica ring stages on irep delay the first edge, and a kit flip-flop samples XOR(up, dn). Window 250 to 310 ps, 10 ps over its 300 ps bound at ff_cold. |

## Quick start

seiq needs `signoff` (the project's sign-off command), ngspice 45, the SKY130 PDK under `$PDK_ROOT`
(sky130A with sky130_fd_pr and sky130_fd_sc_hd) and Python 3.11. On a fresh machine:

```
make install && make loop     # the closed loop on transistors at tt, with its lock plot (doc/img/lock_tt.png)
make install && make test     # the tests that CI runs
```

`bash .ci/run` is what CI runs: the install, `make test`, then `signoff run` on every configuration in
`signoff/`, then it prints `signoff/pending` and its wall time.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file as a SPICE subcircuit, and `seiq.spice`, the top level that wires them |
| `benches/` | the testbenches, each a Python script that writes and runs its own ngspice decks |
| `seiq/` | kit models and corners, the measurement code, the loop fit, the kit tables |
| `tables/` | gm/ID and inverter-delay tables of the kit (generated by `make tables`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design notes, the review table, design failures, run records and plots |
| `tests/` | pytest cases with known answers, and the inputs they use in `tests/cases/` |

## Block runs

| Target | What it runs | Record |
|---|---|---|
| `make tables` | kit sweeps for gm/ID and inverter delay at three corners | `tables/`, `doc/tables.rst` |
| `make loop` | the whole closed loop on transistors at tt | `doc/runs/loop_tt.txt`, `doc/img/lock_tt.png` |
| `make loop-corners` | the same at ss_hot and ff_cold | `doc/runs/loop_ss_hot.txt`, `loop_ff_cold.txt` |
| `make loop-two-run` | the `loop` bench's two runs (with the fit run) at three corners | `doc/runs/loop_two_run_*.txt` |
| `make loop-step` | the whole transistor deck from near lock, then a 2% reference frequency step | `doc/runs/loop_step_tt.txt` |
| `make loop-behavioural` | the loop with behavioural stand-ins | `doc/runs/loop_behavioural.txt` |
| `make loop-swap` | the loop with transistor pfd, cp, lf and bias, then div8, around a behavioural oscillator | `doc/runs/loop_swap_tt.txt` |
| `make osc-bands` | oscillator band tables at three corners, tuning plot at tt | `doc/runs/osc_bands_*.txt`, `doc/img/tuning_tt.png` |
| `make osc-start` | oscillator start through en, also from the common-mode state | `doc/runs/osc_start.txt` |
| `make pdcp-runs` | static phase error, pump match and Kv at three corners | `doc/runs/pdcp_*.txt` |
| `make clock-path` | div8 restart, trim codes with mismatch, obuf edges | `doc/runs/div8.txt`, `trim.txt`, `obuf.txt` |
| `make qed-ripple`, `make sacmp-runs` | detector ripple and balance at tt, comparator decisions and offset | `doc/runs/qed_ripple.txt`, `sacmp.txt` |
| `make icp-temp` | Icp and the bias outputs from -40 to 125 °C, refdet delay | `doc/runs/icp_temp.txt` |
| `make lockdet-sweep` | lock window over 100 to 400 ps of skew at three corners | `doc/runs/lockdet_sweep.txt` |

The CPU time of each bench is recorded in `doc/runs/timing.txt`. The design review of the plan and its
state are in `doc/design_review.rst`, and the failures met while designing in `doc/failures.rst`.

Python packages are pinned in `requirements.txt` (numpy, scipy, pytest, cocotb, matplotlib, gdstk), all
served by PyPI.
