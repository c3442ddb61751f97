"""Coefficients read by the tile benches against the readout equation."""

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
MODES_NEEDED = NEEDED + ["v(flag)"]

# Row k's plus and minus bits in a pattern word, then column k's
ROW_BOTH = [(1 << (12 + k)) | (1 << (8 + k)) for k in range(4)]
COLUMN_BOTH = [(1 << (4 + k)) | (1 << k) for k in range(4)]

# Loaded patterns of the modes bench, in the order the bench reads them after the Walsh set
LOADED = (
    # Signs drawn with numpy's default_rng(2). Three rows are -1, so the tile reads it negated.
    ("random", patterns.masks((1, -1, -1, -1), (-1, 1, -1, -1))),
    ("zeros", patterns.masks((1, 0, -1, 1), (0, 1, -1, 0))),
    ("eight", patterns.masks((1, 1, -1, -1), (1, -1, 1, 1))),
    ("negated", patterns.masks((-1, -1, -1, -1), (1, -1, -1, 0))),
    ("flagged", patterns.masks((0, -1, 1, 1), (1, 0, -1, 1)) | ROW_BOTH[0] | COLUMN_BOTH[1]),
    ("filter", patterns.masks((1, 0, -1, 0), (1, 1, 1, 1))),
)


def load_table(path, needed=NEEDED):
    return waveforms.load_table(path, needed)


def mode_reads():
    """Return (label, mode, index, rows, columns, flag) of every read of the modes bench, in order."""
    reads = []
    for index in range(16):
        rows, columns = patterns.walsh(index)
        reads.append((f"walsh_{index:02d}", patterns.WALSH_MODE, index, rows, columns, False))
    for label, word in LOADED:
        rows, columns, flag = patterns.loaded(word)
        reads.append((f"pattern_{label}", patterns.LOADED_MODE, 0, rows, columns, flag))
    return reads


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


def expected(table, a_end, c_end, edge, rows, columns, gain):
    """Equation value for the weights that the tile applies, each Vint taken at the instant its
    stage samples it."""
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
        rows, columns = patterns.pattern(index)
        results.append((index, output, expected(table, a_end, c_end, edge, rows, columns, gain) - vref))
    read = sorted(index for index, _, _ in results)
    if read != list(range(16)):
        raise ReadoutError(f"coefficients read {read}, not each of 0..15 once")
    worst = max(abs(output - value) for _, output, value in results)
    return results, worst


def evaluate_modes(table, gain=1.0 / 16.0, start=0.0):
    """Return the reads of the modes bench as (label, index, coefficient, expected, flag, expected
    flag), the worst Walsh error, the worst loaded-pattern error and the number of wrong flags."""
    reads = mode_reads()
    found = conversions(table, start)
    if len(found) != len(reads):
        raise ReadoutError(f"{len(found)} reads after {start:.3e} s, where the bench makes {len(reads)}")
    logic = 0.5 * float(np.max(table["v(phi1)"]))
    results = []
    for (label, _, index, rows, columns, flag), (read_index, a_end, c_end, edge) in zip(reads, found):
        if read_index != index:
            raise ReadoutError(f"{label} read at {edge:.3e} s with INDEX {read_index}, not {index}")
        vref = sample(table, "v(vref)", edge)
        output = sample(table, "v(wout)", edge) - vref
        value = expected(table, a_end, c_end, edge, rows, columns, gain) - vref
        flag_read = sample(table, "v(flag)", edge - 20e-9) > logic
        results.append((label, index, output, value, flag_read, flag))
    walsh = [abs(output - value) for label, _, output, value, _, _ in results if label.startswith("walsh")]
    loaded = [abs(output - value) for label, _, output, value, _, _ in results if label.startswith("pattern")]
    flag_errors = sum(flag_read != flag for *_, flag_read, flag in results)
    return results, max(walsh), max(loaded), flag_errors


def print_modes(path, gain, start, as_table):
    results, walsh, loaded, flag_errors = evaluate_modes(load_table(path, MODES_NEEDED), gain, start)
    if as_table:
        print("read              tile (mV)  equation (mV)  error (mV)  flag")
        for label, _, output, value, flag_read, _ in results:
            print(f"{label:16s}  {output * 1e3:9.3f}  {value * 1e3:13.3f}  {(output - value) * 1e3:10.3f}"
                  f"  {int(flag_read)}")
        print(f"worst error {walsh * 1e3:.3f} mV (Walsh), {loaded * 1e3:.3f} mV (loaded)")
        print(f"wrong flags {flag_errors}")
        return
    for label, _, output, value, _, _ in results:
        kind, name = label.split("_", 1)
        print(f"{label}_mv = {output * 1e3:.3f}")
        print(f"{kind}_expected_{name}_mv = {value * 1e3:.3f}")
    print(f"walsh_error_mv = {walsh * 1e3:.4f}")
    print(f"pattern_error_mv = {loaded * 1e3:.4f}")
    print(f"flag_errors = {flag_errors}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?",
                        help="wrdata file (default: tile.dat, or tile_modes.dat with --modes, in $SIGNOFF_DIR)")
    parser.add_argument("--modes", action="store_true",
                        help="read the modes bench: the Walsh set, then the loaded patterns")
    parser.add_argument("--gain", type=float, default=1.0 / 16.0)
    parser.add_argument("--from", dest="start", type=float, default=0.0,
                        help="ignore conversions read before this time (s)")
    parser.add_argument("--table", dest="as_table", action="store_true", help="print a table in place of figures")
    args = parser.parse_args(argv)
    default = "tile_modes.dat" if args.modes else "tile.dat"
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), default)
    if args.modes:
        try:
            print_modes(path, args.gain, args.start, args.as_table)
        except waveforms.WaveformError as error:
            print(f"tile_readout: {error}", file=sys.stderr)
            return 1
        return 0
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
