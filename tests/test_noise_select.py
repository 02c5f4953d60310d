import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from noise_post import flat_transconductor  # noqa: E402

MODEL = "sky130_fd_pr__pfet_01v8_lvt"
STRIP = "sky130_fd_pr__res_high_po_1p41"


def core(lines):
    return "* core\n.subckt core vdd inp inn top_p top_n vss\n" + "\n".join(lines) + "\n.ends\n"


def units(side, count, start):
    return [f"X{start + k} top_{side} in{side} s_{side} vdd {MODEL} w=11.5\n+ l=2.2" for k in range(count)]


def test_finds_units_and_strips_only():
    lines = units("p", 10, 0) + units("n", 10, 10) + [
        f"X20 vdd s_p vss {STRIP} l=42.4",
        f"X21 s_n vdd vss {STRIP} l=42.4",
        f"X22 vdd s_p vss {STRIP} l=42.4",
        f"X23 vdd s_n vss {STRIP} l=42.4",
        f"X24 vdd vdd vdd vdd {MODEL} w=11.5 l=2.2",
        f"X25 vcm vcm replica vdd {MODEL} w=11.5 l=2.2",
        f"X26 vdd chain1 vss {STRIP} l=42.4",
        f"X27 chain4 replica vss {STRIP} l=42.4",
    ]
    found, strips = flat_transconductor(core(lines))
    assert found == {f"x{k}" for k in range(20)}
    assert strips == {"x20", "x21", "x22", "x23"}


def test_gate_on_a_ring_node_is_no_unit():
    found, strips = flat_transconductor(core([f"X0 top_p pp3 s_p vdd {MODEL} w=11.5 l=2.2", f"X1 vdd s_p vss {STRIP} l=42.4"]))
    assert found == set() and strips == set()


def test_other_subcircuit_and_garbage_are_ignored():
    text = ".subckt ring top vss\n" + "\n".join(units("p", 3, 0)) + "\n.ends\nnot a netlist at all\n"
    assert flat_transconductor(text) == (set(), set())
