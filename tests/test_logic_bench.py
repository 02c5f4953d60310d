import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
from logic import BenchError  # noqa: E402

DECODER_LOG = """PASS gray_order
  large_advances: advance 3 never decoded
FAIL large_advances (1 errors)
PASS random_soak
decoder cases expected: 3
decoder cases: 2 passed, 1 failed
large_advances
"""

LOGIC_LOG = """  dout_step: 108 outputs compared
PASS dout_step
FAIL late_flag (2 errors)
failures = 1
cases = 2
"""

RESET_LOG = """reset checked instants = 6000
reset test_sdo rises = 20
reset_unknown_bits = 4
"""


def test_decoder_log_read():
    failed, cases = logic.decoder_failures(DECODER_LOG, fewest=3)
    assert failed == ["large_advances"] and cases == 3


@pytest.mark.parametrize("edit", [
    ("decoder cases expected: 3", "decoder cases expected: 4"),
    ("PASS random_soak\n", ""),
    ("decoder cases: 2 passed, 1 failed\n", ""),
    ("decoder cases: 2 passed, 1 failed\n", "decoder cases: 2 passed, 1 failed\n" * 2),
])
def test_decoder_log_inconsistent(edit):
    with pytest.raises(BenchError):
        logic.decoder_failures(DECODER_LOG.replace(*edit), fewest=3)


def test_decoder_too_few_cases():
    with pytest.raises(BenchError):
        logic.decoder_failures(DECODER_LOG, fewest=4)


def test_logic_log_read():
    failed, cases = logic.logic_failures(LOGIC_LOG, expected=2)
    assert failed == ["late_flag"] and cases == 2


@pytest.mark.parametrize("edit", [
    ("failures = 1\n", ""),
    ("failures = 1", "failures = 0"),
    ("failures = 1", "failures = one"),
    ("cases = 2\n", ""),
    ("PASS dout_step\n", ""),
])
def test_logic_log_inconsistent(edit):
    with pytest.raises(BenchError):
        logic.logic_failures(LOGIC_LOG.replace(*edit), expected=2)


def test_logic_too_few_cases():
    with pytest.raises(BenchError):
        logic.logic_failures(LOGIC_LOG, expected=3)


def test_reset_log_read():
    assert logic.reset_unknown(RESET_LOG, instants=5000, rises=10) == 4


@pytest.mark.parametrize("edit", [
    ("reset_unknown_bits = 4\n", ""),
    ("reset checked instants = 6000", "reset checked instants = 100"),
    ("reset test_sdo rises = 20", "reset test_sdo rises = 0"),
])
def test_reset_log_inconsistent(edit):
    with pytest.raises(BenchError):
        logic.reset_unknown(RESET_LOG.replace(*edit), instants=5000, rises=10)


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus is not installed")


@needs_icarus
def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(BenchError):
        logic.build(tmp_path, "broken", [source])


@needs_icarus
def test_fatal_run_fails(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text("module fatal; initial begin $display(\"failures = 0\"); $fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(BenchError):
        logic.run(tmp_path, "fatal", logic.build(tmp_path, "fatal", [source]))


@needs_icarus
def test_run_without_finish_fails(tmp_path):
    # a bench that runs out of events ends without $finish
    source = tmp_path / "silent.sv"
    source.write_text("module silent; initial $display(\"failures = 0\"); endmodule\n")
    with pytest.raises(BenchError):
        logic.run(tmp_path, "silent", logic.build(tmp_path, "silent", [source]))
