import argparse
import re
import sys
from pathlib import Path

from . import InputError, capplan, caparray, prewarp, zmodel
from .inputs import write_json

# z-model node of each net in phase 1 and phase 2; "g" is vcm
PHASES = {
    "s1": ("s1", "x1"), "hp1": ("s1", "g"), "x1": ("x1", "x1"), "b5": ("s1", "g"), "b6": ("s1", "g"),
    "s2": ("s2", "x2"), "hp2": ("s2", "g"), "x2": ("x2", "x2"), "b3": ("s2", "g"), "b4": ("s2", "g"),
    "v1": ("v1", "v1"), "vout": ("v2", "v2"), "vin": ("vin", "vin"),
    "a3": ("g", "v1"), "a4": ("v2", "g"), "a5": ("v2", "g"), "a6": ("vin", "g"),
}
QUIET = ("s1", "hp1", "x1", "b5", "b6", "s2", "hp2", "x2", "b3", "b4")
FIXED = ("vss", "vcm", "vdda", "vddd", "untied_substrate", "clk", "clr", "clrn", "ib1", "ib2",
         "p1", "p1n", "p2", "p2n", "p1e", "p1en", "p2e", "p2en")
FIXED_PREFIXES = ("xbias_", "xclock_", "xclr_")
INTEGRATORS = {"C1": "s1", "C2": "s2"}     # integrating capacitor and summing node
OTAS = {"xota1": {"vinp": "vcm", "vinn": "x1", "vout": "v1", "ibias": "ib1", "vdda": "vdda", "vss": "vss"},
        "xota2": {"vinp": "vcm", "vinn": "x2", "vout": "vout", "ibias": "ib2", "vdda": "vdda", "vss": "vss"}}
# Supplies, vcm, clock and clear lines and the inner nets of the bias and clock generator stand at a
# fixed level at the end of each phase, so they count as vcm. The OTA's own wiring is in its gain
# table (cin and cgd from its extracted cell), so it is taken off pin by pin.
WIRE = re.compile(r"^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SHOWN_FF = 0.5          # couplings below this are summed, not listed
BUDGET_PERCENT = 0.05   # the wiring-coupling line of the notch error budget


# READING

def read_wiring(path):
    """fF between each pair of nets (sorted), summed over the netlist's Cw lines."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file is missing")
    pairs = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:2].lower() == "cw":
            continue
        found = WIRE.match(line)
        if not found:
            raise InputError(f"{path}:{number}: wiring capacitor not read: {line.strip()!r}")
        first, second, value = found.groups()
        try:
            farads = float(value)
        except ValueError:
            raise InputError(f"{path}:{number}: value {value!r} is not a number in farads") from None
        if not 0.0 <= farads < 1e-9:
            raise InputError(f"{path}:{number}: value {value!r} is not a wiring capacitance in farads")
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + farads * 1e15
    if not pairs:
        raise InputError(f"{path}: no wiring capacitors (Cw lines)")
    return pairs


def filter_own(wiring, ota_wiring, otas=OTAS):
    """The filter's wiring less the OTA cell's, for each OTA instance; inner nets are PREFIX_NAME."""
    own = dict(wiring)
    for instance, pins in otas.items():
        for (first, second), value in ota_wiring.items():
            key = tuple(sorted(pins.get(net, f"{instance}_{net}") for net in (first, second)))
            if key[0] == key[1]:
                continue
            if key not in own:
                raise InputError(f"the OTA's coupling {first}-{second} ({value:.3f} fF) is not in the filter's "
                                 f"extraction as {key[0]}-{key[1]}")
            own[key] -= value
    return own


def node(net):
    """z-model nodes of a net in both phases, or None for an inner net of an OTA."""
    if net in PHASES:
        return PHASES[net]
    if net in FIXED or net.startswith(FIXED_PREFIXES):
        return ("g", "g")
    if net.startswith(tuple(f"{instance}_" for instance in OTAS)):
        return None
    raise InputError(f"net {net!r}: no z-model node for it")


def kind(net):
    if net in QUIET:
        return "quiet"
    plates = node(net)
    if plates is None:
        return "ota"
    return "vcm" if plates == ("g", "g") else "driven"


# THE MODEL

def couplings(own, plate_pairs=()):
    """Every wiring capacitance that touches a quiet net, as (quiet net, other net, fF, kind of the other).

    A pair that is the two plates of a capacitor has the kind "plates"."""
    plate_pairs = {tuple(sorted(pair)) for pair in plate_pairs}
    found = []
    for (first, second), value in sorted(own.items()):
        if first not in QUIET and second not in QUIET:
            continue
        quiet, other = (first, second) if first in QUIET else (second, first)
        if (first, second) in plate_pairs:
            other_kind = "plates"
        else:
            other_kind = "quiet" if other in QUIET else kind(other)
        found.append((quiet, other, value, other_kind))
    return found


def plate_pairs(netlist):
    """The two plate nets of every capacitor of the filter's schematic."""
    return set(caparray.plates(caparray.mim_lines(netlist)).values())


def network(values, gain, cin, cgd, found, unit_ff, kinds, summing=None):
    """The biquad with the chosen kinds of coupling added, and summing-node grounded inputs if given."""
    built = zmodel.biquad_network(values, gain, gain, cin=cin, cgd=cgd, summing=summing)
    for index, (quiet, other, value, other_kind) in enumerate(found):
        if other_kind not in kinds or value <= 0.0:
            continue
        plates = node(other)
        if plates is None:
            continue
        built.capacitor(f"Cw{index}_{quiet}_{other}", value / unit_ff, *zip(node(quiet), plates))
    return built


def summing_nodes(found, unit_ff):
    """Each integrator's capacitance to vcm at the nets on its summing node in phase 1, in units."""
    totals = {}
    for name, summing in INTEGRATORS.items():
        nets = [net for net in QUIET if PHASES[net][0] == summing]
        totals[name] = sum(value for quiet, _, value, other_kind in found
                           if quiet in nets and other_kind == "vcm") / unit_ff
    return totals


def figures(built, fs_hz):
    response = zmodel.Response(built, fs_hz)
    notch_hz, _ = zmodel.notch(response)
    return {"notch_hz": notch_hz, "attenuation_50hz_db": -zmodel.decibels(response(50.0))}


def study(filter_netlist, ota_netlist, plan_path, design_path, schematic):
    plan = capplan.read_plan(plan_path)
    design = prewarp.read_design(design_path, summing_nodes=False)
    unit_ff = plan["unit"]["value_ff"]
    values = capplan.realised_values(plan)
    gain, fs_hz = design["gain"]["a0"], design["fs_hz"]
    cin, cgd = design["gain"]["cin"], design["gain"]["cgd"]

    own = filter_own(read_wiring(filter_netlist), read_wiring(ota_netlist))
    found = couplings(own, plate_pairs(schematic))
    steps = [("plan, no wiring", set()), ("with the plates' own", {"plates"}),
             ("and the wiring to vcm", {"plates", "vcm"}), ("and to driven nets", {"plates", "vcm", "driven"}),
             ("and between quiet nets", {"plates", "vcm", "driven", "quiet"})]
    rows = []
    for label, kinds in steps:
        rows.append(dict(figures(network(values, gain, cin, cgd, found, unit_ff, kinds), fs_hz), step=label))
    summing = summing_nodes(found, unit_ff)
    folded = dict(figures(network(values, gain, cin, cgd, [], unit_ff, set(), summing), fs_hz),
                  step="the prewarp's grounded inputs")

    table = {}
    for quiet, other, value, other_kind in found:
        entry = table.setdefault(quiet, {"plates": 0.0, "vcm": 0.0, "driven": 0.0, "quiet": 0.0, "ota": 0.0,
                                         "largest": {}})
        entry[other_kind] += value
        if other_kind in ("driven", "quiet") and value >= SHOWN_FF:
            entry["largest"][other] = value
    return {"filter_netlist": str(filter_netlist), "ota_netlist": str(ota_netlist), "unit_ff": unit_ff,
            "ota_left_out_ff": sum(value for _, _, value, other_kind in found if other_kind == "ota"),
            "summing_node_units": summing, "steps": rows, "folded": folded, "nets": table}


# THE BUDGET LINE

def wiring_shift(result):
    """% by which all the wiring moves the z-model's notch from the prewarp's own model of it."""
    return 100 * (result["steps"][-1]["notch_hz"] / result["folded"]["notch_hz"] - 1)


def judge(shift_percent, budget=BUDGET_PERCENT):
    """None within the budget line, else the reason."""
    if abs(shift_percent) <= budget:
        return None
    return (f"the wiring moves the notch by {shift_percent:+.4f} % from the prewarp's model, beyond the budget's "
            f"{budget:g} %")


# OUTPUT

def view(result):
    """The small committed view that the prewarp reads, with the study's figures for the record."""
    return {"generated": "by python3 -m wimprew.couplings (make summing) from the extracted filter and OTA "
                         "of the last sign-off runs; renew with make summing, do not edit",
            "filter_netlist": result["filter_netlist"], "ota_netlist": result["ota_netlist"],
            "unit_ff": result["unit_ff"], "summing_node_units": result["summing_node_units"],
            "notch_steps": [{"step": row["step"], "notch_hz": round(row["notch_hz"], 6),
                             "attenuation_50hz_db": round(row["attenuation_50hz_db"], 3)}
                            for row in result["steps"] + [result["folded"]]]}


def text(result):
    lines = ["Wiring of the extracted filter at its quiet nets (fF), the OTA cells' own wiring taken off",
             f"{'net':6s} {'plates':>8s} {'to vcm':>8s} {'driven':>8s} {'quiet':>8s}  "
             "largest to driven and quiet nets"]
    for net in QUIET:
        entry = result["nets"].get(net)
        if entry is None:
            lines.append(f"{net:6s} {'none':>8s}")
            continue
        largest = ", ".join(f"{other} {value:.2f}" for other, value in
                            sorted(entry["largest"].items(), key=lambda item: -item[1]))
        lines.append(f"{net:6s} {entry['plates']:8.2f} {entry['vcm']:8.2f} {entry['driven']:8.2f} "
                     f"{entry['quiet']:8.2f}  {largest}")
    lines.append("")
    lines.append("Summing-node capacitance to vcm (units): " + ", ".join(
        f"{name} {value:.5f}" for name, value in result["summing_node_units"].items()))
    lines.append("")
    lines.append("z-model notch at tt, realised plan")
    first = result["steps"][0]["notch_hz"]
    for row in result["steps"] + [result["folded"]]:
        change = 100 * (row["notch_hz"] / first - 1)
        lines.append(f"  {row['step']:30s} {row['notch_hz']:.5f} Hz  {change:+.4f} %  "
                     f"{row['attenuation_50hz_db']:.1f} dB at 50 Hz")
    lines.append(f"All the wiring against the prewarp's grounded inputs alone: {wiring_shift(result):+.4f} % "
                 f"on the notch (budget {BUDGET_PERCENT:g} %)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wimprew.couplings",
                                     description="wiring of the extracted filter at its quiet nets, and the notch")
    parser.add_argument("filter_netlist")
    parser.add_argument("ota_netlist")
    parser.add_argument("--plan", default="design/plan.json")
    parser.add_argument("--design", default="design/filter.toml")
    parser.add_argument("--schematic", default="netlist/notch_filter.spice")
    parser.add_argument("--out", help="write the summing-node view here (design/summing_node.json)")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 when the wiring moves the notch beyond the budget line")
    args = parser.parse_args(argv)
    try:
        result = study(args.filter_netlist, args.ota_netlist, args.plan, args.design, args.schematic)
    except InputError as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1
    print(text(result))
    if args.out:
        write_json(view(result), args.out)
    if args.check:
        reason = judge(wiring_shift(result))
        if reason:
            print(f"couplings: {reason}", file=sys.stderr)
            return 1
        print(f"couplings: the wiring is within the budget's {BUDGET_PERCENT:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
