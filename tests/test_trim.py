# Trim bench tests without a simulator

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import trim  # noqa: E402


@pytest.mark.parametrize("code, bits", [
    (16, {"bit4": 1, "bit3": 0, "bit2": 0, "bit1": 0, "bit0": 0}),
    (5, {"bit4": 0, "bit3": 0, "bit2": 1, "bit1": 0, "bit0": 1}),
    (31, {"bit4": 1, "bit3": 1, "bit2": 1, "bit1": 1, "bit0": 1}),
])
def test_code_sets_pins_msb_first(code, bits):
    params = trim.code_params(1, code)
    assert params.pop("cool") == 1
    assert params.pop("supply") == "{vdd}"
    assert params == bits


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_deck_drives_every_pin_from_its_bit(run_folder):
    header, netlist = run_folder
    deck = trim.Runner().deck("probe", trim.code_params(0, 16), "op")
    assert "vtrim4_in trim4_in vss pwl(0 {supply*(1-bit4)} 1 {supply*(1-bit4)})" in deck
    assert "vcool_in cool_in vss pwl(0 {supply*(1-cool)} 1 {supply*(1-cool)})" in deck
    assert "vsupply vdd 0 dc {supply} pwl(0 0 10u {supply})" in deck
    assert ".param supply={vdd} cool=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=1" in deck
    assert f".include {header}" in deck and f".include {netlist}" in deck


def test_deck_runs_from_a_named_supply(run_folder):
    deck = trim.Runner().deck("probe", trim.code_params(1, 31, 1.98), "op")
    assert ".param supply=1.98 cool=1 bit0=1 bit1=1 bit2=1 bit3=1 bit4=1" in deck


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_missing_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert trim.main() == 1
    assert "header.spice: file missing" in capsys.readouterr().err


def test_missing_simulator_fails(run_folder, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(trim.MeasureError, match="ngspice is not on the PATH"):
        trim.Runner().run("probe", trim.code_params(0, 16), "op")


def test_unknown_mode_fails(capsys):
    assert trim.main(["sweep"]) == 2
    assert "usage" in capsys.readouterr().err


def test_mismatch_mode_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main(["slope_mismatch"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_sweeps_use_tight_tolerances():
    assert trim.sweep(38, 42, 2).splitlines() == ["option reltol=1e-6 vntol=1e-9", "dc temp 38 42 2"]


class FakeCentre:
    # Slope rises by 7 uV/K a code and crosses zero at code 12.4
    def __init__(self):
        self.codes = []

    def slope(self, range_name, code, column="ref"):
        self.codes.append(code)
        return 7e-6 * (code - 12.4)


def test_search_aims_each_range_at_its_target(capsys):
    centre = FakeCentre()
    assert trim.search(centre, "cooled") == (12, pytest.approx(-2.8e-6), pytest.approx(86.8e-6))
    code, landing, reserve = trim.search(centre, "ambient")
    assert code == 15
    assert landing == pytest.approx(18.2e-6)
    assert reserve == pytest.approx(7e-6 * 12.4 + 18e-6)
    assert "ambient: code 15 lands at +18.20 uV/K" in capsys.readouterr().out
