#!/usr/bin/env python3
# ==============================================================================
# cpu_sampler.py  CPU time of each sign-off bench from /proc
# ==============================================================================
# Usage: cpu_sampler.py sample CSV [--root build/signoff] [--interval 1]
#        cpu_sampler.py summary CSV
import argparse
import csv
import os
import signal
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
FIELDS = ["pid", "start", "command", "place", "cpu_s"]


class SamplerError(RuntimeError):
    """A record that cannot be read."""


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def process_place(pid, root):
    """The run folder a process works for, relative to root, or None."""
    try:
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
        cwd = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None

    # A command bench starts in the project's root and names its folder
    folder = cwd
    for entry in environment:
        if entry.startswith(b"SIGNOFF_DIR="):
            folder = entry.split(b"=", 1)[1].decode(errors="replace")
    try:
        return str(Path(folder).resolve().relative_to(root))
    except ValueError:
        return None


def process_cpu(pid):
    """Command, start tick and user plus system seconds of a process."""
    text = Path(f"/proc/{pid}/stat").read_text()
    command = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return command, int(fields[19]), (int(fields[11]) + int(fields[12])) / TICKS


def write(path, seen):
    temporary = Path(f"{path}.part")
    with open(temporary, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for (pid, start), (command, place, cpu) in sorted(seen.items()):
            writer.writerow([pid, start, command, place, f"{cpu:.2f}"])
    temporary.replace(path)


def sample(path, root, interval):
    """Keep the last CPU reading of every process under root until stopped."""
    root = Path(root).resolve()
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    signal.signal(signal.SIGINT, lambda *_: stop.append(True))

    last_write = 0.0
    while not stop:
        for name in os.listdir("/proc"):
            if not name.isdigit():
                continue
            place = process_place(name, root)
            if place is None:
                continue
            try:
                command, start, cpu = process_cpu(name)
            except (OSError, ValueError, IndexError):
                continue
            seen[(int(name), start)] = (command, place, cpu)
        if time.monotonic() - last_write > 10:
            write(path, seen)
            last_write = time.monotonic()
        time.sleep(interval)
    write(path, seen)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def bench_of(place):
    """Configuration and bench of a run folder such as stimdriver/spec/residual/tt."""
    parts = Path(place).parts
    if len(parts) < 2:
        return parts[0] if parts else "?", "(sign-off)"
    if parts[1] == "spec" and len(parts) >= 3:
        return parts[0], parts[2]
    return parts[0], "/".join(parts[1:3])


def summary(path):
    rows = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != FIELDS:
                raise SamplerError(f"{path}: columns {reader.fieldnames}, expected {FIELDS}")
            for record in reader:
                key = bench_of(record["place"])
                count, cpu = rows.get(key, (0, 0.0))
                rows[key] = (count + 1, cpu + float(record["cpu_s"]))
    except (OSError, ValueError) as error:
        raise SamplerError(f"{path}: {error}") from error
    if not rows:
        raise SamplerError(f"{path}: no process was sampled")

    print(f"{'configuration':<14} {'bench':<34} {'processes':>9} {'CPU (s)':>9}")
    for (config, bench), (count, cpu) in sorted(rows.items(), key=lambda item: -item[1][1]):
        print(f"{config:<14} {bench:<34} {count:>9} {cpu:>9.0f}")
    total = sum(cpu for _, cpu in rows.values())
    print(f"{'all':<14} {'':<34} {sum(count for count, _ in rows.values()):>9} {total:>9.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of each sign-off bench, sampled from /proc.")
    commands = parser.add_subparsers(dest="command", required=True)
    start = commands.add_parser("sample", help="sample until stopped")
    start.add_argument("csv")
    start.add_argument("--root", default="build/signoff")
    start.add_argument("--interval", type=float, default=1.0)
    report = commands.add_parser("summary", help="CPU of each bench")
    report.add_argument("csv")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "sample":
            sample(arguments.csv, arguments.root, arguments.interval)
        else:
            summary(arguments.csv)
    except SamplerError as error:
        print(f"cpu_sampler.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
