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
                                  read_cells, read_report, read_values, report_figure,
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


def summary_marks(base):
    """Netlist column of the summary table, by the row's sentence."""
    text = (base / "out" / "datasheet.rst").read_text()
    lines = text.split("\n2. Summary\n", 1)[1].splitlines()
    rules = [index for index, line in enumerate(lines) if line.startswith("=") and " " in line]
    spans, start = [], 0
    for width in map(len, lines[rules[0]].split(" ")):
        spans.append((start, start + width))
        start += width + 1
    header = [lines[rules[0] + 1][begin:end].strip() for begin, end in spans]
    about, netlist = header.index("Row"), header.index("Netlist")
    marks = {}
    for line in lines[rules[1] + 1:rules[2]]:
        cells = [line[begin:end].strip() for begin, end in spans]
        marks[cells[about]] = cells[netlist]
    return marks


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def sink_only(base):
    """The channel's run as it was with only the sink array drawn."""
    edit(base / "root" / "signoff" / "stimdriver.toml",
         '[[cell]]\nname       = "source_array"\nlayout     = "build/gds/source_array.gds"\n',
         '[[cell]]\nname       = "source_array"\n')
    for path in (base / "run" / "stimdriver" / "spec").glob("*/*/cells.spice"):
        path.write_text(path.read_text().replace("* source_array, extracted by Magic",
                                                 "* source_array"))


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


BOTH = {"sink_array": True, "source_array": True, "bias": False, "ladder": False}
SINK = {"sink_array": True, "source_array": False, "bias": False, "ladder": False}
PLAIN = {"sink_array": False, "source_array": False, "bias": False, "ladder": False}


@pytest.mark.parametrize("bench, held, answer", [
    ("channel",     BOTH,                 "both arrays extracted"),
    ("settling",    SINK,                 "sink extracted"),
    ("fullscale",   PLAIN,                "schematic"),
    ("fullscale",   {"sink_array": True}, "extracted"),
    ("model",       BOTH,                 "model"),
    ("agreement",   BOTH,                 "model and both arrays extracted"),
    ("logic_reset", {},                   "RTL"),
    ("flow",        {},                   "flow layout"),
    ("fullscale",   None,                 "not run"),
])
def test_mark(bench, held, answer):
    assert mark(bench, held) == answer


def test_mark_refuses_what_a_bench_cannot_hold():
    with pytest.raises(DatasheetError, match="bench logic held bias"):
        mark("logic", {"bias": False})
    with pytest.raises(DatasheetError, match="held none of the configuration's cells"):
        mark("fullscale", {})


def test_cells_of_a_run():
    held = read_cells(RUN / "stimdriver" / "spec" / "fullscale" / "tt" / "cells.spice",
                      "fullscale")
    assert held["sink_array"] and held["source_array"]
    assert not held["bias"] and len(held) == 9
    with pytest.raises(DatasheetError, match="first line"):
        read_cells(RUN / "stimdriver" / "spec" / "fullscale" / "tt" / "cells.spice", "channel")


def test_values_by_row():
    values, netlists = read_values(RUN / "stimdriver")
    assert values["phase_peak_cathodic_worst"]["fast_hot code=50"] == pytest.approx(6.0)
    assert list(values["mismatch_code60"]) == ["tt, sigma of 2 samples"]
    assert netlists["residual"] == {"schematic"} and netlists["flow_route"] == {"configured"}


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
    ("no_flow",           "bench flow has no run folder"),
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
    assert "marked not run" in text
    marks = summary_marks(copy)
    assert marks["test row flow_derate"] == "not run"
    assert marks["test row logic_reset"] == "RTL"
    assert not (copy / "out" / "datasheet_agreement.png").exists()


def test_draft_still_fails_on_garbled_input(copy, capsys):
    shutil.copy(DAMAGED / "agreement.csv", copy / "run" / "stimdriver" / "spec" / "agreement" / "tt")
    assert generate(copy, "--draft") != 0
    assert "not a finite number" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Netlist marks
# ------------------------------------------------------------------------------

def test_marks_of_whole_runs(copy, capsys):
    assert generate(copy) == 0
    marks = summary_marks(copy)
    assert marks["test row fullscale_anodic"] == "both arrays extracted"
    assert marks["test row phase_peak_anodic_worst"] == "both arrays extracted"
    assert marks["test row model_residual"] == "model"
    assert marks["test row model_agreement"] == "model and both arrays extracted"
    assert marks["test row logic_bench"] == "RTL"
    assert marks["hold slack of the balance logic at the flow's fast corner"] == "flow layout"
    assert marks["test row fullscale_cathodic_drawn"] == "extracted"
    assert marks["test row fullscale_anodic_drawn"] == "extracted"
    assert not any(name.startswith("flow.") for name in marks)

    text = " ".join((copy / "out" / "datasheet.rst").read_text().split())
    assert ("the sink and source arrays were simulated as extracted from their layouts "
            "(capacitance only) and every other block from its schematic") in text


def test_marks_of_a_sink_only_run(copy, capsys):
    sink_only(copy)
    assert generate(copy) == 0
    marks = summary_marks(copy)
    assert marks["test row fullscale_anodic"] == "sink extracted"
    assert marks["test row phase_peak_anodic_worst"] == "sink extracted"
    assert marks["test row model_agreement"] == "model and sink extracted"
    assert marks["test row fullscale_anodic_drawn"] == "extracted"

    text = " ".join((copy / "out" / "datasheet.rst").read_text().split())
    assert "the sink array was simulated as extracted from its layout" in text


def test_missing_cells_fail_outside_draft(copy, capsys):
    (copy / "run" / "stimdriver" / "spec" / "fullscale" / "tt" / "cells.spice").unlink()
    assert generate(copy) != 0
    assert "fullscale/tt/cells.spice: no such file" in capsys.readouterr().err
    assert not (copy / "out" / "datasheet.rst").exists()

    assert generate(copy, "--draft") == 0
    marks = summary_marks(copy)
    assert marks["test row fullscale_anodic"] == "not run"
    assert marks["test row compliance_anodic"] == "both arrays extracted"


@pytest.mark.parametrize("contradiction, message", [
    ("layout_in_models",  "row fullscale_anodic has netlist layout in spec/values.csv"),
    ("undrawn_extracted", "source_array was extracted, but stimdriver does not draw it"),
    ("drawn_schematic",   "source_array was simulated from its schematic, but stimdriver draws it"),
    ("runs_differ",       "the runs of bench linearity held different netlists"),
    ("analog_undrawn",    "sink_array was extracted, but sink_array does not draw it"),
    ("logic_with_cells",  "bench logic held bias"),
])
def test_contradicting_evidence_fails(copy, capsys, contradiction, message):
    stim = copy / "run" / "stimdriver" / "spec"
    if contradiction == "layout_in_models":
        lines = (stim / "values.csv").read_text().splitlines(keepends=True)
        (stim / "values.csv").write_text("".join(
            line.replace(",schematic", ",layout") if line.startswith("fullscale_anodic,")
            else line for line in lines))
    elif contradiction == "undrawn_extracted":
        sink_only(copy)
        edit(stim / "channel" / "tt" / "cells.spice", "* source_array\n",
             "* source_array, extracted by Magic\n")
    elif contradiction == "drawn_schematic":
        edit(stim / "channel" / "fast_hot" / "cells.spice",
             "* source_array, extracted by Magic\n", "* source_array\n")
    elif contradiction == "runs_differ":
        edit(stim / "linearity" / "tt_sample_2" / "cells.spice",
             "* ladder\n.subckt ladder vdd vss thi tlo\n", "")
    elif contradiction == "analog_undrawn":
        edit(copy / "root" / "signoff" / "sink_array.toml",
             'layout     = "build/gds/{cell}.gds"\n', "")
    elif contradiction == "logic_with_cells":
        edit(stim / "logic" / "tt" / "cells.spice", "logic\n",
             "logic\n* bias\n.subckt bias ibias dvdd vbn vbp vcp vdd vss\n")

    for extra in ((), ("--draft",)):
        assert generate(copy, *extra) != 0
        assert message in capsys.readouterr().err
    assert not (copy / "out" / "datasheet.rst").exists()

def test_layout_of_both_arrays(copy, capsys):
    assert generate(copy) == 0
    text = (copy / "out" / "datasheet.rst").read_text()
    section = text[text.index("8. Layout"):]
    area = next(line for line in section.splitlines() if line.startswith("area"))
    assert area.split() == ["area", "25,000", "um2", "29,976", "um2"]
    lvs = next(line for line in section.splitlines() if line.startswith("LVS"))
    assert "sink_array: 200 devices and 13 ports match" in lvs
    assert "source_array: 218 devices and 16 ports match" in lvs
    assert "Source DAC array, drawn from the GDS" in section
    assert section.index("Sink DAC array") < section.index("Source DAC array")


def test_layout_without_source_picture_fails(copy, capsys):
    (copy / "root" / "doc" / "source_array_layout.png").unlink()
    assert generate(copy) == 1
    assert "source_array_layout.png: no such picture" in capsys.readouterr().err
