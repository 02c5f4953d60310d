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

Apart from the drawn core below, every figure comes from a simulation of the schematics
(estimated wire loads, and the kit's standard cells as extracted from their layouts). The table
gives the figures of the local `.ci/run` on a clean clone of revision b19d84f on 2026-12-20,
whose circuits and benches are those of this revision; the drawn core came after it and its
figures come from its own run below. Corners: tt is typical, 1.8 V, 27 C; slow is ss, 1.5 V,
-20 C, resistors and capacitors high; fast is ff, 1.98 V, 85 C, low.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| function_typical, code_agreement | at most 1 LSB | 1.000 LSB | 1.000 LSB | 1.000 LSB | channel, 100 master periods in four segments |
| missed_cycles | 0 cycles | 0 | 0 | 0 | channel |
| hd3 at -6 dBFS | at most -60 dBc | -73.3 dBc | -69.9 dBc | -73.3 dBc | curve |
| shifter_crossings (own row) | 0 lost crossings | 0 | 0 | 0 | curve |
| input_noise, A-weighted, GM and degeneration | at most 12 uVrms | 2.66 uV | 2.38 uV | 2.89 uV | noise (.noise estimate) |
| startup | 2 rings | 2 | 2 | 2 | startup |
| power | at most 300 uW | 230.5 uW | | | power (whole channel at zero input, code 16, so it holds more than the listed blocks) |
| mismatch_start, mismatch_monotonic, mismatch_kvco | 1, 1, sigma/mean at most 3% | | 40 of 40, 40 of 40, 0.21% | | mismatch, 40 seeds |
| code_hold_edges, code_hold_pulse (own rows) | 0 periods, at least 5 ns | 0, 15.54 ns | 0, 15.73 ns | 0, 15.47 ns | code_hold, run alone (see below) |
| model_agreement, sndr | 0.5% FS, 66 dB | open | open | open | the model is not built yet |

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
corner. The local `.ci/run` took 5,833 s of wall time and 42,103 s of user CPU on eight cores.

One bench of that CI run failed. While the channel's segments ran, the code search of code_hold
was given a lower priority by hand, and its clock-generator runs then passed the 10-minute limit
that each had, so code_hold printed no figure, `signoff run` on `signoff/pintail.toml` ended
SIGNOFF FAIL and `.ci/run` exited with an error. Every other row came out as in the table. Each run's own limit is now 45 minutes and the bench's 100, and code_hold was
run again alone on this revision (`signoff sim signoff/pintail.toml code_hold --corner
tt,slow,fast`): codes 9 / 10 / 8, eight edges in every master period at all four supply and
temperature extremes, and a shortest pulse of 15.47 ns. The drawn core and its
configuration came after that CI run and were run on their own (below).

Crossed corners (`make crossed`, outside CI) found the level shifters of the slower ring stopped
at fs, 1.5 V, -20 C and full scale, and a gate offset of -2.47 mV after the release at fs, 1.5 V,
85 C. Both are mended in the cells (the limiter pfet takes its gate from the level shifter's own
input, with a 24 um input device, and each reset switch on the gates has a pfet beside it), and
both crossings are rows of `signoff/crossed.toml`, which CI runs. In the local CI run both
passed with no lost level-shifter crossing, gate offsets of -0.17 and -0.38 mV and HD3 of -79.7
and -73.8 dBc (fs_1v5_cold, fs_1v5_hot; SIGNOFF PASS).
`doc/crossed_corners.rst` has every crossing with its figures before and after the fixes.

### Drawn core

`layout/core.tcl` draws the core with the kit's device generators in Magic (`make layout`) and
places the ring cell of `layout/ring.tcl` twice. The twenty input units form one row in the
pattern ABBA five times with a dummy at each end, the four degeneration strips are interleaved
(p n n p) beside the replica chain, and the bias rows sit below them, each in its own well with a
tap ring. The rings stand on either side, turned so that their supply rails face the axis and
mirrored about it, ring p on the left, each inside a vss guard ring. `doc/core_layout.png` shows
it (`make layout-png`). `signoff/core.toml` holds the extracted core to the noise row. The
figures below come from `signoff run signoff/core.toml` on this revision, run on its own after
the local CI run above (SIGNOFF PASS); the noise figures are from the extracted core:

| Check | Result |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS against `core.spice` without wire loads | 247 devices and 40 ports match |
| area | 41,982 um2 (about 188 um by 223 um) |
| wiring capacitance, C-only extraction | 3,362 fF |
| input_noise on the extracted core, tt / slow / fast | 2.66 / 2.39 / 2.88 uVrms (at most 12) |
| planted fault `core_crossed_finger` | caught by LVS |

The benches of `signoff/pintail.toml` still simulate the core's schematic. Note that a Magic
extraction of the ring cell alone gave about 92 fF on each ring node, most of it coupling to
the tracks of the neighbouring stages, against the 8 fF that the schematic estimates, so the
ring frequencies are expected to fall once the extracted core is in the benches; that has not
been simulated yet.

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
