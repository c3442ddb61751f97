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
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[steps], signal[steps + 1]
    t0, t1 = time[steps], time[steps + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(table, name, instant):
    """Value of a vector at an instant, interpolated."""
    return float(np.interp(instant, table["time"], table[name]))
