import os

import pytest

from scripts import cpu_table


def fake_process(proc, pid, comm, utime, stime, folder):
    entry = proc / str(pid)
    entry.mkdir()
    (entry / "comm").write_text(comm + "\n")
    # pid (comm) state, then fields 4 to 22; utime and stime are fields 14 and 15, start is 22
    fields = ["S"] + ["0"] * 10 + [str(utime), str(stime)] + ["0"] * 6 + ["777"]
    (entry / "stat").write_text(f"{pid} ({comm}) {' '.join(fields)}\n")
    os.symlink(folder, entry / "cwd")


def test_processes_read_from_proc(tmp_path):
    fake_process(tmp_path, 41, "ngspice", 3 * cpu_table.TICKS, cpu_table.TICKS // 2, "/x/build/signoff/pintail/spec/curve/tt")
    fake_process(tmp_path, 42, "python3", 100, 100, "/x")
    assert cpu_table.ngspice_processes(tmp_path) == [(41, 777, 3.5, "/x/build/signoff/pintail/spec/curve/tt")]


@pytest.mark.parametrize("folder, key", [
    ("/ci/build/signoff/pintail/spec/channel/tt/plus", ("pintail", "channel", "tt")),
    ("/ci/build/signoff/pintail/spec/mismatch/slow/7", ("pintail", "mismatch", "slow")),
    ("/ci/build/signoff/pintail/spec/mismatch/slow_sample_12", ("pintail", "mismatch", "slow")),
    ("/ci/build/signoff/pintail/faults/ring/spec/startup/fast", ("pintail/faults/ring", "startup", "fast")),
    ("/tmp/elsewhere", ("/tmp/elsewhere", "", "")),
])
def test_run_keys(folder, key):
    assert cpu_table.run_key(folder) == key


def rows(*pairs):
    return [{"pid": str(k), "start": "1", "cpu_seconds": str(cpu), "folder": folder} for k, (cpu, folder) in enumerate(pairs)]


@pytest.mark.parametrize("order", [1, -1])
def test_table_sums_and_keeps_the_longest(order):
    segments = [(2400.0, "/b/build/signoff/pintail/spec/channel/tt/plus"),
                (2600.5, "/b/build/signoff/pintail/spec/channel/tt/minus"),
                (150.0, "/b/build/signoff/pintail/spec/channel/tt/search9")][::order]
    sums = cpu_table.table(rows(*segments, (300.0, "/b/build/signoff/pintail/spec/curve/tt")))
    assert sums[("pintail", "channel", "tt")] == (3, pytest.approx(5150.5), 2600.5)
    assert sums[("pintail", "curve", "tt")] == (1, 300.0, 300.0)


@pytest.mark.parametrize("bad", [
    [{"pid": "1", "start": "1", "cpu_seconds": "x", "folder": "/a"}],
    [{"pid": "1", "start": "1", "cpu_seconds": "-3", "folder": "/a"}],
    [{"pid": "1", "start": "1", "cpu_seconds": "3", "folder": ""}],
    [{"pid": "1", "start": "1", "cpu_seconds": "3", "folder": "/b/build/signoff/pintail/spec/curve"}],
    [],
])
def test_garbled_or_empty_rows_fail(bad):
    with pytest.raises(cpu_table.TableError):
        cpu_table.table(bad)


def test_missing_or_foreign_log_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.report(tmp_path / "absent.csv")
    other = tmp_path / "other.csv"
    other.write_text("a,b\n1,2\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.report(other)
