import math
from pathlib import Path

import pytest

from wimprew import InputError, noise, zmodel

CASES = Path(__file__).parent / "cases" / "noise"
GM = 12.33e-6               # S, the tt OTA's, as its .noise run printed it


@pytest.fixture(scope="module")
def filter_at_tt():
    return noise.corner_network("tt")


def test_one_capacitor_holds_kt_over_c(filter_at_tt):
    network, _, fs_hz = filter_at_tt
    # C6 is one unit, here 1 pF, and both its plates go to vcm in phase 2.
    # kT = 1.380649e-23 x 300 = 4.142e-21 J, over 1 pF is 4.142e-9 V^2, so 64.36 uV rms.
    covariance, _ = noise.phase_noise(network, zmodel.HOLD, 1e-12, 300.0, fs_hz)
    k = [name for name, _, _ in network.capacitors].index("C6")
    volts = math.sqrt(covariance[k, k]) / network.capacitors[k][1]
    assert volts * 1e6 == pytest.approx(64.36, rel=2e-3)


def test_doubling_the_unit_lowers_the_kt_over_c_by_root_two(filter_at_tt):
    network, unit, fs_hz = filter_at_tt
    spectrum = noise.read_spectrum(CASES / "spectrum_tt.txt")
    single = noise.figures(network, unit, 300.0, fs_hz, spectrum, GM)
    double = noise.figures(network, 2 * unit, 300.0, fs_hz, spectrum, GM)
    assert single["ktc_uvrms"] / double["ktc_uvrms"] == pytest.approx(math.sqrt(2), rel=1e-6)
    assert single["ota_white_uvrms"] / double["ota_white_uvrms"] == pytest.approx(math.sqrt(2), rel=1e-6)


def test_the_ideal_amplifiers_give_the_same_scaling(filter_at_tt):
    network, unit, fs_hz = filter_at_tt
    ratio = noise.ideal_ktc(network, unit, 300.0, fs_hz) / noise.ideal_ktc(network, 2 * unit, 300.0, fs_hz)
    assert ratio == pytest.approx(2.0, rel=1e-6)


def test_a_missing_noise_output_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        noise.read_ota(tmp_path, "gm_s = 1.2e-05\n")


def test_a_garbled_noise_output_fails(tmp_path):
    with pytest.raises(InputError, match="not a positive number"):
        noise.read_spectrum(CASES / "spectrum_garbled.txt")
    (tmp_path / noise.SPECTRUM).write_text((CASES / "spectrum_tt.txt").read_text())
    with pytest.raises(InputError, match="gm_s"):
        noise.read_ota(tmp_path, "gm_s = nan\n")


def test_the_worst_corner_is_the_greatest_noise():
    low, high = CASES / "run_low.txt", CASES / "run_high.txt"
    for order in ([low, high], [high, low]):
        found, picked = noise.worst(order)
        assert picked == (str(high), 191.7)
        assert len(found) == 2


def test_a_garbled_figure_fails():
    with pytest.raises(InputError, match="cannot read"):
        noise.worst([CASES / "run_low.txt", CASES / "run_garbled.txt"])


def test_no_corner_is_an_error(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main([]) == 1
    assert capsys.readouterr().out == ""


# NETLIST OF THE .noise RUN

CELLS_TEXT = ".subckt ota a b\n.ends\n.subckt bias a b\n.ends\n"
FLAT_TEXT = "* extracted\n.subckt notch_filter vdda vss\nX0 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends\n"


def test_a_netlist_with_the_cells_is_used_as_it_is(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS_TEXT)
    assert noise.cells_netlist(netlist, tmp_path / "absent.spice") == netlist


def test_a_flat_netlist_takes_the_cells_from_the_schematic(tmp_path, capsys):
    flat, schematic = tmp_path / "flat.spice", tmp_path / "schematic.spice"
    flat.write_text(FLAT_TEXT)
    schematic.write_text(CELLS_TEXT)
    assert noise.cells_netlist(flat, schematic) == schematic
    assert "taken from" in capsys.readouterr().err


@pytest.mark.parametrize("schematic_text", [None, FLAT_TEXT, ".subckt ota a b\n.ends\n"])
def test_no_netlist_with_both_cells_fails(tmp_path, schematic_text):
    flat, schematic = tmp_path / "flat.spice", tmp_path / "schematic.spice"
    flat.write_text(FLAT_TEXT)
    if schematic_text is not None:
        schematic.write_text(schematic_text)
    with pytest.raises(InputError):
        noise.cells_netlist(flat, schematic)
