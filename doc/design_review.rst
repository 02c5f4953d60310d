Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers who had no part in it worked
concrete cases through it by hand (edge timing, headroom, budgets, logic sequences) and reported
only faults they could show. A second reading of the plan added four cases (R2-1 to R2-4), a
reading of the first cut's netlists and waveforms added five more (R3-1 to R3-5), and a reading of
the drawn core with the channel met at three corners, with measurements on slices and on the
merged extraction, added twelve (R4-1 to R4-12). Each finding
below names the test or run that covers it; "open" means the covering part is not built yet and
the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - An eight-stage differential ring has 16 states per cycle, not 32. An 11-XOR fold to five
       Gray bits gives constant bits, and the decoder reads 0 or 16 steps per edge where the
       truth is 3.9.
     - serious
     - Four XOR2 fold one output of each stage, in ring order, into g[3:0]. Two toggle
       flip-flops, half a cycle apart, carry the extension (R3-2). Six bits per ring are sampled.
     - ``channel`` bench, rows function_typical and code_agreement; the Johnson case of
       ``make decoder-tests``
   * - DR-2
     - Edges per period are eight for any buffer delay, so an edge count cannot select the
       delay-line code. Two codes faster than code 0 lands near a pulse collision.
     - serious
     - The logic samples tap d8 at the falling mclk edge (late flag). The search bisects for the
       slowest code with no late flag and no edge error, steps two codes faster and checks it.
     - ``channel`` bench prints the search, the chosen code, tau and the shortest clk_ss pulse
   * - DR-3
     - One test frame bit per mclk cannot report per-period counts, and a search through
       test_sdo costs about 170 periods per code.
     - serious
     - Sticky flags and step sums over 64-period windows, shifted out during the next window.
       The CI search reads the same counters directly, eight periods per code.
     - ``channel`` bench search log; the frame cases of the ``logic`` bench
   * - DR-4
     - A sample-by-sample comparison of dout sums 16 rounding errors, 0.8% of full scale, above
       the 0.5% limit even for a perfect model.
     - serious
     - Model and transistors are compared as means over 16 outputs on the ramp.
     - model_agreement, printed by the ``channel`` bench
   * - DR-5
     - After a supply ramp the gates sit where charge sharing left them; the pseudo-resistors need
       seconds to move them, and every bench reads a wrong operating point.
     - serious
     - A MOS switch across each pseudo-resistor is on while rst_n is low. Every bench holds reset
       through the ramp and checks gate minus vcm (2 mV at most) before its stimulus.
     - ``startup`` bench and the gate check of every transient bench
   * - DR-6
     - A decoder that stores the raw ext of a sample taken inside the flip-flop's switching
       window is a whole cycle off at the next sample.
     - serious
     - The decoder keeps the resolved position (b and resolved parity) as its state.
     - ``channel`` bench (code_agreement); extension skew cases of ``make decoder-tests``
   * - DR-7
     - The channel run exceeds the 30-minute default time-out of a command bench.
     - serious
     - The channel bench sets ``minutes``, bisects the code search, uses KLU and saves only the
       ring outputs, clk_ss and the inputs. Its CPU time is printed and recorded.
     - ``channel`` bench figure cpu_seconds, README
   * - DR-8
     - The HD3 budget rested on deep weak inversion, with 0 to 2 dB of margin at the fast corner.
     - serious
     - Input pair in moderate inversion; HD3 budgeted at the fast corner with the ring's
       curvature measured.
     - ``curve`` bench, row hd3 at every corner
   * - minor
     - Polarity of D against the input.
     - minor
     - D = A_n - A_p rises with inp - inn. The mismatch bench measures f_n - f_p in the analog
       only, so it says nothing about the sign in the logic (R4-1).
     - ``channel`` bench, row output_agreement (dout against a CIC2 of the rings' own counts)
   * - minor
     - An x on a d_cosim clock bridge counts as a second posedge.
     - minor
     - Clock and reset bridges have in_low equal to in_high; port vectors stay within 32 bits.
     - ``channel`` bench
   * - minor
     - First sample after reset.
     - minor
     - It seeds the decoder and adds nothing.
     - ``channel`` bench; reset cases of ``make decoder-tests``
   * - minor
     - Headroom of the input pfet at 1.5 V, ss, -20 C.
     - minor
     - Stack sized for 0.1 V margin at 62 uA.
     - ``curve`` bench prints the margin at every corner
   * - minor
     - High-ohmic bias noise.
     - minor
     - Pseudo-resistors of at least 3e11 Ohm at ff, 85 C.
     - the ``model`` bench's bias noise, 4 k T Re(Z) of each gate node with the MEMS
       capacitance, an input of row sndr
   * - minor
     - ngspice's gmin rivals the pseudo-resistors.
     - minor
     - gmin is 1e-15 in every transient bench.
     - gate check of every transient bench
   * - minor
     - Narrow degeneration strips would use half the Kvco matching budget.
     - minor
     - res_high_po at 1.41 um width or more.
     - row mismatch_kvco
   * - minor
     - Replica bias current.
     - minor
     - 4 uA into the replica from its half of the reference through a x4 mirror.
     - ``power`` bench, ring rest frequency printed by ``curve``
   * - minor
     - Clock buffer power.
     - minor
     - Budget of 265 uW including about 10 uW for the buffer.
     - row power
   * - minor
     - Clock crossings in the SDC.
     - minor
     - clk_ss and mclk asynchronous; the frame marker and output register crossings carry
       exceptions with reasons; no logic uses the falling clk_ss edge.
     - flow slack rows
   * - minor
     - Extraction renumbers devices, so noise terms can be lost.
     - minor
     - The noise script finds the transconductor's pfet and resistor terms and fails when it finds
       none.
     - ``noise`` bench on the extracted core in ``signoff/core.toml``;
       ``tests/test_noise_select.py``
   * - minor
     - A placement-only centroid break is invisible to LVS and C-only extraction.
     - minor
     - The planted layout fault crosses a finger connection instead.
     - fault ``core_crossed_finger`` in ``signoff/core.toml``, caught by LVS
   * - minor
     - Ring phase noise cannot come from .noise of a ring that does not oscillate.
     - minor
     - See R2-2.
     - the ``model`` bench
   * - R2-1
     - One clk_ss buffer drives the samplers directly and the logic through a synthesised tree.
       At the fast corner a sampler output can change before a logic flip-flop sees the same
       edge, so bits of two samples mix in one Gray word. The RTL bench has no clock-tree delay.
     - serious
     - The flow's SDC constrains the sampler outputs against the clk_ss root with minimum and
       maximum input delays from the sampler's simulated clock-to-output times, so the flow
       repairs hold.
     - flow_hold_slack
   * - R2-2
     - Ring noise taken from a seeded transient is numerical only, because ngspice's devices are
       silent in transient. Ring flicker noise, which moves the frequency in band, is left out
       and the SNDR reads high.
     - serious
     - The model takes ring thermal and flicker noise from .noise on the ring devices at several
       bias points, turned into frequency noise with simulated sensitivities, and labels it an
       estimate.
     - row sndr; the ``model`` bench prints the ring noise as an estimate
   * - R2-3
     - Stepping the nine DC points with alterparam and reset can redraw the mismatch at each
       point, and a slope through nine independent draws hides most of the Kvco spread.
     - serious
     - The mismatch bench steps its input with a piecewise-linear source in one transient,
       without reset, so each sample is one circuit over its whole curve.
     - ``mismatch`` bench
   * - R2-4
     - A code chosen once by the tester is never run at another supply or temperature. A
       current-starved delay grows with vdd at fixed current, and a code chosen at 1.5 V can
       reach a pulse collision at 1.83 V.
     - serious
     - The code is chosen at 1.8 V and 27 C. At each process corner that code is kept and the
       clock generator runs at the supply and temperature extremes, requiring eight edges per
       period and a minimum clk_ss pulse width.
     - ``code_hold`` bench
   * - R3-1
     - At reltol 5e-3 with device bypass and a 1 ns step limit, ngspice accepted a time point at
       which an extension flip-flop's output flipped while its clock had not moved. Each false
       toggle is a 16-step error in the decoded count.
     - serious
     - The channel run's tolerances and step limit were chosen on 6-period slices at tt and slow
       against a tight reference run (running decoded count, ring frequencies); only a 0.25 ns
       step limit was clean. The kit's standard-cell netlists carry no junction or wire
       capacitance, and the trapezoidal rule rang on the flip-flops' inner nodes, so every bench
       now takes the kit cells as extracted from their layouts. The bench counts extension
       toggles that follow no rising edge at the flip-flop's clock pin within 2 ns, and clock
       edges that no toggle follows, and fails when there is one. With the kit cells and the
       core extracted, a 0.5 ns limit still gave three false toggles on a slice at fast.
     - ``channel`` bench figures spurious_toggles and missed_toggles at every corner; slice
       comparison and the runs in the design notes
   * - R3-2
     - The first decoder picked the advance nearest to the same slot's advance one master period
       earlier. That holds only while a slot's advance moves by less than 8 steps per period,
       which four times the Kvco breaks, and a wrong pick stays alive for tens of periods.
     - serious
     - A second extension flip-flop toggles on tb7, half a cycle from the first. The parity is
       read from ext_f for b from 4 to 11 and from ext_r xor g3 elsewhere, each at least four
       steps from its toggle. The constant between them is learned once after reset. No history
       is kept.
     - ``make decoder-tests`` (extension skew of two steps in both orders, advances up to 31
       steps); ``channel`` bench
   * - R3-3
     - In batch mode ngspice runs a deck's analysis a second time after a control block that
       does not end with ``quit``.
     - serious
     - Every control block ends with ``quit``.
     - the CPU figures that CI prints
   * - R3-4
     - The channel bench took 4,485 / 3,446 / 4,363 CPU seconds (tt, slow, fast) and CI 92
       minutes on 8 cores.
     - serious
     - Device bypass for the code search, proven on slices as in R3-1, and its runs four at a
       time. The 100 periods run as four segments of 25 side by side, one ngspice thread each.
       The bench prints the CPU of the code search and of the run apart. The aim of 30 CPU
       minutes a corner is not met (see the README).
     - ``channel`` bench figures search_cpu_seconds, run_cpu_seconds and cpu_seconds; CI wall
       time in the README
   * - R3-5
     - The logic registers the sampler words one edge late, so after an asynchronous release
       its first word may have been captured in reset. If the ring passed position 8 in reset,
       the learned constant is wrong and the ring reads three times its rate until the next
       reset.
     - serious
     - rst_n reaches the logic through two clk_ss flip-flops while the extension flip-flops
       take the raw rst_n, so the first word the decoder reads was captured after the release.
     - reset cases of ``make decoder-tests``, including a release 30 ns after a sampling edge in
       the long gap
   * - R4-1
     - The channel bench logs dout but judges only the decoders' advances, so a swapped sign of D
       or a comb turned into an adder passes every test.
     - serious
     - The bench runs a bit-true CIC2 by 8 over the difference of the rings' own step counts,
       aligned by the logged frame markers, and compares dout at every strobe against a bound of
       16 codes (one LSB of running count error). Both slips, tried on a copy of the logic, read
       244 and 187 codes on a slice.
     - ``channel`` bench, row output_agreement at every corner; ``tests/test_cic.py`` and
       ``tests/test_output_check.py``
   * - R4-2
     - The planted ring fault runs at 3.97 MHz at fast, inside the 3 to 9 MHz band of the
       startup bench, so the row is met under the fault.
     - serious
     - A ring counts as running only when its frequency is in the band and its longest step
       spacing over its shortest is at most 1.35 (clean 1.013 to 1.029, faulty 1.79 and 3.89).
     - row startup under the fault ``ring_feedforward_miswired`` at every corner;
       ``tests/test_ring_symmetry.py``
   * - R4-3
     - The headroom printout of the input units that the plan names does not exist.
     - moderate
     - The curve bench saves the transconductor's source nodes and prints the smallest input-unit
       margin over the curve.
     - ``curve`` bench figure unit_margin_mv at every corner
   * - R4-4
     - Code agreement is taken against the ring count one fitted readout delay before each edge,
       and the README does not say so.
     - moderate
     - The README states it with the error at the edge beside the judged figure, and the bench
       prints the smallest and largest readout delay of the run.
     - ``channel`` bench figures readout_delay_min_ns and readout_delay_max_ns
   * - R4-5
     - At slow two readout transitions of one ring came within 4.3 ns, because the level
       shifter falls about 6 ns slower than it rises.
     - moderate
     - The curve bench prints the closest spacing of consecutive readout transitions of a ring.
       The shifter is to be balanced with the second channel (open item level_shifter_delay).
     - ``curve`` bench figure readout_min_spacing_ns at every corner
   * - R4-6
     - At exactly twice the master rate 17 to 24% of ring phases never bring a sampled position
       into the seed set {3, 4, 11, 12}, so the channel can stay silent after reset.
     - minor
     - The seed window is b 2 to 5 and 10 to 13, right for two steps of skew in either order. The
       first advance comes at most 4 edges after the first word at that rate, and at most 17 in a
       sweep from 3 to 12 MHz. No window with three steps of margin can close the hole.
     - cases ``seed_twice_master`` and ``seed_rate_sweep`` of ``make decoder-tests``; ``channel``
       bench figure edges_to_first_valid
   * - R4-7
     - The channel's cost is its 0.25 ns step limit, which forces at least 92% of its time points.
       Each segment's supply ramp and settle costs about a quarter of its run.
     - measured
     - The step limit stays. The settle before release is 2.5 us instead of 3 us, as far as the
       vcm drift at slow and the 2 mV gate check allow.
     - the CPU table of the README
   * - R4-8
     - Magic lists every finger as a device, which doubles the cost of the extracted core.
     - measured
     - ``make merged`` writes each parallel group as one device with m = mult = N and its junctions
       summed, and every bench takes that netlist through the core's ``extracted`` key.
     - signoff's pex check on the merged netlist and every bench; ``tests/test_merge_fingers.py``
   * - R4-9
     - The noise post counts input units by device lines, so the merged core would show 2 of 20.
     - serious
     - Units count by m. Merged and unmerged extractions gave the same 2.66 uV at tt.
     - row input_noise at every corner; ``tests/test_noise_select.py``
   * - R4-10
     - Two 50-period segments would stretch CI's longest path past the bench's own limit.
     - serious
     - Four segments of 25 periods stay.
     - the longest run in the CPU table of the README
   * - R4-11
     - Wall time moved 16% between two CI runs, so it can't rank cuts of 5%.
     - serious
     - CI prints the CPU of every ngspice run by bench and corner, sampled from /proc, besides
       its wall time and total CPU.
     - the CPU table of the README
   * - R4-12
     - Three short slices hold about 180 extension-clock edges, which only bounds the false-toggle
       rate below 1.7% an edge.
     - moderate
     - The channel keeps its 0.25 ns step limit, which has clean CI runs behind it.
     - spurious_toggles at every corner
   * - R4 minor
     - README figures from another netlist; power deck's code 16 unexplained; two open items of
       the design notes missing from the open items; ``patch`` neither installed nor checked;
       numpy not pinned; a stale expected value in the HD3 test; an A-weighting test that passes
       with the weighting on amplitude; the decoder-case script does not count the cases; the
       noise bench's operating point at fast reached only by the transient fallback.
     - minor
     - Figures renamed by run; code 16 stated as conservative; open items pseudo_resistance and
       level_shifter_delay; ``.ci/run`` installs and checks ``patch``; numpy 2.4.6 and pytest
       9.2.0 pinned; tests with their own known answers; the case count checked; the operating
       point converges by gmin stepping on the merged core.
     - ``make test``; ``noise`` bench logs
   * - DS-1
     - The datasheet gave no reset time. An early release leaves the gates off vcm, and HD3 fails
       at fast.
     - moderate
     - The rst_n row asks 2.5 us low after supply and ibias rise.
     - each bench's 2 mV gate check
