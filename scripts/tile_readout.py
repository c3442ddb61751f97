"""Coefficients read by the tile bench against the readout equation."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import patterns  # noqa: E402
import waveforms  # noqa: E402
from waveforms import crossings, sample  # noqa: E402

PIXEL = "v(xtile.pix{i}_{j})"


class ReadoutError(waveforms.WaveformError):
    pass


NEEDED = ["v(phi1)", "v(valid)", "v(wout)", "v(vref)", "v(vaps)"] \
    + [f"v(index{bit})" for bit in range(4)] \
    + [PIXEL.format(i=i, j=j) for i in range(4) for j in range(4)]


def load_table(path):
    return waveforms.load_table(path, NEEDED)


def conversions(table, start=0.0):
    """Return (index, A end, C end, sampling edge) of every conversion read after start."""
    time = table["time"]
    logic = 0.5 * float(np.max(table["v(phi1)"]))
    phi1_falls = crossings(time, table["v(phi1)"], logic, rising=False)
    found = []
    for edge in crossings(time, table["v(valid)"], logic, rising=False):
        if edge < start:
            continue
        earlier = phi1_falls[phi1_falls < edge]
        if len(earlier) < 2:
            raise ReadoutError(f"valid falls at {edge:.3e} s without two phi1 phases before it")
        bits = [sample(table, f"v(index{bit})", edge - 20e-9) > logic for bit in range(4)]
        index = sum(int(bit) << position for position, bit in enumerate(bits))
        found.append((index, earlier[-2], earlier[-1], edge))
    return found


def expected(table, a_end, c_end, edge, index, gain):
    """Equation value, each Vint taken at the instant its stage samples it."""
    rows, columns = patterns.pattern(index)
    terms = []
    for j, column in enumerate(columns):
        if column == 0:
            continue
        hold = c_end if column > 0 else edge
        for i, row in enumerate(rows):
            if row == 0:
                continue
            name = PIXEL.format(i=i, j=j)
            if row > 0:
                difference = sample(table, name, a_end) - sample(table, "v(vaps)", hold)
            else:
                difference = sample(table, name, hold) - sample(table, "v(vaps)", a_end)
            terms.append(row * column * difference)
    return patterns.expected_output(sample(table, "v(vref)", edge), terms, gain)


def evaluate(table, gain=1.0 / 16.0, start=0.0):
    """Return (index, coefficient, expected) for each read, both against VREF, and the worst error."""
    results = []
    for index, a_end, c_end, edge in conversions(table, start):
        vref = sample(table, "v(vref)", edge)
        output = sample(table, "v(wout)", edge) - vref
        results.append((index, output, expected(table, a_end, c_end, edge, index, gain) - vref))
    read = sorted(index for index, _, _ in results)
    if read != list(range(16)):
        raise ReadoutError(f"coefficients read {read}, not each of 0..15 once")
    worst = max(abs(output - value) for _, output, value in results)
    return results, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/tile.dat)")
    parser.add_argument("--gain", type=float, default=1.0 / 16.0)
    parser.add_argument("--from", dest="start", type=float, default=0.0,
                        help="ignore conversions read before this time (s)")
    parser.add_argument("--table", dest="as_table", action="store_true", help="print a table in place of figures")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tile.dat")
    try:
        results, worst = evaluate(load_table(path), args.gain, args.start)
    except waveforms.WaveformError as error:
        print(f"tile_readout: {error}", file=sys.stderr)
        return 1
    if args.as_table:
        print("index  tile (mV)  equation (mV)  error (mV)")
        for index, output, value in sorted(results):
            print(f"{index:5d}  {output * 1e3:9.3f}  {value * 1e3:13.3f}  {(output - value) * 1e3:10.3f}")
        print(f"worst error {worst * 1e3:.3f} mV")
        return 0
    for index, output, value in sorted(results):
        print(f"coefficient_{index:02d}_mv = {output * 1e3:.3f}")
        print(f"expected_{index:02d}_mv = {value * 1e3:.3f}")
    print(f"coeff_error_mv = {worst * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
