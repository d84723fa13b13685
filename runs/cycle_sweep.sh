#!/usr/bin/env bash
# ==============================================================================
# cycle_sweep.sh  Residual over codes, trims, electrodes and corners
# ==============================================================================
# Each case runs in its own signoff folder, so a case that stops still has its
# run log for the record.
set -uo pipefail
cd "$(dirname "$0")/.."

RECORD=${1:-doc/cycle_sweep.md}
OUT=build/cycle_sweep
JOBS=${JOBS:-8}       # cases at once
CASES=${CASES:-}      # names to run, default every case
DRY=${DRY:-0}         # 1 rebuilds the record from the folders and runs nothing

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# The crossing corners run from runs/crossings.toml at code 62 and trim +1, as
# the locked residual row.
CASE_TABLE="
# name                              corner           code  trim  r_elec  c_elec

# codes and trim starts
code1_minus3                        tt                  1    -3      5k    100n
code2_plus2                         tt                  2    +2      5k    100n
code8_minus1                        tt                  8    -1      5k    100n
code31_plus3                        tt                 31    +3      5k    100n
code32_minus3                       tt                 32    -3      5k    100n
code47_minus2                       tt                 47    -2      5k    100n
code63_plus3                        tt                 63    +3      5k    100n
code63_minus3                       tt                 63    -3      5k    100n

# second electrode
elec10k_code40_minus2               tt                 40    -2     10k     47n
elec10k_code8_plus2                 tt                  8    +2     10k     47n

# range crossings
ss_cold_high                        ss_cold_high       62    +1      5k    100n
ff_hot_low                          ff_hot_low         62    +1      5k    100n
ss_passives_bcs                     ss_passives_bcs    62    +1      5k    100n
ff_passives_wcs                     ff_passives_wcs    62    +1      5k    100n

# nominal extremes
slow_cold_code1_minus3              slow_cold           1    -3      5k    100n
slow_cold_elec10k_code40_minus2     slow_cold          40    -2     10k     47n
fast_hot_code63_plus3               fast_hot           63    +3      5k    100n
fast_hot_code32_minus3              fast_hot           32    -3      5k    100n
"

# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------
if ! [[ $JOBS =~ ^[1-9][0-9]*$ ]]; then
    echo "cycle_sweep: JOBS must be a positive whole number, not '$JOBS'" >&2
    exit 2
fi

mapfile -t listed < <(grep -Ev '^[[:space:]]*(#|$)' <<< "$CASE_TABLE")
for line in "${listed[@]}"; do
    read -r -a fields <<< "$line"
    if [ "${#fields[@]}" -ne 6 ]; then
        echo "cycle_sweep: case line without six fields: $line" >&2
        exit 2
    fi
done

selected=()
if [ -z "$CASES" ]; then
    selected=("${listed[@]}")
else
    for name in $CASES; do
        found=""
        for line in "${listed[@]}"; do
            [ "${line%% *}" = "$name" ] && found=$line
        done
        if [ -z "$found" ]; then
            echo "cycle_sweep: no case named '$name'" >&2
            exit 2
        fi
        selected+=("$found")
    done
fi

mkdir -p "$OUT"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# signoff refuses an --out folder that holds files it did not write, so the
# CPU time and the log are moved in after the run and removed before a rerun.
run_case() {
    local name=$1 corner=$2 code=$3 trim=$4 r_elec=$5 c_elec=$6
    local folder=$OUT/$name
    local config=signoff/stimdriver.toml
    case $corner in
        tt|slow_cold|fast_hot) ;;
        *) config=runs/crossings.toml ;;
    esac

    rm -f "$folder/cpu.txt" "$folder/sim.log" "$OUT/$name.cpu" "$OUT/$name.log"
    /usr/bin/time -f %U+%S -o "$OUT/$name.cpu" \
        signoff sim "$config" residual --corner "$corner" -j 1 \
        --at "code=$code" --at "trim=$trim" --at "r_elec=$r_elec" --at "c_elec=$c_elec" \
        --out "$folder" > "$OUT/$name.log" 2>&1
    echo "exit $?" >> "$OUT/$name.log"
    echo "jobs $JOBS" >> "$OUT/$name.log"

    mkdir -p "$folder"
    mv "$OUT/$name.cpu" "$folder/cpu.txt"
    mv "$OUT/$name.log" "$folder/sim.log"
    echo "cycle_sweep: $name done"
}

if [ "$DRY" != 1 ]; then
    export -f run_case
    export OUT JOBS
    printf '%s\n' "${selected[@]}" | xargs -P "$JOBS" -n 6 bash -c 'run_case "$@"' run_case
fi

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
python3 - "$OUT" "$RECORD" "${#listed[@]}" "$DRY" "$CASES" "${selected[@]}" <<'PYTHON'
import math
import re
import sys
import textwrap
from pathlib import Path

out, record = Path(sys.argv[1]), Path(sys.argv[2])
listed, dry, subset = int(sys.argv[3]), sys.argv[4] == "1", sys.argv[5].split()
cases = [line.split() for line in sys.argv[6:]]

LIMIT_MV   = 50.0
STRETCH_MV = 40.0
FIRST_S    = 14.5e-6
PERIOD_S   = 200e-6
CODE_TOP   = 66
ERROR      = re.compile(r"Timestep too small|simulation\(s\) aborted|time reversal"
                        r"|^\s*(Error|ERROR|Fatal)\b|fatal error", re.M)
NUMBER     = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def read(path):
    return path.read_text(errors="replace") if path.is_file() else None


def figure(text, name, log):
    """The one value printed under name, or a reason it cannot be read."""
    if text is None:
        return None, f"no {log}"
    lines = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.M)
    if not lines:
        return None, f"no {name}"
    if len(lines) > 1:
        return None, f"{name} printed {len(lines)} times"
    if not re.fullmatch(NUMBER, lines[0]) or not math.isfinite(float(lines[0])):
        return None, f"{name} garbled ({lines[0]})"
    return float(lines[0]), None


def code_value(text, name):
    value, problem = figure(text, name, "run.log")
    if problem:
        return None, problem
    if abs(value - round(value)) > 0.01 or not 0 <= round(value) <= CODE_TOP:
        return None, f"{name} reads {value:g}"
    return int(round(value)), None


def cpu_seconds(text):
    if text is None:
        return None
    found = re.search(r"^(\d+(?:\.\d+)?)\+(\d+(?:\.\d+)?)\s*\Z", text, re.M)
    return float(found.group(1)) + float(found.group(2)) if found else None


def electrode(r_elec, c_elec):
    def unit(value, symbol):
        found = re.fullmatch(r"([\d.]+)(meg|[kmunp]?)", value, re.I)
        if not found:
            return value
        prefix = {"meg": "M"}.get(found.group(2).lower(), found.group(2).lower())
        return f"{found.group(1)} {prefix}{symbol}"
    return f"{unit(r_elec, 'Ohm')}, {unit(c_elec, 'F')}"


def run_error(run_log):
    found = ERROR.search(run_log or "")
    if not found:
        return None
    line = " ".join(run_log[run_log.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].split())
    time = re.search(rf"time = {NUMBER}", line)
    if not time:
        return line
    seconds = float(time.group(1))
    cycle = max(1, math.ceil((seconds - FIRST_S) / PERIOD_S))
    return f"at {1e3 * seconds:.4g} ms (cycle {cycle}), {line}"


def signoff_error(sim_log):
    told = [line for line in (sim_log or "").splitlines()
            if re.search(r"fail|error|time-out|timed out", line, re.I)]
    return " ".join(told[0].split()) if told else None


# ------------------------------------------------------------------------------
# One row a case
# ------------------------------------------------------------------------------
rows = []
extracted = {}
jobs = set()
for name, corner, code, trim, r_elec, c_elec in cases:
    case = out / name
    sim_log = read(case / "sim.log")
    cpu = cpu_seconds(read(case / "cpu.txt"))
    exits = re.findall(r"^exit (-?\d+)$", sim_log, re.M) if sim_log else []
    jobs.update(re.findall(r"^jobs (\d+)$", sim_log, re.M) if sim_log else [])
    runs = sorted(path.parent for path in (case / "spec" / "residual").glob("*/run.log"))

    row = dict(name=name, corner=corner, code=int(code), trim=int(trim),
               electrode=electrode(r_elec, c_elec), mv=None, code_end=None, cpu=cpu)
    netlists = sorted(path.name.split(".")[0] for path in (case / "netlists").glob("*.spice")
                      if not path.name.endswith(".schematic.spice"))
    extracted.setdefault(", ".join(netlists) or "none", []).append(name)
    folder_problem = None
    if len(runs) != 1:
        folder_problem = f"{len(runs)} run folders under {case}/spec/residual"
        run_log = post_log = None
    else:
        run_log, post_log = read(runs[0] / "run.log"), read(runs[0] / "post.log")

    reason = run_error(run_log)
    row["mv"], mv_problem = figure(post_log, "max_abs_mv", "post.log")
    row["code_end"], end_problem = code_value(run_log, "anod_code_end")
    code_start, start_problem = code_value(run_log, "anod_code_start")
    expected = min(max(int(code) + int(trim), 0), CODE_TOP)

    missing = [folder_problem] if folder_problem else [
        problem for problem in (mv_problem, end_problem, start_problem) if problem]
    if reason:
        status = f"stopped: {reason}"
        row["ran"] = False
    elif missing:
        told = signoff_error(sim_log)
        status = "failed: " + "; ".join(missing + ([told] if told else []))
        row["ran"] = False
    elif code_start != expected:
        status = f"failed: anodic code started at {code_start}, not {expected}"
        row["ran"] = False
    elif not exits:
        status = "failed: no exit status of signoff sim"
        row["ran"] = False
    elif row["mv"] > LIMIT_MV:
        status = "over 50 mV"
        row["ran"] = True
    elif cpu is None:
        status = "failed: no CPU time"
        row["ran"] = True
    elif exits[-1] != "0":
        status = f"failed: signoff sim exited with {exits[-1]}"
        row["ran"] = True
    elif row["mv"] > STRETCH_MV:
        status = "over 40 mV, stretch goal missed"
        row["ran"] = True
    else:
        status = "met"
        row["ran"] = True
    row["status"] = status
    row["good"] = status == "met" or status.startswith("over 40")
    rows.append(row)

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def cell(text):
    return str(text).replace("|", "\\|")


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=76) + "\n"


with_figure = [row for row in rows if row["ran"] and row["mv"] is not None]
ran = sum(row["ran"] for row in rows)
within = sum(row["mv"] <= LIMIT_MV for row in with_figure)
stretch = sum(row["mv"] <= STRETCH_MV for row in with_figure)
failed = [row["name"] for row in rows if not row["good"]]
if len(jobs) == 1:
    concurrency = f"at most {next(iter(jobs))} cases at once"
elif jobs:
    concurrency = ("at most " + " or ".join(sorted(jobs, key=int))
                   + " cases at once, as JOBS was set when each case ran")
else:
    concurrency = "an unrecorded number of cases at once"

lines = [
    "<!-- Generated by make cycle-sweep (runs/cycle_sweep.sh); do not edit. -->\n",
    "# Residual over codes, trims, electrodes and corners\n",
    paragraph(
        "The balance logic keeps the electrode's end-of-cycle residual within 50 mV",
        "(stretch goal 40 mV) by moving the anodic code one LSB against the window",
        "comparator at the end of each 200 us cycle. The residual bench ran the whole",
        "channel with its logic for 60 cycles in every case below, with the cathodic",
        "code, the trim start and the electrode set by deck parameters. The corners",
        "tt, slow_cold and fast_hot are those of signoff/stimdriver.toml, and the",
        "range crossings those of runs/crossings.toml. Each case ran alone with",
        "`signoff sim CONFIG residual --corner CORNER -j 1 --at ...` in its own",
        f"folder build/cycle_sweep/CASE, with {concurrency}.",
        "CPU is the user and system time of signoff and ngspice together."),
]
if len(extracted) == 1 and "none" not in extracted:
    lines.append(paragraph(
        f"In every case {next(iter(extracted))} was simulated as extracted from its",
        "layout and every other block as its schematic."))
else:
    lines.append(paragraph(
        "The blocks simulated as extracted from their layout differ between the cases",
        "(the others as schematics):", "; ".join(
            f"{blocks} in {', '.join(names)}" for blocks, names in extracted.items()) + "."))
if subset:
    lines.append(paragraph(
        f"Only {len(rows)} of the {listed} cases of the sweep were run",
        f"(CASES={' '.join(subset)})."))
if dry:
    lines.append(paragraph(
        "This record was rebuilt from the run folders already in build/cycle_sweep",
        "(DRY=1), and no simulation was run to make it."))

lines.append(paragraph(
    "The anodic code starts at the cathodic code plus the trim start, held to 0 to",
    "66, and a case in which the logic started elsewhere fails. The results of",
    "every case are given in the next table."))
table = [
    "| Case | Corner | Code | Trim start | Electrode | Largest residual (mV) "
    "| Final anodic code | CPU (s) | Status |",
    "|---|---|---|---|---|---|---|---|---|",
]
for row in rows:
    mv = f"{row['mv']:.3f}" if row["mv"] is not None else "none"
    code_end = row["code_end"] if row["code_end"] is not None else "none"
    cpu = f"{row['cpu']:.0f}" if row["cpu"] is not None else "none"
    table.append(f"| {row['name']} | {row['corner']} | {row['code']} | {row['trim']:+d} "
                 f"| {row['electrode']} | {mv} | {code_end} | {cpu} | {cell(row['status'])} |")
lines.append("\n".join(table) + "\n")

if with_figure:
    worst = max(with_figure, key=lambda row: row["mv"])
    worst_text = f"The worst is {worst['name']} at {worst['corner']}, with {worst['mv']:.3f} mV."
else:
    worst_text = "No case gave a residual."
lines.append(paragraph(
    f"Of {len(rows)} cases, {ran} ran through, {within} are within 50 mV and",
    f"{stretch} within 40 mV.", worst_text,
    f"Cases that failed: {', '.join(failed)}." if failed else "Every case was met."))

record.write_text("\n".join(lines))
print(f"wrote {record}")
sys.exit(1 if failed else 0)
PYTHON
