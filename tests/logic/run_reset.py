#!/usr/bin/env python3
# ==============================================================================
# run_reset.py  Build and run the reset testbench in Icarus
# ==============================================================================

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = ["tests/logic/reset_tb.sv", "rtl/balance_ctrl.sv"]
IMAGE = ROOT / "build" / "logic" / "reset_tb.vvp"
VERDICT = re.compile(r"^VERDICT unknown (\d+) samples (\d+)$")


def main():
    IMAGE.parent.mkdir(parents=True, exist_ok=True)

    # build
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(IMAGE)] + SOURCES,
                           cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(build.stderr)
    if build.returncode != 0:
        print("reset testbench did not build", file=sys.stderr)
        return 1

    # run
    run = subprocess.run(["vvp", "-n", str(IMAGE)], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(run.stderr)
    verdicts = []
    for line in run.stdout.splitlines():
        match = VERDICT.match(line.strip())
        if match:
            verdicts.append((int(match.group(1)), int(match.group(2))))
        elif "$finish" not in line:
            print(line, file=sys.stderr)
    if run.returncode != 0:
        print(f"vvp exited with {run.returncode}", file=sys.stderr)
        return 1
    if len(verdicts) != 1:
        print("reset testbench printed no single verdict", file=sys.stderr)
        return 1
    unknown, samples = verdicts[0]
    if samples == 0:
        print("reset testbench sampled no output", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
