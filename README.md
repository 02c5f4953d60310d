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
(estimated wire loads).
The table gives the figures of the local `.ci/run` of 2026-12-20 on revision c879667, whose
benches are those of this revision except for the channel run's settings. Corners: tt is
typical, 1.8 V, 27 C; slow is ss, 1.5 V, -20 C, resistors and capacitors high; fast is ff,
1.98 V, 85 C, low.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| hd3 at -6 dBFS | at most -60 dBc | -73.4 dBc | -69.5 dBc | -74.1 dBc | curve |
| input_noise, A-weighted, GM and degeneration | at most 12 uVrms | 2.66 uV | 2.38 uV | 2.88 uV | noise (.noise estimate) |
| startup | 2 rings | 2 | 2 | 2 | startup |
| power | at most 300 uW | 227.8 uW | | | power (whole channel at zero input, code 16, so it holds more than the listed blocks) |
| code_hold_edges, code_hold_pulse | 0 periods, at least 5 ns | 0, 15.6 ns (two of four extremes) | 0, 15.7 ns (two of four) | 0, 16.4 ns (one of four) | code_hold (the run was stopped before it ended, see below) |
| mismatch_start, mismatch_monotonic, mismatch_kvco | 1, 1, sigma/mean at most 3% | | 40 of 40, 40 of 40, 0.20% | | mismatch, 40 seeds |
| function_typical, code_agreement, missed_cycles | 1 LSB, 0 cycles | open | open | open | channel, 100 periods (see below) |
| model_agreement, sndr | 0.5% FS, 66 dB | open | open | open | the model is not built yet |

The channel's code search chose code 9 / 10 / 8 (tt / slow / fast) with tau 16.97 / 17.67 /
17.34 ns, a shortest clk_ss pulse of 16.48 / 16.45 / 16.58 ns and a largest gap between rising
edges of 61.3 / 57.7 / 59.6 ns, in 674 / 620 / 690 CPU seconds (same run). The ring rests at
6.055 MHz at tt (startup, `signoff sim` on this revision).

The channel rows are open. On 6-period slices the new readout decodes within 1 LSB of the ring
phase with no lost cycle wherever the simulator keeps the extension flip-flops right, but at a
0.5 ns step limit ngspice flips them without a clock edge at tt and fast (reltol 5e-3, and even
2e-3), and only a 0.25 ns limit was clean. The 100-period run at a 0.5 ns limit already advanced
only 0.36 us of simulated time per minute in the local CI run, about 105 minutes at tt, so a
0.25 ns limit does not fit CI's 120 minutes with the three corners side by side. CI now runs the
channel with device bypass from the gate check on and a 95-minute limit, and
`doc/design_notes.rst` has the slice comparisons with their CPU. That local CI run was stopped
before its channel run and the planted fault ended. A local `.ci/run` of this revision was
started too, and its tt channel run advanced 0.56 us of simulated time per minute with bypass,
against 0.36 without, with every core busy. Scaled from that, CI should take about 85 minutes,
but that run was stopped with the session while its channel run was still going, so this
revision's CI wall time and total CPU were not measured here. `.ci/run` prints both as its last
line.

Crossed corners (`make crossed`, outside CI) found the level shifters of the slower ring stopped
at fs, 1.5 V, -20 C and full scale, and a gate offset of -2.47 mV after the release at fs, 1.5 V,
85 C. Fixes for both were simulated on a copy and are described in `doc/crossed_corners.rst`;
they are not in the cells yet and stand in `signoff/pending`.

### Drawn core

`layout/core.tcl` draws the core with the kit's device generators in Magic (`make layout`) and
places the ring cell of `layout/ring.tcl` twice. The twenty input units form one row in the
pattern ABBA five times with a dummy at each end, the four degeneration strips are interleaved
(p n n p) beside the replica chain, and the bias rows sit below them, each in its own well with a
tap ring. The rings stand on either side, turned so that their supply rails face the axis and
mirrored about it, ring p on the left, each inside a vss guard ring. `doc/core_layout.png` shows
it (`make layout-png`). `signoff/core.toml` holds the extracted core to the noise row:

| Check | Result |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS against `core.spice` without wire loads | 247 devices and 40 ports match |
| area | 41,982 um2 (about 188 um by 223 um) |
| wiring capacitance, C-only extraction | 3,362 fF |
| input_noise on the extracted core, tt / slow / fast | 2.66 / 2.39 / 2.88 uVrms (at most 12) |
| planted fault `core_crossed_finger` | caught by LVS |

The benches of `signoff/pintail.toml` still simulate the core's schematic.

## Set-up

Two commands do all set-up on a fresh machine with the project's tools (ngspice, xschem, Icarus
Verilog, the SKY130 kit under `$PDK_ROOT` and `signoff`):

| What | Command |
|---|---|
| main job: the whole channel at the typical corner | `make channel` |
| the tests: measurement scripts, decoder cases, then `signoff run` on each configuration in `signoff/` | `make test` |

Both commands first put numpy and pytest into `build/venv` and build the netlists and the logic
from source. `.ci/run` installs the Debian packages it needs, runs `make test` and prints its wall
time and total CPU as its last line.

`signoff` is the project's sign-off tool and is needed to run the tests. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While parts of the specification are still open the
verdict is SIGNOFF OPEN, and `signoff/pending` lists every open item with its reason.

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
