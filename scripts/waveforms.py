"""Waveform tables written by ngspice's wrdata, with edges and samples on them."""

import os

import numpy as np


class WaveformError(Exception):
    pass


def load_table(path, needed):
    """Read a wrdata table with a header of vector names, holding every name in needed."""
    if not os.path.isfile(path):
        raise WaveformError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise WaveformError(f"{path} has no header of vector names")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable line ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {data.shape[1] if data.size else 0} columns under {len(header)} names")
    table = {name: data[:, column] for column, name in enumerate(header)}
    missing = [name for name in needed if name not in table]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    return table


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, interpolated."""
    above = signal > level
    if rising:
        marks = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        marks = np.nonzero(above[:-1] & ~above[1:])[0]
    return np.array([time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
                     for k in marks])


def sample(table, name, instant):
    """Value of a vector at an instant, interpolated."""
    return float(np.interp(instant, table["time"], table[name]))
