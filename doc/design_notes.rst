Design notes
============

Failures met while the channel was designed, each with its cause and the fix. Figures come from
schematic simulations in ngspice at the corner named, except under "Drawn core in the benches",
where they come from the core's C-only extraction.

Transconductor and bias
-----------------------

vcm near 0 V at the slow corner
   The standard pfet's threshold is about 1.1 V at ss, -20 C, which left the replica and the input
   pair no gate headroom. The input units and the replica are pfet_01v8_lvt.

Offset on the gates at ff, 85 C
   An off switch or pseudo-resistor whose junction is reverse biased leaks about 0.3 pA at the fast
   corner, tens of mV across 1e11 Ohm. Every device that touches a gate now sits in a well (or an
   isolated pwell) tied to vcm, so its junctions see no bias.

LVT pseudo-resistor too leaky
   An LVT pseudo-resistor measured 7e8 Ohm at the fast corner from channel leakage. The
   pseudo-resistors are standard-threshold pfets.

Pseudo-resistance short of 3e11 Ohm at ff, 85 C
   One minimum diffusion at zero bias is already about 1.5e11 Ohm in the kit's model at 85 C, and
   each gate carries two of them. The bias reaches 8.3e10 Ohm at the fast corner. The noise it
   implies is an input of the model, which carries it (see "Noise of the high-ohmic bias at the
   fast corner" below).

Slow settling under reset at the slow corner
   vcm is only 0.45 V at ss, -20 C, so a pfet reset switch is subthreshold there, and the 4 uA
   replica cannot discharge gates that start high. The switches are now nfet_01v8_lvt in a pwell
   on vcm, driven by an active-high copy of the reset, and a pull-down on vcm that acts only while
   rst_n is low and vcm sits more than 40 mV above its rest. Settling now takes 1.0 to 2.0 us from
   the start of a 1 us supply ramp.

Step on the gates at reset release
   The switches' channel charge gave a 1 to 2 mV common-mode step at release at the fast corner,
   against the benches' 2 mV gate check. A dummy nfet of 1.5 switch widths on the opposite phase
   cancels it to about 0.1 mV. The vcm sense load also stays on after release, because switching
   it off kicked vcm by 8 mV through the sense pfet's gate.

Decoupling capacitor slows vcm
   With 300 um2 of MOS capacitance on vcm, vcm was still drifting 0.7 mV after release at tt. The
   inputs already hold 3.9 pF, so the decoupling is 30 um2 (about 0.3 pF).

Gates lag vcm at fs, 1.5 V, 85 C
   At the highest vcm (0.83 V) the nfet reset switches have only 0.67 V of drive, about 160 kOhm
   each, and the curve bench read -2.47 mV on both gates after the release. Each reset switch now
   has a minimum pfet_01v8 beside it (gate on rst_n, well on vcm), and the offset is -0.38 mV
   there (curve bench on the schematic, crossed-corner rerun and the local CI run of b19d84f).
   The crossing is kept as a row in ``signoff/crossed.toml``.

Ring, level shifter and encoder
-------------------------------

Ring at 92 MHz
   A first ring of L = 0.5 um devices switched far too little charge. The stage devices are now
   L = 1.4 um, 22 um (nfet) and 44 um (pfet), which gives 6.0 MHz at 40 uA with the top node near
   0.58 V at tt.

Level shifter stuck at the fast corner
   At ff, 85 C the ring top is only 0.44 V. The LVT input gave 0.9 uA/um against 17 uA from a plain
   pfet load, so the latch never flipped. The inputs are 8 um wide and each pull-up is capped by a
   long limiter pfet with its gate at vss.

Level shifters stopped at fs, 1.5 V, -20 C
   With the slow nfet and the fast pfet at the lowest supply, the slower ring's high level at
   full scale (0.560 V) sat under the level shifter's trip point (0.578 V), and all eight of its
   level shifters stopped. No bench looked at their outputs. The limiter pfet now takes its gate
   from the cell's own input (L = 1 um), so its pull-up fades as the input rises, and the LVT
   input is 24 um wide. In the runs recorded in doc/crossed_corners.rst (schematic) the trip
   point there is 0.477 V, at least 83 mV under the ring's high level at every corner and
   crossing, and the ring's rest frequency fell by 4.5% from the larger load. The curve bench now counts ring crossings that no level-shifter output follows, and
   ``signoff/crossed.toml`` keeps this crossing as a row.

Slow level-shifter fall
   Long latch pfets (L = 6 um) loaded the opposite node and gave fall delays of 21 to 45 ns. The
   latch pfets are minimum size and the limiter is a separate device.

Level-shifter delay of one to two ring steps
   The ring's rising edge is slow, the differential crossing falls at about a third of the swing,
   and the LVT threshold sits near two thirds of it at the slow corner. The delay is 10 to 16 ns
   against a ring step of 9 to 10 ns at tt and slow. It is the same in every stage, so the Gray
   order holds and the readout sees a fixed lag. This is open as a circuit matter. The channel
   bench measures the delay from the ring and level-shifter waveforms of its own run and takes the
   ring's count that much before each sampling edge; it prints the error against the count at the
   edge itself beside it, so the lag stays visible.

Clock generator and sampler
---------------------------

IDAC bias headroom at 1.5 V
   The bp diode sat at 0.2 V at ss, 1.5 V, code 31 with standard-threshold pfets. The bp diode and
   the starving pfets are LVT, 4 um wide.

tau above T/8 at code 0
   Too much gate load per stage gave 45 ns. The starving devices are larger and the slow
   inverter's length is 1.8 um, which gives 31 to 34 ns at code 0.

Unequal rise and fall delay
   Each edge of a buffer went through nfet ramps only on one edge and pfet ramps only on the other,
   so rise and fall differed by 28%. Two inverters follow each starved stage, so every edge passes
   one nfet and one pfet ramp.

Slow setup for a falling d
   Minimum series pfets in the sampler's first stage. They are 0.84 um wide.

Build and benches
-----------------

Wrong port list of delay_line
   xschem took the port order of the top cell from a symbol of the same name in its own device
   library. The project's symbol folder now comes first on the library path.

Bus ports as one comma list
   xschem writes the top cell's bus pins on the commented .subckt line as one comma-separated
   word. The Makefile splits them into separate ports.

Decoder seeded from the reset value
   The first ring decoder seeded its state from the input register's reset value, one edge before
   the first real sample arrived, and every later count was off. The decoder now waits for a valid
   flag from the input register.

Logic through d_cosim ran nothing
   Icarus accepts only plain signals in ``$fstrobe``; with expressions it printed SORRY, ran no
   Verilog, and ngspice went on without a word. The wrapper now logs plain signals, and the
   channel bench fails on a SORRY line or a missing log.

Code search found every code passing
   The clock-only search deck fed the whole 2 uA reference into the IDAC, whose diode gets half of
   it in the channel, so tau was half its real value and no code was late. The search deck feeds
   1 uA.

Gate offsets not measured in the channel run
   ``par()`` in a ``.meas`` makes a node of its own, which the run's ``.save`` list left out. The
   bench measures the gates and vcm as plain node voltages and takes the difference itself.

Kit cells of the hand-written levels missing
   A command bench gets the listed cells and the kit cells inside them, but not the kit cells that
   ``readout.spice`` places itself (the dummy loads). The channel decks include the kit's hd cell
   netlists after the cells, and ngspice keeps the first definition of each.

Channel run too slow
   The whole channel ran at about 4 minutes of CPU per microsecond at reltol 1e-3, because every
   device is evaluated at the union of the clock generator's and the rings' time points. The
   channel run uses reltol 5e-3 and a 2 ns step limit, which was 2.7 times faster on a 2.2 us
   slice (98 s against 265 s). The dummy loads on the level shifters' unused outputs are inv_2
   cells (4 devices) in place of XOR2 cells (10 devices), with about the same input capacitance.
   The step limit is now 0.5 ns, which costs fewer Newton iterations than 2 ns and keeps the
   flip-flops right.

Too few crossings in a mismatch window
   At the slow corner and -full scale a ring runs near 3 MHz, and a 0.7 us window holds two rising
   crossings of one pair, which the frequency script reads as a stopped ring. Frequencies are now
   taken from the steps of all eight pairs, sixteen per cycle.

Input pins over-driven
   The benches assumed a MEMS-to-pin divider of 2 (1 pF against about 1 pF of input); the curve
   bench measured a pin span of 650 mV for a nominal 500 mV, a divider of 1.54. The MEMS sources
   are scaled by 1.54, and the channel bench prints the pin amplitude it reached.

Extension and frame counts after reset
   The code search read the first frames after reset, which still held the reset state and a
   partial period (six edges), and failed every code. It now skips three frames.

Sampler words captured from two different edges
   With the channel run's looser reltol, a clk_ss edge and the sampler outputs that it moves often
   fell on one time point, and the logic in d_cosim captured some words from that edge and some
   from the one before. The decoded advances alternated between 0 and double steps, and the code
   error read 84 LSB on a six-period run. The words now pass a bridge with 1 ns of delay, which
   stands for the hold time that the flow must give the logic against the samplers.

Extension parity wrong at a loose reltol
   With the capture fixed, the run at reltol 5e-3 (and at 2e-3, and with gear integration) still
   decoded 22 steps where the ring moved 6, at one slot of every half period in both rings. The
   same deck at reltol 1e-3 decoded each of those edges as 6. One error per ring cycle that the
   decoder then follows is what an extension toggling on both edges of g3 would give. The Gray
   encoder alone, driven by ideal 1 ns edges, toggled once per g3 rise at reltol 5e-3 (14 of 14),
   so the failure needs the channel's own edges. The cause was the 2 ns step limit: slices with
   a 0.5 ns limit showed the extension flip-flops toggling right at reltol 5e-3 (see "Extension
   flip-flops at loose tolerances" below), and the decoder no longer follows a parity read at
   its toggle.

HD3 misread on a slow ring
   The curve bench timed each DC step from the first to the last ring step in its window, which
   is seldom a whole number of cycles. The steps within a cycle are unevenly spaced, so a part
   cycle is worth about 0.2% on one point, and at sf, 1.5 V, -20 C (3.9 MHz, under four cycles a
   step) the bench printed -92.0 dBc where whole cycles give -73.1 dBc (the same curve run on the
   schematic, read both ways). Ring frequencies are now timed over whole cycles in every bench;
   with both crossed-corner fixes the bench reads -84.1 dBc there (crossed-corner rerun).

Planted fault not rebuilt
   The ring's netlist holds its stage sub-schematic, but the Makefile rule depended on the ring's
   own schematic only, so the patched stage never reached the netlist and the startup fault went
   uncaught in the local CI run. Every netlist now depends on every schematic.

Readout revision
----------------

Extension parity read at its toggle
   The first decoder read one extension flip-flop and, near its toggle point, picked the advance
   nearer to the same slot's advance one master period earlier. A wrong pick stayed alive for tens
   of periods, and the rule could not serve a ring with four times the Kvco. The encoder now has a
   second flip-flop (ext_f) clocked by stage 7's complement, half a ring cycle from ext_r. The
   decoder reads ext_f for b from 4 to 11 and ext_r xor g3 elsewhere, learns the constant between
   the two once after reset, and keeps no history. Each flip-flop clock has its own buf_2 after the
   first buffer of its chain, so the sampler's load stays on g3 and both level-shifter outputs of
   stage 7 see one buf_1 input.

Seed window with no margin
   The decoder's directed cases showed that learning the constant at b 2 to 5 and 10 to 13 is right
   for exactly two steps of flip-flop skew and wrong for three, and a wrong constant is kept until
   the next reset. The constant was then learned only at b 3, 4, 11 and 12, three steps from either
   toggle. Seeding could then take a few more edges (at most 14 in the cases with 6 and 12 MHz
   rings), so the reset case allows three master periods.

Seed window missed at twice the master rate
   With the narrow window a ring at exactly twice the master rate is sampled at the same four
   positions in every half period, and at some ring phases none of them is 3, 4, 11 or 12, so the
   decoder never seeds while the ring stays there. The ring rests within a few percent of that
   rate at several corners (positions 8, 14, 1 and 5 at rest on a 6-period slice at fast). The
   case ``seed_twice_master`` of ``make decoder-tests`` counts the phases that the narrow window
   never reaches on a grid of 4,096: 702 (17.1%) at tau 17.0 ns, 844 (20.6%) at 17.35 ns and 984
   (24.0%) at 17.7 ns. No window with a third step of margin can close that hole. An enumeration
   of the sampled words found a ring at twice the master rate with two steps of skew whose words
   equal those of a ring with advances of 19 and 22 steps and three steps of skew, and the readout
   must resolve advances up to 31 steps without history. Seeding from two consecutive words fails
   for the same reason, because their advance is known only modulo 16 until the constant is.

   The window is back at b 2 to 5 and 10 to 13, right for two steps of skew in either order. Two
   steps are at least 10 ns at the fastest ring, against a clock-to-output delay of the extension
   flip-flop and its buffer of well under one step. The first advance now comes at most 4 edges
   after the first readable word at twice the master rate (128 phases, three values of tau, every
   skew pair within two steps), and at most 17 edges in a sweep of 40 rates from 3 to 12 MHz over
   the delay-line range (``seed_rate_sweep``, bound 20). A mutant that also seeds at b 0, 6, 8 or
   14 fails the skew cases.

Code search too costly
   Seven clock-generator runs at reltol 1e-3 took 1,001 to 1,137 CPU seconds per corner on the
   6-period slices, more than half of the channel's CPU aim. Device bypass alone gave the same late
   flags and edge counts on code 10 at the slow corner, edge spacings within 0.2 ns and the same
   shortest pulse within 0.02 ns, in 114 against 167 CPU seconds. The bisection also no longer
   starts with a run of code 31. The search took 687 and 765 CPU seconds at slow and tt after both
   changes, with the same codes as before (10 and 9).

Extension flip-flops at loose tolerances
   The channel run cannot afford the tolerances of the other benches, and a kit flip-flop is where
   a loose setting breaks first. We compared 6-period slices (three DC steps of two master periods
   at +full scale, -full scale and zero) against a reference at reltol 1e-4 with a 0.2 ns step
   limit, at the same code and release instant, with ``benches/compare_slices.py``. It pairs the
   sampling edges of the two runs and prints the edges whose decoded words differ, the largest
   difference of the running decoded count, the largest shift of a sampling edge and the largest
   difference of the ring frequencies on the DC steps. "Not paired" in the tables means that some
   sampling edge moved by more than 2 ns, so the runs could not be compared edge by edge.

   Device bypass (``bypass=1 vntol=1e-4 abstol=1e-10``) with reltol 1e-2 left an extension
   flip-flop unflipped at a clean clock edge at the slow corner (ext_f of ring n at 4,422 ns) and
   flipped one with no clock edge at tt, and trapezoidal integration rang at every edge (the clock
   pin overshot to 1.88 V at 1.8 V). With bypass the flip-flops behaved at reltol 5e-3 and 2e-3,
   but the ring frequencies were off by 1.3 to 1.7% and the input pins drifted by 6 to 10 mV,
   because bypass skips the small currents on the high-ohmic gates. Without bypass, reltol 1e-2
   missed a toggle at the slow corner, and reltol 5e-3 was clean at the slow corner but flipped
   ext_f of ring n at tt (3,795 ns). There the flip-flop's output fell within a 0.4 ns step in
   which its clock pin had not moved, and rose again after the clock edge, so one toggle was lost.
   With ``trtol=1`` reltol 5e-3 was clean on one slice at tt and at slow, at the same cost, so we
   took reltol 5e-3, trtol 1 and a 0.5 ns step limit, without bypass. That is not proven: at the fast corner the same settings gave nine spurious toggles on a 6-period slice,
   and at tt a second slice with a delay cell in each flip-flop's toggle loop gave five. Damping
   the trapezoidal rule (``xmu=0.4``) gave 20-step advances at tt within a master period of the
   stimulus, gear integration gave 23 spurious toggles at the fast corner, and reltol 2e-3 still
   gave five there. What kept the flip-flops right was the step limit: 0.25 ns was
   clean at tt (reltol 5e-3) and at fast (reltol 5e-3, trtol 1), at 1.3 and 1.2 times the CPU of
   a 0.5 ns limit. Scaled from the CI run below, the 100-period run at 0.25 ns would take about
   130 minutes at tt besides the code search, past CI's 120-minute limit with the three corners
   side by side, so the channel rows stay open with this finding.

   The local CI run of revision c879667 with reltol 5e-3, trtol 1 and a 0.5 ns step limit advanced
   the tt channel run by only 0.36 us of simulated time per minute with the other benches
   alongside, so the 100-period run alone would have taken about 105 minutes. For one landing CI
   ran the channel with device bypass added once the gate check was taken, which leaves the ring
   frequencies 1 to 2% off; that run is no longer used (see "Channel run in four segments" and
   "Kit cells without capacitance" below).

   The bench counts clock edges after the release that no toggle follows within 2 ns
   (missed_toggles), besides toggles that follow no clock edge, and a toggle counts as following
   its clock edge when both cross in the same time step. Any such event voids the run.

   .. list-table:: tt, code 9, 6-period slice against the reference
      :header-rows: 1

      * - Settings
        - Flip-flop events
        - Code error
        - Running count difference
        - Edge shift
        - Run CPU (s)
      * - reltol 1e-4, 0.2 ns (reference)
        - none
        - 1 LSB
        - (reference)
        - (reference)
        - 3,896
      * - reltol 1e-3 to the stimulus, then 1e-2 with bypass
        - one spurious toggle
        - 160 LSB
        - not paired
        - not paired
        - 1,119
      * - reltol 1e-3 to the stimulus, then 5e-3
        - two spurious toggles
        - 16 LSB
        - 17 LSB
        - 1.3 ns
        - 1,232
      * - reltol 5e-3
        - one spurious toggle
        - 160 LSB
        - 321 LSB
        - 1.5 ns
        - 747
      * - reltol 5e-3, gear
        - none
        - 1 LSB
        - 1 LSB
        - 1.6 ns
        - 1,284
      * - reltol 2e-3
        - none
        - 1 LSB
        - 1 LSB
        - 0.6 ns
        - 1,199
      * - reltol 5e-3, 0.25 ns step limit
        - none
        - 1 LSB
        - 1 LSB
        - 0.4 ns
        - 921
      * - reltol 5e-3, trtol 1 (chosen)
        - none
        - 1 LSB
        - 1 LSB
        - 1.2 ns
        - 714
      * - reltol 5e-3, trtol 1, delay cell in each toggle loop
        - five spurious toggles
        - 57 LSB
        - 97 LSB
        - 1.2 ns
        - 726

   .. list-table:: Slow corner, code 10, 6-period slice against the reference
      :header-rows: 1

      * - Settings
        - Flip-flop events
        - Code error
        - Running count difference
        - Ring frequency difference
        - Run CPU (s)
      * - reltol 1e-4, 0.2 ns (reference)
        - none
        - 1 LSB
        - (reference)
        - (reference)
        - 3,249
      * - reltol 1e-3 to the stimulus, then 1e-2 with bypass
        - one missed toggle
        - 129 LSB
        - 147 LSB
        - 5.3%
        - 905
      * - same, then 5e-3 with bypass
        - none
        - 1 LSB
        - 2 LSB
        - 1.3%
        - 924
      * - same, then 2e-3 with bypass
        - none
        - 1 LSB
        - 3 LSB
        - 1.5%
        - 1,017
      * - same, then 1e-2 with bypass and gear
        - none
        - 1 LSB
        - not paired
        - 1.7%
        - 971
      * - same, then 1e-2 without bypass
        - one missed toggle
        - 113 LSB
        - 129 LSB
        - 0.014%
        - 949
      * - reltol 5e-3
        - none
        - 1 LSB
        - 1 LSB
        - 0.010%
        - 584
      * - reltol 5e-3, trtol 1 (chosen)
        - none
        - 1 LSB
        - 1 LSB
        - 0.010%
        - 628

   With the chosen settings the ring frequencies on the three DC steps agree with the reference
   within 0.0023% at tt and 0.010% at slow, and the gate offset before the stimulus read
   -0.181 mV at tt (reference -0.163 mV) and -0.043 mV at slow (reference -0.037 mV). The
   sampling edges move by up to 1.2 ns against the reference, because the delay line's slow
   edges are timed less exactly, so a ring step that falls that close to an edge is taken at the
   next edge in one of the runs. That changes two words (40 of 60 at tt, 8 of 58 at slow) and
   never the running count by more than one step. The CPU figures come from runs side by side on
   eight cores.

   .. list-table:: Fast corner, code 8, 6-period slice (no reference run)
      :header-rows: 1

      * - Settings
        - Flip-flop events
        - Code error
        - Run CPU (s)
      * - reltol 5e-3, trtol 1 (chosen)
        - nine spurious toggles
        - 191 LSB
        - 770
      * - same, delay cell in each toggle loop
        - eight spurious toggles
        - 160 LSB
        - 821
      * - reltol 2e-3, trtol 1
        - five spurious toggles
        - 145 LSB
        - 1,255
      * - reltol 5e-3, trtol 1, gear
        - 23 spurious toggles
        - 96 LSB
        - 1,378
      * - reltol 5e-3, trtol 1, 0.25 ns step limit
        - none
        - 1 LSB
        - 892

Channel run in four segments
   At a 0.25 ns step limit the 100-period run takes about 100 CPU minutes at tt on a quiet core,
   and more with the other benches beside it, which CI can't hold. The stimulus now runs as four
   segments of 25 master periods, each from its own supply ramp and reset release, side by side
   with one ngspice thread each: +full scale for 15 periods and then zero, the same at -full
   scale, a ramp from -full scale to zero and one from zero to +full scale. Each segment settles
   for 3.3 us first, so the four cost about a third more CPU than one long run, but CI waits for
   one segment only. The code search runs four clock-generator runs at a time (codes 4, 7, 10 and
   16 first, then every code left between the fastest failing and the slowest passing code with
   the code two faster than each), so it ends after two rounds for the codes seen so far. At
   sf, 1.5 V, -20 C it chose code 9 as before in 4.7 minutes against about 14 (crossed
   code_search, 960 CPU seconds).

Kit cells without capacitance
   The first run in four segments (tt, reltol 5e-3, trtol 1, 0.25 ns step limit, the kit's
   netlists) missed three extension toggles in 35 us of channel time, so the decoder lost cycles
   (code error 608 LSB, 69 lost cycles). There ext_r of ring n saw a clean clock edge at
   8,550.85 ns and stayed high. The same deck with eight inner nodes of that flip-flop saved took
   slightly different time points and toggled there, so the event depends on where the time
   points fall. The saved nodes show why: the kit's netlists of its standard cells carry no
   junction areas and no wire capacitance, so a flip-flop's inner nodes settle in a few ps, and at
   a 0.25 ns step the trapezoidal rule rings on them. After the clock's falling edge at 8,485.5 ns
   the inner clock (a_27_47#) overshot to 1.94 V, and the master's nodes swung by up to 50 mV
   from one step to the next, decaying by only about 7% a step. Gear integration on the same
   slice was clean but took 1.5 times the CPU.

   Every bench now takes the six kit cells that the project uses (dfrbp_1, xor2_1, buf_1, buf_2,
   clkbuf_2 and inv_2) as Magic extracts them from the kit's layouts, with junction areas and
   every wire capacitance (``make kitcells``, ahead of the kit's netlists through ``[spice]
   include``). That is the more faithful circuit, and it slows those nodes to tens of ps. Power
   at tt rose from 223.6 uW (power bench on the copy with the crossed-corner fixes and the kit's
   netlists) to 230.0 uW (the same bench on the schematic with the extracted cells, ``signoff
   sim`` at tt).

   With the extracted cells, a run at tt in four segments (``signoff sim`` outside CI) had no
   flip-flop event, a code error of 1 LSB and no lost cycle, and so did all three corners in the
   local CI run of revision b19d84f (tt, slow and fast: 1.000 LSB, no lost cycle, no spurious or
   missed toggle). That run's figures and CPU are in the README.

Missed toggle at the end of the record
   The run at tt with the extracted cells reported two clock edges with no toggle, both within
   0.1 ns of the end of the segment, where the toggle falls after the last time point. The check
   now leaves out clock edges less than its 2 ns window before the end of the record, and a test
   holds an unanswered edge 3 ns before the end to count.

Clock-generator runs past their limit
   In that CI run, code_hold's search ran twelve clock-generator runs at once beside the
   channel's twelve segments, and they had also been given a lower priority by hand. Each run
   had a 10-minute limit, about five times its CPU, and they passed it, so code_hold printed
   nothing. A limit in wall time fails on a shared machine, so each run's own limit is now only a
   guard against a hung simulator (45 minutes) and the bench's limit is 100 minutes. code_hold
   runs at nice 5, so the channel's segments, which are CI's longest path, go first while both
   run; with every core shared a two-minute run then takes about a quarter of an hour.

Drawn core in the benches
-------------------------

Rings slower in the drawn core
   With the core as Magic extracts it from ``layout/core.tcl`` (C only), each ring node carries
   about 14.5 fF to its own ring's top plane and up to 17.5 fF to the next stage's node, against
   the 8 fF to ground that the schematic estimates. On the curve bench at tt (``signoff sim``,
   extracted against schematic) the rest frequency fell from 5.85 to 5.34 MHz, Kvco from 13.29
   to 12.24 MHz/V, and HD3 moved from -73.17 to -72.86 dBc. The rings rest at 4.22 MHz at slow
   and 5.58 MHz at fast, inside the 3 to 9 MHz that the startup bench counts as the wanted mode.

Gates apart after release in the drawn core
   The first drawing of the bias rows ran rst_n and the n-side pseudo-resistor midpoint closer to
   inn than their partners ran to inp (0.45 against 0.02 fF to rst_n, 3.20 against 0.44 fF to
   the own midpoint), so the edges at reset release left the gates apart: 0.12 mV on inp and
   1.07 mV on inn above vcm on the curve bench at tt, and 1.28 mV on inn on a channel slice,
   against the benches' 2 mV gate check. The bias devices on the gates are now drawn as mirror
   images, each p and n pair of nets shares one track height, the gate columns are the
   outermost, and rst_n runs down the axis between the gate switches. Every coupling of the two
   gates now matches within 0.4 fF, rst_n reaches each gate with 0.065 fF, and both gates settle
   0.203 mV above vcm on the curve bench at tt.

Power bench without an operating point
   With the core extracted, the power deck's probe of vcm through the channel's hierarchy
   (``xchannel.xcore.xbias.vcm``) named no node, because the extraction flattens the core and
   signoff renames only probes of a listed cell placed in the deck itself. The expression then
   left a floating node and the operating point failed at slow and fast. A deck that placed the
   channel's blocks at its own top level ran (226.5 uW at tt on the extracted core, 230.12 uW on
   the schematic), but it repeated the body of ``channel.spice``. Since every bench now takes the
   extracted core, the deck probes vcm by the name that the extraction gives it,
   ``xchannel.xcore.xbias_vcm``, and places the channel as before. It read 226.06 uW at tt on the
   merged extraction (``signoff sim``).

Planted ring fault on the layout
   With the core extracted, a patch to the ring stage's schematic no longer reaches the benches.
   A patch to ``layout/ring.tcl`` was built in its place: in every stage the nfet fingers of the
   inverter that drives p lose their link to the forward_n track and take forward_p instead.
   The first tries stopped at the operating point, because an extraction that LVS can not match
   names only the nets labelled in the top cell, so the startup deck's probe of vcm found
   nothing. The core now labels vcm in its top cell as ``xbias_vcm``, the name that the matched
   extraction gives it. With the patch the rings ran at 2.27 MHz at tt, below the wanted band,
   and the startup bench counted no ring running (``signoff sim`` on a patched copy).

   With the merged extraction in the benches, the layout patch alone no longer builds:
   ``signoff extract`` writes no netlist for a layout that does not match its schematic, so the
   merge step has nothing to merge. A layout that disagrees with its schematic is caught by LVS in
   any case, as ``core_crossed_finger`` shows. The planted ring fault is now the same slip in the
   ring stage's schematic and in ``layout/ring.tcl`` together, a miswiring carried from the
   schematic into the drawing. LVS matches it, the merged netlist differs from the clean one in
   16 nfet gates, and only a simulation can see it.

Extracted core too slow for CI
   The first local ``.ci/run`` with the extracted core in every bench (revision 0108e0a) was
   stopped after 84 minutes. About 20 processes shared the eight cores, a channel segment cost
   264 CPU seconds per microsecond of simulated time against 188 on a quieter machine, its
   segments were at 7.6 of their 12.1 us, and power, startup, code_hold and the planted fault
   had not started, so the run would have passed its 120 minutes. The mismatch samples took
   660 to 960 s of wall time each there.

   The same 2.5 us slice of a channel segment at tt, run side by side on the schematic core and
   on the extracted core, took the same 10.5 thousand time points and 41 thousand iterations,
   but 301 against 400 CPU seconds. The extraction lists every finger of the ring devices as a
   device of its own (509 devices in the core against 67 instances in the schematic), so each
   iteration evaluates several times more ring transistors. A second run with the channel bench
   on the schematic and every deck bench on the extracted core (revision cb1beca) was still on
   course for about 145 minutes: after 38 minutes its channel segments were at a third of their
   length and only 10 of the 40 mismatch samples had started, each taking about 15 minutes of
   wall time. Its curve and noise benches had finished: HD3 -73.06 / -70.01 / -73.41 dBc, gate
   offsets after release 0.20 / 0.51 / 0.03 mV, rest frequencies 5.34 / 4.22 / 5.58 MHz and
   input noise 2.66 / 2.39 / 2.88 uV (tt / slow / fast).

   The benches of ``signoff/pintail.toml`` and ``signoff/crossed.toml`` therefore simulate the
   core's schematic again, and the extracted core stands in ``signoff/pending``. Merging the
   parallel fingers of the extraction into one device with m = N would make it as cheap as the
   schematic without changing what it simulates; that is the next step. Two cuts stay, neither of
   which changes what a bench checks:

   * The code search's first round runs codes 5, 6, 8 and 10 instead of 4, 7, 10 and 16. The
     slowest passing code has been 6, 7 or 8 at every corner and crossing, so the search ends
     after four or six clock-generator runs instead of eight, in the channel bench and in
     code_hold alike. The fake-run tests of the search hold for all 32 outcomes, with at most 14
     runs.
   * The mismatch bench runs at reltol 5e-3 instead of the default 1e-3. On samples 1 to 3 at
     slow (the same seeds, extracted core) Kvco read 10.9796, 10.9810 and 10.9777 MHz/V against
     10.9796, 10.9808 and 10.9777 MHz/V at 1e-3, every sample started and was monotonic, and the
     gate offsets before the stimulus moved by at most 0.07 mV. On the schematic (the same seeds, against the local CI of b19d84f) Kvco read
     11.9198, 11.9185 and 11.9679 MHz/V against 11.9188, 11.9176 and 11.9662 MHz/V, within
     0.015%, and the gate offsets moved by at most 0.008 mV.

   Shorter mismatch windows (0.5 us steps, 0.3 us measured) were tried first and failed: at the
   slow corner the frequency script found too few steps in a window and read the rings as
   stopped.

Step limit with the extracted cells
   With the kit's cells and the core extracted, a 0.5 ns step limit was tried again on 6-period
   slices. At tt the slice decoded within 1 LSB with no flip-flop event in 1,226 CPU seconds, but
   at fast the extension flip-flops toggled three times with no clock edge. The channel keeps its
   0.25 ns limit.

Parallel fingers merged
   ``make merged`` takes Magic's extraction of the core (``signoff extract signoff/core.toml
   core``) and writes each group of parallel fingers (same model, gate, bulk, w and l, the same
   drain and source in either order) as one device with m = mult = N, with each side's junction
   area and perimeter summed over the group and divided by N. Magic's own ``ext2spice merge``
   keeps the first finger's junctions and writes no mult, and the kit divides its mismatch sigma
   by sqrt(l w mult), so both are needed. The core goes from 509 devices to 227 with all 436
   capacitors and the same junction totals. On the startup bench at tt the merged core took 203
   CPU seconds against 248 unmerged, with both rings at 5.337 MHz in both (``signoff sim``). In
   the local ``.ci/run`` of ec1065a the channel bench took 9,486 / 8,688 / 9,481 CPU seconds (tt
   / slow / fast) on the merged core with a 2.5 us settle, against 10,502 / 9,452 / 11,011 on the
   schematic with a 3 us settle in that of b19d84f.

   The noise post found the input units of a flat core by counting device lines and demanded 20.
   The merged netlist holds each half's ten units as one line with m = 10, so it would have found
   two. It now counts by m. Input noise at tt read 2.66 uV on the merged and on the unmerged
   extraction, with the same pfet (1.996 uV) and resistor (1.758 uV) terms.

Noise operating point
   In a local CI run on the schematic the noise bench's operating point at fast converged only by
   ngspice's transient fallback, which leaves the rings at some instant of their oscillation while
   .noise linearizes the core. On the merged extraction the operating point converges by dynamic
   gmin stepping at tt, slow and fast, and the input noise reads 2.66, 2.386 and 2.883 uV, against
   2.66, 2.38 and 2.89 uV on the schematic (``signoff sim``), so no nodeset is needed.

Ring fault passed the startup bench at fast
   The startup bench counted a ring as running when its frequency lay between 3 and 9 MHz. With
   the feed-forward nfet miswired, the rings run at 2.27 MHz at tt and stop at slow, but at fast
   they run at 3.69 MHz, inside that band, while a clean ring rests at 4.22 MHz at slow, so no
   band separates the two. Phase order does not help either, because the faulty ring passes its
   sixteen states in the same order. What does separate them is the evenness of the steps: with
   one side of every stage switching unlike the other, the spacings between consecutive steps of
   the faulty ring range from 12.0 to 46.6 ns at tt and from 12.0 to 21.5 ns at fast, while a
   clean ring's spacings differ by 3% at most. The bench now also requires the longest step
   spacing over the shortest to be at most 1.35. Clean rings read 1.016, 1.029 and 1.013 (tt,
   slow, fast) and the faulty ones 3.89 and 1.79 (tt, fast), so the bound has a margin of 1.31
   on the clean side and 1.32 on the faulty side (``signoff sim`` on the clean tree and on a
   patched copy).

Output never checked
   The channel bench judged the decoders' advances but never read dout, so a swapped sign of D
   or a lost differentiator in the CIC passed every test. The bench now runs a bit-true model of
   the CIC2 by 8 over the difference of the two rings' own step counts, with the logic's valid
   flags and frame markers from its log, and compares dout with it at every strobe. One LSB of
   running n - p count error moves dout by up to 16 codes, which is the bound (row
   output_agreement). The same model run on the logic's own advances must give dout exactly, and
   the bench prints how many strobes differ. On 6-period slices (``signoff sim`` with
   CHANNEL_PERIODS=6, extracted core) at code 9 (tt) and 10 (slow) the
   largest difference was 2 and 8 codes with no strobe differing from the logic. With the sign of
   D swapped in a copy of the logic the tt slice read 244 codes, and with the last differentiator
   dropped 187 codes, so both fail the row.

Settle before release
   Each channel segment ramped its supply and settled for 3 us before the release, about a
   quarter of its length. The settle is now 2.5 us. At slow, vcm still drifts by 0.5 mV between
   2.4 and 3.0 us after the start of the supply ramp, and the floating gates do not follow it
   after the release, so the settle can't be much shorter. On 6-period slices, gate offsets
   before the stimulus (``signoff sim``, extracted core) read +0.43 / +0.71 mV (tt / slow) with 3 us
   and -0.17 / +1.04 mV with
   2.2 us, rest frequencies moved by 0.15% with the common-mode offset, and the run CPU fell from
   1,150 / 1,029 to 986 / 905 seconds. 2.5 us keeps the worst offset that the vcm drift implies
   near 1.3 mV against the bench's 2 mV limit. In the local ``.ci/run`` of ec1065a the gates sat
   0.24 / 0.78 / -0.04 mV off vcm before the stimulus (tt / slow / fast).

Toggle at the reset release
   The 3 us slice at slow was voided by two extension toggles that followed no clock edge within
   2 ns. Both came about 2 ns after their clock edge, which rose while rst_n was still rising, so
   the flip-flop toggled late by the recovery race. That is the circuit, not the simulator, and the
   decoder learns its constant after the release in any case. The toggle checks now start 20 ns
   after the release, as the missed-edge check already did, and the same record then reads no
   event.

Looser clock-generator runs rejected
   The clock-generator runs of the code search and of code_hold take about a seventh of CI. In
   ``signoff sim`` runs of every code from 4 to 11 at each corner's own supply and temperature and
   at 1.8 V, 27 C (schematic clock generator), at reltol 5e-3 every code from 4 to 11 passed or failed as at the default at tt and fast, but at
   slow code 7 at 1.8 V, 27 C passed where it fails at the default, which would move the code
   that code_hold chooses from 10 to 9. On passing codes the shortest pulse also moved by up to
   1.9 ns and the largest gap by up to 4.0 ns. The runs keep the default tolerance.

Unit headroom sweep
   The curve bench finds each input unit's 1% point on a replica unit after the transient. A DC
   sweep of the replica with the unpowered core still in the circuit took about 86 Newton
   iterations a point, 60 CPU seconds a step, so each replica is swept instead in a 2 s transient
   with the core's sources at 0 V, its top moving at 1 V/s. Against a fine DC sweep of a lone
   replica the 1% point agreed within 0.02 mV, and the 13 sweeps cost about 10 CPU seconds. The
   gate offsets had been ``.meas`` lines, which ngspice repeats after each sweep and which then
   fail, so the control block measures them; ngspice builds a ``.meas`` expression into a source
   at its place in the netlist, and removing those sources moved the curve's time steps (HD3
   -73.06 against -73.01 dBc at tt), so two equal sources stand there. Measured against the
   unit's current at its own top, the 1% loss comes from output conductance (8.8%/V at slow), not
   from headroom, so the reference is the saturated line through the unit's currents at its mean
   top and at 0 V (``signoff sim``, extracted core; 169.9 mV at slow against about 170 mV worked
   by hand).


Model, logic bench and flow
---------------------------

Figures here come from ``signoff sim signoff/pintail.toml model --corner tt`` on the merged
extracted core, run while the model was built.

Output glitches every 13 ms in the model
   The model's master clock toggled every half period as a fixed delay, which the 1 ps time
   precision rounds, so mclk drifted against the sampling edges (placed from time zero) by about
   0.4 ps a half period, 42 ns over a 50 ms record. Each time an mclk edge crossed a sampling edge
   the frame marker moved by one edge and dout jumped by thousands of codes for two outputs. The
   peak SNDR read 65.0 dB at tt. Both clocks now place every edge from time zero, and the same
   parameters give 76.1 dB.

Noise contributions counted twice
   ngspice lists each device's total output noise beside its parts (flicker, channel, gate and
   resistor terms), and the model bench first summed every line, which reads 3.76 uV for the
   transconductor where the noise bench reads 2.66 uV. It now takes the totals alone, and reads
   2.661 uV at tt.

No noise from the high-ohmic bias in .noise
   With the gates held by the pseudo-resistors and driven through 1 pF, the bias devices gave
   4e-11 V/rtHz at the pins at 10 Hz, about 25,000 times less than 4 k T R of the gate node's own
   loss. The pseudo-resistors sit at zero current, and ngspice's shot noise of junctions and
   subthreshold channels vanishes there, although a device in equilibrium makes 4 k T Re(Z) at
   its node. The bench now takes the bias noise as 4 k T Re(Z) of each gate node from an AC
   current into it, with the MEMS capacitance at the node (0.25 uV A-weighted at tt, where the
   node shows about 1.8e13 Ohm in parallel with 1.6 pF).

Rest frequency read from a falling curve
   The model's DC points were stepped from +full scale down, and the rest frequency was
   interpolated on the falling pin voltages, which numpy does not allow silently (6.79 and 3.88 MHz
   printed for the two rings). The points now rise from -full scale.

The model in Icarus is too slow for audio records
   Icarus ran the model at about 3,400 sampling edges a second, 6 minutes for each 50 ms record
   of the amplitude sweep. Verilator runs the same sources about 70 times faster. Each model run
   builds both and requires that a 400-period record gives the same words in the two.

Test frame one edge short
   At the edge that closes a 64-period window the step sums were cleared and that edge's advance
   was lost, so every frame read about 4 steps in 2,000 low (logic bench, RTL in Icarus). The new sums now start from that
   advance (found by the logic bench's frame cases).

Slow library misses the CIC's adder
   With the kit's full adders mapped, the 16-bit sum of the CIC's second integrator took 20.6 ns
   in the slow library (1.44 V, -40 C, ``signoff sim`` of the flow bench), against 20 ns of clk_ss. The flow leaves the full-adder
   map out, so the synthesiser builds its own faster adder, and the setup slack is 8.03 ns.

Strip outline fixed at one length
   The layout script placed a degeneration strip's ends at +-22.2 um whatever its length, so a
   strip of another length lost its connections and LVS failed. Ends and outline now follow the
   strip's length, and the core's extraction is unchanged.

Shorter mismatch points
   To make room in CI for the model bench, its planted fault and the flow, the mismatch deck
   releases reset at 2.5 us (as the channel's segments do) and holds each of its 9 points for
   0.8 us, 0.5 us of it measured, in place of 3 us and 1.0 us. At slow the slowest ring runs near
   3 MHz, so a window still holds one whole cycle of 16 steps with 40% to spare. Each sample's
   transient is 10.2 us in place of 12.5 us. On samples 1 to 3 at slow (merged extracted core,
   ``signoff sim ... mismatch --samples 3``) every ring started and every curve was monotonic,
   Kvco read 10.966 to 11.033 MHz/V with sigma/mean 0.31%, and the gates sat at most 0.62 mV off
   vcm before the stimulus.

Too few cycles in a DC window of the model's curve
   The model's DC points are 1.0 us long with 0.7 us measured, and the first cut fitted each
   window's phase line to whole-cycle times only. At fast and -full scale the slower ring runs
   near 4 MHz, a window held two whole cycles, and the fit refused it (``signoff sim`` of the model
   bench at fast). The line is now fitted to every step, with an offset of its own for each of
   the 16 steps of a cycle, since they are not evenly spaced, and the lag test runs on unevenly
   spaced synthetic steps.

Model parameters looked for in the segment's folder
   The channel bench's first model-agreement run wrote its parameter file in the bench's folder
   and ran the model in each ramp segment's folder, where the model found none and stopped, which
   failed the whole channel bench at tt after its segments had run. The model's runner now takes
   the parameter file's path.

Halved degeneration not caught by the SNDR row
   The planted fault halves each half's degeneration resistor. In the local ``.ci/run`` of
   1a11166 the model's peak SNDR read 75.81 / 75.46 / 75.12 dB under it (tt / slow / fast)
   against 76.20 / 74.39 / 75.60 dB clean. With half the resistor the transconductance rises, so
   the input noise falls (5.33 to 4.36 uV at tt) as HD3 rises, and the peak, near -10 dBFS where
   noise dominates, hardly moves. The SNDR at 0 dBFS falls from 59.46 to 57.02 dB at tt. The
   fault stays in the configuration as a listed miss.

Noise of the high-ohmic bias at the fast corner
   The plan asked for pseudo-resistors of at least 3e11 Ohm at ff, 85 C, to keep their noise near
   5 uV with a 1 pF MEMS, and they reach about 8.3e10 Ohm there. The model now carries that noise
   (4 k T Re(Z) of each gate node): 4.48 uV A-weighted at fast, 0.25 uV at tt and 0.15 uV at
   slow, and the peak SNDR at fast is 75.60 dB with it (local ``.ci/run`` of 1a11166), so the
   open item on the pseudo-resistance is closed.

dout_strobe low where dout is read
   The strobe rose at the update after the second sampling edge of a master period and fell four
   edges later, about half way through the period, so a reader sampling dout at the next rising
   mclk, as the pin table says, always saw it low (found while the flow's SDC was written). It
   now stays high for six more edges, through the next rising mclk, and falls at the first edge
   of the period, so every output still gives a rising edge. After a period of only seven edges
   it stays high into the next output, and the logic bench allows that.
