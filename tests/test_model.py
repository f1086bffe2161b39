# Model bench tests without a simulator

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import blocks  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_core_sorts_into_blocks():
    core = blocks.read_core(CASES / "core_small.spice")
    names = {name: sorted(device.name for device in devices) for name, devices in core.items()}
    assert names["dummy"] == ["X0", "X2"]
    assert names["diode"] == ["X4", "X5", "X6", "X7"]
    assert names["split"] == ["X1", "X10", "X3", "X8", "X9"]
    assert names["mirror"] == ["X11", "X12"]
    assert names["output"] == ["X13", "X14", "X15", "X16"]


def test_core_widths():
    core = blocks.read_core(CASES / "core_small.spice")
    assert blocks.pair_widths(core) == (6.67, 8.75, 2.37)
    assert blocks.output_widths(core) == (2.0, 4.0)


def test_blocks_bring_out_the_ammeter_nets():
    core = blocks.read_core(CASES / "core_small.spice")
    split = blocks.split_block(core)
    assert "X8 cs34 vd1 drain3 cs34" in split
    assert "X1 tail34_return nbias cs34 vss" in split
    assert "X16 tail12_return nbias cs12 vss" in blocks.output_block(core)
    assert "X7 vss vss emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40" in blocks.diode_block(core)


def test_device_in_no_block_fails(tmp_path):
    text = (CASES / "core_small.spice").read_text().replace("X12 vdd d4 x vdd", "X12 vdd stray x vdd")
    path = tmp_path / "core.spice"
    path.write_text(text)
    with pytest.raises(MeasureError, match="fits no block"):
        blocks.read_core(path)


def test_missing_core_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(MeasureError, match="no subcircuit"):
        blocks.read_core(path)


def test_sweeps_read():
    sweeps, codes, noise, counts = model.read_sweeps(CASES / "model_sweeps_good.txt")
    assert codes == {0: 17, 1: 13}
    assert sweeps[("trimmed", 1, 13)] == [(-40.0, 1.124), (-35.0, 1.1241)]
    assert list(noise) == [1e-5, -2e-5]
    assert counts == {"checks": 12, "failures": 0}


@pytest.mark.parametrize("case, message", [
    ("model_sweeps_unfinished.txt", "did not finish"),
    ("model_sweeps_nan.txt", "not finite"),
    ("model_sweeps_garbled.txt", "not understood"),
])
def test_bad_sweeps_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        model.read_sweeps(CASES / case)


def test_inversion_and_pinch_invert():
    level = np.array([0.01, 0.3, 5.0, 40.0])
    assert np.allclose(model.inversion(model.pinch(level)), level)


def test_band_noise_of_white_record():
    step = 20e-6
    density = 1e-12
    samples = np.random.default_rng(3).normal(0, math.sqrt(density / (2 * step)), 50000)
    expected = math.sqrt(density * (10e3 - 10))
    assert model.band_noise(samples, step) == pytest.approx(expected, rel=0.05)


# Diode ratio

def diode_table(logarithm):
    temperature = model.TEMPERATURES
    kelvin = model.kelvin_ratio(temperature)
    ut = model.thermal_voltage(temperature)
    current = 0.5e-6 * kelvin
    vd2 = 1.17 * (1 - kelvin) + 0.55 * kelvin - 3.0 * ut * np.log(kelvin) + ut * np.log(kelvin)
    return {"temp-sweep": temperature, "v(vd1)": vd2 + ut * logarithm, "v(vd2)": vd2, "i(vsense2)": current}


def test_diode_ratio_of_known_block():
    table = diode_table(math.log(10) + 0.02 * model.scaled(model.TEMPERATURES))
    _, value = model.diode_logarithm(table)
    assert value == pytest.approx(math.log(10), abs=1e-6)


def test_model_bench_takes_the_same_diode_ratio():
    table = diode_table(np.full(len(model.TEMPERATURES), math.log(19 / 3)))
    supply = dict(table, **{"v(vd2)": table["v(vd2)"] + 1e-4})
    parameters = model.Parameters(1.8, {})
    parameters.diode({model.MID_CODE: table, "supply": supply})
    assert parameters.ln_ratio == pytest.approx(math.log(19 / 3), abs=1e-6)
    assert parameters.values["ratio"] == pytest.approx(model.diode_logarithm(table)[0], abs=1e-9)


def test_diode_ratio_of_nan_block_fails():
    table = diode_table(np.full(len(model.TEMPERATURES), math.log(10)))
    table["v(vd1)"][3] = np.nan
    with pytest.raises(MeasureError, match="ratio is nan"):
        model.diode_logarithm(table)


def test_diode_ratio_bench_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["diode_ratio"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_model_bench_refuses_unknown_mode(capsys):
    assert model.main(["diodes"]) == 2
    assert "usage" in capsys.readouterr().err
