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

RESULTS_TABLE

## Set-up

Two commands do all set-up on a fresh machine with the project's tools (ngspice, xschem, Icarus
Verilog, the SKY130 kit under `$PDK_ROOT` and `signoff`):

| What | Command |
|---|---|
| main job: the whole channel at the typical corner | `make channel` |
| the tests: measurement scripts, then `signoff run` on each configuration in `signoff/` | `make test` |

`.ci/run` installs the Python packages into `build/venv`, builds the netlists and the logic from
source and runs `make test`.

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
