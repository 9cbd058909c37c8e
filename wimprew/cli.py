import argparse
import math
import sys
from pathlib import Path

from . import InputError, blocks, capplan, cells, charge, gain, notch, ota, prewarp, response, schematic, transient, vcvs, zmodel
from .inputs import write_json
from .spice import SimulationError


# SIZING AND PLAN

def command_size(arguments):
    """OTA, prewarp at the typical A0, capacitor plan and schematics; written only when all succeed."""
    # inputs before the slow sizing
    spec = ota.read_spec(arguments.spec)
    design = prewarp.read_design(arguments.design)
    result = prewarped(design)
    prewarp.refuse_flagged(result, design["gain"])
    view = ota.size(spec, ota.Tables(spec["kit"], arguments.cache))
    plan = capplan.plan(result["values"], where=f"{design['path']}: prewarped values")
    kit_symbols = capplan.kit_folder() / "libs.tech/xschem/sky130_fd_pr"
    ota_files = schematic.ota_files(view)
    files = {**ota_files, **notch.files(plan, kit_symbols, ota_files["ota.sym"], design["fs_hz"])}

    # outputs
    ota.write(view, arguments.view)
    prewarp.write(result, arguments.prewarp)
    capplan.write(plan, arguments.plan)
    schematic.write_files(files, arguments.schematic)
    write_json(cells.view(), arguments.cells)
    print(f"{arguments.view}: " + ", ".join(
        f"{name} {group['units']} x {group['w']:g}/{group['l']:g}" for name, group in view["groups"].items()))
    print("estimates: " + ", ".join(f"{key} {value:g}" for key, value in view["estimates"].items()))
    print(f"{arguments.prewarp}: A0 {result['a0']:.2f}, cin {result['ota']['cin']:.4f}, "
          f"cgd {result['ota']['cgd']:.5f} units, " + ", ".join(
              f"{name} {item['integrating']}p {item['ota']:.6f}" for name, item in result["integrators"].items()))
    print(f"{arguments.plan}: " + ", ".join(
        f"{name} {entry['units']}" + (f" + {entry['piece_um']:g} um" if entry["piece_um"] is not None else "")
        for name, entry in plan["capacitors"].items()))
    print(f"{arguments.schematic}: " + " ".join(sorted(files)))
    print(f"{arguments.cells}: " + " ".join(sorted(cells.CELLS)))


def command_plan(arguments):
    plan = capplan.plan(capplan.read_values(arguments.prewarp), where=f"{arguments.prewarp}: values")
    capplan.write(plan, arguments.out)
    for name, entry in plan["capacitors"].items():
        piece = f" + {entry['piece_um']:g} um" if entry["piece_um"] is not None else ""
        print(f"{name:4s} {entry['value']:10.6f}  {entry['units']:3d} units{piece}")
    print(f"array {plan['array']['rows']} x {plan['array']['columns']} with a ring of dummies")


def command_gain(arguments):
    table = gain.read(arguments.runs, arguments.config)
    gain.write(table, arguments.out)
    for corner, value in table["a0_db"].items():
        print(f"{corner:10s} {value:8.3f} dB  cin {table['cin_ff'][corner]:8.3f} fF  cgd {table['cgd_ff'][corner]:7.3f} fF")
    print(f"lowest: {table['lowest']}")


# PREWARP

def print_prewarp(design, result):
    print(f"A0 {result['a0']:.2f} ({design['gain']['corner'] or 'given'}), from {design['path']}")
    print(f"OTA capacitances: cin {result['ota']['cin']:.4f} units, cgd {result['ota']['cgd']:.5f} units")
    print(f"{'integrator':10s} {'kind':10s} {'C2':>10s} {'exact':>10s} {'sympy':>10s} {'closed':>10s} {'first':>10s} "
          f"{'with OTA':>10s}")
    for name, item in result["integrators"].items():
        print(f"{name:10s} {item['kind']:10s} {item['c2']:10.6f} {item['exact']:10.6f} {item['exact_sympy']:10.6f} "
              f"{item['closed']:10.6f} {item['first_order']:10.6f} {item['ota']:10.6f}")
    print("errors at 50 Hz, A = A0 -+ 8 %: gain plain, gain prewarped, phase plain, phase prewarped, reduction")
    for name, item in result["integrators"].items():
        for label, figures in item["errors_at_50hz"].items():
            ratio = abs(figures["gain_plain"] / figures["gain_prewarped"])
            print(f"  {name:10s} A = {figures['a']:8.2f}  {figures['gain_plain']:+.3e} {figures['gain_prewarped']:+.3e} "
                  f"{figures['phase_plain']:+.3e} {figures['phase_prewarped']:+.3e}  {ratio:6.2f} "
                  f"(z-model {item['zmodel_reduction'][label]:6.2f})")
    check = result.get("corner_check")
    if check:
        print(f"corner check, z-model notch within {check['limit_percent']:g} % of 50 Hz:")
        for row in check["rows"]:
            flag = "FLAGGED" if row["flagged"] else "ok"
            print(f"  {row['corner']:10s} A0 {row['a0']:8.2f}  cin {row['cin_ff']:7.2f} fF  cgd {row['cgd_ff']:5.2f} fF  "
                  f"notch {row['notch_hz']:.4f} Hz ({row['shift_percent']:+.4f} %)  {flag}")
        print(f"  worst: {check['worst']}")
    model = result["zmodel"]
    print(f"z-model of the prewarped design at A0: notch {model['notch_hz']:.4f} Hz ({model['shift_percent']:+.4f} %), "
          f"{model['gain_50hz_db']:.2f} dB at 50 Hz, poles {model['pole_hz']:.3f} Hz Q {model['q']:.4f}, "
          f"{model['gain_500hz_db']:+.3f} dB at 500 Hz, {model['gain_5hz_db']:+.3f} dB at 5 Hz")


def paper_comparison(design, paper):
    """Our figures beside the rows of the paper's Table 1 and Table 2 (a comparison, not a pass mark)."""
    fs = design["fs_hz"]
    ideal = dict(design["capacitors"])
    at_100 = prewarp.prewarp(dict(design, gain=prewarp.given_gain(100.0)))
    prewarped = prewarp.prewarped_values(design, at_100)
    rows = []
    for label, values, gain in [("in Fig. 3 (C1=C2)", ideal, 100.0)] + [
            (f"{a}", prewarped, float(a)) for a in (92, 100, 108)]:
        network = zmodel.figures(zmodel.Response(zmodel.biquad_network(values, gain, gain), fs), fs)
        alpha_beta = zmodel.figures(zmodel.biquad_transfer(values, gain, gain, fs), fs)
        rows.append((label, alpha_beta, network))
    tables = zmodel.paper_tables(paper) if paper else None
    print("paper comparison (f_za Hz, shift %, gain at f_za dB, gain at 50 Hz dB); our alpha-beta form, our circuit model")
    for index, (label, alpha_beta, network) in enumerate(rows):
        if tables:
            fields = tables[0][1][1] if index == 0 else tables[1][index - 1][1]
            print(f"  {label:20s} paper:   " + "  ".join(fields))
        for name, figures in (("alpha-beta", alpha_beta), ("circuit", network)):
            print(f"  {label:20s} {name:10s} {figures['notch_hz']:.5f}  {figures['shift_percent']:+.4f}  "
                  f"{figures['gain_at_notch_db']:.2f}  {figures['gain_50hz_db']:.2f}")
    return [{"row": label, "alpha_beta": alpha_beta, "circuit": network} for label, alpha_beta, network in rows]


def prewarped(design):
    """Prewarp at the design's A0, with the reductions and the z-model figures of the result."""
    result = prewarp.prewarp(design)
    omega_t = 2 * math.pi * 50.0 / design["fs_hz"]
    for integrator in design["integrators"]:
        result["integrators"][integrator.name]["zmodel_reduction"] = {
            label: prewarp.zmodel_reduction(integrator, result["a0"], sign * 0.08 * result["a0"], omega_t)
            for label, sign in (("minus_8_percent", -1), ("plus_8_percent", 1))}
    values = prewarp.prewarped_values(design, result)
    network = zmodel.biquad_network(values, result["a0"], result["a0"], cin=result["ota"]["cin"],
                                    cgd=result["ota"]["cgd"], summing=prewarp.summing_inputs(design))
    response = zmodel.Response(network, design["fs_hz"])
    model = zmodel.figures(response, design["fs_hz"])
    model["pole_hz"], model["q"] = zmodel.pole_figures(response.poles(), design["fs_hz"])
    for frequency in (5, 500):
        model[f"gain_{frequency}hz_db"] = zmodel.decibels(response(frequency))
    result["zmodel"] = model
    result["values"] = values
    return result


def command_prewarp(arguments):
    design = prewarp.read_design(arguments.design)
    result = prewarped(design)
    print_prewarp(design, result)
    prewarp.refuse_flagged(result, design["gain"])
    result["paper"] = paper_comparison(design, arguments.paper)
    prewarp.write(result, arguments.out)


# BENCHES AND STUDIES

def command_vcvs(arguments):
    report = vcvs.study(arguments.design, arguments.runs, arguments.periods)
    vcvs.write_report(report, arguments.out)


def command_blocks(arguments):
    blocks.study(prewarp.read_design(arguments.design)["fs_hz"], arguments.netlist, arguments.runs)


def command_charge(arguments):
    fs_hz = prewarp.read_design(arguments.design)["fs_hz"]
    charge.study(capplan.read_plan(arguments.plan), fs_hz, arguments.runs, arguments.netlist)


def command_probe(arguments):
    fs_hz = prewarp.read_design(arguments.design)["fs_hz"]
    rows = transient.cost_probe(arguments.netlist, arguments.runs, fs_hz)
    for row in rows:
        print(f"reltol {row['reltol']:g}, ripple {row['ripple_v'] * 1e3:g} mV: "
              f"{row['cpu_s_per_period']:.2f} CPU s per period")
    write_json({"netlist": arguments.netlist, "rows": rows}, Path(arguments.runs) / "report.json")


def command_tones(arguments):
    design = prewarp.read_design(arguments.design)
    plan = capplan.read_plan(arguments.plan)
    netlist = arguments.netlist
    if arguments.one_pole and arguments.ota_netlist:
        raise InputError("tones: --one-pole and --ota-netlist exclude each other")
    if arguments.one_pole:
        netlist = transient.with_one_pole_opamps(netlist, design["gain"]["a0"], arguments.runs)
    if arguments.ota_netlist:
        netlist = transient.with_extracted_ota(netlist, arguments.ota_netlist, arguments.runs)
    capacitances = None
    if arguments.ota_capacitances:
        parts = design["gain"]["capacitances"].get(design["gain"]["corner"])
        if not parts:
            raise InputError("tones: --ota-capacitances needs a gain table, for the MiM unit of its corner")
        unit_ff = parts["unit_ff"]
        capacitances = tuple(value / unit_ff for value in arguments.ota_capacitances)
    transient.first_proof(plan, design, netlist, arguments.runs, arguments.periods, capacitances=capacitances)


def command_state(arguments):
    design = prewarp.read_design(arguments.design)
    values = capplan.realised_values(capplan.read_plan(arguments.plan))
    gain = design["gain"]
    text = transient.state_text(values, gain["a0"], design["fs_hz"], arguments.frequency, gain["cin"], gain["cgd"])
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"{path}: steady state at {arguments.frequency:g} Hz, A0 {design['gain']['a0']:.2f}")


def command_levels(arguments):
    fs_hz = prewarp.read_design(arguments.design)["fs_hz"]
    text = response.levels_text(fs_hz, arguments.periods, arguments.seed)
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"{path}: {2 * arguments.periods} levels, seed {arguments.seed}")


def command_solver(arguments):
    design = prewarp.read_design(arguments.design)
    transient.solver_comparison(capplan.read_plan(arguments.plan), design, arguments.netlist, arguments.runs)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="wimprew")
    commands = parser.add_subparsers(dest="command", required=True)

    # sizing
    sizing = commands.add_parser("size", help="size the OTA, prewarp, plan the capacitors, write the schematics")
    sizing.add_argument("--spec", default="design/ota.toml")
    sizing.add_argument("--design", default="design/filter.toml")
    sizing.add_argument("--view", default="build/design/ota.json",
                        help="output; design/ota.json renews the committed view")
    sizing.add_argument("--prewarp", default="build/design/prewarp.json")
    sizing.add_argument("--plan", default="build/design/plan.json",
                        help="output; design/plan.json renews the committed plan")
    sizing.add_argument("--schematic", default="build/xschem",
                        help="output folder; xschem renews the committed schematics")
    sizing.add_argument("--cells", default="build/design/cells.json",
                        help="output; design/cells.json renews the committed device list of the layout")
    sizing.add_argument("--cache", default="build/gmid")
    sizing.set_defaults(run=command_size)

    planner = commands.add_parser("plan", help="plan the capacitor array from the prewarped values")
    planner.add_argument("--prewarp", default="build/design/prewarp.json")
    planner.add_argument("--out", default="build/design/plan.json")
    planner.set_defaults(run=command_plan)

    reader = commands.add_parser("gain", help="read A0 per corner from the ota bench's runs")
    reader.add_argument("runs", nargs="?", default="build/signoff/ota/spec/ota")
    reader.add_argument("--config", default="signoff/ota.toml")
    reader.add_argument("--out", default="build/design/ota_gain.json")
    reader.set_defaults(run=command_gain)

    # prewarp and bench inputs
    warp = commands.add_parser("prewarp", help="prewarp the integrating capacitors and print the z-model figures")
    warp.add_argument("--design", default="design/filter.toml")
    warp.add_argument("--out", default="build/design/prewarp.json")
    warp.add_argument("--paper", help="the FGI paper's copied text, to print its tables beside ours")
    warp.set_defaults(run=command_prewarp)

    state = commands.add_parser("state", help="write the .ic cards of the z-model's steady state for a bench tone")
    state.add_argument("--design", default="design/filter.toml")
    state.add_argument("--plan", default="design/plan.json")
    state.add_argument("--frequency", type=float, required=True, help="tone on vin, Hz")
    state.add_argument("--out", required=True)
    state.set_defaults(run=command_state)

    levels = commands.add_parser("levels", help="write the PWL source of the response bench's random levels")
    levels.add_argument("--design", default="design/filter.toml")
    levels.add_argument("--periods", type=int, default=response.LEVEL_PERIODS)
    levels.add_argument("--seed", type=int, default=response.LEVEL_SEED)
    levels.add_argument("--out", required=True)
    levels.set_defaults(run=command_levels)

    # studies
    bench = commands.add_parser("vcvs", help="run the VCVS benches of the integrators and the biquad")
    bench.add_argument("--design", default="design/filter.toml")
    bench.add_argument("--runs", default="build/vcvs")
    bench.add_argument("--periods", type=int, default=200)
    bench.add_argument("--out", default="build/vcvs/report.json")
    bench.set_defaults(run=command_vcvs)

    for name, run, help_text in (
            ("blocks", command_blocks, "bias and clock generator at every corner"),
            ("charge", command_charge, "effective C3 and C6 with the filter's switches and clock"),
            ("probe", command_probe, "CPU seconds per clock period of the filter's netlist"),
            ("tones", command_tones, "notch and 50 Hz attenuation of the filter from direct tones")):
        study = commands.add_parser(name, help=help_text)
        study.add_argument("--design", default="design/filter.toml")
        study.add_argument("--plan", default="design/plan.json")
        study.add_argument("--netlist", default="netlist/notch_filter.spice")
        study.add_argument("--runs", default=f"build/{name}")
        study.set_defaults(run=run)
        if name == "tones":
            study.add_argument("--periods", type=int, default=transient.TONE_PERIODS)
            study.add_argument("--one-pole", action="store_true",
                               help="one-pole op-amps of the typical A0 in place of the OTAs")
            study.add_argument("--ota-netlist", help="an extracted OTA cell in place of the schematic one")
            study.add_argument("--ota-capacitances", type=float, nargs=2, metavar=("CIN_FF", "CGD_FF"),
                               help="the OTA's capacitances for the z-model, in place of the design's")

    solver = commands.add_parser("solver", help="the 50 Hz tone at tt under the old and the present solver settings")
    solver.add_argument("--design", default="design/filter.toml")
    solver.add_argument("--plan", default="design/plan.json")
    solver.add_argument("--netlist", default="netlist/notch_filter.spice")
    solver.add_argument("--runs", default="build/solver")
    solver.set_defaults(run=command_solver)

    # run
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (InputError, SimulationError) as error:
        print(f"wimprew {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
