#!/usr/bin/env python3
"""Channel bench: delay-line code search on the transistor clock generator, then the whole channel."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scripts import phase_count, rawfile  # noqa: E402

PERIOD = 1 / 3.072e6
FULL_SCALE = 0.25            # peak differential at the pins
MEMS_FARAD = 1e-12           # bench model of each MEMS half
INPUT_DIVIDER = 1.54         # MEMS source over pin amplitude, from the curve bench's pin span
RELEASE = 3e-6               # rst_n rises here; supply ramp and bias settling come first
PERIODS = int(os.environ.get("CHANNEL_PERIODS", "100"))
SEARCH_PERIODS = 8
CODE_BITS = 5


class BenchError(RuntimeError):
    pass


def corner():
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]), "dir": Path(os.environ["SIGNOFF_DIR"]),
                "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; this bench runs under signoff") from None


def sources(vdd, code, release, reference=2e-6):
    """Supply, reference current, clock, reset and code pins, each through a real source impedance."""
    bits = [(code >> bit) & 1 for bit in range(CODE_BITS - 1, -1, -1)]
    lines = [
        f"vsupply vdd_source 0 pwl(0 0 1u {vdd})",
        "rsupply vdd_source vdd 1",
        "cdecouple vdd 0 1n",
        # the readout chip's bias block, a source of 100 MOhm, ramped with the supply
        f"ibias 0 ibias pwl(0 0 1u {reference:.3e})",
        "rbias ibias 0 100meg",
        f"vmclk mclk_source 0 pulse(0 {vdd} 1.2u 1n 1n {PERIOD / 2 - 1e-9:.6e} {PERIOD:.6e})",
        "rmclk mclk_source mclk 200",
        f"vreset reset_source 0 pwl(0 0 {release:.4e} 0 {release + 5e-9:.4e} {vdd})",
        "rreset reset_source rst_n 1k",
        "vtest test_en 0 0",
    ]
    for index, bit in enumerate(bits):
        lines.append(f"vcode{CODE_BITS - 1 - index} code{CODE_BITS - 1 - index}_source 0 {bit * vdd}")
        lines.append(f"rcode{CODE_BITS - 1 - index} code{CODE_BITS - 1 - index}_source code{CODE_BITS - 1 - index} 1k")
    return lines


def logic(vdd, words="wp4 wp3 wp2 wp1 wp0 wn4 wn3 wn2 wn1 wn0"):
    """The logic through d_cosim; clock and reset bridges have one threshold so no x reaches Icarus.

    The sampler words reach the logic 1 ns late. A sampler output moves a few hundred ps after its
    clk_ss edge, and at this run's step size both can fall on one time point, so the logic would
    capture some words from the same edge and some from the one before. The delay stands for the
    hold time that the flow must give the logic's inputs against the samplers.
    """
    half = vdd / 2
    return [
        "* logic input pins and wire",
        "cload_clk clk_ss 0 20f",
        "cload_d8 d8 0 5f",
        "abridge_clock [clk_ss mclk rst_n d8 test_en] [dclk_ss dmclk drst_n dd8 dtest_en] bridge_clock",
        f".model bridge_clock adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p",
        f"abridge_words [{words}] [dwp4 dwp3 dwp2 dwp1 dwp0 dwn4 dwn3 dwn2 dwn1 dwn0] bridge_words",
        f".model bridge_words adc_bridge in_low={half} in_high={half} rise_delay=1n fall_delay=1n",
        "alogic [dclk_ss dmclk drst_n dd8 dtest_en dwp4 dwp3 dwp2 dwp1 dwp0 dwn4 dwn3 dwn2 dwn1 dwn0]"
        " [dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0"
        " dstrobe dsdo] null logic_model",
        '.model logic_model d_cosim simulation="ivlng" sim_args=["logic.vvp"]',
    ]


def compile_logic(folder):
    sources_ = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb" / "channel_cosim.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "logic.vvp"), *sources_], check=True)


def run_deck(folder, name, body, header, netlist, minutes):
    deck = folder / f"{name}.sp"
    # The hand-written levels place kit cells of their own (the dummy loads), which the cells'
    # netlist does not carry; ngspice keeps the first definition of the others.
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = [f"* {name}", f".include {header}", f".include {netlist}", f".include {kit_cells}",
            *[f".include {ROOT}/spice/{name}.spice" for name in ("core", "readout", "clock", "channel")],
            *body, ".end", ""]
    deck.write_text("\n".join(text))
    log = folder / f"{name}.log"
    (folder / "cosim.log").unlink(missing_ok=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    text = log.read_text(errors="replace")
    # Icarus reports what it can't compile as SORRY and then runs nothing, so that fails too.
    if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR|SORRY)\b|Timestep too small|simulation\(s\) aborted", text):
        raise BenchError(f"ngspice failed in {name}; see {log}")
    return text


def read_log(folder):
    """The logic's per-edge log: time, advance_p, advance_n, valid, frame, late, edges, dout."""
    path = folder / "cosim.log"
    if not path.exists():
        raise BenchError("the logic wrote no log, so d_cosim did not run")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 8:
            raise BenchError(f"cosim.log line {number} is garbled: {line!r}")
        try:
            rows.append([float(words[0])] + [float(word) for word in words[1:]])
        except ValueError:
            raise BenchError(f"cosim.log line {number} holds an x or z: {line!r}") from None
    if not rows:
        raise BenchError("the logic saw no sampling edge")
    return np.array(rows)


def code_passes(folder, conditions, code):
    """Eight master periods of the clock generator at one code; the logic's late flag and edge counts decide."""
    stop = 1.2e-6 + SEARCH_PERIODS * PERIOD
    # Without cm_bias beside it, the IDAC gets its half of the 2 uA reference alone.
    body = sources(conditions["vdd"], code, 1e-6, reference=1e-6) + logic(conditions["vdd"], " ".join(["vss"] * 10)) + [
        "vss vss 0 0",
        "xclock vdd ibias mclk code4 code3 code2 code1 code0 clk_ss d8 vss clock",
        "* ten sampler clock inputs",
        *[f"xload{k} vdd vss clk_ss load_q{k} vss sampler" for k in range(10)],
        *[f"cload_q{k} load_q{k} 0 10f" for k in range(10)],
        ".options klu",
        ".save v(clk_ss) v(d8) v(mclk)",
        f".tran 1n {stop:.4e}",
        ".control", "set filetype=binary", "run", f"write search{code}.raw v(clk_ss) v(mclk) v(d8)", "quit", ".endc",
    ]
    run_deck(folder, f"search{code}", body, conditions["header"], conditions["netlist"], 10)
    log = read_log(folder)
    (folder / "cosim.log").rename(folder / f"search{code}.cosim.log")
    # The first three frames still hold the logic's reset and the first partial period.
    frames = log[log[:, 4] == 1]
    settled = frames[3:]
    if len(settled) < SEARCH_PERIODS - 4:
        return False, log
    late = np.any(settled[:, 5] != 0)
    edges_ok = np.all(settled[:, 6] == 8)
    return (not late) and edges_ok, log


def clock_figures(folder, code, vdd):
    vectors = rawfile.read(folder / f"search{code}.raw")
    time, clock = vectors["time"], vectors["v(clk_ss)"]
    settled = time > 1.2e-6 + 2 * PERIOD
    rising = phase_count.rising_edges(time[settled], clock[settled], vdd / 2)
    falling = phase_count.rising_edges(time[settled], -clock[settled], -vdd / 2)
    if len(rising) < 16 or len(falling) < 16:
        raise BenchError(f"clk_ss shows {len(rising)} rising edges at code {code}")
    pulses = [f - r for r in rising for f in falling[falling > r][:1]]
    lows = [r - f for f in falling for r in rising[rising > f][:1]]
    gaps = np.diff(rising)
    # tau: within one master half period, rising edges are two buffer delays apart
    tau = np.median(gaps[gaps < PERIOD / 4]) / 2
    return tau, min(min(pulses), min(lows)), max(gaps)


def search(folder, conditions):
    """Slowest code with no late flag and no edge error, by bisection; then two codes faster, checked.

    A higher code means more current and a shorter delay, so codes pass from some code upward.
    """
    passing = {31: code_passes(folder, conditions, 31)[0]}
    if not passing[31]:
        raise BenchError("no delay-line code passes: the part fails")
    failing, slowest = -1, 31
    while slowest - failing > 1:
        middle = (failing + slowest) // 2
        passing[middle] = code_passes(folder, conditions, middle)[0]
        if passing[middle]:
            slowest = middle
        else:
            failing = middle
    chosen = min(slowest + 2, 31)
    if chosen not in passing:
        passing[chosen] = code_passes(folder, conditions, chosen)[0]
    print("search: " + " ".join(f"{code}:{'pass' if ok else 'fail'}" for code, ok in sorted(passing.items())))
    if not passing[chosen]:
        raise BenchError(f"code {chosen}, two faster than the slowest passing code {slowest}, fails its check")
    return chosen


def stimulus():
    """Differential input at the MEMS sources: DC steps to +-full scale, then a slow ramp.

    The source is scaled for the capacitive divider of the MEMS and the input pin, which the
    bench then measures at the pins.
    """
    start = RELEASE + 2 * PERIOD
    level = FULL_SCALE / 2 * INPUT_DIVIDER
    edge = 10e-9
    points = [(0, 0), (start, 0), (start + edge, level), (start + 15 * PERIOD, level),
              (start + 15 * PERIOD + edge, -level), (start + 30 * PERIOD, -level),
              (start + 30 * PERIOD + edge, 0), (start + 45 * PERIOD, 0),
              (start + 50 * PERIOD, -level), (start + PERIODS * PERIOD, level)]
    plus = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    minus = " ".join(f"{t:.6e} {-v:.6e}" for t, v in points)
    return [f"vmems_p mems_p 0 pwl({plus})", f"vmems_n mems_n 0 pwl({minus})",
            f"cmems_p mems_p inp {MEMS_FARAD}", f"cmems_n mems_n inn {MEMS_FARAD}"], start


def channel(folder, conditions, code):
    vdd = conditions["vdd"]
    drive, start = stimulus()
    stop = start + PERIODS * PERIOD
    rings = [f"v(xchannel.{ring}{side}{k})" for ring in "pn" for side in "pn" for k in range(8)]
    rings += [f"v(xchannel.xreadout.t{ring}{k})" for ring in "pn" for k in range(8)]
    body = sources(vdd, code, RELEASE) + logic(vdd) + drive + [
        "vss vss 0 0",
        "xchannel vdd inp inn ibias mclk rst_n code4 code3 code2 code1 code0 clk_ss d8",
        "+ wp4 wp3 wp2 wp1 wp0 wn4 wn3 wn2 wn1 wn0 vss channel",
        *[f"cload_w{ring}{k} w{ring}{k} 0 10f" for ring in "pn" for k in range(5)],
        # The pseudo-resistors are near 1e12 Ohm; ngspice's default gmin would rival them.
        # This run checks counting, not linearity, so a looser reltol buys a 2.7x shorter run.
        ".options klu gmin=1e-15 reltol=5e-3",
        f".save v(clk_ss) v(inp) v(inn) v(xchannel.xcore.xbias.vcm) {' '.join(rings)}",
        f".tran 2n {stop:.6e}",
        # .save keeps par() nodes out, so the gate offsets are taken from plain node voltages
        *[f".meas tran {name} find v({node}) at={start - 10e-9:.6e}"
          for name, node in (("gate_p", "inp"), ("gate_n", "inn"), ("vcm", "xchannel.xcore.xbias.vcm"))],
        ".control", "set filetype=binary", "run",
        f"write channel.raw v(clk_ss) v(inp) v(inn) v(xchannel.xcore.xbias.vcm) {' '.join(rings)}",
        "quit", ".endc",
    ]
    text = run_deck(folder, "channel", body, conditions["header"], conditions["netlist"], int(os.environ.get("CHANNEL_MINUTES", "170")))
    found = {}
    for name in ("gate_p", "gate_n", "vcm"):
        value = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not value:
            raise BenchError(f"{name} was not measured")
        found[name] = float(value[1])
    offsets = [1e3 * (found["gate_p"] - found["vcm"]), 1e3 * (found["gate_n"] - found["vcm"])]
    for side, offset in zip("pn", offsets):
        print(f"gate_offset_{side}_mv = {offset:.4f}")
    return offsets, start


def agreement(folder, vdd, start):
    vectors = rawfile.read(folder / "channel.raw")
    time = vectors["time"]
    edges = phase_count.rising_edges(time, vectors["v(clk_ss)"], vdd / 2)
    log = read_log(folder)
    # The logic registers each sampler word at the next edge and decodes it one edge later,
    # so log line k holds the advance of the sample taken two edges before.
    latency = 2
    # Before reset release the clock generator is still starting and may glitch.
    log = log[log[:, 0] * 1e-9 > RELEASE]
    logged = log[:, 0] * 1e-9
    index = np.array([np.argmin(np.abs(edges - t)) for t in logged])
    if np.max(np.abs(edges[index] - logged)) > 2e-9 or len(set(index)) != len(index):
        raise BenchError("the logic's edges do not line up with clk_ss in the waveform")
    valid = np.nonzero(log[:, 3] == 1)[0]
    valid = valid[(index[valid] >= latency) & (edges[index[valid] - latency] > start)]
    if len(valid) < 6 * PERIODS:
        raise BenchError(f"only {len(valid)} decoded samples after the stimulus starts")
    sample_times = edges[index[valid] - latency]
    difference = vectors["v(inp)"] - vectors["v(inn)"]
    for name, first, last in (("pin_plus_mv", 2, 15), ("pin_minus_mv", 17, 30)):
        window = (time > start + first * PERIOD) & (time < start + last * PERIOD)
        print(f"{name} = {1e3 * np.mean(difference[window]):.2f}")
    # The level shifters report each ring crossing some 10 ns late, so the readout sees the ring
    # as it was that long before the sampling edge. Their delay is measured here from the ring and
    # level-shifter waveforms, and the ring's count is taken that much before each edge; the count
    # at the edge itself is printed beside it.
    worst, missed = 0.0, 0
    for ring, column in (("p", 1), ("n", 2)):
        pairs = [(vectors[f"v(xchannel.{ring}p{k})"], vectors[f"v(xchannel.{ring}n{k})"]) for k in range(8)]
        outputs = [vectors[f"v(xchannel.xreadout.t{ring}{k})"] - vdd / 2 for k in range(8)]
        delay = phase_count.readout_delay(time, pairs, outputs)
        steps = phase_count.step_times(time, pairs)
        raw_error, _ = phase_count.compare(log[valid, column], phase_count.count_at(steps, sample_times))
        counts = phase_count.count_at(steps, sample_times - delay)
        error, slips = phase_count.compare(log[valid, column], counts)
        print(f"ring_{ring}_readout_delay_ns = {delay * 1e9:.3f}")
        print(f"ring_{ring}_error_at_edge_lsb = {raw_error:.3f}")
        print(f"ring_{ring}_error_lsb = {error:.3f}")
        print(f"ring_{ring}_steps = {counts[-1] - counts[0]}")
        worst, missed = max(worst, error), missed + slips
    return worst, missed


def main():
    conditions = corner()
    folder = conditions["dir"]
    compile_logic(folder)
    code = search(folder, conditions)
    tau, shortest, gap = clock_figures(folder, code, conditions["vdd"])
    print(f"code = {code}")
    print(f"tau_ns = {tau * 1e9:.3f}")
    print(f"clk_ss_min_pulse_ns = {shortest * 1e9:.3f}")
    print(f"clk_ss_max_gap_ns = {gap * 1e9:.3f}")
    offsets, start = channel(folder, conditions, code)
    if max(abs(value) for value in offsets) > 2:
        raise BenchError(f"gate minus vcm is {max(map(abs, offsets)):.2f} mV before the stimulus, above 2 mV")
    error, missed = agreement(folder, conditions["vdd"], start)
    print(f"code_error_lsb = {error:.3f}")
    print(f"missed_cycles = {missed}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phase_count.PhaseError, rawfile.RawError, subprocess.CalledProcessError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
