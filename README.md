# pintail-mic

pintail-mic is one channel of an open-loop VCO-based audio ADC for the readout chip of a digital
MEMS microphone, in SKY130 with 1.8 V devices, for a 1.5 to 1.98 V supply and -20 to 85 C. A
pseudo-differential PMOS transconductor turns the MEMS signal into two ring-oscillator currents
that move in opposite directions. The phases of both eight-stage rings are encoded in Gray code
with a two-flip-flop cycle extension and sampled on a 24.576 MHz clock that a current-starved
delay line and an XOR tree make from the 3.072 MHz master clock (multi-rate sampling). The logic
counts ring steps per sampling edge, subtracts the two rings and decimates the difference with a
CIC2 by 8 back to 3.072 MHz.

```
 MEMS p ─ inp ─► gm_half ─ top_p ─► ring p ─► 8 level shifters ─► Gray encoder, ext_r, ext_f ─► 6 samplers ─┐
 MEMS n ─ inn ─► gm_half ─ top_n ─► ring n ─► 8 level shifters ─► Gray encoder, ext_r, ext_f ─► 6 samplers ─┤
 ibias, rst_n ─► cm_bias (vcm, high-ohmic gate bias, fast settle in reset)                                   │
 mclk ─► delay line (8 buffers, IDAC dl_code) ─► XOR tree ─► clk_ss ─► samplers and logic ◄─────────────────┘
                       └─ tap d8 ─► late detector          logic: decode, n - p, CIC2/8, test counters
```

The decoder reads each ring's cycle parity from ext_f (toggled by stage 7's complement) for
positions 4 to 11 and from ext_r xor g3 elsewhere, so neither flip-flop is read within four steps
of its own toggle. It learns the constant between the two once after reset, from the first word
at positions 2 to 5 or 10 to 13, and keeps no history of earlier advances. A ring at exactly
twice the master rate gives its first advance at most 4 edges after the first word, and a ring
anywhere from 3 to 12 MHz within 20 (directed cases of `make decoder-tests`).

## Results

Every bench of `signoff/pintail.toml` and `signoff/crossed.toml` simulates the drawn core as
Magic extracts it from `layout/core.tcl` (C only), with each group of parallel fingers merged into
one device with m = mult = N (`make merged`). The other blocks are schematics with estimated wire
loads, and the kit's standard cells come extracted from the kit's layouts. signoff labels such
rows "met on the schematic" because those other blocks are schematics. The extracted column
gives the local `.ci/run` on a clean clone of revision 1a11166 on 2026-12-21 (SIGNOFF OPEN on
`signoff/pintail.toml`, where every row is met and only the planted fault degeneration_halved is
open as a listed miss, SIGNOFF PASS on the other two). The schematic column keeps the local `.ci/run` of revision b19d84f on 2026-12-20, whose
benches simulated the core's schematic. Corners: tt is typical, 1.8 V, 27 C; slow is ss, 1.5 V,
-20 C, resistors and capacitors high; fast is ff, 1.98 V, 85 C, low.

| Row | Limit | Extracted core, tt / slow / fast | Schematic, tt / slow / fast | Bench |
|---|---|---|---|---|
| function_typical, code_agreement | at most 1 LSB | 1.000 / 1.000 / 1.000 LSB | 1.000 / 1.000 / 1.000 LSB | channel, 100 master periods in four segments |
| missed_cycles | 0 cycles | 0 / 0 / 0 | 0 / 0 / 0 | channel |
| output_agreement (own row) | at most 16 codes | 7 / 8 / 4 codes | not built | channel |
| hd3 at -6 dBFS | at most -60 dBc | -73.01 / -70.04 / -73.33 dBc | -73.3 / -69.9 / -73.3 dBc | curve |
| shifter_crossings (own row) | 0 lost crossings | 0 / 0 / 0 | 0 / 0 / 0 | curve |
| input_noise, A-weighted, GM and degeneration | at most 12 uVrms | 2.660 / 2.386 / 2.883 uV | 2.66 / 2.38 / 2.89 uV | noise (.noise estimate) |
| startup | 2 rings | 2 / 2 / 2 | 2 / 2 / 2 | startup |
| power | at most 300 uW | 226.13 uW (tt) | 230.5 uW (tt) | power (whole channel at zero input, code 16) |
| mismatch_start, mismatch_monotonic, mismatch_kvco | 1, 1, sigma/mean at most 3% | 40 of 40, 40 of 40, 0.17% (slow) | 40 of 40, 40 of 40, 0.21% (slow) | mismatch, 40 seeds |
| code_hold_edges, code_hold_pulse (own rows) | 0 periods, at least 5 ns | 0, 15.53 / 15.65 / 15.50 ns | 0, 15.54 / 15.73 / 15.47 ns | code_hold (no core in this bench) |
| model_agreement | at most 0.5% FS | 0.196 / 0.328 / 0.096% FS | not built | channel, model on the channel's pin voltage, means over 16 outputs on each ramp |
| sndr, peak A-weighted | at least 66 dB | 76.20 / 74.39 / 75.60 dB | not built | model (real-number model with each corner's parameters) |
| logic_bench, logic_reset | 0 failures, 0 unknown bits | 0 of 59 cases failed, 0 unknown bits | not built | logic (Icarus, RTL) |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, 0 ns, 0 | 8.03 ns, 0.152 ns, 0 | not built | flow (stock OpenROAD flow, slow and fast libraries, 5% derate) |

The stretch rows hd3_stretch (at most -70 dBc) and sndr_stretch (at least 72 dB) are met at
every corner on the extracted core, hd3_stretch by 0.04 dB at slow. The power deck runs code 16, which draws about 1.4 times the IDAC current of the
codes that the search picks, so its figure errs high.

The channel bench decodes every sampling edge of the 100 master periods within 1 LSB of the
phase count taken from the transistor rings, with no lost cycle and no extension toggle out of
place, at all three corners. The ring count that each decoded count is compared with is taken
one readout delay before the sampling edge, because the level shifters report each ring crossing
late and the readout sees the ring as it was then. The bench measures that delay from the ring
and level-shifter waveforms of its own run (6.5 to 15.0 ns at tt, 10.6 to 34.3 ns at slow, 2.3 to
15.9 ns at fast over every crossing) and prints the error against the count at the edge itself
beside the judged one; the latter was 1.000 LSB or less in every segment at every corner.

The bench also runs a bit-true model of the CIC2 by 8 over the difference of the two rings' own
step counts, with the logic's valid flags and frame markers, and compares dout with it at every
strobe. One LSB of running n - p count error moves dout by up to 16 codes, which is the bound of
the row output_agreement. The same model run on the logic's own advances gave dout exactly at
every strobe. The decoders gave their first valid advance 5 / 5 / 5 edges after the release.

The 100 periods run as four segments of 25 (+full scale then zero, -full scale then zero, and a
ramp over each half of the range), each from its own supply ramp, a settle of 2.5 us and a reset
release, side by side with one ngspice thread each, at reltol 5e-3, trtol 1 and a 0.25 ns step
limit. Its code search chose code 9 / 10 / 8 (tt / slow / fast) with tau 17.00 / 17.63 /
17.31 ns, a shortest clk_ss pulse of 16.53 / 16.26 / 16.89 ns and a largest gap between rising
edges of 61.0 / 57.5 / 59.5 ns. The gates sat 0.08 / 0.89 / -0.03 mV off vcm before the stimulus.
Ring p ran at 3.89, 5.35 and 6.80 MHz at +full scale, zero and -full scale at tt.

The full-scale steps fall short of full scale at the pins. The bench scales its MEMS sources by
1.54, the divider measured on the core's schematic (design notes), but the extracted core loads its
pins more. In the local `.ci/run` of 5cbde7f on 2026-12-22 (extracted core) the pins reached 238.44
/ 244.26 / 231.07 mV peak differential at tt / slow / fast, so code_agreement and missed_cycles are
judged at 92 to 98% of the 250 mV at which the specification states them. The item is open in
`signoff/pending`.

### Model

`model/pintail_model.sv` is a real-number model of the whole channel in SystemVerilog. Each
ring's frequency follows the transfer curve of the transistor core at the corner, a polynomial of
degree 5 over the pin voltage fitted to 9 DC points, through the core's own first-order lag, and
its phase is the integral of that frequency. The samplers see each ring one level-shifter delay
late, at the rising clk_ss edges of the clock generator at the code that the search chose
(non-uniform, eight a master period), and the model hands the Gray word and both extension bits
(`model/ring_readout.sv`) to the logic's own RTL, which decodes, subtracts and decimates them as
in the chip. Three noise sources enter each ring's input, each from a seed of its own: white,
flicker (17 one-pole processes an octave apart) and the high-ohmic bias (one pole at 1 Hz), with
levels fitted to the sum of the noise densities that the bench simulates.

The model bench (`benches/model.py`) makes every parameter at its corner: the code search on the
transistor clock generator (the channel bench's own search), the core's 9 DC points with its
level shifters as load (curve, lag after each input step and readout delay), .noise of the core
with its gates driven about vcm at -125, 0 and +125 mV (transconductor and degeneration at zero,
ring devices averaged over the three), and the gate nodes' impedance with 1 pF of MEMS for the
high-ohmic bias, whose noise is 4 k T Re(Z) because ngspice's .noise gives the pseudo-resistors
almost none at zero current. The ring noise is an estimate, taken from .noise of the rings held at
their DC operating point. The model then runs a 1 kHz tone at 13 amplitudes from -60 to 0 dBFS,
each a record of 153,600 outputs (50 ms), in Verilator, and `scripts/sndr.py` takes the
A-weighted SNDR over 20 Hz to 20 kHz (Blackman-Harris window). A 400-period record is also run in
Icarus in every bench run and must give the same words.

In the local `.ci/run` of 1a11166 (merged extracted core) the model bench read:

| Corner | Code | Peak SNDR (at -10 dBFS) | SNDR at -6 / 0 dBFS | Noise at the pins: GM and degeneration, rings (estimate), high-ohmic bias, sum | Lag, readout delay |
|---|---|---|---|---|---|
| tt | 9 | 76.20 dB | 71.76 / 59.46 dB | 2.661, 4.610, 0.251, 5.329 uV | 16.2, 9.2 ns |
| slow | 10 | 74.39 dB | 68.24 / 56.01 dB | 2.387, 4.905, 0.145, 5.457 uV | 15.4, 20.1 ns |
| fast | 8 | 75.60 dB | 71.60 / 59.51 dB | 2.884, 4.466, 4.475, 6.949 uV | 17.8, 3.5 ns |

Noise figures are A-weighted over 20 Hz to 20 kHz. The peak lies near -10 dBFS at every corner,
where the noise (about 90 dB below full scale at tt) and HD3 meet. The high-ohmic bias matters only at
fast, where the pseudo-resistors fall to about 8.3e10 Ohm at 85 C.

The channel bench checks the model against the transistors (row model_agreement). Beside its
four segments it runs the same DC points of the core as the model bench, then runs the model on
the pin voltage that the channel run itself recorded, with the clock edges of its own code search
and no noise, and compares the mean dout over 16 outputs on each ramp, from the fifth output
after the ramp starts. The error is taken against the full-scale output of the curve (127.3 /
114.3 / 129.7 codes): 0.196 / 0.328 / 0.096% (tt / slow / fast), the worst of the two ramps.

### Logic and flow

The logic bench (`benches/logic.py`) runs the decoder's 49 directed cases and 10 cases of the
whole logic around the model's ring readout in Icarus: dout at every strobe against the bench's
own CIC2 of the true step counts (with steps, full-scale inputs and advances up to 28 steps an
edge), the late flag, periods of 7 and 9 edges, and the test frame's marker, flags and step sums.
The reset test checks every output bit for x or z at every clock edge from reset through release
with test_en high and low. In the local `.ci/run` of 1a11166 all 59 cases passed, no output bit
was unknown, and under the planted fault decoder_gray_bit_swapped all 59 failed.

`flow/run.sh` first simulates the transistor sampler's clock-to-output time at ss, 1.5 V, -20 C
and ff, 1.98 V, 85 C (0.575 and 0.110 ns with 10 fF in the local `.ci/run` of 1a11166) and writes them into the SDC as the maximum
and minimum input delay of the sampler words against the clk_ss root. It then runs the kit's
stock OpenROAD flow on sky130hd with the slow (ss, 1.44 V, -40 C) and fast (ff, 1.95 V, -40 C)
libraries and a 5% derate: clk_ss at its shortest period of 20 ns, mclk at 325.52 ns, the two
asynchronous, with the designed crossings (reset synchronisers, frame marker, late flag, test
frame toggle, output register) listed in the SDC. In that run the routed logic had a worst setup slack of
8.03 ns, a worst hold slack of 0.152 ns and no routing violation. The kit has no library at
1.5 V or above 1.95 V, so the slow library lies below the supply range and the fast one 30 mV
short of 1.98 V.

After that CI run, dout_strobe was made to stay high through the rising mclk at which dout is
read (`rtl/cic2.sv`, design notes). On that revision, outside CI, the logic bench again passed all
59 cases with no unknown output bit (`benches/logic.py`), the model gave the CI run's words on
its 400-period check at tt, and `signoff sim signoff/pintail.toml flow` read a worst setup slack
of 5.69 ns, a worst hold slack of 0.191 ns and no routing violation.


### CPU

The same local `.ci/run` of 1a11166 took 6,206 s of wall time and 45,646 s of user and 301 s of
system CPU on eight cores. `.ci/run` samples the CPU of every ngspice process from /proc and
prints it by configuration, bench and corner (CPU seconds):

| Configuration | Bench | tt | slow | fast | Longest single run |
|---|---|---|---|---|---|
| pintail | channel (code search, four segments, the core's DC points for the model) | 9,375 | 8,423 | 9,401 | 2,166 (a segment at fast) |
| pintail | mismatch (40 samples) | | 5,029 | | 136 |
| pintail | code_hold | 1,213 | 1,167 | 976 | 154 |
| pintail | model (code search, DC points, .noise and .ac of the core) | 1,034 | 910 | 844 | 247 |
| pintail | fault degeneration_halved (model) | 1,033 | 889 | 633 | 277 |
| pintail | power | 471 | | | 471 |
| pintail | curve | 419 | 315 | 410 | 419 |
| pintail | startup | 182 | 154 | 186 | 186 |
| pintail | fault ring_feedforward_miswired (startup) | 135 | 70 | 165 | 165 |
| pintail | flow (sampler delays) | 31 | | | 16 |
| pintail | noise | 2 | 2 | 2 | 2 |
| crossed | curve at fs_1v5_cold and fs_1v5_hot | | | | 314 and 314 |
| core | noise | 3 | 4 | 4 | 4 |

ngspice took 44,107 CPU seconds in all; the model in Verilator, the logic in Icarus and the flow
add the rest. The faults run after every other check, so the model bench under its planted fault
(about 9 minutes) ends CI. The total is 5,947 s over the 40,000 s of the plan (open item ci_time).

### Crossed corners

Crossed corners (`make crossed`, outside CI) found the level shifters of the slower ring stopped
at fs, 1.5 V, -20 C and full scale, and a gate offset of -2.47 mV after the release at fs, 1.5 V,
85 C, on the schematic. Both are mended in the cells (the limiter pfet takes its gate from the
level shifter's own input, with a 24 um input device, and each reset switch on the gates has a
pfet beside it), and both crossings are rows of `signoff/crossed.toml`, which CI runs. In the
local `.ci/run` of ec1065a, on the extracted core, they lost no level-shifter crossing, and read
HD3 of -78.18 and -73.29 dBc with gate offsets of -0.03 and -0.42 mV (fs_1v5_cold, fs_1v5_hot;
SIGNOFF PASS). `doc/crossed_corners.rst` has every crossing with its figures before and after the
fixes.

### Drawn core

`layout/core.tcl` draws the core with the kit's device generators in Magic (`make layout`) and
places the ring cell of `layout/ring.tcl` twice. The twenty input units form one row in the
pattern ABBA five times with a dummy at each end, the four degeneration strips are interleaved
(p n n p) beside the replica chain, and the bias rows sit below them, each in its own well with a
tap ring. The rings stand on either side, turned so that their supply rails face the axis and
mirrored about it, ring p on the left, each inside a vss guard ring. `doc/core_layout.png` shows
it (`make layout-png`).

The gates inp and inn are high-impedance nodes, so any coupling that one has and the other lacks
turns the edges at reset release into an input offset. The bias devices on the gates are drawn
as mirror images, the p net of each pair shares its track height with the n net, one on each
half, and the gates' columns are the outermost. rst_n runs down the axis between the gate
switches. In the C-only extraction the two gates see:

| Net | inp (fF) | inn (fF) |
|---|---|---|
| rst_n | 0.065 | 0.065 |
| reset | 0.017 | 0.017 |
| own mid node | 0.77 | 0.77 |
| vcm | 8.58 | 8.58 |
| own top node | 9.15 | 9.14 |
| vdd | 21.3 | 20.9 |
| vss | 21.2 | 21.0 |

With the first drawing, which ran rst_n and the n-side midpoint closer to inn, the gates sat 0.12
and 1.07 mV above vcm after the release on the curve bench at tt. With this one both sit 0.27 mV
above it at tt, 0.51 mV at slow and 0.03 mV at fast (curve bench in the local `.ci/run` of
ec1065a, extracted). vcm is also labelled in the top cell.

Each ring node of the extraction carries about 14.5 fF to its ring's top plane and up to 17.5 fF
to the next stage, against the 8 fF that the schematic estimated, so the rings run slower: on the
curve bench at tt (`signoff sim`, schematic against extracted) the rest frequency fell from 5.85
to 5.34 MHz and Kvco from 13.29 to 12.24 MHz/V.

`signoff/core.toml` holds the extracted core to DRC, LVS and the noise row. In the local
`.ci/run` of ec1065a it ended SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS against `core.spice` | match |
| area | 43,590 um2 (about 195 um by 223 um) |
| wiring capacitance, C-only extraction | 3,492 fF |
| input_noise on the extracted core, tt / slow / fast | 2.660 / 2.386 / 2.883 uVrms (at most 12) |
| planted fault `core_crossed_finger` | caught by LVS |

Magic lists each of the 416 fingers of the core's multi-finger devices as a device of its own
(509 in all). `make merged` writes each group of parallel fingers as one device with m = mult =
N and its junction areas and perimeters summed over the group, 227 devices with all 436
capacitors, and the benches take that netlist through the core's `extracted` key. The kit
divides its mismatch sigma by sqrt(l w mult), so the merged device keeps the mismatch of its
fingers. In the local `.ci/run` of ec1065a the channel bench took 9,486 / 8,688 / 9,481 CPU
seconds (tt / slow / fast) on it with a 2.5 us settle, against 10,502 / 9,452 / 11,011 on the
core's schematic with a 3 us settle in that of b19d84f.

In the same run of ec1065a (extracted core) the curve bench also prints the input units'
headroom, the smallest margin over the curve between the top voltage at which a unit loses 1% of
its saturated current and the highest top reached: 554.9 / 169.9 / 819.3 mV (tt / slow / fast), and 282.9 and 311.2 mV at fs_1v5_cold and
fs_1v5_hot. The closest spacing of two consecutive readout transitions of one ring is 7.02 /
5.35 / 7.91 ns, and 4.18 and 5.81 ns at the two crossings, because the level shifter falls
slower than it rises (open item level_shifter_delay).

The planted ring fault of `signoff/pintail.toml` miswires the nfet of each stage's p-side
feed-forward inverter in the ring stage's schematic and in `layout/ring.tcl` alike, so LVS
matches and only the startup bench can see it. Under it, in the local `.ci/run` of ec1065a
(extracted core), the rings ran at 2.27 MHz at tt, stopped at slow, and ran at 3.69 MHz at fast,
inside the band of a clean ring, but with uneven steps. The longest step over the shortest read
3.89 and 1.79 against 1.016 / 1.029 / 1.013 for a clean ring, and the bench counts a ring as
running only up to 1.35, so the fault was caught at every corner.

## Set-up

Two commands do all set-up on a fresh machine with the project's tools (ngspice, xschem, Magic,
KLayout, netgen, Icarus Verilog, Verilator, OpenROAD with the stock flow scripts under
`$FLOW_HOME`, Yosys, the SKY130 kit under `$PDK_ROOT` and `signoff`):

| What | Command |
|---|---|
| main job: the whole channel at the typical corner | `make channel` |
| the tests: measurement scripts, decoder cases, then `signoff run` on each configuration in `signoff/` | `make test` |

Both commands first put numpy and pytest into `build/venv` and build from source the netlists,
the kit's standard cells extracted from their layouts, the core's layout, its merged extraction
and the logic. `.ci/run` installs the Debian packages it needs, runs `make test`, prints the CPU
of every ngspice run by bench and corner, and prints its wall time and total CPU as its last
line.

`signoff` is the project's sign-off tool and is needed to run the tests. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While parts of the specification are still open the
verdict is SIGNOFF OPEN, and `signoff/pending` lists every open item with its reason. `make
test` runs the configurations `signoff/pintail.toml` (the channel), `signoff/crossed.toml` (two
crossed corners) and `signoff/core.toml` (the drawn core) side by side.

Runs outside CI: `make slices` compares the channel run's settings with a tight reference on
6-period slices (doc/design_notes.rst), `make crossed` runs the short benches at crossed corners
(doc/crossed_corners.rst), and `make plots PLOT_RUN=...` draws the datasheet's plots
(`doc/datasheet.rst`) from a run folder of the model bench, with matplotlib in a venv of its own.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `spice/` | hand-written levels above them: `core.spice`, `readout.spice`, `clock.spice`, `channel.spice` |
| `rtl/`, `tb/` | synthesisable logic, its d_cosim wrapper for the channel bench, the decoder's directed cases, the logic bench and the reset test |
| `model/` | the SystemVerilog real-number model of the channel and its ring readout |
| `flow/` | the flow script, its ORFS configuration, the SDC template and the sampler timing deck |
| `benches/` | ngspice decks, their post scripts, the channel, code-hold, model and logic command benches and the slice comparison |
| `scripts/`, `tests/` | measurement code (raw files, phase counts, frequency, step evenness, HD3, A-weighting, flip-flop toggles, CIC model, unit headroom, slice comparison, SNDR), the finger merge, the CPU table and the datasheet plots, and their tests; `tests/cases/` holds the decoder's listed misses and the crossed corners |
| `layout/` | Magic Tcl scripts of the core and the ring cell |
| `signoff/` | the configurations, the locked limits copy and the open items |
| `doc/` | design review table, design notes, crossed corners |
