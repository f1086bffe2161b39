# Crossing record tests without a simulator

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))

import record  # noqa: E402

LINES = [
    "op cross_fs_hot cool=0: vref=1.136, idd_ua=36.837",
    "range_step cross_fs_hot: settle_us=2.05, step_mv=-37.617",
    "loop cross_fs_hot cload=1p cool=0: pm_deg=62.51, ugf_khz=271.97",
    "loop cross_fs_hot cload=5p cool=0: pm_deg=57.38, ugf_khz=270.2",
    "psrr cross_fs_hot cool=0: ngspice failed on psrr.sp (exit 1), see psrr.log",
    "startup cross_fs_hot cool=0: started=1, settle_us=27.57",
    "row stability, met on the schematic: 57.38 deg (at least 45) at cross_fs_hot cload=5p cool=0",
    "loop tt cload=1p cool=0: pm_deg=50.0",
]


def test_parse_keeps_figures_and_failures():
    runs, rows = record.parse(LINES, {"cross_fs_hot"})
    print(f"parsed {len(runs)} runs and {len(rows)} rows")
    assert ("loop", "cross_fs_hot", "cload=5p cool=0", {"pm_deg": "57.38", "ugf_khz": "270.2"}) in runs
    assert ("psrr", "cross_fs_hot", "cool=0", "ngspice failed on psrr.sp (exit 1), see psrr.log") in runs
    assert not any(corner == "tt" for _, corner, _, _ in runs)
    assert rows == ["stability, met on the schematic: 57.38 deg (at least 45) at cross_fs_hot cload=5p cool=0"]


def test_every_bench_and_both_loads_present():
    runs, _ = record.parse(LINES, {"cross_fs_hot"})
    assert record.missing_runs(runs, ["cross_fs_hot"]) == []


def test_missing_load_and_bench_are_listed():
    lines = [line for line in LINES if "cload=5p" not in line and not line.startswith("op ")]
    runs, _ = record.parse(lines, {"cross_fs_hot", "cross_ff_cold"})
    missing = record.missing_runs(runs, ["cross_fs_hot", "cross_ff_cold"])
    print("missing: " + "; ".join(missing))
    assert "op at cross_fs_hot" in missing
    assert "loop at cross_fs_hot with cload=5p" in missing
    assert "loop at cross_fs_hot with cload=1p" not in missing
    assert [item for item in missing if item.endswith("cross_ff_cold")] == [
        f"{bench} at cross_ff_cold" for bench in record.BENCHES]
