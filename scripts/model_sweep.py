"""VTEST sweep of the real-number model, fitted for every coefficient."""

import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
from model_bench import BenchError, log, run_spice, write_deck  # noqa: E402

LEVELS = np.round(np.linspace(1.45, 2.3, 10), 4)
FIRST_VAPS = 1.45


def characterise(folder):
    """Model parameters from the block runs of this corner, and the VAPS they were run with.

    VAPS is set 20 mV above the pixel run's own dark level (its reset to VRST), found in a
    first pixel run, because a sweep of the model runs no tile.
    """
    write_deck(folder, "pixel_dark", "pixel.sp", dict(vaps_set=FIRST_VAPS, **model_bench.reset_levels()))
    table = model_bench.reset_table(run_spice(folder, "pixel_dark"))
    dark = table["reset_vint_v"][model_bench.RESET_LEVELS.index(model_bench.VRST)]
    vaps = dark + 0.02
    return model_bench.characterise(folder, vaps), vaps


def sweep(folder, parameters, vaps):
    """Rows (vtest_v, index, reset_mv, signal_mv) of the model over every level and coefficient."""
    rows = []
    patterns = list(range(16))
    for vtest in LEVELS:
        levels = {"vref": 1.6, "vaps": vaps, "vrst": model_bench.VRST, "vtest": float(vtest)}
        pairs = model_bench.pair_up(model_bench.run_model(folder, parameters, levels, patterns), patterns)
        for index in patterns:
            reset, signal = pairs[index]
            rows.append((float(vtest), index, reset * 1e3, signal * 1e3))
    return rows


def write_sweep(path, rows):
    with open(path, "w") as handle:
        handle.write("vtest_v,index,reset_mv,signal_mv\n")
        for vtest, index, reset, signal in rows:
            handle.write(f"{vtest:.4f},{index},{reset:.4f},{signal:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("model_sweep: run this through signoff, which sets the corner and the cells", file=sys.stderr)
        return 1
    try:
        parameters, vaps = characterise(folder)
        rows = sweep(folder, parameters, vaps)
    except (BenchError, OSError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    path = os.path.join(folder, "sweep.csv")
    write_sweep(path, rows)
    log(f"wrote {len(rows)} rows to {path}")

    # Fit the sweep into a table and a plot beside it
    result = subprocess.run([sys.executable, os.path.join(model_bench.ROOT, "scripts", "vtest_fit.py"), path,
                             "--table", os.path.join(folder, "vtest_fit.rst"),
                             "--plot", os.path.join(folder, "vtest_fit.png"),
                             "--title", f"model VTEST sweep at {os.environ.get('SIGNOFF_CORNER', 'its corner')}"],
                            check=False)
    if result.returncode != 0:
        return 1
    print(f"vaps_v = {vaps:.6f}")
    print(f"levels = {len(LEVELS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
