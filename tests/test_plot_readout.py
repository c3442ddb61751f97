"""Readout plot."""

import plot_readout
from test_tile_readout import build_modes_table, build_table, write_table


def test_plot_is_written(tmp_path):
    table = tmp_path / "tile.dat"
    write_table(table, build_table({2: 0.001}))
    output = tmp_path / "readout.png"
    assert plot_readout.main([str(table), str(output)]) == 0
    assert output.stat().st_size > 1000


def test_missing_table_fails(tmp_path):
    assert plot_readout.main([str(tmp_path / "absent.dat"), str(tmp_path / "out.png")]) == 1


def test_modes_plot_is_written(tmp_path, capsys):
    table = tmp_path / "tile_modes.dat"
    write_table(table, build_modes_table({"walsh_07": -0.0025}))
    output = tmp_path / "walsh.png"
    assert plot_readout.main([str(table), str(output), "--modes"]) == 0
    assert output.stat().st_size > 1000
    assert "worst error 2.500 mV" in capsys.readouterr().out


def test_modes_plot_of_a_haar_table_fails(tmp_path):
    table = tmp_path / "tile.dat"
    write_table(table, build_table())
    assert plot_readout.main([str(table), str(tmp_path / "out.png"), "--modes"]) == 1
