Design failures
===============

Each entry is a failure met while building seiq, with its cause and the fix taken.

Kit tables: pfet gm/ID not monotonic
  The first table build stopped because the pfet's gm/ID at L 0.15 µm rose again in weak inversion.
  The kit model has a hump there (its gm agrees with a numerical dI/dVGS), so a gm/ID value matches
  two bias points. The tables are now cut at the first gm/ID maximum counted down from full gate drive,
  and a bias beyond the table is simulated directly.

Bias: kit delay cells stop ngspice at ss
  The kit's dlygate4sd cells (pfet_01v8_hvt) and a pfet of W 0.42 µm, L 20 µm fall in model bins
  with negative Pclm or Dsub at the ss corner, and ngspice stops. The bias uses clkdlybuf4s50_1 and a
  start-up pull-up of W 1 µm, L 10 µm instead.

Bias: refdet a thousand times too slow
  The first refdet sized its ramp at 20 nA on 2 pF, with V/µs taken for V/s, which gave 17 mV/µs. It
  is now 2 µA on 0.2 pF, so ref_lost rises about 100 ns after the last edge.

Bias: late start-up
  Start-up current injected from pbias into nbias needed a PMOS and an NMOS threshold (about 1.85 V),
  so the core only started at the end of the supply ramp. Injecting from pbias to vss needs one PMOS
  threshold.

Lock detector: narrow pulses lost in the replica stage
  Passing the up/dn skew pulse through a starved replica stage swallowed pulses narrower than about
  350 ps. The replica stages now only delay the first edge, and the XOR of up and dn is sampled as a
  level by a kit flip-flop.

Lock detector: window short with a sharp input edge
  One replica stage driven by a kit gate's sharp edge gave about 160 ps, against the ring's 205 ps. A
  first replica stage now shapes the edge for the second, as in the ring.

Loop: preset band too slow in the whole deck
  The first closed-loop trial at tt started on band 8, read from a run of the oscillator with only the
  trims as loads. In the whole deck (obuf, serializer loads, qed, div8, lockdet) band 8 ran near
  560 MHz at vmid, 7% low, beyond the fine port's reach, and the loop drove vctrl to the top of its
  range. The presets are now read from the oscillator bench, which carries the real loads.

Phase detector: reset delay spread too wide
  A reset delay of MIM-loaded inverters and kit gates spread 2.0:1 between ss_hot and ff_cold (the
  kit's hvt pfets, and the MIM's own corners), wider than the 1.75:1 that 200 to 350 ps allows. The
  reset path is now our own nand, inverter and nor taking up and dn, loaded by MOS gates, which
  spreads 1.55:1.

Charge pump: replica amplifier input range
  With this kit's thresholds neither an nfet nor a pfet pair with a tail works over 0.45 to 1.35 V,
  and a complementary pair leaves a gap near vmid. The amplifier now has nfet and pfet pairs without
  tails, each into its own mirror.

Charge pump: amplifier referred to the dump node
  When one side pumped for long, the dump node ran to a rail and the up current fell to 12 to 19 µA.
  The replica amplifier now compares against vctrl itself.

Charge pump: amplifier on the pfet gate
  Driving the pfet sources put the amplifier's output near 0.65 V, so its nfet input went into triode
  above about 1.25 V and the up/dn mismatch reached 3.5% at ss_hot. The amplifier now drives the dn
  sources (gate near 0.85 V), and mismatch is at most 0.28%.

pdcp bench: charge carried between offsets
  Alternating the phase offset every two cycles carried about 1 fC (25 ps) over from the cycle
  before. Each offset is now held three cycles, and the settling is reported for each vctrl level.

Benches: shared netlist overwritten
  Benches running at the same time wrote the same header and cells files under build/runs, so one
  run could simulate another's cell list. Each process now writes its own inputs.

Trim: duty step of 2.3 LSB at code 15 to 16
  Shared minimum inverters drove the switch gates, so the large switches bootstrapped their gates
  through the overlap capacitance. Each bit now has its own gate driver, scaled with the bit.

Trim: the delay code moved the duty cycle
  Behind an NMOS alone the MIM follows the node only up to vdd − Vt, so it loaded the rise about
  three times more than the fall, and the delay code moved the duty by 1.2% over its range. The delay
  bank now switches its MIM units through transmission gates, with a 1.0 µm unit and a stronger stage
  to keep the LSB under 2.3 ps at ss_hot.

Trim: mid-code duty -2.6% at ss_hot
  The input stage (p/n 2.4) driving 20 µm of gate set most of it. It is now p/n 2.0 and slightly
  wider, and the delay stage p/n 2.1, which keeps the offset within ±0.4% at every corner.

Trim: mismatch of the binary bits overstated
  The kit scales mismatch with 1/√(w·l·mult), so ``m=`` without ``mult=`` gave each large bit a single
  unit's sigma. Every multiplied device now carries ``mult=`` as well.

Trim: duty range short at tt
  At tt the duty range is 0.94 of twice the spread estimated from 8 mismatch samples of trim and obuf
  (the plan asks for at least 1). The duty LSB cannot grow, because ss_hot's largest step is already
  0.240% against 0.25%. Most of the spread is the obuf's own mismatch (0.25% sigma), so larger obuf
  devices are the lever. Not fixed yet.

Comparator kickback on the averages
  Feeding the averages (100 kΩ, about 100 fF) straight into the StrongARM moved them by about 100 mV
  every cycle and left 15 mV of false difference in the duty modes. A static preamplifier now stands
  between them, and carries the offset budget too.

Detector: 52.5% read for a 50% input
  The gating NAND's pull-up was too weak, and the average's driver was sized by its resistance when
  its edges set the result. Each stage is now sized for equal edges, with the driver's PMOS width
  swept (2.3 µm).

Comparator: kit delay cell fails at ss_hot
  dlygate4sd3_1 fails the model check at ss_hot (its W 0.42 µm, L 0.5 µm hvt PMOS has a negative
  Dsub). The chop capture uses dlygate4sd1_1.

Comparator: chop-capture race
  With two delay gates, chop changed only 0.13 ns after the latch had reset. Four delay gates give
  0.29 to 0.52 ns.

Detector: idle disturbed vmid
  Parking the averages on vmid dumped about 150 fC into it at every entry to idle. The averages are
  now parked on a local divider that is on only while idle.

Detector: one-LSB duty case misses at tt
  The qed bench's duty one-LSB case takes two wrong decisions before its step, because the
  detector's own duty offset at tt (about 0.09%) is close to the ±0.125% test signal. The case stays
  in as a listed miss. Its offset biases the end point of the sign-sign search, which the cal bench
  will show once it is built.

Loop bench: run cut off by a wall-clock limit
  The first whole loop run at tt stopped at 1.27 µs of its 1.65 µs, because the ngspice runner
  carried a one-hour time-out and the machine was loaded. The runner now has no time limit of its own;
  the sign-off configuration sets each bench's limit, and the runs themselves are bounded by their
  stop time.

Lock detector: window long at ff_cold after the oscillator changed
  The window was centred against an earlier oscillator (270, 250 and 290 ps). The final oscillator
  gives the replica a little less current per stage at ff_cold, and the window there grew to 310 ps,
  10 ps over its bound. A faster fixed delay (buf_1 in place of buf_2, about 20 ps) is the planned
  fix. It is listed in the pending list until it is run.

Loop bench: start error under 1 ns at ss_hot
  The reference was shifted 1.5 ns late after the divider's release, but the divider's restart
  latency (its release flip-flop and the TSPC chain, about 0.7 ns at ss_hot) comes off that shift, so
  the run at ss_hot started from 798 ps and missed the 1000 ps start row while it locked well (70 ps,
  40 ppm). The shift is now 2.0 ns, which leaves 1.3 to 1.5 ns over the corners.

CI: the whole loop bench did not finish at tt and ff_cold
  In the first CI run on a clean clone, signoff ran the nine bench corners side by side on the
  eight cores, and the whole transistor loop (about 1500 MOSFETs, 25 to 60 ms a step) had not
  finished at tt and ff_cold after the bench's 110 minutes; alone it had taken 78 and 96 CPU
  minutes. The run of CI took 6859 s. ngspice's KLU solver was tried on 40 ns of the same deck:
  76 s against 93 s, too little, because the device evaluation dominates. The loop bench in CI is
  now the specification's two runs (benches/loop_two_run.py): the settling run with the oscillator
  and divider behavioural and fitted at the corner, and ten reference cycles on transistors from
  lock. The whole transistor loop stays a make target (make loop, make loop-corners).

Loop bench: the divider's first edge depends on the ring's phase at release
  The ten-cycle transistor run first took its reference shift from the divider latency measured at
  the preset vctrl, and started 365 ps early instead of 150 ps late at tt: the ring had run at the
  lock vctrl for 27 ns before the release, so the clock edge that followed the release came at
  another point of its period. The latency is now measured again at the lock vctrl.

Oscillator: gain near lock twice the mean gain
  The loop was sized for the gain between vctrl 0.45 and 1.35 V (78, 64 and 90 MHz/V at tt, ss_hot
  and ff_cold in the pdcp bench, schematic). The fit runs of the loop bench (make loop-two-run,
  schematic) measure the slope over ±0.15 V
  around the lock point: 153, 122 and 184 MHz/V. The fine pair is steepest near the middle of its
  range, where the loop sits. The step in the whole transistor deck at tt fits fn 1.47 MHz and
  zeta 2.0 against 1 MHz and 1. It locks well, but the damping, bandwidth and jitter move with
  it. A lower fine-pair gain, judged with the model's jitter and peaking, is the planned fix; it
  stays listed (kv-local).

Loop bench: a false first edge of the behavioural divider at ss_hot
  The first settling run at ss_hot started from 499 ps, under the start row's 1000 ps. The
  behavioural divider ran from time zero, and one of its edges fell 0.2 ns after the detector's
  release, where div8 gives no edge until its first full count. The stand-in's output is now held
  low until half a period before its fitted first edge; ss_hot then started from 1467 ps.

Loop bench: output edges counted twice next to a reference edge
  The ten-cycle run's count first gated the output edges from one reference edge to the next, and
  found 9 in the first cycle at tt, ss_hot and ff_cold, because an out_i edge sat within 10 ps of
  the reference edge. Gates moved per cycle to the middle of the output period also found 9 when the
  phase drifted across an edge. The gates are now the reference edges moved by one fixed offset,
  so a count other than 8 needs a slip of half an output period (tests/test_loop_two_run.py).

Bias noise: the ring's current came through the beta multiplier unfiltered
  A .noise run of the first cut's bias chain at tt (make bias-noise, schematic) gives 4.3e-13 /Hz
  of fractional noise at 1 MHz on a ring stage's starve pfet current, 73% of it from the beta
  multiplier and the reference mirror. The loop of about 1 MHz removes none of it. The gate line of
  the dac and the fine tail now passes a 5 Mohm, 15 pF filter (pole near 2 kHz), bypassed while the
  band moves (bias_fast). The upstream chain then adds under 1e-16, and the total is 4.9e-14 /Hz,
  set by the unfiltered dac, sum mirror and starve devices (listed as bias-noise).

Bias-noise bench: a noise share split by a warning
  The first form of the bench read each device's share from the ngspice log, where stdout and
  stderr share one file. At ss_hot a model warning on stderr cut a line after "1.01", and the parser
  took 1.01 V^2/Hz for the pump resistor. The check that the shares sum to onoise_spectrum caught
  it. The deck now prints the shares and the operating point into files of their own.

Loop model: vctrl clipped at the rails without its charge
  The first plant clipped vctrl to 0 and vdd after each piece and went on integrating the full pump
  current into C1. With the reference stopped and dn held, icp·R (1.5 V at tt) put vctrl on ground
  at once, and the clip then kept C1 falling at icp/(C1+C2) with no current path to carry it. The
  filter now finds the time vctrl reaches a rail, holds it there, and lets C1 drain through R
  (tests/test_model.py).

Loop model: spacing gain defined for two phases moving
  The detector's spacing gain was first taken as the response to Q and Qb moving in opposite
  directions, 4·vdd/T, while one delay code moves one phase. The known-answer test of one delay
  code in mode 4 read half the expected difference. detector_gain is now the response to one phase
  moved alone (2·vdd/T), the way the qed bench steps Q, and a phase common to both sides of a mode
  counts twice.

Logic: repeated search never started
  A search that ended outside the count limit asked for one more search from inside the SEARCH
  state, but the search's start pulse was only given on entering SEARCH, so the sequencer waited
  there for ever and a reference that no band reaches never raised band_err (logic bench case
  unreachable_reference). The start pulse now also fires when the search reports done and the
  sequencer stays in SEARCH.

Logic: comparator chop one decision late
  sacmp takes chop a short delay after cmp_clk falls and its chop flop has no reset. The first
  calibration set chop with the mode at the start of each search, so the first decision of every
  search in the other chop state was made in the old one, and the very first decision in an unknown
  state. The plant applied chop at once and could not show it. The co-simulation now takes chop at
  the falling cmp_clk as the cell does, the calibration sets chop with the last decision of the search
  before, and one comparator clock while the detector warms up loads chop low.

Logic: lock flag and pump back before the loop was closed after a reference loss
  lock and cp_en were gated by refdet's live ref_lost, while the state leaves LOCKED only once the
  synchronized lost flag arrives. refdet drops ref_lost on the first returning edge, so both came
  back for about nine reference cycles, with vctrl pulled down by dn during the loss. The
  reference-stop cases checked the flag only while stopped and at the end, and passed. Checked on
  every reference cycle after the return, reference_stop_locked showed 10 cycles of pump or flag
  before the loop closed again, with the ring 10.9% off while the flag was up (logic bench, model).
  Both outputs are now gated by the asynchronously set lost flag, which is cleared only in HOLD, OFF
  or ERROR.

Logic: a silent ring searched to band_err without a restart
  A search window that the counter never answered was read as a count of zero, so a ring held at a
  balanced point walked the search up to band 31, failed the count limit, searched once more and
  set band_err, with osc_en high the whole time. A start through en runs in the differential mode,
  so an unanswered window now ends the search, the sequencer drops osc_en for one logic cycle
  (RESTART) and searches again (logic bench cases ring_restart and ring_never_starts, model).

Logic: a miss cleared before a late logic edge reads it
  clr and the logic clock rise on the same reference edge, and the logic used to read lockdet's miss
  at that edge. lockdet clears miss 250 and 354 ps after clr rises at tt and ss_hot, so a logic clock
  tree slower than that reads a miss already cleared, and the lock flag can rise with misses present.
  No timing tool checks the path, because it runs through lockdet. With the logic edge 1 ns later than
  clr, a read straight from miss lost all 8 skewed cycles at tt and ss_hot (make lockdet-clear,
  schematic). A flip-flop on the falling edge of ref_clk now takes miss half a reference cycle before
  clr can clear it, and the logic reads that flip-flop, so every skewed cycle is read exactly once at
  0, 1 and 3 ns at both corners (ff_cold not run). We did not launch clr from the falling edge
  instead, because lockdet sets miss 3.1 to 3.9 ns after the edge that the logic samples on, and that
  clear would come before the next read. The cocotb plant set miss 300 ps before the next reference
  edge, after the falling edge that now takes it, so it now sets miss 4 ns after its own edge, as the
  cell does.

Logic: the band counter's 8-bit increment behind a registered carry
  The counter registered the carry out of its low four bits, but that carry still fed an 8-bit
  increment of the high part in one clock. cnt_clk is f_vco/2 and reaches 525 MHz on the top band at
  ss_hot and 831 MHz at ff_cold, where a reference that no band reaches drives the search. Synthesized
  alone onto sky130_fd_sc_hd and timed in OpenSTA with an ideal clock, the increment arrived at
  2.19 ns against 1.58 ns required at ss_100C_1v60 with a 5% derate (make counter-timing on
  2026-12-22, Yosys and OpenSTA without placement, resizing or wires). The logic bench has no timing
  and could not show it. The count is now six 2-bit segments, each stepped by the registered carry of
  the one below, so the longest path is a flip-flop, an and3 and a nor2b: 1.45 ns against 1.62 ns at
  ss_100C_1v60, and 0.44 against 1.13 ns at 831 MHz at ff_n40C_1v95. A segment is cleared one clock
  after the one below it, so that each clear drives one segment rather than the whole count. The
  carries reach the top segment up to five clocks after counting stops, so busy is held until they
  have landed, and the logic still reads a whole count of 12 bits (logic bench case
  count_top_rate_ff_cold, model).

Lock detector: second edge cut short in its replica stage
  A window taken between two replica paths, the first edge through two stages and the second edge
  (the AND of up and dn) through one, missed at every corner. The AND lasts only the pump's reset
  time after the second edge (350 ps on the bench), so its stage turned back before it finished its
  swing, and the flop saw the end of the pulse rather than the second edge. The window is again one
  replica stage on the first edge, and the flop samples the XOR of up and dn as a level.

Lock detector: late set lost in its delay chain
  The first late set passed the sampling clock itself, a pulse about 1 ns wide, through eight kit
  delay cells. At ss_hot the chain narrowed the pulse until it vanished for small skews, so miss
  followed the chain and not the window. A one-shot now hands the chain a pulse as wide as its delay.

Lock detector: replica bias kicked by its own stage
  The replica's vbp carries only its own gates, and one stage switching pulled it down by 90 mV at
  ss_hot, which sped the stage up and moved the window. About 250 fF of MOS capacitance on vbp and
  on irep now holds both within about 12 mV.

Lock detector benches: case number rounded down by the solver
  The sweep deck's behavioural sources took the case number as floor(time / cycle) and used it in
  further sources as a node voltage. Solved to within its tolerance, 31 could read as 30.99999, so
  the first dn-leading case ran as a copy of the last up-leading one. The number is now held half way
  between integers.

Model bench: kick pulse held for the whole run
  The first impulse-sensitivity run gave its kick source a pulse width of 0, which ngspice reads as
  the whole run, so the kicked copy's i was held near 2.6 V and that ring stopped. The kicks now have
  a 1 ps top between their 5 ps edges.

Model bench: noise spectra read from the wrong plot
  After each .noise analysis ngspice makes the integrated-noise plot the current one, so writing
  onoise_spectrum failed. The deck now selects each analysis's spectrum plot by name before writing
  it, and the bench squares the densities, which ngspice gives per root hertz.

Model bench: detector averages not started at their levels
  A 60 ns transient of qed with .ic on both RC sections of each average still started every average
  at 0 V and read 88% of the duty gain and 66% of the spacing gain. The cause was not found. The
  averages pass DC exactly, so the gains now come from the operating point of qed with i and q high
  and ib and qb low: the swing of a phase average and of an XOR average.

Model bench: kicks bunched at ss_hot
  At ss_hot the ring in the kick deck ran 1.2% slower than the band table's 600 MHz point, so kicks
  spaced 3 1/24 assumed periods apart all fell within a tenth of the cycle, and the kicked copy drifted
  from the clean one at a steady 0.3% from its first kick on, which the pairing of edges read as a
  lost edge. The kicks are now a golden-ratio step of a period apart, which spreads them over the
  cycle for any nearby period, and a constant drift of the lead between kicks is taken out as a
  frequency offset before each kick's step is read.

Cal bench: comparator search over its CPU budget
  The first search for the comparator's trip point ran every decision at ngspice's default largest
  step, which is the 5 ps printing step, and tried both ends of the range before bisecting: 18
  decisions of about 6 s, near half of a sample's 4 minutes. Decisions now run with a 200 ps step
  (ngspice still shortens it at the clock edges), a search that ends against a side of its range
  fails in place of the end tries, and the second chop state is searched in a 4 mV window about the
  mirror image of the first.

Cal bench: one sample's runs 0.2 ps apart
  The last run repeats the first run's mid-code segment to show that both see one mismatch draw. At
  ff_cold its edges came out 0.11 and 0.21 ps from the first run's. The last run's code and clock
  sources were written with six or eight digits, so their breakpoints sat a fraction of a
  femtosecond from the deck's, and ngspice placed its 10 ps steps differently near them. Times are
  now written with twelve digits, and the segment agrees to about 1e-11 ps.

Cal bench: plant two code steps off at the final codes
  The first fit took each trim's duty and delay with the other codes at mid-code, so it left out the
  delay code's pull on duty and the duty code's pull on the pulse centre. At the codes the logic
  chose, the plant's detector was up to 2.2 code steps from the transistors' (ff_cold), so the codes
  were not the ones the logic would find on the circuit. A second pass now moves the plant onto the
  detector's measured outputs at the first pass's codes and calibrates again from mid-code, which
  leaves 0.2 code steps.

Oscillator: 1.8 V fine pair cut off at the bottom of the window
  The first degenerated fine pair of nfet_01v8 devices needs about 0.68 V of gate-source voltage at
  gm/ID 15, so at vctrl 0.55 V its source sat near ground and the tail left saturation; lvt devices
  (0.5 V) only halved the shortfall. The pair is now of native nfet_03v3_nvt devices, which sit
  about 0.1 V under their gates and leave the tails 0.3 V at vctrl 0.45 V.

Oscillator: fine pair's vmid side in triode
  The native pair's drain cannot go on the sum node, which sits near 0.7 V, so the vmid side is
  folded through a pfet mirror. A pfet_01v8 diode needs about 1.1 V at 6 µA, which left the vmid
  device 16 mV of drain-source voltage. The fold now uses pfet_01v8_lvt at W 32 µm, L 1 µm, about
  0.45 V, and the vmid device keeps 0.5 V.

Oscillator: design sweeps without drain areas read 5% slow
  The first sizing sweeps placed devices without ad, as, pd and ps, and the model then took larger
  junctions than the cell's. The ring in the cell ran 5% faster than in the sweeps at the same
  band current, and code 0 at ss_hot sat 20 MHz above 570 MHz at its 0.45 V end. The dac was
  re-centred from runs of the cell itself.

Oscillator: node capacitance read with the rails floating
  The first estimate of a ring node's own capacitance grounded only the other phase nodes. The
  stage rails vp and vn then followed the probe and added to it, 45 to 48 fF against 36 fF with
  every ring node held at ac ground. The headroom bench holds all sixteen ring nodes.

Oscillator: no start after the wider starve devices
  With starve devices of 80 and 56 µm the band current alone took about 60 ns to pull vbp (about
  1.2 pF) down from vdd after en rose. The clamps let go at en, the outputs met across the still
  floating rails, and at some codes the ring stayed at its balanced point for the whole run. The
  clamps are now released about 15 ns after en from an RC delay, and until then a kick of about
  50 µA from the reference adds to the band current. The ring starts 16 ns after en and runs within
  1% of its band after 40 ns at every corner.

Oscillator benches: fine path slower than the bench segments
  The fine path has poles near 30 to 50 MHz (the fold mirror, vbp and vbn), and a 0.1 V step of
  vctrl needs about 25 ns to settle to 0.1%. The first tuning deck held each level 12 ns and its
  drift check failed, and the first band deck, which toggled vctrl between 0.45 and 1.35 V every
  16 ns, could not settle at all. The tuning deck now holds each level 30 ns, and the band deck runs
  once for each level with only the code stepping, which settles through vbp alone.

Oscillator: dac span sized against the pessimistic node capacitance
  The LSB was first sized so that code 31 reached 630 MHz at ss_hot with the 45 fF node capacitance
  read with floating rails. With the correct 36 fF the extraction model left code 31 at 807 MHz, the
  dac spanned twice what it needed, and the step near 600 MHz on the schematic was 6%. The LSB is now
  0.75 µm (0.82 µA at ss_hot): the headroom run still covers 395 to 701 MHz at ss_hot and the step
  near 600 MHz is about 3%.

Loop filter: Kv taken in rad/s/V
  The resized filter took Kv as 2π·86 MHz/V in ωn = √(Icp·Kv/(N·C1)), where the pump's gain of
  Icp/2π per radian leaves Kv in Hz/V. C1 came out 2π too large for Icp: 32.9 pF at 20 µA. The
  transistor step at tt showed it, a loop near 0.4 MHz and underdamped against 1 MHz and 1. The
  filter is now R 23.4 kΩ, C1 13.6 pF and C2 0.18 pF at the first cut's Icp of 50 µA.

Loop bench: step run without its figures
  The first step run at tt started from band 3 at 0.845 V, read from runs with the trim-input dummy
  on each phase; with the real loads the ring runs about 5% faster and band 3 needed vctrl near
  0.5 V, so it was stopped. The second started from band 2 at 0.90 V with 30 settling cycles to save
  run time. The lock-error measure needs 32 reference cycles before the step, so the bench stopped
  after 89 CPU minutes of simulation without its figures, and the start was not locked either. The
  target keeps 40 settling cycles.

Model bench: tuning points read before the fine port settled
  The model bench's tuning run stepped each code from vctrl 1.35 V straight back to 0.45 V for the next
  code with 2.5 ns of settling, and on the second cut the first point of every later code read 30 to
  50 MHz high, because the degenerated fine pair's source nodes take a few ns to follow. The fitted
  curve then fell through 600 MHz with a negative slope, and the loop's ωn became the square root of a
  negative number at tt and ss_hot. Each point now gets 30 ns of extra settling per volt of vctrl step.

Pdcp bench: no pair of codes around 600 MHz on the second cut
  The pdcp bench's gain runs measured the first segment 26 ns after en and stepped vctrl between
  codes with 6 ns of settling. The second cut's ring is within 1% of its band only about 40 ns after
  en, and its fine pair follows a step of vctrl in a few ns, so the code search read wrong frequencies
  and gave up after four runs at tt and ff_cold. The first segment now waits 50 ns, and each later one
  30 ns more per volt of vctrl step.

Osc bench: drift check missed at ff_cold on the second cut
  The osc bench at ff_cold stopped on code 25 at vctrl 0.45 V, whose period drifted by 0.35% within its
  measured cycles against the bench's 0.3% check. We first blamed the settling after a code step, but
  the waveform shows the ring settled within six periods and its edges then scattered by about 3 ps
  from cycle to cycle. The deck ran 35 ps steps at trtol 20, about 35 steps a cycle near 800 MHz, and
  each step took more than ten Newton iterations at ff_cold. Rerun with 15 ps steps at the default
  trtol, the same segment moved 0.02% a cycle once settled. The deck now holds the step to 18 ps
  (50 a cycle at 1.1 GHz) at the default trtol, and the worst drift over the three corners is 0.09%.
  The check is unchanged. The finer step costs CPU time at tt and ss_hot (45 to 52 CPU minutes a
  corner), which the model-time row lists.

Osc bench: band bias still carries the enable's charge
  When en rises, the dac and tail devices leave triode and push about 1 mV onto vbias. With the
  bypass closed it drains through the minimum bypass switch and the reference diode into the 15 pF
  filter, with a time constant of about 50 ns at ff_cold and 300 ns at ss_hot, longer than the band
  run. The band tables therefore read up to about 1% fast, and the tuning runs, with the bypass open
  as in lock, keep the whole offset (about 2% at ff_cold). Kv and the band step are differences and
  do not move with it. The bench now prints vbias less ibp_osc at the end of every segment (at most
  0.69 mV, at ss_hot). In the chip the bias start takes longer than 1.5 µs, five time constants at
  ss_hot, so the offset has drained before the search begins.

Jitter, attempt two: a quiet dac that disturbed its own filter
  The second attempt at the jitter row sized the bias chain for noise on a copy of the oscillator:
  the sum mirror at 3:1, the dac and the fine path at twelve times their current, the dac family at
  L 4 with source degeneration. It brought S_I/I² at 1 MHz down to 3.8e-15, 5.1e-15 and 3.2e-15 /Hz
  at tt, ss_hot and ff_cold (``make bias-noise`` on the copy, schematic), against 9e-14 on the second
  cut and 2e-15 asked. But those dac devices put about 1400 µm² of gate on the filtered node, and in
  standby and at each band step they move between triode and saturation and dump their channel
  charge into it. The nfet bypass barely conducts at the higher vbias, so the ring ran 24 to 29% off
  its steady frequency 70 ns after a wake, and the model bench's band table no longer matched its own
  impulse-sensitivity run. A smaller dac with ratioed degeneration, an 80 µA reference and a
  transmission-gate bypass (2.5% at 70 ns) gave 15.7 ps at tt in the model bench (bias line 9.9 ps,
  ring 11.8 ps), but its band cover at ss_hot with the extraction headroom was not shown in full, so
  it was not taken into the cells. Two things came out of it for the third attempt. The dac bits
  should be steered between the sum node and a dump node, so that they never leave saturation. And
  the model overstates the ring's flicker: a 5 mV offset on every inverter nfet gate moves the ring
  by 0.34% in a transient, while the model's stage points, which hold the rails with voltage
  sources, predict 3.75%, about 120 times too much in power. Corrected, the ring line is about 5 ps
  and the copy's estimate about 11.5 ps. The model's bias line also counts only the pfet side and
  each stage's own starve device in full. Both model corrections are pending (model row).

Lock detector: window recorded on a stale dac
  The first second-cut sweep at tt (240 ps) was run before the dac's LSB was halved, as its band pick
  shows (steps of about 5%), yet it was recorded as the second cut. It was rerun on the committed
  cells, and the sweep now writes one record a corner, so that a corner run alone keeps the others.

Lock detector: band picked on an unsettled ring
  The band deck read the ring 8 ns after its start, while the free-running ring was still slowing by
  2 to 5% (code 0 at ss_hot read 605 MHz at 8 ns and 573 MHz at 60 ns), so the chosen band ran below
  600 MHz and irep sat below its value in lock. The band and sweep decks now read the ring at 60 ns.
  The rerun picked the nearer band at each corner and gave the same windows (240, 270 and 230 ps).

Logic: band drift at ss_hot
  With the second cut's fits the loop leaves the vlow/vhigh window after 2.25% of band drift at
  ss_hot, short of 2.6%. The fine gain there falls to about 52 MHz/V below 0.6 V, vlow follows vdd
  down to 0.52 V, and the band step near 600 MHz is about 3%, so half a step leaves only 2.2 to 2.4%
  below vmid. No band choice of the logic reaches 2.6% (2.16% at best), so the fix belongs to the
  oscillator (a band step of about 2.3% near 600 MHz at ss_hot, or more fine gain toward vlow). The
  case stays in as a listed miss.

Calibration: spacing missed at ss_hot by the detector's own mismatch
  The cal bench missed 3° at ss_hot (worst 4.59°) because the calibration nulls the detector's view
  and the qed's own mismatch passed to the phases, about 2.2° and 0.45% one sigma at ss_hot. Most of
  it came from the drivers and the kit's xnor2_1 gates, and the rest from the gating nand's stacked
  nfets at 0.6 to 0.84 µm, whose mismatch the kit's model raises about 2.6 times for short and narrow
  devices. The qed now has an inverter with a single nfet on each phase ahead of the gating nand, its
  own XOR gates on 2.9/4.5 µm devices, and wider duty inverters and drivers. The cal bench then gives
  a worst spacing of 1.44°, 0.81° and 0.68° at ss_hot, tt and ff_cold, and the calibrated spacing is
  below the uncalibrated in every sample.

Calibration: qed-ripple's one-LSB duty step reads no sign
  After the resize, the qed-ripple bench's one-LSB duty test never reads the right sign
  (duty_lsb_cycles 99). The front end's duty balance was centred over three corners with ideal edges,
  which leaves -0.14% at tt in that bench, more than half of the test's 0.25% step. Re-centring the
  front end's skew with real edges is the planned fix (qed-cost row).

Calibration: ss_hot sample 2 stops on the residual check
  One of the eight mismatch samples at ss_hot stops on the bench's own check that the plant stays within
  one code step of the detector at the final codes (1.02 steps in mode 5), so signoff reads the cal rows
  as not measured at ss_hot. The cause is not found, because a failed sample prints no figures. The
  bench should print the sample's figures before the check fails, and then the delay fit and the
  detector's gain in that mode can be read.

Calibration: calibrated duty at ff_cold worse than uncalibrated
  At ff_cold the resized qed's duty modes read a common offset of -0.7 to -1.0% with the obuf's slower
  edges, and the calibration moves all four phases by that much, so the calibrated duty (worst 1.15%)
  is worse than the uncalibrated (1.03%). It stays inside 1.5%. Re-centring the input inverter's
  threshold with real edges at three corners is the planned fix.

Loop bench: fit run read an unsettled ring
  On the second cut the loop bench lost an output edge in its ten transistor cycles at tt and ss_hot.
  The fit run read its first level while the ring was still starting after en (it needs about 50 ns)
  and each later level 6 ns after a 0.15 V vctrl step, while the ring's bias follows such a step with
  a time constant of 6 to 8 ns. At ss_hot the fit read Kv as 43 MHz/V and put the lock vctrl where
  the whole deck ran at 577 MHz. At tt the three unsettled points gave a quadratic that turned over at
  0.96 V, and after the 2% step the settling run drove vctrl into the rail. The fit now reads its first
  level from 50 ns and waits 15 ns plus 100 ns a volt after each step, reads sixteen periods a level
  in two halves of eight that must agree within 300 ppm, and fails if its curve turns over within a
  step of the levels. The trial runs then locked at every corner (33, 110 and 43 ps at tt, ss_hot and
  ff_cold) with step agreement of 2.5%, 13.0% and 3.1%.

Model bench: tuning points read before they settled
  The model bench gave each tuning point 2.5 ns plus 30 ns a volt of vctrl step, with narrower steps
  around vmid, so every point leaned toward the one before and the local Kv at the lock point was 20
  to 40% off (55.8 MHz/V at ss_hot against about 68 in the loop bench's fit). fn and ζ at ss_hot came
  from that figure. Each point now waits 12 ns plus 75 ns a volt and must read within 0.1% of the
  periods before it, the two bands either side of 600 MHz are tuned, and the band run's codes are
  scaled by their settled ratio before the nearest band is picked.

Loop presets out of date
  The loop bench's presets were first-cut estimates. At ss_hot band 0 reached 600 MHz only at 1.12 V,
  near vhigh, and at ff_cold band 9 at 0.78 V. They are retaken from the settled fit run: band 6 at
  0.912 V at tt, band 1 at 0.874 V at ss_hot and band 8 at 0.954 V at ff_cold.

Loop bench: lock frequency read on the filter's tail
  At ss_hot a trial run read 172 ppm over the last 32 of 120 settling cycles, although the phase error
  was already 44 ps and falling. The 2 ns start leaves a tail on R·C1 (0.42 µs). The lock figures are
  now read after 160 cycles, which gives 7.8 ppm there.


Loop bench: fit level check tripped by scatter at ff_cold
  In the clean-clone CI run the loop bench stopped at ff_cold on its own settling check: the fit run's
  upper level (1.104 V) moved by 372 ppm between the two halves of its sixteen read periods, against
  300 ppm allowed. The level had been flat for 25 ns before its window. Single ring periods scatter by
  about 300 ppm rms at the 35 ps step, so halves of eight differ by 120 to 180 ppm rms, and in a run
  with 48 periods a level halves of eight passed 300 ppm at 3 to 12% of window positions. A longer
  wait would not have helped. Each level is now read over 32 periods in halves of 16 with the same
  limit (at most 268 ppm over every window position of that run).

Loop bench: ten cycles at ss_hot started a ring period early
  In the clean-clone CI run the ten cycles on the whole transistor deck at ss_hot started 1445 ps from
  lock instead of about 100 ps, and one reference cycle held seven out_i cycles. The divider starts
  counting on the first clock rise after ready, and the release edge put ready within 20 to 60 ps of
  a clock rise, while the whole deck's ring sits up to about 90 ps from the fit deck's at release, so
  it counted one clock earlier. At ff_cold ready sat at 0.93 of a clock period, close to the same
  fault. The latency run now reads ready against the divider's clock, moves the release edge so that
  ready falls half-way between two clock rises, and repeats; the ten cycles use that edge, and they
  fail with the cause named if they start more than a quarter of an output period from where the
  latency run put them.

Loop bench: settling time set by numerical scatter at ff_cold
  With the fit mended, the loop bench at ff_cold read model_agreement 69.3%: at its 50 ps step the
  settling run's phase error jumped by up to 8 ps from cycle to cycle, 1.6% of the step against the
  1% band, so the settling time came from the last excursion (2465 ns) and not from the loop's tail
  (about 780 ns). At 25 ps the scatter is 0.8 ps and the same deck reads 799 ns against the model's
  756 ns. The settling run now steps at 25 ps, at 1.3 to 1.5 times its CPU time.

Model bench: stiff-rail stage points
  The stage points held each stage's rails with voltage sources, so an inverter device's slow noise
  went straight into the stage current. For 5 mV on every inverter nfet gate the model predicted
  +3.75% of frequency where a transient of the ring moves +0.342%, so its flicker line read about 120
  times too high in power. The bench now runs copies of the ring with an offset on each device group
  in one transient beside a clean copy and refers each device's flicker to its gate (+0.344% for the
  same test), and the bias line counts the p and n sides with their correlation. The copies are read
  from 30 to 60 ns with 20 mV on the ring's nfets, because at ff_cold the shift still moved after 15 ns.

Model bench: tuning sweep back and forth
  Sweeping the second tuned code downward, to save a settling step, failed the bench's 0.1% check at
  ss_hot: a band change at 1.35 V moved 1272 ppm after its 12 ns. The codes sweep upward again.

Cal bench: one code step for every spacing mode
  At ss_hot sample 2 stopped on the bench's own check that the plant stays within one code step of
  the detector at the final codes (1.02 steps in mode 5). The check used the mode-4 step for every
  spacing mode, but Ib takes part in both averages of mode 5 and Q in both of mode 6, so one code of
  their searches moves the mode twice as far, and the sample sat at half a real step. The residual
  itself came from the trims' mid-code carry, which the plant's smooth tables miss (delay_qb 16 to 15
  stepped 1.4 LSB there). Each mode's step now comes from the plant's own response to the code its
  search moves, the limit stays one step, and a sample that fails the check prints its figures first.

Cal bench: a solved edge set taken for a failure
  On the new qed front end ss_hot sample 1 stopped with "no edges reproduce the detector's spacing
  outputs": the solver had stopped with its "not making good progress" flag at an error of 1e-26 s,
  and the bench failed on any flag but success. The solution is now judged by its error alone.

qed: calibrated duty worse than uncalibrated at ff_cold
  The first resized qed gave 1.15% of calibrated duty error at ff_cold against 1.03% uncalibrated. Its
  gating nand, with the nfet stacked on the enable, moved the duty balance by 0.7% from ss_hot to
  ff_cold, and it had been centred with ideal 50 ps edges, which read about 0.24% higher than the
  obuf's edges. The front end is now two plain inverters, the first gated by its header and held low
  while idle, with XP3 sized for the obuf's edges: +0.23, +0.12 and -0.27% at ss_hot, tt and ff_cold
  without mismatch, and the calibrated duty is below the uncalibrated in all 24 samples.

qed-ripple: one-LSB duty step and mode change on ideal edges
  On the inverter front end the qed-ripple bench's one-LSB duty step reads high on both sides,
  because its ideal 40 ps edges put the duty balance at +0.32%, more than half the 0.25% step, and its
  change to mode 4 no longer settles to the right sign, because the LSB run reads mode 4's midpoint
  1.9 mV off against a half step of about 1.7 mV. The offset's cause is not found. Driving the bench's
  phases through trims and obufs as in service is the planned fix (pending row qed-cost).

Oscillator bench: the trim's input stage as the ring's load
  Placing only the trim's input inverter and stage a, with capacitors taken from the whole trim's node
  capacitance at mid-code, ran the ring 0.22 to 0.24% fast against the whole loads, beyond the 0.2%
  allowed: bank a's load is nonlinear, and the stages beyond a reach the ring through each stage's
  Miller coupling. The band bench now places trim_mid, the trim at mid-code with its code drivers
  replaced by the levels they hold and each bank's units merged, with the divider and lock detector
  cut to the parts that move while held. It agrees with the whole loads within 0.032% at three
  corners and takes 6.6 to 7.6 CPU minutes a corner against 45 to 52.

Oscillator: balanced state after a forced common-mode start
  The start-up bench releases the ring from a forced common-mode state (stages 1 and 3 high, 2 and 4
  low) with en already high. The second-cut ring, with its latch at a quarter of the inverter and wide
  starve devices, settles at a balanced state there and never oscillates at code 31 at tt and at both
  codes at ss_hot (make osc-start); the first cut left that state within 11 ns at every corner. Every start through en
  from standby runs in the differential mode, because the clamps set each stage before they let go.
  Runs of the same deck on a copy of the netlist with the latch widths scaled show the cost of a
  larger latch: at a third of the inverter the ring leaves the state at tt code 31 but not at ss_hot
  code 0, and at half it leaves both but runs a third slower (689 against 1034 MHz at tt code 31). A
  restart of en by the logic when the band search counts no edges is therefore the planned fix
  (pending row osc-start).

Jitter, attempt three
  On a copy of the oscillator (variant t5, not taken into the cells) the bias chain was built from
  attempt two's lessons: a degenerated vbias family, a 3:1 sum mirror, each dac bit steered between
  the sum node and a dump diode so that no dac device leaves saturation, the base device and the
  starve pfets at L 2, a degenerated fold mirror at W 96 and a transmission-gate bypass. S_I/I² at a
  stage fell to 1.83e-15, 2.34e-15 and 1.59e-15 /Hz at 1 MHz at tt, ss_hot and ff_cold (the
  bias-noise deck), the woken ring ran 1.1% fast 70 ns after en, and the bands cover 405 to 683 MHz at
  ss_hot with the extraction headroom. The model bench at tt gave 12.9 ps against 41.6 ps on the
  second cut: the bias line fell from 41.1 to 7.7 ps, but the ring line rose from 5.6 to 10.0 ps.
  Every step toward a quiet bias moved the ring. The starve pfets at low gm/ID shrank the swing, and
  with both starve sides as current sources at L 2 the rails had no single steady state (the woken
  and the clean ring ended 4.4% apart), so the n side was made the stronger one. The ring then runs
  on its pfet side alone, with d ln f / d ln I_p at 1.68 against 0.62 and a larger impulse
  sensitivity (-90.8 dBc/Hz at 1 MHz free-running against the plan's -95). Kv fell to 77 MHz/V and
  peaking rose to 1.52 dB. The next step keeps the bias chain of t5, gives the ring a defined n rail
  without making the n side the current source, and resizes the stage for its impulse sensitivity
  at about 120 µA a stage, because the bias line and the pump already take 8.2 ps of the 10.

Oscillator: resistor multiplier ignored
  The first degenerated dac gave each binary bit a unit resistor with mult = 2^k. The kit's
  res_high_po passes m and mult only to its mismatch term, so every bit ran on one unit's
  resistance and bit 2 carried 1.5 units instead of 4. Each dac resistor is now cut to its own
  length, from a two-point fit of the kit resistor at each width.

Oscillator: wake kick through the reference node
  The third cut's first wake kick was a copy of the reference, 77 dac units on ibp_osc, switched
  into the sum node as in the second cut. Its gate area coupled the switch's edges into ibp_osc,
  which rose 0.48 V at en and fell 0.1 V below its level when the kick ended. Through the bypass the
  band-bias filter took up 25 to 60 mV, and the first band tables were read with the dac 8% high.
  The kick is now a switched 2.7 kΩ resistor from the sum node with no tie to the reference, and the
  bypass is a transmission gate, because the degenerated reference puts vbias near 1.0 V, where a
  lone nfet hardly conducts.

Oscillator: dac gate charge released at wake
  With the dac cut in standby, each degenerated unit lost its 0.2 V across the resistor, so its
  gate held about 8 fC more charge. At wake the 105 units of the dac and the fine tails gave
  0.7 pC to vbias, 40 mV and 12% of the band current. Behind the closed filter (a relock without a
  search) that drains with the filter's 75 µs. In standby the sum node now joins the dump through
  an nfet, the dump diode has no enable switch, and the fine pair has no standby switches, so every
  unit on vbias keeps its current and its charge. vbias then moves by under 0.3 mV at wake, for
  about 250 µA (0.45 mW) kept in standby.

Jitter, attempt four: the band chain at the ring's power
  The third cut keeps the second cut's ring, scaled 4.5 times, so its impulse sensitivity is the
  second cut's and the n side stays a current source of the same density as the p side, with a
  finite output resistance at L 0.5 that settles the rails. The chain behind it has degenerated dac
  units steered into a dump, which leave the dac at 1.2e-15 /Hz of the stage's S_I/I² at 1 MHz
  (base and its resistor, tt). The stage's starve pfet current reads 5.3e-15, 6.3e-15 and 4.9e-15
  /Hz at tt, ss_hot and ff_cold (make bias-noise) against 8e-16, 16 times below the second cut's
  8.6e-14 but short of the target. Its largest part is now the thermal noise of the sum diode,
  2.3e-15 at about 100 µA and gm/ID 12, with the fine pair's undegenerated fold mirror (1.0e-15)
  and the stage's own starve pfet (4.8e-16) next. A diode's share goes as 4kT·γ·(gm/ID)/I, so at
  this current the sum diode and the starve pfets need source degeneration of about 0.2 V, matched
  at 1:5, or the sum current must rise, which the 4 mW budget does not allow at a 5:1 mirror. The
  starve nfet's current reads 6.9e-14 at tt, almost all the flicker of the vbn diode (25.2/0.5 µm at
  half the sum current). A vbn diode at L 2 and the same W/L cut that to 4.0e-14 in a trial on a
  copy, but its copy then carried 197 µA where the stage needs 540 µA, so its width must come from a
  run. The planned fix is a degenerated sum diode and starve pfets, a long vbn diode sized from a
  run, and a degenerated fold in the new fine port, each checked against the ring's start-up and
  headroom runs.

Fine port: amplifier mirror in triode at the top of the range
  The first amplifier of the fine port's follow loop (an nfet and a pfet pair without tails, the
  nfet pair at W 0.5 µm, L 2 µm into a 2 µm pfet mirror) carried so much current above about 1.1 V
  that its mirror left saturation. In a DC sweep of the osc at tt the follow node sat 161 mV above
  vctrl at 1.35 V, and the current per volt doubled above 1.2 V. The nfet pair is now at L 4 µm
  into an 8 µm mirror, and the current per volt stays within 6% of its value at vmid from 0.45 to
  1.35 V.

Fine port: centre loop slow and ringing at vmid
  With the same complementary amplifier in both loops, the centre loop sat at vmid, where both of
  its pairs are weakest. After a vctrl step it rang at about 30 MHz for more than 100 ns
  (transient of the osc with the ring running at tt), and with the amplifier's current tripled it
  oscillated. The centre loop now has its own amplifier, an nfet pair on two 9 µA tails with 20 kΩ
  between the sources, which slews the driver gate at the tails' current while its degenerated gain
  keeps the phase margin.

Fine port: low end at ss_hot
  At ss_hot the nfet mirror behind the follow amplifier's pfet pair (W 1 µm) went into triode below
  0.6 V, so the follow node sat 74 mV under vctrl at 0.45 V and the current per volt rose 22% at
  0.55 V. The mirror is now 4 µm wide, and the current per volt stays within 5% at ss_hot from 0.45
  to 1.35 V (DC sweep of the osc).

Bias: a straight mix leaves a bow over temperature
  A held band moves with temperature because the beta multiplier's current rises and the ring
  speeds up at a fixed current. The second-cut ring on code 7 at tt needs a reference that falls
  0.32%/°C near -40 °C but only 0.04%/°C near 125 °C (one run of the held-band deck on the
  second-cut bias, each temperature's frequency referred to its ibp_osc). Any straight mix of the
  beta multiplier's current and a Vgs/R current is nearly linear in temperature, so the best one
  left a bow of about 6% (a fit of the two currents from a dc sweep to that run), and a Vgs device
  fed from the beta multiplier fell only 20% from -40 to 125 °C. A copy of the bias (not in the
  cells) adds a curvature term, the excess of a Vgs/R copy over a beta copy, which flows only on the
  cold side and steepens the fall there. On the second-cut ring this held the band to 1.37% at tt, 1.8 V, 2.61% at ss, 1.71 V
  and 2.93% at ff, 1.89 V (make osc-temp's deck, schematic). ss wants a steeper cold fall than ff,
  which one term shared by the corners cannot give both.

Bias: Vgs/R loop slow to start
  On the compensated copy of the bias, the Vgs/R loop's compensation capacitor (5 pF on the Vgs device's drain) charged from the 0.63 µA
  feed alone would take about 5 µs, and the first start-up run showed ibp_osc at its beta share
  (1.2 µA) 1.3 µs after the supply ramp began. A follower now charges that node while the resistor
  carries no current, and is switched off by the resistor's own voltage. At ss, 1.71 V and -40 °C
  that copy's ibp_osc still took 1.32 µs and ibp_cp 1.42 µs to settle after a 1 µs supply ramp,
  beyond the logic's 1.17 µs wait, because the beta multiplier itself starts late there.

Held-band bench: a start through en reads fast
  The first held-band deck started the ring through en at 1 ns, as the band deck does. Code 7 at tt
  read 612.3 MHz 50 ns later and still drifted at 90 ns, against 604.2 MHz from a ring started from
  the standby clamp's state with en high in the operating point, because the charge that en puts on
  vbias drains slowly through the bypass. A held band never sees that, so the deck starts the ring
  by .ic.

Bias: the ring's own drift depends on the supply
  On the third-cut ring the compensated copy's ibp_osc holds the band at ss to 1.77% at 1.71 V, but at 1.89 V the
  band falls all the way from -40 to 125 °C, a span of 5.23% (make osc-temp, schematic). The ring's
  own speed-up at a fixed reference is weaker at the higher supply, and the reference does not
  follow vdd, so the mix fitted to one run each at three cases misses at both supply ends of tt and
  at ff 1.71 V as well. A term of the reference that tracks vdd, or a mix fitted to all six cases,
  is the next step (pending row osc-temp).

Bias: the compensated reference moves the bands out of the dac's range
  The uncompensated reference rises with temperature, which offsets the process spread at the
  sign-off corners: ss_hot is slow but hot, ff_cold fast but cold. With the compensated copy the
  band nearest 600 MHz was code 11 at ss 1.71 V and code 0 at ff, where code 0 itself ran near
  645 MHz at 27 °C, and on the headroom deck at ss code 31 reached only 585 MHz (make osc-temp on
  the copy, schematic). So the compensated reference cannot go into the cells before the dac covers
  the whole process spread with the extraction's headroom, about 37 codes of today's 2.7% step. A
  wider dac range at the same step near 600 MHz (a sixth bit, or a step that grows away from the
  middle codes) is the planned fix. The copy's spans were 1.77, 5.23, 2.74, 2.71, 3.09 and 1.02%
  at ss, tt and ff at 1.71 and 1.89 V, and 7.22 and 1.52% on the headroom deck at ss and tt.

Fine port on nfet_01v8 and pfet_01v8: rings at the ends of the range
  The fine port of two amplifier loops and a band-switched resistor ladder met the band rows at tt
  and ss_hot, but at ff_cold the osc bench stopped on its drift check at code 22 at 0.45 V (0.52%),
  and a longer code segment did not help. Held at code 31 and 0.45 V at ff_cold, the follow loop
  rang at 75 MHz with 0.6 V on its node and moved the ring's period by 9%; a larger Miller capacitor
  made it worse. With the loop's pole moved to its driver gate (1 pF to vdd) it settled a 0.1 V step
  to 97% in 10 ns there, but the model bench's tuning runs still saw the ring move by about 0.3%
  across a level at vmid at tt and ff_cold, with the frequency swinging by 1 to 2% between periods
  (runs on the work tree, not recorded). So the port was taken out of the cells again and the native
  pair is back. Its records (make osc-tuning, make loop-sizing, the pump's pdcp record at tt) stay,
  because they are the only measurement of that port. The next step is an ac and step analysis of
  both loops at every code and corner before the port goes back in.

Model and loop benches: the tuning run's first level read before the ring had settled at ss_hot
  With the native fine pair back in the scaled ring, the model and loop benches stopped at ss_hot in
  their tuning runs: on band 2 at vctrl 0.45 V the ring still moved by 2089 ppm against the
  1000 ppm check. 0.45 V is the run's first level, so it waits the start allowance (60 ns after
  en) rather than a level's wait. Read from that run's waveform, the third cut's ring at ss_hot
  gives its first edge 22 ns after en, overshoots to 890 MHz and settles to 565 MHz with a time
  constant of about 6 ns, still 0.2% off when the reading began at 63.5 ns. The note first
  written here put it down to the fine pair's headroom below vlow; the waveform shows the start
  instead. The start allowance is now 100 ns (benches/model.py, RING_START), which costs about
  40 ns of each ring run. With that fixed, the loop bench's own fit run stopped at ss_hot for the
  same cause (its first level, read from 50 ns, moved by 1052 ppm against its 300 ppm check), and
  its first level is now read from 100 ns too (benches/loop_two_run.py, FIT_START).

Loop filter: peaking over 1.5 dB at ff_cold
  With R 5.6 kohm the third cut's model bench read zeta 0.90 and 1.60 dB of closed-loop peaking at
  ff_cold (signoff sim model, schematic), where res_high_po is low and the native fine pair's Kv
  (147 MHz/V) high, against 1.34 dB at tt. zeta goes as R times the square root of Icp Kv C1, and
  Kv follows the fine pair's 1/R, so zeta falls as the square root of R's corner. R is now
  6.5 kohm (l 12.5 um): the fitted loops of those runs give zeta 1.17 and 1.07 dB at tt and 1.04
  and 1.28 dB at ff_cold with it (seiq.model.Loop on each run's fit, R scaled); fn does not move.

Cal bench: the ring's own phases at ff_cold
  With the cal bench starting from the phases of the ring with its real loads (the ring run before
  the trims), the calibrated duty error at ff_cold rose to 1.48 to 1.95% in six of its eight
  samples against 1.5%, while tt stayed at 0.15 to 0.42%. The ring's own duty error at the trim
  input (about 48% at tt without mismatch) now takes part of the trim's duty range, which was
  already short of twice the spread. One ff_cold sample stopped on the bench's repeat check (its
  mid-code edges moved by 0.088 ps between the first and the last run, against 0.01 ps), cause not
  found. A wider duty range in the trim, or a ring output stage that balances the duty before the
  trims, is the planned fix.

Oscillator: the ring's duty cycle at vdd/2 at ff_cold
  The ring's phases have slow edges (about 320 ps from 20 to 80%), and i and ib cross near 0.82 V at
  every corner, 0.13 V below vdd/2 at ff_cold. Read at vdd/2, as the cal bench reads the ring, they
  gave 46.1% at ff_cold, 47.3% at tt and 48.7% at ss_hot (the cal bench's ring run with its loads,
  no mismatch, schematic), while the trim's input stage, which switches near the crossing, brought
  them back to about 50%. The cal bench drives the trims with that vdd/2 duty on sharp edges, so at
  ff_cold the trims had to take out 4% with a duty LSB of 0.11%, and every duty code ended at 31.
  Each phase is now the inverse of the opposite ring node through a p/n 1.6 inverter with the gate
  of the trim input it replaces, with the divider's input copied on ib, q and qb. In the same run
  the phases read 49.9 to 50.2% at all three corners. In the cal bench at ff_cold (signoff sim cal,
  8 mismatch samples, schematic) the ring's phases read 47.8 to 50.7% and the calibrated duty error
  0.30 to 0.48% in every sample, sample 5 included, with the duty codes at 6 to 30. At tt it is 0.11
  to 0.36% (0.15 to 0.42% before), with the codes at 4 to 31. ss_hot has not been run on the
  restorers. The phases still move by up to 2% with mismatch, because the restorers switch at a
  fixed level while the crossing of i and ib moves with mismatch (0.81 to 0.84 V in the ff_cold
  samples before the change, 0.88 V in sample 1, whose phases now read about 1.5% below the others).
  A restorer that switches on the crossing of i and ib would remove that, and is the next step. The
  trim's duty LSB is the skew that a fixed MIM unit gives through a stage's drive resistance, so it
  follows the trim's own delay (0.111, 0.148 and 0.201% at 253, 336 and 430 ps of mid-code delay at
  ff_cold, tt and ss_hot, trim block run), and the trim's duty range at ff_cold is still ±1.8%. The
  restorers add 60 to 70 uA to the oscillator's supply and raise the ring's frequency at the presets
  by 0.1%. The osc, model, loop, pdcp and lock detector benches have not been run on them.

Sign-off: bench time-outs under a full machine
  signoff's minutes for a bench is a wall-clock time-out for each run. With the model, loop and
  pdcp benches running their independent decks side by side and signoff's own runs filling the
  other cores, signoff sim runs of single benches on 21 December, before the time-outs were raised at
  beb8dc4, timed out at a load near 20 on 8 cores: pdcp at tt and ff_cold after 30 minutes, six cal
  samples at ss_hot after 15 and the loop bench at tt and ff_cold after 90, every one of them still
  simulating. A run on a loaded machine takes up to about twice its CPU minutes, and CPU minutes
  themselves grow under load (the model bench's tuning run read 13.8 CPU minutes at tt alone and 27.2
  at ss_hot beside ten other runs). The time-outs are now 60 minutes for pdcp, 90 for the model
  bench, 120 for the loop bench and 30 for a cal sample, and the reruns of pdcp and cal at those
  corners ended inside them.

Fine port on nfet_01v8 and pfet_01v8: the loops' phase margins
  The loop gain of both amplifier loops of the fine port on nfet_01v8 and pfet_01v8 was taken at
  codes 0, 16 and 31, vctrl 0.45 V, vmid and 1.35 V and three corners, each loop cut at its
  amplifier's input with Middlebrook's voltage and current injection, the ring at its operating point
  with its bias and loads (schematic, on a copy of the oscillator, not in the cells). The follow
  loop's margin at 0.45 V was 14.2, 36.2 and -32.6 degrees at code 31 at tt, ss_hot and ff_cold,
  crossing at 98 to 160 MHz, and the centre loop's 35 to 54 degrees. The follow amplifier's pairs had
  no tails, so at 0.45 V its pfet pair ran at six times the gm it has at vmid and the loop crossed
  into its mirror poles. With two-unit tails, Miller capacitors of 0.2 pF (follow) and 0.5 pF
  (centre) and a twelve-unit follow sink, every loop keeps at least 67.5 degrees, crossing at 6.2
  to 34 MHz, and the ring with its loads settles a 0.15 V step to 0.1% in 22 to 47 ns with at most
  1.7% overshoot at every corner. The port is slower, though, and the tuning bench's 30 ns levels
  read Kv at ss_hot near 600 MHz 25.2% off its vmid value over the window, against the 15% limit,
  while the settled step runs stay within -9.3% and +8.9%. Smaller Miller capacitors with the
  mirror poles moved up, or longer tuning levels, are the next step, before the osc, model, loop
  and pdcp benches are run on it.

Loop bench: the first pulse of the ten transistor cycles at ff_cold
  With R 6.5 kohm the loop bench's ten cycles on the whole transistor deck at ff_cold started
  197 ps from lock with div late, kept eight output cycles in every reference cycle and brought the
  error down to 65 ps, but the bench stopped on its check that C1 moves with the start error's sign
  in the first cycle: C1 moved by -0.06 mV (clean-clone CI run, schematic). In the waveform vctrl
  rises by 12.9 mV during the first pulse, as it does in the second, but within 0.5 ns of the
  pulse's end it falls to 3.9 mV below where it started, while the second pulse's tail settles
  1.2 mV above. So about 6 fC more leaves vctrl at the end of the first pulse than of the second, as if a node of
  the pump that had sat idle since the start shared its charge then. tt and ss_hot pass the same
  check. The cause is not found yet; the pump's steered nodes before and after its first pulse,
  probed in the same deck, are where to look next.

Oscillator: the ring's duty cycle at vdd/2 at ff_cold
  The ring's phases have slow edges (about 320 ps from 20 to 80%), and i and ib cross near 0.82 V
  at every corner, 0.13 V below vdd/2 at ff_cold. Read at vdd/2, as the cal bench reads the ring,
  they gave 46.1% at ff_cold, 47.3% at tt and 48.7% at ss_hot (the cal bench's ring deck with its
  loads, no mismatch, schematic). The cal bench drives the trims with that duty on sharp edges, so
  at ff_cold the trims had 4% to take out with a duty LSB of 0.11%, and every duty code ended at 31.
  The trim's LSB is the skew a fixed MIM unit gives through a stage's drive resistance, so it
  follows the trim's own delay (0.111, 0.148 and 0.201% at ff_cold, tt and ss_hot).
  On a copy of the oscillator, not in the cells, each phase was taken as the inverse of the opposite
  ring node through a p/n 1.6 inverter with the gate of the trim input it replaces, with the
  divider's input copied on ib, q and qb. The phases then read 49.9 to 50.2% at every corner
  without mismatch, and the cal bench at ff_cold (signoff sim cal, 8 samples with mismatch) gave a
  calibrated duty error of 0.30 to 0.48% in every sample, sample 5 included, and spacing of 0.14 to
  1.14 deg; at tt 0.11 to 0.36% and 0.20 to 0.76 deg. The restorers switch at a fixed level while
  the crossing moves with mismatch, so the phases still spread by up to 2% (duty codes 4 to 31 at
  tt), and they add 60 to 70 uA to the oscillator's supply. ss_hot and the osc, model, loop, pdcp
  and lock detector benches have not been run on them, so they are not in the cells yet.

Osc: a binary dac cannot hold the process spread with the compensated reference
  With the compensated ibp_osc in the cells, 600 MHz needs a band current of about 39, 45 and 53
  dac units (before the fine tail's nine are taken off) at ff_cold, tt and ss_hot, and about 84
  units on the headroom deck at ss_hot. The binary dac of a 41-unit base and a one-unit LSB spans
  41 to 72 units. A binary dac from 37 to 89 units would have put tt on code 6, with a step of about
  4% there and 5.4% at ff_cold. The dac now has three segments, chosen by band4 and band3 through
  series switches on each source, so it needs no decoder. Codes 0 to 15 step by 2/3 unit from a
  base of 37 units, codes 16 to 23 by 1.8 units from 49, and codes 24 to 31 by 3.6 units from 63.4
  up to 88.6. On the schematic 600 MHz now falls on codes 13, 18 and 3 at tt, ss_hot and ff_cold
  with steps of 1.8, 3.6 and 2.4%, and on code 30 on the headroom deck (signoff sim osc and
  make osc-headroom). The bands cover 404.6 to 1229.6, 352.7 to 998.0 and 484.9 to 1586.5 MHz, and
  241.9 to 638.1 MHz on the headroom deck, with at least 42% of overlap. The current near 600 MHz
  is set by the ring and stays within 3% of what it was, so iband, Icp and irep hardly move, but the
  dumped part of the dac adds about 0.3 mW at tt (4.07 mW near 600 MHz). The lowest bands at ss_hot
  now carry about 50 uA, where the starve rails settle with a time constant near 9 ns, so the osc
  bench holds each code for 24 ns from 61 ns. With 16 ns from 45 ns it stopped on code 0, still
  0.80% off its band at ss_hot and 1.19% on the headroom deck. Three points stay open. The headroom
  deck reaches 630 MHz with only 8 MHz to spare. Code 31 runs at 1.59 GHz at ff_cold, above the
  1.4 GHz that the divider's first stage was sized for, and no search at ff_cold was run to show
  that it is never visited. On the headroom deck Kv is 39 MHz/V, too small for half a step and the
  drift. On these cells python3 -m benches.osc_temp --jobs 3 --first-code 12 (schematic) held the
  band to 1.79, 5.16, 2.72, 2.58, 1.66 and 2.16% at ss, tt and ff at 1.71 and 1.89 V, and to 7.34
  and 1.38% on the headroom deck at ss and tt, so ss at 1.89 V, tt at both supplies and the
  headroom deck at ss still miss 2.5%.

Model bench: a tuning point at 1.35 V read before the fine port had settled at ss_hot
  With the fine port on nfet_01v8 and pfet_01v8 in the cells, python3 -m benches.model --corner
  ss_hot stopped in its tuning run: the ring at code 18 and 1.35 V had moved by 1034 ppm over the
  periods before its reading, against 1000 allowed, after 24 ns plus 150 ns a volt of the 0.15 V
  step. At 1.35 V the follow amplifier's pfet pair is off and its loop crosses near 6 MHz at ss_hot
  (make fine-loops), so the port follows a step there more slowly than the native pair did. A
  tuning point now waits 24 ns plus 250 ns a volt.

Tuning bench: 30 ns levels read the fine port before it settles
  make osc-tuning on the cells with the fine port on nfet_01v8 and pfet_01v8 read Kv near 600 MHz
  28.7% and 31.8% off its value at vmid within the vdd-scaled window at tt and ss_hot (codes 11 and
  17), against 15%. Its slopes alternate from one 0.1 V level to the next (at tt on code 11, 143.8
  MHz/V from 0.65 to 0.75 V and 111.7 from 0.85 to 0.95), while the port's current per volt is
  within 1% of its value at vmid from vlow to vhigh in a dc sweep of the ring at its operating point
  (make fine-loops). The port follows vctrl with a -3 dB frequency of 15 to 21 MHz, a time constant
  of about 10 ns, so a level of 30 ns read over its last two periods still holds a few percent of
  the step before it. The model bench's tuning run, whose points wait 24 ns plus 250 ns a volt and
  pass its settling check, gives slopes of 139.6 to 145.9 MHz/V from 0.6 to 1.2 V on code 12 at tt,
  within -1.8% and +2.6% of the 142.1 MHz/V around vmid, -3.6% to +4.4% on code 18 at ss_hot
  (+11.8% from 0.45 to 0.6 V) and -1.1% to +5.5% on code 2 at ff_cold (python3 -m benches.model
  --record at each corner, tests/cases/fit_<corner>.toml).
  Fix: each level is held 80 ns, and the bench prints the share of each step still to come 30 ns
  after it. make osc-tuning, now on the band nearest 600 MHz and its two neighbours with the codes
  side by side, prints up to 25.4, 42.2 and 12.7% of a step still to come at 30 ns at tt, ss_hot
  and ff_cold, which is the old reading's error, and with the 80 ns levels Kv near 600 MHz stays
  within -9.8 and +6.7%, -4.2 and -3.4%, and +4.9% of its value at vmid from vlow to vhigh at the
  three corners (schematic, records of 22 December at 9f5438c; 107 to 134 CPU minutes a corner with
  up to eleven runs sharing the eight cores).

Bias: the held band over temperature on the merged oscillator
  With the fine port on nfet_01v8 and pfet_01v8 and the phase restorers merged beside the
  compensated ibp_osc and the three-segment dac, python3 -m benches.osc_temp --jobs 3 --first-code
  12 --record held the band nearest 600 MHz to 1.16 and 4.19% at ss at 1.71 and 1.89 V, 1.39 and
  2.12% at tt, 1.69 and 3.94% at ff, and 7.95 and 1.81% on the headroom deck at ss and tt
  (schematic, 62.7 CPU minutes). tt now meets 2.5% at both supply ends, but ff at 1.89 V moved from
  2.16 to 3.94%: at 1.89 V the ring rises 3.9% from -40 to 125 C at ff and falls 4.2% at ss, and at
  1.71 V both stay within 1.7%, so the ring's own drift depends on the supply as well as the
  process. One temperature coefficient of ibp_osc cannot hold both supply ends, and a share of the
  compensation that follows vdd is the next step. The headroom deck at ss, whose extra capacitance
  makes the ring lean on its current more, still rises 7.95%.

Model bench: the static run's operating point at ss_hot
  On the merged oscillator the model bench's static run at ss_hot took 11.4 CPU minutes against
  2.4 on the cut before (python3 -m benches.model --corner ss_hot --record): ngspice's operating
  point failed through dynamic and true gmin stepping and source stepping, and the run went on
  from a transient operating point. The run finished and its figures were read, but the deck's
  pump copies, where the pump noise at ss_hot already read far below the pump's own thermal
  noise (row jitter), are the first place to look. Not mended yet.

Logic bench: a band drift past the fine window at ff_cold ends in band_err
  With the fits of the merged oscillator, signoff sim signoff/seiq.toml logic --corner tt failed
  band_drift_ff_cold: the kept band 3 lost lock at 8.00% of drift (the table's static room 7.96%),
  and the new search ended in band_err instead of a lock. The table moves up by that drift, and at
  ff_cold 600 MHz sits on code 2 at vmid, so after 8% every band at vmid lies above the target and
  the search runs off the bottom of the dac. The compensated bias keeps the real drift at ff under
  4% (make osc-temp), but the case drifts until lock is lost. The dac's base is to move down when
  the bands are re-centred on the extracted ring, which also runs slower. The case stays in as a
  listed miss.

Model bench: a drift curvature carried far past its span at ff_cold
  The ff_cold fit's drift term came from the held band at -40, -20 and 0 C (593.0, 596.8 and
  603.8 MHz on code 2), whose second difference of 5276 ppm kept a curvature of 6.64 ppm/C^2.
  Carried over -40 to 125 C, that term moved the band by 21.2%, while make osc-temp, which ran the
  same process at 1.89 V over the whole range, found 3.94%, and the logic bench's
  temperature_ramp_ff_cold lost lock at 62.5 C. The terms at tt and ss_hot, read over 7 to 47 C and
  85 to 125 C, gave 5.2 and 4.4% over the range in the same way. The model bench now runs the held band at
  both ends of the range and at the corner's temperature (42.5 C where the corner is itself an end)
  and takes the parabola through the three points, so the term interpolates wherever it is used. A
  fit whose points do not span the range, or whose term misses one of its points, fails to load.
  make model-fit's command at each corner (python3 -m benches.model --corner C --record --fit-out
  tests/cases/fit_C.toml, 2026-12-22, schematic) gave 1.87, 0.88 and 3.80% over the range at tt,
  ss_hot and ff_cold (ff_cold's points 593.0, 605.7 and 615.6 MHz) and every other fitted value as
  before. On these fits python3 -m benches.logic (the same day, model) passed all three temperature
  ramps.

Loop bench: a cycle slip in the ten transistor cycles at ss_hot
  In the clean-clone CI run at 0f77d7f (bash .ci/run, 22 December) the loop bench at ss_hot, on the
  merged oscillator with R 6.8 kohm, counted 8, 8, 9, 8, 8, 8, 7, 8, 8, 8 output cycles per reference
  cycle in its ten cycles on the whole transistor deck, and stopped on its check of eight. Its
  settling run had met every loop row before (28.1 ps, 12.7 ppm, a 5287 ps start, 17.6% against the
  model), and the ten cycles' first C1 step moved with the start error (+0.05 mV). A ninth edge in
  one cycle and a seventh in a later one look like an edge counted across the reference edge rather
  than a lost lock, but the waveform was not read for this note. At ff_cold the bench stopped on the
  first cycle's C1 step again (-0.005 mV against a 216 ps start error), as on the cut before.

Loop bench: the ten transistor cycles judged the wake, not the loop
  The waveforms of the ten cycles at ss_hot (python3 -m benches.loop_two_run --corner ss_hot at
  2646a2a, 22 December, schematic) show the cause of the slip above. The ring was woken through en
  1 ns into the deck and its period was 1134 ps at 24 ns, 1625 ps at 46 ns and still moving from
  1647 to 1690 ps between 59 and 139 ns, while the counted cycles began at 37 ns. Div's error ran
  +215, -447, -624, -765, -868, -897 and back to -168 ps, out_i gave eight edges between every pair
  of div edges, and the count of nine and then seven came from gates placed from the first, fast
  period. At ff_cold the same run passed by a hair (C1 +0.012 mV against a 220 ps start), and C1
  fell 0.25 mV over the next cycle while div was 62 ps late, the pump's first pulses after idling.
  The fix puts every block in its steady state before the counted cycles. The ring now runs from
  the operating point with en high, started from the standby clamp's state by .ic, in the fit, the
  latency and the ten-cycle decks alike, so the fitted lock point and the ring of the ten cycles
  agree. Started that way at ss_hot it is within 0.1% of its final period after about 35 ns. The
  divider and pfd leave reset on the third reference edge, the loop runs three cycles in lock, and
  the reference then steps by 100 ps on the first counted edge. The bench now also counts out_i
  between div edges and prints div's error in every cycle. With it the ten cycles passed at ss_hot
  (counts of eight both ways, C1 +0.067 mV against a 74 ps start, the error shrinking to -23 ps)
  and at ff_cold (C1 +0.31 mV against 149 ps, down to 73 ps), python3 -m benches.loop_two_run at
  each corner on 22 December, schematic.

Cal bench: a new draw started tt sample 8's ring at its common-mode state
  Adding XTCP and XKE to the oscillator moved every later device's mismatch draw, so the cal
  bench's 24 samples were new ones in the clean-clone CI run of 22 December at bd5e38c. In tt sample
  8 the ring deck's operating point, with en high, put every ring node near 0.27 V (the common-mode
  state of the start-up finding), and the charge kick on the i phase output could not leave it: no
  edge of i came after 20 ns. The ring now starts from the standby clamp's state set by .ic, the
  state a wake starts from, and is read from 40 ns, because from that state the period still moved
  0.8% between 20 and 25 ns at tt. With it every sample met both rows at three corners (spacing 0.14
  to 1.25 deg, duty 0.15 to 0.59%, signoff sim signoff/seiq.toml cal --samples 8 at each corner on
  23 December). The same run stopped ff_cold sample 6 on its repeat check (0.016 ps between the first
  and the last run's mid-code edges against 0.01), and with the new start that sample repeats within
  0.0003 ps, so the check is unchanged.

Model bench: a tuning window too short for ss_hot's middle codes
  The same CI run stopped the loop bench at ss_hot in its model runs: the tuning run on code 17 at
  0.45 V held 3 rising edges where it needs 4. Each segment was long enough at 0.8 of a rough
  frequency, 430 + 20 * code MHz, and at ss_hot codes 12 to 18 run at 0.67 to 0.69 of it at 0.45 V,
  1.2% slower since the wake no longer leaves vbias high. Segments are now long enough at 0.6 of it.

Loop bench: the fit run's 35 ps step at the edge of its drift check
  In the same CI run the loop bench at tt stopped on its fit run: the last level (1.014 V) moved by
  416 ppm over its window against 300. Run again with the oscillator of 2646a2a it read -137 ppm, but
  neither level had settled to better than its numerical floor. At a 35 ps largest step single
  periods scattered by about 500 ppm and means of eight periods wandered by 0.6 ps, so the check sat
  near that floor, and the levels read about 0.2% slow. At 20 ps the same deck reads -63, -2 and
  -12 ppm on its three levels and its eight-period means stay within 0.1 ps. The fit run now uses
  20 ps, and a level's drift is read from a least-squares fit of every edge with the divider's
  pattern of eight taken out, rather than from the two halves' end edges.

Model bench: start kicks on the restorers' outputs, and a latch copy held at ss_hot
  After the phase restorers were merged, python3 -m benches.model --corner ss_hot stopped in its
  gate-offset run with no rising edges between 30 and 60 ns. The start kicks of that run and of the
  impulse-sensitivity run still went on i, which is now a restorer's output, so they no longer
  moved the ring; the kicks now go on the ring node ri of each copy. The run stopped again after
  that fix: the copy with +20 mV on its latch nfets stayed in a dc state from the start (its i held
  at 6 mV), while the clean copy and the other three ran. The latch nfets now take -20 mV, which
  gives the same slope, and the ss_hot run then passed (python3 -m benches.model --corner ss_hot
  --record, 22 December, recorded at 0f77d7f).

Loop sizing: ζ follows the process spread of R·C1
  With Icp a copy of the band current and the fine port's current per volt a fixed share of it,
  Icp·Kv holds within 1.2:1 over the corners, and fn is 1.05, 0.96 and 1.16 MHz at tt, ss_hot and
  ff_cold (make loop-sizing on the 80 ns tuning records, schematic). ζ = R·C1·ωn/2 then follows
  R·C1, which the kit's corners move together: R 6.69, 7.92 and 5.65 kΩ and C1 55.4, 62.0 and
  49.2 pF, so R·C1 spreads 1.77:1 from ff_cold to ss_hot, and ζ reads 1.22, 1.48 and 1.01. The
  window of 0.8 to 1.25 is 1.56:1 wide, and the peaking row (1.5 dB) needs ζ near 0.95 or more at
  ff_cold (1.50 dB at R 6.5 kΩ, 1.41 dB at 6.8 kΩ in the model bench), so no fixed R puts ss_hot
  under 1.25. On the headroom deck at ss_hot the band nearest 600 MHz is code 30, whose band
  current gives Icp 252 µA against Kv 93 MHz/V, so fn is 1.10 MHz and ζ 1.69. The whole transistor
  step at tt gives fn 1.14 MHz and ζ 1.04 (make loop-step). Recorded attempts: R 6.5 kΩ (peaking
  at ff_cold on its limit) and R 6.8 kΩ (ζ 1.48 at ss_hot). The fix left is an Icp that also
  follows 1/R of the filter's resistor type: ζ and fn then both spread as the square root of R·C1,
  about 1.33:1, inside the 1.56:1 window if centred; it is not built.

Layout, first stage: enable pads shorted to the rails (LVS)
  The first drawing of osc_stage matched nothing: netgen found en shorted to vdd and enb to vss. Each
  clamp's gate pad sat on its finger's axis, and its 0.3 µm met1 pad overlapped the source column's
  met1, which runs on to the rail. The pads of CPA and CNB now sit over their drain columns, whose
  met1 ends at the diffusion (layout/osc.py).

Layout, first stage: XSP's fingers short of their gate bar (poly.2)
  XSP's gate bar lies 0.16 µm below its diffusion, so that its licons keep 0.235 µm from the p
  diffusion, but the fingers were drawn with the default 0.13 µm end, which left a 0.03 µm slot of
  poly spacing along all twenty fingers. The fingers now run down into the bar.

Layout, first stage: npc, via1 and bus ends (npc.2, via.5a, m2.5)
  The four gate bars between the rows each had their own npc, 0.23 µm apart against 0.27; one npc
  now covers the four. The met2 buses ended at the outer diffusion edge and the latch lines at 0.13
  µm from their via1, leaving 0.055 to 0.08 µm of metal at an end where one side of two adjacent
  ones needs 0.085; buses now run 0.175 µm past their outer via centres and the lines 0.17 µm.

Layout, first stage: diffusion too far from its tap (LU.2, LU.3)
  With one substrate tap under XSN and one well tap over XSP, Magic's full rules found the p row
  about 20 µm from the well tap and the n row about 16 µm from the substrate tap, against 15. Each
  stage now has tap columns at both edges, the substrate's up to the n row and the well's from the
  p row up, joined to the tap rows; the clamps moved 0.7 µm inward for the tap's spacing. The side
  taps' cuts first overlapped the rows' cuts at the corners (licon.2, ct.1), so the columns now
  start and end at the rows' edges.

Layout, dac: one implant per unit island (nsdm.1, psdm.1)
  The dac's unit sources are islands 0.3 µm apart, each drawn first with its own nsdm or psdm at
  0.125 µm around it, which left 0.05 µm slots of implant against a 0.38 µm spacing (148 and 5
  errors). One implant now covers each row's whole diffusion span.

Layout, dac: cuts rounded one by one (licon.2)
  Drawing.cuts rounded each cut to the 5 nm grid on its own, so four licons centred off the grid on
  XSB's 1.625 µm diffusion came out 0.165 µm apart against 0.17. The first cut is now snapped and
  the rest step from it by whole grid steps. The li over a column was also sized apart from the
  snapped cuts and enclosed them by 0.0775 µm (li.5); it is now drawn from the cuts' own extent.

Layout, dac: diffusion 17 to 50 µm from its tap (LU.2, LU.3)
  The dac's first floorplan gave a met2 track to a net every time it appeared in a row, 59 tracks
  in all, and stretched the block to 318 µm, leaving diffusion far from its row's tap. The track
  lists keep each net once, every diffusion is within about 8 µm of its tap, and the block is
  148 µm tall.

Layout, bias: via2 at the edge of XCH's plate (m3.4)
  The via2 that joins XCH's met3 plate to the vss track sat 0.05 µm inside the plate's lower edge.
  The plate now reaches 0.05 µm below the track, for 0.1 µm of enclosure.

Layout, fine port: capacitor plates too close (capm.2b, capm.11)
  The fine port's two Miller capacitors stood 1.2 µm apart, which put their met3 plates 1.06 µm
  apart against 1.2 µm between a plate and other met3 (1.34 µm from capm in Magic). They are now
  1.6 µm apart. On its 4.0 µm columns the mcons also stood taller than the li drawn over the
  licons (ct.4); a column's li now covers both.

Layout, phases and oscillator: via3 enclosure and pad areas (via3.5, m3.6, via.2)
  Drops that started at a track's centre left 0.065 µm of met3 past the via3, and the stacks'
  met3 pads took the 0.085 µm end enclosure of via1 and via2 where via3 needs 0.09. A stack's pad
  between its two ends also fell under met3's least area of 0.24 µm². Drops now start 0.2 µm below
  the track, via3's end enclosure is 0.09 µm, and a pad between the ends keeps its least area, which
  at first also grew the met4 pads at a stack's end into their neighbouring tracks (m4.2), so the
  ends keep the short pad. The filter's vss connection first added its own via1 on the filter's tap
  strip, where via1s already stood (via.1a_b); it now reaches the strip on met2.

Schematic: the stage's wire estimates moved out of osc_stage
  To match the drawn stage in netgen, osc_stage first lost its ideal wire estimates: the 6 fF on
  each output moved to the ring nodes in osc, and the 10 fF on each starved rail was dropped. The
  ring ran 1.0 to 1.4% slower at tt (the rail's capacitance carries part of each edge's charge),
  and the clean-clone CI run on that netlist failed: the loop bench's first fit level at tt moved
  by 409 ppm over its window against 300, and the cal bench's ss_hot sample 8 ended 1.17 code steps
  from its detector. cells/osc.spice is back as it was, and the drawn cells are matched against a
  copy without the ideal estimates that make layout writes (build/layout/osc_drawn.spice). That the
  loop bench's settling check trips on a 1% change also says the extraction will need its fit
  windows looked at.

Drawn oscillator: narrow fingers against the schematic's single wide devices
  The first extraction of the whole drawn oscillator, run through the osc bench at tt, covers 187
  to 953 MHz against the schematic's 423 to 1292, and puts 600 MHz on code 24 with a 7.9% step
  (python3 -m benches.osc on the extracted netlist, 22 December, noted at 484dea2, measured with the
  bench's drift limit raised to 2% because codes 0, 1 and 8 at 0.45 V moved by 0.35 to 0.43% against
  0.3%). The ring alone, extracted into the schematic oscillator, ran at 0.80, so most of the loss
  lies in the bias. Magic extracts every finger as its own device, and the kit's models carry a
  strong width effect: a pfet_01v8 of L 0.5 at 0.9 V of gate drive carries 0.111 µA per µm at W 2
  against 0.062 at W 18 and 0.059 at W 72 (a dc run at tt). The sum diode and its copies are drawn in
  2 µm fingers and the ring's XSP in 18 µm ones, so the same vbp gives the ring about half the
  current that the schematic's single wide devices do. The drawing and the schematic must agree
  finger by finger: the mirror's fingers in XSP's finger width, and the schematic written as the
  drawn fingers (w of a finger and m) so that both see the same width effect. Not done yet.

Oscillator: the centre sink's charge stepped vbias at wake
  The fine port's centre sink (XTC, 14 dac units on vbias) was cut in standby by XTCS. Cut, its
  channel charge moved onto the band-bias filter when en fell and back when it rose: vbias fell
  5.5, 4.8 and 6.4 mV at the start of standby at tt, ss_hot and ff_cold. After a standby long
  against the filter's 75 µs the filter has drained that, so at wake vbias stood 5.68, 4.87 and
  6.59 mV high 100 ns after en and the ring ran 1.57, 1.23 and 1.85% fast (codes 11, 17 and 2,
  settled run of ``make osc-wake``'s bench on the osc cell of commit 2646a2a, schematic,
  2026-12-22). After a 1 µs standby the two steps still cancelled to within 0.1 mV, which is why
  a short standby hid it. The tuning records, which wake the ring with the bypass open, carry the
  same offset: their frequencies at vmid on codes 11, 17 and 2 (598.8, 589.5 and 605.2 MHz) are
  this deck's woken ring (598.6, 589.6 and 605.1 MHz), not the ring in lock (589.3, 582.4 and
  594.1 MHz). The sink now draws from vdd through XTCP while en is low, as the dac units draw from
  the dump, so it never leaves saturation. In lock 600 MHz now lies nearest codes 12, 18 and 2,
  and on them vbias moves 0.14, 0.10 and 0.14 mV and the frequency 100 ns after en 0.03, 0.03 and
  0.06% (``doc/runs/osc_wake.txt``).

Oscillator: the wake kick ran through all of standby
  The kick's switch XKS is gated by hold, which is high for the whole of standby, so the kick's
  2.7 kΩ drew current from the sum node all the time the ring was off, about 0.17 mA by the
  review's figure. The oscillator drew
  0.81, 0.66 and 1.08 mA in standby at tt, ss_hot and ff_cold (codes 11, 17 and 2, the bench and
  cells of the entry above). XKE, gated by en, now cuts the kick's foot, so it acts only in the
  15 ns after en while hold is still high, and XRK is 0.18 µm shorter for XKE's 40 Ω, which keeps
  the kick current within 0.5% of its old value at every corner (a one-off dc operating point of
  both paths with the sum node at 0.6 V, 2026-12-22, not kept as a bench; without the shorter XRK
  the kick fell 1.0 to 1.8%). The oscillator draws 0.69, 0.56 and 0.94 mA in standby, 0.12, 0.11
  and 0.14 mA less, with the centre sink's 14 units (about 40 µA at tt) now kept on. The bias has no standby input
  and draws 0.15, 0.12 and 0.18 mA in both states.

Pump: first pulses after idling and after the reference wakes
  The review's loop bench saw C1 fall 0.45 mV over the first four cycles at ff_cold while div was
  late. With iband steady and the pump idle, the first pulses are not short: with div 100 ps late
  the first cycle brings 15.2, 18.0 and 10.7% more charge than the steady cycles at tt, ss_hot and
  ff_cold, and the excess falls under 1% after 10, 11 and 7 cycles (``make pump-first``,
  schematic, 2026-12-23, commit 9b23ce8). Its cause is the pump's dump node. Its buffer holds it at vctrl while
  the pump idles, and the pulses pull it 40, 30 and 30 mV below (94, 77 and 75 mV with div 200 ps
  late), which changes the charge the switched sources share at each edge. Started at its pulsing
  level, the dump node leaves 1.8 to 2.6% in the first cycle. The fall comes when iband wakes with
  the ring, as it did in that bench. The pump's vbp and its replica loop's vbn_rep start from their
  off levels, the loop overshoots, and the sources' difference swings the dump node by up to 0.66 V
  from vctrl. With the first reference edge 36 ns after en, the first four cycles bring +29, +145
  and -69 fC against four steady cycles of 8.8, 8.0 and 9.0 fC, and at ff_cold C1 falls 0.67 mV
  over them although div is late. At ss_hot the charge is still 4% off after 24 cycles. This is a
  fact for the relock, which must let the pump's bias and dump node settle before the cycles it
  counts. No circuit change is made here.

Lock detector: window over 300 ps at ss_hot with the kit cells' parasitics
  Every bench took the kit cells from the kit's bare netlists, whose devices carry no junctions and
  no wire. With each kit cell extracted from its own layout the window read 290/290, 350/360 and
  280/270 ps (up/dn leading) at tt, ss_hot and ff_cold (python3 -m benches.lockdet_sweep, 23 December)
  against 230, 260 and 220 to 230 ps on the bare netlists. The flop that sampled the XOR of up and dn
  was clocked through a buf_2 on the replica stage's slow tail: in a deck with irep a DC current, that
  buffer took 190, 259 and 127 ps at tt, ss_hot and ff_cold while the stage's edge reached vdd/2 within
  40 ps of the same time, and the flop's setup and the or2 driving the stage added the rest at ss_hot.
  A fast inverter on the stage in place of the buf_2 still read 340 to 350 ps at ss_hot from the or2's
  side, and from the nor2's side it never set miss at ss_hot, because the XOR's rising edge then came
  inside the flop's setup. An inverter that trips below vdd/2 on the stage's fast part now meets the
  second edge (a nand2 of up and dn) in a NOR arbiter, and the flop only stores the settled decision:
  260/260, 280/270 and 260/260 ps (make lockdet-sweep, 23 December, kit cells extracted). The bench
  takes the kit cells from their layouts, and the window stands as two rows in signoff/seiq.toml.

Lock detector bench: signoff's netlist removed by the bench
  The first clean-clone CI run with the lockdet bench (23 December, at 54ded81) stopped it at every
  corner: under signoff the run folder is signoff's own, and its netlist is that folder's cells.spice,
  which the bench unlinked before reading it to write the extracted netlist in its place. The extracted
  netlist is now cells_extracted.spice beside it, put into the decks' include by the bench.

Cal bench: the shared library's session without signoff's start-up lines
  The cal bench keeps one mismatch sample loaded in ngspice's shared library while it changes codes.
  That library reads a .spiceinit from its working folder but not from SPICE_USERINIT_DIR, where
  signoff puts the one that batch runs read, so under signoff the cal decks ran without
  ngbehavior=hsa while every batch deck ran with it. Run with those lines, the mid-code edges of tt
  sample 1 moved by 6 ps and its duties by 0.3%, and the bench stopped at ss_hot sample 2 on its own
  check that two runs share one sample (edges 0.012 ps apart against 0.01 ps). The session stays as
  it was until that check's cause in this mode is found (pending row cal-session).

CI: the landing with the lock detector bench over CI's 120 minutes
  The landing at 57e07d4 did not finish within CI's 7200 s. The lock detector bench had added about
  54 CPU minutes (16 to 21 a corner) to a CI that already took 335, against the plan's 200. Its sweep
  now steps by 10 ps only where a threshold could pass the window and its band pick interpolates, and
  the loop, cal and osc benches lost runs that nothing read; the clean-clone run at 3f9a63a took
  3244 s and 21,093 CPU seconds on the 8-core machine, still over the budget (pending row model-time).
