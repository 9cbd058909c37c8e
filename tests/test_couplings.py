from pathlib import Path

import pytest

from wimprew import InputError, capplan, couplings, zmodel

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "couplings"
FS_HZ = 8333.3333
GAIN, CIN, CGD = 306.0, 0.72, 0.04
UNIT_FF = 200.0
# the plates of each capacitor as the schematic wires them, top plate first
PLATES = {"C1": ("s1", "v1"), "C2": ("s2", "vout"), "C3": ("b3", "a3"), "C4": ("b4", "a4"), "C5": ("b5", "a5"),
          "C6": ("b6", "a6"), "C7": ("s2", "vin"), "Ch1": ("x1", "hp1")}


def values():
    return capplan.realised_values(capplan.read_plan(ROOT / "design" / "plan.json"))


def notch(network):
    return zmodel.notch(zmodel.Response(network, FS_HZ))[0]


def write(tmp_path, text):
    path = tmp_path / "filter.spice"
    path.write_text(".subckt notch_filter vss\n" + text + ".ends\n")
    return path


# READING

def test_pairs_sum_in_both_orders():
    wiring = couplings.read_wiring(CASES / "filter.spice")
    assert wiring[("hp2", "vss")] == pytest.approx(25.0)
    assert ("vss", "hp2") not in wiring


def test_each_ota_cell_is_taken_off_its_own_pins():
    own = couplings.filter_own(couplings.read_wiring(CASES / "filter.spice"), couplings.read_wiring(CASES / "ota.spice"))
    assert own[("vss", "x1")] == pytest.approx(2.0)
    assert own[("x1", "xota1_tail")] == pytest.approx(1.0)
    assert own[("v1", "x1")] == pytest.approx(0.0, abs=1e-9)
    assert own[("x2", "xota2_tail")] == pytest.approx(0.0, abs=1e-9)
    assert own[("vss", "x2")] == pytest.approx(0.5)


def test_ota_coupling_missing_from_the_filter_fails(tmp_path):
    path = write(tmp_path, "Cw0 x1 vss 3e-15\n")
    with pytest.raises(InputError, match="tail-vinn"):
        couplings.filter_own(couplings.read_wiring(path), couplings.read_wiring(CASES / "ota.spice"))


@pytest.mark.parametrize("line", ["Cw1 hp2 vss", "Cw1 hp2 vss 2e-14 x", "Cw1 hp2 vss 2e-14f", "Cw1 hp2 vss abc",
                                  "Cw1 hp2 vss 1e-6", "Cw1 hp2 vss -1e-15"])
def test_garbled_wiring_line_fails(tmp_path, line):
    with pytest.raises(InputError, match="filter.spice:3"):
        couplings.read_wiring(write(tmp_path, "Cw0 s1 v1 1e-15\n" + line + "\n"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        couplings.read_wiring(tmp_path / "none.spice")


def test_netlist_without_wiring_fails(tmp_path):
    with pytest.raises(InputError, match="no wiring capacitors"):
        couplings.read_wiring(write(tmp_path, "X0 s1 v1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"))


def test_net_without_a_model_node_fails():
    with pytest.raises(InputError, match="'mystery'"):
        couplings.couplings({("mystery", "s1"): 1.0})


# KINDS AND SUMMING NODES

def test_kinds_of_the_other_net():
    found = {(quiet, other): kind for quiet, other, _, kind in
             couplings.couplings({("s1", "v1"): 9.5, ("hp2", "v1"): 1.0, ("s1", "s2"): 2.0, ("b6", "vcm"): 1.0,
                                  ("x1", "xota1_tail"): 1.0, ("v1", "vin"): 3.0}, [("s1", "v1")])}
    assert found == {("s1", "v1"): "plates", ("hp2", "v1"): "driven", ("s1", "s2"): "quiet",
                     ("b6", "vcm"): "vcm", ("x1", "xota1_tail"): "ota"}


def test_summing_node_counts_vcm_wiring_of_the_phase_1_summing_nets_only():
    found = couplings.couplings({("hp2", "vss"): 25.0, ("b6", "vcm"): 1.0, ("vss", "x1"): 2.0, ("s1", "s2"): 2.0,
                                 ("hp2", "v1"): 1.0, ("s1", "vdda"): 3.0})
    assert couplings.summing_nodes(found, UNIT_FF) == pytest.approx({"C1": 4.0 / UNIT_FF, "C2": 25.0 / UNIT_FF})


# THE MODEL AGAINST A SECOND CALCULATION

@pytest.mark.parametrize("name", sorted(PLATES))
def test_wiring_between_plates_is_the_capacitor_made_larger(name):
    """Each net's phase nodes checked against the biquad's own capacitor: the same fF added as wiring
    between its plates, or to its value, give the same response. Ch2 equals C2 in the biquad, so C2's
    case adds the wiring to both."""
    base = values()
    pairs = [PLATES[name]] + ([("x2", "hp2")] if name == "C2" else [])
    found = [(top, bottom, 20.0, "plates") if top in couplings.QUIET else (bottom, top, 20.0, "plates")
             for top, bottom in pairs]
    wired = zmodel.Response(couplings.network(base, GAIN, CIN, CGD, found, UNIT_FF, {"plates"}), FS_HZ)
    larger = zmodel.Response(zmodel.biquad_network(dict(base, **{name: base[name] + 20.0 / UNIT_FF}), GAIN, GAIN,
                                                   cin=CIN, cgd=CGD), FS_HZ)
    plain = zmodel.Response(zmodel.biquad_network(base, GAIN, GAIN, cin=CIN, cgd=CGD), FS_HZ)
    for frequency_hz in (5.0, 49.9, 500.0):
        assert wired(frequency_hz) == pytest.approx(larger(frequency_hz), rel=1e-9)
    assert wired(49.9) != pytest.approx(plain(49.9), rel=1e-4)


@pytest.mark.parametrize("net, capacitor", [("hp2", "C2"), ("b3", "C2"), ("hp1", "C1"), ("b5", "C1")])
def test_wiring_to_vcm_of_a_holding_plate_is_the_prewarps_grounded_input(net, capacitor):
    base = values()
    wired = zmodel.Response(couplings.network(base, GAIN, CIN, CGD, [(net, "vss", 30.0, "vcm")], UNIT_FF, {"vcm"}),
                            FS_HZ)
    grounded = zmodel.Response(zmodel.biquad_network(base, GAIN, GAIN, cin=CIN, cgd=CGD,
                                                     summing={capacitor: 30.0 / UNIT_FF}), FS_HZ)
    for frequency_hz in (5.0, 49.9, 500.0):
        assert wired(frequency_hz) == pytest.approx(grounded(frequency_hz), rel=1e-9)


def test_grounded_input_lowers_the_notch_more_on_the_first_integrator():
    """Pins the z-model's figures at A0 306 without OTA capacitances, 1 unit on each summing node, as
    this test was written: -0.0063 % on C1's and -0.0031 % on C2's (held to 10 %)."""
    base = values()
    plain = notch(zmodel.biquad_network(base, GAIN, GAIN))
    shifts = {name: 100 * (notch(zmodel.biquad_network(base, GAIN, GAIN, summing={name: 1.0})) / plain - 1)
              for name in ("C1", "C2")}
    assert shifts["C1"] == pytest.approx(-0.0063, rel=0.1)
    assert shifts["C2"] == pytest.approx(-0.0031, rel=0.1)


def test_summing_node_on_an_unknown_capacitor_fails():
    with pytest.raises(InputError, match="C9"):
        zmodel.biquad_network(values(), GAIN, GAIN, summing={"C9": 1.0})


def test_negative_summing_node_fails():
    with pytest.raises(InputError, match="must be 0 or above"):
        zmodel.biquad_network(values(), GAIN, GAIN, summing={"C1": -0.1})


def test_every_capacitor_net_of_the_schematic_has_phase_nodes():
    netlist = ROOT / "netlist" / "notch_filter.spice"
    for top, bottom in couplings.plate_pairs(netlist):
        assert top in couplings.PHASES and bottom in couplings.PHASES


# THE BUDGET LINE

@pytest.mark.parametrize("shift", [0.0501, -0.0501])
def test_wiring_just_past_the_budget_fails(shift):
    assert "beyond the budget's 0.05 %" in couplings.judge(shift)


@pytest.mark.parametrize("shift", [0.0499, -0.0499, 0.0])
def test_wiring_within_the_budget_passes(shift):
    assert couplings.judge(shift) is None


def test_shift_is_all_the_wiring_against_the_prewarps_model():
    result = {"steps": [{"notch_hz": 50.0}, {"notch_hz": 50.05}], "folded": {"notch_hz": 50.0}}
    assert couplings.wiring_shift(result) == pytest.approx(0.1)
    result["folded"]["notch_hz"] = 50.1
    assert couplings.wiring_shift(result) == pytest.approx(-0.0998, abs=1e-4)
