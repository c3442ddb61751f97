"""Waveform table reader and edge finder."""

import numpy as np
import pytest

import waveforms


def test_crossings_are_interpolated_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waveforms.crossings(time, signal, 0.25, rising=True) == pytest.approx([0.25])
    assert waveforms.crossings(time, signal, 0.25, rising=False) == pytest.approx([2.75])


def test_sample_interpolates():
    table = {"time": np.array([0.0, 2.0]), "v(a)": np.array([1.0, 3.0])}
    assert waveforms.sample(table, "v(a)", 0.5) == pytest.approx(1.5)


def test_missing_vector_and_file_fail(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("time v(a)\n0 1\n1 2\n")
    assert waveforms.load_table(path, ["v(a)"])["v(a)"][1] == 2
    with pytest.raises(waveforms.WaveformError):
        waveforms.load_table(path, ["v(b)"])
    with pytest.raises(waveforms.WaveformError):
        waveforms.load_table(tmp_path / "absent.dat", ["v(a)"])


def test_header_without_time_fails(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("v(a) v(b)\n0 1\n1 2\n")
    with pytest.raises(waveforms.WaveformError):
        waveforms.load_table(path, ["v(a)"])
