# ==============================================================================
# test_waves.py  Tests of the waveform and table readers
# ==============================================================================

import numpy as np
import pytest

from stimdriver.waves import WaveError, read_table, read_wave, sample

GOOD = "time v(elec) i_elec\n0 1.65 0\n1e-6 1.66 -1e-4\n2e-6 1.67 0\n"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    wave = read_wave(write(tmp_path, GOOD), ["i_elec"])
    assert list(wave) == ["time", "i_elec"]
    assert wave["i_elec"][1] == -1e-4
    assert read_table(write(tmp_path, GOOD))["v(elec)"][2] == 1.67


@pytest.mark.parametrize("text, message", [
    ("",                                      "empty file"),
    ("time i_elec\n",                         "no rows"),
    ("time i_elec\n0 0\n1e-6 1e-4x\n",        "not a number"),
    ("time i_elec\n0 0\n1e-6 nan\n",          "not finite"),
    ("time i_elec\n0 0\n1e-6 -inf\n",         "not finite"),
    ("time i_elec\n0 0\n1e-6 1e-4\n2e-6\n",   "cut short"),
    ("time i_elec\n0 0\n2e-6 1e-4\n1e-6 0\n", "backwards"),
    ("time v_mid\n0 0\n1e-6 1e-4\n",          "no column i_elec"),
    ("v_elec i_elec\n0 0\n1e-6 1e-4\n",       "expected time"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(WaveError, match=message):
        read_wave(write(tmp_path, text), ["i_elec"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_table(tmp_path / "absent.txt")


def test_sample_interpolates_inside_only():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 10.0, 30.0])
    assert sample(t, y, [0.5, 1.5]) == pytest.approx([5.0, 20.0])
    with pytest.raises(WaveError, match="outside"):
        sample(t, y, [2.5])
