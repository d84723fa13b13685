# ==============================================================================
# test_mismatch_record.py  Tests of the residual-mismatch record writer
# ==============================================================================

import importlib.util
import re
import statistics
from pathlib import Path

import pytest

from stimdriver.datasheet import mismatch_result

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "doc" / "residual_mismatch.md"

# The writer is a script of runs/, not a module of the package
spec = importlib.util.spec_from_file_location("mismatch_record",
                                              ROOT / "runs" / "mismatch_record.py")
mismatch_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch_record)


def test_summary_known_answer():
    lines = mismatch_record.summary({1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0}, {5: "no run log"})
    assert lines == [
        "Seeds with a figure: 4 of 5; failed: 1.",
        "Worst: 4.000 mV (seed 4); least: 1.000 mV; spread: 3.000 mV; mean: 2.500 mV; "
        "sigma: 1.291 mV.",
        "Over 50 mV: 0; over 40 mV: 0.",
    ]
    assert mismatch_record.summary({}, {1: "no run log"}) == ["No seed gave a figure."]


def test_record_of_a_run(tmp_path):
    runs = tmp_path / "residual"
    for seed in (1, 2, 3):
        (runs / f"fast_hot_sample_{seed}").mkdir(parents=True)
    (runs / "fast_hot_sample_1" / "post.log").write_text("max_abs_mv = 30.0\n")
    (runs / "fast_hot_sample_3" / "post.log").write_text("max_abs_mv = 36.0\n")
    (runs / "fast_hot_sample_2" / "run.log").write_text("x\nError: Timestep too small\n")
    (runs / "fast_hot_sample_1" / "cells.spice").write_text(
        "* The cells of bench residual\n* sink_array, extracted by Magic\n"
        ".subckt sink_array a b\n* source_array\n.subckt source_array a b\n")

    figures, failures = mismatch_record.read_runs(runs, seeds=3)
    assert figures == {1: 30.0, 3: 36.0}
    assert failures == {2: "Error: Timestep too small"}
    netlists = mismatch_record.netlists(runs, "abc1234")
    assert netlists == ("The run simulated the sink array as extracted and every other "
                        "block from its schematic, at commit abc1234.")

    text = mismatch_record.render(0, [], figures, failures, netlists, ["last line"])
    assert "| 2 | | failed: Error: Timestep too small |" in text
    assert "sigma: 4.243 mV." in text
    assert mismatch_record.rewrite(text) == text


def test_netlists_of_the_projects_extraction(tmp_path):
    folder = tmp_path / "residual" / "fast_hot_sample_1"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(
        "* The cells of bench residual\n* sink_array, extracted by the project\n* sink_array\n"
        ".subckt sink_array a b\n* source_array, extracted by the project\n"
        "* source_array, extracted by Magic\n.subckt source_array a b\n")
    assert mismatch_record.netlists(tmp_path / "residual", "abc1234") == (
        "The run simulated the sink array and the source array as extracted with each "
        "device's fingers merged, at commit abc1234.")


def test_committed_record_is_its_writers():
    text = RECORD.read_text()
    assert mismatch_record.rewrite(text) == text
    assert "The run simulated the sink array and the source array as extracted" in text
    assert "runs/mismatch_record.py" in text.split("| Row |")[0]

    # 50 seeds, and the sample standard deviation of the seed table, which
    # signoff's own line also gives (to three figures)
    result = mismatch_result(text, "residual_mismatch.md")
    assert (result["ran"], result["seeds"]) == (50, 50)
    figures = mismatch_record.read_record(text)["figures"]
    assert result["sigma"] == pytest.approx(statistics.stdev(figures.values()), abs=0.001)
    signoff_sigma = re.search(r"max_abs_mv=\S+\(sigma ([0-9.]+)\)", text)
    assert signoff_sigma and float(signoff_sigma.group(1)) == pytest.approx(result["sigma"], abs=0.01)


def test_rewrite_of_a_record_without_netlists():
    old = RECORD.read_text().replace(
        "\n" + next(line for line in RECORD.read_text().splitlines()
                    if line.startswith("The run simulated ")), "")
    with pytest.raises(mismatch_record.RecordError, match="states no netlists"):
        mismatch_record.rewrite(old)
    assert mismatch_record.rewrite(old, "The run simulated something.") \
        .count("The run simulated something.") == 1
