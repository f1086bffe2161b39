# Bench figure tests on written run folders

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def settle_run(final):
    time = np.linspace(0, 2e-3, 401)
    return {"time": time, "ref": np.full(401, final)}


def step_response(time, start, initial, final, settle):
    tau = settle / math.log(abs(initial - final) / (1e-3 * abs(final)))
    return np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))


# Range step

AMBIENT, COOLED = 1.2200, 1.2060


def range_folder(folder, cooled_settle, ambient_settle, cool_edges=(150e-6, 300e-6)):
    write(folder, "range_ambient_final.txt", settle_run(AMBIENT))
    write(folder, "range_cooled_final.txt", settle_run(COOLED))
    time = np.linspace(0, 450e-6, 45001)
    rise, fall = cool_edges
    ref = np.where(time < fall, step_response(time, rise, AMBIENT, COOLED, cooled_settle),
                   step_response(time, fall, COOLED, AMBIENT, ambient_settle))
    cool = np.where((time > rise) & (time <= fall), 1.8, 0.0)
    write(folder, "range_step.txt", {"time": time, "ref": ref, "cool": cool})


@pytest.mark.parametrize("cooled_settle, ambient_settle", [(12e-6, 30e-6), (30e-6, 12e-6)])
def test_range_step_reports_worse_direction(tmp_path, capsys, cooled_settle, ambient_settle):
    range_folder(tmp_path, cooled_settle, ambient_settle)
    post.range_step(tmp_path)
    values = figures(capsys)
    assert values["settle_us"] == pytest.approx(30.0, abs=0.1)
    assert values["settle_cooled_us"] == pytest.approx(cooled_settle * 1e6, abs=0.1)
    assert values["settle_ambient_us"] == pytest.approx(ambient_settle * 1e6, abs=0.1)
    assert values["step_mv"] == pytest.approx(-14.0, abs=1e-3)


def test_range_step_without_edges_fails(tmp_path):
    range_folder(tmp_path, 12e-6, 12e-6, cool_edges=(500e-6, 600e-6))
    with pytest.raises(MeasureError, match="found 0 edges"):
        post.range_step(tmp_path)


def test_range_step_with_missing_run_fails(tmp_path):
    range_folder(tmp_path, 12e-6, 12e-6)
    (tmp_path / "range_cooled_final.txt").unlink()
    with pytest.raises(MeasureError, match="range_cooled_final.txt: file missing"):
        post.range_step(tmp_path)


# Supply steps

LOW_REF, HIGH_REF = 1.1700, 1.1720


def supply_folder(folder, up, down, start=1.1700, stop=300e-6):
    # Jump Vref at each supply edge to its new level plus a kick that decays exponentially
    time = np.linspace(0, stop, 30001)
    supply = np.interp(time, [0, 100e-6, 101e-6, 200e-6, 201e-6, stop], [1.62, 1.62, 1.98, 1.98, 1.62, 1.62])
    ref = np.full_like(time, start)
    for edge, level, (kick, tau) in ((100e-6, HIGH_REF, up), (200e-6, LOW_REF, down)):
        after = time > edge
        ref[after] = level + kick * np.exp(-(time[after] - edge) / tau)
    write(folder, "supply_step.txt", {"time": time, "ref": ref, "vdd": supply})


def settle_of(kick, tau, final):
    return tau * math.log(abs(kick) / (1e-3 * final)) * 1e6


@pytest.mark.parametrize("up, down", [
    ((0.020, 2e-6), (-0.008, 4e-6)),
    ((0.008, 4e-6), (-0.020, 2e-6)),
])
def test_supply_step_figures_in_both_orders(tmp_path, capsys, up, down):
    supply_folder(tmp_path, up, down)
    post.supply_step(tmp_path)
    values = figures(capsys)
    assert values["excursion_up_mv"] == pytest.approx(abs(up[0]) * 1e3, rel=0.01)
    assert values["excursion_down_mv"] == pytest.approx(abs(down[0]) * 1e3, rel=0.01)
    assert values["excursion_mv"] == pytest.approx(20.0, rel=0.01)
    assert values["settle_up_us"] == pytest.approx(settle_of(*up, HIGH_REF), abs=0.05)
    assert values["settle_down_us"] == pytest.approx(settle_of(*down, LOW_REF), abs=0.05)
    assert values["settle_us"] == pytest.approx(settle_of(0.008, 4e-6, 1.171), abs=0.05)


def test_supply_step_without_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="supply_step.txt: file missing"):
        post.supply_step(tmp_path)


def test_supply_step_without_supply_column_fails(tmp_path):
    supply_folder(tmp_path, (0.02, 2e-6), (-0.008, 4e-6))
    text = (tmp_path / "supply_step.txt").read_text().replace("vdd", "vsupply", 1)
    (tmp_path / "supply_step.txt").write_text(text)
    with pytest.raises(MeasureError, match="no column for vdd"):
        post.supply_step(tmp_path)


def test_supply_step_with_garbled_line_fails(tmp_path):
    supply_folder(tmp_path, (0.02, 2e-6), (-0.008, 4e-6))
    lines = (tmp_path / "supply_step.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "supply_step.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 501 is not numeric"):
        post.supply_step(tmp_path)


def test_supply_step_without_steps_fails(tmp_path):
    supply_folder(tmp_path, (0.02, 2e-6), (-0.008, 4e-6))
    data = measure.read_table(tmp_path / "supply_step.txt")
    data["vdd"] = np.full_like(data["vdd"], 1.62)
    write(tmp_path, "supply_step.txt", data)
    with pytest.raises(MeasureError, match="found 0 crossings"):
        post.supply_step(tmp_path)


def test_supply_step_still_drifting_window_fails(tmp_path):
    supply_folder(tmp_path, (0.02, 2e-6), (-0.008, 30e-6))
    with pytest.raises(MeasureError, match="after the step down: final value: still moves"):
        post.supply_step(tmp_path)


def test_supply_step_dead_start_fails(tmp_path):
    supply_folder(tmp_path, (0.02, 2e-6), (-0.008, 4e-6), start=0.41)
    with pytest.raises(MeasureError, match="did not start"):
        post.supply_step(tmp_path)


# Start-up

NREF = post.NREF
INJECT = post.INJECT


def startup_folder(folder, settle, bias=0.5e-6, inject=0.2e-9, final=1.22):
    run = settle_run(final)
    run[NREF] = np.full(401, bias)
    run[INJECT + "[id]"] = np.full(401, 0.1 * inject)
    run[INJECT + "[ibd]"] = np.full(401, -0.8 * inject)
    run[INJECT + "[igidl]"] = np.full(401, 0.1 * inject)
    write(folder, "startup_final.txt", run)
    time = np.linspace(0, 200e-6, 20001)
    ref = step_response(time, 0.0, 0.0, final, settle) if settle else np.zeros(20001)
    current = np.full(20001, bias if settle else 1e-12)
    write(folder, "startup.txt", {"time": time, "ref": ref, NREF: current})


def test_startup_figures(tmp_path, capsys):
    startup_folder(tmp_path, 24e-6)
    post.startup(tmp_path)
    values = figures(capsys)
    assert values["started"] == 1
    assert values["settle_us"] == pytest.approx(24.0, abs=0.1)
    assert values["residual_pct"] == pytest.approx(0.04, rel=1e-3)
    assert values["peak_mv"] == 0.0


def test_startup_peak_of_overshoot(tmp_path, capsys):
    startup_folder(tmp_path, 24e-6)
    window = measure.read_table(tmp_path / "startup.txt")
    time = window["time"]
    window["ref"] = window["ref"] + 0.06 * np.exp(-((time - 100e-6) / 3e-6) ** 2)
    write(tmp_path, "startup.txt", window)
    post.startup(tmp_path)
    assert figures(capsys)["peak_mv"] == pytest.approx(60.0, rel=0.02)


# Slow ramp

def slow_folder(folder, settle, final=1.22):
    write(folder, "startup_slow_final.txt", {**settle_run(final), NREF: np.full(401, 0.5e-6)})
    time = np.linspace(0, 600e-6, 12001)
    ref = step_response(time, 0.0, 0.0, final, settle)
    write(folder, "startup_slow.txt", {"time": time, "ref": ref, NREF: np.full(12001, 0.5e-6)})


def test_slow_ramp_figures(tmp_path, capsys):
    slow_folder(tmp_path, 130e-6)
    post.startup_slow(tmp_path)
    values = figures(capsys)
    assert values["started"] == 1
    assert values["settle_us"] == pytest.approx(130.0, abs=0.2)


def test_slow_ramp_without_record_fails(tmp_path):
    slow_folder(tmp_path, 130e-6)
    (tmp_path / "startup_slow.txt").unlink()
    with pytest.raises(MeasureError, match="startup_slow.txt: file missing"):
        post.startup_slow(tmp_path)


# Unaided operating point

def unaided_folder(folder, op_ref, op_bias, final=1.22, bias=0.5e-6):
    write(folder, "op_unaided_final.txt", {**settle_run(final), NREF: np.full(401, bias)})
    (folder / "op_unaided_op.txt").write_text(f"op_ref = {op_ref:.6e}\nop_bias = {op_bias:.6e}\n")


@pytest.mark.parametrize("op_ref, op_bias, live", [
    (1.2204, 0.503e-6, 1),
    (1.2215, 0.5e-6, 0),
    (1.22, 0.51e-6, 0),
    (0.41, 1e-12, 0),
])
def test_unaided_live_flag(tmp_path, capsys, op_ref, op_bias, live):
    unaided_folder(tmp_path, op_ref, op_bias)
    post.op_unaided(tmp_path)
    values = figures(capsys)
    assert values["live"] == live
    assert values["op_vref"] == pytest.approx(op_ref, abs=1e-6)
    assert values["settled_vref"] == pytest.approx(1.22, abs=1e-6)


def test_unaided_with_dead_power_up_fails(tmp_path):
    unaided_folder(tmp_path, 0.41, 1e-12, final=0.41, bias=1e-12)
    with pytest.raises(MeasureError, match="settles dead"):
        post.op_unaided(tmp_path)


def test_unaided_with_garbled_operating_point_fails(tmp_path):
    unaided_folder(tmp_path, 1.22, 0.5e-6)
    (tmp_path / "op_unaided_op.txt").write_text("op_ref = 1.22\nop_bias = none\n")
    with pytest.raises(MeasureError, match="'op_bias' has no number"):
        post.op_unaided(tmp_path)


def test_unaided_without_bias_value_fails(tmp_path):
    unaided_folder(tmp_path, 1.22, 0.5e-6)
    (tmp_path / "op_unaided_op.txt").write_text("op_ref = 1.22\n")
    with pytest.raises(MeasureError, match="no op_bias"):
        post.op_unaided(tmp_path)


def test_startup_dead_bias_reads_zero_and_fails(tmp_path, capsys):
    startup_folder(tmp_path, 0.0, bias=1e-12, final=0.4)
    with pytest.raises(MeasureError, match="no start-up"):
        post.startup(tmp_path)
    assert figures(capsys)["started"] == 0


def test_startup_still_drifting_fails(tmp_path):
    startup_folder(tmp_path, 24e-6)
    run = settle_run(1.22)
    run["ref"] = run["ref"] + 1e-3 * run["time"] / 2e-3
    run[NREF] = np.full(401, 0.5e-6)
    for part in ("id", "ibd", "igidl"):
        run[f"{INJECT}[{part}]"] = np.full(401, 0.0)
    write(tmp_path, "startup_final.txt", run)
    with pytest.raises(MeasureError, match="still moves"):
        post.startup(tmp_path)


# Supply rejection and operating-point check

def psrr_folder(folder, op_ref=1.22, stop=7, peak=None):
    write(folder, "psrr_settle.txt", settle_run(1.22))
    (folder / "psrr_op.txt").write_text(f"op_ref = {op_ref:.6e}\n")
    frequency = np.logspace(1, stop, 20 * (stop - 1) + 1)
    # A zero at 100 kHz and a pole at 1 MHz: 46 dB below the zero, 26 dB above the pole
    gain = 10 ** (-46 / 20) * (1 + 1j * frequency / 100e3) / (1 + 1j * frequency / 1e6)
    if peak is not None:
        # Put a resonance of gain 2 at the named frequency
        gain = gain + 2 / (1 + 2j * (frequency / peak - peak / frequency))
    lines = ["frequency        ref              ref"]
    lines += [f"{f: .8e} {g.real: .8e} {g.imag: .8e}" for f, g in zip(frequency, gain)]
    (folder / "psrr.txt").write_text("\n".join(lines) + "\n")


def test_psrr_at_1_khz_and_100_khz(tmp_path, capsys):
    psrr_folder(tmp_path)
    post.psrr(tmp_path)
    values = figures(capsys)
    assert values["psrr_1k_db"] == pytest.approx(46.0, abs=0.01)
    assert values["psrr_100k_db"] == pytest.approx(46.0 - 20 * math.log10(math.sqrt(2 / 1.01)), abs=0.05)
    assert values["psrr_min_db"] == pytest.approx(26.0, abs=0.1)
    assert values["psrr_min_khz"] == pytest.approx(10e3, rel=1e-6)


@pytest.mark.parametrize("peak", [2e3, 3e6])
def test_psrr_least_rejection_finds_a_peak(tmp_path, capsys, peak):
    psrr_folder(tmp_path, peak=peak)
    post.psrr(tmp_path)
    values = figures(capsys)
    assert values["psrr_min_db"] == pytest.approx(-20 * math.log10(2), abs=0.3)
    assert values["psrr_min_khz"] == pytest.approx(peak / 1e3, rel=0.13)


def test_psrr_short_sweep_fails(tmp_path):
    psrr_folder(tmp_path, stop=5)
    with pytest.raises(MeasureError, match="not 10 to 1e\\+07 Hz"):
        post.psrr(tmp_path)


def test_least_rejection_picks_the_larger_gain_in_either_order():
    frequency = np.array([10.0, 100.0, 1e3])
    assert measure.least_rejection(frequency, np.array([0.01, 0.1, 0.001]))[1] == 100.0
    assert measure.least_rejection(frequency, np.array([0.001, 0.01, 0.1]))[1] == 1e3
    assert measure.least_rejection(frequency, np.array([0.1, 0.01, 0.001]))[1] == 10.0


def test_least_rejection_refuses_nan():
    with pytest.raises(MeasureError, match="nan"):
        measure.least_rejection(np.array([10.0, 100.0]), np.array([0.01, np.nan]))


def test_psrr_with_wrong_operating_point_fails(tmp_path):
    psrr_folder(tmp_path, op_ref=1.2205)
    with pytest.raises(MeasureError, match="differs from the settled transient by 0.500 mV"):
        post.psrr(tmp_path)


# Operating point and saturation margins

def op_folder(folder, tail34_vdsat=0.16):
    time = np.linspace(0, 1e-3, 201)
    columns = {
        "time": time,
        "ref": np.full(201, 1.17),
        "vsense#branch": np.full(201, 30e-6),
        "xdut.xcore.vd1": np.full(201, 0.617),
        "xdut.xcore.vd2": np.full(201, 0.545),
        "xdut.xcore.cs34": np.full(201, 0.2118),
        "xdut.xcore.cs12": np.full(201, 0.2276),
        "xdut.x": np.full(201, 0.8512),
        "xdut.d4": np.full(201, 0.8524),
        post.M2_VDSAT: np.full(201, 0.2432),
        post.TAIL12_VDSAT: np.full(201, 0.1601),
        post.TAIL34_VDSAT: np.full(201, tail34_vdsat),
    }
    write(folder, "op.txt", columns)


def test_op_margins(tmp_path, capsys):
    op_folder(tmp_path)
    post.op(tmp_path)
    values = figures(capsys)
    assert values["vds2_margin"] == pytest.approx(0.8512 - 0.2276 - 0.2432, abs=1e-4)
    assert values["tail12_margin"] == pytest.approx(0.0675, abs=1e-4)
    assert values["tail34_margin"] == pytest.approx(0.0518, abs=1e-4)
    assert values["idd_ua"] == pytest.approx(30.0, abs=1e-3)


def test_op_without_tail_replica_fails(tmp_path):
    op_folder(tmp_path)
    text = (tmp_path / "op.txt").read_text().replace(post.TAIL34_VDSAT, "vdsat_missing")
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises(MeasureError, match="no column for"):
        post.op(tmp_path)


def test_op_with_dead_replica_fails(tmp_path):
    op_folder(tmp_path, tail34_vdsat=0.0)
    with pytest.raises(MeasureError, match="not positive"):
        post.op(tmp_path)
