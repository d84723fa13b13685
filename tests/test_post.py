# ==============================================================================
# test_post.py  Tests of the bench post-processor on hand-made files
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from stimdriver.post import main, residual_figures

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

ARGUMENTS = {
    "linearity": [],
    "charge":    ["--nominal", "6.3e-9"],
    "residual":  ["--period", "200e-6", "--first", "0", "--cycles", "3"],
    "settling":  ["--cath", "0", "5e-6", "0.6", "--anod", "5e-6", "12e-6", "0.6",
                  "--anod-edge", "falling"],
}
ARGUMENTS["peak"] = ARGUMENTS["settling"]


def run(kind, case, monkeypatch, capsys, extra=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    status = main([kind, *ARGUMENTS[kind], *extra])
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in output.out.splitlines())}
    return status, figures, output.err


@pytest.mark.parametrize("kind, answer", [
    ("linearity", {"dnl_cath_lsb": 0.3, "inl_cath_lsb": 0.6, "dnl_anod_lsb": 0.35,
                   "inl_anod_lsb": 0.45, "mismatch60_pct": 1.0}),
    ("charge",    {"charge_error_pct": 2.0, "q_cath_nc": 6.174, "q_anod_nc": 6.363,
                   "end_peak_cath_ua": 123.48, "end_peak_anod_ua": 127.26,
                   "end_excess_cath_pc": 0.0, "end_excess_anod_pc": 0.0}),
    ("residual",  {"max_abs_mv": 31.0, "final_mv": 5.0, "cycles": 3}),
    ("settling",  {"cath_us": 0.824, "cath_peak_pct": 3.1746,
                   "anod_us": 0.924, "anod_peak_pct": 0.0}),
    ("peak",      {"cath_peak_pct": 3.1746, "anod_peak_pct": 0.0}),
])
def test_known_answer(kind, answer, monkeypatch, capsys):
    case = "settling" if kind == "peak" else kind
    status, figures, _ = run(kind, case, monkeypatch, capsys)
    assert status == 0
    assert figures == pytest.approx(answer, rel=1e-6, abs=1e-9)


# The end spikes of the last cycle are a triangle of 100 uA for 4 ns (0.2 pC)
# and a rectangle of 150 uA for 2.1 ns (0.315 pC), in either order.
@pytest.mark.parametrize("case, answer", [
    ("charge_end",         {"charge_error_pct": 0.967302, "q_cath_nc": 6.23906,
                            "q_anod_nc": 6.337995, "end_peak_cath_ua": 226.0,
                            "end_peak_anod_ua": 278.0, "end_excess_cath_pc": 0.2,
                            "end_excess_anod_pc": 0.315}),
    ("charge_end_swapped", {"charge_error_pct": 0.965476, "q_cath_nc": 6.239175,
                            "q_anod_nc": 6.33788, "end_peak_cath_ua": 276.0,
                            "end_peak_anod_ua": 228.0, "end_excess_cath_pc": 0.315,
                            "end_excess_anod_pc": 0.2}),
])
def test_charge_end_spikes(case, answer, monkeypatch, capsys):
    status, figures, _ = run("charge", case, monkeypatch, capsys)
    assert status == 0
    assert figures == pytest.approx(answer, rel=1e-6)


@pytest.mark.parametrize("kind, case, message", [
    ("linearity", "linearity_short",    "cut short"),
    ("charge",    "charge_nan",         "not finite"),
    ("residual",  "residual_backwards", "backwards"),
    ("settling",  "settling_text",      "not a number"),
    ("peak",      "settling_text",      "not a number"),
    ("residual",  "residual_no_mid",    "no column v_mid"),
    ("charge",    "absent",             "no such file"),
    ("charge",    "charge_end_cut",     "outside"),
])
def test_garbled_file_fails(kind, case, message, monkeypatch, capsys):
    status, figures, error = run(kind, case, monkeypatch, capsys)
    assert status != 0 and not figures
    assert message in error


def test_swapped_edge_fails(monkeypatch, capsys):
    status, _, error = run("settling", "settling", monkeypatch, capsys,
                           ["--anod-edge", "rising"])
    assert status != 0 and "rising" in error


def test_residual_past_record_fails(monkeypatch, capsys):
    status, _, error = run("residual", "residual", monkeypatch, capsys, ["--cycles", "4"])
    assert status != 0 and "outside" in error


@pytest.mark.parametrize("v_elec", [(0.010, -0.030, 0.020), (-0.030, 0.010, 0.020)])
def test_residual_worst_in_either_order(v_elec):
    wave = {"time":   np.array([0.0, 1.0, 2.0, 3.0]),
            "v_elec": np.array([0.0, *v_elec]) + 1.65,
            "v_mid":  np.full(4, 1.65)}
    figures = residual_figures(wave, 1.0, 0.0, 3)
    assert figures["max_abs_mv"] == pytest.approx(30.0)
    assert figures["final_mv"] == pytest.approx(20.0)


def test_module_exit_status():
    command = [sys.executable, "-m", "stimdriver.post", "residual",
               *ARGUMENTS["residual"]]
    good = subprocess.run([*command, str(CASES / "residual" / "residual.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    bad = subprocess.run([*command, str(CASES / "residual_backwards" / "residual.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and "max_abs_mv = 31" in good.stdout
    assert bad.returncode != 0 and "backwards" in bad.stderr
