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
gives the local `.ci/run` on a clean clone of revision ec1065a on 2026-12-21 (SIGNOFF OPEN on
`signoff/pintail.toml` with only the model, logic and flow rows open, SIGNOFF PASS on the other
two). The schematic column keeps the local `.ci/run` of revision b19d84f on 2026-12-20, whose
benches simulated the core's schematic. Corners: tt is typical, 1.8 V, 27 C; slow is ss, 1.5 V,
-20 C, resistors and capacitors high; fast is ff, 1.98 V, 85 C, low.

| Row | Limit | Extracted core, tt / slow / fast | Schematic, tt / slow / fast | Bench |
|---|---|---|---|---|
| function_typical, code_agreement | at most 1 LSB | 1.000 / 1.000 / 1.000 LSB | 1.000 / 1.000 / 1.000 LSB | channel, 100 master periods in four segments |
| missed_cycles | 0 cycles | 0 / 0 / 0 | 0 / 0 / 0 | channel |
| output_agreement (own row) | at most 16 codes | 7 / 7 / 3 codes | not built | channel |
| hd3 at -6 dBFS | at most -60 dBc | -73.01 / -70.04 / -73.33 dBc | -73.3 / -69.9 / -73.3 dBc | curve |
| shifter_crossings (own row) | 0 lost crossings | 0 / 0 / 0 | 0 / 0 / 0 | curve |
| input_noise, A-weighted, GM and degeneration | at most 12 uVrms | 2.660 / 2.386 / 2.883 uV | 2.66 / 2.38 / 2.89 uV | noise (.noise estimate) |
| startup | 2 rings | 2 / 2 / 2 | 2 / 2 / 2 | startup |
| power | at most 300 uW | 226.29 uW (tt) | 230.5 uW (tt) | power (whole channel at zero input, code 16) |
| mismatch_start, mismatch_monotonic, mismatch_kvco | 1, 1, sigma/mean at most 3% | 40 of 40, 40 of 40, 0.18% (slow) | 40 of 40, 40 of 40, 0.21% (slow) | mismatch, 40 seeds |
| code_hold_edges, code_hold_pulse (own rows) | 0 periods, at least 5 ns | 0, 15.62 / 15.65 / 15.51 ns | 0, 15.54 / 15.73 / 15.47 ns | code_hold (no core in this bench) |
| model_agreement, sndr | 0.5% FS, 66 dB | open | open | the model is not built yet |

The stretch row hd3_stretch (at most -70 dBc) is met at every corner on the extracted core, by
0.04 dB at slow. The power deck runs code 16, which draws about 1.4 times the IDAC current of the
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
every strobe. The decoders gave their first valid advance 5 / 7 / 5 edges after the release.

The 100 periods run as four segments of 25 (+full scale then zero, -full scale then zero, and a
ramp over each half of the range), each from its own supply ramp, a settle of 2.5 us and a reset
release, side by side with one ngspice thread each, at reltol 5e-3, trtol 1 and a 0.25 ns step
limit. Its code search chose code 9 / 10 / 8 (tt / slow / fast) with tau 17.00 / 17.64 /
17.33 ns, a shortest clk_ss pulse of 16.57 / 16.26 / 16.69 ns and a largest gap between rising
edges of 61.2 / 57.6 / 59.6 ns. The gates sat 0.24 / 0.78 / -0.04 mV off vcm before the stimulus.
Ring p ran at 3.89, 5.35 and 6.80 MHz at +full scale, zero and -full scale at tt.

### CPU

The same local `.ci/run` took 5,506 s of wall time and 40,863 s of user and 206 s of system CPU
on eight cores. `.ci/run` samples the CPU of every ngspice process from /proc and prints it by
configuration, bench and corner:

| Configuration | Bench | tt | slow | fast | Longest single run |
|---|---|---|---|---|---|
| pintail | channel (code search and four segments) | 9,486 | 8,688 | 9,481 | 2,230 (a segment at fast) |
| pintail | mismatch (40 samples) | | 6,930 | | 197 |
| pintail | code_hold | 974 | 944 | 799 | 129 |
| pintail | curve | 474 | 352 | 478 | 478 |
| pintail | power | 464 | | | 464 |
| pintail | startup | 197 | 158 | 187 | 197 |
| pintail | fault ring_feedforward_miswired (startup) | 91 | 58 | 106 | 106 |
| pintail | noise | 2 | 2 | 2 | 2 |
| crossed | curve at fs_1v5_cold and fs_1v5_hot | | | | 358 and 346 |
| core | noise | 3 | 3 | 4 | 4 |

ngspice took 40,586 CPU seconds in all. The channel's segments are CI's longest path, and the
longest took 37 CPU minutes. The total is 1,069 s over the 40,000 s that would leave room for the
model and the flow (open item ci_time).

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
6-period slices (doc/design_notes.rst), and `make crossed` runs the short benches at crossed
corners (doc/crossed_corners.rst).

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
