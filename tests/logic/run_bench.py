#!/usr/bin/env python3
# ==============================================================================
# run_bench.py  Build and run the balance logic testbench in Icarus
# ==============================================================================

import re
import sys

from icarus import run_testbench

SOURCES = ["tests/logic/balance_ctrl_tb.sv", "rtl/balance_ctrl.sv"]
IMAGE = "build/logic/balance_ctrl_tb.vvp"
VERDICT = re.compile(r"^VERDICT failures (\d+)$")


def main():
    verdict = run_testbench(SOURCES, IMAGE, VERDICT)
    if verdict is None:
        return 1
    print(f"failures = {int(verdict[0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
