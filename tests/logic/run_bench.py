#!/usr/bin/env python3
# ==============================================================================
# run_bench.py  Build and run the balance logic testbench in Icarus
# ==============================================================================

import argparse
import re
import sys

from icarus import run_testbench

SOURCES = ["tests/logic/balance_ctrl_tb.sv", "rtl/balance_ctrl.sv"]
IMAGE = "build/logic/balance_ctrl_tb.vvp"
VERDICT = re.compile(r"^VERDICT failures (\d+)$")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the balance logic testbench and print its failures.")
    parser.add_argument("--gate", action="store_true", help="exit 1 when any check fails")
    arguments = parser.parse_args(argv)

    verdict = run_testbench(SOURCES, IMAGE, VERDICT)
    if verdict is None:
        return 1
    failures = int(verdict[0])
    print(f"failures = {failures}")

    # Sign-off reads the count and judges it, so only make test asks for the gate
    if arguments.gate and failures != 0:
        print(f"{failures} checks of the logic testbench failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
