import json
import re
import subprocess
from pathlib import Path

import pytest

from wimprew import InputError, schematic, spice

ROOT = Path(__file__).parents[1]
VIEW = ROOT / "design" / "ota.json"
TESTBENCH = ROOT / "netlist" / "notch_filter_tb.spice"
FILTER = ROOT / "netlist" / "notch_filter.spice"
BENCH_NETS = {"vdda": "vdda", "vddd": "vddd", "vss": "0", "vin": "vin", "vout": "vout", "vcm": "vcm",
              "clk": "clk", "clr": "clr"}


def test_netlist_carries_every_unit():
    subprocess.run(["make", "-s", "netlist"], cwd=ROOT, check=True)
    netlist = (ROOT / "netlist" / "ota.spice").read_text()
    view = json.loads(VIEW.read_text())
    assert re.search(r"^\.subckt ota " + " ".join(view["ports"]) + r"\s*$", netlist, re.M)
    devices = re.findall(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) L=(\S+) W=(\S+)", netlist, re.M)
    expected = [(unit["name"], unit["d"], unit["g"], unit["s"], unit["b"], unit["model"], unit["l"], unit["w"])
                for unit in schematic.instances(view)]
    assert sorted((name, d, g, s, b, model, float(l), float(w)) for name, d, g, s, b, model, l, w in devices) \
        == sorted(expected)


def test_symbol_pins_follow_the_view():
    symbol = (ROOT / "xschem" / "ota.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", symbol, re.M)
    assert pins == json.loads(VIEW.read_text())["ports"]


def test_garbled_view_fails(tmp_path):
    broken = tmp_path / "ota.json"
    broken.write_text(VIEW.read_text()[:120])
    with pytest.raises(InputError, match="not a sizing view"):
        schematic.read_view(broken)
    view = json.loads(VIEW.read_text())
    del view["groups"]["load"]["w"]
    broken.write_text(json.dumps(view))
    with pytest.raises(InputError, match="groups.load.w is missing"):
        schematic.read_view(broken)
    with pytest.raises(InputError, match="missing"):
        schematic.read_view(tmp_path / "absent.json")


# FILTER SYMBOL IN ITS TESTBENCH

def read_netlist(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make netlist")
    return path.read_text()


def subckt_ports(netlist, cell):
    match = re.search(rf"^\.subckt {cell} (.*)$", netlist, re.M | re.I)
    assert match, f"no .subckt {cell}"
    return match.group(1).split()


def instance_problems(line, ports, nets):
    """What is wrong with one instance line of the filter, against its .subckt ports and the bench nets."""
    name, *pins, cell = line.split()
    problems = [] if cell == "notch_filter" else [f"{name}: cell {cell}, not notch_filter"]
    if len(pins) != len(ports):
        problems.append(f"{name}: {len(pins)} pins for {len(ports)} ports")
    for port, pin in zip(ports, pins):
        if pin != nets[port]:
            problems.append(f"{name}: port {port} on {pin}, not {nets[port]}")
    return problems


def test_testbench_places_the_filter_symbol():
    ports = subckt_ports(read_netlist(FILTER), "notch_filter")
    symbol = (ROOT / "xschem" / "notch_filter.sym").read_text()
    assert sorted(re.findall(r"^B 5 .*\{name=(\S+) dir=", symbol, re.M)) == sorted(ports)
    assert sorted(BENCH_NETS) == sorted(ports)

    bench = read_netlist(TESTBENCH)
    instances = re.findall(r"^x\S+ .* notch_filter$", bench, re.M | re.I)
    assert len(instances) == 1, instances
    assert instance_problems(instances[0], ports, BENCH_NETS) == []
    assert subckt_ports(bench, "notch_filter") == ports


def test_a_wrong_instance_line_is_caught():
    ports = ["vdda", "vddd", "vss", "vin", "vout", "vcm", "clk", "clr"]
    swapped = "xdut vdda vddd 0 vout vin vcm clk clr notch_filter"
    assert instance_problems(swapped, ports, BENCH_NETS) == [
        "xdut: port vin on vout, not vin", "xdut: port vout on vin, not vout"]
    short = "xdut vdda vddd 0 vin vout vcm clk notch_filter"
    assert instance_problems(short, ports, BENCH_NETS) == ["xdut: 7 pins for 8 ports"]
    other = "xdut vdda vddd 0 vin vout vcm clk clr ota"
    assert instance_problems(other, ports, BENCH_NETS) == ["xdut: cell ota, not notch_filter"]


def test_testbench_operating_point(tmp_path):
    body = read_netlist(TESTBENCH)
    assert body.rstrip().endswith("\n.end")
    deck = ("* notch filter testbench, operating point\n" + spice.header("sky130", "tt", 27, vdd=3.3)
            + body.rstrip()[:-len(".end")]
            + ".control\nop\nlet vout_v = v(vout)\nlet vcm_v = v(vcm)\nprint vout_v vcm_v\n.endc\n.end\n")
    figures = spice.figures(spice.run(deck, tmp_path))
    assert figures["vcm_v"] == pytest.approx(1.2)
    assert abs(figures["vout_v"] - figures["vcm_v"]) < 0.01
