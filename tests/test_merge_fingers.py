import re

import pytest

from scripts.merge_fingers import MergeError, merge

PFET = "sky130_fd_pr__pfet_01v8_lvt"
RESISTOR = "X9 vdd src vss sky130_fd_pr__res_high_po_1p41 l=42.4"


def netlist(*lines):
    return "\n".join(["* core, extracted by Magic", ".subckt core vdd inp top src vss", *lines,
                      "C0 inp vss 1.5e-15", "C1 top src 2.5e-16", ".ends core", ""])


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X") and "fet" in line:
            words = line.split()
            found[words[0]] = (words[1:6], {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)})
    return found


def test_four_fingers_become_one_device_with_their_junctions():
    text = merge(netlist(*[f"X{k} top inp src vdd {PFET} ad={k + 1} as=1 pd={2 * (k + 1)} ps=2 w=11 l=2.2"
                           for k in range(4)]))
    merged = devices(text)
    assert list(merged) == ["X0"]
    nodes, values = merged["X0"]
    assert nodes == ["top", "inp", "src", "vdd", PFET]
    assert values["m"] == 4 and values["mult"] == 4
    # four copies carry the sums: ad 1+2+3+4, as 4, pd 20, ps 8
    assert values["ad"] * 4 == pytest.approx(10)
    assert values["as"] * 4 == pytest.approx(4)
    assert values["pd"] * 4 == pytest.approx(20)
    assert values["ps"] * 4 == pytest.approx(8)
    assert values["w"] == 11 and values["l"] == 2.2


def test_a_swapped_finger_joins_its_group_on_the_right_side():
    text = merge(netlist(f"X0 top inp src vdd {PFET} ad=3 as=1 pd=6 ps=2 w=11 l=2.2",
                         f"X1 src inp top vdd {PFET} ad=1 as=3 pd=2 ps=6 w=11 l=2.2"))
    nodes, values = devices(text)["X0"]
    assert nodes[0] == "top" and nodes[2] == "src"
    assert values["m"] == 2
    # the drain side is top in both: 3 + 3, the source side 1 + 1
    assert values["ad"] * 2 == pytest.approx(6)
    assert values["as"] * 2 == pytest.approx(2)
    assert values["pd"] * 2 == pytest.approx(12)
    assert values["ps"] * 2 == pytest.approx(4)


@pytest.mark.parametrize("other", [
    f"X1 top inp vss vdd {PFET} ad=1 as=1 pd=2 ps=2 w=11 l=2.2",     # another source net
    f"X1 top top src vdd {PFET} ad=1 as=1 pd=2 ps=2 w=11 l=2.2",     # another gate
    f"X1 top inp src vdd {PFET} ad=1 as=1 pd=2 ps=2 w=5.5 l=2.2",    # another width
    f"X1 top inp src vdd sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=2 ps=2 w=11 l=2.2",
])
def test_a_finger_elsewhere_stays_apart(other):
    merged = devices(merge(netlist(f"X0 top inp src vdd {PFET} ad=1 as=1 pd=2 ps=2 w=11 l=2.2", other)))
    assert sorted(merged) == ["X0", "X1"]
    assert all("m" not in values for _, values in merged.values())


def test_every_capacitor_and_resistor_survives():
    text = merge(netlist(f"X0 top inp src vdd {PFET} ad=1 as=1 pd=2 ps=2 w=11 l=2.2",
                         f"X1 top inp src vdd {PFET} ad=1 as=1 pd=2 ps=2 w=11 l=2.2", RESISTOR))
    assert "C0 inp vss 1.5e-15" in text and "C1 top src 2.5e-16" in text
    assert RESISTOR in text
    assert text.rstrip().endswith(".ends core")


def test_scale_suffixes_are_read():
    values = devices(merge(netlist(f"X0 top inp src vdd {PFET} ad=1 as=1 pd=2 ps=1.5k w=11 l=2.2")))["X0"][1]
    assert values["ps"] == pytest.approx(1500)


@pytest.mark.parametrize("text", [
    netlist(f"X0 top inp src vdd {PFET} ad=1 as=1 pd=2 ps=2 w=11 l=2.2 m=2"),
    netlist(f"X0 top inp src vdd {PFET} ad=1 as=1 pd=2 ps=2 w=11 l=2.2 mult=2"),
    netlist(f"X0 top inp src vdd {PFET} ad=1 as=1 pd=2 ps=2 w=11"),            # cut line
    netlist(f"X0 top inp src vdd {PFET} ad=1 as=x pd=2 ps=2 w=11 l=2.2"),      # garbled value
    netlist(f"X0 top inp src {PFET} ad=1 as=1 pd=2 ps=2 w=11 l=2.2"),          # a terminal lost
    netlist(f"X0 top inp src vdd {PFET} ad=1 as=1 pd=2 ps=2 w=11 l=2.2").replace(".ends core\n", ""),
])
def test_a_garbled_cut_or_merged_netlist_fails(text):
    with pytest.raises(MergeError):
        merge(text)
