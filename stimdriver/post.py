# ==============================================================================
# post.py  Bench figures from the files a deck wrote
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .measure import (charge_error_pct, charge_per_phase, dnl_inl, edge_time,
                      end_event, last_cycle, mismatch_pct, peak_excess_pct,
                      residual_per_cycle, settling_time)
from .waves import WaveError, read_table, read_wave

FILES = {
    "linearity": "codes.txt",
    "charge":    "charge.txt",
    "residual":  "residual.txt",
    "settling":  "settling.txt",
    "peak":      "settling.txt",
}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def linearity_figures(table):
    order = np.argsort(table["code"])
    code = table["code"][order]
    if code.size != 64 or np.any(code != np.arange(64)):
        raise WaveError("linearity: codes must be 0 to 63, each once")
    i_cath = table["i_cath"][order]
    i_anod = table["i_anod"][order]

    dnl_cath, inl_cath = dnl_inl(i_cath)
    dnl_anod, inl_anod = dnl_inl(i_anod)
    return {
        "dnl_cath_lsb":   dnl_cath,
        "inl_cath_lsb":   inl_cath,
        "dnl_anod_lsb":   dnl_anod,
        "inl_anod_lsb":   inl_anod,
        "mismatch60_pct": mismatch_pct(i_cath[60], i_anod[60]),
    }


def charge_figures(wave, nominal, threshold=None):
    t, i = wave["time"], wave["i_elec"]

    # Threshold at a fifth of the peak, so a phase of any code is found
    if threshold is None:
        threshold = 0.2 * float(np.max(np.abs(i)))
        if threshold == 0:
            raise WaveError("charge: no current in the record")

    phases = charge_per_phase(t, i, threshold)
    cathodic, anodic = last_cycle(phases)
    peak_cath, excess_cath = end_event(t, i, phases[cathodic])
    peak_anod, excess_anod = end_event(t, i, phases[anodic])
    return {
        "charge_error_pct":   charge_error_pct(phases, nominal, (cathodic, anodic)),
        "q_cath_nc":          abs(phases[cathodic][2]) * 1e9,
        "q_anod_nc":          abs(phases[anodic][2]) * 1e9,
        "end_peak_cath_ua":   peak_cath * 1e6,
        "end_peak_anod_ua":   peak_anod * 1e6,
        "end_excess_cath_pc": excess_cath * 1e12,
        "end_excess_anod_pc": excess_anod * 1e12,
    }


def residual_figures(wave, period, first, cycles):
    if cycles < 1 or period <= 0:
        raise WaveError("residual: cycles and period must be positive")
    times = first + period * np.arange(1, cycles + 1)
    residual = residual_per_cycle(wave["time"], wave["v_elec"], wave["v_mid"], times)
    return {
        "max_abs_mv": 1e3 * float(np.max(np.abs(residual))),
        "final_mv":   1e3 * float(residual[-1]),
        "cycles":     cycles,
    }


def settling_figures(wave, sides, settling=True):
    """sides maps cath and anod to (after, end, level, rising).

    Each side gives its peak above the final current in the first microsecond,
    and with settling also its settling time to 1%.
    """
    t = wave["time"]
    figures = {}
    for side, (after, end, level, rising) in sides.items():
        edge = edge_time(t, wave["v_logic"], level, rising, after)
        if edge > end:
            raise WaveError(f"settling: {side} edge at {edge:.6g} s lies after "
                            f"the window end {end:.6g} s")
        if settling:
            figures[f"{side}_us"] = 1e6 * settling_time(t, wave[f"i_{side}"], edge, end)
        figures[f"{side}_peak_pct"] = peak_excess_pct(t, wave[f"i_{side}"], edge, end)
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m stimdriver.post",
        description="Print bench figures as 'name = number' lines.")
    kinds = parser.add_subparsers(dest="kind", required=True)

    commands = {kind: kinds.add_parser(kind) for kind in FILES}
    for kind, command in commands.items():
        command.add_argument("file", nargs="?",
                             help=f"default $SIGNOFF_DIR/{FILES[kind]}")

    commands["charge"].add_argument("--nominal", type=float, required=True,
                                    help="nominal phase charge (C)")
    commands["charge"].add_argument("--threshold", type=float,
                                    help="phase threshold (A), default a fifth of the peak")

    commands["residual"].add_argument("--period", type=float, default=200e-6)
    commands["residual"].add_argument("--first", type=float, required=True,
                                      help="time before the first sample (s)")
    commands["residual"].add_argument("--cycles", type=int, required=True)

    for side, command in [(side, commands[kind]) for kind in ("settling", "peak")
                          for side in ("cath", "anod")]:
        command.add_argument(
            f"--{side}", type=float, nargs=3, required=True,
            metavar=("AFTER", "END", "LEVEL"),
            help="window for the logic edge (s) and its level (V)")
        command.add_argument(
            f"--{side}-edge", choices=("rising", "falling"), default="rising")
    return parser


def _path(arguments):
    if arguments.file:
        return Path(arguments.file)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set and no file was given")
    return Path(folder) / FILES[arguments.kind]


def figures(arguments):
    path = _path(arguments)

    if arguments.kind == "linearity":
        return linearity_figures(read_table(path, ["code", "i_cath", "i_anod"]))

    if arguments.kind == "charge":
        wave = read_wave(path, ["i_elec"])
        return charge_figures(wave, arguments.nominal, arguments.threshold)

    if arguments.kind == "residual":
        wave = read_wave(path, ["v_elec", "v_mid"])
        return residual_figures(wave, arguments.period, arguments.first,
                                arguments.cycles)

    wave = read_wave(path, ["v_logic", "i_cath", "i_anod"])
    sides = {
        "cath": (*arguments.cath, arguments.cath_edge == "rising"),
        "anod": (*arguments.anod, arguments.anod_edge == "rising"),
    }
    return settling_figures(wave, sides, settling=arguments.kind == "settling")


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        results = figures(arguments)
    except (WaveError, OSError) as error:
        print(f"post {arguments.kind}: error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
