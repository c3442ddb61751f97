"""LL noise budget on synthetic .noise results with known answers."""

import math

import numpy as np
import pytest

import noise_budget

# Sources of each configuration in uV at WOUT, as ngspice names them after onoise_total_
BASE = {
    "reset": {
        "n.xpix0_0.xm1.nsg13_hv_pmos_idid": 30.0,
        "n.xpix1_0.xm1.nsg13_hv_pmos_idid": 40.0,
        "d.xd0_0.d1_rs": 0.0,
        "rvrst_thermal": 2.0,
    },
    "sample": {
        "n.xpix0_0.xm2.nsg13_hv_nmos_idid": 20.0,
        "n.xcolumn0.xnet.xsr1.xm3.nsg13_hv_nmos_idid": 50.0,
        "n.xcolumn1.xota.xm1.nsg13_hv_nmos_idid": 60.0,
        "n.xcolumn1.xota.xm1.nsg13_hv_nmos_flicker": 11.0,
        "n.xbias.xm0.nsg13_hv_pmos_idid": 5.0,
        "rvref_thermal": 3.0,
    },
    "summing": {
        "n.xpix0_0.xm3.nsg13_hv_nmos_idid": 15.0,
        "n.xcolumn0.xota.xm2.nsg13_hv_nmos_idid": 70.0,
        "n.xsumming.xnet.xsr2.xm3.nsg13_hv_nmos_idid": 80.0,
        "n.xsumming.xnet.xcsa0.xm3.nsg13_hv_nmos_idid": 9.0,
        "n.xsumming.xota.xm1.nsg13_hv_nmos_idid": 90.0,
    },
    "hold": {
        "n.xsumming.xota.xm2.nsg13_hv_nmos_idid": 100.0,
        "n.xsumming.xnet.xcsb0.xm3.nsg13_hv_nmos_idid": 4.0,
    },
}


def write_raw(path, sources, total=None, device_sums=True):
    """ASCII raw file of an integrated .noise plot, with device sums beside their sources."""
    names, values = [], []
    for source, microvolts in sources.items():
        names.append(f"onoise_total_{source}")
        values.append(microvolts * 1e-6)
    if device_sums:
        # ngspice's own sums for OSDI devices are wrong, so make them large
        for source in sources:
            device = source.rsplit("_", 1)[0]
            if f"onoise_total_{device}" not in names:
                names.append(f"onoise_total_{device}")
                values.append(3704.0)
    names.append("onoise_total")
    values.append(math.sqrt(sum(v**2 for v in values[: len(sources)])) if total is None else total)
    names.append("inoise_total")
    values.append(1.0)
    lines = ["Title: * noise", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\tv({name})\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{values[0]:.15e}")
    lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_spectrum(path, top_share=0.001, counted_uv=100.0):
    """A flat spectrum to 1 GHz, then a floor that puts top_share of the power in the top decade."""
    frequency = np.logspace(3, 11, 161)
    band = (counted_uv * 1e-6) ** 2
    density = np.where(frequency <= 1e9, math.sqrt(band / 1e9), 0.0)
    top = frequency >= 1e10
    density[top] = math.sqrt(top_share * band / 9e10)
    np.savetxt(path, np.column_stack([frequency, density]))


def write_run(folder, sources=None, shares=None):
    sources = sources or BASE
    shares = shares or {}
    for name, found in sources.items():
        write_raw(folder / f"noise_{name}.raw", found)
        counted = math.sqrt(sum(v**2 for s, v in found.items() if not s.endswith("_id")))
        write_spectrum(folder / f"noise_{name}_spectrum.dat", shares.get(name, 0.001), counted)


def figures(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_terms_have_known_values(tmp_path, capsys):
    write_run(tmp_path)
    assert noise_budget.main([str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["term_reset_uv"] == pytest.approx(math.hypot(30, 40, 2), abs=0.01)
    assert found["term_follower_uv"] == pytest.approx(math.hypot(20, 15), abs=0.01)
    assert found["term_sr1_uv"] == pytest.approx(50, abs=0.01)
    assert found["term_column_ota_reset_uv"] == pytest.approx(math.hypot(60, 11), abs=0.01)
    assert found["term_column_ota_hold_uv"] == pytest.approx(70, abs=0.01)
    assert found["term_sr2_uv"] == pytest.approx(80, abs=0.01)
    assert found["term_summing_ota_reset_uv"] == pytest.approx(90, abs=0.01)
    assert found["term_summing_ota_hold_uv"] == pytest.approx(100, abs=0.01)
    assert found["term_bias_uv"] == pytest.approx(5, abs=0.01)
    assert found["term_other_uv"] == pytest.approx(math.hypot(3, 9, 4), abs=0.01)
    every = [30, 40, 2, 20, 50, 60, 11, 5, 3, 15, 70, 80, 9, 90, 100, 4]
    assert found["ll_noise_uv"] == pytest.approx(math.sqrt(sum(v**2 for v in every)), abs=0.01)


def test_doubled_source_doubles_its_term(tmp_path, capsys):
    sources = {name: dict(found) for name, found in BASE.items()}
    sources["hold"]["n.xsumming.xota.xm2.nsg13_hv_nmos_idid"] = 200.0
    write_run(tmp_path, sources)
    assert noise_budget.main([str(tmp_path)]) == 0
    assert figures(capsys)["term_summing_ota_hold_uv"] == pytest.approx(200, abs=0.01)


def test_same_amplifier_counts_in_each_configuration(tmp_path, capsys):
    sources = {name: dict(found) for name, found in BASE.items()}
    sources["summing"]["n.xcolumn0.xota.xm2.nsg13_hv_nmos_idid"] = 35.0
    sources["sample"]["n.xcolumn1.xota.xm1.nsg13_hv_nmos_idid"] = 120.0
    write_run(tmp_path, sources)
    assert noise_budget.main([str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["term_column_ota_hold_uv"] == pytest.approx(35, abs=0.01)
    assert found["term_column_ota_reset_uv"] == pytest.approx(math.hypot(120, 11), abs=0.01)


def test_photodiode_shot_noise_is_left_out(tmp_path, capsys):
    sources = {name: dict(found) for name, found in BASE.items()}
    sources["sample"]["d.xd2_3.d1_id"] = 500.0
    sources["reset"]["d.xd0_0.d1_id"] = 400.0
    write_run(tmp_path)
    assert noise_budget.main([str(tmp_path)]) == 0
    plain = figures(capsys)["ll_noise_uv"]
    write_run(tmp_path, sources)
    assert noise_budget.main([str(tmp_path)]) == 0
    assert figures(capsys)["ll_noise_uv"] == pytest.approx(plain, abs=0.01)


def test_negative_source_fails(tmp_path):
    sources = {name: dict(found) for name, found in BASE.items()}
    sources["sample"]["rvref_thermal"] = -3.0
    write_run(tmp_path, sources)
    assert noise_budget.main([str(tmp_path)]) == 1


def test_undefined_source_fails(tmp_path):
    sources = {name: dict(found) for name, found in BASE.items()}
    sources["summing"]["n.xsumming.xnet.xsr2.xm3.nsg13_hv_nmos_idid"] = float("nan")
    write_run(tmp_path, sources)
    assert noise_budget.main([str(tmp_path)]) == 1


def test_silent_closed_switch_fails(tmp_path):
    sources = {name: dict(found) for name, found in BASE.items()}
    sources["hold"]["n.xsumming.xnet.xcsb0.xm3.nsg13_hv_nmos_idid"] = 0.0
    write_run(tmp_path, sources)
    assert noise_budget.main([str(tmp_path)]) == 1


def test_band_that_ends_too_early_fails(tmp_path):
    write_run(tmp_path, shares={"summing": 0.2})
    assert noise_budget.main([str(tmp_path)]) == 1


def test_missing_configuration_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise_hold.raw").unlink()
    assert noise_budget.main([str(tmp_path)]) == 1


def test_garbled_raw_file_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "noise_sample.raw"
    text = path.read_text().splitlines()
    text[-2] = "\tgarbled"
    path.write_text("\n".join(text) + "\n")
    assert noise_budget.main([str(tmp_path)]) == 1


def test_raw_file_without_sources_fails(tmp_path):
    write_run(tmp_path)
    write_raw(tmp_path / "noise_reset.raw", {}, total=1e-4, device_sums=False)
    assert noise_budget.main([str(tmp_path)]) == 1
