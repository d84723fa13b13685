# ==============================================================================
# model.py  Characterisation and runs of the channel model
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

import numpy as np

from .measure import charge_per_phase, residual_per_cycle
from .waves import WaveError, read_table, read_wave

ROOT = Path.cwd()
LOGIC = Path("build/rtl/balance_shell.vvp")

PERIOD        = 200e-6
CYCLE_START   = 15e-6
FIRST_SAMPLE  = 14.5e-6
PHASE         = 50e-6
PHASE_SAMPLES = (18e-6, 74e-6, 134e-6)
ELECTRODE_C   = 100e-9
COMPLIANCE_V  = ("0.5", "1.1", "1.7", "vdd-0.7")
KIT_OSDI      = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MODEL_OSDI    = ("sink_dac", "source_dac", "cascode_amp", "window")
FAILURES      = re.compile(r"^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted"
                           r"|.*unable to open input file|.*mismatched xspice/co-simulator)",
                           re.IGNORECASE | re.MULTILINE)
PRINTED       = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\b",
                           re.MULTILINE)
MAGIC_HEADER  = re.compile(r"^\* (\S+), extracted by Magic$", re.MULTILINE)
SUBCIRCUIT    = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class ModelError(RuntimeError):
    """A characterisation or model run that cannot give its figures."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def read_deck(path, replace=None, seen=()):
    """Lines of a deck with every .include expanded in place.

    replace maps an included file (resolved) to the file read in its place.
    """
    path = Path(path).resolve()
    replace = replace or {}
    if path in seen:
        raise ModelError(f"{path}: included from itself")
    if not path.is_file():
        raise ModelError(f"{path}: no such deck")

    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = (path.parent / words[1].strip("'\"")).resolve()
            included = replace.get(included, included)
            lines.extend(read_deck(included, replace, seen + (path,)))
        else:
            lines.append(line)
    return lines


def drop_subckts(lines, names):
    """Lines without the .subckt blocks of the names given."""
    names = {name.lower() for name in names}
    kept = []
    dropping = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in names:
            dropping = True
        if not dropping:
            kept.append(line)
        if dropping and keyword == ".ends":
            dropping = False
    if dropping:
        raise ModelError("a .subckt block has no .ends")
    return kept


def set_params(lines, values):
    """Replace name=value pairs on every .param line that sets the name."""
    lines = list(lines)
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}=[^\s]+")
        hits = [index for index, line in enumerate(lines)
                if line.lower().startswith(".param") and pattern.search(line)]
        if not hits:
            raise ModelError(f"no .param line sets {name}")
        for index in hits:
            lines[index] = pattern.sub(f"{name}={value}", lines[index])
    return lines


def swap_channel(lines):
    """Point the instance of the transistor channel at the model."""
    lines = list(lines)
    found = []
    for index, line in enumerate(lines):
        if not line.lower().startswith("xdut"):
            continue
        last = index
        while last + 1 < len(lines) and lines[last + 1].startswith("+"):
            last += 1
        words = lines[last].split()
        if words and words[-1].lower() == "channel":
            found.append(last)
    if len(found) != 1:
        raise ModelError(f"{len(found)} instances of the channel, expected one")
    words = lines[found[0]].rsplit(None, 1)
    lines[found[0]] = f"{words[0]} channel_model"
    return lines


def subckt_names(netlist):
    text = Path(netlist).read_text()
    return re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)


def build_deck(bench, header, netlist=None, params=None, model_params=None):
    """Deck text of a bench at a corner, on the transistors or on the model.

    The transistor deck takes its leaf cells from the netlist of the corner.
    The model deck replaces the channel with model/channel_model.sp and
    includes the file of model parameters.
    """
    replace = {}
    if model_params is not None:
        replace[(ROOT / "design" / "channel.sp").resolve()] = \
            (ROOT / "model" / "channel_model.sp").resolve()
    lines = read_deck(ROOT / bench, replace)
    if params:
        lines = set_params(lines, params)

    if model_params is None:
        if netlist is None:
            raise ModelError("a transistor deck needs the netlist of its cells")
        lines = drop_subckts(lines, subckt_names(netlist))
        includes = [f".include {header}", f".include {netlist}"]
    else:
        lines = swap_channel(lines)
        includes = [f".include {header}", f".include {model_params}"]

    # ngspice folds the case of model parameters, so d_cosim gets the logic
    # under a lower-case name in the run folder (see start)
    text = "\n".join([lines[0], *includes, *lines[1:]]) + "\n"
    text = text.replace(f'"$ROOT/{LOGIC}"', f'"./{LOGIC.name}"')
    return text.replace("$ROOT", str(ROOT))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in KIT_OSDI:
        lines.append(f"osdi '{kit / name}'")
    for name in MODEL_OSDI:
        path = ROOT / "build" / "model" / f"{name}.osdi"
        if not path.is_file():
            raise ModelError(f"{path}: not built (make model)")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def start(deck, folder, name):
    """Write a deck into its own folder and start ngspice on it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    if f'"./{LOGIC.name}"' in deck:
        logic = folder / LOGIC.name
        logic.unlink(missing_ok=True)
        logic.symlink_to(ROOT / LOGIC)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    process.log = log
    process.log_path = folder / f"{name}.log"
    return process


def finish(process):
    """Wait for a run and return its printed values; fail on any error."""
    code = process.wait()
    process.log.close()
    text = process.log_path.read_text()
    failure = FAILURES.search(text)
    if code != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {code}"
        raise ModelError(f"{process.log_path}: {reason}")
    return {name: float(value) for name, value in PRINTED.findall(text)}


def run(deck, folder, name):
    return finish(start(deck, folder, name))


def printed(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{source}: no value printed for {', '.join(missing)}")
    return [values[name] for name in names]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def bit_currents(currents):
    """Least-squares current of each bit from the currents of codes 0 to 63."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (64,) or not np.all(np.isfinite(currents)):
        raise ModelError("bit currents need 64 finite code currents")
    codes = np.arange(64)
    bits = np.array([(codes >> weight) & 1 for weight in range(6)], dtype=float).T
    solution, *_ = np.linalg.lstsq(bits, currents, rcond=None)
    return solution


def compliance_slope(volts, currents, v_nominal):
    """Relative change of a current magnitude a volt, from a straight fit."""
    volts = np.asarray(volts, dtype=float)
    currents = np.abs(np.asarray(currents, dtype=float))
    if volts.size < 2 or volts.size != currents.size or np.ptp(volts) == 0:
        raise ModelError("compliance needs two or more distinct levels")
    slope, intercept = np.polyfit(volts, currents, 1)
    level = slope * v_nominal + intercept
    if level <= 0:
        raise ModelError("compliance: no current at the nominal level")
    return slope / level


def phase_steps(t, v_elec, v_mid, times=PHASE_SAMPLES):
    """Electrode steps (V, magnitude) across the cathodic and anodic phases.

    The electrode is sampled while no current flows, before the cathodic
    phase, between the phases and after the anodic one, so each step is the
    charge that the electrode capacitor took, edges included.
    """
    before, between, after = residual_per_cycle(t, v_elec, v_mid, times)
    cathodic, anodic = before - between, after - between
    if cathodic <= 0 or anodic <= 0:
        raise ModelError("the electrode does not step down in the cathodic phase "
                         "and up in the anodic one")
    return {"cath": float(cathodic), "anod": float(anodic)}


def phase_starts(t, i):
    """Start of the cathodic and anodic phases in one cycle of current."""
    peak = float(np.max(np.abs(i)))
    if peak == 0:
        raise ModelError("no current in the cycle")
    phases = charge_per_phase(t, i, 0.2 * peak)
    cathodic = [phase for phase in phases if phase[3] < 0]
    anodic = [phase for phase in phases if phase[3] > 0]
    if len(cathodic) != 1 or len(anodic) != 1:
        raise ModelError(f"one cycle holds {len(cathodic)} cathodic and "
                         f"{len(anodic)} anodic phases, expected one each")
    return {"cath": cathodic[0][0], "anod": anodic[0][0]}


def rise_time(t, i, start, span=2e-6):
    """10 to 90 % rise of |i| after start, against its mean over the next us."""
    t = np.asarray(t, dtype=float)
    level = np.abs(np.asarray(i, dtype=float))
    settled_window = (t >= start + span / 2) & (t <= start + span)
    if not np.any(settled_window):
        raise ModelError("rise time: no samples after the edge")
    settled = float(np.mean(level[settled_window]))
    if not settled > 0:
        raise ModelError("rise time: no current after the edge")
    times = []
    for share in (0.1, 0.9):
        above = np.flatnonzero((t >= start) & (level >= share * settled))
        if above.size == 0 or above[0] == 0:
            raise ModelError(f"rise time: the current never reaches {share:.0%}")
        index = above[0]
        t0, t1 = t[index - 1], t[index]
        y0, y1 = level[index - 1], level[index]
        times.append(t0 + (share * settled - y0) / (y1 - y0) * (t1 - t0))
    return times[1] - times[0]


def end_residuals(path, cycles):
    wave = read_wave(path, ["v_elec", "v_mid"])
    times = FIRST_SAMPLE + PERIOD * np.arange(1, cycles + 1)
    return 1e3 * residual_per_cycle(wave["time"], wave["v_elec"], wave["v_mid"], times)


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

class Corner:
    """Header, netlist and folder of one corner's run."""

    def __init__(self, folder, header=None, netlist=None, vdd=None):
        self.folder = Path(folder)
        self.header = header or os.environ.get("SIGNOFF_HEADER")
        self.netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        vdd = vdd or os.environ.get("SIGNOFF_VDD")
        if not self.header or not self.netlist or not vdd:
            raise ModelError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise ModelError(f"{path}: no such file")
        self.vdd = float(vdd)

    def transistors(self, bench, params=None):
        return build_deck(bench, self.header, self.netlist, params)

    def model(self, bench, params_file, params=None):
        return build_deck(bench, self.header, params=params, model_params=params_file)


def characterise(corner, cycle_params):
    """Every parameter of the model that the transistors give at one corner."""
    folder = corner.folder / "characterise"

    # Code currents and one cycle, side by side
    runs = {
        "codes":      start(corner.transistors("benches/linearity.sp"), folder / "codes", "codes"),
        "compliance": start(corner.transistors("benches/compliance.sp"),
                            folder / "compliance", "compliance"),
    }
    cycle = start(corner.transistors("benches/model_cycle.sp", cycle_params),
                  folder / "cycle", "cycle")
    window = run(corner.transistors("benches/window_trip.sp"), folder / "window", "window")
    compliance = finish(runs["compliance"])
    finish(runs["codes"])
    finish(cycle)

    parameters = {"v_nominal": corner.vdd / 2}

    table = read_table(folder / "codes" / "codes.txt", ["code", "i_cath", "i_anod"])
    order = np.argsort(table["code"])
    if not np.array_equal(table["code"][order], np.arange(64)):
        raise ModelError("codes.txt must hold codes 0 to 63, each once")
    for side, column in (("sink", "i_cath"), ("source", "i_anod")):
        for weight, current in enumerate(bit_currents(np.abs(table[column][order]))):
            parameters[f"{side}_i_bit{weight}"] = current
    parameters["source_i_extra"] = parameters["source_i_bit0"]

    volts = [corner.vdd - 0.7 if level == "vdd-0.7" else float(level) for level in COMPLIANCE_V]
    for side, prefix in (("sink", "sink"), ("source", "source")):
        currents = printed(compliance, [f"{prefix}{index}" for index in range(4)], "compliance")
        slope = compliance_slope(volts, currents, corner.vdd / 2)
        parameters[f"{side}_compliance"] = slope if side == "sink" else -slope

    supply, trip_high, tap_high, trip_low, tap_low = printed(
        window, ["supply", "trip_high", "tap_high", "trip_low", "tap_low"], "window_trip")
    parameters["ladder_high"] = tap_high / supply
    parameters["ladder_low"] = tap_low / supply
    parameters["offset_high"] = trip_high - tap_high
    parameters["offset_low"] = trip_low - tap_low

    wave = read_wave(folder / "cycle" / "cycle.txt", ["i_elec", "v_elec", "v_mid"])
    starts = phase_starts(wave["time"], wave["i_elec"])
    steps = phase_steps(wave["time"], wave["v_elec"], wave["v_mid"])
    for side, phase in (("sink", "cath"), ("source", "anod")):
        parameters[f"{side}_t_ramp"] = rise_time(wave["time"], wave["i_elec"], starts[phase]) / 0.8
        parameters[f"step_{phase}_transistors"] = steps[phase]
    return parameters


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

MODEL_NAMES = (
    [f"{side}_i_bit{weight}" for side in ("sink", "source") for weight in range(6)]
    + ["source_i_extra", "sink_compliance", "source_compliance", "v_nominal",
       "sink_t_delay", "sink_t_ramp", "source_t_delay", "source_t_ramp",
       "source_gain_error", "ladder_high", "ladder_low", "offset_high", "offset_low"])


def write_params(parameters, path):
    missing = [name for name in MODEL_NAMES if name not in parameters]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    lines = ["* Model parameters, written by python3 -m stimdriver.model"]
    lines += [f".param {name}={parameters[name]:.10g}" for name in MODEL_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def model_cycle(corner, parameters, cycle_params, name):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    write_params(parameters, folder / "model.param")
    run(corner.model("benches/model_cycle.sp", folder / "model.param", cycle_params),
        folder, "cycle")
    wave = read_wave(folder / "cycle.txt", ["v_elec", "v_mid"])
    return phase_steps(wave["time"], wave["v_elec"], wave["v_mid"])


def calibrate(corner, parameters, cycle_params, rounds=2):
    """Set each side's delay so that the model's phase charge is the transistors'.

    A phase that is t_delay shorter carries t_delay/PHASE less charge, so each
    round moves the delay by the remaining share of the phase. The first run
    has no delay.
    """
    parameters = dict(parameters, sink_t_delay=0.0, source_t_delay=0.0)
    steps = model_cycle(corner, parameters, cycle_params, "model_cycle0")
    for round_ in range(1, rounds + 1):
        for side, phase in (("sink", "cath"), ("source", "anod")):
            share = (steps[phase] - parameters[f"step_{phase}_transistors"]) / steps[phase]
            parameters[f"{side}_t_delay"] += share * PHASE
        steps = model_cycle(corner, parameters, cycle_params, f"model_cycle{round_}")
    for phase in ("cath", "anod"):
        parameters[f"step_{phase}_model"] = steps[phase]
    return parameters


def characterised_model(corner, cycle_params):
    parameters = characterise(corner, cycle_params)
    parameters["source_gain_error"] = 0.0
    return calibrate(corner, parameters, cycle_params)


def figures_of(parameters):
    """Characterised values in the units the bench prints."""
    figures = {}
    for side in ("sink", "source"):
        figures[f"{side}_lsb_ua"] = parameters[f"{side}_i_bit0"] * 1e6
        figures[f"{side}_code63_ua"] = 1e6 * sum(parameters[f"{side}_i_bit{weight}"]
                                                 for weight in range(6))
        figures[f"{side}_compliance_ppm_per_v"] = parameters[f"{side}_compliance"] * 1e6
        figures[f"{side}_t_delay_ns"] = parameters[f"{side}_t_delay"] * 1e9
        figures[f"{side}_t_ramp_ns"] = parameters[f"{side}_t_ramp"] * 1e9
    half = parameters["v_nominal"]
    supply = 2 * half
    figures["threshold_high_mv"] = 1e3 * (parameters["ladder_high"] * supply
                                          + parameters["offset_high"] - half)
    figures["threshold_low_mv"] = 1e3 * (parameters["ladder_low"] * supply
                                         + parameters["offset_low"] - half)
    figures["offset_high_mv"] = 1e3 * parameters["offset_high"]
    figures["offset_low_mv"] = 1e3 * parameters["offset_low"]
    for phase in ("cath", "anod"):
        transistors = parameters[f"step_{phase}_transistors"] * ELECTRODE_C
        model = parameters[f"step_{phase}_model"] * ELECTRODE_C
        figures[f"q_{phase}_transistors_nc"] = transistors * 1e9
        figures[f"q_{phase}_model_nc"] = model * 1e9
        figures[f"q_{phase}_difference_pc"] = (model - transistors) * 1e12
    return figures


def model_residual(corner, parameters, params, name="model_residual", cycles=60):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    write_params(parameters, folder / "model.param")
    run(corner.model("benches/residual.sp", folder / "model.param", params), folder, "residual")
    return end_residuals(folder / "residual.txt", cycles)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

RESIDUAL_ROW = {"code": 62, "trim": 1, "start_mv": 0}


def bench_model(corner):
    parameters = characterised_model(corner, RESIDUAL_ROW)
    residual = model_residual(corner, parameters, RESIDUAL_ROW)
    figures = figures_of(parameters)
    figures["residual_mv"] = float(np.max(np.abs(residual)))
    figures["final_mv"] = float(residual[-1])
    return figures


def decision_margins(residual_mv, threshold_high_mv, threshold_low_mv):
    """Distance of each end-of-cycle residual from the nearer threshold."""
    residual_mv = np.asarray(residual_mv, dtype=float)
    return np.minimum(np.abs(residual_mv - threshold_high_mv),
                      np.abs(residual_mv - threshold_low_mv))


def bench_agreement(corner, start_mv, cycles=60):
    params = dict(RESIDUAL_ROW, start_mv=start_mv)

    # The transistor run is the long one, so it starts first.
    transistor_folder = corner.folder / "transistor_residual"
    transistors = start(corner.transistors("benches/residual.sp", params),
                        transistor_folder, "residual")
    try:
        parameters = characterised_model(corner, params)
        model = model_residual(corner, parameters, params, cycles=cycles)
    except BaseException:
        transistors.kill()
        finish_quietly(transistors)
        raise
    finish(transistors)
    measured = end_residuals(transistor_folder / "residual.txt", cycles)

    figures = figures_of(parameters)
    delta = model - measured
    margins = decision_margins(measured, figures["threshold_high_mv"], figures["threshold_low_mv"])
    with open(corner.folder / "agreement.csv", "w") as table:
        table.write("cycle,transistor_mv,model_mv\n")
        for cycle, (ours, theirs) in enumerate(zip(measured, model), 1):
            table.write(f"{cycle},{ours:.6f},{theirs:.6f}\n")

    figures["start_mv"] = start_mv
    figures["residual_delta_mv"] = float(np.max(np.abs(delta)))
    figures["transistor_max_mv"] = float(np.max(np.abs(measured)))
    figures["model_max_mv"] = float(np.max(np.abs(model)))
    figures["least_margin_mv"] = float(np.min(margins))
    figures["unclear_decisions"] = int(np.sum(np.abs(delta) >= margins))
    return figures


def finish_quietly(process):
    process.wait()
    process.log.close()


# ------------------------------------------------------------------------------
# Long runs
# ------------------------------------------------------------------------------

LONG_CYCLES = 2000
CODE_CHANGE = 50e-6     # before the start of the cycle that takes the new code
WINDOW_WIDE = 32.7      # mV, the ladder's window at 3.6 V


class Case:
    """A long model run: amplitude schedule, trim start, start residual, imbalance."""

    def __init__(self, name, about, schedule, trim=0, start_mv=0.0, gain_error=0.0,
                 window_mv=None):
        if not schedule or schedule[0][0] != 0:
            raise ModelError(f"{name}: the schedule must give the code of cycle 0")
        self.name, self.about = name, about
        self.schedule, self.trim, self.start_mv = schedule, trim, start_mv
        self.gain_error, self.window_mv = gain_error, window_mv


def random_cases(seeds, segments=4):
    """Seeded cases: amplitude steps, trim start, start residual and source gain.

    The source gain error is drawn with the specification's 1 % sigma of
    anodic-to-cathodic mismatch.
    """
    cases = []
    for seed in seeds:
        generator = np.random.default_rng(seed)
        codes = generator.integers(1, 64, size=segments)
        length = LONG_CYCLES // segments
        schedule = [(index * length, int(code)) for index, code in enumerate(codes)]
        trim = int(generator.integers(-3, 4))
        start_mv = float(np.round(generator.uniform(-30, 30), 1))
        gain_error = float(np.round(generator.normal(0, 0.01), 4))
        codes_text = " to ".join(str(code) for _, code in schedule)
        cases.append(Case(
            f"seed{seed}",
            f"codes {codes_text} every {length} cycles, trim start {trim:+d}, "
            f"start {start_mv:+.1f} mV, source gain {100 * gain_error:+.2f} %",
            schedule, trim, start_mv, gain_error))
    return cases


def review_cases():
    return [
        Case("r1_30_to_40", "R1: code 30 to 40 at cycle 300", [(0, 30), (300, 40)]),
        Case("r1_62_to_54", "R1: code 62 to 54 at cycle 300", [(0, 62), (300, 54)]),
        Case("r1_62_to_20", "R1: code 62 to 20 at cycle 300", [(0, 62), (300, 20)]),
        Case("r1_20_to_62", "R1: code 20 to 62 at cycle 300", [(0, 20), (300, 62)]),
        Case("r1_trim_plus3", "R1: code 56, trim start +3", [(0, 56)], trim=3),
        Case("r1_trim_minus3", "R1: code 56, trim start -3", [(0, 56)], trim=-3),
        Case("r1_start_plus63", "R1: code 40, start +63 mV", [(0, 40)], start_mv=63),
        Case("r1_start_minus63", "R1: code 40, start -63 mV", [(0, 40)], start_mv=-63),
        Case("r2_gain_minus06", "R2: code 63, source gain -0.6 %", [(0, 63)],
             gain_error=-0.006),
        Case("s2_63_3_63", "S2: code 63 to 3 at cycle 400 and back at 800, "
             "source gain -3.9 %, window +-32.7 mV", [(0, 63), (400, 3), (800, 63)],
             gain_error=-0.039, window_mv=WINDOW_WIDE),
    ]


def schedule_lines(schedule):
    """Cathodic code sources that step the code as the schedule says."""
    lines = []
    for bit in range(6):
        levels = [(cycle, (code >> bit) & 1) for cycle, code in schedule]
        points = [f"0 {{{levels[0][1]}*dvdd}}"]
        for (_, before), (cycle, after) in zip(levels, levels[1:]):
            change = CYCLE_START + cycle * PERIOD - CODE_CHANGE
            points.append(f"{change:.10g} {{{before}*dvdd}} "
                          f"{change + 0.5e-9:.10g} {{{after}*dvdd}}")
        lines.append(f"vcath{bit} cath{bit}_drive 0 pwl({' '.join(points)})")
    return lines


def step_codes(deck, schedule):
    """Replace the fixed cathodic code sources of a deck with a schedule."""
    lines = deck.splitlines()
    replacements = dict(zip((f"vcath{bit}" for bit in range(6)), schedule_lines(schedule)))
    hits = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in replacements:
            lines[index] = replacements[words[0].lower()]
            hits += 1
    if hits != 6:
        raise ModelError(f"found {hits} cathodic code sources, expected 6")
    return "\n".join(lines) + "\n"


def long_run(corner, parameters, case):
    folder = corner.folder / case.name
    folder.mkdir(parents=True, exist_ok=True)
    values = dict(parameters, source_gain_error=case.gain_error)
    if case.window_mv is not None:
        supply = 2 * parameters["v_nominal"]
        values["ladder_high"] = 0.5 + (case.window_mv * 1e-3 - parameters["offset_high"]) / supply
        values["ladder_low"] = 0.5 - (case.window_mv * 1e-3 + parameters["offset_low"]) / supply
    write_params(values, folder / "model.param")
    params = {"code": case.schedule[0][1], "trim": case.trim, "start_mv": case.start_mv}
    deck = corner.model("benches/model_long.sp", folder / "model.param", params)
    run(step_codes(deck, case.schedule), folder, "long")
    return end_residuals(folder / "long.txt", LONG_CYCLES)


def long_figures(residual_mv, window_mv=30.0):
    """Largest residual overall, and from the first cycle inside the window on."""
    residual_mv = np.asarray(residual_mv, dtype=float)
    inside = np.flatnonzero(np.abs(residual_mv) < window_mv)
    if inside.size == 0:
        raise ModelError("the residual never enters the window")
    return {"largest_mv": float(np.max(np.abs(residual_mv))),
            "settled_mv": float(np.max(np.abs(residual_mv[inside[0]:]))),
            "entered": int(inside[0]) + 1}


def bench_cycles(corner, record, seeds, jobs):
    """Every long case on the model characterised at this corner, and its record."""
    parameters = characterised_model(corner, RESIDUAL_ROW)
    cases = random_cases(seeds) + review_cases()

    def attempt(case):
        try:
            return case, long_figures(long_run(corner, parameters, case)), None
        except (ModelError, WaveError) as error:
            return case, None, str(error).replace(str(corner.folder) + "/", "")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(attempt, cases))
    write_cycles_record(record, corner, parameters, results)

    settled = [figures["settled_mv"] for _, figures, _ in results if figures]
    return {"cases": len(results),
            "failed_cases": sum(1 for _, figures, _ in results if figures is None),
            "missed_cases": sum(1 for value in settled if value > 50),
            "worst_settled_mv": max(settled) if settled else float("nan")}


def netlist_words(netlist):
    """Which cells of a run's netlist were extracted, in words."""
    text = Path(netlist).read_text(errors="replace")
    cells = SUBCIRCUIT.findall(text)
    if not cells:
        raise ModelError(f"{netlist}: no subcircuit")
    extracted = [cell.replace("_", " ") for cell in MAGIC_HEADER.findall(text)]
    if not extracted:
        return "every block schematic"
    if len(extracted) == len(cells):
        return "every block extracted"
    if len(extracted) == 2 and extracted[0].endswith(" array") and extracted[1].endswith(" array"):
        named = "both arrays"
    else:
        named = " and ".join(extracted)
    return f"{named} extracted, other blocks schematic"


def write_cycles_record(path, corner, parameters, results):
    figures = figures_of(parameters)
    lines = [
        "<!-- Generated by make model-cycles (python3 -m stimdriver.model cycles); "
        "do not edit. -->",
        "",
        "# Long runs of the channel model",
        "",
        "The Verilog-A model of the channel ran with the balance logic in d_cosim "
        f"for {LONG_CYCLES} cycles in each case below, on {date.today().isoformat()}, "
        "by `make model-cycles` (`signoff sim runs/model_runs.toml model_cycles "
        f"--corner {os.environ.get('SIGNOFF_CORNER', 'tt')}`). The model was "
        "characterised at that corner by the model bench's own steps "
        f"({netlist_words(corner.netlist)}), and each case then changed only what "
        "its row states. Every figure below comes from the model. The source gain "
        "error multiplies the characterised source currents. The window case sets "
        f"both thresholds to +-{WINDOW_WIDE} mV. A code step takes effect at the "
        "stated cycle. The seeded cases draw their codes from 1 to 63, the trim "
        "start from -3 to +3, the start residual from -30 to +30 mV and the source "
        "gain error with a sigma of 1 %.",
        "",
        f"The characterised thresholds were {figures['threshold_high_mv']:+.3f} mV and "
        f"{figures['threshold_low_mv']:+.3f} mV. Each case is judged on its largest "
        "residual from the first cycle end inside +-30 mV on, against the "
        "specification's 50 mV. A case that did not run is listed with its error.",
        "",
        "The cases and their results are listed in the following table.",
        "",
        "| Case | Setting | Largest residual (mV) | Largest from entering the window (mV) "
        "| Inside from cycle | Result |",
        "|---|---|---|---|---|---|",
    ]
    for case, result, error in results:
        if result is None:
            lines.append(f"| {case.name} | {case.about} | | | | run failed: {error} |")
            continue
        verdict = "met" if result["settled_mv"] <= 50 else "missed"
        lines.append(f"| {case.name} | {case.about} | {result['largest_mv']:.2f} "
                     f"| {result['settled_mv']:.2f} | {result['entered']} | {verdict} |")
    Path(path).write_text("\n".join(lines) + "\n")


def bench_starts(corner, starts):
    """Least decision margin of the characterised model from each start residual."""
    parameters = characterised_model(corner, RESIDUAL_ROW)
    figures = figures_of(parameters)
    results = {}
    for start_mv in starts:
        params = dict(RESIDUAL_ROW, start_mv=start_mv)
        residual = model_residual(corner, parameters, params, name=f"start{start_mv:+.2f}")
        margins = decision_margins(residual, figures["threshold_high_mv"],
                                   figures["threshold_low_mv"])
        label = f"{start_mv:+.2f}".replace("+", "plus").replace("-", "minus").replace(".", "p")
        results[f"margin_{label}_mv"] = float(np.min(margins))
        results[f"cycle_{label}"] = int(np.argmin(margins)) + 1
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m stimdriver.model",
        description="Characterise the channel model at the sign-off corner and run it.")
    kinds = parser.add_subparsers(dest="kind", required=True)
    kinds.add_parser("bench", help="characterise, then the residual row's 60 cycles")
    agreement = kinds.add_parser("agreement",
                                 help="model against transistors over 60 cycles")
    agreement.add_argument("--start-mv", type=float, required=True,
                           help="residual at the start of both runs (mV)")
    cycles = kinds.add_parser("cycles", help=f"the long runs, {LONG_CYCLES} cycles a case")
    cycles.add_argument("--record", required=True, help="markdown record to write")
    cycles.add_argument("--seeds", type=int, default=8, help="random cases, seeds 1 to N")
    cycles.add_argument("--jobs", type=int, default=4, help="model runs at once")
    starts = kinds.add_parser("starts", help="least decision margin from each start")
    starts.add_argument("--from-mv", type=float, default=-1.0)
    starts.add_argument("--to-mv", type=float, default=0.4)
    starts.add_argument("--step-mv", type=float, default=0.1)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise ModelError("SIGNOFF_DIR is not set")
        corner = Corner(folder)
        if arguments.kind == "bench":
            results = bench_model(corner)
        elif arguments.kind == "agreement":
            results = bench_agreement(corner, arguments.start_mv)
        elif arguments.kind == "cycles":
            if arguments.seeds < 1 or arguments.jobs < 1:
                raise ModelError("seeds and jobs must be positive")
            results = bench_cycles(corner, ROOT / arguments.record,
                                   range(1, arguments.seeds + 1), arguments.jobs)
        else:
            count = int(round((arguments.to_mv - arguments.from_mv) / arguments.step_mv)) + 1
            if count < 1 or arguments.step_mv <= 0:
                raise ModelError("the start range is empty")
            starts = arguments.from_mv + arguments.step_mv * np.arange(count)
            results = bench_starts(corner, [round(value, 3) for value in starts])
    except (ModelError, WaveError, OSError) as error:
        print(f"model {arguments.kind}: error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
