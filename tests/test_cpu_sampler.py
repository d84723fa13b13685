# ==============================================================================
# test_cpu_sampler.py  Tests of the per-bench CPU summary
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))

import cpu_sampler  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cpu"


def test_bench_of_run_folders():
    assert cpu_sampler.bench_of("stimdriver/spec/residual/tt") == ("stimdriver", "residual")
    assert cpu_sampler.bench_of("stimdriver/spec/model/slow_cold/characterise") == ("stimdriver", "model")
    assert cpu_sampler.bench_of("sink_array/cells/sink_array") == ("sink_array", "cells/sink_array")
    assert cpu_sampler.bench_of("stimdriver") == ("stimdriver", "(sign-off)")


def test_summary_adds_each_bench(capsys):
    cpu_sampler.summary(CASES / "sampled.csv")
    lines = capsys.readouterr().out.splitlines()
    table = {tuple(line.split()[:2]): line.split() for line in lines[1:-1]}
    assert table[("stimdriver", "residual")][2:] == ["2", "2501"]
    assert table[("stimdriver", "model")][2:] == ["2", "254"]
    assert lines[-1].split() == ["all", "7", "2829"]

    # largest first
    assert lines[1].split()[1] == "residual"
    assert lines[-2].split()[1] == "cells/sink_array"


def test_summary_fails_on_bad_records(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("pid,cpu\n1,2\n")
    empty = tmp_path / "empty.csv"
    empty.write_text(",".join(cpu_sampler.FIELDS) + "\n")
    not_a_number = tmp_path / "text.csv"
    not_a_number.write_text(",".join(cpu_sampler.FIELDS) + "\n1,2,ngspice,stimdriver/spec/x/tt,many\n")
    for path in (garbled, empty, not_a_number, tmp_path / "missing.csv"):
        with pytest.raises(cpu_sampler.SamplerError):
            cpu_sampler.summary(path)
