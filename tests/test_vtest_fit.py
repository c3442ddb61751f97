"""VTEST sweep fit on sweeps with known answers."""

import os
import subprocess
import sys

import numpy as np
import pytest

import vtest_fit

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "vtest_fit.py")

# Levels and answers of the case files: coefficient i has a gain per +1 pixel of
# 0.0500 + 0.0005 i and an offset of -30 + 2 i mV, and reset_mv alternates 0.3 mV about it
LEVELS = [1.45, 1.55, 1.65, 1.75, 1.85, 1.95, 2.05, 2.15, 2.25, 2.30]
PIXELS = [16, 8, 8, 8] + [2] * 12
HEADER = "vtest_v,index,reset_mv,signal_mv"


def nominal(index):
    return 0.0500 + 0.0005 * index, -30.0 + 2.0 * index


def sweep_lines(levels=LEVELS, answers=None, deviations=None, pixels=PIXELS):
    """CSV lines of a sweep, with deviations mapping an index to {level position: mV added to signal_mv}.

    The sweep holds one index for each entry of pixels, its count of +1 pixels.
    """
    answers = answers or {}
    deviations = deviations or {}
    lines = [HEADER]
    for position, vtest in enumerate(levels):
        for index in range(len(pixels)):
            per_pixel, offset = answers.get(index, nominal(index))
            reset = offset + (0.3 if position % 2 == 0 else -0.3)
            signal = offset + per_pixel * pixels[index] * (vtest - 2.3) * 1000.0
            signal += deviations.get(index, {}).get(position, 0.0)
            lines.append(f"{vtest:.4f},{index},{reset:.4f},{signal:.4f}")
    return lines


def write_sweep(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def case(name):
    return os.path.join(CASES, name)


def fit_file(path):
    return vtest_fit.fit_sweep(vtest_fit.read_sweep(path))


def reference_residuals(x, y):
    """Residuals of the least-squares line, from its closed form."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    slope = np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2)
    return y - (y.mean() + slope * (x - x.mean()))


def reference_worst(x, y):
    residuals = reference_residuals(x, y)
    return float(residuals[np.argmax(np.abs(residuals))])


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=120)


def test_plus_pixel_counts():
    assert [vtest_fit.plus_pixels(index) for index in range(16)] == PIXELS


def test_known_gains_recovered():
    results = fit_file(case("vtest_nominal.csv"))
    assert [result["index"] for result in results] == list(range(16))
    for result in results:
        per_pixel, offset = nominal(result["index"])
        assert result["gain"] == pytest.approx(per_pixel * PIXELS[result["index"]], rel=1e-4)
        assert result["gain_per_pixel"] == pytest.approx(per_pixel, rel=1e-4)
        assert result["offset_mv"] == pytest.approx(offset, abs=1e-6)
        assert abs(result["worst_residual_mv"]) < 1e-3
        assert result["flags"] == []


def test_gain_rises_with_vtest(tmp_path):
    # Coefficient 4 is given a falling line, so it alone must come out negative
    path = write_sweep(tmp_path / "falling.csv", sweep_lines(answers={4: (-0.0525, -20.0)}))
    results = vtest_fit.fit_sweep(vtest_fit.read_sweep(path))
    assert all(result["gain"] > 0 for result in results if result["index"] != 4)
    assert results[4]["gain"] < 0
    assert results[4]["flags"] == ["gain low"]


def test_offset_is_reset_mean_before_correction(tmp_path):
    # Drift reset_mv over the sweep and give signal_mv another intercept
    lines = [HEADER]
    for position, vtest in enumerate(LEVELS):
        for index in range(16):
            reset = -12.0 + 0.5 * position
            signal = -5.0 + 0.105 * (vtest - 2.3) * 1000.0
            lines.append(f"{vtest:.2f},{index},{reset:.4f},{signal:.4f}")
    results = vtest_fit.fit_sweep(vtest_fit.read_sweep(write_sweep(tmp_path / "drift.csv", lines)))
    assert results[7]["offset_mv"] == pytest.approx(-12.0 + 0.5 * 4.5, abs=1e-9)


def test_bounds_flagged():
    flagged = {result["index"]: result["flags"] for result in fit_file(case("vtest_bounds.csv"))}
    assert flagged.pop(2) == ["gain high"]
    assert flagged.pop(5) == ["gain low"]
    assert flagged.pop(9) == ["offset high"]
    assert flagged.pop(12) == ["offset low"]
    assert flagged.pop(14) == ["gain low", "offset high"]
    # Coefficients 7 and 8 lie just inside
    assert all(flags == [] for flags in flagged.values())


@pytest.mark.parametrize("per_pixel, offset, expected", [
    (0.045, -45.0, []),
    (0.060, 15.0, []),
    (0.0449, 0.0, ["gain low"]),
    (0.0601, 0.0, ["gain high"]),
    (0.05, -45.1, ["offset low"]),
    (0.05, 15.1, ["offset high"]),
    (0.0601, -45.1, ["gain high", "offset low"]),
])
def test_flags_at_the_bounds(per_pixel, offset, expected):
    assert vtest_fit.flags(per_pixel, offset) == expected


def test_bent_line_residual():
    results = fit_file(case("vtest_bent.csv"))

    # Coefficient 0 of the case file bends by -4 mV/V^2 from 1.45 V
    vtest = np.array(LEVELS)
    bend = -4.0 * (vtest - 1.45) ** 2
    expected = reference_worst(vtest, bend)
    assert abs(expected) > 0.3
    assert results[0]["worst_residual_mv"] == pytest.approx(expected, abs=2e-4)
    assert all(abs(result["worst_residual_mv"]) < 1e-3 for result in results[1:])
    assert vtest_fit.worst_residual(results)["index"] == 0


@pytest.mark.parametrize("deviations", [{2: 0.4, 7: -1.0}, {2: -1.0, 7: 0.4}, {2: 1.0, 7: -0.4}, {2: -0.4, 7: 1.0}])
def test_worst_residual_in_either_order(tmp_path, deviations):
    path = write_sweep(tmp_path / "outliers.csv", sweep_lines(deviations={6: deviations}))
    result = vtest_fit.fit_sweep(vtest_fit.read_sweep(path))[6]
    added = [deviations.get(position, 0.0) for position in range(len(LEVELS))]
    expected = reference_worst(LEVELS, added)
    assert abs(expected) > 0.7
    assert result["worst_residual_mv"] == pytest.approx(expected, abs=2e-4)


@pytest.mark.parametrize("larger, smaller", [(3, 12), (12, 3)])
def test_worst_coefficient_in_either_order(tmp_path, larger, smaller):
    deviations = {larger: {4: -0.9}, smaller: {5: 0.6}}
    path = write_sweep(tmp_path / "two.csv", sweep_lines(deviations=deviations))
    worst = vtest_fit.worst_residual(vtest_fit.fit_sweep(vtest_fit.read_sweep(path)))
    assert worst["index"] == larger
    added = [deviations[larger].get(position, 0.0) for position in range(len(LEVELS))]
    assert worst["worst_residual_mv"] == pytest.approx(reference_worst(LEVELS, added), abs=2e-4)


def test_every_level_is_fitted(tmp_path):
    # An outlier at the top level must move the line of its coefficient
    path = write_sweep(tmp_path / "top.csv", sweep_lines(deviations={10: {len(LEVELS) - 1: 0.8}}))
    result = vtest_fit.fit_sweep(vtest_fit.read_sweep(path))[10]
    added = [0.0] * (len(LEVELS) - 1) + [0.8]
    assert result["levels"] == len(LEVELS)
    assert result["worst_residual_mv"] == pytest.approx(reference_worst(LEVELS, added), abs=2e-4)


def test_command_line_writes_table_and_plot(tmp_path):
    table, plot = tmp_path / "fit.rst", tmp_path / "fit.png"
    finished = run_script(case("vtest_bounds.csv"), "--table", str(table), "--plot", str(plot))
    assert finished.returncode == 0, finished.stderr
    assert finished.stderr == ""
    lines = finished.stdout.splitlines()
    assert lines[0].startswith("Reading ")
    assert lines[-1].startswith("fit: 16 coefficients, 5 outside bounds, worst residual ")

    # Read the table back
    rows = [line.split() for line in table.read_text().splitlines() if line[:1].isdigit()]
    assert [int(row[0]) for row in rows] == list(range(16))
    assert float(rows[2][3]) == pytest.approx(0.062, abs=1e-5)
    assert " ".join(rows[14][6:]) == "gain low, offset high"
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert plot.stat().st_size < 100_000


def test_table_goes_to_stdout_by_default():
    finished = run_script(case("vtest_nominal.csv"))
    assert finished.returncode == 0, finished.stderr
    assert "Gain per pixel (V/V)" in finished.stdout
    assert finished.stdout.splitlines()[-1].startswith("fit: 16 coefficients, 0 outside bounds")


@pytest.mark.parametrize("name, message", [
    ("vtest_garbled.csv", "line 39: 3 fields where 4 are expected"),
    ("vtest_header.csv", "line 1 is 'vtest_v,index,signal_mv,reset_mv', not the header '" + HEADER + "'"),
    ("vtest_missing.csv", "coefficient 7 is missing at 1.8500 V"),
    ("vtest_repeated.csv", "line 102 repeats coefficient 11 at 1.7500 V from line 61"),
    ("vtest_short.csv", "truncated sweep of 6 VTEST levels, fewer than 8"),
    ("vtest_narrow.csv", "truncated sweep from 1.6000 to 2.3000 V, not from 1.45 to 2.3 V within 10 mV"),
], ids=["garbled", "header", "missing", "repeated", "short", "narrow"])
def test_bad_case_file_fails(tmp_path, name, message):
    table, plot = tmp_path / "fit.rst", tmp_path / "fit.png"
    finished = run_script(case(name), "--table", str(table), "--plot", str(plot))
    assert finished.returncode == 2
    assert finished.stderr.splitlines() == [f"vtest_fit: {case(name)}: {message}"]
    assert finished.stdout.splitlines() == [f"Reading {case(name)}"]
    assert not table.exists() and not plot.exists()


def test_missing_file_fails(tmp_path):
    path = str(tmp_path / "absent.csv")
    finished = run_script(path)
    assert finished.returncode == 2
    assert finished.stderr.splitlines() == [f"vtest_fit: cannot read {path}: No such file or directory"]
    assert "fit:" not in finished.stdout


def replace_line(number, text):
    lines = sweep_lines()
    lines[number - 1] = text
    return lines


@pytest.mark.parametrize("lines, message", [
    (replace_line(20, "1.5500,3,-24.3000,abc"), "line 20: signal_mv 'abc' is not a number"),
    (replace_line(20, "1.5500,3,nan,-343.3000"), "line 20: reset_mv 'nan' is not a number"),
    (replace_line(20, "1.5500,3.5,-24.3000,-343.3000"), "line 20: index '3.5' is not a coefficient index"),
    (replace_line(20, "1.5500,16,-24.3000,-343.3000"), "line 20: index 16 is outside 0..15"),
    (replace_line(20, "1.5500;3;-24.3000;-343.3000"), "line 20: 1 fields where 4 are expected"),
    ([], "is empty"),
    ([HEADER], "has a header and no rows"),
    (sweep_lines()[1:], "line 1 is '1.4500,0,-29.7000,-710.0000', not the header"),
    (sweep_lines(levels=LEVELS[:7]), "truncated sweep of 7 VTEST levels, fewer than 8"),
    (sweep_lines(levels=LEVELS[:-1]), "truncated sweep from 1.4500 to 2.2500 V"),
    (sweep_lines(levels=[1.439] + LEVELS[1:]), "truncated sweep from 1.4390 to 2.3000 V"),
    (sweep_lines(levels=LEVELS[:-1] + [2.311]), "truncated sweep from 1.4500 to 2.3110 V"),
], ids=["letters", "nan", "fraction_index", "index_16", "semicolons", "empty", "header_only", "no_header",
        "seven_levels", "low_top", "low_start", "high_top"])
def test_garbled_or_short_sweep_fails(tmp_path, capsys, lines, message):
    path = tmp_path / "bad.csv"
    path.write_text("".join(line + "\n" for line in lines))
    assert vtest_fit.main([str(path), "--table", str(tmp_path / "fit.rst")]) == 2
    captured = capsys.readouterr()
    errors = captured.err.splitlines()
    assert len(errors) == 1 and errors[0].startswith(f"vtest_fit: {path}")
    assert message in errors[0]
    assert captured.out.splitlines() == [f"Reading {path}"]
    assert not (tmp_path / "fit.rst").exists()


def test_sweep_ending_within_10_mv_is_read(tmp_path):
    path = write_sweep(tmp_path / "edges.csv", sweep_lines(levels=[1.46] + LEVELS[1:-1] + [2.29]))
    results = vtest_fit.fit_sweep(vtest_fit.read_sweep(path))
    assert results[0]["gain"] == pytest.approx(0.8, rel=1e-4)


def test_blank_lines_and_crlf_are_read(tmp_path):
    path = tmp_path / "crlf.csv"
    path.write_bytes(("\r\n".join(sweep_lines()) + "\r\n\r\n").encode())
    results = vtest_fit.fit_sweep(vtest_fit.read_sweep(str(path)))
    assert results[15]["gain_per_pixel"] == pytest.approx(nominal(15)[0], rel=1e-4)


# Modes beyond the Haar set: Walsh patterns have 16 or 8 pixels of weight +1, and a loaded
# pattern as many as its rows and columns give
WALSH_PIXELS = [16] + [8] * 15
THREE_ROWS = 0x7052
NO_PLUS = 0x1001


def test_plus_pixel_counts_in_each_mode():
    print("counting +1 pixels of the Walsh set and of loaded patterns")
    assert [vtest_fit.plus_pixels(index, 1) for index in range(16)] == WALSH_PIXELS
    assert vtest_fit.plus_pixels(0, 2, THREE_ROWS) == 6
    assert vtest_fit.plus_pixels(0, 2, NO_PLUS) == 0

    # Three rows of weight -1 are read negated, with every pixel's weight unchanged
    assert vtest_fit.plus_pixels(0, 2, 0x87F0) == 4


def test_walsh_sweep_counts_walsh_pixels(tmp_path):
    print("fitting a Walsh sweep with the Walsh set's +1 pixels")
    path = write_sweep(tmp_path / "walsh.csv", sweep_lines(pixels=WALSH_PIXELS))
    results = vtest_fit.fit_mode(vtest_fit.read_sweep(path, 1), 1)
    assert [result["pixels"] for result in results] == WALSH_PIXELS
    for result in results:
        per_pixel, offset = nominal(result["index"])
        assert result["gain"] == pytest.approx(per_pixel * WALSH_PIXELS[result["index"]], rel=1e-4)
        assert result["gain_per_pixel"] == pytest.approx(per_pixel, rel=1e-4)
        assert result["flags"] == []

    # Read as Haar, the same sweep puts the detail coefficients far out of bounds
    haar = vtest_fit.fit_mode(vtest_fit.read_sweep(path), 0)
    assert haar[15]["gain_per_pixel"] == pytest.approx(4 * nominal(15)[0], rel=1e-4)
    assert haar[15]["flags"] == ["gain high"]


def test_loaded_sweep_known_gain(tmp_path):
    print("fitting the sweep of a loaded pattern with six +1 pixels")
    path = write_sweep(tmp_path / "loaded.csv", sweep_lines(pixels=[6]))
    (result,) = vtest_fit.fit_mode(vtest_fit.read_sweep(path, 2), 2, THREE_ROWS)
    assert result["index"] == 0 and result["pixels"] == 6
    assert result["gain"] == pytest.approx(6 * nominal(0)[0], rel=1e-4)
    assert result["gain_per_pixel"] == pytest.approx(nominal(0)[0], rel=1e-4)
    assert result["offset_mv"] == pytest.approx(nominal(0)[1], abs=1e-6)
    assert result["flags"] == []


def test_loaded_sweep_holds_index_0_only(tmp_path):
    print("refusing a loaded-pattern sweep that holds another index")
    path = write_sweep(tmp_path / "loaded.csv", sweep_lines(pixels=[6, 6]))
    with pytest.raises(vtest_fit.SweepError, match="line 3: index 1 is not read in mode 2"):
        vtest_fit.read_sweep(path, 2)
    path = write_sweep(tmp_path / "haar.csv", sweep_lines(pixels=[6]))
    with pytest.raises(vtest_fit.SweepError, match="coefficient 1 is missing"):
        vtest_fit.read_sweep(path, 0)


def test_loaded_pattern_without_plus_pixel_has_undefined_gain(tmp_path):
    print("reporting the gain of a pattern with no +1 pixel as undefined")
    table, plot = tmp_path / "fit.rst", tmp_path / "fit.png"
    finished = run_script(case("vtest_loaded_no_plus.csv"), "--mode", "2", "--pattern", f"{NO_PLUS:04x}",
                          "--table", str(table), "--plot", str(plot))
    assert finished.returncode == 0, finished.stderr
    assert finished.stderr == ""
    lines = finished.stdout.splitlines()
    assert ("Coefficient 0: the pattern has no pixel of weight +1, so test mode makes no step and its gain "
            "is undefined") in lines
    assert lines[-1].startswith("fit: 1 coefficients, 0 outside bounds, 1 with an undefined gain, worst residual ")
    (row,) = [line.split() for line in table.read_text().splitlines() if line[:1].isdigit()]
    assert row[:2] == ["0", "0"] and row[3] == "undefined"
    assert " ".join(row[6:]) == "gain undefined"
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    # The fit itself
    (result,) = vtest_fit.fit_mode(vtest_fit.read_sweep(case("vtest_loaded_no_plus.csv"), 2), 2, NO_PLUS)
    assert result["gain_per_pixel"] is None
    assert abs(result["gain"]) < 1e-4


@pytest.mark.parametrize("arguments, message", [
    (["--mode", "2"], "mode 2 takes a --pattern word, and the other modes none"),
    (["--pattern", "7052"], "mode 2 takes a --pattern word, and the other modes none"),
    (["--mode", "1", "--pattern", "7052"], "mode 2 takes a --pattern word, and the other modes none"),
    (["--mode", "2", "--pattern", "70G2"], "pattern '70G2' is not a 16-bit hexadecimal word"),
    (["--mode", "2", "--pattern", "17052"], "pattern '17052' is not a 16-bit hexadecimal word"),
], ids=["no_word", "word_in_mode_0", "word_in_mode_1", "garbled_word", "long_word"])
def test_mode_and_pattern_word_must_agree(tmp_path, arguments, message):
    finished = run_script(case("vtest_loaded_no_plus.csv"), "--table", str(tmp_path / "fit.rst"), *arguments)
    assert finished.returncode == 2
    assert finished.stderr.splitlines() == [f"vtest_fit: {message}"]
    assert not (tmp_path / "fit.rst").exists()
