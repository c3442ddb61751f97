"""LL noise budget from the integrated .noise of the sampled configurations."""

import argparse
import math
import os
import re
import sys

import numpy as np

CONFIGURATIONS = ["reset", "sample", "summing", "hold"]

# Term, configurations it is taken from, and the instance path that it covers
TERMS = [
    ("reset", ["reset"], r""),
    ("follower", ["sample", "summing"], r"xpix\d_\d\."),
    ("sr1", ["sample"], r"xcolumn\d\.xnet\.xsr1\."),
    ("column_ota_reset", ["sample"], r"xcolumn\d\.xota\."),
    ("column_ota_hold", ["summing"], r"xcolumn\d\.xota\."),
    ("sr2", ["summing"], r"xsumming\.xnet\.xsr2\."),
    ("summing_ota_reset", ["summing"], r"xsumming\.xota\."),
    ("summing_ota_hold", ["hold"], r"xsumming\.xota\."),
    ("bias", ["sample", "summing", "hold"], r"xbias\."),
    ("other", ["sample", "summing", "hold"], r""),
]

# Switches that are closed in a configuration must add noise of their own
CLOSED = {
    "reset": [r"xpix\d_\d\.xm1\."],
    "sample": [r"xcolumn\d\.xnet\.xsr1\."],
    "summing": [r"xsumming\.xnet\.xsr2\.", r"xsumming\.xnet\.xcsa\d\.", r"xpix\d_\d\.xm3\."],
    "hold": [r"xsumming\.xnet\.xcsb\d\."],
}

# Shot noise of the photodiode junctions is dark-current noise of the exposure. While the PD is
# reset it flows through the reset transistor and leaves the PD charge unchanged.
PHOTODIODE_SHOT = re.compile(r"^xd\d_\d\.d\d+_id$")

TOP_DECADE_SHARE = 0.1


class NoiseError(Exception):
    pass


def load_raw(path):
    """Read an ASCII raw file of integrated noise; returns [(name, value)] in file order."""
    if not os.path.isfile(path):
        raise NoiseError(f"no noise file {path}")
    lines = open(path).read().splitlines()
    try:
        start, end = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        raise NoiseError(f"{path} is not an ASCII raw file") from None
    names = []
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) < 2:
            raise NoiseError(f"{path}: unreadable variable line '{line}'")
        names.append(re.sub(r"^v\((.*)\)$", r"\1", words[1]))
    values = []
    for line in lines[end + 1:]:
        if line.strip():
            try:
                values.append(float(line.split()[-1]))
            except ValueError:
                raise NoiseError(f"{path}: unreadable value line '{line}'") from None
    if len(values) != len(names):
        raise NoiseError(f"{path}: {len(values)} values under {len(names)} names")
    return list(zip(names, values))


def sources(items):
    """Noise sources at the output, as (instance path and source, rms volts).

    ngspice lists each device's sum beside its sources, and that sum is wrong for OSDI devices,
    so only names that no longer name extends are kept.
    """
    names = [name for name, _ in items if name.startswith("onoise_total_")]
    if "onoise_total" not in dict(items):
        raise NoiseError("no onoise_total: not the integrated plot of a .noise run")
    longer = set()
    for name in names:
        for cut in [match.start() for match in re.finditer("_", name)]:
            longer.add(name[:cut])
    found = []
    for name, value in items:
        if name.startswith("onoise_total_") and name not in longer:
            device = name[len("onoise_total_"):]
            # Drop the device letter that ngspice puts before a path
            found.append((re.sub(r"^[a-z]\.", "", device), value))
    if not found:
        raise NoiseError("no noise sources listed: run .noise with a points-per-summary value")
    return found


def check_sources(name, found):
    """Every source must be finite and not negative."""
    bad = [source for source, value in found if not math.isfinite(value) or value < 0]
    if bad:
        raise NoiseError(f"{name}: negative or undefined noise from {', '.join(bad[:6])}")


def check_closed(name, found):
    for pattern in CLOSED[name]:
        power = sum(value**2 for source, value in found if re.match(pattern, source))
        if not power > 0:
            raise NoiseError(f"{name}: the closed switch {pattern} adds no noise")


def top_decade(path):
    """Power in the top decade of a spectrum, in V^2."""
    if not os.path.isfile(path):
        raise NoiseError(f"no spectrum file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable line ({error})") from None
    if data.shape[0] < 20 or data.shape[1] < 2:
        raise NoiseError(f"{path}: too short for a spectrum")
    frequency, density = data[:, 0], data[:, -1]
    top = frequency >= frequency[-1] / 10 * (1 - 1e-9)
    if np.count_nonzero(top) < 2:
        raise NoiseError(f"{path}: no points in the top decade")
    return float(np.trapezoid(density[top] ** 2, frequency[top]))


def counted(found):
    """Power of the sources that the budget counts, in V^2."""
    return sum(value**2 for source, value in found if not PHOTODIODE_SHOT.match(source))


def budget(configurations):
    """Return {term: rms volts} and the photodiode shot noise left out, from {configuration: sources}."""
    claimed = {name: set() for name in configurations}
    terms = {}
    left_out = 0.0
    for name, found in configurations.items():
        left_out += sum(value**2 for source, value in found if PHOTODIODE_SHOT.match(source))
    for term, names, pattern in TERMS:
        power = 0.0
        for name in names:
            for index, (source, value) in enumerate(configurations[name]):
                if index in claimed[name] or PHOTODIODE_SHOT.match(source) or not re.match(pattern, source):
                    continue
                claimed[name].add(index)
                power += value**2
        terms[term] = math.sqrt(power)
    return terms, math.sqrt(left_out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        configurations = {}
        for name in CONFIGURATIONS:
            print(f"Reading the {name} configuration")
            found = sources(load_raw(os.path.join(folder, f"noise_{name}.raw")))
            check_sources(name, found)
            check_closed(name, found)
            # The circuit, not the end of the sweep, must set the bandwidth
            share = top_decade(os.path.join(folder, f"noise_{name}_spectrum.dat")) / counted(found)
            print(f"Top decade holds {share:.2%} of the {name} noise")
            if share > TOP_DECADE_SHARE:
                raise NoiseError(f"{name}: {share:.1%} of the noise lies in the top decade, so the band is too narrow")
            configurations[name] = found
        terms, left_out = budget(configurations)
    except NoiseError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    print(f"Photodiode shot noise left out: {left_out * 1e6:.1f} uV")
    for term, value in terms.items():
        print(f"term_{term}_uv = {value * 1e6:.2f}")
    total = math.sqrt(sum(value**2 for value in terms.values()))
    print(f"ll_noise_uv = {total * 1e6:.2f}")
    print("The LL noise is an estimate from .noise, each term integrated in the configuration in which it is sampled.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
