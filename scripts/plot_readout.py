"""Plot of the sixteen coefficients read by the tile bench."""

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file written by the tile bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="tile readout")
    parser.add_argument("--from", dest="start", type=float, default=0.0,
                        help="ignore conversions read before this time (s)")
    args = parser.parse_args(argv)

    # Evaluate the run
    try:
        results, worst = tile_readout.evaluate(tile_readout.load_table(args.table), start=args.start)
    except waveforms.WaveformError as error:
        print(f"plot_readout: {error}", file=sys.stderr)
        return 1
    results.sort()
    index = np.array([r[0] for r in results])
    measured = np.array([r[1] for r in results]) * 1e3
    expected = np.array([r[2] for r in results]) * 1e3

    # Draw coefficients and their errors
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.bar(index - 0.2, expected, width=0.4, label="equation")
    top.bar(index + 0.2, measured, width=0.4, label="tile")
    top.set_ylabel("WOUT - VREF (mV)")
    top.legend(loc="lower right")
    top.set_title(args.title)
    bottom.bar(index, measured - expected, width=0.6, color="tab:red")
    bottom.axhline(8, color="gray", linestyle="--")
    bottom.axhline(-8, color="gray", linestyle="--")
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("coefficient index")
    bottom.set_xticks(index)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    print(f"wrote {args.output}, worst error {worst * 1e3:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
