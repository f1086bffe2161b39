# Bench measurement tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# wrdata tables

def test_table_real_columns():
    table = measure.read_table(CASES / "sweep_real.txt", ["temp-sweep", "v(vref)"])
    assert table["temp-sweep"].tolist() == [-40.0, -20.0, 0.0]
    assert table["v(xdut.xcore.vd2)"][1] == pytest.approx(0.75)


def test_table_complex_columns_join():
    table = measure.read_table(CASES / "ac_complex.txt", ["frequency", "zo", "ac1.zc"])
    assert table["zo"][0] == pytest.approx(500.0 - 4.75217772e-03j)
    assert table["ac1.zc"][1] == pytest.approx(992.20389 - 62.0399258j)
    assert not np.iscomplexobj(table["frequency"])


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "file missing"),
    ("empty.txt", "file empty"),
    ("sweep_no_header.txt", "no header"),
    ("sweep_short_row.txt", "line 3 has 2 columns"),
    ("sweep_garbled.txt", "line 3 is not numeric"),
    ("sweep_nan.txt", "nan or inf"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_table(CASES / name)


def test_table_without_requested_column_fails():
    with pytest.raises(MeasureError, match=r"no column for v\(vd1\)"):
        measure.read_table(CASES / "sweep_real.txt", ["v(vd1)"])


# Slope and box

TEMPERATURE = np.arange(-40.0, 85.01, 0.5)


@pytest.mark.parametrize("slope", [40e-6, -40e-6])
def test_slope_sign_and_size(slope):
    value = 1.2 + slope * (TEMPERATURE + 20)
    assert measure.worst_slope(TEMPERATURE, value, -22, -18) * 1e6 == pytest.approx(slope * 1e6, abs=0.01)
    assert measure.chord_slope(TEMPERATURE, value, 38, 42) * 1e6 == pytest.approx(slope * 1e6, abs=0.01)


@pytest.mark.parametrize("first, second, expected", [
    (30e-6, -50e-6, -50e-6),
    (-50e-6, 30e-6, -50e-6),
    (50e-6, -30e-6, 50e-6),
    (-30e-6, 50e-6, 50e-6),
])
def test_slope_picks_largest_magnitude_in_either_order(first, second, expected):
    value = np.where(TEMPERATURE < -20, first * (TEMPERATURE + 20), second * (TEMPERATURE + 20))
    assert measure.worst_slope(TEMPERATURE, value, -22, -18) == pytest.approx(expected)


def test_slope_ignores_points_outside_window():
    value = 1.2 + 10e-6 * TEMPERATURE
    value[TEMPERATURE > -17.9] += 1e-3 * (TEMPERATURE[TEMPERATURE > -17.9] + 17.9)
    assert measure.worst_slope(TEMPERATURE, value, -22, -18) == pytest.approx(10e-6)


def test_box_of_parabola():
    # Vertex at 40 C, 8 mV down at -40 C, 2 mV at 0 C and 2.53125 mV at 85 C
    value = 1.2 - 1.25e-6 * (TEMPERATURE - 40) ** 2
    assert measure.box(TEMPERATURE, value, 0, 85) * 1e3 == pytest.approx(2.53125, rel=1e-6)
    assert measure.box(TEMPERATURE, value, -40, 0) * 1e3 == pytest.approx(6.0, rel=1e-6)


def test_window_not_covered_fails():
    with pytest.raises(MeasureError, match="does not cover"):
        measure.box(TEMPERATURE[TEMPERATURE > -30], np.zeros(np.sum(TEMPERATURE > -30)), -40, 0)


def test_unsorted_sweep_fails():
    with pytest.raises(MeasureError, match="not increasing"):
        measure.worst_slope(TEMPERATURE[::-1], TEMPERATURE, -22, -18)


# Settling

def exponential(start, initial, final, settle=12e-6, stop=200e-6):
    # Choose the time constant so that the 0.1% band is entered exactly settle after start
    tau = settle / math.log(abs(initial - final) / (1e-3 * abs(final)))
    time = np.concatenate([np.linspace(0, start, 50, endpoint=False), np.linspace(start, stop, 20001)])
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("initial, final", [(0.0, 1.2), (1.25, 1.2), (1.2, 1.188), (1.188, 1.2)])
def test_settle_of_exponential_reads_12_us(initial, final):
    time, value = exponential(30e-6, initial, final)
    settle = measure.settle_time(time, value, final, 1e-3, 30e-6)
    assert settle * 1e6 == pytest.approx(12.0, abs=0.05)


def test_settle_counts_last_exit_of_band():
    time = np.linspace(0, 100e-6, 10001)
    value = 1.2 * (1 + 0.01 * np.exp(-time / 8e-6) * np.cos(2 * np.pi * time / 4e-6))
    settle = measure.settle_time(time, value, 1.2, 1e-3, 0.0)
    envelope = 8e-6 * math.log(10)
    assert envelope - 2e-6 < settle <= envelope


def test_settle_already_inside_band_is_zero():
    time = np.linspace(0, 100e-6, 101)
    assert measure.settle_time(time, np.full(101, 1.2), 1.2, 1e-3, 50e-6) == 0.0


def test_settle_never_reached_fails():
    time, value = exponential(30e-6, 0.0, 1.2, stop=40e-6)
    with pytest.raises(MeasureError, match="at the end of the run"):
        measure.settle_time(time, value, 1.2, 1e-3, 30e-6)


def test_settle_start_outside_run_fails():
    time, value = exponential(30e-6, 0.0, 1.2)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.settle_time(time, value, 1.2, 1e-3, 300e-6)


@pytest.mark.parametrize("figures, expected", [
    ({"settle_up_us": 12.0, "settle_down_us": 30.0}, ("settle_down_us", 30.0)),
    ({"settle_down_us": 30.0, "settle_up_us": 12.0}, ("settle_down_us", 30.0)),
    ({"settle_up_us": 30.0, "settle_down_us": 12.0}, ("settle_up_us", 30.0)),
    ({"settle_down_us": 12.0, "settle_up_us": 30.0}, ("settle_up_us", 30.0)),
])
def test_worse_direction_in_either_order(figures, expected):
    assert measure.worst_of(figures) == expected


def test_final_value_refuses_drift():
    time = np.linspace(0, 1e-3, 1001)
    value = 1.2 + 1e-3 * time / 1e-3
    with pytest.raises(MeasureError, match="still moves"):
        measure.final_value(time, value, 0.8e-3, 10e-6)


def test_final_value_and_mean_of_settled_tail():
    time = np.linspace(0, 1e-3, 1001)
    value = 1.2 + 1e-3 * np.exp(-time / 20e-6)
    assert measure.final_value(time, value, 0.8e-3, 10e-6) == pytest.approx(1.2, abs=1e-9)
    assert measure.window_mean(time, np.where(time < 0.5e-3, 0.0, 2.0), 0.5e-3, 1e-3) == pytest.approx(2.0)


# Supply steps

def supply_record(rise=100e-6, fall=200e-6, stop=300e-6, low=1.62, high=1.98):
    time = np.linspace(0, stop, 30001)
    supply = np.interp(time, [0, rise, rise + 1e-6, fall, fall + 1e-6, stop], [low, low, high, high, low, low])
    return time, supply


@pytest.mark.parametrize("rise, fall", [(100e-6, 200e-6), (150e-6, 250e-6)])
def test_step_edges_at_the_start_of_each_ramp(rise, fall):
    time, supply = supply_record(rise, fall)
    up, down = measure.step_edges(time, supply, 1.62, 1.98, 1e-4)
    assert up == pytest.approx(rise, abs=1e-12)
    assert down == pytest.approx(fall, abs=1e-12)


def test_step_edges_refuse_a_flat_supply():
    time = np.linspace(0, 300e-6, 301)
    with pytest.raises(MeasureError, match="found 0 crossings"):
        measure.step_edges(time, np.full(301, 1.62), 1.62, 1.98, 1e-4)


def test_step_edges_refuse_a_step_down_first():
    time, supply = supply_record()
    with pytest.raises(MeasureError, match="start above it"):
        measure.step_edges(time, 3.6 - supply, 1.62, 1.98, 1e-4)


def test_step_edges_refuse_wrong_levels():
    time, supply = supply_record(high=1.95)
    with pytest.raises(MeasureError, match="never settles at 1.98"):
        measure.step_edges(time, supply, 1.62, 1.98, 1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_of_either_sign_from_start_on(sign):
    time = np.linspace(0, 100e-6, 10001)
    value = 1.17 + np.where(time < 20e-6, 0.05, sign * 0.012 * np.exp(-((time - 50e-6) / 2e-6) ** 2))
    assert measure.largest_excursion(time, value, 1.17, 20e-6) * 1e3 == pytest.approx(12.0, rel=1e-6)
    assert measure.largest_excursion(time, value, 1.17, 0.0) * 1e3 == pytest.approx(50.0, rel=1e-6)


def test_excursion_start_outside_run_fails():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.largest_excursion(time, np.full(101, 1.17), 1.17, 100e-6)


# Trim search

def search_with_zero_at(zero):
    calls = []

    def difference(code):
        calls.append(code)
        return 3e-6 * (code - zero)

    code, trail = measure.trim_search(difference)
    return code, trail, calls


@pytest.mark.parametrize("zero, expected", [(20.3, 20), (5.6, 5), (16.2, 16), (15.9, 15), (-3.0, 0), (40.0, 31)])
def test_search_finds_known_code(zero, expected):
    code, trail, calls = search_with_zero_at(zero)
    assert code == expected
    assert len(calls) == 5
    assert calls[0] == 16


def test_search_follows_sign_of_difference():
    # More code gives a more positive slope, so a positive difference clears the bit
    code, trail, calls = search_with_zero_at(20.3)
    assert calls == [16, 24, 20, 22, 21]
    assert [value > 0 for _, value in trail] == [False, True, False, True, True]


def test_search_without_result_fails():
    with pytest.raises(MeasureError, match="code 16 gave no difference"):
        measure.trim_search(lambda code: float("nan"))


@pytest.mark.parametrize("zero, expected", [(20.3, 20), (20.6, 21), (5.45, 5), (5.55, 6), (-3.0, 0), (40.0, 31)])
def test_nearer_code_rounds_to_the_closer_bracket(zero, expected):
    def difference(code):
        return 3e-6 * (code - zero)

    code, _ = measure.trim_search(difference)
    assert measure.nearer_code(code, difference)[0] == expected


def test_nearer_code_asks_only_for_the_brackets():
    calls = []

    def difference(code):
        calls.append(code)
        return 3e-6 * (code - 40.0)

    assert measure.nearer_code(31, difference)[0] == 31
    assert calls == [31]


def test_nearer_code_without_result_fails():
    with pytest.raises(MeasureError, match="code 21 gave no difference"):
        measure.nearer_code(20, lambda code: 1e-6 if code == 20 else None)


@pytest.mark.parametrize("lowest, highest, target, expected", [
    (-40e-6, 25e-6, 0.0, 25e-6),
    (-25e-6, 40e-6, 0.0, 25e-6),
    (-40e-6, 25e-6, 10e-6, 15e-6),
    (-40e-6, 25e-6, -10e-6, 30e-6),
    (10e-6, 90e-6, 0.0, -10e-6),
])
def test_trim_reserve_takes_the_nearer_end_beyond_the_target(lowest, highest, target, expected):
    assert measure.trim_reserve(lowest, highest, target) == pytest.approx(expected)


def test_trim_reserve_without_slope_fails():
    with pytest.raises(MeasureError, match="highest slope is nan"):
        measure.trim_reserve(-40e-6, float("nan"), 0.0)


# Sweep smoothness

def test_smooth_sweep_passes():
    table = measure.read_table(CASES / "sweep_smooth.txt", ["temp-sweep", "ref"])
    step = measure.smooth_sweep(table["temp-sweep"], table["ref"], 6, 3e-6)
    assert step < 0.01e-6


def test_stepped_sweep_fails_with_its_step():
    table = measure.read_table(CASES / "sweep_stepped.txt", ["temp-sweep", "ref"])
    assert measure.residual_step(table["temp-sweep"], table["ref"], 6) * 1e6 == pytest.approx(20.0, abs=2.0)
    with pytest.raises(MeasureError, match="sweep steps by 1[89]\\.\\d+ uV"):
        measure.smooth_sweep(table["temp-sweep"], table["ref"], 6, 3e-6)


def test_stepped_window_fails():
    temperature = np.arange(38.0, 42.01, 0.5)
    value = 1.17 + 10e-6 * (temperature - 40) + np.where(temperature > 40.2, 20e-6, 0.0)
    with pytest.raises(MeasureError, match="sweep steps by"):
        measure.smooth_sweep(temperature, value, 2, 3e-6)
    assert measure.smooth_sweep(temperature, value - np.where(temperature > 40.2, 20e-6, 0.0), 2, 3e-6) < 1e-9


def test_short_sweep_fails():
    with pytest.raises(MeasureError, match="3 points cannot test a fit of degree 2"):
        measure.residual_step([38.0, 40.0, 42.0], [1.0, 1.0, 1.0], 2)


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError, match="value holds nan"):
        measure.residual_step(TEMPERATURE, np.full(len(TEMPERATURE), np.nan), 6)


# Saturation margin

def test_saturation_margin_known_answer():
    margin = measure.saturation_margin([0.2276, 0.30], [0.1601, 0.26])
    assert margin == pytest.approx([0.0675, 0.04])


def test_saturation_margin_refuses_missing_vdsat():
    with pytest.raises(MeasureError, match="vdsat of 0 V is not positive"):
        measure.saturation_margin([0.2276], [0.0])


# Loop stability

FREQUENCY = np.logspace(0, 9, 1801)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_crossing(gain, first, second):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    phase = math.degrees(np.angle(two_pole(low, gain, first, second)))
    return 180 + phase, low


def impedances(loop):
    z_closed = 1 / (2j * np.pi * FREQUENCY * 2e-12) + 1e3
    return z_closed, z_closed * (1 + loop)


@pytest.mark.parametrize("second", [150e3, 400e3, 2e6])
def test_margin_of_two_pole_loop(second):
    loop = two_pole(FREQUENCY, 1000.0, 100.0, second)
    margin, unity = measure.blackman_margin(FREQUENCY, *impedances(loop))
    expected_margin, expected_unity = exact_crossing(1000.0, 100.0, second)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_margin_known_figures():
    # Second pole at the unity-gain frequency of the first alone: 51.8 deg at 78.6 kHz
    loop = two_pole(FREQUENCY, 1000.0, 100.0, 100e3)
    margin, unity = measure.blackman_margin(FREQUENCY, *impedances(loop))
    assert margin == pytest.approx(51.83, abs=0.3)
    assert unity / 1e3 == pytest.approx(78.6, rel=0.01)


def test_margin_with_swapped_impedances_fails():
    loop = two_pole(FREQUENCY, 1000.0, 100.0, 400e3)
    z_closed, z_open = impedances(loop)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.blackman_margin(FREQUENCY, z_open, z_closed)


def test_margin_without_crossing_fails():
    loop = two_pole(FREQUENCY, 0.5, 100.0, 400e3)
    with pytest.raises(MeasureError, match="never crosses 1"):
        measure.blackman_margin(FREQUENCY, *impedances(loop))


def shaped_loop(points):
    # Build T from (frequency, |T|, phase in deg) points, interpolated in log frequency
    log_f = np.log10([point[0] for point in points])
    magnitude = np.interp(np.log10(FREQUENCY), log_f, np.log10([point[1] for point in points]))
    phase = np.interp(np.log10(FREQUENCY), log_f, [point[2] for point in points])
    return 10 ** magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, expected", [
    ((-110, -140), 40.0),
    ((-140, -110), 40.0),
])
def test_margin_takes_worst_of_several_crossings(phases, expected):
    # |T| crosses 1 at 1 kHz, 10 kHz and 100 kHz; the middle one has a rising gain
    points = [(1, 100, 0), (1e3, 1, phases[0]), (3e3, 0.5, -120), (10e3, 1, -120),
              (30e3, 2, -120), (100e3, 1, phases[1]), (1e9, 1e-3, -180)]
    margin, unity = measure.blackman_margin(FREQUENCY, *impedances(shaped_loop(points)))
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(1e3 if phases[0] == -140 else 100e3, rel=0.02)


# Noise

NOISE_TOTALS = {
    "onoise_total": 60e-6,
    "onoise_total.m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt": 40e-6,
    "onoise_total.m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt.1overf": 39e-6,
    "onoise_total.m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt.id": 8e-6,
    "onoise_total.m.xdut.xbias.xnref.msky130_fd_pr__nfet_01v8": 30e-6,
    "onoise_total.m.xdut.xbias.xnref.msky130_fd_pr__nfet_01v8.1overf": 30e-6,
    "onoise_total.q.xdut.xcore.xd2.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 20e-6,
    "onoise_total.q.xdut.xcore.xd2.qsky130_fd_pr__pnp_05v5_w3p40l3p40.ic": 20e-6,
    "onoise_total_rwire": 1e-6,
    "onoise_total_rwire_thermal": 1e-6,
    "inoise_total": 1.0,
}


def test_noise_devices_and_order():
    devices = measure.noise_devices(NOISE_TOTALS)
    assert set(devices) == {
        "m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xbias.xnref.msky130_fd_pr__nfet_01v8",
        "q.xdut.xcore.xd2.qsky130_fd_pr__pnp_05v5_w3p40l3p40",
        "rwire",
    }
    top = measure.largest(devices, 2)
    assert [name for name, _ in top] == ["m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt",
                                         "m.xdut.xbias.xnref.msky130_fd_pr__nfet_01v8"]


def test_noise_without_total_fails():
    totals = dict(NOISE_TOTALS)
    del totals["onoise_total"]
    with pytest.raises(MeasureError, match="no onoise_total"):
        measure.noise_devices(totals)


def test_noise_without_devices_fails():
    with pytest.raises(MeasureError, match="no per-device totals"):
        measure.noise_devices({"onoise_total": 60e-6, "inoise_total": 1.0})


def test_noise_totals_file_reads():
    totals = measure.read_assignments(CASES / "noise_totals.txt")
    assert totals["onoise_total"] == pytest.approx(131.673e-6)
    devices = measure.noise_devices(totals)
    assert list(devices) == ["q.xdut.xcore.xd2.qsky130_fd_pr__pnp_05v5_w3p40l3p40"]


@pytest.mark.parametrize("name, message", [
    ("noise_totals_garbled.txt", "line 2 is not 'name = number'"),
    ("empty.txt", "file empty"),
    ("missing.txt", "file missing"),
])
def test_bad_noise_totals_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_assignments(CASES / name)


def test_noise_integral_of_white_and_flicker():
    frequency = np.logspace(1, 4, 61)
    white = np.full(61, 100e-9)
    assert measure.noise_integral(frequency, white) == pytest.approx(100e-9 * math.sqrt(9990), rel=1e-9)
    flicker = 1e-6 / np.sqrt(frequency)
    assert measure.noise_integral(frequency, flicker) == pytest.approx(1e-6 * math.sqrt(math.log(1000)), rel=1e-9)


def test_noise_integral_of_silent_density_fails():
    with pytest.raises(MeasureError, match="zero or negative"):
        measure.noise_integral(np.logspace(1, 4, 4), np.zeros(4))


# Start-up and supply rejection helpers

@pytest.mark.parametrize("end, final, floor, expected", [
    (1.2206, 1.2200, 0.9, True),
    (1.2190, 1.2200, 0.9, True),
    (1.2180, 1.2200, 0.9, False),
    (1.2220, 1.2200, 0.9, False),
    (0.8000, 0.8000, 0.9, False),
])
def test_established(end, final, floor, expected):
    assert measure.established(end, final, 1e-3, floor) is expected


def test_value_at_1_khz():
    frequency = np.logspace(1, 5, 81)
    gain = 1e-3 * (1 + 1j * frequency / 10e3)
    assert measure.at_frequency(frequency, gain, 1e3) == pytest.approx(1e-3 * (1 + 0.1j), rel=1e-9)
    with pytest.raises(MeasureError, match="does not hold 1e\\+06 Hz"):
        measure.at_frequency(frequency, gain, 1e6)


# Power-up peak and operating-point agreement

def test_peak_of_overshoot_reads_its_height():
    time = np.linspace(0, 100e-6, 1001)
    ref = 1.2 + 0.04 * np.exp(-((time - 30e-6) / 5e-6) ** 2)
    assert measure.peak_above(time, ref, 1.2, 0.0) == pytest.approx(0.04, rel=1e-3)


def test_peak_below_final_is_zero():
    time = np.linspace(0, 100e-6, 1001)
    ref = 1.2 * (1 - np.exp(-time / 10e-6))
    assert measure.peak_above(time, ref, 1.2, 0.0) == 0.0


def test_peak_ignores_points_before_start():
    time = np.linspace(0, 100e-6, 1001)
    ref = np.where(time < 20e-6, 1.5, 1.21)
    assert measure.peak_above(time, ref, 1.2, 20e-6) == pytest.approx(0.01, rel=1e-6)


def test_peak_with_start_outside_run_fails():
    with pytest.raises(MeasureError, match="lies outside the run"):
        measure.peak_above([0.0, 1e-6], [1.0, 1.0], 1.0, 2e-6)


def test_peak_with_nan_final_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.peak_above([0.0, 1e-6], [1.0, 1.0], float("nan"), 0.0)


@pytest.mark.parametrize("point, settled, expected", [
    (1.2009, 1.2, True),
    (1.2011, 1.2, False),
    (1.1989, 1.2, False),
])
def test_agreement_within_one_millivolt(point, settled, expected):
    assert measure.agrees(point, settled, absolute=1e-3) is expected


@pytest.mark.parametrize("point, settled, expected", [
    (0.5049e-6, 0.5e-6, True),
    (0.25e-6, 0.5e-6, False),
    (1.0e-6, 0.5e-6, False),
])
def test_agreement_within_one_percent(point, settled, expected):
    assert measure.agrees(point, settled, relative=1e-2) is expected


def test_agreement_needs_one_band():
    with pytest.raises(MeasureError, match="exactly one"):
        measure.agrees(1.0, 1.0, absolute=1e-3, relative=1e-2)
