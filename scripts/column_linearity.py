"""Column stage linearity from a sweep of uniform pixel swings."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms  # noqa: E402
from waveforms import crossings, sample  # noqa: E402

PIXELS = [f"v(pix{row})" for row in range(4)]
NEEDED = ["v(sr1)", "v(csa)", "v(amp)", "v(vref)", "v(vaps)"] + PIXELS
LEAST_POINTS = 9
LEAST_SPAN = 0.7


class LinearityError(waveforms.WaveformError):
    pass


def load_table(path):
    return waveforms.load_table(path, NEEDED)


def falls(time, signal):
    """Times at which a switch control falls through half its high level, interpolated."""
    return crossings(time, signal, 0.5 * float(np.max(signal)), rising=False)


def conversions(table):
    """Return (summed Vint - VAPS, Vamp - VREF) of each conversion.

    Each Vint is taken where SR1 opens, and Vamp, VAPS and VREF where CSA opens, which is
    when the summing stage takes the column output.
    """
    samples = falls(table["time"], table["v(sr1)"])
    reads = falls(table["time"], table["v(csa)"])
    points = []
    for k, instant in enumerate(samples):
        limit = samples[k + 1] if k + 1 < len(samples) else np.inf
        later = reads[(reads > instant) & (reads < limit)]
        if len(later) == 0:
            raise LinearityError(f"the conversion sampled at {instant:.4e} s is never read")
        read = later[0]
        vaps = sample(table, "v(vaps)", read)
        swing = sum(sample(table, name, instant) - vaps for name in PIXELS)
        points.append((swing, sample(table, "v(amp)", read) - sample(table, "v(vref)", read)))
    return np.array(points).reshape(-1, 2)


def fit(points):
    """Least-squares line through the points; returns (gain, offset, residuals)."""
    if len(points) < LEAST_POINTS:
        raise LinearityError(f"{len(points)} conversions, fewer than {LEAST_POINTS}")
    swing, output = points[:, 0], points[:, 1]
    span = (np.max(swing) - np.min(swing)) / len(PIXELS)
    if span < LEAST_SPAN:
        raise LinearityError(f"the swing of a pixel spans only {span:.3f} V")
    gain, offset = np.polyfit(swing, output, 1)
    return gain, offset, output - (gain * swing + offset)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/column_linearity.dat)")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "column_linearity.dat")
    try:
        print(f"Reading {path}")
        points = conversions(load_table(path))
        gain, offset, residuals = fit(points)
    except waveforms.WaveformError as error:
        print(f"column_linearity: {error}", file=sys.stderr)
        return 1
    for k, ((swing, output), residual) in enumerate(zip(points, residuals)):
        print(f"Point {k}: swing {swing:.4f} V, output {output:.4f} V, residual {residual * 1e3:+.3f} mV")
    print(f"linearity_points = {len(points)}")
    print(f"linearity_gain = {gain:.6f}")
    print(f"linearity_offset_mv = {offset * 1e3:.3f}")
    print(f"inl_mv = {np.max(np.abs(residuals)) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
