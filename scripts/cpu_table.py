#!/usr/bin/env python3
"""CPU seconds of every ngspice run, by configuration, bench and corner."""
import csv
import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
FIELDS = ("pid", "start", "cpu_seconds", "folder")


class TableError(ValueError):
    pass


def ngspice_processes(proc=Path("/proc")):
    """(pid, start tick, CPU seconds, working folder) of each running ngspice."""
    found = []
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            stat = (entry / "stat").read_text()
            folder = os.readlink(entry / "cwd")
        except OSError:
            continue
        # the command name may hold spaces, so the fields are counted after its closing bracket
        fields = stat[stat.rindex(")") + 2:].split()
        found.append((int(entry.name), int(fields[19]), (int(fields[11]) + int(fields[12])) / TICKS, folder))
    return found


def watch(log):
    """Sample /proc once a second until LOG.stop appears, keeping each process's latest CPU."""
    seen = {}
    stop = Path(f"{log}.stop")
    while not stop.exists():
        for pid, start, cpu, folder in ngspice_processes():
            seen[(pid, start)] = (cpu, folder)
        with open(f"{log}.part", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(FIELDS)
            for (pid, start), (cpu, folder) in sorted(seen.items()):
                writer.writerow((pid, start, f"{cpu:.2f}", folder))
        os.replace(f"{log}.part", log)
        time.sleep(1)


def run_key(folder):
    """(configuration, bench, corner) of a run folder under build/signoff, else the folder itself.

    A fault's runs are kept apart under its name, and mismatch samples count under their corner.
    """
    parts = Path(folder).parts
    inside = [k for k in range(len(parts) - 1) if parts[k:k + 2] == ("build", "signoff")]
    if not inside:
        return (folder, "", "")
    rest = parts[inside[-1] + 2:]
    if "spec" in rest:
        at = rest.index("spec")
        configuration = rest[0] if at == 1 else "/".join(rest[:at])
        if len(rest) < at + 3:
            raise TableError(f"run folder {folder} names no bench and corner")
        return (configuration, rest[at + 1], re.sub(r"_sample_\d+$", "", rest[at + 2]))
    return ("/".join(rest[:-1]) or rest[0], rest[-1], "")


def table(rows):
    """Per (configuration, bench, corner): processes, CPU seconds and the longest process."""
    sums = defaultdict(lambda: [0, 0.0, 0.0])
    for row in rows:
        try:
            cpu = float(row["cpu_seconds"])
            folder = row["folder"]
        except (KeyError, TypeError, ValueError):
            raise TableError(f"garbled row {row!r}") from None
        if cpu < 0 or not folder:
            raise TableError(f"garbled row {row!r}")
        entry = sums[run_key(folder)]
        entry[0] += 1
        entry[1] += cpu
        entry[2] = max(entry[2], cpu)
    if not sums:
        raise TableError("no ngspice process was seen")
    return {key: tuple(value) for key, value in sorted(sums.items())}


def report(log):
    path = Path(log)
    if not path.exists():
        raise TableError(f"{log} is missing, so the CPU of the runs was not recorded")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise TableError(f"{log} does not start with the columns {','.join(FIELDS)}")
        sums = table(list(reader))
    print("| Configuration | Bench | Corner | Runs | CPU s | Longest run, CPU s |")
    print("|---|---|---|---|---|---|")
    for (configuration, bench, corner), (runs, cpu, longest) in sums.items():
        print(f"| {configuration} | {bench} | {corner} | {runs} | {cpu:.0f} | {longest:.0f} |")
    total = sum(cpu for _, cpu, _ in sums.values())
    longest = max(sums.items(), key=lambda item: item[1][2])
    print(f"ngspice CPU seconds in all: {total:.0f}")
    print(f"longest ngspice run: {longest[1][2]:.0f} CPU s ({' '.join(part for part in longest[0] if part)})")


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("watch", "report"):
        print("usage: cpu_table.py watch|report LOG", file=sys.stderr)
        sys.exit(2)
    try:
        (watch if sys.argv[1] == "watch" else report)(sys.argv[2])
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
