# Command-bench plumbing tests without a simulator

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import ngspice  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_nodeset_keeps_every_node_and_value():
    text = ngspice.nodeset(CASES / "state_good.txt")
    assert text.splitlines() == [".nodeset v(ref)=1.10825", ".nodeset v(xdut.nbias)=0.6534"]


def test_nodeset_refuses_a_garbled_value():
    with pytest.raises(MeasureError, match="line 3 has no number"):
        ngspice.nodeset(CASES / "state_garbled.txt")


def test_nodeset_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="file missing"):
        ngspice.nodeset(tmp_path / "state.txt")


def test_nodeset_refuses_a_file_without_nodes(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(MeasureError, match="no node voltages"):
        ngspice.nodeset(path)


@pytest.mark.parametrize("bench", ["loop", "psrr", "noise"])
def test_split_deck_separates_circuit_and_control(bench):
    circuit, control = ngspice.split_deck(ROOT / "bench" / f"{bench}.spice")
    assert "xdut vdd_dut vss ref" in circuit
    assert ".include" not in circuit and ".control" not in circuit
    assert control.splitlines()[0] == "save ref"
    assert "\nop\n" in f"\n{control}\n"


@pytest.mark.parametrize("bench", ["loop", "psrr", "noise"])
def test_small_signal_decks_tighten_tolerances_before_the_analyses(bench):
    lines = ngspice.split_deck(ROOT / "bench" / f"{bench}.spice")[1].splitlines()
    assert lines.index("option reltol=1e-6 vntol=1e-9") < lines.index("op")


def test_split_deck_refuses_an_open_control_section():
    with pytest.raises(MeasureError, match="no complete .control section"):
        ngspice.split_deck(CASES / "deck_open_control.spice")
