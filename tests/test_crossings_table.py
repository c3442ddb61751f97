"""Crossed-corner table on hand-written logs."""

import crossings_table

SETTLE_LOG = """command: signoff sim crossings/fourhaar_crossings.toml settle_column --corner ss_hot_low -j 1 --out runs/settle
tree: 3361af4 with 17 changed files
column_amp wire loads: 11
settle_column ss_hot_low c1_units=4: amp_early=0.77974, amp_final=0.77973, error_mv=0.0053
settle_column ss_hot_low c1_units=16: amp_early=1.3948, amp_final=1.3948, error_mv=0.002
row settling_column, met on the schematic: 0.0053 mV (at most 0.5) at ss_hot_low c1_units=4; 2 values from 0.002 to 0.0053
Not a sign-off. Schematic of bias_network, pixel, column_amp, transmission_gate; runs in runs/settle/spec
times: 23.147 s wall, 22.797 s user
exit: 0
"""

SETTLE_VALUES = """row,where,value,unit,netlist
settling_column,ss_hot_low c1_units=4,0.0053,mV,schematic
settling_column,ss_hot_low c1_units=16,0.002,mV,schematic
"""

FAILED_LOG = """command: signoff sim crossings/fourhaar_crossings.toml stability --corner ff_hot_low -j 1 --out runs/stability
tree: 3361af4 with 17 changed files
column_amp wire loads: 0
stability ff_hot_low: ngspice error: timestep too small
times: 40.100 s wall, 39.800 s user
exit: 1
"""

TIMED_OUT_LOG = """command: signoff sim crossings/fourhaar_crossings.toml drivers --corner ss_hot_low -j 1 --out runs/drivers
tree: d00b42f with 8 changed files
column_amp wire loads: 0
drivers ss_hot_low: ngspice had not finished after 5 minutes; see runs/drivers/spec/drivers/ss_hot_low/run.log
row sr2_lead, not measured: 1 of 1 runs gave no value: at ss_hot_low, ngspice had not finished after 5 minutes; see runs/drivers/spec/drivers/ss_hot_low/run.log
times: 301.180 s wall, 291.067 s user
exit: 1
"""

DRIVERS_LOG = """command: signoff sim crossings/fourhaar_crossings.toml drivers --corner tt_bcs -j 1 --out runs/drivers_bcs
tree: d6b9062 with 10 changed files
column_amp wire loads: 0
row sr2_lead, met on the schematic: 10.015 ns (at least 5) at tt_bcs
times: 291.130 s wall, 271.900 s user
exit: 0
"""


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def test_rows_and_figures_of_a_finished_run(tmp_path):
    log = write(tmp_path, "settle_column.ss_hot_low.log", SETTLE_LOG)
    write(tmp_path, "runs/settle/spec/values.csv", SETTLE_VALUES)
    results, runs = crossings_table.collect([log], str(tmp_path))
    assert results == [{
        "bench": "settle_column", "crossing": "ss_hot_low", "row": "settling_column",
        "figures": "0.0053 (c1_units=4), 0.002 (c1_units=16) mV", "limit": "at most 0.5",
        "result": "met on the schematic", "run": "settle_column.ss_hot_low"}]
    assert runs[0]["column_amp wire loads"] == "11"
    assert runs[0]["times"] == "23.147 s wall, 22.797 s user"


def test_failed_run_is_a_row(tmp_path):
    log = write(tmp_path, "stability.ff_hot_low.log", FAILED_LOG)
    results, _ = crossings_table.collect([log], str(tmp_path))
    assert len(results) == 1
    assert results[0]["crossing"] == "ff_hot_low"
    assert results[0]["result"] == "run failed: stability ff_hot_low: ngspice error: timestep too small"


def test_missing_log_fails(tmp_path, capsys):
    assert crossings_table.main([str(tmp_path / "startup.tt_wcs.log")]) == 1
    assert "no such log" in capsys.readouterr().err


def test_unfinished_log_fails(tmp_path, capsys):
    cut = SETTLE_LOG[:SETTLE_LOG.index("times:")]
    log = write(tmp_path, "settle_column.ss_hot_low.log", cut)
    assert crossings_table.main([log, "--root", str(tmp_path)]) == 1
    assert "no times, exit line" in capsys.readouterr().err


def test_garbled_exit_status_fails(tmp_path, capsys):
    log = write(tmp_path, "settle_column.ss_hot_low.log", SETTLE_LOG.replace("exit: 0", "exit: zero"))
    assert crossings_table.main([log, "--root", str(tmp_path)]) == 1
    assert "is not a number" in capsys.readouterr().err


def test_table_lists_every_run(tmp_path, capsys):
    logs = [write(tmp_path, "settle_column.ss_hot_low.log", SETTLE_LOG),
            write(tmp_path, "stability.ff_hot_low.log", FAILED_LOG)]
    write(tmp_path, "runs/settle/spec/values.csv", SETTLE_VALUES)
    assert crossings_table.main(logs + ["--root", str(tmp_path)]) == 0
    table = capsys.readouterr().out
    assert "settling_column" in table
    assert "run failed" in table
    assert table.count("3361af4 with 17 changed files") == 2


def test_unmeasured_row_keeps_its_reason_and_limit(tmp_path):
    logs = [write(tmp_path, "drivers.ss_hot_low.log", TIMED_OUT_LOG),
            write(tmp_path, "drivers.tt_bcs.log", DRIVERS_LOG)]
    results, _ = crossings_table.collect(logs, str(tmp_path))
    assert [entry["crossing"] for entry in results] == ["ss_hot_low", "tt_bcs"]
    assert results[0]["result"] == "not measured: ngspice had not finished after 5 minutes"
    assert results[0]["figures"] == ""
    assert results[0]["limit"] == "at least 5"
    assert results[1]["figures"] == "10.015 ns"
