import numpy as np
import pytest

from scripts import rawfile


def write_binary(path, names, rows, cut=0):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype=np.float64).tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])


def test_binary_known_values(tmp_path):
    path = tmp_path / "a.raw"
    write_binary(path, ["time", "v(Out)"], [[0.0, 1.5], [1e-9, -0.25]])
    vectors = rawfile.read(path)
    assert list(vectors["time"]) == [0.0, 1e-9]
    assert list(vectors["v(out)"]) == [1.5, -0.25]


def test_ascii_known_values(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: t\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0.0\n\t2.0\n\n1\t1.0\n\t-3.0\n")
    vectors = rawfile.read(path)
    assert list(vectors["v(a)"]) == [2.0, -3.0]


def test_cut_binary_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_binary(path, ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]], cut=8)
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_empty_and_garbled_fail(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(empty)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: t\nFlags: real\nBinary:\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(garbled)
