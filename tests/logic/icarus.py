# ==============================================================================
# icarus.py  Build and run a self-checking testbench in Icarus
# ==============================================================================

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]


def run_testbench(sources, image, verdict, echo=sys.stdout):
    """Groups of the one verdict line a testbench prints, or None on any failure.

    Every other line of the testbench goes to echo.
    """
    image = ROOT / image
    image.parent.mkdir(parents=True, exist_ok=True)

    # build
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + sources,
                           cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(build.stderr)
    if build.returncode != 0:
        print(f"{image.stem} did not build", file=sys.stderr)
        return None

    # run
    run = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(run.stderr)
    verdicts = []
    for line in run.stdout.splitlines():
        match = verdict.match(line.strip())
        if match:
            verdicts.append(match.groups())
        elif "$finish" not in line:
            print(line, file=echo)
    if run.returncode != 0:
        print(f"vvp exited with {run.returncode}", file=sys.stderr)
        return None
    if len(verdicts) != 1:
        print(f"{image.stem} printed no single verdict", file=sys.stderr)
        return None
    return verdicts[0]
