#!/usr/bin/env python3
# ==============================================================================
# run_reset.py  Build and run the reset testbench in Icarus
# ==============================================================================

import argparse
import re
import sys

from icarus import run_testbench

SOURCES = ["tests/logic/reset_tb.sv", "rtl/balance_ctrl.sv"]
IMAGE = "build/logic/reset_tb.vvp"
VERDICT = re.compile(r"^VERDICT unknown (\d+) samples (\d+)$")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the reset testbench and print its unknown outputs.")
    parser.add_argument("--gate", action="store_true", help="exit 1 when any output is unknown")
    arguments = parser.parse_args(argv)

    verdict = run_testbench(SOURCES, IMAGE, VERDICT, echo=sys.stderr)
    if verdict is None:
        return 1
    unknown, samples = (int(value) for value in verdict)
    if samples == 0:
        print("reset testbench sampled no output", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")

    # Sign-off reads the count and judges it, so only make test asks for the gate
    if arguments.gate and unknown != 0:
        print(f"{unknown} output bits unknown after reset", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
