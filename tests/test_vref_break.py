import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vref  # noqa: E402
from measure import MeasureError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "vref" / "netlist.spice"


def test_break_moves_only_the_pair_gate():
    copy = vref.break_copy(CASE).split("\n")
    assert copy[0] == ".subckt dac_loop_break d db vref rref rref_g outp outn vcmo ik0 ibias vdd vss"
    assert "xa1 x1n rref_g tail vss sg13_lv_nmos w=40u l=4u ng=4" in copy
    # the other devices on rref, and the other cell's xa1, keep their nodes
    assert "xs1 rref vcp pr vdd sg13_lv_pmos w=40u l=0.5u ng=4" in copy
    assert "xw3 rref vss cparasitic c=20f" in copy
    assert not any("ib1" in line for line in copy)
    assert copy[-2] == ".ends dac_loop_break"


def test_break_needs_the_pair_gate_on_rref(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(CASE.read_text().replace("xa1 x1n rref tail", "xa1 x1n vref tail"))
    with pytest.raises(MeasureError, match="gate on rref"):
        vref.break_copy(netlist)


def test_break_needs_one_pair_device(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(CASE.read_text().replace("xa1 x1n rref tail", "xa9 x1n rref tail"))
    with pytest.raises(MeasureError, match="0 devices"):
        vref.break_copy(netlist)


def test_break_needs_one_dac(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(CASE.read_text().replace(".subckt dac ", ".subckt dac_other "))
    with pytest.raises(MeasureError, match="0 dac subcircuits"):
        vref.break_copy(netlist)
