"""Test-mode VTEST sweep fit."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import patterns  # noqa: E402

# The datasheet states these bounds, so change them there as well
GAIN_PER_PIXEL_LOW = 0.045
GAIN_PER_PIXEL_HIGH = 0.060
OFFSET_LOW_MV = -45.0
OFFSET_HIGH_MV = 15.0

HEADER = ["vtest_v", "index", "reset_mv", "signal_mv"]
COEFFICIENTS = range(16)
LEAST_LEVELS = 8
SWEEP_LOW_V = 1.45
SWEEP_HIGH_V = 2.3
SPAN_TOLERANCE_V = 0.010


class SweepError(Exception):
    pass


def microvolts(volts):
    return int(round(volts * 1e6))


def parse_row(line, number):
    """Return (vtest_v, index, reset_mv, signal_mv) of one data line."""
    fields = [field.strip() for field in line.split(",")]
    if len(fields) != len(HEADER):
        raise SweepError(f"line {number}: {len(fields)} fields where {len(HEADER)} are expected")
    values = []
    for name, text in zip(HEADER, fields):
        try:
            value = int(text) if name == "index" else float(text)
        except ValueError:
            kind = "a coefficient index" if name == "index" else "a number"
            raise SweepError(f"line {number}: {name} '{text}' is not {kind}") from None
        if not math.isfinite(value):
            raise SweepError(f"line {number}: {name} '{text}' is not a number")
        values.append(value)
    if values[1] not in COEFFICIENTS:
        raise SweepError(f"line {number}: index {values[1]} is outside 0..15")
    return tuple(values)


def indices_read(mode):
    """Indices that a sweep in MODE holds: every coefficient, or index 0 of the loaded pattern."""
    return (0,) if mode == patterns.LOADED_MODE else tuple(COEFFICIENTS)


def read_sweep(path, mode=patterns.HAAR_MODE):
    """Return the rows of a complete sweep as an array of (vtest_v, index, reset_mv, signal_mv).

    Rows belong to one VTEST level when their vtest_v agree to 1 uV.
    """
    try:
        with open(path, encoding="utf-8-sig") as handle:
            lines = handle.read().splitlines()
    except UnicodeDecodeError:
        raise SweepError(f"{path} is not a text file") from None
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None

    # Check the header
    if not lines:
        raise SweepError(f"{path} is empty")
    header = [field.strip() for field in lines[0].split(",")]
    if header != HEADER:
        raise SweepError(f"{path}: line 1 is '{lines[0].strip()}', not the header '{','.join(HEADER)}'")

    # Parse rows and refuse repeats
    rows = []
    first_line = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = parse_row(line, number)
        except SweepError as error:
            raise SweepError(f"{path}: {error}") from None
        if row[1] not in indices_read(mode):
            raise SweepError(f"{path}: line {number}: index {row[1]} is not read in mode {mode}, "
                             "which reads its loaded pattern as index 0")
        key = (microvolts(row[0]), row[1])
        if key in first_line:
            raise SweepError(f"{path}: line {number} repeats coefficient {row[1]} at {row[0]:.4f} V "
                             f"from line {first_line[key]}")
        first_line[key] = number
        rows.append(row)
    if not rows:
        raise SweepError(f"{path} has a header and no rows")

    # Check that every level holds every coefficient
    levels = sorted({level for level, _ in first_line})
    for level in levels:
        missing = [index for index in indices_read(mode) if (level, index) not in first_line]
        if missing:
            more = f" (and {len(missing) - 1} more there)" if len(missing) > 1 else ""
            raise SweepError(f"{path}: coefficient {missing[0]} is missing at {level * 1e-6:.4f} V{more}")

    # Check the number of levels and their span
    if len(levels) < LEAST_LEVELS:
        raise SweepError(f"{path}: truncated sweep of {len(levels)} VTEST levels, fewer than {LEAST_LEVELS}")
    tolerance = microvolts(SPAN_TOLERANCE_V)
    low_miss = abs(levels[0] - microvolts(SWEEP_LOW_V))
    high_miss = abs(levels[-1] - microvolts(SWEEP_HIGH_V))
    if low_miss > tolerance or high_miss > tolerance:
        raise SweepError(f"{path}: truncated sweep from {levels[0] * 1e-6:.4f} to {levels[-1] * 1e-6:.4f} V, "
                         f"not from {SWEEP_LOW_V} to {SWEEP_HIGH_V} V within {SPAN_TOLERANCE_V * 1e3:.0f} mV")
    return np.array(rows, dtype=float)


def plus_pixels(index, mode=patterns.HAAR_MODE, word=None):
    return int(np.sum(patterns.weights(index, mode, word) == 1))


def per_pixel(gain, pixels):
    """Gain per +1 pixel, or None for a pattern with no +1 pixel, which takes no test step."""
    return gain / pixels if pixels else None


def flags(gain_per_pixel, offset_mv):
    found = []
    if gain_per_pixel is None:
        found.append("gain undefined")
    elif gain_per_pixel < GAIN_PER_PIXEL_LOW:
        found.append("gain low")
    elif gain_per_pixel > GAIN_PER_PIXEL_HIGH:
        found.append("gain high")
    if offset_mv < OFFSET_LOW_MV:
        found.append("offset low")
    elif offset_mv > OFFSET_HIGH_MV:
        found.append("offset high")
    return found


def fit_coefficient(index, vtest, reset_mv, signal_mv):
    """Least-squares line of signal_mv against vtest for one coefficient."""
    slope, intercept = np.polyfit(vtest, signal_mv, 1)
    residuals = signal_mv - (slope * vtest + intercept)
    gain = slope / 1000.0
    pixels = plus_pixels(index)
    offset_mv = float(np.mean(reset_mv))
    return {
        "index": index,
        "pixels": pixels,
        "levels": len(vtest),
        "gain": gain,
        "gain_per_pixel": per_pixel(gain, pixels),
        "offset_mv": offset_mv,
        "worst_residual_mv": float(residuals[np.argmax(np.abs(residuals))]),
        "flags": flags(per_pixel(gain, pixels), offset_mv),
    }


def fit_sweep(rows):
    """Return one fit per coefficient, in index order."""
    results = []
    for index in COEFFICIENTS:
        own = rows[rows[:, 1] == index]
        own = own[np.argsort(own[:, 0])]
        results.append(fit_coefficient(index, own[:, 0], own[:, 2], own[:, 3]))
    return results


def bound_flags(result):
    return [flag for flag in result["flags"] if flag != "gain undefined"]


def recounted(result, mode, word):
    """RESULT with the +1 pixels of the pattern read in MODE, and the figures that divide by them.

    fit_coefficient counts the pixels of the Haar pattern of each index.
    """
    pixels = plus_pixels(result["index"], mode, word)
    gain_per_pixel = per_pixel(result["gain"], pixels)
    return dict(result, pixels=pixels, gain_per_pixel=gain_per_pixel,
                flags=flags(gain_per_pixel, result["offset_mv"]))


def fit_mode(rows, mode=patterns.HAAR_MODE, word=None):
    """Return one fit per pattern read in MODE, in index order, WORD being the loaded pattern."""
    if mode == patterns.LOADED_MODE:
        own = rows[np.argsort(rows[:, 0])]
        results = [fit_coefficient(0, own[:, 0], own[:, 2], own[:, 3])]
    else:
        results = fit_sweep(rows)
    return [recounted(result, mode, word) for result in results]


def worst_residual(results):
    """The fit whose worst residual is largest in magnitude."""
    return max(results, key=lambda result: abs(result["worst_residual_mv"]))


COLUMNS = ["Index", "+1 pixels", "Gain (V/V)", "Gain per pixel (V/V)", "Offset (mV)", "Worst residual (mV)", "Flag"]


def signed(value, places):
    """Text of a signed figure that never reads -0."""
    return f"{round(value, places) + 0.0:+.{places}f}"


def table_text(results):
    """An RST simple table of the fits."""
    rows = [COLUMNS]
    for result in results:
        per_pixel_text = "undefined" if result["gain_per_pixel"] is None else f"{result['gain_per_pixel']:.5f}"
        rows.append([str(result["index"]), str(result["pixels"]), f"{result['gain']:.5f}", per_pixel_text,
                     signed(result["offset_mv"], 2), signed(result["worst_residual_mv"], 3),
                     ", ".join(result["flags"])])
    widths = [max(len(row[k]) for row in rows) for k in range(len(COLUMNS))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(rows[0]), rule] + [line(row) for row in rows[1:]] + [rule]) + "\n"


def write_plot(results, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    index = np.array([result["index"] for result in results])
    panels = [
        ("gain per +1 pixel (V/V)",
         np.array([np.nan if result["gain_per_pixel"] is None else result["gain_per_pixel"] for result in results]),
         GAIN_PER_PIXEL_LOW, GAIN_PER_PIXEL_HIGH),
        ("offset at A (mV)", np.array([result["offset_mv"] for result in results]),
         OFFSET_LOW_MV, OFFSET_HIGH_MV),
    ]

    # Draw each figure against its own bounds, the ones outside in red. An undefined gain is not drawn.
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for axis, (label, values, low, high) in zip(axes, panels):
        with np.errstate(invalid="ignore"):
            outside = (values < low) | (values > high)
        axis.axhspan(low, high, color="tab:green", alpha=0.12, label="bounds")
        axis.axhline(low, color="gray", linestyle="--", linewidth=0.8)
        axis.axhline(high, color="gray", linestyle="--", linewidth=0.8)
        axis.plot(index[~outside], values[~outside], "o", color="tab:blue", label="within")
        axis.plot(index[outside], values[outside], "X", color="tab:red", markersize=8, label="outside")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=3, fontsize="small", frameon=False)
    axes[1].set_xlabel("coefficient index")
    axes[1].set_xticks(index)
    figure.suptitle(title, fontsize="medium")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="straight-line fit of a test-mode VTEST sweep")
    parser.add_argument("sweep", help="CSV with the header vtest_v,index,reset_mv,signal_mv")
    parser.add_argument("--table", default="-", help="RST table to write (default: stdout)")
    parser.add_argument("--plot", help="PNG of gain per +1 pixel and offset against their bounds")
    parser.add_argument("--title", help="plot title (default: names the sweep file)")
    parser.add_argument("--mode", type=int, choices=[0, 1, 2], default=patterns.HAAR_MODE,
                        help="MODE of the sweep's readout (default: 0)")
    parser.add_argument("--pattern", help="loaded pattern word in hexadecimal, for mode 2")
    arguments = parser.parse_args(argv)

    # Check the mode and its pattern word
    word = None
    if arguments.pattern is not None:
        try:
            word = int(arguments.pattern, 16)
        except ValueError:
            word = -1
        if not 0 <= word <= 0xFFFF:
            print(f"vtest_fit: pattern '{arguments.pattern}' is not a 16-bit hexadecimal word", file=sys.stderr)
            return 2
    if (arguments.mode == patterns.LOADED_MODE) != (word is not None):
        print("vtest_fit: mode 2 takes a --pattern word, and the other modes none", file=sys.stderr)
        return 2

    # Read and check the whole sweep before printing any figure
    print(f"Reading {arguments.sweep}")
    try:
        rows = read_sweep(arguments.sweep, arguments.mode)
    except SweepError as error:
        print(f"vtest_fit: {error}", file=sys.stderr)
        return 2
    levels = sorted({microvolts(vtest) for vtest in rows[:, 0]})
    print(f"Read {len(rows)} rows, {len(levels)} VTEST levels from {levels[0] * 1e-6:.4f} "
          f"to {levels[-1] * 1e-6:.4f} V")

    # Fit every pattern read
    results = fit_mode(rows, arguments.mode, word)
    for result in results:
        if result["gain_per_pixel"] is None:
            print(f"Coefficient {result['index']}: the pattern has no pixel of weight +1, so test mode "
                  "makes no step and its gain is undefined")
        bounds = bound_flags(result)
        if bounds:
            print(f"Coefficient {result['index']}: {', '.join(bounds)}")

    # Write the table and the plot
    text = table_text(results)
    try:
        if arguments.table == "-":
            sys.stdout.write(text)
        else:
            with open(arguments.table, "w") as handle:
                handle.write(text)
            print(f"Wrote {arguments.table}")
        if arguments.plot:
            title = arguments.title or f"VTEST sweep, {os.path.basename(arguments.sweep)}"
            write_plot(results, arguments.plot, title)
            print(f"Wrote {arguments.plot}")
    except OSError as error:
        print(f"vtest_fit: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1

    undefined = sum(1 for result in results if result["gain_per_pixel"] is None)
    outside = sum(1 for result in results if bound_flags(result))
    worst = worst_residual(results)
    print(f"fit: {len(results)} coefficients, {outside} outside bounds, "
          + (f"{undefined} with an undefined gain, " if undefined else "")
          + f"worst residual {signed(worst['worst_residual_mv'], 3)} mV at index {worst['index']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
