"""Plot of the coefficients read by the tile benches beside the equation."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tile_readout  # noqa: E402
import waveforms  # noqa: E402


def haar_reads(path, start):
    """Return tick labels, reads and equation values in mV, and the worst error, of the tile bench."""
    results, worst = tile_readout.evaluate(tile_readout.load_table(path), start=start)
    results.sort()
    labels = [str(index) for index, _, _ in results]
    return labels, [output * 1e3 for _, output, _ in results], [value * 1e3 for _, _, value in results], worst


def mode_reads(path, start):
    """Same for the modes bench: the sixteen Walsh reads, then the loaded patterns by name."""
    table = tile_readout.load_table(path, tile_readout.MODES_NEEDED)
    results, walsh, loaded, _ = tile_readout.evaluate_modes(table, start=start)
    labels = [label.split("_", 1)[1].lstrip("0") or "0" for label, *_ in results]
    measured = [output * 1e3 for _, _, output, _, _, _ in results]
    expected = [value * 1e3 for _, _, _, value, _, _ in results]
    return labels, measured, expected, max(walsh, loaded)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file written by the tile bench or the modes bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="tile readout")
    parser.add_argument("--from", dest="start", type=float, default=0.0,
                        help="ignore conversions read before this time (s)")
    parser.add_argument("--modes", action="store_true",
                        help="plot the Walsh set and the loaded patterns of the modes bench")
    args = parser.parse_args(argv)

    # Evaluate the run
    try:
        reads = mode_reads if args.modes else haar_reads
        labels, measured, expected, worst = reads(args.table, args.start)
    except waveforms.WaveformError as error:
        print(f"plot_readout: {error}", file=sys.stderr)
        return 1
    measured, expected = np.array(measured), np.array(expected)

    # Leave a gap between the Walsh set and the loaded patterns
    position = np.arange(len(labels), dtype=float)
    position[16:] += 1

    # Draw coefficients and their errors
    width = 6.4 if len(labels) <= 16 else 8.0
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(width, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.bar(position - 0.2, expected, width=0.4, label="equation")
    top.bar(position + 0.2, measured, width=0.4, label="tile")
    top.set_ylabel("WOUT - VREF (mV)")
    top.legend(loc="lower right")
    top.set_title(args.title)
    bottom.bar(position, measured - expected, width=0.6, color="tab:red")
    bottom.axhline(8, color="gray", linestyle="--")
    bottom.axhline(-8, color="gray", linestyle="--")
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("Walsh index, then loaded pattern" if args.modes else "coefficient index")
    bottom.set_xticks(position)
    bottom.set_xticklabels(labels, rotation=90 if args.modes else 0)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    print(f"wrote {args.output}, worst error {worst * 1e3:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
