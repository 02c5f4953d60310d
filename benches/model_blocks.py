"""Block simulations that give the real-number model its parameters at a corner, and the model's runs."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import channel
from channel import PERIOD, BenchError, ROOT

from scripts import phase_count, rawfile
from scripts.aweight import integrate

FULL_SCALE = 0.25
CURVE_POINTS = 9
CURVE_DEGREE = 5
CURVE_START, CURVE_LENGTH, CURVE_SETTLE = 3.0e-6, 1.0e-6, 0.3e-6
RELEASE = 2.5e-6
NOISE_BIASES = (-FULL_SCALE / 2, 0.0, FULL_SCALE / 2)
BOLTZMANN = 1.380649e-23
BIAS_CORNER = 1.0            # Hz, pole of the pseudo-resistors with the input capacitance
BAND = (20.0, 20e3)
# a device's own total, not its parts (1overf, id, rd ...), which ngspice lists beside it
TOTAL = re.compile(r"^onoise\.m\..*\.msky130_fd_pr__\w+$|^onoise_r\..*\.(rbody|rhead)$")
RING_NETS = {f"{ring}{side}{k}" for ring in "pn" for side in "pn" for k in range(8)}
CORE = ["xcore vdd inp inn ibias rst_n top_p top_n",
        "+ pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0",
        "+ np7 np6 np5 np4 np3 np2 np1 np0 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0 vss core"]
MODEL_SOURCES = ["rtl/cic2.sv", "rtl/pintail_logic.sv", "rtl/ring_decoder.sv", "rtl/test_counters.sv",
                 "model/readout_code.sv", "model/ring_readout.sv", "model/pintail_model.sv"]


def vcm(netlist):
    return "xcore.xbias_vcm" if channel.drawn_core(netlist) else "xcore.xbias.vcm"


def run_deck(folder, name, body, conditions, minutes=30):
    """One ngspice run of the core alone, in its own folder."""
    where = folder / name
    where.mkdir(exist_ok=True)
    deck = where / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", f".include {Path(conditions['header']).resolve()}",
                               f".include {Path(conditions['netlist']).resolve()}", *body, ".end", ""]))
    with open(where / f"{name}.log", "w") as stream:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=where, stdout=stream, stderr=subprocess.STDOUT,
                                 env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=minutes * 60)
    text = (where / f"{name}.log").read_text(errors="replace")
    if process.returncode != 0 or re.search(r"(?m)^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
        raise BenchError(f"ngspice failed in {name}; see {where / name}.log")
    return where, text


def core_lines(conditions, mems=True):
    vdd = conditions["vdd"]
    lines = [
        f"vsupply vdd_source 0 pwl(0 0 1u {vdd})", "rsupply vdd_source vdd 1", "cdecouple vdd 0 1n", "vss vss 0 0",
        "ibias 0 ibias pwl(0 0 1u 1u)", "rbias ibias 0 100meg",
        f"vreset reset_source 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 5e-9:.4e} {vdd})", "rreset reset_source rst_n 1k",
        *CORE,
    ]
    if mems:
        lines += ["cmems_p mems_p inp 1p", "cmems_n mems_n inn 1p"]
    return lines


# Transfer curve

def curve_body(conditions):
    """The core at 9 DC points over +-full scale, each level shifter loaded as in the readout."""
    # a little past full scale, so the fit spans the pins' whole range
    level = 1.05 * FULL_SCALE / 2 * channel.INPUT_DIVIDER
    points = np.linspace(-1, 1, CURVE_POINTS)
    wave_p, wave_n = ["0 0", f"{CURVE_START:.4e} 0"], ["0 0", f"{CURVE_START:.4e} 0"]
    for index, value in enumerate(points):
        start = CURVE_START + index * CURVE_LENGTH
        wave_p += [f"{start + 1e-9:.5e} {value * level:.5f}", f"{start + CURVE_LENGTH:.5e} {value * level:.5f}"]
        wave_n += [f"{start + 1e-9:.5e} {-value * level:.5f}", f"{start + CURVE_LENGTH:.5e} {-value * level:.5f}"]
    stop = CURVE_START + CURVE_POINTS * CURVE_LENGTH
    rings = [f"v({ring}{side}{k})" for ring in "pn" for side in "pn" for k in range(8)]
    shifted = [f"v(t{ring}{k})" for ring in "pn" for k in range(8)]
    node = vcm(conditions["netlist"])
    saved = f"v(inp) v(inn) v(vdd) {' '.join(rings + shifted)}"
    return core_lines(conditions) + [
        f".include {ROOT}/benches/loads_shifters.spice",
        f"vmems_p mems_p 0 pwl({' '.join(wave_p)})",
        f"vmems_n mems_n 0 pwl({' '.join(wave_n)})",
        ".options klu gmin=1e-15",
        f".tran 1n {stop:.4e}",
        f".meas tran gate_p find v(inp) at={CURVE_START - 10e-9:.4e}",
        f".meas tran gate_n find v(inn) at={CURVE_START - 10e-9:.4e}",
        f".meas tran gate_vcm find v({node}) at={CURVE_START - 10e-9:.4e}",
        ".control", "set filetype=binary", "run", f"write curve.raw {saved}", "quit", ".endc",
    ]


def measured(text, name):
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"{name} was not measured")
    return float(found[1])


def step_line(steps, start, stop):
    """Ring phase in steps as a line over one window: the step count against time, with an
    offset of its own for each of the 16 steps of a cycle, since they are not evenly spaced."""
    steps = np.asarray(steps, float)
    index = np.nonzero((steps >= start) & (steps <= stop))[0]
    slots = index % 16
    if index.size < 24 or np.unique(slots).size < 16:
        raise BenchError(f"a ring made {index.size} steps between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    design = np.zeros((index.size, 17))
    design[:, 0] = steps[index]
    design[np.arange(index.size), 1 + slots] = 1
    solution, *_ = np.linalg.lstsq(design, index.astype(float), rcond=None)
    return solution[0], float(np.mean(solution[1:]))


def step_lags(steps, windows, settle):
    """Frequency in each window and the lag at each step between windows, from the ring's steps.

    A ring whose frequency follows a step with a first-order lag tau loses tau times the change
    of frequency in phase against an instant change, so the two windows' phase lines meet the
    step instant that far apart.
    """
    lines = [step_line(steps, start + settle, stop) for start, stop in windows]
    slopes = np.array([line[0] for line in lines])
    lags = [((lines[k - 1][0] - lines[k][0]) * windows[k][0] + lines[k - 1][1] - lines[k][1])
            / (slopes[k] - slopes[k - 1]) for k in range(1, len(windows))]
    return slopes / 16, lags


def curve_parameters(where, text, vdd):
    """Curve coefficients, lag and readout delay of each ring from the DC-point run."""
    offsets = [1e3 * (measured(text, f"gate_{side}") - measured(text, "gate_vcm")) for side in "pn"]
    if max(abs(value) for value in offsets) > 2:
        raise BenchError(f"gate minus vcm is {offsets[0]:.3f} / {offsets[1]:.3f} mV before the curve, above 2 mV")
    vectors = rawfile.read(where / "curve.raw")
    time = vectors["time"]
    windows = [(CURVE_START + k * CURVE_LENGTH, CURVE_START + (k + 1) * CURVE_LENGTH) for k in range(CURVE_POINTS)]
    pins = np.array([np.mean((vectors["v(inp)"] - vectors["v(inn)"])[(time > a + CURVE_SETTLE) & (time < b)])
                     for a, b in windows])
    found = {"pins": pins, "offsets": offsets}
    for ring in "pn":
        pairs = [(vectors[f"v({ring}p{k})"], vectors[f"v({ring}n{k})"]) for k in range(8)]
        steps = phase_count.step_times(time, pairs)
        frequencies, lags = step_lags(steps, windows, CURVE_SETTLE)
        outputs = [vectors[f"v(t{ring}{k})"] - vdd / 2 for k in range(8)]
        delays = phase_count.readout_delays(time, pairs, outputs)
        fit = np.polynomial.Polynomial.fit(pins / FULL_SCALE, frequencies, CURVE_DEGREE, domain=[-1, 1], window=[-1, 1])
        found[ring] = {"frequencies": frequencies, "coefficients": fit.coef, "lag": float(np.median(lags)),
                       "lags": lags, "delay": float(np.median(delays))}
    return found


# Noise

def static_core(vdd):
    """The core on a steady supply and reference, out of reset."""
    return [f"vsupply vdd 0 {vdd}", "vss vss 0 0", "ibias 0 ibias 1u", f"vreset rst_n 0 {vdd}", *CORE]


def noise_body(conditions, bias):
    """.noise of the core with its gates driven about vcm, at a differential bias."""
    node = vcm(conditions["netlist"])
    vdd = conditions["vdd"]
    return [
        *static_core(vdd),
        f"vdiff diff 0 dc {bias:.5f} ac 1",
        f"bdrive_p inp 0 v = v({node}) + 0.5 * v(diff)",
        f"bdrive_n inn 0 v = v({node}) - 0.5 * v(diff)",
        ".noise v(top_n, top_p) vdiff dec 10 10 100k 1",
        ".control", "run", "setplot noise1", "write noise.raw all", "quit", ".endc",
    ]


def bias_body(conditions):
    """The core with its gates held only by the high-ohmic bias, each driven by an AC current.

    The bias sits at zero current in equilibrium, so its noise at a gate is 4 k T Re(Z) of the gate
    node. ngspice's .noise gives far less there, because the shot noise of its junctions and
    subthreshold channels vanishes at zero current.
    """
    vdd = conditions["vdd"]
    return [
        *static_core(vdd),
        "cmems_p inp 0 1p", "cmems_n inn 0 1p",
        "iprobe_p 0 inp dc 0 ac 1", "iprobe_n 0 inn dc 0 ac 0",
        # The gates hang on the pseudo-resistors alone here, so gmin must stay far below them.
        ".options gmin=1e-15",
        ".control", "ac dec 10 10 100k", "write impedance_p.raw v(inp)",
        "alter @iprobe_p[acmag] = 0", "alter @iprobe_n[acmag] = 1",
        "ac dec 10 10 100k", "write impedance_n.raw v(inn)", "quit", ".endc",
    ]


def statements(text):
    joined = re.sub(r"\n\+", " ", text)
    return [line.split() for line in joined.splitlines() if line.strip() and not line.startswith("*")]


def core_groups(netlist):
    """Instances of a flat core by block: the transconductor's units and strips, the ring devices,
    and the rest (the bias)."""
    devices, inside = [], False
    for words in statements(Path(netlist).read_text(errors="replace")):
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == "core"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), "")
            nodes = [node.lower() for node in words[1:words.index(model)]] if model else []
            devices.append((keyword, model, nodes))
    groups = {"transconductor": set(), "ring": set(), "bias": set()}
    sources = set()
    for name, model, nodes in devices:
        if "fet" in model and len(nodes) == 4 and nodes[1] in ("inp", "inn") and {nodes[0], nodes[2]} & {"top_p", "top_n"}:
            groups["transconductor"].add(name)
            sources |= {nodes[0], nodes[2]} - {"top_p", "top_n"}
    for name, model, nodes in devices:
        if name in groups["transconductor"]:
            continue
        if "res" in model and set(nodes[:2]) & sources:
            groups["transconductor"].add(name)
        elif set(nodes) & RING_NETS or ("fet" in model and set(nodes) <= {"top_p", "top_n", "vss"}):
            groups["ring"].add(name)
        else:
            groups["bias"].add(name)
    if not all(groups.values()):
        raise BenchError("the core's netlist has no " + ", ".join(k for k, v in groups.items() if not v))
    return groups


def block_of(name, groups):
    """Which block a .noise contribution belongs to, hierarchical or flat."""
    for block, marker in (("transconductor", ".xgm_"), ("ring", ".xring_"), ("bias", ".xbias.")):
        if marker in name:
            return block
    found = re.match(r"^onoise(?:\.m|_r|\.r)?\.xcore\.(x[^.]+)", name)
    if found:
        for block, members in groups.items():
            if found.group(1) in members:
                return block
    return None


def densities(vectors, groups, gain=None):
    """Pin-referred differential noise density of each block, V^2/Hz over frequency."""
    frequency = np.real(vectors["frequency"])
    if gain is None:
        gain = np.real(vectors["onoise_spectrum"]) / np.real(vectors["inoise_spectrum"])
    power = {block: np.zeros_like(frequency) for block in groups}
    counted = 0
    for name, values in vectors.items():
        if not TOTAL.match(name):
            continue
        block = block_of(name, groups)
        if block:
            power[block] = power[block] + np.real(values) ** 2
            counted += 1
    if counted == 0:
        raise BenchError("no device contributions in the .noise output")
    return frequency, {block: value / gain ** 2 for block, value in power.items()}


def fit_density(frequency, density):
    """S(f) = white + flicker / f + bias / f^2, none negative, fitted in the band on relative error."""
    band = (frequency >= BAND[0] / 2) & (frequency <= BAND[1] * 2)
    f, s = frequency[band], density[band]
    basis = np.stack([np.ones_like(f), 1 / f, 1 / f ** 2], axis=1) / s[:, None]
    best = None
    for mask in range(1, 8):
        chosen = [k for k in range(3) if mask >> k & 1]
        solution, *_ = np.linalg.lstsq(basis[:, chosen], np.ones_like(f), rcond=None)
        if np.any(solution < 0):
            continue
        coefficients = np.zeros(3)
        coefficients[chosen] = solution
        error = float(np.sum((basis @ coefficients - 1) ** 2))
        if best is None or error < best[0]:
            best = (error, coefficients)
    if best is None:
        raise BenchError("no noise fit with positive terms")
    return best[1]


def noise_parameters(folder, conditions):
    """Noise of each block at the pins: transconductor and ring from gates driven at three biases,
    the high-ohmic bias from the gates' impedance with the MEMS capacitance."""
    groups = core_groups(conditions["netlist"]) if channel.drawn_core(conditions["netlist"]) else {
        "transconductor": set(), "ring": set(), "bias": set()}
    found = {}
    ring = []
    for index, bias in enumerate(NOISE_BIASES):
        where, _ = run_deck(folder, f"noise{index}", noise_body(conditions, bias), conditions)
        frequency, blocks = densities(rawfile.read(where / "noise.raw"), groups)
        ring.append(blocks["ring"])
        if bias == 0.0:
            found["transconductor"] = blocks["transconductor"]
    found["ring"] = np.mean(ring, axis=0)
    where, _ = run_deck(folder, "bias", bias_body(conditions), conditions)
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    impedance = [rawfile.read(where / f"impedance_{side}.raw") for side in "pn"]
    frequency_b = np.real(impedance[0]["frequency"])
    if not np.allclose(frequency_b, frequency):
        raise BenchError("the .noise and .ac runs differ in frequency points")
    resistance = np.real(impedance[0]["v(inp)"]) + np.real(impedance[1]["v(inn)"])
    if np.any(resistance <= 0):
        raise BenchError("a gate node shows no loss, so its bias makes no noise")
    found["bias"] = thermal_density(resistance, kelvin)
    for block, density in found.items():
        if not np.all(np.isfinite(density)) or np.max(density) <= 0:
            raise BenchError(f"the {block} makes no noise in .noise")
    return frequency, found


def thermal_density(resistance, kelvin):
    """Voltage noise density 4 k T R of a resistance in equilibrium, V^2/Hz."""
    resistance = np.asarray(resistance, float)
    if not (np.all(np.isfinite(resistance)) and kelvin > 0):
        raise BenchError("resistance or temperature is not a number")
    return 4 * BOLTZMANN * kelvin * resistance


def a_weighted_uv(frequency, density):
    return integrate(frequency, np.sqrt(density), *BAND) * 1e6


# Clock generator

def clock_parameters(folder, code, vdd):
    """Rising clk_ss edges after each rising mclk, d8's delay and clk_ss's high time, from the search run."""
    vectors = channel.search_raw(folder, code)
    time = vectors["time"]
    masters = phase_count.rising_edges(time, vectors["v(mclk)"], vdd / 2)
    rising = phase_count.rising_edges(time, vectors["v(clk_ss)"], vdd / 2)
    falling = phase_count.rising_edges(time, -vectors["v(clk_ss)"], -vdd / 2)
    taps = phase_count.rising_edges(time, vectors["v(d8)"], vdd / 2)
    masters = masters[masters > channel.MCLK_START + 2 * PERIOD]
    offsets = []
    for start, stop in zip(masters[:-1], masters[1:]):
        inside = rising[(rising >= start) & (rising < stop)] - start
        if inside.size != 8:
            raise BenchError(f"{inside.size} clk_ss edges in a master period at code {code}")
        offsets.append(inside)
    if len(offsets) < 3:
        raise BenchError("fewer than three whole master periods in the search run")
    highs = [f - r for r in rising for f in falling[falling > r][:1]]
    delays = [t - m for m in masters for t in taps[taps > m][:1]]
    return {"edges": np.mean(offsets, axis=0), "high": float(np.median(highs)), "d8": float(np.median(delays))}


# The model

def write_parameters(path, clock, curve, noise):
    lines = [f"period_ns 0 {PERIOD * 1e9:.6f}"]
    lines += [f"edge_ns {k} {value * 1e9:.4f}" for k, value in enumerate(clock["edges"])]
    lines += [f"clock_high_ns 0 {clock['high'] * 1e9:.4f}", f"d8_delay_ns 0 {clock['d8'] * 1e9:.4f}"]
    for ring in "pn":
        lines += [f"curve_{ring}_hz {k} {value:.8e}" for k, value in enumerate(curve[ring]["coefficients"])]
    lines += [f"lag_ns {k} {curve[ring]['lag'] * 1e9:.4f}" for k, ring in enumerate("pn")]
    lines += [f"readout_delay_ns {k} {curve[ring]['delay'] * 1e9:.4f}" for k, ring in enumerate("pn")]
    white, flicker, bias = noise
    lines += [f"white_v2_hz 0 {white:.6e}", f"flicker_v2 0 {flicker:.6e}",
              f"bias_v2_hz 0 {bias / BIAS_CORNER ** 2:.6e}", f"bias_corner_hz 0 {BIAS_CORNER:.4f}"]
    path.write_text("\n".join(lines) + "\n")


def build_model(folder):
    """The model and the logic's RTL, in Verilator for the long records and in Icarus for a check."""
    sources = [str(ROOT / name) for name in MODEL_SOURCES]
    build = folder / "verilated"
    shutil.rmtree(build, ignore_errors=True)
    subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "-Wno-ZERODLY", "--top-module", "pintail_model", "--Mdir", str(build), "-o", "model", *sources],
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *sources], check=True)
    return build / "model"


def run_model(folder, binary, name, arguments, icarus=False, parameters=None):
    """One run of the model in folder; its dout at each rising mclk as (time in s, code)."""
    output = folder / f"{name}.txt"
    parameters = parameters or folder / "model.par"
    command = (["vvp", "-n", str(binary.parent.parent / "model.vvp")] if icarus else [str(binary)])
    result = subprocess.run(command + [f"+parameters={parameters}", f"+output={output}", *arguments],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists() or re.search(r"(?m)FATAL|ERROR", result.stdout + result.stderr):
        raise BenchError(f"the model failed in {name}: {(result.stdout + result.stderr)[-400:]}")
    rows = np.loadtxt(output, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != 2:
        raise BenchError(f"the model wrote no dout in {name}")
    return rows[:, 0] * 1e-9, rows[:, 1]
