"""The real-number model in Icarus and in Verilator."""

import math
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
PARAMETERS = os.path.join(CASES, "model_tt_group0.params")
LIGHT = os.path.join(CASES, "model_light.txt")
SOURCES = [os.path.join(ROOT, path) for path in ("rtl/sequencer.sv", "rtl/tile_model.sv", "benches/model_run.sv")]
LEVELS = ["+vref=1.6", "+vaps=1.4814", "+vrst=2.3"]
READ = re.compile(r"^read index=(\d+) conv_b=([01]) wout_v=(\S+)$")
TOLERANCE_V = 1e-6


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH, so the model cannot be checked in it")
    return path


@pytest.fixture(scope="session")
def simulators(tmp_path_factory):
    """Commands that run the model's readout bench, built once in each simulator."""
    folder = tmp_path_factory.mktemp("model_simulators")

    # Compile for Icarus
    print("compiling the model in Icarus")
    binary = folder / "model.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "model_run", "-o", str(binary)] + SOURCES,
                           capture_output=True, text=True, check=False)
    assert built.returncode == 0, built.stderr
    assert built.stderr == "", f"Icarus warned: {built.stderr}"

    # Build for Verilator, whose lint warnings stop the build
    print("building the model in Verilator")
    built = subprocess.run([tool("verilator"), "--binary", "--timing", "-j", "2", "--top-module", "model_run",
                            "-Mdir", str(folder / "verilator")] + SOURCES,
                           capture_output=True, text=True, check=False)
    assert built.returncode == 0, built.stdout[-3000:] + built.stderr[-3000:]
    return {"icarus": [tool("vvp"), "-n", str(binary)], "verilator": [str(folder / "verilator" / "Vmodel_run")]}


def run(command, arguments, folder):
    return subprocess.run(command + arguments, cwd=folder, capture_output=True, text=True, timeout=120,
                          check=False)


def reads(finished):
    """(index, conv_b, WOUT) of every read line of a run that must have finished cleanly."""
    assert finished.returncode == 0, finished.stdout + finished.stderr
    found = []
    for line in finished.stdout.splitlines():
        if line.startswith("read "):
            match = READ.match(line.strip())
            assert match, f"unreadable line: {line}"
            value = float(match.group(3))
            assert math.isfinite(value), line
            found.append((int(match.group(1)), int(match.group(2)), value))
    return found


CASES_READ = {
    "normal": ["+light=" + LIGHT],
    "normal_low_gain": ["+light=" + LIGHT, "+gain1=0", "+gain2=0"],
    "test_mode": ["+test=1", "+vtest=1.6"],
    "walsh": ["+mode=1", "+light=" + LIGHT],
    "walsh_test_mode": ["+mode=1", "+test=1", "+vtest=1.8", "+coef=12"],
    "loaded_test_mode": ["+mode=2", "+pattern=7052", "+test=1", "+vtest=1.6"],
    "loaded": ["+mode=2", "+pattern=a5c3", "+light=" + LIGHT],
}

# Index and conv_b of the reads that each case makes
EXPECTED = {
    "normal": [(index, 0) for index in range(16)],
    "normal_low_gain": [(index, 0) for index in range(16)],
    "test_mode": [(index, second) for index in range(16) for second in (0, 1)],
    "walsh": [(index, 0) for index in range(16)],
    "walsh_test_mode": [(index, second) for index in range(12, 16) for second in (0, 1)],
    "loaded_test_mode": [(0, 0), (0, 1)],
    "loaded": [(0, 0)],
}


@pytest.mark.parametrize("name", sorted(CASES_READ))
def test_icarus_and_verilator_read_the_same(simulators, tmp_path, name):
    print(f"reading case {name} in both simulators")
    arguments = ["+params=" + PARAMETERS] + LEVELS + CASES_READ[name]
    icarus = reads(run(simulators["icarus"], arguments, tmp_path))
    verilator = reads(run(simulators["verilator"], arguments, tmp_path))
    assert [(index, second) for index, second, _ in icarus] == EXPECTED[name]
    assert [(index, second) for index, second, _ in verilator] == EXPECTED[name]
    worst = max(abs(a[2] - b[2]) for a, b in zip(icarus, verilator))
    print(f"{name}: {len(icarus)} reads, worst difference {worst * 1e6:.3f} uV")
    assert worst <= TOLERANCE_V

    # Reads that stayed at VREF would agree as well, so some must move away from it
    assert max(abs(value - 1.6) for _, _, value in icarus) > 0.01


def test_loaded_pattern_reads_its_weights(simulators, tmp_path):
    print("reading the loaded pattern against the Walsh pattern of the same weights")

    # Rows (+,-,+,-) and columns (+,+,-,-) form Walsh pattern 4 * 3 + 1
    arguments = ["+params=" + PARAMETERS] + LEVELS + ["+light=" + LIGHT]
    walsh = reads(run(simulators["icarus"], arguments + ["+mode=1", "+coef=13", "+count=1"], tmp_path))
    for command in simulators.values():
        (loaded,) = reads(run(command, arguments + ["+mode=2", "+pattern=5a3c"], tmp_path))
        assert loaded[2] == pytest.approx(walsh[0][2], abs=TOLERANCE_V)


def refusals(lines):
    """Parameter files that the reader must refuse, with the message each must give."""
    first = next(number for number, line in enumerate(lines) if line.startswith("ratio_column_4 "))
    garbled = list(lines)
    garbled[first] = "ratio_column_4 = 0.2498x9008"
    unknown = lines + ["ratio_column_8 = 0.125"]
    repeated = lines + [lines[first]]
    missing = [line for line in lines if not line.startswith("reset_vint_held_rows3_v_5 ")]
    beyond = lines + ["reset_drain_v_8 = 2.5"]
    falling = [line.replace("reset_drain_v_3 = 1.85", "reset_drain_v_3 = 1.65") for line in lines]
    return {
        "garbled": (garbled, f":{first + 1}: '0.2498x9008' is not a number"),
        "unknown": (unknown, f":{len(lines) + 1}: unknown parameter ratio_column_8"),
        "repeated": (repeated, f":{len(lines) + 1}: ratio_column_4 is set twice, first on line {first + 1}"),
        "missing": (missing, ": reset_vint_held_rows3_v_5 is missing"),
        "beyond": (beyond, f":{len(lines) + 1}: unknown parameter reset_drain_v_8"),
        "falling": (falling, ": reset_drain_v_3 does not rise"),
    }


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
@pytest.mark.parametrize("case", ["garbled", "unknown", "repeated", "missing", "beyond", "falling"])
def test_reader_refuses_a_bad_file(simulators, tmp_path, simulator, case):
    print(f"refusing a {case} parameter file in {simulator}")
    with open(PARAMETERS) as handle:
        lines = handle.read().splitlines()
    text, message = refusals(lines)[case]
    path = tmp_path / f"{case}.params"
    path.write_text("\n".join(text) + "\n")
    finished = run(simulators[simulator], ["+params=" + str(path)] + LEVELS + ["+test=1", "+vtest=1.6"], tmp_path)
    output = finished.stdout + finished.stderr
    assert finished.returncode != 0, output
    assert f"tile_model: {path}{message}" in output
    assert "read index=" not in output


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_reader_takes_the_committed_file_unchanged(simulators, tmp_path, simulator):
    print(f"reading the committed parameter file in {simulator}, comment line included")
    with open(PARAMETERS) as handle:
        assert handle.readline().startswith("# Written by scripts/model_bench.py")
    finished = run(simulators[simulator], ["+params=" + PARAMETERS] + LEVELS + ["+test=1", "+vtest=1.6",
                                                                                 "+count=1"], tmp_path)
    (reset, signal) = reads(finished)
    assert reset[2] == pytest.approx(1.5792, abs=2e-4)
    assert signal[2] == pytest.approx(0.9603, abs=2e-4)
