#!/usr/bin/env python3
"""Model bench: block runs at the corner, then the real-number model over an amplitude sweep of a 1 kHz tone."""
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402
import model_blocks as blocks  # noqa: E402
from channel import BenchError  # noqa: E402

from scripts import phase_count, rawfile, sndr  # noqa: E402

TONE = 1000.0
RATE = 3.072e6
AMPLITUDES = [-60, -40, -30, -20, -15, -10, -8, -6, -4, -3, -2, -1, 0]
SPECTRUM_AMPLITUDE = -6
WARMUP = 64                  # outputs before the record, past reset and the CIC's fill
RECORD = 153600              # 50 ms, a whole period of 20 Hz and 50 of the tone
CHECK_PERIODS = 400          # Icarus against Verilator on the same short record
SEED = 20261221
SWEEP_RUNS = 4               # model runs side by side, one thread each


def main():
    conditions = channel.corner()
    folder = conditions["dir"]
    channel.compile_logic(folder)

    # The core's runs and the model's build do not depend on the code, so they run beside the search.
    with ThreadPoolExecutor(2) as pool:
        core_runs = pool.submit(core_parameters, folder, conditions)
        built = pool.submit(blocks.build_model, folder)
        code = channel.search(folder, conditions)
        (where, text), (frequency, noise) = core_runs.result()
        binary = built.result()
    clock = blocks.clock_parameters(folder, code, conditions["vdd"])
    print(f"code = {code}")
    print("edges_ns = " + " ".join(f"{value * 1e9:.2f}" for value in clock["edges"]))

    curve = blocks.curve_parameters(where, text, conditions["vdd"])
    for side, offset in zip("pn", curve["offsets"]):
        print(f"gate_offset_{side}_mv = {offset:.4f}")
    for ring in "pn":
        print(f"rest_{ring}_mhz = {np.interp(0.0, curve['pins'], curve[ring]['frequencies']) / 1e6:.4f}")
        print(f"lag_{ring}_ns = {curve[ring]['lag'] * 1e9:.2f}")
        print(f"readout_delay_{ring}_ns = {curve[ring]['delay'] * 1e9:.2f}")

    for block, density in noise.items():
        print(f"noise_{block}_uv = {blocks.a_weighted_uv(frequency, density):.3f}")
    print("The ring's noise is an estimate: .noise of the rings held at their DC operating point at three biases.")
    total = sum(noise.values())
    fit = blocks.fit_density(frequency, total)
    modelled = fit[0] + fit[1] / frequency + fit[2] / frequency ** 2
    print(f"noise_total_uv = {blocks.a_weighted_uv(frequency, total):.3f}")
    print(f"noise_fit_uv = {blocks.a_weighted_uv(frequency, modelled):.3f}")
    blocks.write_parameters(folder / "model.par", clock, curve, fit)
    check = [f"+periods={CHECK_PERIODS}", f"+amplitude_dbfs={SPECTRUM_AMPLITUDE}", f"+tone_hz={TONE}", f"+seed={SEED}"]
    fast = blocks.run_model(folder, binary, "check_verilator", check)
    slow = blocks.run_model(folder, binary, "check_icarus", check, icarus=True)
    if fast[1].shape != slow[1].shape or np.any(fast[1] != slow[1]):
        raise BenchError("the model gives other words in Verilator than in Icarus")

    def tone(amplitude):
        _, codes = blocks.run_model(folder, binary, f"tone_{amplitude}dbfs", [f"+periods={WARMUP + RECORD + 8}",
                                    f"+amplitude_dbfs={amplitude}", f"+tone_hz={TONE}", f"+seed={SEED}"])
        record = codes[WARMUP:WARMUP + RECORD]
        if record.size != RECORD:
            raise BenchError(f"the model gave {codes.size} outputs at {amplitude} dBFS")
        return record

    with ThreadPoolExecutor(SWEEP_RUNS) as pool:
        records = list(pool.map(tone, AMPLITUDES))
    sweep = []
    for amplitude, record in zip(AMPLITUDES, records):
        value = sndr.sndr_dba(record, TONE, RATE)
        print(f"sndr_{abs(amplitude)}dbfs_dba = {value:.2f}")
        sweep.append((amplitude, value))
        if amplitude == SPECTRUM_AMPLITUDE:
            np.savetxt(folder / "record_minus6dbfs.txt", record, fmt="%d",
                       header=f"dout of the model at {amplitude} dBFS, {TONE:g} Hz, {RATE:g} outputs/s")
    np.savetxt(folder / "sweep.csv", np.array(sweep), fmt="%.3f", delimiter=",", header="amplitude_dbfs,sndr_dba")
    best, where_best = sndr.peak(sweep)
    print(f"sndr_peak_at_dbfs = {where_best}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    print(f"sndr_peak_dba = {best:.2f}")


def core_parameters(folder, conditions):
    """The core's DC points and its noise at the corner."""
    curve_run = blocks.run_deck(folder, "curve", blocks.curve_body(conditions), conditions)
    return curve_run, blocks.noise_parameters(folder, conditions)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, phase_count.PhaseError, rawfile.RawError, subprocess.CalledProcessError,
            subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
