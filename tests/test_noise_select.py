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
    assert found == {f"x{k}": 1 for k in range(20)}
    assert strips == {"x20": 1, "x21": 1, "x22": 1, "x23": 1}


def test_merged_units_count_by_m():
    lines = [f"X0 top_p inp s_p vdd {MODEL} ad=3.3 as=3.3 pd=23 ps=23 w=11.5 l=2.2 m=10 mult=10",
             f"X1 s_n inn top_n vdd {MODEL} ad=3.3 as=3.3 pd=23 ps=23 w=11.5 l=2.2 m=7 mult=7",
             f"X2 s_n inn top_n vdd {MODEL} ad=3.3 as=3.3 pd=23 ps=23 w=5 l=2.2 m=3 mult=3",
             f"X3 vdd s_p vss {STRIP} l=42.4", f"X4 vdd s_n vss {STRIP} l=42.4",
             f"X5 vcm vcm replica vdd {MODEL} w=11.5 l=2.2 m=2 mult=2"]
    found, strips = flat_transconductor(core(lines))
    assert found == {"x0": 10, "x1": 7, "x2": 3}
    assert sum(found.values()) == 20
    assert strips == {"x3": 1, "x4": 1}


def test_gate_on_a_ring_node_is_no_unit():
    found, strips = flat_transconductor(core([f"X0 top_p pp3 s_p vdd {MODEL} w=11.5 l=2.2", f"X1 vdd s_p vss {STRIP} l=42.4"]))
    assert found == {} and strips == {}


def test_other_subcircuit_and_garbage_are_ignored():
    text = ".subckt ring top vss\n" + "\n".join(units("p", 3, 0)) + "\n.ends\nnot a netlist at all\n"
    assert flat_transconductor(text) == ({}, {})
