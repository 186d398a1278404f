Kit tables
==========

Every block is sized from sweeps of the kit's core devices, so a size in a cell
can be traced to a figure in ``tables/``. The tables are written by
``python3 -m seiq.tables`` (``make tables``), which runs one gm/ID deck and one
inverter deck in ngspice at each corner (tt, ss_hot and ff_cold) and takes about
15 s in all. Every figure on this page comes from that run on the kit's
schematic-level device models, with no layout and no extracted parasitics.
The generated files must not be edited by hand.

The reading functions live in ``seiq.tables``: ``load_gmid(corner, device,
length)`` and ``lookup(rows, gm_id, column)`` for the devices, and
``load_inverter(corner)`` and ``inverter_delay(rows, size, load_ff)`` for the
inverters. Both interpolate linearly between table rows. A gm/ID, size or load
outside the table raises ``ValueError`` instead of being extrapolated, and so do
a missing file or column, an unparsed line and a NaN.

Devices
-------

The sweep covers ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` at
W = 5 um (one finger) and L = 0.15, 0.3, 0.5 and 1 um. The drain sits at half
the corner's supply, source and bulk are tied, and the gate is swept from 0 to
the supply in 2 mV steps. Each operating point gives ID, gm, gds and the gate
capacitance, and fT is gm / (2 pi Cgg), where Cgg is the model's intrinsic gate
capacitance plus its three overlap capacitances. The rows are resampled onto
integer gm/ID from 3 to 25. Columns are ``device``, ``l_um``, ``gm_id``, ``vgs``
(magnitude), ``id_ua``, ``id_w_ua_um``, ``gm_gds``, ``ft_ghz`` and
``cgg_w_ff_um``.

A table keeps the branch from full gate drive down to the first maximum of
gm/ID, and drops rows below 1 nA/um, where leakage sets the current. Note that
the kit's pfet has a hump in weak inversion (gm/ID falls, rises again and then
falls with gate drive), so its tables stop early. At L = 0.15 um the pfet
reaches gm/ID 15 at tt, 11 at ss_hot and 19 at ff_cold, and at ff_cold every
pfet length stops at 20 or 21. At 125 C the weak-inversion limit is lower for
both devices (nfet 18 at L = 0.15 um and 20 above). A designer who needs a pfet
beyond its table must simulate that bias point directly.

The figures used most often are below. The entry n/a marks a gm/ID beyond
the table.

.. table:: tt (1.8 V, 27 C)

   ========= ====== ===== ============ ====== ========
   device    L (um) gm/ID ID/W (uA/um) gm/gds fT (GHz)
   ========= ====== ===== ============ ====== ========
   nfet_01v8 0.15   8     43.6         17.9   43.6
   nfet_01v8 0.15   12    18           20.8   27.9
   nfet_01v8 0.15   16    5.97         22.4   12.8
   nfet_01v8 0.5    8     14           93.2   5.49
   nfet_01v8 0.5    12    5.77         119    3.53
   nfet_01v8 0.5    16    2.35         133    2.01
   pfet_01v8 0.15   8     9.25         8.61   10.9
   pfet_01v8 0.15   12    2.83         8.73   5.29
   pfet_01v8 0.15   16    n/a          n/a    n/a
   pfet_01v8 0.5    8     3.81         92.5   1.69
   pfet_01v8 0.5    12    1.34         121    0.966
   pfet_01v8 0.5    16    0.348        139    0.38
   ========= ====== ===== ============ ====== ========

.. table:: ss_hot (1.71 V, 125 C)

   ========= ====== ===== ============ ====== ========
   device    L (um) gm/ID ID/W (uA/um) gm/gds fT (GHz)
   ========= ====== ===== ============ ====== ========
   nfet_01v8 0.15   8     33.1         28.2   34
   nfet_01v8 0.15   12    10.2         29.8   16.3
   nfet_01v8 0.15   16    0.639        24.1   1.52
   nfet_01v8 0.5    8     9.49         92.2   3.88
   nfet_01v8 0.5    12    3.36         120    2.17
   nfet_01v8 0.5    16    0.776        129    0.73
   pfet_01v8 0.15   8     5.78         12.1   7.25
   pfet_01v8 0.15   12    n/a          n/a    n/a
   pfet_01v8 0.15   16    n/a          n/a    n/a
   pfet_01v8 0.5    8     2.62         92.8   1.26
   pfet_01v8 0.5    12    0.625        124    0.519
   pfet_01v8 0.5    16    0.0292       142    0.0449
   ========= ====== ===== ============ ====== ========

.. table:: ff_cold (1.89 V, -40 C)

   ========= ====== ===== ============ ====== ========
   device    L (um) gm/ID ID/W (uA/um) gm/gds fT (GHz)
   ========= ====== ===== ============ ====== ========
   nfet_01v8 0.15   8     62.2         9.77   61.1
   nfet_01v8 0.15   12    32.3         13.4   48.9
   nfet_01v8 0.15   16    16.5         17.1   34.2
   nfet_01v8 0.5    8     20.2         94.3   7.66
   nfet_01v8 0.5    12    8.84         118    5.16
   nfet_01v8 0.5    16    4.09         131    3.28
   pfet_01v8 0.15   8     12.3         5.9    13.8
   pfet_01v8 0.15   12    4.73         5.83   8.26
   pfet_01v8 0.15   16    1.82         5.77   4.41
   pfet_01v8 0.5    8     5.11         91.1   2.16
   pfet_01v8 0.5    12    2.09         117    1.39
   pfet_01v8 0.5    16    0.916        135    0.86
   ========= ====== ===== ============ ====== ========

Inverters
---------

The unit inverter is an nfet of W = 0.65 um and a pfet of W = 1.3 um, both at
L = 0.15 um. Sizes 1, 2, 4 and 8 widen both devices by that factor (one finger)
and drive 2, 5, 10, 20 and 50 fF. The input edge is real: each inverter under
test is driven by an inverter of the same size, which in turn sees a 50 ps
ramp. Delays are taken at half the supply from the input of the inverter under
test to its output, rise and fall as the output edge, and transitions are
10-90% of the output. The table columns are ``size``, ``load_ff``, ``rise_ps``,
``fall_ps``, ``rise_tran_ps`` and ``fall_tran_ps``.

The unit inverter's gate capacitance is about 2.4 fF at tt (``cgg_w_ff_um`` at
L = 0.15 um and full drive, without the Miller charge of a switching gate), so
the 5 and 20 fF rows bracket a fanout of four.

.. table:: Unit inverter

   ======= ========= ========= ========= ================ ================
   corner  load (fF) rise (ps) fall (ps) rise 10-90 (ps)  fall 10-90 (ps)
   ======= ========= ========= ========= ================ ================
   tt      5         38.0      36.5      59.7             41.8
   tt      20        101.6     85.7      196.8            130.7
   ss_hot  5         46.3      51.5      71.1             61.2
   ss_hot  20        117.6     121.7     226.4            193.2
   ff_cold 5         33.2      26.4      52.9             30.5
   ff_cold 20        93.2      62.3      179.1            93.6
   ======= ========= ========= ========= ================ ================
