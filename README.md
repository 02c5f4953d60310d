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
of its own toggle. It learns the constant between the two once after reset and keeps no history
of earlier advances.

## Results

The benches of `signoff/pintail.toml` and `signoff/crossed.toml` simulate the schematics
(estimated wire loads, and the kit's standard cells as extracted from their layouts). The
schematic column gives the figures of the local `.ci/run` on a clean clone of revision b19d84f on
2026-12-20, whose circuits are those of this revision; since then the mismatch bench runs at
reltol 5e-3 and the code search starts from other codes (doc/design_notes.rst, "Extracted core too slow for CI"). The extracted column
gives the same benches on the drawn core's C-only extraction, run outside CI: the curve, noise
and mismatch benches (five samples) of a local CI run of revision cb1beca and the crossed corners
of one of revision 0108e0a, both on this layout and both stopped before their end, and `signoff
sim` runs of startup and power on the first drawing of the gate wiring (see "Drawn core").
Corners: tt is typical, 1.8 V, 27 C; slow is ss, 1.5 V, -20 C, resistors and capacitors high;
fast is ff, 1.98 V, 85 C, low.

| Row | Limit | Schematic, tt / slow / fast | Extracted core, tt / slow / fast | Bench |
|---|---|---|---|---|
| function_typical, code_agreement | at most 1 LSB | 1.000 / 1.000 / 1.000 LSB | not run | channel, 100 master periods in four segments |
| missed_cycles | 0 cycles | 0 / 0 / 0 | not run | channel |
| hd3 at -6 dBFS | at most -60 dBc | -73.3 / -69.9 / -73.3 dBc | -73.06 / -70.01 / -73.41 dBc | curve |
| shifter_crossings (own row) | 0 lost crossings | 0 / 0 / 0 | 0 / 0 / 0 | curve |
| input_noise, A-weighted, GM and degeneration | at most 12 uVrms | 2.66 / 2.38 / 2.89 uV | 2.66 / 2.39 / 2.88 uV | noise (.noise estimate) |
| startup | 2 rings | 2 / 2 / 2 | 2 / 2 / 2 | startup |
| power | at most 300 uW | 230.5 uW (tt) | 226.5 uW (tt, a deck with the channel's blocks at its top level) | power (whole channel at zero input, code 16) |
| mismatch_start, mismatch_monotonic, mismatch_kvco | 1, 1, sigma/mean at most 3% | 40 of 40, 40 of 40, 0.21% (slow) | 5 of 5 samples started and monotonic, Kvco 10.98 to 11.00 MHz/V (slow) | mismatch, 40 seeds |
| code_hold_edges, code_hold_pulse (own rows) | 0 periods, at least 5 ns | 0, 15.54 / 15.73 / 15.47 ns | no core in this bench | code_hold |
| model_agreement, sndr | 0.5% FS, 66 dB | open | open | the model is not built yet |

The channel bench decodes every sampling edge of the 100 master periods within 1 LSB of the
phase count taken from the transistor rings, with no lost cycle and no extension toggle out of
place, at all three corners. The 100 periods run as four segments of 25 (+full scale then zero,
-full scale then zero, and a ramp over each half of the range), each from its own supply ramp
and reset release, side by side with one ngspice thread each, at reltol 5e-3, trtol 1 and a
0.25 ns step limit. Its code search chose code 9 / 10 / 8 (tt / slow / fast) with tau 17.01 /
17.65 / 17.34 ns, a shortest clk_ss pulse of 16.54 / 16.40 / 16.73 ns and a largest gap between
rising edges of 61.1 / 57.7 / 59.5 ns. The rings ran at 4.14, 5.79 and 7.43 MHz at +full scale,
zero and -full scale at tt. The bench took 10,502 / 9,452 / 11,011 CPU seconds (search 1,148 /
1,024 / 1,198, the four segments 9,354 / 8,428 / 9,813), far above the aim of 30 CPU minutes a
corner. That local `.ci/run` took 5,833 s of wall time and 42,103 s of user CPU on eight cores,
and the CI run of the landing after it (revision 5f95faf, with the drawn core's configuration)
took 6,790 s. In the b19d84f run code_hold printed nothing, because its clock-generator runs
passed a 10-minute limit of their own while the channel's segments ran (now 45 minutes, see the
design notes); its figures in the table come from `signoff sim signoff/pintail.toml code_hold
--corner tt,slow,fast` run alone afterwards (codes 9 / 10 / 8, eight edges in every master
period at all four supply and temperature extremes).

The extracted core is not in the benches of CI yet. Magic lists every finger of the ring
devices as a device of its own (509 devices against 67 instances in the schematic), so a channel
segment costs a third more CPU a step on it, and the mismatch samples about twice the wall time.
A local CI run with the extracted core in every deck bench was on course for about 145 minutes
against the 120 that CI has. Merging the parallel fingers into one device with m = N is the next
step; until then the item stands in `signoff/pending`.

Crossed corners (`make crossed`, outside CI) found the level shifters of the slower ring stopped
at fs, 1.5 V, -20 C and full scale, and a gate offset of -2.47 mV after the release at fs, 1.5 V,
85 C. Both are mended in the cells (the limiter pfet takes its gate from the level shifter's own
input, with a 24 um input device, and each reset switch on the gates has a pfet beside it), and
both crossings are rows of `signoff/crossed.toml`, which CI runs. In the local CI run of b19d84f
both passed with no lost level-shifter crossing, gate offsets of -0.17 and -0.38 mV and HD3 of
-79.7 and -73.8 dBc (fs_1v5_cold, fs_1v5_hot; SIGNOFF PASS); on the extracted core (stopped CI
run of 0108e0a) they read -78.09 and -73.04 dBc with gate offsets of -0.03 and -0.42 mV.
`doc/crossed_corners.rst` has every crossing with its figures before and after the fixes.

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
and 1.07 mV above vcm after the release on the curve bench at tt; with this one both sit 0.203 mV
above it (`signoff sim signoff/pintail.toml curve --corner tt`, extracted). vcm is also labelled
in the top cell, so that the benches find it when a planted layout fault keeps LVS from matching.

Each ring node of the extraction carries about 14.5 fF to its ring's top plane and up to 17.5 fF
to the next stage, against the 8 fF that the schematic estimates, so the rings run slower: on the
curve bench at tt the rest frequency fell from 5.85 to 5.34 MHz and Kvco from 13.29 to
12.24 MHz/V.

`signoff/core.toml` holds the extracted core to DRC, LVS and the noise row. Its figures come
from the stopped local CI runs of revisions 0108e0a and cb1beca, where it ended SIGNOFF PASS
both times:

| Check | Result |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS against `core.spice` without wire loads | 247 devices and 40 ports match |
| area | 43,590 um2 (about 195 um by 223 um) |
| wiring capacitance, C-only extraction | 3,492 fF |
| input_noise on the extracted core, tt / slow / fast | 2.66 / 2.39 / 2.88 uVrms (at most 12) |
| planted fault `core_crossed_finger` | caught by LVS |

The planted ring fault of `signoff/pintail.toml` is still a patch to the ring stage's schematic.
Its layout counterpart (the nfet fingers of each stage's p-side feed-forward inverter moved from
forward_n to forward_p in `layout/ring.tcl`) was run on a patched copy: the rings ran at 2.27 MHz
at tt, below the wanted band, and the startup bench counted none running. It returns with the
extracted core in the benches.

## Set-up

Two commands do all set-up on a fresh machine with the project's tools (ngspice, xschem, Magic,
KLayout, netgen, Icarus Verilog, the SKY130 kit under `$PDK_ROOT` and `signoff`):

| What | Command |
|---|---|
| main job: the whole channel at the typical corner | `make channel` |
| the tests: measurement scripts, decoder cases, then `signoff run` on each configuration in `signoff/` | `make test` |

Both commands first put numpy and pytest into `build/venv` and build from source the netlists,
the kit's standard cells extracted from their layouts, the core's layout and the logic. `.ci/run` installs the Debian packages it needs, runs `make test` and prints its wall
time and total CPU as its last line.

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
| `rtl/`, `tb/` | synthesisable logic, its d_cosim wrapper for the channel bench and the decoder's directed cases |
| `benches/` | ngspice decks, their post scripts, the channel and code-hold command benches and the slice comparison |
| `scripts/`, `tests/` | measurement code (raw files, phase counts, frequency, HD3, A-weighting, flip-flop toggles, slice comparison) and its tests; `tests/cases/` holds the decoder's listed misses and the crossed corners |
| `layout/` | Magic Tcl scripts of the core and the ring cell |
| `signoff/` | the configurations, the locked limits copy and the open items |
| `doc/` | design review table, design notes, crossed corners |
