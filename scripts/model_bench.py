"""Real-number model against the transistor tile in test mode."""

import argparse
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import patterns  # noqa: E402
import waveforms  # noqa: E402
from waveforms import crossings, sample  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Sequencer timing with START at 1 us: the first pattern's global reset starts at 3.05 us,
# its followers have settled by the end of R2, and each pattern takes 6 us
T_DARK = 3.98e-6
T_FIRST = 3.05e-6
PATTERN = 6e-6
PATTERNS = 4

VTEST = 1.6
VRST = 2.3

# The loaded pattern is shifted in one bit every 30 ns from 0.4 us, after RST_N and before START
T_SHIFT = 0.4e-6
SHIFT_PERIOD = 30e-9
SHIFT_EDGE = 2e-9
RESET_LEVELS = [1.40, 1.55, 1.70, 1.85, 2.00, 2.15, 2.30, 2.40]

NEEDED = ["v(phi1)", "v(valid)", "v(conv_b)", "v(wout)", "v(vref)", "v(vaps)"] \
    + [f"v(index{bit})" for bit in range(4)] + [f"v(xtile.rs{row})" for row in range(4)]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
READ = re.compile(r"^read index=(\d+) conv_b=([01]) wout_v=(\S+)$")
COSIM = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')


class BenchError(Exception):
    pass


def log(message):
    print(f"model_bench: {message}", flush=True)


# Simulation decks

def link_cosim(folder, text):
    """Point each co-simulation at a link in the run folder, as signoff does for a plain deck.

    ngspice lowercases the strings of a .model card, so an absolute path with capitals in it
    (a temporary clone, say) names no file, and the sequencer never starts.
    """
    def relink(match):
        target = os.path.join(ROOT, match.group(1))
        link = os.path.join(folder, os.path.basename(target).lower())
        if not os.path.lexists(link):
            os.symlink(target, link)
        return f'sim_args=["./{os.path.basename(link)}"]'
    return COSIM.sub(relink, text)


def upper_levels(folder, names):
    """Copy the hand-written levels above the cells into the run folder, with $ROOT filled in."""
    paths = []
    for name in names:
        with open(os.path.join(ROOT, "spice", f"{name}.spice")) as handle:
            text = link_cosim(folder, handle.read()).replace("$ROOT", ROOT)
        path = os.path.join(folder, f"{name}.spice")
        with open(path, "w") as handle:
            handle.write(text)
        paths.append(path)
    return paths


def write_deck(folder, name, template, params, markers=None, levels=()):
    """Write deck NAME.sp from a template under benches/model, after the corner and the cells."""
    with open(os.path.join(ROOT, "benches", "model", template)) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace("$ROOT", ROOT)
    for marker, value in (markers or {}).items():
        body = body.replace(f"@{marker}@", value)
    if "@" in body:
        raise BenchError(f"{template}: a marker is left unfilled")
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in upper_levels(folder, levels)]
    lines += [f".param {key}={value}" for key, value in params.items()]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)
    return path


def run_spice(folder, name):
    """Run one deck in batch mode and return the figures that it echoed."""
    log(f"running {name}")
    with open(os.path.join(folder, f"{name}.log"), "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {name} with exit code {result.returncode}")
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
        if marker in text:
            raise BenchError(f"{name}: ngspice reported '{marker}', see {name}.log")
    return parse_figures(text)


def parse_figures(text):
    """Return the `name = number` lines of a log as a dict; later lines win."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# Transistor reads

def load_table(path):
    return waveforms.load_table(path, NEEDED)


def transistor_reads(table):
    """Return (index, conv_b, WOUT - VREF) at every VALID fall of the test-mode run."""
    time = table["time"]
    logic = 0.5 * float(np.max(table["v(phi1)"]))
    reads = []
    for edge in crossings(time, table["v(valid)"], logic, rising=False):
        bits = [sample(table, f"v(index{bit})", edge - 20e-9) > logic for bit in range(4)]
        index = sum(int(bit) << position for position, bit in enumerate(bits))
        second = int(sample(table, "v(conv_b)", edge - 20e-9) > logic)
        reads.append((index, second, sample(table, "v(wout)", edge) - sample(table, "v(vref)", edge)))
    return reads


def check_dark_instant(table):
    """The dark levels must be taken with every row selected (RS low)."""
    logic = 0.5 * float(np.max(table["v(phi1)"]))
    high = [row for row in range(4) if sample(table, f"v(xtile.rs{row})", T_DARK) > logic]
    if high:
        raise BenchError(f"rows {high} were not selected at the dark instant {T_DARK:.3g} s")


# Model reads

def model_reads(text):
    """Return (index, conv_b, WOUT) of each `read` line that the model run printed."""
    reads = []
    for line in text.splitlines():
        if not line.startswith("read "):
            continue
        match = READ.match(line.strip())
        if not match:
            raise BenchError(f"model printed an unreadable line: {line.strip()}")
        value = float(match.group(3))
        if not math.isfinite(value):
            raise BenchError(f"model read {value} for index {match.group(1)}")
        reads.append((int(match.group(1)), int(match.group(2)), value))
    return reads


def pair_up(reads, patterns):
    """Return {index: (A, B)} for the given patterns, each read once as A and then once as B."""
    found = {}
    for index, second, value in reads:
        found.setdefault(index, {}).setdefault(second, []).append(value)
    pairs = {}
    for index in patterns:
        entry = found.get(index, {})
        if len(entry.get(0, [])) != 1 or len(entry.get(1, [])) != 1:
            raise BenchError(f"coefficient {index} was not read exactly once as A and once as B")
        pairs[index] = (entry[0][0], entry[1][0])
    extra = sorted(set(found) - set(patterns))
    if extra:
        raise BenchError(f"coefficients {extra} were read outside the group")
    return pairs


def compare(transistor, model):
    """Return rows (index, name, transistor, model, error) in volts and the worst error."""
    rows = []
    for index in sorted(transistor):
        a_t, b_t = transistor[index]
        a_m, b_m = model[index]
        if not all(math.isfinite(value) for value in (a_t, b_t, a_m, b_m)):
            raise BenchError(f"coefficient {index} read a value that is not a number")
        for name, t_value, m_value in (("a", a_t, a_m), ("b", b_t, b_m), ("b_minus_a", b_t - a_t, b_m - a_m)):
            rows.append((index, name, t_value, m_value, m_value - t_value))
    worst = max(abs(row[4]) for row in rows)
    return rows, worst


# Model parameters from the block runs

def ratio_from_gain(gain, a0):
    """Invert G = r / (1 + (1 + 4 r) / A0) for the capacitor ratio r."""
    return gain * (1.0 + 1.0 / a0) / (1.0 - 4.0 * gain / a0)


# Reset transfer tables of the pixel run: plates on their followers with every row reset, and
# plates held at VAPS with four, three, two and one rows reset at once
RESET_TABLES = ["reset_vint_v", "reset_vint_held_rows4_v", "reset_vint_held_rows3_v", "reset_vint_held_rows2_v",
                "reset_vint_held_rows1_v"]


def reset_table(figures):
    """Vint at each drain level of RESET_LEVELS, for each of the RESET_TABLES."""
    count = len(RESET_LEVELS)
    tables = {}
    for name in RESET_TABLES:
        values = need(figures, [f"{name}_{k}" for k in range(count)], "the pixel run")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise BenchError(f"the pixel's reset transfer {name} does not rise with the drain level")
        tables[name] = values
    return tables


def stage_parameters(figures, stage, drive, settings, sign):
    """Offset, injection and gain of a stage from its run of four conversions.

    Conversions 0 and 2 move no input, so they give the injection at each feedback setting, and
    conversions 1 and 3 move the inputs by the printed DRIVE sum. SIGN is -1 where the output
    moves against its inputs (the column stage's plates) and +1 where it follows them.
    """
    names = [f"{stage}_{kind}_v_{k}" for k in range(4) for kind in ("reset", "hold", drive)]
    values = dict(zip(names, need(figures, names, f"the {stage} run")))
    parameters = {f"offset_{stage}_v": float(np.mean([values[f"{stage}_reset_v_{k}"] for k in range(4)]))}
    for units, zero, step in ((settings[0], 0, 1), (settings[1], 2, 3)):
        injection = values[f"{stage}_hold_v_{zero}"] - values[f"{stage}_reset_v_{zero}"]
        moved = values[f"{stage}_hold_v_{step}"] - values[f"{stage}_reset_v_{step}"] - injection
        inputs = values[f"{stage}_{drive}_v_{step}"]
        if abs(inputs) < 0.1:
            raise BenchError(f"the {stage} run moved its {drive} by only {inputs:.3g} V at {units} units")
        parameters[f"injection_{stage}_{units}_v"] = injection
        parameters[f"gain_{stage}_{units}"] = sign * moved / inputs
    return parameters


def column_parameters(figures):
    """Offset, injection and gain of the column stage at C1 = 4 and 16 units."""
    return stage_parameters(figures, "column", "plates", (4, 16), -1.0)


def summing_parameters(figures):
    """Offset, injection and gain of the summing stage at C2 = 16 and 64 units."""
    return stage_parameters(figures, "summing", "inputs", (16, 64), 1.0)


def model_parameters(pixel, column, summing, ota):
    """The model's parameter set, capacitor ratios taken out of the measured stage gains."""
    a0_column, a0_summing = need(ota, ["a0_column", "a0_summing"], "the OTA run")
    parameters = {"a0_column": a0_column, "a0_summing": a0_summing}
    for units in (4, 16):
        parameters[f"ratio_column_{units}"] = ratio_from_gain(column.pop(f"gain_column_{units}"), a0_column)
    for units in (16, 64):
        parameters[f"ratio_summing_{units}"] = ratio_from_gain(summing.pop(f"gain_summing_{units}"), a0_summing)
    parameters.update(column)
    parameters.update(summing)
    parameters["reset_points"] = len(RESET_LEVELS)
    for k, drain in enumerate(RESET_LEVELS):
        parameters[f"reset_drain_v_{k}"] = drain
    for name in RESET_TABLES:
        for k, vint in enumerate(pixel[name]):
            parameters[f"{name}_{k}"] = vint
    return parameters


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} = {value:.9g}\n")


def run_model(folder, parameters, levels, patterns, mode=0, word=None):
    """Compile and run the model over the group's patterns; return its reads."""
    params_path = os.path.join(folder, "model.params")
    write_parameters(params_path, parameters)
    binary = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, path) for path in ("rtl/sequencer.sv", "rtl/tile_model.sv", "benches/model_run.sv")]
    log("compiling the model")
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", binary] + sources,
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    arguments = [f"+params={params_path}", f"+coef={patterns[0]}", f"+count={len(patterns)}", "+test=1",
                 "+gain1=1", "+gain2=1"] + [f"+{name}={value:.9g}" for name, value in levels.items()]
    if mode:
        arguments.append(f"+mode={mode}")
    if word is not None:
        arguments.append(f"+pattern={word:04x}")
    log("running the model")
    result = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder, capture_output=True, text=True,
                            check=False)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError("the model run failed, see model.log")
    return [(index, second, wout - levels["vref"]) for index, second, wout in model_reads(result.stdout)]


def reset_levels():
    return {f"level{k}": level for k, level in enumerate(RESET_LEVELS)}


def characterise(folder, vaps_set):
    """The model's parameters from the block runs of this corner, with VAPS at VAPS_SET."""
    write_deck(folder, "pixel", "pixel.sp", dict(vaps_set=vaps_set, **reset_levels()))
    write_deck(folder, "column", "column.sp", dict(vaps_set=vaps_set, vtest=VTEST))
    write_deck(folder, "summing", "summing.sp", {})
    write_deck(folder, "ota", "ota.sp", {})
    pixel = reset_table(run_spice(folder, "pixel"))
    column = column_parameters(run_spice(folder, "column"))
    summing = summing_parameters(run_spice(folder, "summing"))
    ota = run_spice(folder, "ota")
    return model_parameters(pixel, column, summing, ota)


BLOCK_DECKS = ("pixel", "column", "summing", "ota")
BLOCK_STORE = os.path.join(ROOT, "build", "model_blocks")


def characterisation_key(vaps_set):
    """A hash of all that the block runs depend on: corner header, cells, decks, levels and this script.

    The header's title and pattern group differ between the groups of a corner, and no block deck
    reads them, so they are left out.
    """
    digest = hashlib.sha256()
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        lines = handle.read().splitlines()[1:]
    digest.update("\n".join(line for line in lines if "pattern_group" not in line).encode())
    paths = [os.environ["SIGNOFF_NETLIST"], os.path.abspath(__file__)]
    paths += [os.path.join(ROOT, "benches", "model", f"{name}.sp") for name in BLOCK_DECKS]
    for path in paths:
        with open(path, "rb") as handle:
            digest.update(handle.read())
    digest.update(repr((vaps_set, RESET_LEVELS, VTEST)).encode())
    return digest.hexdigest()


def shared_parameters(folder, vaps_set):
    """Characterise the blocks once for all pattern groups of a corner.

    signoff starts the four groups of a corner at once, and their block runs would be the same.
    The first group to take the lock runs them and stores the parameters and logs under
    build/model_blocks, keyed by characterisation_key, and the others read them. Parameters
    are written only after a run that succeeded, so a failed run fails every group in turn.
    """
    key = characterisation_key(vaps_set)
    store = os.path.join(BLOCK_STORE, key[:24])
    os.makedirs(store, exist_ok=True)
    stored = os.path.join(store, "parameters.json")
    with open(os.path.join(store, "lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(stored):
            log(f"block runs of this corner read from {store}")
            for name in BLOCK_DECKS:
                shutil.copy(os.path.join(store, f"{name}.log"), os.path.join(folder, f"{name}.log"))
            with open(stored) as handle:
                return json.load(handle)
        parameters = characterise(folder, vaps_set)
        for name in BLOCK_DECKS:
            shutil.copy(os.path.join(folder, f"{name}.log"), os.path.join(store, f"{name}.log"))
        with open(stored + ".part", "w") as handle:
            json.dump(parameters, handle)
        os.replace(stored + ".part", stored)
        log(f"block runs of this corner stored in {store}")
        return parameters


def shift_waveforms(word):
    """PWL points of SCK and SDI that shift WORD in, bit 15 first.

    SDI moves at the start of each bit, and SCK rises a third of a bit later and falls at two thirds.
    """
    high = "{vddd}"
    sck, sdi = ["0 0"], ["0 0"]
    level = "0"
    for position, bit in enumerate(patterns.bits(word)):
        start = T_SHIFT + position * SHIFT_PERIOD
        rise = start + SHIFT_PERIOD / 3
        fall = start + 2 * SHIFT_PERIOD / 3
        new = high if bit else "0"
        sdi.append(f"{start * 1e9:.3f}n {level} {(start + SHIFT_EDGE) * 1e9:.3f}n {new}")
        sck.append(f"{rise * 1e9:.3f}n 0 {(rise + SHIFT_EDGE) * 1e9:.3f}n {high} "
                   f"{fall * 1e9:.3f}n {high} {(fall + SHIFT_EDGE) * 1e9:.3f}n 0")
        level = new
    end = T_SHIFT + 16 * SHIFT_PERIOD
    sdi.append(f"{end * 1e9:.3f}n {level} {(end + SHIFT_EDGE) * 1e9:.3f}n 0")
    return " ".join(sck), " ".join(sdi)


def group_patterns(mode, group):
    """Indices that the bench reads: the group's four, or the loaded pattern's index 0."""
    if mode == patterns.LOADED_MODE:
        return [0]
    return list(range(PATTERNS * group, PATTERNS * group + PATTERNS))


def bench(folder, group, mode=patterns.HAAR_MODE, word=None):
    indices = group_patterns(mode, group)
    coef = {f"coef{bit}": (indices[0] >> bit) & 1 for bit in range(4)}
    end = T_FIRST + len(indices) * PATTERN - 0.03e-6

    # Run the tile in test mode, with the pattern word shifted in before START in mode 2
    params = dict(vtest=VTEST, mode0=mode & 1, mode1=mode >> 1, shift=int(word is not None), **coef)
    sck, sdi = shift_waveforms(word) if word is not None else ("0 0", "0 0")
    write_deck(folder, "tile_test", "tile_test.sp", params,
               {"T_DARK": f"{T_DARK:.6g}", "T_END": f"{end:.6g}", "SCK": sck, "SDI": sdi},
               levels=["tile", "control"])
    tile = run_spice(folder, "tile_test")
    (vaps_set,) = need(tile, ["vaps_v"], "the tile run")
    table = load_table(os.path.join(folder, "tile_test.dat"))
    check_dark_instant(table)
    transistor = pair_up(transistor_reads(table), indices)
    vaps_node = float(np.mean(table["v(vaps)"][table["time"] > T_DARK]))

    # Characterise the blocks at this corner, with the VAPS that the tile run set, once for all groups
    parameters = shared_parameters(folder, vaps_set)

    # Run the model on the same patterns and compare
    levels = {"vref": 1.6, "vaps": vaps_node, "vrst": VRST, "vtest": VTEST}
    model = pair_up(run_model(folder, parameters, levels, indices, mode, word), indices)
    rows, worst = compare(transistor, model)
    return parameters, vaps_set, rows, worst


def pattern_word(text):
    try:
        word = int(text, 16)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a hexadecimal word") from None
    if not 0 <= word <= 0xFFFF:
        raise argparse.ArgumentTypeError(f"'{text}' is not a 16-bit word")
    return word


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--group", type=int, help="pattern group 0..3 (default: $SIGNOFF_PATTERN_GROUP)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--mode", type=int, choices=[0, 1, 2], default=0, help="MODE of the readout (default: 0)")
    parser.add_argument("--pattern", type=pattern_word, help="pattern word in hexadecimal, for mode 2")
    args = parser.parse_args(argv)
    if (args.mode == patterns.LOADED_MODE) != (args.pattern is not None):
        print("model_bench: mode 2 takes a --pattern word, and the other modes none", file=sys.stderr)
        return 1
    try:
        if args.mode == patterns.LOADED_MODE:
            group = 0
        elif args.group is not None:
            group = args.group
        else:
            group = int(float(os.environ["SIGNOFF_PATTERN_GROUP"]))
        folder = args.folder or os.environ["SIGNOFF_DIR"]
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if name not in os.environ:
                raise BenchError(f"{name} is not set; run this bench through signoff")
    except (KeyError, ValueError) as error:
        print(f"model_bench: no pattern group or run folder ({error})", file=sys.stderr)
        return 1
    if not 0 <= group <= 3:
        print(f"model_bench: pattern group {group} is outside 0..3", file=sys.stderr)
        return 1
    try:
        log(f"mode {args.mode}, " + (f"pattern {args.pattern:04x}" if args.pattern is not None
                                     else f"pattern group {group}"))
        parameters, vaps_set, rows, worst = bench(folder, group, args.mode, args.pattern)
    except (BenchError, waveforms.WaveformError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print(f"vaps_v = {vaps_set:.6f}")
    for name, value in parameters.items():
        print(f"{name} = {value:.9g}")
    for index, name, transistor, model, error in rows:
        print(f"coefficient_{index:02d}_{name}_transistor_mv = {transistor * 1e3:.4f}")
        print(f"coefficient_{index:02d}_{name}_model_mv = {model * 1e3:.4f}")
    print(f"error_mv = {worst * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
