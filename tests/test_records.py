# Model records tests without a simulator

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402
from records import MeasureError  # noqa: E402

# Four slope samples at tt and the sigma that signoff wrote for them
SLOPES = [10.197, 6.210, 10.650, -0.455]
SIGNOFF_SIGMA = 5.139903792873948


def sample_folders(folder, figure, values, log="command.log", prefix="tt"):
    for number, value in enumerate(values, start=1):
        run = folder / f"{prefix}_sample_{number}"
        run.mkdir(parents=True)
        (run / log).write_text(f"slope_mismatch: corner tt, process tt, vdd 1.8\n{figure} = {value}\n")


# Samples

def test_samples_read_in_sample_order(tmp_path):
    sample_folders(tmp_path, "slope_uvk", SLOPES)
    figures = records.sample_figures(tmp_path, "slope_uvk", "command.log", samples=4)
    assert list(figures) == SLOPES


def test_sample_sigma_matches_signoff():
    assert records.sigma(SLOPES) == pytest.approx(SIGNOFF_SIGMA, rel=1e-9)


def test_samples_of_a_row_with_parameters(tmp_path):
    sample_folders(tmp_path, "vref", [1.12, 1.13], log="post.log", prefix="tt_temp_-40_vdd_1.62")
    assert list(records.sample_figures(tmp_path, "vref", "post.log", samples=2)) == [1.12, 1.13]


def test_missing_sample_fails(tmp_path):
    sample_folders(tmp_path, "slope_uvk", SLOPES)
    (tmp_path / "tt_sample_3" / "command.log").unlink()
    with pytest.raises(MeasureError, match="file missing"):
        records.sample_figures(tmp_path, "slope_uvk", "command.log", samples=4)


def test_too_few_samples_fail(tmp_path):
    sample_folders(tmp_path, "slope_uvk", SLOPES[:3])
    with pytest.raises(MeasureError, match="expected 1 to 4"):
        records.sample_figures(tmp_path, "slope_uvk", "command.log", samples=4)


def test_sample_without_figure_fails(tmp_path):
    sample_folders(tmp_path, "slope_uvk", SLOPES)
    (tmp_path / "tt_sample_2" / "command.log").write_text("error: slope_mismatch: ngspice failed\n")
    with pytest.raises(MeasureError, match="0 lines give slope_uvk"):
        records.sample_figures(tmp_path, "slope_uvk", "command.log", samples=4)


def test_sample_with_nan_fails(tmp_path):
    sample_folders(tmp_path, "slope_uvk", SLOPES[:3] + ["nan"])
    with pytest.raises(MeasureError, match="is nan"):
        records.sample_figures(tmp_path, "slope_uvk", "command.log", samples=4)


def test_row_statistic_reads_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nslope_mismatch,"tt, sigma of 4 samples",5.1399,uV/K,schematic\n')
    assert records.row_statistic(path, "slope_mismatch") == 5.1399
    with pytest.raises(MeasureError, match="0 entries for row spread"):
        records.row_statistic(path, "spread")


# Offsets

def test_covariance_gives_back_the_samples():
    generator = np.random.default_rng(3)
    slope_per_pair, vref_per_pair = 2.3e-3, 3.1
    slopes = generator.normal(0, 5e-6, 40)
    vrefs = 1.12 + 2e-3 * generator.standard_normal(40) + 300 * slopes
    covariance = records.offset_covariance(slopes, vrefs, slope_per_pair, vref_per_pair)
    mapping = np.array([[slope_per_pair, 0.0], [vref_per_pair, 1.0]])
    assert mapping @ covariance @ mapping.T == pytest.approx(np.cov(np.vstack([slopes, vrefs])), rel=1e-9)


def test_independent_offsets_stay_independent():
    # Slope from the pair alone, Vref from the output offset alone, so b = 0 leaves them apart
    generator = np.random.default_rng(5)
    pair = generator.normal(0, 1e-3, 2000)
    output = generator.normal(0, 2e-3, 2000)
    covariance = records.offset_covariance(2e-3 * pair, output, 2e-3, 0.0)
    assert math.sqrt(covariance[0, 0]) == pytest.approx(1e-3, rel=0.05)
    assert math.sqrt(covariance[1, 1]) == pytest.approx(2e-3, rel=0.05)
    assert abs(covariance[0, 1]) / math.sqrt(covariance[0, 0] * covariance[1, 1]) < 0.1


def test_square_root_serves_correlated_offsets():
    covariance = np.array([[4.0, 2.0], [2.0, 1.0]])
    root = records.square_root(covariance)
    assert root @ root.T == pytest.approx(covariance)


def test_dead_slope_sensitivity_fails():
    with pytest.raises(MeasureError, match="per volt of pair offset"):
        records.offset_covariance(SLOPES, SLOPES, 0.0, 1.0)


def test_too_few_samples_for_covariance_fail():
    with pytest.raises(MeasureError, match="fewer than three"):
        records.offset_covariance([1.0, 2.0], [1.0, 2.0], 1.0, 1.0)


def test_dies_are_fixed_by_the_seed():
    assert np.array_equal(records.draw_dies(10), records.draw_dies(10))
    assert records.draw_dies(10).shape == (2, 10)


# Records bench output

def test_bench_output_reads():
    bench = records.read_bench(CASES / "records_dies_good.txt")
    untrimmed, trimmed = records.die_table(bench, 2)
    assert bench["corner_vdd"] == 1.8
    assert untrimmed[1, 1] == 1.125513084
    assert trimmed["code"][0].tolist() == [17, 16]
    assert trimmed["box"][1, 0] == pytest.approx(3.392204269e-03)


def test_unfinished_bench_fails():
    with pytest.raises(MeasureError, match="did not finish"):
        records.read_bench(CASES / "records_dies_unfinished.txt")


def test_garbled_bench_line_fails():
    with pytest.raises(MeasureError, match="line 6 is not numeric"):
        records.read_bench(CASES / "records_dies_garbled.txt")


def test_bench_nan_fails():
    with pytest.raises(MeasureError, match="line 5 is not finite"):
        records.read_bench(CASES / "records_dies_nan.txt")


def test_missing_range_of_a_die_fails():
    bench = records.read_bench(CASES / "records_dies_missing_range.txt")
    with pytest.raises(MeasureError, match="without figures"):
        records.die_table(bench, 2)


def test_wrong_die_count_fails():
    bench = records.read_bench(CASES / "records_dies_good.txt")
    with pytest.raises(MeasureError, match="trimmed 2 dies, expected 3"):
        records.die_table(bench, 3)


def test_missing_bench_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="file missing"):
        records.read_bench(tmp_path / "dies_tt.txt")


def codes_file(path, drop=None):
    lines = ["corner_vdd 1.8000"]
    for range_index, (name, centre, low, high) in records.RANGES.items():
        lines.append(f"nominal {range_index} 16")
        for code in range(records.CODES):
            if (range_index, code) == drop:
                continue
            for celsius in np.arange(low, high + 0.5, 1.0):
                lines.append(f"vref {range_index} {code} {celsius:.1f} {1.1 + 1e-5 * code * (celsius - centre):.9f}")
    path.write_text("\n".join(lines + ["done"]) + "\n")


def test_codes_give_centre_figures(tmp_path):
    codes_file(tmp_path / "codes.txt")
    table = records.code_table(records.read_bench(tmp_path / "codes.txt"))
    value, slope, box = records.centre_figures(*table[(1, 10)], 1)
    assert value == pytest.approx(1.1)
    assert slope == pytest.approx(1e-4)
    assert box == pytest.approx(1e-4 * 40)


def test_missing_code_curve_fails(tmp_path):
    codes_file(tmp_path / "codes.txt", drop=(0, 31))
    with pytest.raises(MeasureError, match="63 curves, expected 64"):
        records.code_table(records.read_bench(tmp_path / "codes.txt"))


# Shares

def test_summary_counts_limits_and_codes():
    codes = [0, 5, 5, 31]
    slopes = [10e-6, -61e-6, 20e-6, 5e-6]
    boxes = [1e-3, 3.6e-3, 4.1e-3, 2e-3]
    figures = records.summary(codes, slopes, boxes)
    assert figures["slope_share"] == 0.75
    assert figures["box_share"] == 0.75
    assert figures["design_share"] == 0.5
    assert figures["both_share"] == 0.5
    assert (figures["worst_slope_die"], figures["worst_slope"]) == (1, pytest.approx(61.0))
    assert (figures["worst_box_die"], figures["worst_box"]) == (2, pytest.approx(4.1))
    assert figures["codes"] == {0: 1, 5: 2, 31: 1}
    assert figures["code_ends"] == 2


def test_limit_itself_is_met():
    figures = records.summary([16], [-60e-6], [4e-3])
    assert figures["both_share"] == 1.0
    assert figures["design_share"] == 0.0


def test_summary_without_dies_fails():
    with pytest.raises(MeasureError, match="no dies"):
        records.summary([], [], [])


def test_nominal_codes_read():
    bench = {"nominal": [(0, 17), (1, 16)]}
    assert records.nominal_codes(bench) == {0: 17, 1: 16}


def test_missing_nominal_code_fails():
    with pytest.raises(MeasureError, match="1 trimmed codes, expected one a range"):
        records.nominal_codes({"nominal": [(0, 17)]})
