"""Tile readout measurement on synthetic waveforms with known answers."""

import os

import numpy as np
import pytest

import patterns
import tile_readout

VDDD = 1.2
VAPS = 1.42
VREF = 1.6
STEP = 0.005
STEP_TIME = 0.5e-6
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def base_levels():
    swings = np.array([[0.0, 0.8, 0.2, 0.6], [0.8, 0.1, 0.5, 0.3], [0.4, 0.7, 0.0, 0.8], [0.6, 0.2, 0.8, 0.15]])
    return VAPS - 0.02 - swings


def empty_table(conversions, extra=()):
    """Time axis, clock and references for CONVERSIONS slots, with flat pixel levels."""
    time = np.arange(0, 2.05e-6 + 2e-6 * conversions + 1e-6, 5e-9)
    names = ["v(phi1)", "v(valid)", "v(wout)", "v(vref)", "v(vaps)", *extra]
    names += [f"v(index{bit})" for bit in range(4)]
    table = {name: np.zeros_like(time) for name in names}
    table["time"] = time
    table["v(vref)"][:] = VREF
    table["v(vaps)"][:] = VAPS
    table["v(wout)"][:] = VREF
    phase = (time - 0.05e-6) % 1e-6
    table["v(phi1)"] = np.where((time > 0.05e-6) & (phase < 0.44e-6), VDDD, 0.0)
    levels = base_levels()
    pixels = {(i, j): np.full_like(time, levels[i, j]) for i in range(4) for j in range(4)}
    return time, table, levels, pixels


def build_table(errors=None, order=range(16)):
    """Sixteen conversions; each pixel steps up by STEP at the start of B."""
    errors = errors or {}
    time, table, levels, pixels = empty_table(len(order))
    for k, index in enumerate(order):
        start = 2.05e-6 + 2e-6 * k
        span = (time >= start) & (time < start + 2e-6)
        for bit in range(4):
            table[f"v(index{bit})"][span] = VDDD * ((index >> bit) & 1)
        after_step = (time >= start + STEP_TIME) & (time < start + 2e-6)
        for key in pixels:
            pixels[key][after_step] = levels[key] + STEP
        rows, columns = patterns.pattern(index)
        total = 0.0
        for i in range(4):
            for j in range(4):
                weight = rows[i] * columns[j]
                if weight:
                    # +1 rows are sampled in A, before the step; -1 rows in hold, after it
                    level = levels[i, j] + (STEP if rows[i] < 0 else 0.0)
                    total += weight * (level - VAPS)
        window = (time >= start + 1.5e-6) & (time < start + 2e-6)
        table["v(wout)"][window] = VREF + total / 16 + errors.get(index, 0.0)
        valid = (time >= start + 1.5e-6) & (time < start + 1.94e-6)
        table["v(valid)"][valid] = VDDD
    for (i, j), wave in pixels.items():
        table[tile_readout.PIXEL.format(i=i, j=j)] = wave
    return table


def write_table(path, table):
    names = ["time"] + [name for name in table if name != "time"]
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def test_exact_readout_has_no_error():
    _, worst = tile_readout.evaluate(build_table())
    assert worst < 1e-6


def test_known_error_is_reported_in_either_order():
    _, worst = tile_readout.evaluate(build_table({3: 0.002, 7: -0.005}))
    assert worst == pytest.approx(0.005, abs=2e-5)
    _, worst = tile_readout.evaluate(build_table({3: -0.005, 7: 0.002}))
    assert worst == pytest.approx(0.005, abs=2e-5)


def test_doubled_gain_is_seen():
    _, worst = tile_readout.evaluate(build_table(), gain=2.0 / 16.0)
    assert worst > 0.1


def test_coefficients_read_in_another_order():
    order = [5, 0, 15, 3, 2, 1, 4, 6, 7, 8, 9, 10, 11, 12, 13, 14]
    results, worst = tile_readout.evaluate(build_table({15: 0.004}, order=order))
    assert worst == pytest.approx(0.004, abs=2e-5)
    assert [index for index, _, _ in results] == order


def test_low_pass_value_and_sign():
    results, _ = tile_readout.evaluate(build_table())
    low_pass = dict((index, output) for index, output, _ in results)[0]
    assert low_pass == pytest.approx(float(np.sum(base_levels() - VAPS)) / 16, abs=1e-5)
    assert low_pass < 0


def test_conversions_before_start_are_ignored():
    order = [0] + list(range(16))
    table = build_table({0: 0.003}, order=order)
    with pytest.raises(tile_readout.ReadoutError):
        tile_readout.evaluate(table)
    _, worst = tile_readout.evaluate(table, start=4.5e-6)
    assert worst == pytest.approx(0.003, abs=2e-5)


def test_missing_coefficient_fails():
    with pytest.raises(tile_readout.ReadoutError):
        tile_readout.evaluate(build_table(order=range(15)))


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "tile.dat"
    write_table(path, build_table({9: -0.003}))
    assert tile_readout.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["coeff_error_mv"]) == pytest.approx(3.0, abs=0.02)
    assert "coefficient_15_mv" in figures and "expected_00_mv" in figures


def test_table_lists_every_coefficient(tmp_path, capsys):
    path = tmp_path / "tile.dat"
    write_table(path, build_table({4: 0.002}))
    assert tile_readout.main([str(path), "--table"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 18
    assert float(lines[5].split()[3]) == pytest.approx(2.0, abs=0.02)
    assert lines[-1] == "worst error 2.000 mV"


def test_missing_file_fails(tmp_path):
    assert tile_readout.main([str(tmp_path / "absent.dat")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tile.dat"
    write_table(path, build_table())
    text = path.read_text().splitlines()
    text[40] = "1.0e-6 garbled"
    path.write_text("\n".join(text) + "\n")
    assert tile_readout.main([str(path)]) == 1


def test_missing_column_fails(tmp_path):
    table = build_table()
    del table["v(vaps)"]
    path = tmp_path / "tile.dat"
    write_table(path, table)
    assert tile_readout.main([str(path)]) == 1


# Modes bench: the Walsh set, then the loaded patterns
SECOND_STEP = 0.003
SECOND_STEP_TIME = 1.7e-6


def modes_reads(negate=True):
    reads = tile_readout.mode_reads()
    if negate:
        return reads
    # The loaded weights as shifted in, as if the tile never negated a pattern
    plain = []
    for (label, mode, index, rows, columns, flag), (_, word) in zip(reads[16:], tile_readout.LOADED):
        rows, columns = unnegated(word)
        plain.append((label, mode, index, rows, columns, flag))
    return reads[:16] + plain


def unnegated(word):
    def decode(plus, minus):
        return tuple(0 if (plus >> k) & (minus >> k) & 1 else ((plus >> k) & 1) - ((minus >> k) & 1)
                     for k in range(4))
    return decode(word >> 12 & 15, word >> 8 & 15), decode(word >> 4 & 15, word & 15)


def build_modes_table(errors=None, reads=None, flags=None, signs=None):
    """One conversion for each read, with each pixel stepping up by STEP at the start of B and by
    SECOND_STEP between the C end and the VALID fall, so that every sampling instant counts."""
    errors, flags, signs = errors or {}, flags or {}, signs or {}
    reads = reads if reads is not None else tile_readout.mode_reads()
    time, table, levels, pixels = empty_table(len(reads), ["v(flag)"])
    for k, (label, _, index, rows, columns, flag) in enumerate(reads):
        start = 2.05e-6 + 2e-6 * k
        span = (time >= start) & (time < start + 2e-6)
        for bit in range(4):
            table[f"v(index{bit})"][span] = VDDD * ((index >> bit) & 1)
        table["v(flag)"][span] = VDDD * flags.get(label, flag)
        for key in pixels:
            pixels[key][(time >= start + STEP_TIME) & (time < start + 2e-6)] = levels[key] + STEP
            pixels[key][(time >= start + SECOND_STEP_TIME) & (time < start + 2e-6)] += SECOND_STEP
        total = 0.0
        for i in range(4):
            for j in range(4):
                weight = rows[i] * columns[j]
                if weight:
                    # +1 rows are sampled in A; -1 rows at C end on +1 columns, at the VALID fall on -1
                    level = levels[i, j]
                    if rows[i] < 0:
                        level += STEP + (SECOND_STEP if columns[j] < 0 else 0.0)
                    total += weight * (level - VAPS)
        window = (time >= start + 1.5e-6) & (time < start + 2e-6)
        table["v(wout)"][window] = VREF + signs.get(label, 1) * total / 16 + errors.get(label, 0.0)
        table["v(valid)"][(time >= start + 1.5e-6) & (time < start + 1.94e-6)] = VDDD
    for (i, j), wave in pixels.items():
        table[tile_readout.PIXEL.format(i=i, j=j)] = wave
    return table


def test_modes_exact_readout_has_no_error():
    results, walsh, loaded, flag_errors = tile_readout.evaluate_modes(build_modes_table())
    assert len(results) == 16 + len(tile_readout.LOADED)
    assert walsh < 1e-6 and loaded < 1e-6 and flag_errors == 0


def test_modes_known_values():
    results, _, _, _ = tile_readout.evaluate_modes(build_modes_table())
    read = {label: output for label, _, output, _, _, _ in results}
    levels = base_levels()
    assert read["walsh_00"] == pytest.approx(float(np.sum(levels - VAPS)) / 16, abs=1e-5)
    # Row 0 minus row 2 over every column, row 2 sampled after the first step only
    expected = (np.sum(levels[0] - VAPS) - np.sum(levels[2] + STEP - VAPS)) / 16
    assert read["pattern_filter"] == pytest.approx(float(expected), abs=1e-5)
    assert read["walsh_00"] < 0


def test_modes_worst_in_either_order():
    table = build_modes_table({"walsh_03": 0.002, "walsh_09": -0.005, "pattern_random": -0.004,
                               "pattern_filter": 0.001})
    _, walsh, loaded, _ = tile_readout.evaluate_modes(table)
    assert walsh == pytest.approx(0.005, abs=2e-5)
    assert loaded == pytest.approx(0.004, abs=2e-5)
    table = build_modes_table({"walsh_03": -0.005, "walsh_09": 0.002, "pattern_random": 0.001,
                               "pattern_filter": -0.004})
    _, walsh, loaded, _ = tile_readout.evaluate_modes(table)
    assert walsh == pytest.approx(0.005, abs=2e-5)
    assert loaded == pytest.approx(0.004, abs=2e-5)


def test_modes_doubled_gain_is_seen():
    _, walsh, loaded, _ = tile_readout.evaluate_modes(build_modes_table(), gain=2.0 / 16.0)
    assert walsh > 0.1 and loaded > 0.01


def test_modes_swapped_sign_is_seen():
    results, _, _, _ = tile_readout.evaluate_modes(build_modes_table())
    value = {label: output for label, _, output, _, _, _ in results}["pattern_eight"]
    _, walsh, loaded, _ = tile_readout.evaluate_modes(build_modes_table(signs={"pattern_eight": -1}))
    assert walsh < 1e-6
    assert loaded == pytest.approx(2 * abs(value), abs=2e-5)


def sampled_steps(rows, columns):
    """Steps that each pixel's sample holds: none for a +1 row, both for a -1 row on a -1 column."""
    return np.array([[STEP + (SECOND_STEP if column < 0 else 0.0) if row < 0 else 0.0 for column in columns]
                     for row in rows])


def test_modes_equation_follows_the_negated_weights():
    # The tile reads the negated pattern's rows all at +1, so sampled in A, before either step
    assert unnegated(dict(tile_readout.LOADED)["negated"])[0] == (-1, -1, -1, -1)
    _, _, loaded, _ = tile_readout.evaluate_modes(build_modes_table(reads=modes_reads(negate=True)))
    assert loaded < 1e-6
    # A tile that kept the -1 rows would sample them after the steps, which the script must see
    shifts = []
    for (_, _, _, rows, columns, _), (_, word) in zip(tile_readout.mode_reads()[16:], tile_readout.LOADED):
        plain_rows, plain_columns = unnegated(word)
        weight = np.outer(rows, columns)
        shifts.append(abs(float(np.sum(weight * (sampled_steps(plain_rows, plain_columns)
                                                 - sampled_steps(rows, columns)))) / 16))
    assert max(shifts) > 0.002
    _, _, loaded, _ = tile_readout.evaluate_modes(build_modes_table(reads=modes_reads(negate=False)))
    assert loaded == pytest.approx(max(shifts), abs=2e-5)


def test_modes_wrong_flag_is_counted():
    _, _, _, flag_errors = tile_readout.evaluate_modes(build_modes_table(flags={"pattern_filter": 1}))
    assert flag_errors == 1
    _, _, _, flag_errors = tile_readout.evaluate_modes(build_modes_table(flags={"pattern_flagged": 0}))
    assert flag_errors == 1


def test_modes_missing_read_fails():
    reads = tile_readout.mode_reads()
    with pytest.raises(tile_readout.ReadoutError):
        tile_readout.evaluate_modes(build_modes_table(reads=reads[:-1]))
    with pytest.raises(tile_readout.ReadoutError):
        tile_readout.evaluate_modes(build_modes_table(reads=reads[:7] + reads[8:]))


def test_modes_extra_read_fails():
    reads = tile_readout.mode_reads()
    with pytest.raises(tile_readout.ReadoutError):
        tile_readout.evaluate_modes(build_modes_table(reads=reads + reads[-1:]))


def test_modes_wrong_index_fails():
    reads = tile_readout.mode_reads()
    label, mode, _, rows, columns, flag = reads[5]
    wrong = reads[:5] + [(label, mode, 6, rows, columns, flag)] + reads[6:]
    with pytest.raises(tile_readout.ReadoutError, match="INDEX"):
        tile_readout.evaluate_modes(build_modes_table(reads=wrong))
    label, mode, _, rows, columns, flag = reads[-2]
    wrong = reads[:-2] + [(label, mode, 1, rows, columns, flag)] + reads[-1:]
    with pytest.raises(tile_readout.ReadoutError, match="INDEX"):
        tile_readout.evaluate_modes(build_modes_table(reads=wrong))


def test_modes_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "tile_modes.dat"
    write_table(path, build_modes_table({"walsh_12": 0.0031, "pattern_zeros": -0.0022}))
    assert tile_readout.main([str(path), "--modes"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["walsh_error_mv"]) == pytest.approx(3.1, abs=0.02)
    assert float(figures["pattern_error_mv"]) == pytest.approx(2.2, abs=0.02)
    assert figures["flag_errors"] == "0"
    assert len([name for name in figures if name.startswith("walsh_") and name[6:8].isdigit()]) == 16
    assert "pattern_negated_mv" in figures and "pattern_expected_filter_mv" in figures


def test_modes_table_lists_every_read(tmp_path, capsys):
    path = tmp_path / "tile_modes.dat"
    write_table(path, build_modes_table({"pattern_eight": 0.0015}))
    assert tile_readout.main([str(path), "--modes", "--table"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + 16 + len(tile_readout.LOADED) + 2
    eight = next(line for line in lines if line.startswith("pattern_eight"))
    assert float(eight.split()[3]) == pytest.approx(1.5, abs=0.02)


def test_modes_missing_flag_column_fails(tmp_path):
    table = build_modes_table()
    del table["v(flag)"]
    path = tmp_path / "tile_modes.dat"
    write_table(path, table)
    assert tile_readout.main([str(path), "--modes"]) == 1


def test_modes_missing_file_fails(tmp_path):
    assert tile_readout.main([str(tmp_path / "absent.dat"), "--modes"]) == 1


@pytest.mark.parametrize("case", ["tile_modes_garbled.dat", "tile_modes_no_reads.dat"])
def test_modes_bad_case_fails(case):
    assert tile_readout.main([os.path.join(CASES, case), "--modes"]) == 1
