import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel  # noqa: E402


def fake_search(monkeypatch, passes):
    """The channel bench's search with each clock-generator run replaced by a known verdict."""
    runs = []
    monkeypatch.setattr(channel, "start_code", lambda folder, conditions, code: (folder, code))
    monkeypatch.setattr(channel, "judge_code", lambda where, code, started: (runs.append(code) or passes(code), None))
    return channel.search(Path("."), {}), runs


@pytest.mark.parametrize("slowest", range(32))
def test_search_finds_the_slowest_passing_code(monkeypatch, slowest):
    chosen, runs = fake_search(monkeypatch, lambda code: code >= slowest)
    assert chosen == min(slowest + 2, 31)
    assert slowest in runs and (slowest == 0 or slowest - 1 in runs)
    assert len(runs) == len(set(runs)) <= 14


def test_search_fails_when_no_code_passes(monkeypatch):
    with pytest.raises(channel.BenchError):
        fake_search(monkeypatch, lambda code: False)


def test_search_refuses_codes_out_of_order(monkeypatch):
    # code 10 fails while the slower code 7 passes
    with pytest.raises(channel.BenchError):
        fake_search(monkeypatch, lambda code: code >= 7 and code != 10)

