# pintail-mic

pintail-mic is one channel of an open-loop VCO-based audio ADC for the readout chip of a digital
MEMS microphone, in SKY130 with 1.8 V devices, for a 1.5 to 1.98 V supply and -20 to 85 C. A
pseudo-differential PMOS transconductor turns the MEMS signal into two ring-oscillator currents
that move in opposite directions. The phases of both eight-stage rings are encoded in Gray code
with a one-bit extension and sampled on a 24.576 MHz clock that a current-starved delay line and
an XOR tree make from the 3.072 MHz master clock (multi-rate sampling). The logic counts ring steps
per sampling edge, subtracts the two rings and decimates the difference with a CIC2 by 8 back to
3.072 MHz.

```
 MEMS p ─ inp ─► gm_half ─ top_p ─► ring p ─► 8 level shifters ─► Gray encoder + ext ─► 5 samplers ─┐
 MEMS n ─ inn ─► gm_half ─ top_n ─► ring n ─► 8 level shifters ─► Gray encoder + ext ─► 5 samplers ─┤
 ibias, rst_n ─► cm_bias (vcm, high-ohmic gate bias, fast settle in reset)                          │
 mclk ─► delay line (8 buffers, IDAC dl_code) ─► XOR tree ─► clk_ss ─► samplers and logic ◄─────────┘
                       └─ tap d8 ─► late detector          logic: decode, n - p, CIC2/8, test counters
```

## Results

Figures come from schematic simulations (estimated wire loads, no layout yet). The hd3, noise,
power and startup figures are from the local `.ci/run` of 2026-12-20 on this revision; the others
are from `signoff sim signoff/pintail.toml BENCH --corner CORNER` during design, as the table says. Corners:
tt is typical, 1.8 V, 27 C; slow is ss, 1.5 V, -20 C, resistors and capacitors high; fast is ff,
1.98 V, 85 C, low.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| hd3 at -6 dBFS | at most -60 dBc | -73.4 dBc | -69.5 dBc | -74.1 dBc | curve |
| input_noise, A-weighted, GM and degeneration | at most 12 uVrms | 2.66 uV | 2.38 uV | 2.88 uV | noise (.noise estimate) |
| power | at most 300 uW | 222 uW | | | power (whole channel at zero input, code 16, so it holds more than the listed blocks) |
| startup | 2 rings | 2 | 2 | 2 | startup |
| code_hold_edges, code_hold_pulse | 0 periods, at least 5 ns | 0, 15.6 ns | 0, 15.7 ns | 0, 15.5 ns | code_hold (local CI run) |
| mismatch_start, mismatch_monotonic, mismatch_kvco | 1, 1, sigma/mean at most 3% | | 1, 1, 0.20% | | mismatch, 40 seeds (local CI run) |
| function_typical, code_agreement, missed_cycles | 1 LSB, 0 cycles | 770 LSB, 174 cycles | 384 LSB, 71 cycles | 1233 LSB, 240 cycles | channel, 100 periods at reltol 5e-3 (local CI run; see below) |
| model_agreement, sndr | 0.5% FS, 66 dB | open | open | open | the model is not built yet |

Other figures of the same runs: rest frequency 6.05 / 4.80 / 6.24 MHz (startup), Kvco 13.7 /
12.4 / 13.7 MHz/V and ring swing +-28 / 33 / 27% of rest at full scale (curve); the delay-line code chosen by the
search is 9 / 10 / 8 with tau 17.0 / 17.7 / 17.4 ns, shortest clk_ss pulse 16.5 / 16.5 / 16.8 ns
and largest gap between rising edges 61 / 57 / 59 ns (channel, search stage).

The channel bench is not met yet. The 100-period run uses reltol 5e-3 so that it fits in CI, and
at reltol 5e-3 and 2e-3 the readout makes extension-parity errors of 16 steps at one slot of each
half period (80 LSB on a six-period run at tt). The same deck at reltol 1e-3 decoded every edge of
a 3.75 us slice right, and an earlier six-period run at reltol 1e-3 stayed within 1.0 LSB with no
lost cycle, but at that tolerance the 100-period run takes about 2.5 hours per corner. The rows
stand in `signoff/pending`.

Run time: a six-period slice of the channel took about 21 minutes at reltol 1e-3 and 1,243 CPU
seconds at reltol 5e-3 (search included). The 100-period channel bench took 4,485 / 3,446 / 4,363 CPU
seconds (tt / slow / fast), search included, in the local CI run, with the other benches
alongside; the three corners run side by side. The +full-scale step reached 250 / 256 / 243 mV
at the pins. The CI
wall time is printed by `.ci/run` as its last line; the local run took about 80 minutes and ended SIGNOFF FAIL on the planted
fault alone, whose patched sub-schematic the Makefile did not rebuild; that rule is mended and
the run was not repeated.

## Set-up

Two commands do all set-up on a fresh machine with the project's tools (ngspice, xschem, Icarus
Verilog, the SKY130 kit under `$PDK_ROOT` and `signoff`):

| What | Command |
|---|---|
| main job: the whole channel at the typical corner | `make channel` |
| the tests: measurement scripts, then `signoff run` on each configuration in `signoff/` | `make test` |

Both commands first put numpy and pytest into `build/venv` and build the netlists and the logic
from source. `.ci/run` installs the Debian packages it needs and runs `make test`.

`signoff` is the project's sign-off tool and is needed to run the tests. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While parts of the specification are still open the
verdict is SIGNOFF OPEN, and `signoff/pending` lists every open item with its reason.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `spice/` | hand-written levels above them: `core.spice`, `readout.spice`, `clock.spice`, `channel.spice` |
| `rtl/`, `tb/` | synthesisable logic, and its d_cosim wrapper for the channel bench |
| `benches/` | ngspice decks, their post scripts and the channel command bench |
| `scripts/`, `tests/` | measurement code (raw files, phase counts, frequency, HD3, A-weighting) and its tests |
| `signoff/` | the configuration, the locked limits copy and the open items |
| `doc/` | design review table and design notes |
