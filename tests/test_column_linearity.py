"""Column linearity fit on synthetic sweeps with known answers."""

import numpy as np
import pytest

import column_linearity

VDD = 3.3
VAPS = 1.44
VREF = 1.6
GAIN = 0.25
SWINGS = np.linspace(0.0, 0.8, 9)


def build_table(deviations=None, swings=SWINGS, reads=True):
    """One conversion every 2 us: A samples Vint, the plates go to VAPS at B, CSA opens at the end of C."""
    deviations = deviations or {}
    time = np.arange(0, 2e-6 * len(swings) - 0.4e-6, 2e-9)
    phase = time % 2e-6
    table = {"time": time}
    table["v(sr1)"] = np.where((phase >= 0.05e-6) & (phase < 0.49e-6), VDD, 0.0)
    table["v(csa)"] = np.where((phase >= 1.06e-6) & (phase < 1.5e-6) & reads, VDD, 0.0)
    table["v(vref)"] = np.full_like(time, VREF)
    table["v(vaps)"] = np.full_like(time, VAPS)
    table["v(amp)"] = np.full_like(time, VREF)
    levels = [np.full_like(time, VAPS) for _ in range(4)]
    for k, swing in enumerate(swings):
        start = 2e-6 * k
        sampling = (time >= start + 0.05e-6) & (time < start + 0.55e-6)
        holding = (time >= start + 0.55e-6) & (time < start + 2.05e-6)
        total = 0.0
        for row, level in enumerate(levels):
            # Rows differ a little, as real pixels do
            vint = VAPS - 0.02 - swing + 0.003 * row
            level[sampling] = vint
            total += vint - VAPS
        table["v(amp)"][holding] = VREF + GAIN * total + deviations.get(k, 0.0)
    for row, level in enumerate(levels):
        table[f"v(pix{row})"] = level
    return table


def write_table(path, table):
    names = ["time"] + [name for name in table if name != "time"]
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def reference_inl(deviations):
    """Largest residual of a plain least-squares line through the same points."""
    swings = np.array([4 * (-0.02 - swing) + 0.018 for swing in SWINGS])
    outputs = GAIN * swings + np.array([deviations.get(k, 0.0) for k in range(len(SWINGS))])
    residuals = outputs - np.polyval(np.polyfit(swings, outputs, 1), swings)
    return float(np.max(np.abs(residuals)))


def test_straight_line_has_no_error():
    points = column_linearity.conversions(build_table())
    gain, offset, residuals = column_linearity.fit(points)
    assert len(points) == 9
    assert gain == pytest.approx(GAIN, abs=1e-6)
    assert offset == pytest.approx(0.0, abs=1e-6)
    assert np.max(np.abs(residuals)) < 1e-6


def test_swings_are_sampled_where_sr1_opens():
    points = column_linearity.conversions(build_table())
    assert points[0, 0] == pytest.approx(4 * -0.02 + 0.018, abs=1e-6)
    assert points[-1, 0] == pytest.approx(4 * -0.82 + 0.018, abs=1e-6)
    assert points[-1, 1] == pytest.approx(GAIN * (4 * -0.82 + 0.018), abs=1e-6)


def test_middle_outlier_has_known_residual():
    # A deviation at the centre of a symmetric sweep leaves (1 - 1/n) of itself
    _, _, residuals = column_linearity.fit(column_linearity.conversions(build_table({4: 0.003})))
    assert np.max(np.abs(residuals)) == pytest.approx(0.003 * 8 / 9, abs=2e-6)


def test_worst_residual_in_either_order():
    first = {2: 0.002, 6: -0.005}
    second = {2: -0.005, 6: 0.002}
    for deviations in (first, second):
        _, _, residuals = column_linearity.fit(column_linearity.conversions(build_table(deviations)))
        assert np.max(np.abs(residuals)) == pytest.approx(reference_inl(deviations), abs=2e-6)
    assert reference_inl(first) > 0.004


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "column_linearity.dat"
    write_table(path, build_table({4: -0.0045}))
    assert column_linearity.main([str(path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["inl_mv"]) == pytest.approx(4.0, abs=0.01)
    assert float(figures["linearity_gain"]) == pytest.approx(GAIN, abs=1e-4)
    assert int(figures["linearity_points"]) == 9


def test_short_sweep_fails():
    with pytest.raises(column_linearity.LinearityError):
        column_linearity.fit(column_linearity.conversions(build_table(swings=SWINGS[:8])))


def test_narrow_sweep_fails():
    with pytest.raises(column_linearity.LinearityError):
        column_linearity.fit(column_linearity.conversions(build_table(swings=np.linspace(0.0, 0.4, 9))))


def test_unread_conversion_fails():
    with pytest.raises(column_linearity.LinearityError):
        column_linearity.conversions(build_table(reads=False))


def test_missing_file_fails(tmp_path):
    assert column_linearity.main([str(tmp_path / "absent.dat")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "column_linearity.dat"
    write_table(path, build_table())
    text = path.read_text().splitlines()
    text[40] = "1.0e-6 garbled"
    path.write_text("\n".join(text) + "\n")
    assert column_linearity.main([str(path)]) == 1


def test_missing_column_fails(tmp_path):
    table = build_table()
    del table["v(pix2)"]
    path = tmp_path / "column_linearity.dat"
    write_table(path, table)
    assert column_linearity.main([str(path)]) == 1
