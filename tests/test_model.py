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


SUPPLIES = [1.62, 1.8, 1.98]


def sweep_text(codes=None, supplies=SUPPLIES, value="1.124100000", tail="checks 12\nfailures 0\n"):
    # Write a model bench output with two points a sweep at every code and supply of the comparison
    codes = codes or {0: 17, 1: 13}
    lines = []
    for cool, (low, step) in ((0, (0.0, 5.0)), (1, (-40.0, 5.0))):
        lines.append(f"code {cool} {codes[cool]}")
        for supply in supplies:
            for label, code in [("fixed", code) for code in model.COMPARE_CODES] + [("trimmed", codes[cool])]:
                lines.append(f"sweep {label} {cool} {code} {supply:.4f} {low:.4f} 1.124000000")
                lines.append(f"sweep {label} {cool} {code} {supply:.4f} {low + step:.4f} {value}")
    lines += ["noise 1.0e-05", "noise -2.0e-05"]
    return "\n".join(lines) + "\n" + tail


def read_text(tmp_path, text, supplies=SUPPLIES):
    path = tmp_path / "model_sweeps.txt"
    path.write_text(text)
    return model.read_sweeps(path, supplies)


def test_sweeps_read(tmp_path):
    sweeps, codes, noise, counts = read_text(tmp_path, sweep_text())
    assert codes == {0: 17, 1: 13}
    assert len(sweeps) == 2 * 3 * 4
    assert sweeps[("trimmed", 1, 13, 1.98)] == [(-40.0, 1.124), (-35.0, 1.1241)]
    assert sweeps[("fixed", 0, 31, 1.62)] == [(0.0, 1.124), (5.0, 1.1241)]
    assert list(noise) == [1e-5, -2e-5]
    assert counts == {"checks": 12, "failures": 0}


def test_trimmed_code_on_a_fixed_code_runs_once(tmp_path):
    sweeps, *_ = read_text(tmp_path, sweep_text(codes={0: 16, 1: 31}))
    assert len(sweeps) == 2 * 3 * 4
    assert len(model.circuit_cases(sweeps)) == 2 * 3 * 3


@pytest.mark.parametrize("text, message", [
    (sweep_text(tail="checks 12\n"), "did not finish"),
    (sweep_text(value="nan"), "not finite"),
    (sweep_text().replace("noise -2.0e-05", "noise -2.0e-05 extra"), "not understood"),
    (sweep_text().replace("sweep fixed 0 0 1.6200", "sweep fixed 0 0 1.6300"), "differ from the comparison"),
    (sweep_text(supplies=SUPPLIES[:2]), "differ from the comparison"),
    ("\n".join(line for line in sweep_text().splitlines() if not line.startswith("sweep fixed 1 31")) + "\n",
     "differ from the comparison"),
])
def test_bad_sweeps_fail(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_text(tmp_path, text)


@pytest.mark.parametrize("vdd, expected", [
    (1.62, [1.62, 1.8, 1.98]),
    (1.98, [1.98, 1.8, 1.62]),
    (1.8, [1.8, 1.62, 1.98]),
    (1.7, [1.7, 1.62, 1.8, 1.98]),
])
def test_blocks_step_the_supply_outward_from_the_corner(vdd, expected):
    assert model.block_supplies(vdd) == expected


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
    parameters.diode({(1.8, model.MID_CODE): table, (1.98, model.MID_CODE): supply})
    assert parameters.ln_ratio == pytest.approx(math.log(19 / 3), abs=1e-6)
    assert parameters.values["ratio"] == pytest.approx(model.diode_logarithm(table)[0], abs=1e-9)


def test_diode_supply_slope_has_its_sign():
    table = diode_table(np.full(len(model.TEMPERATURES), math.log(10)))
    split = {(supply, model.MID_CODE): dict(table, **{"v(vd2)": table["v(vd2)"] - 2e-4 * (supply - 1.62)})
             for supply in SUPPLIES}
    parameters = model.Parameters(1.62, {})
    parameters.diode(split)
    assert parameters.values["diode_supply"] == pytest.approx([-2e-4], rel=1e-6)


def test_diode_supply_needs_two_supplies():
    table = diode_table(np.full(len(model.TEMPERATURES), math.log(10)))
    with pytest.raises(MeasureError, match="one supply"):
        model.Parameters(1.8, {}).diode({(1.8, model.MID_CODE): table})


# Block fits with known answers

WIDTHS = {"pair": (66.7, 78.75, 2.37), "first": 4.0, "second": 24.0}
PAIR_LAW = {"pair_slope": [1.16, -0.03, 0.0, 0.0], "pair_current": [-17.4, 0.4, 0.0, 0.0],
            "trim_strength": [0.75, 0.02, 0.0, 0.0], "pair_supply": [-0.017, 0.005, 0.0, 0.0],
            "trim_supply": [0.06, -0.01, 0.0, 0.0]}
BIAS_LAW = {"bias": [math.log(2e-6), 0.6, 0.0, 0.0], "bias_supply": [0.008], "bias_drain": [-0.3, 0.1, 0.0, 0.0],
            "bias_drain_square": [0.5, 0.0, 0.0, 0.0]}


def known_split(vdd):
    # Build split tables from the model's own input-pair law at every code and supply
    known = model.Parameters(vdd, WIDTHS)
    known.values.update(PAIR_LAW, **BIAS_LAW, ratio=[math.log(10), 0.0, 0.0, 0.0],
                        width=list(WIDTHS["pair"]) + [WIDTHS["first"], WIDTHS["second"]])
    ut = model.thermal_voltage(model.TEMPERATURES)
    split = {}
    for supply in SUPPLIES:
        for code in model.SPLIT_CODES:
            ratio, current4 = known.input_pair(model.TEMPERATURES, supply, code)
            split[(supply, code)] = {"v(vd1)": 0.7 + ut * math.log(10), "v(vd2)": np.full(len(ut), 0.7),
                                     "i(vsense3)": ratio * current4, "i(vsense4)": current4,
                                     "i(vtail34)": current4 * (1 + ratio)}
    return known, split


def test_pair_and_bias_fits_recover_the_supply_terms():
    known, split = known_split(1.62)
    fitted = model.Parameters(1.62, WIDTHS)
    fitted.values["ratio"] = known.values["ratio"]
    fitted.pair(split)
    fitted.bias(split)
    t = model.scaled(model.TEMPERATURES)
    for name in ("pair_supply", "trim_supply", "trim_strength"):
        assert model.cubic(fitted.values[name], t) == pytest.approx(model.cubic(PAIR_LAW[name], t), abs=1e-4)
    assert fitted.values["bias_supply"][0] == pytest.approx(0.008, abs=1e-5)
    assert model.cubic(fitted.values["bias_drain"], t) == pytest.approx(model.cubic(BIAS_LAW["bias_drain"], t), abs=1e-3)


def test_pair_fit_that_misses_the_block_fails():
    known, split = known_split(1.62)
    split[(1.98, 0)]["i(vsense3)"] = split[(1.98, 0)]["i(vsense3)"] * 1.01
    fitted = model.Parameters(1.62, WIDTHS)
    fitted.values["ratio"] = known.values["ratio"]
    fitted.pair(split)
    with pytest.raises(MeasureError, match="pair split misses the block"):
        fitted.bias(split)


def mirror_tables(gain, level):
    tables = {}
    for supply in SUPPLIES:
        for code in model.MIRROR_CODES:
            for cool in (0, 1):
                current4 = np.full(len(model.TEMPERATURES), 0.4e-6 * (1 + code / 31) * (1 + supply - 1.8))
                ratio = gain[cool] + level * np.log(model.MICRO * current4)
                tables[(supply, code, cool)] = {"i(vx)": -ratio * current4, "i(vsense4)": current4}
    return tables


def test_mirror_fit_recovers_its_current_law():
    parameters = model.Parameters(1.8, WIDTHS)
    parameters.mirror(mirror_tables({0: 4.0, 1: 3.67}, 0.016))
    assert parameters.values["mirror_ambient"] == pytest.approx([4.0, 0, 0, 0], abs=1e-9)
    assert parameters.values["mirror_level_cooled"] == pytest.approx([0.016, 0, 0, 0], abs=1e-9)


def test_mirror_fit_that_misses_the_block_fails():
    tables = mirror_tables({0: 4.0, 1: 3.67}, 0.016)
    tables[(1.98, 31, 0)]["i(vx)"] = tables[(1.98, 31, 0)]["i(vx)"] * 1.01
    with pytest.raises(MeasureError, match="G mirror fit misses"):
        model.Parameters(1.8, WIDTHS).mirror(tables)


def test_output_fit_recovers_the_drain_term():
    # Build output tables from a known square law with M1's drain term
    parameters = model.Parameters(1.62, WIDTHS)
    t = model.scaled(model.TEMPERATURES)
    tables = {0: [], 1: []}
    for cool in (0, 1):
        for supply in SUPPLIES:
            for share in (0.2, 0.3, 0.4):
                tail = np.full(len(t), 8e-6) * (1 + 0.002 * (supply - 1.62))
                current2 = tail * share
                density1 = model.MICRO * (tail - current2) / WIDTHS["first"]
                density2 = model.MICRO * current2 / WIDTHS["second"]
                difference = (0.01 + 0.8 * (np.sqrt(density1) - np.sqrt(density2)) + 6e-4 * (1 + t) * (supply - 1.62)
                              - 1e-3 * (supply - 1.62) ** 2)
                tables[cool].append((supply, {"v(vref)": 0.7 + difference, "v(vd2)": np.full(len(t), 0.7),
                                              "i(vx)": current2, "i(vtail12)": tail}))
    parameters.output(tables)
    assert parameters.values["drain_ambient"] == pytest.approx([6e-4, 6e-4, 0, 0], abs=1e-7)
    assert parameters.values["drain_square_cooled"] == pytest.approx([-1e-3], abs=1e-7)
    assert parameters.values["tail_supply_ambient"] == pytest.approx([8e-6 * 0.002, 0, 0, 0], abs=1e-12)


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
