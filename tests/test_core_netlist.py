import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel  # noqa: E402

SCHEMATIC = """* cells
.subckt core vdd inp inn ibias rst_n top_p top_n vss
xgm_p vdd inp top_p vss gm_half
xgm_n vdd inn top_n vss gm_half
xbias vdd ibias rst_n inp inn vss cm_bias
.ends core
"""

EXTRACTED = """* core, extracted by Magic
.subckt core vdd inp inn ibias rst_n top_p top_n vss
X3 xbias_mid_p xbias_mid_p inp xbias_vcm sky130_fd_pr__pfet_01v8 w=0.42 l=1
C1 inp xbias_vcm 7.9e-15
.ends
"""


@pytest.mark.parametrize("text, node", [(SCHEMATIC, "xchannel.xcore.xbias.vcm"),
                                        (EXTRACTED, "xchannel.xcore.xbias_vcm")])
def test_vcm_is_named_as_the_netlist_holds_it(tmp_path, text, node):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    assert channel.vcm_node(netlist) == node
    assert channel.drawn_core(netlist) == (node.endswith("_vcm"))


def test_a_netlist_without_the_core_is_not_drawn(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring top vss p0 n0\n.ends\n")
    assert not channel.drawn_core(netlist)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.drawn_core(tmp_path / "absent.spice")
