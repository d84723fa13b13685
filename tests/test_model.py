# ==============================================================================
# test_model.py  Tests of the model's deck builder and measurements
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from stimdriver import model
from stimdriver.model import (ModelError, bit_currents, build_deck, compliance_slope,
                              decision_margins, drop_subckts, long_figures, netlist_words, phase_steps,
                              read_deck, rise_time, schedule_lines, set_params,
                              step_codes, swap_channel, write_params)

CASES = Path(__file__).parent / "cases" / "model"


@pytest.fixture
def root(monkeypatch):
    monkeypatch.setattr(model, "ROOT", CASES)
    return CASES


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_read_deck_expands_nested_includes():
    lines = read_deck(CASES / "top.sp")
    assert lines[0].startswith("* top")
    assert "* harness" in lines and "* channel" in lines
    assert not any(line.startswith(".include") for line in lines)


def test_read_deck_fails_on_missing_and_looping_files():
    with pytest.raises(ModelError, match="no such deck"):
        read_deck(CASES / "absent.sp")
    with pytest.raises(ModelError, match="included from itself"):
        read_deck(CASES / "loop.sp")


def test_drop_subckts_removes_named_blocks_only():
    lines = read_deck(CASES / "top.sp")
    kept = drop_subckts(lines, ["LEAF"])
    assert ".subckt leaf a b" not in kept and "r1 a b 1k" not in kept
    assert ".subckt channel vdd vss elec hi lo" in kept
    with pytest.raises(ModelError, match="no .ends"):
        drop_subckts(read_deck(CASES / "unended.sp"), ["leaf"])


def test_set_params_replaces_every_setting_and_fails_on_unknown():
    lines = set_params([".param code=62 trim=1", ".param trim_code={trim}",
                        ".param start_mv=0"], {"trim": -3, "start_mv": 12.5})
    assert lines == [".param code=62 trim=-3", ".param trim_code={trim}",
                     ".param start_mv=12.5"]
    with pytest.raises(ModelError, match="no .param line sets electrode"):
        set_params([".param code=62"], {"electrode": 1})


def test_swap_channel_renames_the_one_instance():
    lines = swap_channel(["xdut vdd 0 elec", "+ hi lo channel", "xother a b channel2"])
    assert lines[1] == "+ hi lo channel_model"
    with pytest.raises(ModelError, match="0 instances"):
        swap_channel(["xother a b channel2"])


def test_build_deck_for_transistors_and_model(root, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf a b\nr9 a b 2k\n.ends leaf\n")
    transistors = build_deck("top.sp", "HEADER", netlist, {"code": 40}).splitlines()
    assert transistors[:3] == ["* top  Deck with nested includes", ".include HEADER",
                               f".include {netlist}"]
    assert ".param code=40 trim=1" in transistors
    assert ".subckt leaf a b" not in transistors

    deck = build_deck("top.sp", "HEADER", model_params="PARAMS").splitlines()
    assert deck[2] == ".include PARAMS"
    assert "* channel model" in deck and "* channel" not in deck
    assert "+ hi lo channel_model" in deck

    with pytest.raises(ModelError, match="needs the netlist"):
        build_deck("top.sp", "HEADER")


def test_logic_path_survives_case_folding(root, tmp_path):
    (tmp_path / "Upper").mkdir()
    deck = tmp_path / "Upper" / "logic.sp"
    deck.write_text('* logic  Deck with the logic\n'
                    '.model balance_model d_cosim sim_args=["$ROOT/build/rtl/balance_shell.vvp"]\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    text = build_deck(deck, "HEADER", netlist)
    assert 'sim_args=["./balance_shell.vvp"]' in text
    assert "$ROOT" not in text


def test_failures_catch_a_missing_logic_image():
    log = "/tmp/ci.abc/build/rtl/balance_shell.vvp: Unable to open input file.\n"
    assert model.FAILURES.search(log)
    assert model.FAILURES.search("Message: Warning: mismatched XSPICE/co-simulator input counts: 14/0.")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def test_bit_currents_recovers_known_weights():
    weights = np.array([2.0, 4.1, 7.9, 16.0, 32.2, 63.8]) * 1e-6
    codes = np.arange(64)
    currents = [sum(weights[bit] for bit in range(6) if code >> bit & 1) for code in codes]
    assert np.allclose(bit_currents(currents), weights, rtol=0, atol=1e-15)
    with pytest.raises(ModelError):
        bit_currents(currents[:63])
    with pytest.raises(ModelError):
        bit_currents([np.nan] * 64)


def test_compliance_slope_is_relative_to_the_nominal_current():
    volts = [0.5, 1.1, 1.7, 2.6]
    currents = [-100e-6 * (1 + 0.002 * (v - 1.65)) for v in volts]
    assert compliance_slope(volts, currents, 1.65) == pytest.approx(0.002, rel=1e-9)
    assert compliance_slope(volts[::-1], currents[::-1], 1.65) == pytest.approx(0.002, rel=1e-9)
    with pytest.raises(ModelError):
        compliance_slope([1.0, 1.0], [1e-6, 2e-6], 1.65)


def test_phase_steps_reads_the_electrode_between_phases():
    t = np.array([0, 20, 70, 80, 130, 210]) * 1e-6
    v_mid = np.full(t.size, 1.65)
    v_elec = 1.65 + np.array([0.0, 0.0, -0.062, -0.062, 0.001, 0.001])
    steps = phase_steps(t, v_elec, v_mid)
    assert steps["cath"] == pytest.approx(0.062)
    assert steps["anod"] == pytest.approx(0.063)
    with pytest.raises(ModelError, match="step down"):
        phase_steps(t, 3.3 - v_elec, v_mid)


def test_rise_time_of_a_linear_ramp():
    t = np.linspace(0, 3e-6, 30001)
    i = -120e-6 * np.clip((t - 1e-6) / 50e-9, 0, 1)
    assert rise_time(t, i, 1e-6) == pytest.approx(40e-9, rel=1e-3)
    with pytest.raises(ModelError):
        rise_time(t, np.zeros_like(t), 1e-6)


def test_decision_margins_take_the_nearer_threshold():
    margins = decision_margins([29.0, 31.5, -29.7, 0.0], 30.0, -30.0)
    assert np.allclose(margins, [1.0, 1.5, 0.3, 30.0])


def test_long_figures_judge_from_the_first_cycle_inside():
    figures = long_figures([-63.0, -40.0, -20.0, 35.0, 10.0])
    assert figures == {"largest_mv": 63.0, "settled_mv": 35.0, "entered": 3}
    assert long_figures([10.0, -45.0])["settled_mv"] == 45.0
    with pytest.raises(ModelError, match="never enters"):
        long_figures([60.0, 55.0])


def test_schedule_steps_each_bit_at_its_cycle():
    lines = schedule_lines([(0, 63), (400, 3)])
    assert lines[0] == "vcath0 cath0_drive 0 pwl(0 {1*dvdd} 0.079965 {1*dvdd} 0.0799650005 {1*dvdd})"
    assert lines[2].endswith("0.079965 {1*dvdd} 0.0799650005 {0*dvdd})")
    deck = "\n".join(["* t", *[f"vcath{bit} cath{bit}_drive 0 1" for bit in range(6)]])
    assert "pwl" in step_codes(deck, [(0, 63), (400, 3)])
    with pytest.raises(ModelError, match="found 5"):
        step_codes("\n".join(deck.splitlines()[:6]), [(0, 1)])


def test_write_params_needs_every_name(tmp_path):
    values = {name: 1.0 for name in model.MODEL_NAMES}
    write_params(values, tmp_path / "model.param")
    text = (tmp_path / "model.param").read_text()
    assert ".param sink_t_delay=1" in text
    del values["offset_low"]
    with pytest.raises(ModelError, match="offset_low"):
        write_params(values, tmp_path / "other.param")


def test_netlist_words_read_the_magic_headers(tmp_path):
    netlist = tmp_path / "cells.spice"
    body = ["* The cells of bench model", "* sink_array, extracted by Magic",
            ".subckt sink_array a b", ".ends", "* source_array, extracted by Magic",
            ".subckt source_array a b", ".ends", ".subckt bias a b", ".ends"]
    netlist.write_text("\n".join(body) + "\n")
    assert netlist_words(netlist) == "both arrays extracted, other blocks schematic"
    netlist.write_text("\n".join(body[:4] + body[7:]) + "\n")
    assert netlist_words(netlist) == "sink array extracted, other blocks schematic"
    netlist.write_text("\n".join(body[2:4] + body[7:]) + "\n")
    assert netlist_words(netlist) == "every block schematic"
    netlist.write_text("* nothing\n")
    with pytest.raises(ModelError, match="no subcircuit"):
        netlist_words(netlist)
