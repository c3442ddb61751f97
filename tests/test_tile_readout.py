"""Tile readout measurement on synthetic waveforms with known answers."""

import numpy as np
import pytest

import patterns
import tile_readout

VDDD = 1.2
VAPS = 1.42
VREF = 1.6
STEP = 0.005
STEP_TIME = 0.5e-6


def base_levels():
    swings = np.array([[0.0, 0.8, 0.2, 0.6], [0.8, 0.1, 0.5, 0.3], [0.4, 0.7, 0.0, 0.8], [0.6, 0.2, 0.8, 0.15]])
    return VAPS - 0.02 - swings


def build_table(errors=None, order=range(16)):
    """Sixteen conversions; each pixel steps up by STEP at the start of B."""
    errors = errors or {}
    time = np.arange(0, 2.05e-6 + 2e-6 * len(order) + 1e-6, 5e-9)
    names = ["v(phi1)", "v(valid)", "v(wout)", "v(vref)", "v(vaps)"]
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
