# ==============================================================================
# test_datasheet.py  Tests of the datasheet generator on hand-made runs
# ==============================================================================

import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from stimdriver.datasheet import (PROSE, DatasheetError, Prose, cases_result,
                                  crossings_result, load_config, main, mark, markdown_table,
                                  mismatch_result, peak_sweep_result, read_agreement,
                                  read_cells, read_values, settled_cases_result, table)
from stimdriver import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"
RUN = CASES / "run"
ROOT = CASES / "root"
DAMAGED = CASES / "damaged"
NETLISTS = CASES / "netlists"


def git(root, *arguments):
    return subprocess.run(["git", "-C", str(root), "-c", "user.name=datasheet tests",
                           "-c", "user.email=datasheet@localhost", "-c", "commit.gpgsign=false",
                           *arguments], check=True, capture_output=True, text=True).stdout


@pytest.fixture
def copy(tmp_path):
    """The hand-made runs, and a root that is a clean git work tree of one commit."""
    shutil.copytree(RUN, tmp_path / "run")
    shutil.copytree(ROOT, tmp_path / "root")
    git(tmp_path / "root", "init", "-q")
    git(tmp_path / "root", "add", "-A")
    git(tmp_path / "root", "commit", "-q", "-m", "test root")
    return tmp_path


def commit_root(base, message):
    """Commit an edit of the root, which outside a draft must be a clean tree."""
    git(base / "root", "commit", "-q", "-a", "-m", message)


def generate(base, *extra):
    return main([str(base / "run"), "--root", str(base / "root"),
                 "--out", str(base / "out"), *extra])


def rendered(base):
    return (base / "out" / "datasheet.rst").read_text()


def tables(text):
    """Every rst simple table of a text, as (header, rows of cells) in order."""
    lines, found, index = text.splitlines(), [], 0
    while index < len(lines) - 2:
        rule = lines[index]
        if not (rule.startswith("=") and " " in rule and set(rule) <= {"=", " "}
                and lines[index + 2] == rule):
            index += 1
            continue
        spans, start = [], 0
        for width in map(len, rule.split(" ")):
            spans.append((start, start + width))
            start += width + 1
        spans[-1] = (spans[-1][0], None)

        def cells(line):
            return [line[begin:end].strip() for begin, end in spans]

        end = lines.index(rule, index + 3)
        found.append((cells(lines[index + 1]), [cells(line) for line in lines[index + 3:end]]))
        index = end + 1
    return found


def section(text, number):
    """Text of a numbered section, up to the next one."""
    start = re.search(rf"^{number}\. .*\n=+\n", text, re.M).start()
    following = re.search(rf"^{number + 1}\. .*\n=+\n", text[start:], re.M)
    return text[start:start + following.start()] if following else text[start:]


def cell(text, first_header, row, column):
    """One cell of the table whose first header is first_header, by its first cell."""
    for header, rows in tables(text):
        if header[0] == first_header and any(line[0] == row for line in rows):
            return next(line for line in rows if line[0] == row)[header.index(column)]
    raise AssertionError(f"no table {first_header} with a row {row!r}")


def summary_rows(base):
    """Rows of the summary table by their sentence, each a dict by header."""
    header, rows = tables(rendered(base).split("\n2. Summary\n", 1)[1])[0]
    return {line[0]: dict(zip(header, line)) for line in rows}


def summary_marks(base):
    """Netlist column of the summary table, by the row's sentence."""
    return {row: cells["Netlist"] for row, cells in summary_rows(base).items()}


def set_row(base, name, values, status, text="", config="stimdriver"):
    """A row's values in spec/values.csv, its figure and its item in the report."""
    run = base / "run" / config
    lines = (run / "spec" / "values.csv").read_text().splitlines(keepends=True)
    kept, fields = [], None
    for line in lines:
        if line.startswith(f"{name},"):
            fields = line.rstrip("\n").split(",")
            continue
        kept.append(line)
    kept += [f"{name},{where},{value},{fields[3]},{fields[4]}\n" for where, value in values.items()]
    (run / "spec" / "values.csv").write_text("".join(kept))

    report = json.loads((run / "report.json").read_text())
    report["figures"][f"spec.{name}"] = max(values.values())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == name:
            item["status"], item["text"] = status, text or item["text"]
    (run / "report.json").write_text(json.dumps(report))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def drop_lines(path, start):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) < len(lines)
    path.write_text("".join(kept))


def sink_only(base):
    """The channel's run as it was with only the sink array drawn."""
    edit(base / "root" / "signoff" / "stimdriver.toml",
         '[[cell]]\nname       = "source_array"\nlayout     = "build/gds/source_array.gds"\n',
         '[[cell]]\nname       = "source_array"\n')
    for path in (base / "run" / "stimdriver" / "spec").glob("*/*/cells.spice"):
        path.write_text(path.read_text().replace("* source_array, extracted by Magic",
                                                 "* source_array"))
    commit_root(base, "sink array only")


def schematic_only(base):
    """The channel's run as it would be with no array drawn."""
    for name in ("sink_array", "source_array"):
        edit(base / "root" / "signoff" / "stimdriver.toml",
             f'name       = "{name}"\nlayout     = "build/gds/{name}.gds"\n',
             f'name       = "{name}"\n')
    for path in (base / "run" / "stimdriver" / "spec").glob("*/*/cells.spice"):
        path.write_text(path.read_text().replace(", extracted by Magic", ""))
    commit_root(base, "no array drawn")


def extracted_by_the_project(base, cells=("sink_array", "source_array")):
    """The channel's run on the project's own extraction of the given arrays, each
    headed by signoff's line for it."""
    for cell in cells:
        edit(base / "root" / "signoff" / "stimdriver.toml", f'name       = "{cell}"\n',
             f'name       = "{cell}"\nextracted  = "build/extracted/{cell}.spice"\n')
        for path in (base / "run" / "stimdriver" / "spec").glob("*/*/cells.spice"):
            path.write_text(path.read_text().replace(f"* {cell}, extracted by Magic\n",
                                                     f"* {cell}, extracted by the project\n"
                                                     f"* {cell}\n"))
    commit_root(base, "the project's extraction")


def configured_rows(root):
    """Rows of the three configurations by their sentence, read straight from the TOML."""
    prose, rows = Prose(), {}
    for name in ("stimdriver", "sink_array", "source_array"):
        data = tomllib.loads((root / "signoff" / f"{name}.toml").read_text())
        includes = data.get("include", [])
        specs = [spec for include in ([includes] if isinstance(includes, str) else includes)
                 for spec in tomllib.loads((root / include).read_text()).get("spec", [])]
        for spec in specs + data.get("spec", []):
            rows[spec.get("about") or prose.about(spec["name"])] = spec
    return rows


def configured_limit(spec):
    bounds = [f"at {word} {spec[key]:g}" for word, key in (("least", "min"), ("most", "max"))
              if key in spec]
    return f"{', '.join(bounds)} {spec.get('unit', '')}".strip() + \
        " (stretch)" * bool(spec.get("stretch"))


def assert_limits(base):
    """Every Limit cell of the datasheet against the configuration's own values."""
    rows = configured_rows(base / "root")
    limited, unlimited = 0, []
    for header, lines in tables(rendered(base)):
        if "Limit" not in header:
            continue
        limited += 1
        for line in lines:
            if line[0] not in rows:
                unlimited.append(line[0])
                assert line[header.index("Limit")] == "none"
                continue
            assert line[header.index("Limit")] == configured_limit(rows[line[0]]), line[0]

    # Summary, four corner tables, linearity and logic
    assert limited == 7
    assert unlimited == ["standard cells of the balance logic placed by the kit's stock flow",
                         "cell area of the balance logic placed by the kit's stock flow"]


def captions(text):
    """Caption of each plot, by the plot's file name."""
    return dict(re.findall(r"^\.\. figure:: (datasheet_\w+)\.png\n   :width: 640px\n\n   (.*)$",
                           text, re.M))


# ------------------------------------------------------------------------------
# Functions
# ------------------------------------------------------------------------------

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
    ("flow",        None,                 "not run"),
    ("fullscale",   None,                 "not run"),
])
def test_mark(bench, held, answer):
    assert mark(bench, held) == answer


def test_cells_of_a_run():
    held = read_cells(RUN / "stimdriver" / "spec" / "fullscale" / "tt" / "cells.spice",
                      "fullscale")
    assert held["sink_array"] and held["source_array"]
    assert not held["bias"] and len(held) == 9
    with pytest.raises(DatasheetError, match="first line"):
        read_cells(RUN / "stimdriver" / "spec" / "fullscale" / "tt" / "cells.spice", "channel")


def test_cells_extracted_by_the_project():
    # signoff's header alone, with a helper subcircuit before the cell's own
    held = read_cells(NETLISTS / "project.spice", "channel")
    assert held == {"sink_array_unit": False, "sink_array": True, "source_array": True,
                    "bias": False}

    # signoff's header above the project's file, which names Magic itself
    held = read_cells(RUN / "sink_array" / "spec" / "fullscale" / "tt" / "cells.spice",
                      "fullscale")
    assert held == {"sink_array": True}


def test_other_headers_read_as_schematic():
    held = read_cells(NETLISTS / "other_headers.spice", "channel")
    assert held == {"sink_array": False, "source_array": False, "bias": False}


@pytest.mark.parametrize("name, message", [
    ("untitled.spice", "first line is not '\\* The cells of bench channel'"),
    ("included.spice", "a given netlist"),
])
def test_garbled_cells_fail(name, message):
    with pytest.raises(DatasheetError, match=message):
        read_cells(NETLISTS / name, "channel")


def test_extracted_cell_in_the_configuration(tmp_path):
    path = tmp_path / "signoff" / "cells.toml"
    path.parent.mkdir()
    path.write_text('[library]\ncells = ["sink_array", "source_array", "bias"]\n\n'
                    '[[cell]]\nname      = "sink_array"\n'
                    'extracted = "build/extracted/{cell}.spice"\n\n'
                    '[[cell]]\nname       = "source_array"\n'
                    'layout     = "build/gds/source_array.gds"\nparasitics = "rc"\n')
    config = load_config(path)
    assert config["cells"] == {"sink_array", "source_array", "bias"}
    assert config["parasitics"] == {"sink_array": "c", "source_array": "rc"}


def test_values_by_row():
    values = read_values(RUN / "stimdriver")
    assert values["phase_peak_cathodic_worst"]["fast_hot code=50"] == pytest.approx(11.62)
    assert list(values["mismatch_code60"]) == ["tt, sigma of 2 samples"]
    assert list(values["residual"]) == ["tt", "slow_cold", "fast_hot"]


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
    assert mismatch == {"ran": 3, "seeds": 4, "worst": 35.0, "worst_seed": "3",
                        "mean": 32.333, "sigma": 2.517}

    model = settled_cases_result((ROOT / "doc" / "model_cycles.md").read_text(), "model")
    assert (model["worst"], model["worst_case"], model["ran"]) == (44.25, "amplitude_steps", 3)

    peaks = peak_sweep_result((ROOT / "doc" / "peak_sweep.md").read_text(), "peaks")
    assert (peaks["sink"], peaks["sink_code"], peaks["sink_corner"]) == (4.5, 50, "fast_hot")
    assert (peaks["source"], peaks["source_code"], peaks["source_corner"]) == (6.6, 1, "tt")


def test_agreement_table():
    table = read_agreement(RUN / "stimdriver" / "spec" / "agreement" / "tt" / "agreement.csv")
    assert table["cycle"][0] == 1 and table["cycle"].size == 60


def test_blank_cell_fails_outside_draft():
    with pytest.raises(DatasheetError, match="row 'b' has a blank Value cell"):
        table(["Name", "Value"], [["a", "1"], ["b", " "]])
    assert "not run" in table(["Name", "Value"], [["b", ""]], draft=True)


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
    ("garbled_figure",    "figure spec.model_residual is not a number"),
    ("no_section",        "no section checks"),
    ("cut_report",        "not JSON"),
    ("no_item",           "the report's spec check has no item model_residual"),
    ("garbled_agreement", "not three finite numbers"),
    ("garbled_values",    "two values"),
    ("garbled_codes",     "fields"),
    ("no_record_table",   "no table with the first column 'Case'"),
    ("no_flow",           "bench flow has no run folder"),
    ("no_model_record",   "model_cycles.md: no such record"),
])
def test_missing_or_garbled_input_fails(copy, capsys, damage, message):
    stim = copy / "run" / "stimdriver"
    report = json.loads((stim / "report.json").read_text())
    if damage == "no_report":
        (copy / "run" / "sink_array" / "report.json").unlink()
    elif damage == "garbled_figure":
        report["figures"]["spec.model_residual"] = "39.1 mV"
        (stim / "report.json").write_text(json.dumps(report))
    elif damage == "no_section":
        shutil.copy(DAMAGED / "report_no_checks.json", stim / "report.json")
    elif damage == "cut_report":
        shutil.copy(DAMAGED / "report_cut.json", stim / "report.json")
    elif damage == "no_item":
        items = report["checks"]["spec"]["items"]
        items[:] = [item for item in items if item["name"] != "model_residual"]
        (stim / "report.json").write_text(json.dumps(report))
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


def test_failed_run_leaves_the_plots(copy, capsys):
    (copy / "out").mkdir()
    earlier = copy / "out" / "datasheet_pulse.png"
    earlier.write_bytes(b"earlier plot")
    (copy / "root" / "doc" / "model_cycles.md").unlink()
    commit_root(copy, "no model record")
    assert generate(copy) != 0
    assert "model_cycles.md" in capsys.readouterr().err
    assert earlier.read_bytes() == b"earlier plot"
    assert sorted(path.name for path in (copy / "out").iterdir()) == ["datasheet_pulse.png"]


def test_only_figures_read_need_one_value(copy, capsys):
    # The stability bench prints unity_n once for each of its analyses
    log = copy / "run" / "stimdriver" / "spec" / "stability" / "tt" / "run.log"
    with open(log, "a") as handle:
        handle.write("unity_n             =  1.700000e+06\n")
    assert generate(copy) == 0

    with open(log, "a") as handle:
        handle.write("unity_cath_code1_mhz = 1.7000000000e+00\n")
    assert generate(copy) != 0
    assert "unity_cath_code1_mhz printed with 2 values" in capsys.readouterr().err


def test_draft_marks_missing_runs(copy, capsys):
    stim = copy / "run" / "stimdriver"
    report = json.loads((stim / "report.json").read_text())
    for row in ("model_residual", "model_agreement", "flow_route"):
        del report["figures"][f"spec.{row}"]
    for item in report["checks"]["spec"]["items"]:
        if item["name"] in ("model_residual", "model_agreement", "flow_route"):
            item["status"], item["text"] = "error", "1 of 1 runs gave no value"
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
    assert summary_rows(copy)["test row model_residual"]["Status"] == "error"
    assert not (copy / "out" / "datasheet_agreement.png").exists()


def test_draft_still_fails_on_garbled_input(copy, capsys):
    shutil.copy(DAMAGED / "agreement.csv", copy / "run" / "stimdriver" / "spec" / "agreement" / "tt")
    assert generate(copy, "--draft") != 0
    assert "not three finite numbers" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Netlist marks and plot captions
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


def test_marks_of_a_schematic_run(copy, capsys):
    schematic_only(copy)
    assert generate(copy) == 0
    marks = summary_marks(copy)
    assert marks["test row fullscale_anodic"] == "schematic"
    assert marks["test row model_agreement"] == "model and schematic"
    assert "In the channel's run every block was simulated from its schematic." in \
        " ".join(rendered(copy).split())
    assert "The sink and source arrays are drawn" not in rendered(copy)


@pytest.mark.parametrize("cells", [("sink_array",), ("sink_array", "source_array")])
def test_marks_of_a_run_on_the_projects_extraction(copy, capsys, cells):
    extracted_by_the_project(copy, cells)
    assert generate(copy) == 0
    marks = summary_marks(copy)
    assert marks["test row fullscale_anodic"] == "both arrays extracted"
    assert marks["test row model_agreement"] == "model and both arrays extracted"
    assert marks["test row fullscale_cathodic_drawn"] == "extracted"
    assert ("the sink and source arrays were simulated as extracted from their layouts "
            "(capacitance only)") in " ".join(rendered(copy).split())


def test_other_header_reads_as_schematic(copy, capsys):
    for path in (copy / "run" / "stimdriver" / "spec").glob("*/*/cells.spice"):
        path.write_text(path.read_text().replace("* sink_array, extracted by Magic",
                                                 "* sink_array, extracted by KLayout"))
    assert generate(copy) == 0
    marks = summary_marks(copy)
    assert marks["test row fullscale_anodic"] == "source extracted"
    assert marks["test row fullscale_cathodic_drawn"] == "extracted"


def test_garbled_cells_with_the_projects_header_fail(copy, capsys):
    extracted_by_the_project(copy)
    path = copy / "run" / "stimdriver" / "spec" / "channel" / "tt" / "cells.spice"
    path.write_text(path.read_text().split("\n", 1)[1])
    for extra in ((), ("--draft",)):
        assert generate(copy, *extra) != 0
        assert "channel/tt/cells.spice: first line is not '* The cells of bench channel'" in \
            capsys.readouterr().err


def test_missing_cells_fail_outside_draft(copy, capsys):
    (copy / "run" / "stimdriver" / "spec" / "fullscale" / "tt" / "cells.spice").unlink()
    assert generate(copy) != 0
    assert "fullscale/tt/cells.spice: no such file" in capsys.readouterr().err
    assert not (copy / "out" / "datasheet.rst").exists()

    assert generate(copy, "--draft") == 0
    marks = summary_marks(copy)
    assert marks["test row fullscale_anodic"] == "not run"
    assert marks["test row compliance_anodic"] == "both arrays extracted"


def test_runs_of_a_bench_with_different_netlists(copy, capsys):
    edit(copy / "run" / "stimdriver" / "spec" / "linearity" / "tt_sample_2" / "cells.spice",
         "* ladder\n.subckt ladder vdd vss thi tlo\n", "")
    for extra in ((), ("--draft",)):
        assert generate(copy, *extra) != 0
        assert "the runs of bench linearity held different netlists" in capsys.readouterr().err


@pytest.mark.parametrize("netlists, words", [
    (None,                     "both arrays extracted"),
    (extracted_by_the_project, "both arrays extracted"),
    (sink_only,                "sink extracted"),
    (schematic_only,           "schematic"),
])
def test_captions_follow_the_netlists(copy, capsys, netlists, words):
    if netlists:
        netlists(copy)
    assert generate(copy) == 0
    found = captions(rendered(copy))
    assert sorted(found) == ["datasheet_agreement", "datasheet_linearity",
                             "datasheet_loop_gain", "datasheet_pulse"]
    for name, caption in found.items():
        subject, netlist = caption.split(", tt, ")
        assert netlist == f"{words}.", name
        assert "schematic" not in subject and "extracted" not in subject, name


@pytest.mark.parametrize("bench, plot", [
    ("channel",   "datasheet_pulse"),
    ("agreement", "datasheet_agreement"),
    ("linearity", "datasheet_linearity"),
    ("stability", "datasheet_loop_gain"),
])
def test_caption_follows_its_own_bench(copy, capsys, bench, plot):
    for path in (copy / "run" / "stimdriver" / "spec" / bench).glob("*/cells.spice"):
        path.write_text(path.read_text().replace(", extracted by Magic", ""))
    assert generate(copy) == 0
    for name, caption in captions(rendered(copy)).items():
        words = "schematic" if name == plot else "both arrays extracted"
        assert caption.endswith(f", tt, {words}."), name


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


# ------------------------------------------------------------------------------
# Rendered cells
# ------------------------------------------------------------------------------

def test_whole_summary_row(copy, capsys):
    assert generate(copy) == 0
    rows = summary_rows(copy)
    assert rows["test row residual"] == {
        "Row": "test row residual", "Limit": "at most 50 mV", "Worst": "14.4 mV",
        "Range": "11.3 to 14.4 mV", "Corners or samples": "all, worst at slow_cold",
        "Bench": "residual", "Netlist": "both arrays extracted", "Run": "stimdriver",
        "Status": "met"}
    assert rows["test row phase_margin_anodic"]["Worst"] == "88.6 deg"
    assert rows["test row residual_stretch"]["Worst"] == "12.2 mV"
    assert rows["test row residual_stretch"]["Limit"] == "at most 40 mV (stretch)"
    assert rows["test row dnl_anodic"]["Corners or samples"] == "2 samples, worst tt sample 2"
    assert rows["test row fullscale_anodic_drawn"]["Worst"] == "0.130 %"
    assert rows["test row fullscale_anodic_drawn"]["Run"] == "source_array"

    # The flow rows carry a sentence like every other row, from the prose where the
    # limits give none
    flow = [row["Row"] for row in rows.values() if row["Bench"] == "flow"]
    assert flow == ["test row flow_route", "test row flow_derate",
                    "setup slack of the balance logic at the flow's slow corner",
                    "hold slack of the balance logic at the flow's slow corner",
                    "setup slack of the balance logic at the flow's fast corner",
                    "hold slack of the balance logic at the flow's fast corner"]
    assert rows["setup slack of the balance logic at the flow's slow corner"]["Worst"] == "120 ns"


def test_one_cell_of_each_table(copy, capsys):
    assert generate(copy) == 0
    text = rendered(copy)
    assert len(tables(text)) == 15

    assert cell(section(text, 1), "Pin", "clk", "Function") == "200 kHz clock"
    assert cell(section(text, 1), "Corner", "slow_cold", "dvdd (V)") == "1.09"
    assert cell(section(text, 2), "Row", "test row powerup_charge",
                "Corners or samples") == "fast_hot, slow_cold, worst at fast_hot"

    dacs = section(text, 3)
    assert cell(dacs, "Row", "test row fullscale_cathodic", "slow_cold") == "0.876"
    assert cell(dacs, "Row", "test row fullscale_anodic", "slow_cold") == "1.02"
    assert cell(dacs, "Row", "test row compliance_anodic", "fast_hot") == "0.374"
    assert cell(dacs, "Row", "test row inl_cathodic", "Least") == "0.0881"
    assert cell(dacs, "Row", "test row mismatch_code60", "Worst or sigma") == "sigma 0.135 %"

    loops = section(text, 4)
    assert cell(loops, "Row", "test row phase_margin_cathodic", "slow_cold") == "89.9"
    assert cell(loops, "Row", "test row phase_peak_anodic_worst", "fast_hot") == "12.6"
    assert ("the sink loop crosses unity gain at 1.60 MHz and the source loop at 2.25 MHz"
            in " ".join(loops.split()))

    window = section(text, 5)
    assert cell(window, "Corner", "fast_hot", "Design half width (mV)") == "+-32.7"
    assert cell(window, "Corner", "slow_cold", "Upper threshold, model bench (mV)") == "+27.03"
    assert cell(window, "Corner", "tt", "Lower threshold, model bench (mV)") == "-30.12"
    assert cell(window, "Row", "test row residual_top", "slow_cold") == "30.1"
    assert cell(window, "Row", "test row quiescent", "slow_cold") == "n/a"
    assert cell(window, "Figure", "cathodic end, peak (uA)", "tt") == "230.4"
    assert cell(window, "Figure", "anodic end, peak (uA)", "fast_hot") == "269.7"
    assert cell(window, "Figure", "anodic end, charge beyond a clean stop (pC)",
                "slow_cold") == "0.2719"
    assert cell(window, "Figure", "cathodic end, charge beyond a clean stop (pC)",
                "fast_hot") == "0.2976"
    assert cell(window, "Figure", "cathodic phase charge (nC)", "fast_hot") == "6.307"

    model = section(text, 6)
    assert cell(model, "Row", "test row model_residual", "slow_cold") == "37.5"
    assert cell(model, "Parameter", "source_lsb_ua", "fast_hot") == "2.022"
    assert cell(model, "Case", "amplitude_steps", "Largest from entering the window (mV)") \
        == "44.25"

    logic = section(text, 7)
    assert cell(logic, "Figure", "test row logic_reset", "Result") == "1"
    assert cell(logic, "Figure", "standard cells of the balance logic placed by the kit's "
                "stock flow", "Result") == "412"

    layout = section(text, 8)
    assert cell(layout, "Figure", "area", "Sink array") == "25,000 um2"
    assert cell(layout, "Figure", "wiring capacitance, extracted", "Source array") == "2,455 fF"
    assert cell(layout, "Figure", "current error at code 63, extracted", "Sink array") \
        == "0.0400 % (tt), 0.0300 % (slow_cold), 0.0700 % (fast_hot)"

    recorded = section(text, 9)
    assert cell(recorded, "Run", "residual at fast_hot over mismatch seeds", "Result") \
        == "3 of 4 seeds ran through, worst 35 mV (seed 3), mean 32.3 mV, sigma 2.52 mV"
    assert cell(recorded, "Run", "residual over codes, trims, electrodes and corners",
                "Result") == "2 of 3 cases ran through, worst 39.3 mV (code63); stopped: stop"
    assert cell(recorded, "Run", "phase-start peak at every code", "Result") \
        == ("largest sink peak 4.50 % (code 50, fast_hot), largest source peak 6.60 % "
            "(code 1, tt)")
    assert cell(recorded, "Run", "long runs of the model", "Result") \
        == "3 of 3 cases ran through 2,000 cycles, worst 44.2 mV (amplitude_steps)"
    assert cell(recorded, "Run", "range crossings of the shortest benches", "Target") \
        == "``make crossings``"
    assert "Each of the 5 runs" in " ".join(recorded.split())


def test_corner_cells_as_signoff_wrote_them(copy, capsys):
    values = copy / "run" / "stimdriver" / "spec" / "values.csv"
    values.write_text(values.read_text()
                      + "phase_peak_cathodic_worst,tt code=1,4.5,%,schematic\n")
    drop_lines(values, "residual_top,slow_cold,")
    assert generate(copy) == 0
    loops, window = section(rendered(copy), 4), section(rendered(copy), 5)
    assert cell(loops, "Row", "test row phase_peak_cathodic_worst", "tt") == "12.3, 4.50"
    assert cell(loops, "Row", "test row phase_peak_cathodic_worst", "slow_cold") == "11.0"
    assert cell(window, "Row", "test row residual_top", "slow_cold") == "not run"
    assert cell(window, "Row", "test row residual_top", "tt") == "33.1"


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_limits_of_whole_runs(copy, capsys):
    assert generate(copy) == 0
    assert_limits(copy)


def test_limits_follow_the_configuration(copy, capsys):
    # Every limit moved off the report's, each to its own value, and a stretch row
    # whose binding row shares its figure
    for path in (copy / "root" / "signoff").glob("*.toml"):
        lines = path.read_text().splitlines(keepends=True)
        for index, line in enumerate(lines):
            found = re.fullmatch(r"(max|min)(\s*)= (\S+)\n", line)
            if found:
                lines[index] = (f"{found.group(1)}{found.group(2)}= "
                                f"{float(found.group(3)) + 0.25 + index / 1000:g}\n")
        path.write_text("".join(lines))
    edit(copy / "root" / "signoff" / "stimdriver.limits.toml",
         'figure = "logic_reset.unknown_outputs"\n',
         'figure = "logic_reset.unknown_outputs"\nmin = -1\n')
    commit_root(copy, "other limits")
    assert generate(copy) == 0
    assert_limits(copy)
    rows = summary_rows(copy)
    assert rows["test row residual"]["Limit"] not in ("at most 50 mV", "at most 40 mV")
    assert rows["test row residual_stretch"]["Limit"] != "at most 40 mV (stretch)"
    assert rows["test row logic_reset"]["Limit"].startswith("at least -1, at most 3.")


# ------------------------------------------------------------------------------
# Status of each row
# ------------------------------------------------------------------------------

def test_status_is_the_reports(copy, capsys):
    over = {"tt": 52.5, "slow_cold": 48.25, "fast_hot": 47.75}
    set_row(copy, "residual_top", over, "fail", "52.5 mV (at most 50) at tt")
    assert generate(copy) == 0
    row = summary_rows(copy)["test row residual_top"]
    assert (row["Worst"], row["Status"], row["Corners or samples"]) == \
        ("52.5 mV", "not met", "all, worst at tt")
    assert cell(section(rendered(copy), 5), "Row", "test row residual_top", "tt") == "52.5"

    # The datasheet prints the report's status, and judges no figure itself
    set_row(copy, "residual_top", over, "pass")
    assert generate(copy) == 0
    assert summary_rows(copy)["test row residual_top"]["Status"] == "met"


def test_failed_run_is_printed(copy, capsys):
    path = copy / "run" / "sink_array" / "report.json"
    report = json.loads(path.read_text())
    report["verdict"] = "FAIL"
    report["checks"]["faults"]["status"] = "fail"
    report["checks"]["faults"]["items"][0]["status"] = "fail"
    path.write_text(json.dumps(report))
    assert generate(copy) == 0
    assert "``signoff run signoff/sink_array.toml``, which ended SIGNOFF FAIL" in \
        " ".join(rendered(copy).split())


def test_stretch_row_status_from_its_note(copy, capsys):
    path = copy / "run" / "stimdriver" / "report.json"
    report = json.loads(path.read_text())
    notes = report["checks"]["spec"]["notes"]
    notes[0] = notes[0].replace(", met on", ", missed on")
    path.write_text(json.dumps(report))
    assert generate(copy) == 0
    assert summary_rows(copy)["test row residual_stretch"]["Status"] == "missed"

    notes[0] = "stretch row residual_stretch, half met"
    path.write_text(json.dumps(report))
    assert generate(copy, "--draft") != 0
    assert "the report's spec check has no item residual_stretch" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Figures that benches printed, and records
# ------------------------------------------------------------------------------

def test_model_parameter_missing_at_one_corner(copy, capsys):
    log = copy / "run" / "stimdriver" / "spec" / "model" / "slow_cold" / "run.log"
    log.write_text(log.read_text().replace("source_lsb_ua = 1.9764\n", ""))
    assert generate(copy) != 0
    assert ("bench model printed source_lsb_ua at tt, fast_hot but not at slow_cold"
            in capsys.readouterr().err)
    assert not (copy / "out" / "datasheet.rst").exists()

    assert generate(copy, "--draft") == 0
    model = section(rendered(copy), 6)
    assert cell(model, "Parameter", "source_lsb_ua", "slow_cold") == "not run"
    assert cell(model, "Parameter", "source_lsb_ua", "tt") == "1.999"
    assert cell(model, "Parameter", "sink_lsb_ua", "slow_cold") == "1.987"


def test_window_thresholds_missing(copy, capsys):
    log = copy / "run" / "stimdriver" / "spec" / "model" / "fast_hot" / "run.log"
    log.write_text(log.read_text().replace("threshold_low_mv = -32.96\n", ""))
    assert generate(copy) != 0
    assert "printed threshold_low_mv at tt, slow_cold but not at fast_hot" in \
        capsys.readouterr().err
    assert generate(copy, "--draft") == 0
    window = section(rendered(copy), 5)
    assert cell(window, "Corner", "fast_hot", "Lower threshold, model bench (mV)") == "not run"


@pytest.mark.parametrize("key", ["crossings", "residual_mismatch", "peak_sweep",
                                 "cycle_sweep", "model_cycles"])
def test_missing_record(copy, capsys, key):
    name = f"{key}.md"
    (copy / "root" / "doc" / name).unlink()
    assert generate(copy) != 0
    assert f"doc/{name}: no such record; pass --draft" in capsys.readouterr().err
    assert generate(copy, "--draft") == 0
    header, rows = tables(section(rendered(copy), 9))[0]
    assert len(rows) == 5
    row = next(line for line in rows if line[2] == name)
    assert row[1] == row[3] == "not run"


def test_mismatch_sigma_is_the_records(copy, capsys):
    record = copy / "root" / "doc" / "residual_mismatch.md"
    record.write_text(record.read_text().replace("sigma: 2.517 mV", "sigma: 2.125 mV"))
    commit_root(copy, "another sigma")
    assert generate(copy) == 0
    assert "sigma 2.12 mV" in section(rendered(copy), 9)


# ------------------------------------------------------------------------------
# The run's commit
# ------------------------------------------------------------------------------

def test_header_names_the_commit(copy, capsys):
    commit = git(copy / "root", "rev-parse", "HEAD").strip()
    assert generate(copy) == 0
    header = " ".join(rendered(copy).split("\n1. Design\n")[0].split())
    assert f"whose input files are those of commit {commit}, clean tree." in header
    assert "The run folder records no commit" in header
    assert "Each of the 4 input files that the reports list matches its copy" in header

    (copy / "root" / "doc" / "crossings.md").write_text(
        (copy / "root" / "doc" / "crossings.md").read_text() + "\n")
    assert generate(copy) != 0
    assert f"the work tree has local changes, so its commit {commit} does not name" in \
        capsys.readouterr().err
    assert generate(copy, "--draft") == 0
    header = " ".join(rendered(copy).split("\n1. Design\n")[0].split())
    assert f"whose input files are those of commit {commit}, with local changes." in header


def test_root_without_git(copy, capsys):
    shutil.rmtree(copy / "root" / ".git")
    assert generate(copy) != 0
    assert "the run folder records no commit, so the datasheet cannot name its run" in \
        capsys.readouterr().err
    assert generate(copy, "--draft") == 0
    assert "sign-off runs of an unknown commit" in " ".join(rendered(copy).split())


def test_input_that_differs_from_the_run(copy, capsys):
    path = copy / "root" / "design" / "source_array.sp"
    path.write_text(path.read_text() + "* changed after the run\n")
    assert generate(copy) != 0
    error = capsys.readouterr().err
    assert "2 input files of the runs differ from their copies" in error
    assert "stimdriver: design/source_array.sp, source_array: design/source_array.sp" in error


@pytest.mark.parametrize("draft", [False, True])
def test_no_path_of_the_machine(copy, capsys, draft):
    if draft:
        # Missing inputs are named in the text of a draft, and so is the reason
        # that the commit is unknown
        shutil.rmtree(copy / "root" / ".git")
        stim = copy / "run" / "stimdriver" / "spec"
        (stim / "stability" / "tt" / "loop_code1.txt").unlink()
        (stim / "agreement" / "tt" / "agreement.csv").unlink()
        shutil.rmtree(stim / "linearity")
        (copy / "root" / "doc" / "model_cycles.md").unlink()
    assert generate(copy, *(["--draft"] if draft else [])) == 0
    text = rendered(copy)
    assert ("not run" in text) == draft
    for folder in {copy, copy.resolve(), Path.home(), Path.cwd()}:
        assert str(folder) not in text
    assert not re.search(r"(^|[\s(`'\"])/\w", text, re.M)


def test_prose_is_hand_written():
    lines = PROSE.read_text().splitlines()
    assert lines[0] == lines[2] == ".. " + "=" * 78
    assert lines[1].startswith(".. datasheet_text.rst  ")
    prose = Prose()
    assert prose("title").strip().splitlines()[1] == "Stimulator channel datasheet"
    with pytest.raises(DatasheetError, match="asks for 'commit'"):
        prose("run")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

@pytest.fixture
def drawn(monkeypatch):
    """The figure that a plot function would save, kept for its axes."""
    figures = []
    monkeypatch.setattr(datasheet, "_save", lambda pyplot, figure, path: figures.append(figure))
    return figures


def test_loop_plot_labels_each_side(drawn, tmp_path):
    frequency = np.logspace(3, 8, 6)
    wave = {"frequency": frequency,
            "gain_n": np.full(6, 11.0), "phase_n": np.full(6, -91.0),
            "gain_p": np.full(6, 22.0), "phase_p": np.full(6, -92.0)}
    datasheet.plot_loop(wave, tmp_path / "loop.png")
    gain, phase = drawn[0].axes
    assert {line.get_label(): line.get_ydata()[0] for line in gain.get_lines()
            if not line.get_label().startswith("_")} == {"sink": 11.0, "source": 22.0}
    assert {line.get_label(): line.get_ydata()[0] for line in phase.get_lines()} == \
        {"sink": -91.0, "source": -92.0}


def test_linearity_plot_titles_each_side(drawn, tmp_path):
    sink = -2e-6 * np.arange(64)
    sink[32] -= 1e-6
    source = 2e-6 * np.arange(64)
    datasheet.plot_linearity([{"i_cath": sink, "i_anod": source}], tmp_path / "linearity.png")
    largest = {axis.get_title(): max(abs(line.get_ydata()).max() for line in axis.get_lines())
               for axis in drawn[0].axes}
    assert largest["sink DNL (LSB)"] > 0.4
    assert largest["source DNL (LSB)"] < 0.1
    assert largest["sink INL (LSB)"] > 0.4
    assert largest["source INL (LSB)"] < 0.1


def test_layout_pictures_beside_the_datasheet(copy):
    assert generate(copy) == 0
    text = rendered(copy)
    for config in ("sink_array", "source_array"):
        assert f".. figure:: {config}_layout.png\n" in text
        assert (copy / "out" / f"{config}_layout.png").read_bytes() == \
            (copy / "root" / "doc" / f"{config}_layout.png").read_bytes()


def test_layout_picture_that_differs_is_kept(copy, capsys):
    (copy / "out").mkdir()
    kept = copy / "out" / "sink_array_layout.png"
    kept.write_bytes(b"another picture")
    assert generate(copy) != 0
    assert "sink_array_layout.png differs from the run's" in capsys.readouterr().err
    assert kept.read_bytes() == b"another picture"
