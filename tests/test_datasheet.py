# ==============================================================================
# test_datasheet.py  Tests of the datasheet generator on hand-made runs
# ==============================================================================

import json
import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from stimdriver.datasheet import (DatasheetError, cases_result, crossings_result,
                                  dnl_inl_curves, main, mark, markdown_table,
                                  mismatch_result, peak_sweep_result, read_agreement,
                                  read_report, read_values, report_figure,
                                  settled_cases_result, worst)
from stimdriver.measure import dnl_inl

CASES = Path(__file__).parent / "cases" / "datasheet"
RUN = CASES / "run"
ROOT = CASES / "root"
DAMAGED = CASES / "damaged"


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    shutil.copytree(ROOT, tmp_path / "root")
    return tmp_path


def generate(base, *extra):
    return main([str(base / "run"), "--root", str(base / "root"),
                 "--out", str(base / "out"), *extra])


# ------------------------------------------------------------------------------
# Functions
# ------------------------------------------------------------------------------

def test_figure_from_report():
    report = read_report(RUN / "stimdriver")
    assert report["verdict"] == "PASS"
    assert report_figure(report, "residual") == pytest.approx(15.0)
    assert report_figure(report, "phase_margin_anodic") == pytest.approx(78.0)
    assert report_figure(report, "no_such_row") is None


@pytest.mark.parametrize("values", [{"tt": 1.0, "fast_hot": 3.0, "slow_cold": 2.0},
                                    {"fast_hot": 3.0, "slow_cold": 2.0, "tt": 1.0}])
def test_worst_either_order(values):
    assert worst(values, "max") == ("fast_hot", 3.0)
    assert worst(values, "min") == ("tt", 1.0)


@pytest.mark.parametrize("figure, config, answer", [
    ("channel.charge_error_pct",    "stimdriver", "sink extracted"),
    ("fullscale.cath_error_pct",    "stimdriver", "sink extracted"),
    ("fullscale.anod_error_pct",    "stimdriver", "schematic"),
    ("settling_low.anod_peak_pct",  "stimdriver", "schematic"),
    ("linearity.mismatch60_pct",    "stimdriver", "sink extracted"),
    ("model.residual_mv",           "stimdriver", "model"),
    ("agreement.residual_delta_mv", "stimdriver", "model and sink extracted"),
    ("logic_reset.unknown_outputs", "stimdriver", "RTL"),
    ("flow.hold_slack_fast_ns",     "stimdriver", "flow layout"),
])
def test_mark(figure, config, answer):
    assert mark(figure, config, {"sink_array"}) == answer


def test_mark_without_layout():
    assert mark("fullscale.cath_error_pct", "stimdriver", set()) == "schematic"
    assert mark("fullscale.cath_error_pct", "sink_array", set(), all_drawn=True) == "extracted"


def test_values_by_row():
    values = read_values(RUN / "stimdriver")
    assert values["phase_peak_cathodic_worst"]["fast_hot code=50"] == pytest.approx(6.0)
    assert list(values["mismatch_code60"]) == ["tt, sigma of 2 samples"]


def test_tables_from_records():
    text = (ROOT / "doc" / "cycle_sweep.md").read_text()
    names, table = markdown_table(text, "Case")
    assert names[3] == "Largest residual (mV)" and len(table) == 3
    result = cases_result(text, "cycle_sweep")
    assert (result["worst"], result["worst_case"], result["ran"]) == (39.3, "code63", 2)
    assert result["failed"] == ["stop"]

    crossings = crossings_result((ROOT / "doc" / "crossings.md").read_text(), "crossings")
    assert crossings == {"runs": 3, "failed": 1, "met": 5, "unmet": 1, "benches": 2,
                         "corners": 2}

    mismatch = mismatch_result((ROOT / "doc" / "residual_mismatch.md").read_text(), "mismatch")
    assert (mismatch["worst"], mismatch["worst_seed"], mismatch["ran"]) == (35.0, "3", 3)
    assert mismatch["mean"] == pytest.approx(97.0 / 3)

    model = settled_cases_result((ROOT / "doc" / "model_cycles.md").read_text(), "model")
    assert (model["worst"], model["worst_case"], model["ran"]) == (44.25, "amplitude_steps", 3)

    peaks = peak_sweep_result((ROOT / "doc" / "peak_sweep.md").read_text(), "peaks")
    assert (peaks["sink"], peaks["sink_code"], peaks["sink_corner"]) == (4.5, 50, "fast_hot")
    assert (peaks["source"], peaks["source_code"], peaks["source_corner"]) == (6.6, 1, "tt")


def test_dnl_inl_known_transfer():
    errors = {20: 0.2, 21: 0.4, 22: 0.6, 23: 0.3}
    current = np.array([2e-6 * (code + errors.get(code, 0.0)) for code in range(64)])
    dnl, inl = dnl_inl_curves(current)
    assert dnl[20] == pytest.approx(0.2) and dnl[23] == pytest.approx(-0.3)
    assert inl[22] == pytest.approx(0.6) and inl[63] == pytest.approx(0.0)
    assert (np.max(np.abs(dnl)), np.max(np.abs(inl))) == pytest.approx(dnl_inl(current))

    source = dnl_inl_curves(-current)
    assert source[1] == pytest.approx(inl)


def test_agreement_table():
    table = read_agreement(RUN / "stimdriver" / "spec" / "agreement" / "tt" / "agreement.csv")
    assert table["cycle"][0] == 1 and table["cycle"].size == 60


# ------------------------------------------------------------------------------
# Whole datasheet
# ------------------------------------------------------------------------------

def test_datasheet_from_whole_runs(copy, capsys):
    assert generate(copy) == 0
    text = (copy / "out" / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by python3 -m stimdriver.datasheet")
    assert "must not be edited by hand" in text.splitlines()[1]
    assert "not run" not in text
    assert "+-27.3" in text and "+-32.7" in text
    for heading in ("1. Design", "2. Summary", "5. Window and balancing", "8. Layout",
                    "9. Runs outside CI"):
        assert f"\n{heading}\n" in text

    for name in ("pulse", "agreement", "linearity", "loop_gain"):
        path = copy / "out" / f"datasheet_{name}.png"
        assert path.stat().st_size < 100_000
        with Image.open(path) as image:
            assert image.size[0] <= 800 and image.size[1] <= 500


@pytest.mark.parametrize("damage, message", [
    ("no_report",         "no report"),
    ("no_figure",         "row model_residual (model.residual_mv) has no figure"),
    ("no_section",        "no section checks"),
    ("cut_report",        "not JSON"),
    ("garbled_agreement", "not a finite number"),
    ("garbled_values",    "two values"),
    ("garbled_codes",     "fields"),
    ("no_record_table",   "no table with the first column 'Case'"),
    ("no_flow",           "bench flow has no run folder tt"),
    ("no_model_record",   "model_cycles.md: no such record"),
])
def test_missing_or_garbled_input_fails(copy, capsys, damage, message):
    stim = copy / "run" / "stimdriver"
    if damage == "no_report":
        (copy / "run" / "sink_array" / "report.json").unlink()
    elif damage == "no_figure":
        report = json.loads((stim / "report.json").read_text())
        del report["figures"]["spec.model_residual"]
        (stim / "report.json").write_text(json.dumps(report))
    elif damage == "no_section":
        shutil.copy(DAMAGED / "report_no_checks.json", stim / "report.json")
    elif damage == "cut_report":
        shutil.copy(DAMAGED / "report_cut.json", stim / "report.json")
    elif damage == "garbled_agreement":
        shutil.copy(DAMAGED / "agreement.csv", stim / "spec" / "agreement" / "tt")
    elif damage == "garbled_values":
        shutil.copy(DAMAGED / "values.csv", stim / "spec" / "values.csv")
    elif damage == "garbled_codes":
        shutil.copy(DAMAGED / "codes.txt", stim / "spec" / "linearity" / "tt_sample_2")
    elif damage == "no_record_table":
        shutil.copy(DAMAGED / "cycle_sweep_no_table.md", copy / "root" / "doc" / "cycle_sweep.md")
    elif damage == "no_flow":
        shutil.rmtree(stim / "spec" / "flow")
    elif damage == "no_model_record":
        (copy / "root" / "doc" / "model_cycles.md").unlink()

    assert generate(copy) != 0
    error = capsys.readouterr().err
    assert message in error
    assert not (copy / "out" / "datasheet.rst").exists()


def test_draft_marks_missing_runs(copy, capsys):
    stim = copy / "run" / "stimdriver"
    report = json.loads((stim / "report.json").read_text())
    for row in ("model_residual", "model_agreement", "flow_route"):
        del report["figures"][f"spec.{row}"]
    (stim / "report.json").write_text(json.dumps(report))
    for bench in ("model", "agreement", "flow"):
        shutil.rmtree(stim / "spec" / bench)

    assert generate(copy) != 0
    assert generate(copy, "--draft") == 0
    text = (copy / "out" / "datasheet.rst").read_text()
    assert "marked not run" in text and "flow layout" in text
    assert not (copy / "out" / "datasheet_agreement.png").exists()


def test_draft_still_fails_on_garbled_input(copy, capsys):
    shutil.copy(DAMAGED / "agreement.csv", copy / "run" / "stimdriver" / "spec" / "agreement" / "tt")
    assert generate(copy, "--draft") != 0
    assert "not a finite number" in capsys.readouterr().err
