import copy
import re
import subprocess
from pathlib import Path

import pytest

from wimprew import InputError, capplan, cells, notch

ROOT = Path(__file__).parents[1]
KIT_SYMBOLS = capplan.kit_folder() / "libs.tech/xschem/sky130_fd_pr"


def subckt(netlist, name):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", netlist, re.M | re.S)
    assert match, name
    return match.group(1).split(), match.group(2)


# NETLIST FROM XSCHEM

def test_filter_netlist_holds_every_cell_once():
    subprocess.run(["make", "-s", "netlist"], cwd=ROOT, check=True)
    netlist = (ROOT / "netlist" / "notch_filter.spice").read_text()

    # cell ports
    for name, cell in cells.CELLS.items():
        ports, _ = subckt(netlist, name)
        assert ports == cell["ports"]

    # top cell and its array
    ports, body = subckt(netlist, "notch_filter")
    assert ports == notch.PORTS
    assert len(re.findall(r"^XC\S+ .* sky130_fd_pr__cap_mim_m3_1 ", body, re.M)) == 156

    # no m= on own subcircuits
    for line in body.splitlines():
        if line.lower().startswith("x") and "sky130_fd_pr__" not in line:
            assert not re.search(r"\bm=", line), line


def test_bias_netlist_follows_the_table():
    netlist = (ROOT / "netlist" / "notch_filter.spice").read_text()
    _, body = subckt(netlist, "bias")
    devices = re.findall(r"^X(M\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) L=(\S+) W=(\S+)", body, re.M)
    expected = [(name, d, g, s, b, model, l, w) for name, model, w, l, d, g, s, b in cells.CELLS["bias"]["devices"]]
    assert sorted((name, d, g, s, b, model, float(l), float(w)) for name, d, g, s, b, model, l, w in devices) \
        == sorted(expected)
    assert re.search(rf"^XR1 vss nr vss sky130_fd_pr__res_xhigh_po_0p69 L={cells.BIAS_RESISTOR_UM:g} ", body, re.M)


# CELL TABLES AND FILES

def test_clock_phases_have_one_driver_each():
    drivers = {}
    for name, cell, connections in cells.CELLS["clockgen"]["instances"]:
        out = connections["out"]
        assert out not in drivers, f"{out} driven by {drivers.get(out)} and {name}"
        drivers[out] = name
    for port in cells.CELLS["clockgen"]["ports"]:
        if cells.CELLS["clockgen"]["directions"][port] == "out":
            assert port in drivers


def test_unknown_sub_cell_fails(monkeypatch):
    broken = copy.deepcopy(cells.CELLS)
    broken["clockgen"]["instances"].append(("xextra", "nokit_gate", {"in": "clk", "out": "x"}))
    monkeypatch.setattr(cells, "CELLS", broken)
    with pytest.raises(InputError, match="nokit_gate"):
        cells.files(KIT_SYMBOLS)


def test_every_generated_file_is_compared_with_its_committed_copy():
    config = (ROOT / "signoff" / "notch_filter.toml").read_text()
    rebuilt = set(re.findall(r'^committed = "xschem/(\S+)"', config, re.M))
    generated = {f"{name}.{ext}" for name in [*cells.CELLS, "notch_filter"] for ext in ("sch", "sym")}
    generated.add("notch_filter_tb.sch")
    assert generated == rebuilt


# LAYOUT VIEW AGAINST THE NETLIST

def expand(netlist, name, nets):
    """Every kit device under a subcircuit, as (model, w, l, terminals) on the top cell's nets."""
    ports, body = subckt(netlist, name)
    local = dict(zip(ports, nets))
    rename = lambda net: local.get(net, f"{'/'.join(nets)}:{net}")
    found = []
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        sizes = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes[-1].startswith("sky130_fd_pr__"):
            model = nodes[-1].removeprefix("sky130_fd_pr__")
            found.append((model, float(sizes.get("w", 0.69)), float(sizes["l"]),
                          tuple(rename(net) for net in nodes[:-1])))
        else:
            found += expand(netlist, nodes[-1], [rename(net) for net in nodes[:-1]])
    return found


@pytest.mark.parametrize("name", ["nsw", "nsum", "tg", "bias", "clockgen"])
def test_layout_view_matches_the_netlist(name):
    netlist = (ROOT / "netlist" / "notch_filter.spice").read_text()
    entry = cells.view()["cells"][name]
    ports, _ = subckt(netlist, name)
    outer = lambda net: net if net in ports else "inner"
    heads = lambda model, terminals: tuple(sorted(terminals[:2])) + terminals[2:] if model.startswith("res_") \
        else terminals
    from_netlist = sorted((model, w, l, heads(model, tuple(outer(net) for net in terminals)))
                          for model, w, l, terminals in expand(netlist, name, ports))
    from_view = sorted(
        [(device["model"], device["w"], device["l"],
          tuple(outer(device[t]) for t in "dgsb")) for device in entry["devices"]]
        + [(resistor["model"], resistor["w"], resistor["l"],
            tuple(sorted(outer(resistor[t]) for t in "pm")) + (outer(resistor["b"]),))
           for resistor in entry["resistors"]])
    assert len(from_view) == len(from_netlist) and from_view == from_netlist


def test_flattened_clock_generator_keeps_inner_nets_apart():
    devices = cells.flattened("clockgen")
    assert len(devices) == 64
    lead = [device for device in devices if device["name"].startswith("xlead1a/")]
    assert {device["name"] for device in lead} == {"xlead1a/MN", "xlead1a/MP", "xlead1a/MC"}
    assert {device["d"] for device in lead if device["name"] != "xlead1a/MC"} == {"lead1a"}
    assert next(device for device in devices if device["name"] == "xcore1/MNA")["g"] == "clkb"
