Crossed corners
===============

The locked corners move process, supply, temperature and the passives together (tt at 1.8 V and
27 C, slow at ss, 1.5 V, -20 C with high resistors and capacitors, fast at ff, 1.98 V, 85 C with
low ones). The crossed corners below pull them apart. They are defined in
``tests/cases/crossed.toml``, which is not under ``signoff/``, so CI does not run them. Every run
here was made once, outside CI, with ``signoff sim`` on the schematic (estimated wire loads, no
layout) on 2026-12-20. The runs up to the section "Rerun with the fixes in the cells" were made
from the work tree after commit c120566, before the fixes; two crossings that failed there are
now rows of ``signoff/crossed.toml``, which CI does run.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_1v5_hot
     - ff
     - 1.5 V
     - 85 C
     - typical
   * - ss_1v98_cold
     - ss
     - 1.98 V
     - -20 C
     - typical
   * - sf_1v5_cold, sf_1v5_hot
     - sf
     - 1.5 V
     - -20 C, 85 C
     - typical
   * - fs_1v5_cold, fs_1v5_hot
     - fs
     - 1.5 V
     - -20 C, 85 C
     - typical
   * - ss_lowrc
     - ss
     - 1.5 V
     - -20 C
     - low
   * - ff_highrc
     - ff
     - 1.98 V
     - 85 C
     - high

Note that in the kit's models fs has the slow nfet and the fast pfet (nfet threshold +27 mV and
mobility -5%, pfet mobility +10%), and sf the reverse. So fs is the corner where the level
shifter's LVT input is weakest against its pfet limiter.

Each run is named by its command below. Every command also carried ``-j 1 --out
build/crossed/BENCH_CORNER``, one run folder per run. ``make crossed`` runs the same benches
again.

Core and readout
----------------

The startup bench ramps the supply with rst_n low, releases it at 3 us and counts the rings that
run between 3 and 9 MHz. Its gate offset is taken at 2.99 us, before the release.

.. list-table:: startup
   :header-rows: 1

   * - Command
     - Rings running
     - Ring at rest (MHz)
     - Extension cleared
     - Gate offset (mV)
     - Result
   * - ``signoff sim tests/cases/crossed.toml startup --corner ff_1v5_hot``
     - 2
     - 6.12
     - 1
     - -0.01
     - pass
   * - ``signoff sim tests/cases/crossed.toml startup --corner ss_1v98_cold``
     - 2
     - 4.96
     - 1
     - 0.00
     - pass
   * - ``signoff sim tests/cases/crossed.toml startup --corner sf_1v5_cold``
     - 2
     - 4.09
     - 1
     - 0.00
     - pass
   * - ``signoff sim tests/cases/crossed.toml startup --corner sf_1v5_hot``
     - 2
     - 5.42
     - 1
     - 0.00
     - pass
   * - ``signoff sim tests/cases/crossed.toml startup --corner fs_1v5_cold``
     - 2
     - 6.07
     - 1
     - -0.04
     - pass
   * - ``signoff sim tests/cases/crossed.toml startup --corner fs_1v5_hot``
     - 2
     - 5.29
     - 1
     - -1.11
     - pass
   * - ``signoff sim tests/cases/crossed.toml startup --corner ss_lowrc``
     - 2
     - 4.82
     - 1
     - 0.00
     - pass
   * - ``signoff sim tests/cases/crossed.toml startup --corner ff_highrc``
     - 2
     - 6.22
     - 1
     - -0.02
     - pass

The curve bench steps the input over +-250 mV at the pins after the release and takes HD3 at
-6 dBFS from the transfer curve. Its gate offset is taken at 3.49 us, after the release.

.. list-table:: curve
   :header-rows: 1

   * - Command
     - Gate offset (mV)
     - Kvco (MHz/V)
     - Swing (% of rest)
     - HD3 (dBc)
     - Result
   * - ``signoff sim tests/cases/crossed.toml curve --corner ff_1v5_hot``
     - -0.33
     - 12.4
     - 24.9
     - -77.0
     - pass
   * - ``signoff sim tests/cases/crossed.toml curve --corner ss_1v98_cold``
     - -0.17
     - 13.6
     - 34.8
     - -68.7
     - pass
   * - ``signoff sim tests/cases/crossed.toml curve --corner sf_1v5_cold``
     - -0.14
     - 12.2
     - 37.7
     - -92.0
     - pass
   * - ``signoff sim tests/cases/crossed.toml curve --corner sf_1v5_hot``
     - -0.26
     - 12.2
     - 28.2
     - -72.5
     - pass
   * - ``signoff sim tests/cases/crossed.toml curve --corner fs_1v5_cold``
     - -0.28
     - 14.3
     - 29.3
     - -64.2
     - pass
   * - ``signoff sim tests/cases/crossed.toml curve --corner fs_1v5_hot``
     - -2.47
     - not printed
     - not printed
     - not printed
     - fail (gate check)
   * - ``signoff sim tests/cases/crossed.toml curve --corner ss_lowrc``
     - -0.08
     - 15.2
     - 39.3
     - -65.0
     - pass
   * - ``signoff sim tests/cases/crossed.toml curve --corner ff_highrc``
     - -0.70
     - 11.3
     - 22.7
     - -80.1
     - pass

Every HD3 figure meets the specification's -60 dBc. The stretch of -70 dBc is missed at
fs_1v5_cold, ss_lowrc and ss_1v98_cold. The curve post script times each step from the first to
the last ring step in its window, which is not a whole number of cycles, and this is worth about
0.2% on a single point. Timed over whole cycles, sf_1v5_cold reads -73.1 dBc in place of -92.0,
while fs_1v5_cold and ff_1v5_hot move by less than 0.6 dB. Figures below about -70 dBc are
therefore not resolved by the bench.

Clock generator and samplers
----------------------------

The code_hold bench chooses the delay-line code at 1.8 V and 27 C of the corner's process and
then keeps it at 1.5 and 1.98 V and at -20 and 85 C. The corner's own supply and temperature do
not enter, so one run per process covers both temperatures at 1.5 V. The clock generator holds
no kit resistor or capacitor, and the resistor and capacitor corners change no parameter of the
1.8 V nfet and pfet models, so code_hold at ff_1v5_hot, ff_highrc, ss_1v98_cold and ss_lowrc would
be the same decks that CI runs at fast and slow. Those four were not run again. The code_search
run is the channel bench's code search alone, at the corner's own supply and temperature.

.. list-table:: code_hold and code_search
   :header-rows: 1

   * - Command
     - Search
     - Code
     - Edge errors
     - Shortest pulse (ns)
     - Result
   * - ``signoff sim tests/cases/crossed.toml code_hold --corner sf_1v5_cold``
     - 3, 5, 6 fail; 7, 9, 15, 31 pass
     - 9
     - 0
     - 15.68 (at 1.5 V, 85 C)
     - pass
   * - ``signoff sim tests/cases/crossed.toml code_hold --corner fs_1v5_cold``
     - 3, 5 fail; 6, 7, 8, 15 pass
     - 8
     - 0
     - 16.18 (at 1.5 V, 85 C)
     - pass
   * - ``signoff sim tests/cases/crossed.toml code_search --corner sf_1v5_cold``
     - 3, 5, 6 fail; 7, 9, 15, 31 pass
     - 9
     - none (8 per period)
     - 16.59
     - pass

At sf_1v5_cold the search also printed tau = 17.8 ns and a largest gap between rising clk_ss edges
of 56.5 ns. code_hold judges only edge counts and pulse widths at the extremes and does not look
at the late flag there. The code_search run shows that code 9 also passes the late flag at
sf_1v5_cold.

Checks outside the benches
--------------------------

Three things that the short benches do not show were looked at with small decks of our own on the
same models, run directly in ngspice (they are not in the project):

- The level shifters at full scale. The curve deck was cut after its first step (-250 mV, ring n
  at its lowest current) and saved every level-shifter output, at ff_1v5_hot, sf_1v5_hot,
  fs_1v5_cold and fs_1v5_hot. A slow ramp on one level shifter gave its trip point at every
  crossing.
- The samplers, with a clk_ss made by the tree's clkbuf_2 loaded by twelve samplers, and data
  from an XOR2 moved in steps around the clock edge, at all eight crossings.
- The input bias around the release at fs_1v5_hot and ff_1v5_hot.

.. list-table:: Level-shifter trip point against the ring's high level
   :header-rows: 1

   * - Crossing
     - Trip point (V)
     - Ring high level at full scale (V)
     - Margin (mV)
   * - ff_1v5_hot
     - 0.306
     - 0.451
     - 145
   * - ss_1v98_cold
     - 0.598
     - 0.686
     - 88
   * - sf_1v5_cold
     - 0.454
     - 0.724
     - 270
   * - sf_1v5_hot
     - 0.356
     - 0.561
     - 205
   * - fs_1v5_cold
     - 0.578
     - 0.560
     - -18
   * - fs_1v5_hot
     - 0.440
     - 0.479
     - 39
   * - ss_lowrc
     - 0.569
     - 0.680
     - 111
   * - ff_highrc
     - 0.296
     - 0.456
     - 160

At every crossing the samplers captured every edge with the data at least 0.47 ns ahead of the
clock. With the data 0.03 to 0.35 ns behind the clock they held the old value, except at ss,
1.5 V, -20 C, where data 0.13 ns behind was taken wrongly on half the edges. The window in which a
sampler can go either way is therefore under 0.6 ns wide. Clock to output was 0.16 to 0.60 ns
outside that window and up to 2.5 ns at its edge (sf_1v5_cold).

Failures
--------

Level shifters of the slow ring stop at fs_1v5_cold
   At fs, 1.5 V, -20 C and -250 mV at the pins, ring n's nodes reach only 0.560 V, and none of its
   eight level shifters switches (x stays between 1.10 and 1.51 V, xb below 0.04 V). The
   shifter's trip point there is 0.578 V. At a = 0.56 V the LVT input (XMN_INPUT, W = 8 um,
   L = 0.15 um) sinks 2.58 uA against 2.51 uA from the limiter (XMP_LIMIT, W = 0.42 um, L = 2 um,
   gate at vss) and the latch pfet above it, so x never falls. The same happens to ring p at
   +250 mV. At zero input the margin is 10 mV and the delay from ring crossing to output is
   34 to 36 ns (more than three ring steps), and at fs_1v5_hot, full scale, it is 31 ns. No bench flagged
   this, because startup runs at zero input and curve saved no level-shifter output. The channel
   bench would see it as lost cycles.

   We propose to lower the trip point by about 80 mV at fs, -20 C. On a copy of the cell the
   trip point at fs_1v5_cold was 0.555 V with the limiter at L = 4 um, 0.517 V at L = 6 um with
   the input at W = 16 um, and 0.495 V at L = 8 um with W = 24 um (0.389 V at tt, 0.195 V at ff,
   1.98 V, 85 C). The weaker pull-up slows the rising edge of x and the wider input loads the
   ring, so the level-shifter delays and the ring's rest frequency must be run again. A limiter
   biased from a mirrored reference, in place of a gate at vss, would keep the pull-up current
   from growing with a fast pfet at cold, and is the other way we see.

Gate offset after the release at fs_1v5_hot
   The curve bench reads -2.47 mV on both gates at 3.49 us against its 2 mV check, so its post
   script fails and prints no curve figures. The offset is common to both gates. In reset the
   gates follow vcm (0.831 V) through the reset switches XM10 and XM13 (nfet_01v8_lvt,
   0.42 um / 0.15 um), whose gate drive at 1.5 V is only 1.5 - 0.83 = 0.67 V. At fs, 85 C each
   switch carries 6.9 nA with 1.10 mV across it at 2.99 us, about 160 kOhm (12 kOhm at
   ff_1v5_hot), while vcm is still rising by about 2.5 mV/us. vcm is fed by the replica XM5 over
   its res_high_po chain of about 48 kOhm and has an output resistance near 90 kOhm, so the 13.7 nA that
   the switches draw holds it 1.3 mV low. At the release this load goes away, vcm steps from
   0.8309 V to 0.8322 V and the gates stay at 0.8297 V. The startup bench measures at 2.99 us,
   before the release, and so reads only -1.11 mV.

   We propose to make the reset switches strong at a high vcm and a 1.5 V supply. A pfet in
   parallel with each nfet (its well on vcm, as for the other devices on the gates), or nfets of
   about 2 um with the dummy XM16 scaled to match, should bring each switch below about 30 kOhm.
   This was not simulated. Part of the offset is vcm's own settling through about 90 kOhm, so if
   the stronger switches leave the curve bench above 2 mV, a later release in the benches is the
   fallback.

Fixes
-----

Both fixes below were first simulated on a copy of the cells, outside CI, with ``signoff sim`` on
the schematic and small decks of our own, and the figures in this section up to the rerun come
from those runs. They are now in the cells.

The level shifter's limiter takes its gate from the cell's own input (a for the pull-up of x, ab
for that of xb) in place of vss, with L = 1 um (W = 0.42 um), and the LVT inputs grow from
W = 8 um to 24 um. The pull-up then fades as its input rises, which lowers the trip point, and is
at full strength when the input is low, so the rising edge of the output stays fast. Each reset
switch on the gates gets a minimum pfet_01v8 beside it (gate on rst_n, source and body on vcm),
which carries the high vcm at 1.5 V and 85 C where the nfet has only 0.67 V of drive. The nfets
and their dummy stay as they are.

.. list-table:: Level-shifter trip point and margin to the ring's high level at full scale
   :header-rows: 1

   * - Corner
     - Trip point now (V)
     - Trip point with the fix (V)
     - Margin now (mV)
     - Margin with the fix (mV)
   * - tt
     - 0.484
     - 0.430
     - 69
     - 123
   * - slow
     - 0.569
     - 0.463
     - 117
     - 222
   * - fast
     - 0.296
     - 0.271
     - 155
     - 180
   * - fs_1v5_cold
     - 0.578
     - 0.477
     - -18
     - 83
   * - fs_1v5_hot
     - 0.440
     - 0.394
     - 39
     - 84
   * - ss_1v98_cold
     - 0.598
     - 0.535
     - 88
     - 151

With the fix, every other crossing has at least 179 mV. The delay from ring crossing to output
falls at rest (tt 9.6 to 7.8 ns for the rising output, fs_1v5_cold 34 to 7.5 ns), and the
level shifters of the slower ring switch at fs_1v5_cold and full scale (11.2 and 17.0 ns). The
wider input loads the ring, so its rest frequency falls by 4.5% (tt 6.055 to 5.779 MHz, slow
4.80 to 4.59 MHz, fast 6.24 to 5.97 MHz) and Kvco by 3.8% at tt. Power at tt falls from 227.8 to
223.6 uW.

The gate offset after the release (curve bench) becomes -0.38 mV at fs_1v5_hot and stays within
0.40 mV at every other corner and crossing, with a step of at most 0.14 mV at the release. The
extra diffusion lowers each gate's resistance to vcm at ff, 85 C from 7.1e10 to 4.9e10 Ohm
(.ac at 1 mHz), which raises the bias noise that the model will take in.

HD3 with the fix stays within 1 dB at tt, slow and fast (-73.5, -69.8, -73.3 dBc). At
sf_1v5_cold the curve bench prints -56.5 dBc, but timed over whole cycles the same run gives
-84.1 dBc. The ring runs at 3.9 MHz there, so each step of the curve bench holds fewer than four
cycles and the bench's step timing dominates. The curve bench must count whole cycles before
that crossing can be trusted.

Rerun with the fixes in the cells
---------------------------------

The curve bench was run again at all eight crossings with both fixes in the cells
(``signoff sim tests/cases/crossed.toml curve --corner`` with the eight names, ``-j 3 --out
build/runs/crossed_curve``, schematic). Its post script now times each step over whole ring
cycles and counts the ring crossings that no level-shifter output follows within 100 ns.

.. list-table:: curve with the fixes
   :header-rows: 1

   * - Crossing
     - Gate offset (mV)
     - Ring at rest (MHz)
     - Kvco (MHz/V)
     - Lost level-shifter crossings
     - HD3 (dBc)
   * - ff_1v5_hot
     - -0.18
     - 5.89
     - 12.0
     - 0
     - -76.4
   * - ss_1v98_cold
     - -0.03
     - 4.71
     - 13.0
     - 0
     - -68.5
   * - sf_1v5_cold
     - -0.05
     - 3.89
     - 11.6
     - 0
     - -84.1
   * - sf_1v5_hot
     - -0.16
     - 5.18
     - 11.8
     - 0
     - -72.7
   * - fs_1v5_cold
     - -0.17
     - 5.82
     - 14.0
     - 0
     - -79.7
   * - fs_1v5_hot
     - -0.38
     - 5.08
     - 11.0
     - 0
     - -73.8
   * - ss_lowrc
     - 0.03
     - 4.61
     - 14.6
     - 0
     - -64.9
   * - ff_highrc
     - -0.40
     - 5.95
     - 10.9
     - 0
     - -79.9

Every crossing now passes the gate check and meets the -60 dBc HD3 limit; the -70 dBc stretch is
missed at ss_1v98_cold and ss_lowrc. The two crossings that failed are kept as rows in
``signoff/crossed.toml``, which CI runs: the curve bench at fs_1v5_cold and fs_1v5_hot, with no
lost level-shifter crossing and HD3 at most -60 dBc, and the bench's own 2 mV gate check.

Not run
-------

The noise, power, mismatch and channel benches were not run at any crossing, and startup and
code_hold were not run again with the fixes. code_hold was not
run at ff_1v5_hot, ff_highrc, ss_1v98_cold and ss_lowrc (see above), and code_search only at
sf_1v5_cold. The sampler's function is judged above by our own deck alone.

On the drawn core
-----------------

Every run above simulated the core's schematic. Since then ``tests/cases/crossed.toml`` and
``signoff/crossed.toml`` take the drawn core's merged extraction, as the locked corners do, and
the crossings above were not run again on it except the two rows that CI runs. In the local
``.ci/run`` of revision ec1065a they read:

.. list-table:: Curve bench on the extracted core
   :header-rows: 1

   * - Crossing
     - Lost level-shifter crossings
     - HD3 (dBc)
     - Gate offset (mV)
     - Unit headroom (mV)
     - Closest readout transitions (ns)
   * - fs_1v5_cold
     - 0
     - -78.18
     - -0.03
     - 282.9
     - 4.18
   * - fs_1v5_hot
     - 0
     - -73.29
     - -0.42
     - 311.2
     - 5.81

