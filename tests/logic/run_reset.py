#!/usr/bin/env python3
# ==============================================================================
# run_reset.py  Build and run the reset testbench in Icarus
# ==============================================================================

import re
import sys

from icarus import run_testbench

SOURCES = ["tests/logic/reset_tb.sv", "rtl/balance_ctrl.sv"]
IMAGE = "build/logic/reset_tb.vvp"
VERDICT = re.compile(r"^VERDICT unknown (\d+) samples (\d+)$")


def main():
    verdict = run_testbench(SOURCES, IMAGE, VERDICT, echo=sys.stderr)
    if verdict is None:
        return 1
    unknown, samples = (int(value) for value in verdict)
    if samples == 0:
        print("reset testbench sampled no output", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
