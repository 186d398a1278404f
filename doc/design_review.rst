Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst
corner with real loads. The first table holds the faults found then, the second the cases of a later
reading of the plan, the third the findings of the review of the first loop, the fourth those of the
review after the logic, the model and the corners landed, the fifth those met while drawing the oscillator, and the sixth those of the review after the oscillator's third cut. Each row gives the failing case, its severity, the fix taken into the design and
the run or test that covers it, with its state in this repository. A run named here writes its record
under ``doc/runs/``.

Faults found in the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 1
     - Band centres of 430 to 870 MHz against a ±35% ring spread: at ss_hot the top band ends near
       589 MHz, so 600 MHz is out of reach and the search flags a good reference.
     - high
     - Band centres about 440 to 1000 MHz at tt (2.3:1), and every block the ring drives works up to the
       top band at ff_cold (about 1.4 GHz).
     - ``osc`` bench rows at all three corners, band tables in ``doc/runs/osc_bands_*.txt``
       (``make osc-bands``): 443 to 1089 MHz at tt, 458 to 931 MHz at ss_hot and 455 to
       1259 MHz at ff_cold, overlaps at least 52% (schematic), met on the first cut. The second cut
       covers 550.9 to 1055.5 MHz at ss_hot with 71.2% overlap (``osc`` bench, schematic). The logic
       bench's ``band_code_31`` and ``band_code_0`` cases lock on the end codes (``make logic``,
       model), met.
   * - 2
     - A five-step binary search ends next to the crossing, up to a step plus a count away, and on a
       middle code no error is ever raised.
     - high
     - Count the neighbour across the target and keep the nearer, band_err from the final count and
       after 5 µs without lock, vctrl window comparator (0.55 and 1.25 V) restarts the search.
     - The comparator is in ``cp`` (thresholds checked in the pump's block run). The logic bench
       (``make logic``, RTL around the model with each corner's fit) sweeps the reference across one
       band step in 0.1% steps at tt and ff_cold: every case ends in lock with vctrl inside vlow and
       vhigh. ``unreachable_reference`` ends in band_err with no lock flag, and ``lock_timeout``
       searches twice before band_err. Met.
   * - 3
     - First-order RC averages ripple 12.5 to 25 mV at the one sampling point, worth 1.6 to 1.9% of
       duty error, and a longer time constant pushes cold start past 30 µs.
     - high
     - Two RC sections of 10 to 15 ns per average, chopped comparator, sign-sign steps of 8, 4, 2, 1
       then dither.
     - ``make qed-ripple``: ripple at the sampling edge in every mode at tt is at most 0.32 mV
       (schematic), met. The one-LSB duty case is a listed miss (the detector's own 0.09% duty offset
       at tt is close to the half-LSB test signal). The cal bench (``make cal``, 8 mismatch samples
       at three corners, schematic) meets the duty row in all 24 samples (worst 0.36, 0.51 and
       0.51% at tt, ss_hot and ff_cold). The model bench's cold start is 20.7, 21.6 and 20.1 µs
       (model).
   * - 4
     - Spacing at ss_hot has a 2.7° floor, XOR input asymmetry enters the spacing directly, and one
       spacing code cannot correct Q/Qb and I/Ib skew.
     - high
     - Three delay codes and four duty codes, three XOR balances, XOR inputs ordered so the asymmetry
       cancels, delay LSB ≤ 0.5°, equal loads on all four phases.
     - ``make qed-ripple`` with the XOR inputs in both orders at tt: avg_p − avg_n in the
       spacing modes is 0.03 to 0.12 mV in either order for exact quadrature (schematic), met. The
       cal bench reports all four intervals: after calibration the worst is 1.04°, 1.49° and 0.59°
       at tt, ss_hot and ff_cold over 8 samples each (``make cal``, schematic), met. The detector's
       own mismatch passes to the phases, because the calibration nulls the detector's view. The
       bench drives the trims from clean phases, so the ring's own spacing error is finding 29.
   * - 5
     - A lock window from a fixed bias follows the free-running spread (154 to 377 ps), so the flag
       rises with more than 300 ps of error at ss_hot and chatters at ff_cold.
     - medium
     - Window from a replica ring stage on irep plus a short fixed delay, about 250 ps.
     - ``make lockdet-sweep``: threshold over 100 to 400 ps of up/dn skew at three corners, with irep
       from the oscillator at the band nearest 600 MHz. The redesigned detector gave 250, 260 and
       250 ps at tt, ss_hot and ff_cold on the first-cut ring, and 240, 270 and 230 ps on the second
       cut (schematic), met.
   * - 6
     - Icp from the beta multiplier goes as 1/(µCox·R²), so damping spans 0.83 to 1.24 with
       temperature and peaking reaches 2.2 dB at ff_cold with C2 = C1/20.
     - medium
     - Icp as a voltage across a res_high_po of the filter's type, C2 ≤ C1/40 with parasitics.
     - ``make icp-temp``: Icp·R moves by 0.03% or less from -40 to 125 °C at each corner, and by
       10% over the corners with the supply (schematic). The damping and peaking rows are printed by
       the model bench. The loop's sizing is finding 16.
   * - 7
     - With the logic clocked from the reference, a lost reference leaves no clock: ref_lost is never
       set, and a loss in lock drags vctrl down at about 5 V/µs.
     - medium
     - refdet in the always-on bias raises ref_lost about 100 ns after the last edge, the pump is
       switched off, enable and stby are level pins.
     - refdet delay in the bias block run (``make icp-temp``): 107, 108 and 98 ns (schematic). The
       logic bench stops the reference for 1 µs in the search, in calibration and in lock, and starts
       with the reference absent at reset. Each sets ref_lost and ends in lock (model), met. The
       reference stopped in standby waits for standby (pending row logic).
   * - 8
     - CI would take about 75 minutes: the whole calibration on transistors 24 times, and the block
       characterisation repeated in the model and loop benches.
     - medium
     - Short cal runs with the last decisions on transistors, a CPU budget for every bench, timed runs
       recorded, the two-run scheme ready for a slow loop corner.
     - Timed runs in ``doc/runs/timing.txt``. CI prints its wall time. The cal bench measures each
       trim's response in one short run and puts only the final codes on transistors, 2.6 to 3.7 CPU
       minutes a sample. The whole transistor loop
       takes about an hour a corner, over the 30 minutes after which the two-run scheme takes its
       place: the ``loop`` bench in CI is now the settling run with a fitted behavioural oscillator
       and divider and ten cycles on transistors from lock (``make loop-two-run``, about 9 to 13 CPU
       minutes a corner). The whole loop stays as ``make loop`` and ``make loop-corners``.
   * - 9
     - The phase detector has no reset, so up stays latched while the divider is held, and wake starts
       with a frequency kick of up to 1.3%.
     - low
     - pfd rst_n, held until the divider restarts on a reference edge.
     - Every transistor loop run starts from divider and detector reset: rst_n is released before a
       reference edge, the divider restarts on it and the detector leaves reset with it. The
       ``loop`` bench's ten cycles on transistors start this way at the lock vctrl, with no shift
       beyond about 100 ps (``make loop-two-run``, schematic): the error goes from 201 to 21 ps at tt,
       211 to 86 ps at ss_hot and 175 to 14 ps at ff_cold, with no kick. The whole loop at tt
       (``make loop``) starts 1.68 ns off with the reference shifted on purpose and locks to 55 ps
       and 26 ppm over the last 32 cycles.

Cases from a later reading of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 10
     - One pass of the three spacing balances cannot set all four intervals: the first code solved is
       moved again by a later balance, and a cal bench that starts 1° from the answer hides it.
     - high
     - The last search steps delay_q and delay_qb by equal and opposite amounts, which keeps the first
       two balances, and the cal bench follows the logic's order and decisions from mid-code.
     - The cal bench runs the logic's calibration from mid-code in its own order against each
       mismatch sample, and the last search stepped delay_q and delay_qb by equal and opposite amounts
       in all 24 samples (``make cal``), met.
   * - 11
     - The crossed four-stage ring has a stable common-mode DC state, and nothing defined the node
       levels while en is low.
     - high
     - While en is low each stage's two outputs are forced to opposite levels.
     - ``make osc-start``: start through en and from the common-mode state at codes 0 and 31 at
       every corner. On the second cut every start through en runs (23 to 41 ns, Q at 89.2 to
       89.9°), but released from the common-mode state with en high the ring stays at a balanced
       point at tt code 31 and at both end codes at ss_hot (schematic). Open (pending row
       osc-start). The logic's restart of a search that counts no edges is the planned cover.
   * - 12
     - A band that drifts out of reach during standby ends in band_err rather than a new search.
     - medium
     - A failed lock from a held code, or a loss with vlow or vhigh asserted, runs the search once
       before band_err is set.
     - The logic bench's ``lock_timeout`` case searches again before band_err, and ``band_drift``
       runs a new search and locks without band_err (model), met. Drift during standby waits for
       standby (pending row logic).
   * - 13
     - A reference loss during the search or calibration leaves wrong codes in use.
     - medium
     - Search-done and calibration-done flags, and an unfinished search or calibration restarts after
       a loss or standby.
     - The logic bench stops the reference for 1 µs in the search and in calibration, and both
       restart from their beginning and end in lock (model), met.
   * - 14
     - Chopping on alternate decisions leaves a dead zone of about the offset, worth 0.75% of duty and
       more than 3° of spacing with a 10 mV offset.
     - medium
     - Null the comparator's offset once with both inputs on vmid before the trim searches, then stop
       chopping.
     - sacmp has no offset trim, so the logic cannot null it on vmid. Instead the first code of each
       kind is searched in both chop states, and half the difference is taken off the later codes of
       that kind, with chopping then stopped. The logic bench's ``comparator_offset`` case (10 mV)
       ends at 0.05% of duty and 0.64° (model), and the cal bench meets the duty row in every sample
       with offsets of −9.25 to +8.25 mV, met.
   * - 15
     - At ff_cold the band step is larger than at tt, so the worst residual after the search needs
       more fine range than lies inside the vlow and vhigh thresholds.
     - medium
     - Thresholds at the ends of the fine range, and the ff_cold step limited so that the worst
       residual plus the drift allowance stays inside them.
     - Finding 19 below. In open-loop runs of the whole deck at ff_cold the step near
       600 MHz is about 29 MHz (4.8%), so the worst residual of about 3.2% needs 0.21 V of vctrl. It fits
       inside vlow and vhigh (0.571 and 1.326 V at ff_cold, because the thresholds follow vdd) but
       leaves about 2.4% for drift against the plan's 2.6%.

Findings of the review of the first loop
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 16
     - The fine pair was undegenerated, so f(vctrl) was an S-curve with 122 to 184 MHz/V near vmid
       against a mean of 64 to 90 MHz/V, and the transistor step at tt fitted fn 1.47 MHz and ζ 2.0.
     - high
     - A native pair degenerated by 215 kΩ of res_high_po, and the loop resized from the measured
       gain: Icp 50 µA, R 23.4 kΩ, C1 13.6 pF, C2 0.18 pF.
     - ``make osc-tuning`` at three corners, ten vctrl points on the four bands around 600 MHz: Kv
       87.7, 71.1 and 102.9 MHz/V at vmid at tt, ss_hot and ff_cold, within +4.9%, -1.9% and -3.7%
       of it over 0.55 to 1.25 V (schematic), so the linearity is met. The whole transistor step at
       tt (``make loop-step``) gives fn 0.97 MHz and ζ 0.94. The model bench gives fn 1.00, 0.75 and
       1.22 MHz and ζ 1.00, 1.01 and 0.91 at tt, ss_hot and ff_cold, so ss_hot sits below 0.8 MHz,
       because the pair's gain follows 1/R as Icp does. Open (pending row loop-sizing).
   * - 17
     - The ring's current came through the beta multiplier and the mirrors with no filtering, about
       4e-13 /Hz of S_I/I² at 1 MHz, which integrates to tens of ps through the loop.
     - high
     - The dac's gate line is low-passed by 5 MΩ and 15.5 pF (a pole near 2 kHz) behind a switch
       that the logic closes while the band moves (bias_fast).
     - ``make bias-noise`` at three corners: the filter removes the beta multiplier and the reference
       mirror, and S_I/I² at 1 MHz is 8.6e-14 to 9.6e-14 /Hz over the corners (schematic), against
       2e-15, now set by the unfiltered dac base device and the starve devices. The model bench counts
       the p and n sides with their correlation and prints the bias line apart (41.1, 48.2 and 39.3 ps).
       Two sizings for noise on a copy of the oscillator were not taken (doc/failures.rst, jitter
       attempts two and three). The third reached 1.8e-15, 2.3e-15 and 1.6e-15 /Hz and 12.9 ps at tt,
       but its ring line rose to 10 ps. Open (pending rows bias-noise and jitter).
   * - 18
     - At ss_hot the first-cut ring was near its top speed, so an extraction ratio of 0.6 would have
       left no band at 600 MHz.
     - high
     - Ring inverters doubled against the fixed loads, the latch cut to a quarter of the inverter,
       wide starve devices.
     - ``make osc-headroom`` at ss_hot with every ring node's capacitance raised for a ratio of 0.6,
       on the second cut: the bands cover 395.2 to 703.4 MHz with 70.4% overlap at least, and 600 MHz
       falls on code 19 (schematic), met. Kv near 600 MHz falls from 72 to 35 MHz/V there, which the
       loop must take on the drawn ring. The drawn stage runs at 0.873 to 0.877 of the schematic
       in all four positions, and the drawn ring with its routes at 0.799 to 0.804, at codes 0, 16
       and 31 at tt (``make osc-first-stage``, extracted ring in the schematic oscillator). The whole
       drawn oscillator runs far slower, because its bias mirror's narrow fingers carry more
       current per µm than the ring's (``doc/failures.rst``). Open.
   * - 19
     - At ff_cold the worst residual after the search plus 2.6% of drift did not fit inside vlow and
       vhigh.
     - high
     - The search counts div8's ÷2 tap, so a 128-cycle window resolves 0.2%, and the dac's LSB was
       halved for a band step near 3%.
     - The tuning curves give a step near 600 MHz of 2.96%, 2.87% and 2.97% at tt, ss_hot and
       ff_cold, which leaves +0.76% and +1.01% of fine range beyond half a step, a count and 2.6% of
       drift at tt and ff_cold, but -0.61% at ss_hot, where vmid sits only 0.305 V above 0.55 V. The
       logic bench with fits from the settled tuning points passes its band-drift cases at every
       corner (3.00% of drift at ss_hot, where the band the search picks leaves 2.93% of static room),
       so the band in use meets it, while the worst case of half a step does not. Open (pending row
       band-residual).
   * - 20
     - lockdet held its miss flip-flop in reset while clr was high, a whole logic cycle, so misses
       were lost and the flag could rise on an unreachable reference.
     - high
     - clr acts on its rising edge through a pulse of about 1 ns made in lockdet, miss is set about
       3 ns after its reference edge, and the logic takes it through two flip-flops.
     - ``make lockdet-clear`` at three corners on the second-cut ring: a 400 ps skew in each of the
       four reference cycles of a logic cycle is read exactly once (schematic). ``make lockdet-sweep``
       gives a window of 240, 270 and 230 ps at tt, ss_hot and ff_cold. The logic bench's
       ``lockdet_handshake`` case reads [1, 1, 1, 1], and the ``late_clr`` fault is caught. Met.
   * - 21
     - The replica stages of lockdet would keep their small wire estimates while the extraction
       loads the ring, shrinking the window by about the extraction ratio.
     - medium
     - The replica carries half the ring's per-node wiring, taken from the extraction once the ring
       is drawn.
     - A pytest case holds the replica to half the ring stage and its wire estimates. The drawn
       ring's extraction gives each ring node 32.4 to 37.4 fF of wiring, within its stage and on
       its route (``signoff extract signoff/stage/osc_stage.toml osc_ring``), against the
       schematic's 6 fF estimate, so the replica's share is about 16 to 19 fF. The replica is not
       changed yet (pending row osc-layout).
   * - 22
     - The oscillator bench took 26 to 54 CPU minutes a corner, and new benches would push CI past
       an hour.
     - medium
     - No vmid level in the osc bench, plain decks, a CPU budget for every bench.
     - The osc bench places the trims at mid-code without their code drivers, and the divider and
       lock detector cut to what moves while held. Its band tables agree with the whole loads within
       0.032% at three corners, and it takes 6.6 to 7.6 CPU minutes a corner against 15. The model
       and loop benches take 22 to 25 and 45 to 52 against 10 and 25, and the cal bench up to 4.4 a
       sample against 4 (pending row model-time). The clean-clone CI run of 21 December on the second
       cut (``bash .ci/run``) took 3629 s against 60 minutes, its loop bench 40 to 44 CPU minutes a
       corner. The model row's circuit fault is held back until the jitter row can catch it. CI prints
       its wall time. Open.

Findings of the review after the logic, the model and the corners
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 23
     - A held band moved 0.36%/°C on the second cut (code 7 at vmid ran 409, 558 and 740 MHz at -40, 27
       and 125 °C at tt), because ibp_osc rose 43% over the range and the ring speeds up at fixed
       current. After about 14 °C vctrl left the fine window, lock dropped and the search ran again.
     - high
     - ibp_osc mixes the beta multiplier's current with a Vgs/R current in the ratio that cancels the
       ring's own rise.
     - ``make osc-temp`` on the cells (compensated ibp_osc, three-segment dac, the fine port on
       nfet_01v8 and pfet_01v8, phase restorers): the band nearest 600 MHz moves by 1.16 and 4.19% at
       ss at 1.71 and 1.89 V, 1.39 and 2.12% at tt, 1.69 and 3.94% at ff, and 7.95 and 1.81% on the
       headroom deck at ss and tt (schematic). The ring's own drift depends on the supply, so one
       temperature coefficient misses at 1.89 V at ss and ff and on the headroom deck at ss. The
       logic bench's temperature-ramp cases take the drift term of each corner's fit, read over -40 to
       125 °C since finding 44, and pass at three corners. Open (pending row osc-temp).
   * - 24
     - The fine port added a fixed (vctrl - vmid)/230 kΩ, so Kv went as 1/(R·I_band) and Icp as 1/R:
       fn 0.755 MHz at ss_hot, and a native pair with low-threshold folding devices outside the
       specification's devices.
     - high
     - A fine port on nfet_01v8 and pfet_01v8 whose current per volt is a fixed fraction of the band
       current, and Icp a copy of the band current.
     - The fine port on nfet_01v8 and pfet_01v8 is in the cells: two amplifier loops and a
       res_high_po ladder whose branches are switched as the three-segment dac's sources. Its current
       per volt is 21.6 to 25.1% of the sum current per volt at codes 0, 16 and 31 at every corner,
       within 1% of its value at vmid from vlow to vhigh, and every amplifier loop keeps at least
       73.2 degrees (``make fine-loops``, schematic). Kv near 600 MHz is 141, 128 and 135 MHz/V at
       tt, ss_hot and ff_cold (``signoff sim ... osc``), a spread of 1.10:1. ``make osc-tuning``
       with 80 ns levels keeps Kv within -9.8 to +6.7%, -4.2 to -3.4% and +4.9% of its value at vmid
       from vlow to vhigh on the band nearest 600 MHz and its neighbours at tt, ss_hot and ff_cold
       (records of 22 December at 9f5438c, schematic; the 30 ns levels before read the port with up to
       42% of a step still to come, doc/failures.rst). Icp is a copy of the band current. The cells
       are on the specification's devices only. Met at three corners on the schematic; Kv's sag on the
       headroom deck is not measured (pending row kv-local).
   * - 25
     - The ring alone gave 10.1 ps at ss_hot at 0.74 mW, so no bias chain could close the jitter row.
     - high
     - The ring scaled in width, capacitance and current, the unfiltered bias devices' area with it.
     - The ring is the second cut's scaled 4.5 times in every device and node (``signoff sim
       ... osc``: 4.32 mW near 600 MHz at tt with the phase restorers and the dumped dac). ``make
       bias-noise`` on the merged oscillator gives 7.07e-15, 8.06e-15 and 6.97e-15 /Hz of S_I/I² at a
       stage at 1 MHz against 8e-16 (record of 22 December at 8cc2b49, schematic). The jitter row
       reads 13.21, 13.03 and 17.46 ps at tt, ss_hot and ff_cold, with the ring's line at 2.73, 3.00
       and 3.64 ps and the bias chain's at 12.78, 12.67 and 16.99 ps (model estimate on the schematic,
       the clean-clone CI run at 0f77d7f on 22 December). Open (pending rows jitter and bias-noise).
   * - 26
     - The band search counted div8's ÷2 tap, which existed only in the co-simulation: as netlisted the
       chip could not find a band.
     - high
     - div8 has a buffered cnt output wired to a top-level port for the logic.
     - ``make clock-path`` (div8 part): cnt toggles at exactly half the clock into the band counter's
       18 flip-flop clock pins and 20 fF of wire up to 1.4 GHz at ff_cold, and at 1013 MHz, the top
       band, with 48.5% duty (schematic). cells/seiq.spice has the port. Met.
   * - 27
     - After a lost reference returned, lock and cp_en came back for about nine reference cycles while
       the loop was several percent off.
     - high
     - lock and cp_en are held off by the asynchronously set lost flag until the loop is closed again.
     - The logic bench's reference-stop cases check lock on every reference cycle after the return,
       and the pump and the flag stay off until the loop is closed again (model). On the earlier RTL
       the same case shows ten early cycles with the ring 10.9% off. Met.
   * - 28
     - The reference spur counted only an up/dn mismatch of 0.01 to 0.02%.
     - medium
     - The spur is also read from vctrl's ripple at f_ref in the ten transistor cycles in lock.
     - The loop bench's ten transistor cycles print ten_spur_dbc from vctrl's ripple at f_ref beside
       the model's spur_model_dbc: -48.8, -40.0 and -57.7 dBc at tt, ss_hot and ff_cold against the
       model's -135.6, -122.1 and -139.0 (the clean-clone CI run at 0f77d7f on 22 December; at ss_hot
       and ff_cold the bench stopped on its ten-cycle checks after printing them). Both meet -35 dBc,
       but the model's estimate leaves out most of what the transistors show. Open.
   * - 29
     - The cal bench drove the trims from clean phases, leaving out about 2.4° of the ring's own
       spacing error with its real loads.
     - medium
     - The cal bench starts from the phases that the ring with its loads gives at the corner.
     - The cal bench first runs the ring with its trims, obufs, loads, divider and lock detector at the
       corner's preset band with the sample's mismatch, and drives the trims with those phases. With
       the phase restorers on the ring's outputs every sample at every corner meets both rows:
       spacing at most 0.97, 1.29 and 0.80° and duty at most 0.29, 0.53 and 0.59% at tt, ss_hot and
       ff_cold (schematic with mismatch, the clean-clone CI run at 0f77d7f on 22 December), ff_cold
       sample 5 included. The uncalibrated duty reaches 2.33% at tt and one tt duty code ends at 0.
       Met; the trim's range stays open (pending row trim-duty-range).
   * - 30
     - If the logic's clock-tree delay exceeds lockdet's clear path (0.7 to 0.9 ns), a miss is cleared
       before it is read.
     - medium
     - miss is sampled before clr can clear it by construction, and the flow reports the clock tree.
     - lockdet's miss is taken on the falling edge of ref, half a reference period before clr can
       clear it. ``make lockdet-clear`` with the logic's edge 0, 1 and 3 ns late reads every skewed
       cycle exactly once at tt and ss_hot (schematic), where a direct read loses all eight at 1 ns.
       ff_cold and the flow's clock-tree figure are not run. Open (pending row lockdet-clear).
   * - 31
     - At ss_hot the fine window (±3.95%) left 2.0% for drift after the residual and Kv's sag, less on
       an extraction.
     - high
     - The window holds residual, drift, sag and 0.5% of margin at every corner, about ±5.5% at
       ss_hot.
     - ``make osc-tuning`` on the cells with the fine port on nfet_01v8 and pfet_01v8 and the
       three-segment dac: after half a step, a count, 2.5% of drift and 0.5% of margin the band
       nearest 600 MHz keeps +3.43%, +1.70% and +3.71% of window at tt, ss_hot and ff_cold
       (schematic, 80 ns levels, records of 22 December at 9f5438c). On the headroom deck at ss_hot
       600 MHz falls on code 30 with a 2.90% step and Kv 93.1 MHz/V (``make osc-headroom``), about
       +0.5% of window by that Kv, an estimate. Met on the schematic; the headroom deck's tuning curve
       open (pending row band-residual).
   * - 32
     - A fine port proportional to the band current with Icp from vdd/2 over a resistor still spread
       fn about 1.75:1.
     - high
     - Icp a copy of the selected band current.
     - Icp is six copies of iband, 1.5 times the band current, and the fine port's current per
       volt is a fixed share of it: ``make loop-sizing`` on the 80 ns tuning records gives Icp 150.1,
       143.1 and 156.6 µA, Kv 128.8, 125.5 and 132.7 MHz/V and fn 1.05, 0.96 and 1.16 MHz at tt,
       ss_hot and ff_cold, a spread of 1.21:1 (schematic). ζ follows R·C1, which the kit's corners
       spread 1.77:1: 1.22, 1.48 and 1.01 with R 6.8 kΩ, which keeps ff_cold's peaking at 1.41 dB;
       on the headroom deck at ss_hot fn 1.10 MHz and ζ 1.69. The whole transistor 2% step at tt
       gives fn 1.14 MHz and ζ 1.04 (``make loop-step``). fn met; ζ open at ss_hot and on the
       headroom deck, an Icp that also follows 1/R being the next step (pending row loop-sizing,
       doc/failures.rst).
   * - 33
     - A slow path in place of compensation leaves a wake after 40 °C about 14% off.
     - high
     - Compensation to 2.5% is required, and a slow path may only add margin.
     - As finding 23. No slow path is built.
   * - 34
     - The jitter budget's lines did not add up, and the model printed no trim and obuf line.
     - medium
     - Osc line 4.0 mW, bias target 8e-16 /Hz, 7.6 ps rss, and a trim and obuf line in the model.
     - The model bench prints jitter_trim_ps, kT/C on each switching node of a trim at mid-code and
       its obuf over that node's slope, outside the loop, beside the ring, bias, pump, resistor and
       reference lines: 0.015 ps at tt, against 2.61 (ring), 14.63 (bias), 1.78 (pump), 0.27 (R)
       and 0.02 ps (reference path). The trim line leaves the devices' flicker out.
   * - 35
     - CI spent about 300 CPU minutes, which a 2-core machine could not finish in 120 minutes.
     - medium
     - A CPU budget for each new bench, faults on the shortest run, CI prints its CPU time.
     - CI prints its CPU time beside its wall time, the model bench and ``make loop`` print each
       stage with its CPU time, and each new run has its time in doc/runs/timing.txt. The model, loop
       and pdcp benches run their independent decks side by side. The clean-clone CI runs of the
       third cut took 6231 s and 777 CPU minutes at 0f77d7f on an earlier, slower machine, and 2754 s
       and 2771 s (with ``make layout``) at 25a6322 and 484dea2 on the 8-core machine of the later
       runs, all on 22 December, against 60 minutes. Open (pending row model-time).

Findings met while drawing the oscillator
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 36
     - Magic extracts every finger as its own device, and a pfet_01v8 of L 0.5 carries 0.111 µA per
       µm at W 2 against 0.062 at W 18 and 0.059 at W 72 (0.9 V of drive, tt). The bias mirror drawn
       in 2 µm fingers then gives XSP's 18 µm fingers about half the schematic's current.
     - high
     - Write the schematic finger by finger as drawn (the finger's w and m), and draw every mirror
       in its partner's finger width, before the dac is re-centred on the extraction.
     - The whole drawn oscillator's extraction covers 187 to 953, 204 to 780 and 152 to 1164 MHz at
       tt, ss_hot and ff_cold, with 600 MHz on codes 24, 27 and 22 (``make osc-signoff``, read with
       a 2% drift limit, ``doc/failures.rst``). Open.
   * - 37
     - The osc bench holds each code 24 ns and allows 0.3% of drift, both set on the schematic. On
       the extraction, codes at 0.45 V and at the dac's segment boundaries still move by 0.30 to
       0.86%, so the bench stops at every corner. The loop bench's fit windows are as tight: moving
       10 fF of estimate off each starved rail put its first fit level at tt 409 ppm off against 300.
     - medium
     - Set the benches' settling on the extraction's own step response, at a CPU cost that CI can
       carry.
     - ``make osc-signoff`` (``doc/runs/osc_signoff.txt``). Open.
   * - 38
     - The osc bench on the extraction takes about 32 CPU minutes a corner, 2.4 times the
       schematic's, so neither the drawn oscillator's own configuration nor the extraction in every
       bench of ``signoff/seiq.toml`` fits CI's time as it stands.
     - high
     - Plan CI's time with the extraction in it, and cut the benches' longest parts first.
     - ``signoff/stage/osc.toml`` is run by ``make osc-signoff``, not by CI (pending rows
       osc-layout and model-time). Open.

Findings of the review after the oscillator's third cut
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 39
     - The ten transistor cycles did not start in lock. The ring was woken 1 ns into the deck and at
       ss_hot its period was 1134 ps at 24 ns and still 2.6% short 110 ns after en, so div's error
       ran from +215 to -897 ps and back, and the counts of nine and seven came from gates placed
       from the fast first period. At ff_cold C1 fell while div was late, the pump's first pulses
       after idling. The rows lock, lock_frequency, lock_start and model_agreement went unjudged at
       two corners.
     - high
     - The ring runs from the operating point with en high in the fit, latency and ten-cycle decks,
       the divider and pfd leave reset on the third reference edge, the loop runs three cycles in
       lock, and the reference steps by 100 ps on the first counted edge. Every check is kept, out_i
       is also counted between div edges, and div's error is printed in every cycle.
     - The loop bench at three corners (``python3 -m benches.loop_two_run``, ``signoff sim ... loop``
       at ss_hot, and the clean-clone CI run at 3e787d8 on 23 December: lock 27.5, 32.0 and
       28.8 ps, model agreement 6.7, 18.7 and 2.3%, the first counted C1 step +0.45, +0.29 and
       +0.30 mV against starts of 230, 195 and 146 ps). The woken ring's settling and the pump's first pulses after idling are
       recorded for the relock (``make osc-wake``, ``make pump-first``). Met.
   * - 40
     - Rows that were met (lock, lock_frequency and lock_start at ss_hot and ff_cold,
       model_agreement there, logic_bench) stood in the pending list, three of them under a wildcard
       key, so CI stayed green while the count of passed items fell from 15 to 10.
     - high
     - A met row never goes into the pending list. A self-made test case that fails stays in the
       bench as a listed miss with its figures, printed and not counted (``LISTED_MISSES`` in
       ``benches/logic.py``).
     - The pending list holds no met row and no wildcard key. The logic bench prints failures = 0
       and band_drift_ff_cold as its one listed miss. Met.
   * - 41
     - The fine port's centre sink was cut in standby, so at wake its gate charge stepped vbias by
       4.87 and 6.53 mV at ss_hot and ff_cold (1.05 and 2.37% of frequency). The wake kick's 2.7 kΩ
       stayed on the sum node through the whole of standby.
     - medium
     - The centre sink draws from vdd in standby (XTCP), as the dac units are steered, and the kick
       is cut by en in standby (XKE).
     - ``make osc-wake`` at three corners (22 December, schematic): after a standby long against the
       band-bias filter vbias moves 0.14, 0.10 and 0.14 mV at wake, and the frequency 100 ns after
       en is within 0.03, 0.03 and 0.06% of its value before standby at tt, ss_hot and ff_cold. In
       standby the oscillator draws 0.69, 0.56 and 0.94 mA and the bias 0.15, 0.12 and 0.18 mA.
       Met.
   * - 42
     - The bias mirror's sum diode and its copies are drawn in 2 µm fingers, which carry about 1.8
       times the current per µm of XSP's 18 µm fingers, so on the extraction Icp and irep run about
       1.75 times their design values against the ring.
     - high
     - Every mirror device drawn in the finger width of the device it feeds, and the schematic
       written finger by finger as drawn.
     - Belongs to the drawn oscillator's work (pending row osc-layout). Open.
   * - 43
     - The band counter's registered carry fed an 8-bit increment, 2.81 ns against 1.80 ns at
       510 MHz at ss_100C_1v60, while cnt_clk reaches 525 MHz on ss_hot's top band and 831 MHz on
       ff_cold's.
     - medium
     - The count is six 2-bit segments, each stepped by the registered carry of the one below, with
       busy held until the last carry has landed. The resolution is unchanged.
     - ``make counter-timing`` (Yosys and OpenSTA, ideal clock, no placement): +0.166 ns at 525 MHz
       at ss_100C_1v60 and +0.688 ns at 831 MHz at ff_n40C_1v95, against -0.610 ns for the old
       counter; the logic bench's case count_top_rate_ff_cold reads every window's count exactly
       at 831 MHz. The flow's constraints are still to come (pending row
       seiq:spec:logic_setup_slack). Met for the counter.
   * - 44
     - The model's drift term at ff_cold came from -40, -20 and 0 °C, and its curvature carried to
       125 °C moved the band 21.2% where the circuit moves 3.94%, so temperature_ramp_ff_cold lost
       lock at 62.5 °C.
     - medium
     - The drift term is the parabola through the held band at -40 °C, the corner's temperature
       (42.5 °C where the corner sits at an end) and 125 °C, at the corner's process and supply.
     - ``make model-fit``'s command at three corners (22 December): the held band moves 1.87, 0.88
       and 3.80% over the range at tt, ss_hot and ff_cold, and the three temperature ramps of the
       logic bench pass. Met.
   * - 45
     - CI took 3130 s and 21,038 CPU s on an 8-core machine, and the extraction, standby, the flow
       and two faults are still to come.
     - high
     - CI at most 200 CPU minutes on the schematic, every row, corner, sample and check kept.
     - CI prints its CPU time (2928 s and 20,106 CPU s at 3e787d8 on 23 December). The cut itself is the next piece of work (pending row
       model-time). Open.

Findings of the project's own runs after the third cut
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 46
     - With the kit cells extracted, the lock detector's window read 350 and 360 ps at ss_hot.
     - high
     - An arbiter sets the window: replica-delayed first edge against the second edge.
     - Rows lockdet_window_up and _dn: 260/250, 280/270 and 260/260 ps (up/dn leading). Met.
   * - 47
     - README called cold start and calibration met at every corner, but the drawn oscillator fails
       them at tt and ff_cold; the agreement row named the wrong run.
     - medium
     - README and pending rows say so; the agreement row names the settling run.
     - Documents only. Open on the drawn oscillator.
