#!/usr/bin/env python3
"""Channel bench: delay-line code search on the transistor clock generator, then the whole channel."""
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scripts import cic, phase_count, rawfile, toggles  # noqa: E402
from common import BenchError  # noqa: E402

PERIOD = 1 / 3.072e6
FULL_SCALE = 0.25            # peak differential at the pins
MEMS_FARAD = 1e-12           # bench model of each MEMS half
INPUT_DIVIDER = 1.54         # MEMS source over pin amplitude, from the curve bench's pin span
SETTLE = 2.5e-6              # supply ramp and bias settling before rst_n may rise
MCLK_START = 1.2e-6
RELEASE_AFTER_EDGE = 30e-9   # rst_n rises this long after the edge that opens the long gap
PERIODS = int(os.environ.get("CHANNEL_PERIODS", "100"))
SEARCH_PERIODS = 8
SEARCH_PROBES = 4            # clock-generator runs side by side in each round of the code search
# The slowest passing codes found so far lie between 6 and 8 at every corner and crossing, so the
# first round brackets them and the search ends after at most one more round of two runs; code 10
# is run too, so that a faster code failing above a passing one is still seen.
FIRST_PROBES = (5, 6, 8, 10)
# A search run takes about two CPU minutes, but with every core shared in CI it has taken over
# ten, so its own limit is only a guard against a hung simulator.
SEARCH_MINUTES = 45
CODE_BITS = 5
WORDS = "wp5 wp4 wp3 wp2 wp1 wp0 wn5 wn4 wn3 wn2 wn1 wn0"

# Transient settings of the channel run. "run" is what the bench uses; "reference" is the tight
# run that the slices in the design notes compare it with (CHANNEL_SETTINGS=reference). At a
# 0.5 ns step limit the simulator flips the kit flip-flops at any reltol that fits CI; a 0.25 ns
# limit kept them right on slices at every corner tried. See the design notes.
SETTINGS = {
    "run": {"options": "reltol=5e-3 trtol=1", "step": 0.25e-9},
    "reference": {"options": "reltol=1e-4", "step": 0.2e-9},
}
SEARCH_OPTIONS = "klu bypass=1"

# Extension flip-flops and the pins of their clocks, per ring
EXTENSIONS = [(f"xchannel.ext{edge}_{ring}", f"xchannel.xreadout.xenc_{ring}.clock_{edge}")
              for ring in "pn" for edge in "rf"]
TOGGLE_WINDOW = 2e-9

# The logic registers each sampler word at the next edge and decodes it one edge later, so log
# line k holds the advance of the sample taken two edges before.
LATENCY = 2
# One LSB of error in the running n - p count moves the sum over a frame of eight edges by up to
# 8, and dout, the difference of two frame sums, by up to 16.
DOUT_BOUND = 16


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
        f"vmclk mclk_source 0 pulse(0 {vdd} {MCLK_START:.4e} 1n 1n {PERIOD / 2 - 1e-9:.6e} {PERIOD:.6e})",
        "rmclk mclk_source mclk 200",
        f"vreset reset_source 0 pwl(0 0 {release:.4e} 0 {release + 5e-9:.4e} {vdd})",
        "rreset reset_source rst_n 1k",
        "vtest test_en 0 0",
    ]
    for index, bit in enumerate(bits):
        lines.append(f"vcode{CODE_BITS - 1 - index} code{CODE_BITS - 1 - index}_source 0 {bit * vdd}")
        lines.append(f"rcode{CODE_BITS - 1 - index} code{CODE_BITS - 1 - index}_source code{CODE_BITS - 1 - index} 1k")
    return lines


def logic(vdd, words=WORDS):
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
        f"abridge_words [{words}] [{' '.join('d' + word for word in WORDS.split())}] bridge_words",
        f".model bridge_words adc_bridge in_low={half} in_high={half} rise_delay=1n fall_delay=1n",
        f"alogic [dclk_ss dmclk drst_n dd8 dtest_en {' '.join('d' + word for word in WORDS.split())}]"
        " [dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0"
        " dstrobe dsdo] null logic_model",
        '.model logic_model d_cosim simulation="ivlng" sim_args=["logic.vvp"]',
    ]


def compile_logic(folder):
    sources_ = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb" / "channel_cosim.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "logic.vvp"), *sources_], check=True)


def drawn_core(netlist):
    """True when the cells' netlist holds the core as extracted from its layout: a flat subcircuit
    whose inner nets are named x1_n for the schematic's x1.n."""
    text = Path(netlist).read_text(errors="replace")
    body = re.search(r"(?ms)^\.subckt\s+core\b.*?^\.ends", text)
    return bool(body) and not re.search(r"(?m)^x\S*\s.*\bgm_half\s*$", body[0])


def vcm_node(netlist):
    """The common-mode node of the gate bias, as the deck must name it."""
    return "xchannel.xcore.xbias_vcm" if drawn_core(netlist) else "xchannel.xcore.xbias.vcm"


def start_deck(folder, name, body, header, netlist):
    """Write a deck that includes the cells and the hand-written levels, and start ngspice on it."""
    deck = folder / f"{name}.sp"
    # The hand-written levels place kit cells of their own (the dummy loads), which the cells'
    # netlist does not carry; ngspice keeps the first definition of the others.
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    # the drawn core comes extracted in the cells' netlist; its schematic level only without it
    levels = ["readout", "clock", "channel"] if drawn_core(netlist) else ["core", "readout", "clock", "channel"]
    text = [f"* {name}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            f".include {kit_cells}",
            *[f".include {ROOT}/spice/{level}.spice" for level in levels],
            *body, ".end", ""]
    deck.write_text("\n".join(text))
    (folder / "cosim.log").unlink(missing_ok=True)
    stream = open(folder / f"{name}.log", "w")
    # one thread for each ngspice run, since the segments already run side by side
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                            env=dict(os.environ, OMP_NUM_THREADS="1")), stream


def finish_deck(folder, name, started, minutes):
    process, stream = started
    try:
        code = process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"ngspice ran past {minutes} minutes in {folder / name}") from None
    finally:
        stream.close()
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace")
    # Icarus reports what it can't compile as SORRY and then runs nothing, so that fails too.
    if code != 0 or re.search(r"(?m)^(Error|ERROR|SORRY)\b|Timestep too small|simulation\(s\) aborted", text):
        raise BenchError(f"ngspice failed in {name}; see {log}")
    return text


def read_log(folder):
    """The logic's per-edge log: time, advance_p, advance_n, valid, frame, late, edges, dout, word_p, word_n."""
    path = folder / "cosim.log"
    if not path.exists():
        raise BenchError("the logic wrote no log, so d_cosim did not run")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 10:
            raise BenchError(f"cosim.log line {number} is garbled: {line!r}")
        try:
            rows.append([float(words[0])] + [float(word) for word in words[1:]])
        except ValueError:
            raise BenchError(f"cosim.log line {number} holds an x or z: {line!r}") from None
    if not rows:
        raise BenchError("the logic saw no sampling edge")
    return np.array(rows)


def run_folder(folder, name):
    """The folder of one ngspice run beside others, which holds its own copy of the logic."""
    where = folder / name
    where.mkdir(exist_ok=True)
    shutil.copy(folder / "logic.vvp", where / "logic.vvp")
    return where


def start_code(folder, conditions, code):
    """Eight master periods of the clock generator at one code, started in its own folder."""
    stop = MCLK_START + SEARCH_PERIODS * PERIOD
    # Without cm_bias beside it, the IDAC gets its half of the 2 uA reference alone.
    body = sources(conditions["vdd"], code, 1e-6, reference=1e-6) + logic(conditions["vdd"], " ".join(["vss"] * 12)) + [
        "vss vss 0 0",
        "xclock vdd ibias mclk code4 code3 code2 code1 code0 clk_ss d8 vss clock",
        "* twelve sampler clock inputs",
        *[f"xload{k} vdd vss clk_ss load_q{k} vss sampler" for k in range(12)],
        *[f"cload_q{k} load_q{k} 0 10f" for k in range(12)],
        f".options {SEARCH_OPTIONS}",
        ".save v(clk_ss) v(d8) v(mclk)",
        f".tran 1n {stop:.4e}",
        ".control", "set filetype=binary", "run", f"write search{code}.raw v(clk_ss) v(mclk) v(d8)", "quit", ".endc",
    ]
    where = run_folder(folder, f"search{code}")
    return where, start_deck(where, f"search{code}", body, conditions["header"], conditions["netlist"])


def judge_code(where, code, started):
    """The logic's late flag and edge counts decide whether a code passes."""
    finish_deck(where, f"search{code}", started, SEARCH_MINUTES)
    log = read_log(where)
    # The first three frames still hold the logic's reset and the first partial period.
    frames = log[log[:, 4] == 1]
    settled = frames[3:]
    if len(settled) < SEARCH_PERIODS - 4:
        return False, log
    late = np.any(settled[:, 5] != 0)
    edges_ok = np.all(settled[:, 6] == 8)
    return (not late) and edges_ok, log


def code_passes(folder, conditions, code):
    where, started = start_code(folder, conditions, code)
    return judge_code(where, code, started)


def search_raw(folder, code):
    return rawfile.read(folder / f"search{code}" / f"search{code}.raw")


def clock_figures(folder, code, vdd):
    vectors = search_raw(folder, code)
    time, clock = vectors["time"], vectors["v(clk_ss)"]
    settled = time > MCLK_START + 2 * PERIOD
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


def probes(failing, slowest, known, count=SEARCH_PROBES):
    """Codes for the next round of the search, none of them run before.

    Once the codes between the fastest failing and the slowest passing code fit in one round,
    the round also takes each code that could then be chosen (two faster than a possible
    slowest passing code), so the search ends with it. Otherwise it takes count codes spread
    evenly over that interval.
    """
    top = 2 ** CODE_BITS - 1
    inside = list(range(failing + 1, slowest))
    if len(inside) <= count:
        possible = inside + ([slowest] if slowest <= top else [])
        codes = set(inside) | {min(code + 2, top) for code in possible}
    else:
        codes = {inside[round(k * (len(inside) - 1) / (count - 1))] for k in range(count)}
    return sorted(codes - set(known))


def search(folder, conditions):
    """Slowest code with no late flag and no edge error, then two codes faster, checked.

    A higher code means more current and a shorter delay, so codes pass from some code upward.
    Each round runs a few codes side by side and narrows the interval between the fastest
    failing and the slowest passing code; a code that fails above one that passes stops the
    search, because the choice relies on that order.
    """
    passing = {}
    failing, slowest = -1, 2 ** CODE_BITS
    while slowest - failing > 1:
        codes = probes(failing, slowest, passing) if passing else FIRST_PROBES
        started = [(code, *start_code(folder, conditions, code)) for code in codes]
        for code, where, run in started:
            passing[code] = judge_code(where, code, run)[0]
        failing = max([failing] + [code for code, ok in passing.items() if not ok])
        slowest = min([slowest] + [code for code, ok in passing.items() if ok])
        if failing > slowest:
            raise BenchError(f"code {failing} fails although the slower code {slowest} passes")
    if slowest == 2 ** CODE_BITS:
        raise BenchError("no delay-line code passes: the part fails")
    chosen = min(slowest + 2, 31)
    if chosen not in passing:
        passing[chosen] = code_passes(folder, conditions, chosen)[0]
    print("search: " + " ".join(f"{code}:{'pass' if ok else 'fail'}" for code, ok in sorted(passing.items())))
    if not passing[chosen]:
        raise BenchError(f"code {chosen}, two faster than the slowest passing code {slowest}, fails its check")
    return chosen


# The 100 master periods of the stimulus as four runs of 25 periods, each from its own supply
# ramp and reset release, side by side: one run of 100 periods at the step limit that keeps the
# flip-flops right takes longer than CI can give. Each segment is (name, points, DC windows); a
# point is (master periods after the stimulus starts, input in units of full scale), and a DC
# window is (name, first, last period) where the ring frequencies are printed.
SEGMENTS = [
    ("plus", [(0, 1), (15, 1), (15, 0), (25, 0)], [("plus", 0, 15), ("zero", 15, 25)]),
    ("minus", [(0, -1), (15, -1), (15, 0), (25, 0)], [("minus", 0, 15)]),
    ("ramp_low", [(0, -1), (25, 0)], []),
    ("ramp_high", [(0, 0), (25, 1)], []),
]


def segments():
    """The stimulus segments. A short slice (CHANNEL_PERIODS below 30) is one run of three equal
    DC steps at +full scale, -full scale and zero."""
    if PERIODS < 30:
        third = PERIODS / 3
        points = [(0, 1), (third, 1), (third, -1), (2 * third, -1), (2 * third, 0), (PERIODS, 0)]
        return [("slice", points, [("plus", 0, third), ("minus", third, 2 * third), ("zero", 2 * third, PERIODS)])]
    if PERIODS != 100:
        raise BenchError(f"CHANNEL_PERIODS={PERIODS}: a full run has 100 periods, a slice fewer than 30")
    return SEGMENTS


def segment_periods(points):
    return points[-1][0] - points[0][0]


def release_time(folder, code, vdd):
    """Reset release 30 ns after the last sampling edge before a long gap, at or after SETTLE.

    The clock generator runs the same way in the search and in the channel run, so the search's
    waveform gives the phase of that edge within the master period. A release in the long gap
    leaves the samplers' last word from reset waiting for the logic, which must not read it.
    """
    vectors = search_raw(folder, code)
    time = vectors["time"]
    rising = phase_count.rising_edges(time, vectors["v(clk_ss)"], vdd / 2)
    rising = rising[rising > MCLK_START + 2 * PERIOD]
    gaps = np.diff(rising)
    if len(gaps) < 8:
        raise BenchError(f"only {len(rising)} clk_ss edges in the search run at code {code}")
    phase = (rising[np.argmax(gaps)] - MCLK_START) % PERIOD
    periods = np.ceil((SETTLE - MCLK_START - phase - RELEASE_AFTER_EDGE) / PERIOD)
    return MCLK_START + phase + periods * PERIOD + RELEASE_AFTER_EDGE


def stimulus(release, points):
    """Differential input at the MEMS sources for one segment: its points after a rest of two
    master periods past the release, each jump taken in 10 ns.

    The source is scaled for the capacitive divider of the MEMS and the input pin, which the
    bench then measures at the pins.
    """
    start = release + 2 * PERIOD
    level = FULL_SCALE / 2 * INPUT_DIVIDER
    edge = 10e-9
    wave = [(0, 0), (start, 0)]
    for periods, value in points:
        instant = start + periods * PERIOD
        if instant <= wave[-1][0]:
            instant = wave[-1][0] + edge
        wave.append((instant, value * level))
    plus = " ".join(f"{t:.6e} {v:.6e}" for t, v in wave)
    minus = " ".join(f"{t:.6e} {-v:.6e}" for t, v in wave)
    return [f"vmems_p mems_p 0 pwl({plus})", f"vmems_n mems_n 0 pwl({minus})",
            f"cmems_p mems_p inp {MEMS_FARAD}", f"cmems_n mems_n inn {MEMS_FARAD}"], start


def channel_body(conditions, code, settings, release, points):
    """The deck of one segment: the whole channel, its logic and its stimulus."""
    vdd = conditions["vdd"]
    drive, start = stimulus(release, points)
    stop = start + segment_periods(points) * PERIOD
    rings = [f"v(xchannel.{ring}{side}{k})" for ring in "pn" for side in "pn" for k in range(8)]
    rings += [f"v(xchannel.xreadout.t{ring}{k})" for ring in "pn" for k in range(8)]
    rings += [f"v({node})" for pair in EXTENSIONS for node in pair]
    vcm = vcm_node(conditions["netlist"])
    saved = f"v(clk_ss) v(inp) v(inn) v({vcm}) {' '.join(rings)}"
    body = sources(vdd, code, release) + logic(vdd) + drive + [
        "vss vss 0 0",
        "xchannel vdd inp inn ibias mclk rst_n code4 code3 code2 code1 code0 clk_ss d8",
        f"+ {WORDS} vss channel",
        *[f"cload_{word} {word} 0 10f" for word in WORDS.split()],
        # The pseudo-resistors are near 1e12 Ohm; ngspice's default gmin would rival them.
        # The run's tolerances and step limit come from the slices in the design notes.
        f".options klu gmin=1e-15 {settings['options']}",
        f".save {saved}",
        f".tran {settings['step']:.3e} {stop:.6e} 0 {settings['step']:.3e}",
        # .save keeps par() nodes out, so the gate offsets are taken from plain node voltages
        *[f".meas tran {name} find v({node}) at={start - 10e-9:.6e}"
          for name, node in (("gate_p", "inp"), ("gate_n", "inn"), ("vcm", vcm))],
        ".control", "set filetype=binary", "run", f"write channel.raw {saved}", "rusage all", "quit", ".endc",
    ]
    return body, start


def channel(folder, conditions, code, settings, release):
    """Every segment in a folder of its own, side by side, one ngspice thread each; their gate
    offsets before the stimulus, and each segment's folder and stimulus start."""
    runs = []
    for name, points, windows in segments():
        where = run_folder(folder, name)
        body, start = channel_body(conditions, code, settings, release, points)
        runs.append((name, where, start, windows, segment_periods(points),
                     start_deck(where, "channel", body, conditions["header"], conditions["netlist"])))
    texts, failures = [], []
    for name, where, start, windows, periods, started in runs:
        try:
            texts.append(finish_deck(where, "channel", started, int(os.environ.get("CHANNEL_MINUTES", "100"))))
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))
    worst = []
    for (name, where, start, windows, periods, _), text in zip(runs, texts):
        found = {}
        for quantity in ("gate_p", "gate_n", "vcm"):
            value = re.search(rf"(?m)^{quantity}\s*=\s*(\S+)", text)
            if not value:
                raise BenchError(f"{quantity} was not measured in segment {name}")
            found[quantity] = float(value[1])
        offsets = [1e3 * (found["gate_p"] - found["vcm"]), 1e3 * (found["gate_n"] - found["vcm"])]
        for side, offset in zip("pn", offsets):
            print(f"{name}_gate_offset_{side}_mv = {offset:.4f}")
        worst.append(max(abs(value) for value in offsets))
    return max(worst), [(name, where, start, windows, periods) for name, where, start, windows, periods, _ in runs]


def toggle_checks(vectors, vdd, release):
    """Extension toggles that follow no rising edge at their flip-flop's clock pin within 2 ns, and
    rising clock edges after the release that no toggle follows within 2 ns.

    The simulator has been seen to flip a kit flip-flop's state at a loose time step, and to leave
    it unflipped at a clean clock edge; the decoder reads either as a 16-step error, so any such
    event voids the run.
    """
    # A clock edge that meets the reset release toggles its flip-flop late, by the recovery
    # race; that is the circuit, not the simulator, so neither count starts before the release
    # has ended.
    time, spurious, missed = vectors["time"], 0, 0
    for output, clock in EXTENSIONS:
        found = toggles.spurious(time, vectors[f"v({clock})"], vectors[f"v({output})"], vdd / 2, TOGGLE_WINDOW,
                                 after=release + 20e-9)
        lost = toggles.missed(time, vectors[f"v({clock})"], vectors[f"v({output})"], vdd / 2, TOGGLE_WINDOW,
                              after=release + 20e-9)
        for instant in found[:3]:
            print(f"spurious toggle of {output} at {instant * 1e9:.2f} ns")
        for instant in lost[:3]:
            print(f"no toggle of {output} after its clock edge at {instant * 1e9:.2f} ns")
        spurious, missed = spurious + len(found), missed + len(lost)
    return spurious, missed


def output_check(log, index, edges, rings):
    """dout against a CIC2 by 8 of the two rings' own step counts, at every strobe.

    Each log line holds the registers after its edge, so the decimator sees one line's advances,
    valid flag and frame marker at the next edge. The reference takes the same valid edges and
    the same frame markers, with each ring's count taken one readout delay before the sample.
    Returns the largest difference in output codes and the number of strobes whose dout differs
    from the same model run on the logic's own advances.
    """
    if np.any(np.diff(index) != 1):
        raise BenchError("the logic's log skips a sampling edge")
    valid = log[:, 3].astype(int)
    frame = log[:, 4].astype(int)
    if np.any(valid[1:] & (index[:-1] < LATENCY)):
        raise BenchError("a valid advance comes before its sample could be taken")
    sample = edges[np.maximum(index - LATENCY, 0)]
    advances = {}
    for ring, (steps, delay) in rings.items():
        counts = phase_count.count_at(steps, sample - delay)
        advances[ring] = np.diff(counts, prepend=counts[0])
    reference = np.where(valid == 1, advances["n"] - advances["p"], 0)
    decoded = np.where(valid == 1, log[:, 2] - log[:, 1], 0)
    strobes = np.nonzero(frame[:-1] == 1)[0] + 1
    if len(strobes) < 2:
        raise BenchError(f"only {len(strobes)} output strobes in the log")
    expected = cic.cic2(reference[:-1], valid[:-1], frame[:-1])[strobes - 1]
    own = cic.cic2(decoded[:-1], valid[:-1], frame[:-1])[strobes - 1]
    logged = log[strobes, 7]
    return float(np.max(np.abs(logged - expected))), int(np.count_nonzero(logged != own))


def agreement(folder, vdd, release, start, windows, periods, name):
    vectors = rawfile.read(folder / "channel.raw")
    time = vectors["time"]
    events = toggle_checks(vectors, vdd, release)
    edges = phase_count.rising_edges(time, vectors["v(clk_ss)"], vdd / 2)
    log = read_log(folder)
    # Before reset release the clock generator is still starting and may glitch.
    log = log[log[:, 0] * 1e-9 > release]
    logged = log[:, 0] * 1e-9
    index = np.array([np.argmin(np.abs(edges - t)) for t in logged])
    if np.max(np.abs(edges[index] - logged)) > 2e-9 or len(set(index)) != len(index):
        raise BenchError("the logic's edges do not line up with clk_ss in the waveform")
    if not np.any(log[:, 3] == 1):
        raise BenchError(f"the logic gave no valid output after the release in segment {name}")
    edges_to_valid = int(np.argmax(log[:, 3] == 1)) + 1
    print(f"{name}_edges_to_valid = {edges_to_valid}")
    valid = np.nonzero(log[:, 3] == 1)[0]
    valid = valid[(index[valid] >= LATENCY) & (edges[index[valid] - LATENCY] > start)]
    if len(valid) < 6 * periods:
        raise BenchError(f"only {len(valid)} decoded samples after the stimulus starts in segment {name}")
    sample_times = edges[index[valid] - LATENCY]
    difference = vectors["v(inp)"] - vectors["v(inn)"]
    for window_name, first, last in windows:
        if window_name in ("plus", "minus"):
            window = (time > start + (first + 0.2 * (last - first)) * PERIOD) & (time < start + last * PERIOD)
            print(f"pin_{window_name}_mv = {1e3 * np.mean(difference[window]):.2f}")
    # The level shifters report each ring crossing some 10 ns late, so the readout sees the ring
    # as it was that long before the sampling edge. Their delay is measured here from the ring and
    # level-shifter waveforms, and the ring's count is taken that much before each edge; the count
    # at the edge itself is printed beside it.
    worst, missed, delays, rings = 0.0, 0, [], {}
    for ring, column in (("p", 1), ("n", 2)):
        pairs = [(vectors[f"v(xchannel.{ring}p{k})"], vectors[f"v(xchannel.{ring}n{k})"]) for k in range(8)]
        outputs = [vectors[f"v(xchannel.xreadout.t{ring}{k})"] - vdd / 2 for k in range(8)]
        every = phase_count.readout_delays(time, pairs, outputs)
        delay = float(np.median(every))
        delays.extend(every)
        ring_steps = phase_count.step_times(time, pairs)
        rings[ring] = (ring_steps, delay)
        raw_error, _ = phase_count.compare(log[valid, column], phase_count.count_at(ring_steps, sample_times))
        counts = phase_count.count_at(ring_steps, sample_times - delay)
        error, slips = phase_count.compare(log[valid, column], counts)
        print(f"{name}_ring_{ring}_readout_delay_ns = {delay * 1e9:.3f}")
        print(f"{name}_ring_{ring}_error_at_edge_lsb = {raw_error:.3f}")
        print(f"{name}_ring_{ring}_error_lsb = {error:.3f}")
        print(f"{name}_ring_{ring}_steps = {counts[-1] - counts[0]}")
        for window_name, first, last in windows:
            window = ring_steps[(ring_steps > start + first * PERIOD + 100e-9) & (ring_steps < start + last * PERIOD)]
            if len(window) < 17:
                raise BenchError(f"ring {ring} made {len(window)} steps on the {window_name} step of segment {name}")
            print(f"ring_{ring}_{window_name}_mhz = {(len(window) - 1) / (window[-1] - window[0]) / 16e6:.4f}")
        worst, missed = max(worst, error), missed + slips
    dout_error, logic_mismatches = output_check(log, index, edges, rings)
    print(f"{name}_dout_error_codes = {dout_error:.0f}")
    return {"error": worst, "missed": missed, "events": events, "delays": (min(delays), max(delays)),
            "dout_error": dout_error, "logic_mismatches": logic_mismatches, "edges_to_valid": edges_to_valid}


# Model agreement: frames on each ramp from the fifth after the ramp starts, sixteen of them
AGREEMENT_FIRST = 4
AGREEMENT_FRAMES = 16
TABLE_STEP = 5e-9


def strobe_codes(log, origin):
    """dout at each strobe of the logic's log, by the master period in which it is read."""
    frame = log[:, 4].astype(int)
    strobes = np.nonzero(frame[:-1] == 1)[0] + 1
    periods = np.floor((log[strobes, 0] * 1e-9 - origin) / PERIOD).astype(int) + 1
    return dict(zip(periods, log[strobes, 7]))


def mean_difference(channel_codes, model_codes, frames):
    """Mean dout of the channel minus that of the model over the same master periods."""
    frames = list(frames)
    missing = [k for k in frames if k not in channel_codes or k not in model_codes]
    if not frames or missing:
        raise BenchError(f"no output of the channel or of the model in master periods {missing or frames}")
    return float(np.mean([channel_codes[k] for k in frames]) - np.mean([model_codes[k] for k in frames]))


def model_agreement(folder, conditions, code, runs, curve):
    """dout of the transistor channel against the model on the channel's own pin voltage, as means
    over 16 outputs on each ramp, in percent of the full-scale output.

    The model takes the curve, lag and readout delay of the core's DC-point run at this corner and
    the clock edges of the code search, and no noise. Model time starts at the first rising mclk
    of the channel run.
    """
    import model_blocks
    clock = model_blocks.clock_parameters(folder, code, conditions["vdd"])
    model_blocks.write_parameters(folder / "model.par", clock, curve, (0.0, 0.0, 0.0))
    binary = model_blocks.build_model(folder)
    span = [np.polynomial.Polynomial(curve["n"]["coefficients"])(x) - np.polynomial.Polynomial(curve["p"]["coefficients"])(x)
            for x in (-1.0, 1.0)]
    full_scale = 128 * PERIOD * (span[1] - span[0]) / 2
    print(f"model_full_scale_codes = {full_scale:.2f}")
    worst = 0.0
    for name, where, start, windows, periods in runs:
        if not name.startswith("ramp"):
            continue
        vectors = rawfile.read(where / "channel.raw")
        time = vectors["time"]
        grid = np.arange(MCLK_START, time[-1], TABLE_STEP)
        pins = np.interp(grid, time, vectors["v(inp)"] - vectors["v(inn)"])
        table = where / "pins.txt"
        np.savetxt(table, np.column_stack([(grid - MCLK_START) * 1e9, pins]), fmt="%.4f %.7f")
        count = int((time[-1] - MCLK_START) / PERIOD) + 2
        model_time, model_codes = model_blocks.run_model(where, binary, "model_dout", [f"+table={table}", f"+periods={count}"],
                                                           parameters=folder / "model.par")
        model = dict(zip(np.rint(model_time / PERIOD).astype(int), model_codes))
        channel_codes = strobe_codes(read_log(where), MCLK_START)
        first = int(np.ceil((start - MCLK_START) / PERIOD)) + AGREEMENT_FIRST
        frames = range(first, first + AGREEMENT_FRAMES)
        difference = mean_difference(channel_codes, model, frames)
        print(f"{name}_model_difference_codes = {difference:.3f}")
        error = 100 * abs(difference) / full_scale
        print(f"{name}_model_error_pct_fs = {error:.3f}")
        worst = max(worst, error)
    return worst


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    conditions = corner()
    folder = conditions["dir"]
    settings = SETTINGS[os.environ.get("CHANNEL_SETTINGS", "run")]
    compile_logic(folder)
    # A slice for the design notes may reuse the code that the search chose in its partner run.
    if "CHANNEL_CODE" in os.environ:
        code = int(os.environ["CHANNEL_CODE"])
        code_passes(folder, conditions, code)
    else:
        code = search(folder, conditions)
    tau, shortest, gap = clock_figures(folder, code, conditions["vdd"])
    print(f"code = {code}")
    print(f"tau_ns = {tau * 1e9:.3f}")
    print(f"clk_ss_min_pulse_ns = {shortest * 1e9:.3f}")
    print(f"clk_ss_max_gap_ns = {gap * 1e9:.3f}")
    release = release_time(folder, code, conditions["vdd"])
    print(f"release_us = {release * 1e6:.4f}")
    search_cpu = cpu_seconds()
    print(f"search_cpu_seconds = {search_cpu:.0f}")

    # the core's DC points for the model, beside the segments
    import model_blocks
    curve_run = {}

    def dc_points():
        try:
            curve_run["run"] = model_blocks.run_deck(folder, "curve", model_blocks.curve_body(conditions), conditions)
        except (BenchError, subprocess.SubprocessError, OSError) as error:
            curve_run["error"] = error
    curve_thread = threading.Thread(target=dc_points)
    curve_thread.start()
    worst_offset, runs = channel(folder, conditions, code, settings, release)
    curve_thread.join()
    print(f"run_cpu_seconds = {cpu_seconds() - search_cpu:.0f}")
    if worst_offset > 2:
        raise BenchError(f"gate minus vcm is {worst_offset:.2f} mV before the stimulus, above 2 mV")
    found = [agreement(where, conditions["vdd"], release, start, windows, periods, name)
             for name, where, start, windows, periods in runs]
    spurious = sum(item["events"][0] for item in found)
    unanswered = sum(item["events"][1] for item in found)
    print(f"spurious_toggles = {spurious}")
    print(f"missed_toggles = {unanswered}")
    print(f"code_error_lsb = {max(item['error'] for item in found):.3f}")
    print(f"missed_cycles = {sum(item['missed'] for item in found)}")
    print(f"readout_delay_min_ns = {min(item['delays'][0] for item in found) * 1e9:.2f}")
    print(f"readout_delay_max_ns = {max(item['delays'][1] for item in found) * 1e9:.2f}")
    print(f"edges_to_first_valid = {max(item['edges_to_valid'] for item in found)}")
    print(f"dout_bound_codes = {DOUT_BOUND}")
    print(f"dout_logic_mismatches = {sum(item['logic_mismatches'] for item in found)}")
    print(f"dout_error_codes = {max(item['dout_error'] for item in found):.0f}")
    if "error" in curve_run:
        raise BenchError(f"the DC points for the model failed: {curve_run['error']}")
    curve = model_blocks.curve_parameters(*curve_run["run"], conditions["vdd"])
    if PERIODS == 100:
        print(f"model_error_pct_fs = {model_agreement(folder, conditions, code, runs, curve):.3f}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    if spurious or unanswered:
        raise BenchError(f"{spurious} extension toggles follow no clock edge and {unanswered} clock edges no toggle,"
                         " so the run can't be trusted")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phase_count.PhaseError, rawfile.RawError, subprocess.CalledProcessError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
