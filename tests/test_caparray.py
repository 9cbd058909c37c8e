from pathlib import Path

import pytest

from wimprew import InputError, caparray

CASES = Path(__file__).parent / "cases" / "caparray"


def test_array_subcircuit(tmp_path):
    output = tmp_path / "cap_array.spice"
    assert caparray.main([str(CASES / "notch_filter.spice"), str(output)]) == 0
    lines = output.read_text().splitlines()
    assert ".subckt cap_array s1 s2 v1 vin vss" in lines
    assert "XC7_piece s2 vin sky130_fd_pr__cap_mim_m3_1 W=10 L=7.76 m=1" in lines
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["XC7_1", "XC7_piece", "XC1_1"]
    assert lines[-1] == ".ends"


def test_plates():
    lines = caparray.mim_lines(CASES / "notch_filter.spice")
    assert caparray.plates(lines) == {"C7": ("s2", "vin"), "C1": ("s1", "v1")}


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        caparray.schematic(tmp_path / "absent.spice")
    assert caparray.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_no_mim_lines(tmp_path):
    netlist = tmp_path / "switches.spice"
    netlist.write_text(".subckt notch_filter vss vin\nXCdummy_1 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1\n"
                       "Xc6s b6 s1 p1e vss nsum\n.ends\n")
    with pytest.raises(InputError, match="no sky130_fd_pr__cap_mim_m3_1"):
        caparray.schematic(netlist)
    assert caparray.main([str(netlist), str(tmp_path / "out.spice")]) == 1


def test_no_subcircuit(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt ota vinp vinn vout\nXC1_1 s1 v1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1\n.ends\n")
    with pytest.raises(InputError, match="no subcircuit notch_filter"):
        caparray.schematic(netlist)
