"""Model bench reads, parameters and comparison on cases with known answers."""

import numpy as np
import pytest

import model_bench
import waveforms

VDDD = 1.2


def write_table(path, reads, dark_rows_low=True):
    """A wrdata table with one VALID pulse per read (index, conv_b, WOUT - VREF)."""
    time = np.arange(0.0, 3e-6 + 3e-6 * len(reads), 5e-9)
    columns = {name: np.zeros_like(time) for name in model_bench.NEEDED}
    columns["v(phi1)"] = np.where((time % 1e-6) < 0.5e-6, VDDD, 0.0)
    columns["v(vref)"][:] = 1.6
    columns["v(vaps)"][:] = 1.47
    columns["v(wout)"][:] = 1.6
    for row in range(4):
        columns[f"v(xtile.rs{row})"][:] = 0.0 if dark_rows_low else 3.3
    for number, (index, second, value) in enumerate(reads):
        start = 3e-6 + 3e-6 * number
        pulse = (time >= start + 1.5e-6) & (time < start + 1.99e-6)
        columns["v(valid)"][pulse] = VDDD
        held = (time >= start + 1.4e-6) & (time < start + 2.5e-6)
        columns["v(wout)"][held] = 1.6 + value
        for bit in range(4):
            columns[f"v(index{bit})"][held] = VDDD * ((index >> bit) & 1)
        columns["v(conv_b)"][held] = VDDD * second
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
    return path


def test_transistor_reads_known_answers(tmp_path):
    print("reading VALID, INDEX and conv_b from a synthetic run")
    reads = [(4, 0, -0.0012), (4, 1, 0.0521), (5, 0, 0.0007), (5, 1, -0.0304)]
    found = model_bench.transistor_reads(model_bench.load_table(write_table(tmp_path / "t.dat", reads)))
    assert [(index, second) for index, second, _ in found] == [(4, 0), (4, 1), (5, 0), (5, 1)]
    assert np.allclose([value for _, _, value in found], [value for _, _, value in reads], atol=1e-6)


def test_dark_instant_needs_every_row_selected(tmp_path):
    print("refusing dark levels taken with a row deselected")
    model_bench.check_dark_instant(model_bench.load_table(write_table(tmp_path / "ok.dat", [(0, 0, 0.0)])))
    with pytest.raises(model_bench.BenchError, match="not selected"):
        model_bench.check_dark_instant(model_bench.load_table(write_table(tmp_path / "bad.dat", [(0, 0, 0.0)],
                                                                        dark_rows_low=False)))


def test_missing_and_garbled_waveforms_fail(tmp_path):
    print("failing on a missing or garbled waveform file")
    with pytest.raises(waveforms.WaveformError):
        model_bench.load_table(tmp_path / "none.dat")
    path = tmp_path / "garbled.dat"
    path.write_text("time v(valid)\n0 1\n1e-9 x\n")
    with pytest.raises(waveforms.WaveformError):
        model_bench.load_table(path)


def test_model_reads_and_bad_lines():
    print("parsing the model's read lines")
    text = "progress\nread index=7 conv_b=0 wout_v=-0.0012000\nread index=7 conv_b=1 wout_v=0.0500000\n"
    assert model_bench.model_reads(text) == [(7, 0, -0.0012), (7, 1, 0.05)]
    with pytest.raises(model_bench.BenchError, match="unreadable"):
        model_bench.model_reads("read index=7 conv_b=2 wout_v=0.1\n")
    with pytest.raises(model_bench.BenchError, match="nan"):
        model_bench.model_reads("read index=7 conv_b=1 wout_v=nan\n")


def test_pair_up_needs_each_pattern_once_as_a_and_b():
    print("pairing conversion A and B of each pattern")
    reads = [(8, 0, 0.001), (8, 1, 0.02), (9, 0, -0.002), (9, 1, 0.03)]
    assert model_bench.pair_up(reads, [8, 9]) == {8: (0.001, 0.02), 9: (-0.002, 0.03)}
    with pytest.raises(model_bench.BenchError, match="exactly once"):
        model_bench.pair_up(reads[:3], [8, 9])
    with pytest.raises(model_bench.BenchError, match="exactly once"):
        model_bench.pair_up(reads + [(9, 1, 0.03)], [8, 9])
    with pytest.raises(model_bench.BenchError, match="outside the group"):
        model_bench.pair_up(reads + [(10, 0, 0.0)], [8, 9])


@pytest.mark.parametrize("order", [1, -1])
def test_compare_takes_the_worst_in_either_order(order):
    print("picking the worst error with the large one first and last")
    transistor = {0: (-0.020, -0.610), 1: (0.001, -0.300)}
    model = {0: (-0.0205, -0.6110), 1: (0.0010, -0.3035)}
    keys = sorted(transistor)[::order]
    rows, worst = model_bench.compare({k: transistor[k] for k in keys}, {k: model[k] for k in keys})
    assert worst == pytest.approx(0.0035, abs=1e-9)
    assert len(rows) == 6
    by_name = {(index, name): error for index, name, _, _, error in rows}
    assert by_name[(0, "b_minus_a")] == pytest.approx(-0.0005, abs=1e-9)
    assert by_name[(1, "b")] == pytest.approx(-0.0035, abs=1e-9)


def test_compare_refuses_a_value_that_is_not_a_number():
    print("failing on a read that is not a number, wherever it stands")
    for index in (0, 1):
        transistor = {0: (-0.020, -0.610), 1: (0.001, -0.300)}
        transistor[index] = (float("nan"), transistor[index][1])
        with pytest.raises(model_bench.BenchError, match="not a number"):
            model_bench.compare(transistor, {0: (-0.02, -0.61), 1: (0.001, -0.3)})


def test_ratio_from_gain_inverts_the_finite_gain():
    print("taking the capacitor ratio out of a stage gain")
    for ratio, a0 in ((0.25, 1000.0), (0.0625, 7000.0)):
        gain = ratio / (1 + (1 + 4 * ratio) / a0)
        assert model_bench.ratio_from_gain(gain, a0) == pytest.approx(ratio, rel=1e-12)
    assert model_bench.ratio_from_gain(0.25, 1e12) == pytest.approx(0.25, rel=1e-9)


def column_figures(offset, injections, gains, plates=2.5):
    figures = {}
    for k, (units, step) in enumerate(((4, 0), (4, 1), (16, 0), (16, 1))):
        moved = plates * step
        figures[f"column_reset_v_{k}"] = offset
        figures[f"column_hold_v_{k}"] = offset + injections[units] - gains[units] * moved
        figures[f"column_plates_v_{k}"] = moved
    return figures


def test_column_parameters_known_answers():
    print("recovering the column stage's offset, injection and gain")
    figures = column_figures(-0.00013, {4: -0.0005, 16: -0.0001}, {4: 0.2498, 16: 0.0625})
    parameters = model_bench.column_parameters(figures)
    assert parameters["offset_column_v"] == pytest.approx(-0.00013)
    assert parameters["injection_column_4_v"] == pytest.approx(-0.0005)
    assert parameters["injection_column_16_v"] == pytest.approx(-0.0001)
    assert parameters["gain_column_4"] == pytest.approx(0.2498)
    assert parameters["gain_column_16"] == pytest.approx(0.0625)


def test_column_parameters_fail_without_a_step_or_a_figure():
    print("failing on a column run without a plate step or a figure")
    figures = column_figures(0.0, {4: 0.0, 16: 0.0}, {4: 0.25, 16: 0.0625}, plates=0.0)
    with pytest.raises(model_bench.BenchError, match="plates"):
        model_bench.column_parameters(figures)
    figures = column_figures(0.0, {4: 0.0, 16: 0.0}, {4: 0.25, 16: 0.0625})
    del figures["column_hold_v_3"]
    with pytest.raises(model_bench.BenchError, match="column_hold_v_3"):
        model_bench.column_parameters(figures)


def test_summing_parameters_known_answers():
    print("recovering the summing stage's offset, injection and gain")
    figures = {}
    for k, (units, inputs) in enumerate(((16, 0.0), (16, -1.2), (64, 0.0), (64, -1.2))):
        gain = {16: 0.2500, 64: 0.0626}[units]
        injection = {16: -0.00002, 64: -0.000005}[units]
        figures[f"summing_reset_v_{k}"] = 0.0002
        figures[f"summing_hold_v_{k}"] = 0.0002 + injection + gain * inputs
        figures[f"summing_inputs_v_{k}"] = inputs
    parameters = model_bench.summing_parameters(figures)
    assert parameters["gain_summing_16"] == pytest.approx(0.25)
    assert parameters["gain_summing_64"] == pytest.approx(0.0626)
    assert parameters["injection_summing_16_v"] == pytest.approx(-0.00002)
    assert parameters["offset_summing_v"] == pytest.approx(0.0002)


# Reset tables with known slopes: plates on their followers at Vint = drain - 0.84, and held
# plates lower by SLOPES[table] * (drain - 1.4)
SLOPES = {"reset_vint_v": 0.0, "reset_vint_held_rows4_v": 0.001, "reset_vint_held_rows3_v": 0.002,
          "reset_vint_held_rows2_v": 0.004, "reset_vint_held_rows1_v": 0.010}


def reset_figures():
    return {f"{name}_{k}": level - 0.84 - slope * (level - 1.4)
            for name, slope in SLOPES.items() for k, level in enumerate(model_bench.RESET_LEVELS)}


def test_reset_table_known_answers():
    print("reading the five reset transfer tables of the pixel run")
    tables = model_bench.reset_table(reset_figures())
    assert sorted(tables) == sorted(SLOPES)
    assert tables["reset_vint_v"][0] == pytest.approx(0.56)
    assert tables["reset_vint_held_rows3_v"][6] == pytest.approx(2.3 - 0.84 - 0.002 * 0.9)
    assert tables["reset_vint_held_rows2_v"][6] == pytest.approx(2.3 - 0.84 - 0.004 * 0.9)
    assert tables["reset_vint_held_rows1_v"][6] == pytest.approx(2.3 - 0.84 - 0.010 * 0.9)


@pytest.mark.parametrize("name", model_bench.RESET_TABLES)
def test_reset_table_must_rise_and_be_complete(name):
    print(f"failing on a garbled or missing point of {name}")
    figures = reset_figures()
    figures[f"{name}_3"] = 0.0
    with pytest.raises(model_bench.BenchError, match=f"{name} does not rise"):
        model_bench.reset_table(figures)
    figures = reset_figures()
    del figures[f"{name}_7"]
    with pytest.raises(model_bench.BenchError, match=f"{name}_7"):
        model_bench.reset_table(figures)


def ideal_parameters():
    """Parameters of ideal stages at the highest gain, with the reset tables of reset_figures."""
    column = {"offset_column_v": 0.0, "injection_column_4_v": 0.0, "injection_column_16_v": 0.0,
              "gain_column_4": 0.25, "gain_column_16": 0.0625}
    summing = {"offset_summing_v": 0.0, "injection_summing_16_v": 0.0, "injection_summing_64_v": 0.0,
               "gain_summing_16": 0.25, "gain_summing_64": 0.0625}
    ota = {"a0_column": 1e12, "a0_summing": 1e12}
    return model_bench.model_parameters(model_bench.reset_table(reset_figures()), column, summing, ota)


def test_model_takes_the_table_of_the_rows_reset_at_once(tmp_path):
    print("running the model on patterns 0 to 4 in test mode with known reset tables")
    levels = {"vref": 1.6, "vaps": 1.48, "vrst": 2.3, "vtest": 1.6}
    pairs = model_bench.pair_up(model_bench.run_model(str(tmp_path), ideal_parameters(), levels, range(5)),
                                list(range(5)))

    # Conversion A reads every pixel reset to VRST on its follower (Vint = 1.46 V). In B, LL and
    # index 1 reset four rows at once, indices 2 and 3 two rows, index 4 one row.
    expected = {0: (-0.02, -0.72 - 0.2 * 0.001), 1: (0.0, -0.35 + 0.35 * 0.001),
                2: (0.0, -0.35 + 0.35 * 0.004), 3: (0.0, -0.35 + 0.35 * 0.004),
                4: (0.0, -0.0875 * (1 - 0.010))}
    for index, (reset, signal) in expected.items():
        assert pairs[index][0] == pytest.approx(reset, abs=2e-6), f"conversion A of {index}"
        assert pairs[index][1] == pytest.approx(signal, abs=2e-6), f"conversion B of {index}"


def test_model_refuses_a_parameter_file_without_a_table(tmp_path):
    print("failing on a parameter file that lacks a point of the one-row table")
    parameters = ideal_parameters()
    del parameters["reset_vint_held_rows1_v_3"]
    levels = {"vref": 1.6, "vaps": 1.48, "vrst": 2.3, "vtest": 1.6}
    with pytest.raises(model_bench.BenchError, match="model run failed"):
        model_bench.run_model(str(tmp_path), parameters, levels, [0])
    assert "reset_vint_held_rows1_v_3 is missing" in (tmp_path / "model.log").read_text()


def test_parse_figures_reads_echo_lines():
    print("reading figures echoed by ngspice")
    text = "vaps_v = 1.47612\nnoise line\nmeas_x              =  7.984817e-01\nbad = nan?\n"
    figures = model_bench.parse_figures(text)
    assert figures["vaps_v"] == pytest.approx(1.47612)
    assert figures["meas_x"] == pytest.approx(0.7984817)
    assert "bad" not in figures


def test_cosim_points_at_a_lowercase_link_in_the_run_folder(tmp_path):
    line = '.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/Sequencer.vvp"] delay=0.3n\n'
    text = model_bench.link_cosim(str(tmp_path), "* level\n" + line)
    assert 'sim_args=["./sequencer.vvp"]' in text
    assert "$ROOT" not in text
    link = tmp_path / "sequencer.vvp"
    assert link.is_symlink()
    assert str(link.readlink()) == f"{model_bench.ROOT}/build/rtl/Sequencer.vvp"


def test_upper_levels_leave_no_absolute_cosim_path(tmp_path):
    (path,) = model_bench.upper_levels(str(tmp_path), ["control"])
    text = open(path).read()
    assert 'sim_args=["./sequencer.vvp"]' in text
    assert f"{model_bench.ROOT}/build/rtl" not in text
    assert (tmp_path / "sequencer.vvp").is_symlink()


def test_model_takes_the_three_row_table_for_a_loaded_pattern(tmp_path):
    print("running the model on a loaded pattern with three rows of weight +1 in test mode")
    levels = {"vref": 1.6, "vaps": 1.48, "vrst": 2.3, "vtest": 1.6}
    word = model_bench.patterns.masks((1, 1, 1, 0), (1, -1, 1, 0))
    reads = model_bench.run_model(str(tmp_path), ideal_parameters(), levels, [0], mode=2, word=word)
    ((reset, signal),) = model_bench.pair_up(reads, [0]).values()

    # A reads three rows of (+,-,+,0) at Vint = 1.46 V. In B the six +1 pixels hold VTEST and the
    # three -1 pixels VRST, each from the three-row table.
    plus = 1.6 - 0.84 - 0.002 * 0.2
    minus = 2.3 - 0.84 - 0.002 * 0.9
    assert reset == pytest.approx(3 * (1.46 - 1.48) / 16, abs=2e-6)
    assert signal == pytest.approx((6 * (plus - 1.48) - 3 * (minus - 1.48)) / 16, abs=2e-6)


def test_group_patterns_in_each_mode():
    print("choosing the indices read in each mode")
    assert model_bench.group_patterns(0, 0) == [0, 1, 2, 3]
    assert model_bench.group_patterns(1, 2) == [8, 9, 10, 11]
    assert model_bench.group_patterns(2, 3) == [0]


def pwl_points(text):
    fields = text.split()
    times = [float(field[:-1]) * 1e-9 if field.endswith("n") else float(field) for field in fields[0::2]]
    return times, fields[1::2]


def test_shift_waveforms_send_bit_15_first():
    print("shifting a pattern word in on SCK and SDI")
    word = 0x8001
    sck, sdi = model_bench.shift_waveforms(word)
    sck_times, sck_levels = pwl_points(sck)
    sdi_times, sdi_levels = pwl_points(sdi)
    assert sck_times == sorted(sck_times) and sdi_times == sorted(sdi_times)

    # Sixteen SCK rises, each a third of a bit after SDI takes its bit
    rises = [sck_times[k + 1] for k in range(len(sck_levels) - 1) if sck_levels[k] == "0"
             and sck_levels[k + 1] == "{vddd}"]
    assert len(rises) == 16
    period = model_bench.SHIFT_PERIOD
    for position, rise in enumerate(rises):
        bit = (word >> (15 - position)) & 1
        level_before = sdi_levels[max(k for k, time in enumerate(sdi_times) if time <= rise)]
        assert level_before == ("{vddd}" if bit else "0"), f"bit {15 - position}"
        assert rise == pytest.approx(model_bench.T_SHIFT + position * period + period / 3 + model_bench.SHIFT_EDGE)

    # SCK is idle and SDI low well before START at 1 us
    assert sck_levels[-1] == "0" and sdi_levels[-1] == "0"
    assert max(sck_times[-1], sdi_times[-1]) < 0.95e-6


def test_tile_deck_ties_sck_and_sdi_low_without_a_word(tmp_path, monkeypatch):
    print("writing the test-mode tile deck with and without a pattern word")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    sck, sdi = model_bench.shift_waveforms(0x7052)
    markers = {"T_DARK": "3.98e-06", "T_END": "9.02e-06", "SCK": sck, "SDI": sdi}
    path = model_bench.write_deck(str(tmp_path), "loaded", "tile_test.sp", dict(shift=1, mode0=0, mode1=1),
                                  markers)
    text = open(path).read()
    assert ".param shift=1" in text and ".param mode1=1" in text
    assert f"vsdi sdi_s vss pwl({sdi})" in text
    markers.update(SCK="0 0", SDI="0 0")
    text = open(model_bench.write_deck(str(tmp_path), "haar", "tile_test.sp", dict(shift=0, mode0=0, mode1=0),
                                       markers)).read()
    assert ".param shift=0" in text
    assert "\n.else\nrsck sck vss 1k\nrsdi sdi vss 1k\n.endif\n" in text


@pytest.mark.parametrize("arguments, message", [
    (["--mode", "2", "--group", "0"], "mode 2 takes a --pattern word"),
    (["--mode", "1", "--pattern", "7052", "--group", "0"], "mode 2 takes a --pattern word"),
    (["--group", "4"], "pattern group 4 is outside 0..3"),
])
def test_main_refuses_a_mode_without_its_pattern(tmp_path, monkeypatch, capsys, arguments, message):
    print(f"refusing {' '.join(arguments)}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert model_bench.main(arguments + ["--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("text", ["70G2", "17052", ""])
def test_main_refuses_a_garbled_pattern_word(tmp_path, text):
    print(f"refusing the pattern word '{text}'")
    with pytest.raises(SystemExit) as stopped:
        model_bench.main(["--mode", "2", "--pattern", text, "--folder", str(tmp_path)])
    assert stopped.value.code == 2


def write_corner(folder, group, temp=27):
    """A header and a netlist as signoff writes them for one pattern group of a corner."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* tt pattern_group={group}\n.temp {temp}\n.param vdd=3.3\n.param pattern_group={group}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* The cells of bench model\n.subckt ota inp inn out ib vdd vss\n.ends\n")
    return header, netlist


def use_corner(monkeypatch, header, netlist):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_characterisation_key_ignores_only_the_pattern_group(tmp_path, monkeypatch):
    print("keying the block runs on the corner, the cells and VAPS, not on the pattern group")
    use_corner(monkeypatch, *write_corner(tmp_path / "g0", 0))
    first = model_bench.characterisation_key(1.4817)
    use_corner(monkeypatch, *write_corner(tmp_path / "g3", 3))
    assert model_bench.characterisation_key(1.4817) == first
    assert model_bench.characterisation_key(1.4818) != first
    use_corner(monkeypatch, *write_corner(tmp_path / "hot", 0, temp=85))
    assert model_bench.characterisation_key(1.4817) != first


def test_shared_parameters_run_the_blocks_once(tmp_path, monkeypatch):
    print("running the block decks for the first group of a corner and reading them for the next")
    monkeypatch.setattr(model_bench, "BLOCK_STORE", str(tmp_path / "store"))
    calls = []

    def characterise(folder, vaps_set):
        calls.append(folder)
        for name in model_bench.BLOCK_DECKS:
            (tmp_path / folder / f"{name}.log").write_text(f"{name} run\n")
        return {"a0_column": 6818.25, "reset_points": 8, "gain_column_4": -0.2498360123456789}

    monkeypatch.setattr(model_bench, "characterise", characterise)
    folders = []
    for group in (0, 1):
        folder = tmp_path / f"group{group}"
        use_corner(monkeypatch, *write_corner(folder, group))
        folders.append(model_bench.shared_parameters(str(folder), 1.4817))
    assert len(calls) == 1
    assert folders[0] == folders[1]
    assert list(folders[1]) == ["a0_column", "reset_points", "gain_column_4"]
    assert folders[1]["gain_column_4"] == -0.2498360123456789
    assert (tmp_path / "group1" / "pixel.log").read_text() == "pixel run\n"


def test_failed_block_runs_are_not_shared(tmp_path, monkeypatch):
    print("running the blocks again in the next group when the first group's runs failed")
    monkeypatch.setattr(model_bench, "BLOCK_STORE", str(tmp_path / "store"))
    calls = []

    def characterise(folder, vaps_set):
        calls.append(folder)
        raise model_bench.BenchError("ngspice stopped on pixel with exit code 1")

    monkeypatch.setattr(model_bench, "characterise", characterise)
    for group in (0, 1):
        folder = tmp_path / f"group{group}"
        use_corner(monkeypatch, *write_corner(folder, group))
        with pytest.raises(model_bench.BenchError, match="ngspice stopped"):
            model_bench.shared_parameters(str(folder), 1.4817)
    assert len(calls) == 2
