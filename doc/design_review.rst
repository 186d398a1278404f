Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst
corner with real loads. The first table holds the faults found then, the second the cases of a later
reading of the plan. Each row gives the failing case, its severity, the fix taken into the design and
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
       1259 MHz at ff_cold, overlaps at least 52% (schematic), met. The vlow/vhigh search and a
       logic case that needs code 31 come with the logic (pending).
   * - 2
     - A five-step binary search ends next to the crossing, up to a step plus a count away, and on a
       middle code no error is ever raised.
     - high
     - Count the neighbour across the target and keep the nearer, band_err from the final count and
       after 5 µs without lock, vctrl window comparator (0.55 and 1.25 V) restarts the search.
     - The comparator is in ``cp`` (thresholds checked in the pump's block run). The search and
       band_err belong to the logic, which is not built yet (pending). The loop bench's own band pick
       follows the same rule.
   * - 3
     - First-order RC averages ripple 12.5 to 25 mV at the one sampling point, worth 1.6 to 1.9% of
       duty error, and a longer time constant pushes cold start past 30 µs.
     - high
     - Two RC sections of 10 to 15 ns per average, chopped comparator, sign-sign steps of 8, 4, 2, 1
       then dither.
     - ``make qed-ripple``: ripple at the sampling edge in every mode at tt is at most 0.32 mV
       (schematic), met. The one-LSB duty case is a listed miss (the detector's own 0.09% duty offset
       at tt is close to the half-LSB test signal). The cal rows and
       the cold-start row need the logic and the model (pending).
   * - 4
     - Spacing at ss_hot has a 2.7° floor, XOR input asymmetry enters the spacing directly, and one
       spacing code cannot correct Q/Qb and I/Ib skew.
     - high
     - Three delay codes and four duty codes, three XOR balances, XOR inputs ordered so the asymmetry
       cancels, delay LSB ≤ 0.5°, equal loads on all four phases.
     - ``make qed-ripple`` with the XOR inputs in both orders at tt: avg_p − avg_n in the
       spacing modes is 0.03 to 0.12 mV in either order for exact quadrature (schematic), met. The
       cal bench is not built
       yet (pending).
   * - 5
     - A lock window from a fixed bias follows the free-running spread (154 to 377 ps), so the flag
       rises with more than 300 ps of error at ss_hot and chatters at ff_cold.
     - medium
     - Window from a replica ring stage on irep plus a short fixed delay, about 250 ps.
     - ``make lockdet-sweep``: threshold over 100 to 400 ps of up/dn skew at three corners, with irep
       from the oscillator at the band nearest 600 MHz: 280, 250 and 310 ps at tt, ss_hot and ff_cold
       (schematic). ff_cold misses the 300 ps bound by 10 ps since the oscillator was resized, so the
       case is open and listed in ``signoff/pending``.
   * - 6
     - Icp from the beta multiplier goes as 1/(µCox·R²), so damping spans 0.83 to 1.24 with
       temperature and peaking reaches 2.2 dB at ff_cold with C2 = C1/20.
     - medium
     - Icp as a voltage across a res_high_po of the filter's type, C2 ≤ C1/40 with parasitics.
     - ``make icp-temp``: Icp·R moves by 0.03% or less from -40 to 125 °C at each corner, and by
       10% over the corners with the supply (schematic). The damping and peaking rows
       need the model (pending). The oscillator's gain near lock is 122 to 184 MHz/V over the
       corners (fit runs of ``make loop-two-run``, schematic), about twice the loop's design value and
       ±20%, and the transistor step at tt fits ζ = 2.0 (``make loop-step``, schematic): open and
       listed (kv-local).
   * - 7
     - With the logic clocked from the reference, a lost reference leaves no clock: ref_lost is never
       set, and a loss in lock drags vctrl down at about 5 V/µs.
     - medium
     - refdet in the always-on bias raises ref_lost about 100 ns after the last edge, the pump is
       switched off, enable and stby are level pins.
     - refdet delay in the bias block run (``make icp-temp``): 107, 108 and 98 ns (schematic). The
       logic cases are not built yet (pending).
   * - 8
     - CI would take about 75 minutes: the whole calibration on transistors 24 times, and the block
       characterisation repeated in the model and loop benches.
     - medium
     - Short cal runs with the last decisions on transistors, a CPU budget for every bench, timed runs
       recorded, the two-run scheme ready for a slow loop corner.
     - Timed runs in ``doc/runs/timing.txt``. CI prints its wall time. The whole transistor loop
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
     - Logic and cal bench not built yet (pending, rule kept in the pending row).
   * - 11
     - The crossed four-stage ring has a stable common-mode DC state, and nothing defined the node
       levels while en is low.
     - high
     - While en is low each stage's two outputs are forced to opposite levels.
     - ``make osc-start``: start through en without initial conditions and from the common-mode state
       at every corner. At tt, ss_hot and ff_cold the ring starts in every case (codes 0 and 31, from
       en and from the common-mode state, within 18 ns, at the band's frequency, with Q at 89.3 to
       91.0°; schematic), met.
   * - 12
     - A band that drifts out of reach during standby ends in band_err rather than a new search.
     - medium
     - A failed lock from a held code, or a loss with vlow or vhigh asserted, runs the search once
       before band_err is set.
     - Logic not built yet (pending, with a cocotb case of drift during standby).
   * - 13
     - A reference loss during the search or calibration leaves wrong codes in use.
     - medium
     - Search-done and calibration-done flags, and an unfinished search or calibration restarts after
       a loss or standby.
     - Logic not built yet (pending).
   * - 14
     - Chopping on alternate decisions leaves a dead zone of about the offset, worth 0.75% of duty and
       more than 3° of spacing with a 10 mV offset.
     - medium
     - Null the comparator's offset once with both inputs on vmid before the trim searches, then stop
       chopping.
     - Logic not built yet (pending). The comparator's offset sigma is 3.4 to 3.8 mV from 8
       samples at tt (``make sacmp-runs``).
   * - 15
     - At ff_cold the band step is larger than at tt, so the worst residual after the search needs
       more fine range than lies inside the vlow and vhigh thresholds.
     - medium
     - Thresholds at the ends of the fine range, and the ff_cold step limited so that the worst
       residual plus the drift allowance stays inside them.
     - Open and listed (band-residual). In open-loop runs of the whole deck at ff_cold the step near
       600 MHz is about 29 MHz (4.8%), so the worst residual of about 3.2% needs 0.21 V of vctrl. It fits
       inside vlow and vhigh (0.571 and 1.326 V at ff_cold, because the thresholds follow vdd) but
       leaves about 2.4% for drift against the plan's 2.6%.
