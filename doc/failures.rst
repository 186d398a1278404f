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
