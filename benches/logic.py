#!/usr/bin/env python3
"""Logic bench: the readout logic around the ring model, its reset test and the decoder's cases, in Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CODE = ROOT / "model" / "readout_code.sv"
MODEL = ROOT / "model" / "ring_readout.sv"

LOGIC_CASES = 10          # cases in tb/logic_bench.sv
DECODER_CASES = 49        # fewest cases in tb/decoder_cases.sv
RESET_INSTANTS = 5000     # fewest clock edges (and 1 ns after them) that the reset test checks
RESET_SDO_RISES = 10      # the reset test must see frames on test_sdo
RUN_SECONDS = 600


class BenchError(Exception):
    pass


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build(folder, name, sources):
    target = folder / f"{name}.vvp"
    target.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(target), *map(str, sources)],
                            capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"{name} did not compile:\n{result.stdout}{result.stderr}")
    return target


def run(folder, name, target):
    try:
        result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, cwd=folder,
                                timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {RUN_SECONDS} s") from None
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode}")
    if not re.search(r"(?m)\$finish called at", text):
        raise BenchError(f"{name} did not reach its $finish")
    return text


def single(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines with {what}, one expected")
    return found[0]


def case_lines(text):
    passed = re.findall(r"^PASS (\S+)$", text, flags=re.MULTILINE)
    failed = re.findall(r"^FAIL (\S+)(?: \(\d+ errors\))?$", text, flags=re.MULTILINE)
    return passed, failed


def decoder_failures(text, fewest=DECODER_CASES):
    """Failing decoder cases, with the same consistency checks as tests/decoder_cases.sh."""
    expected = int(single(r"^decoder cases expected: (\d+)$", text, "the expected decoder case count"))
    if expected < fewest:
        raise BenchError(f"the decoder bench expects {expected} cases, at least {fewest} were expected")
    passed_count, failed_count = map(int, single(r"^decoder cases: (\d+) passed, (\d+) failed$", text,
                                                 "the decoder summary"))
    passed, failed = case_lines(text)
    if passed_count + failed_count != expected:
        raise BenchError(f"{passed_count + failed_count} decoder cases ran, the bench expects {expected}")
    if len(passed) != passed_count or len(failed) != failed_count:
        raise BenchError("the decoder's PASS and FAIL lines disagree with its summary")
    return failed, expected


def logic_failures(text, expected=LOGIC_CASES):
    failures = int(single(r"^failures = (\d+)$", text, "failures"))
    cases = int(single(r"^cases = (\d+)$", text, "cases"))
    passed, failed = case_lines(text)
    if cases < expected:
        raise BenchError(f"{cases} logic cases ran, {expected} expected")
    if len(passed) + len(failed) != cases or len(failed) != failures:
        raise BenchError("the logic bench's PASS and FAIL lines disagree with its totals")
    return failed, cases


def reset_unknown(text, instants=RESET_INSTANTS, rises=RESET_SDO_RISES):
    unknown = int(single(r"^reset_unknown_bits = (\d+)$", text, "reset_unknown_bits"))
    checked = int(single(r"^reset checked instants = (\d+)$", text, "the reset test's checked instants"))
    sdo_rises = int(single(r"^reset test_sdo rises = (\d+)$", text, "the reset test's test_sdo rises"))
    if checked < instants:
        raise BenchError(f"the reset test checked {checked} instants, at least {instants} expected")
    if sdo_rises < rises:
        raise BenchError(f"test_sdo rose {sdo_rises} times in the reset test, at least {rises} expected")
    return unknown


def main():
    folder = work_folder()
    decoder = build(folder, "decoder_cases", [*RTL, CODE, ROOT / "tb" / "decoder_cases.sv"])
    bench = build(folder, "logic_bench", [*RTL, CODE, MODEL, ROOT / "tb" / "logic_bench.sv"])
    reset = build(folder, "logic_reset", [*RTL, CODE, MODEL, ROOT / "tb" / "logic_reset.sv"])

    decoder_failed, decoder_cases = decoder_failures(run(folder, "decoder_cases", decoder))
    logic_failed, logic_cases = logic_failures(run(folder, "logic_bench", bench))
    unknown = reset_unknown(run(folder, "logic_reset", reset))

    for name in decoder_failed:
        print(f"FAIL decoder {name}")
    for name in logic_failed:
        print(f"FAIL logic {name}")
    print(f"cases = {decoder_cases + logic_cases}")
    print(f"failures = {len(decoder_failed) + len(logic_failed)}")
    print(f"reset_unknown_bits = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
