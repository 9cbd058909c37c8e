from pathlib import Path

from . import InputError, spice, vcvs
from .charge import LIMITS, corners, deck
from .inputs import write_json

BENCH = Path("bench/studies/cells")
RAMPS = (1e-6, 10e-3)

# clock generator targets, ns
LEAD_NS = (10.0, 100.0)
GAP_NS = (80.0, 500.0)
SKEW_NS = 5.0

START_RATIO = (0.9, 1.1)  # bias current 2 ms after the ramp over its operating point


# RUNNING A CELL BENCH

def run_bench(name, corner_name, params, folder, netlist, limits=LIMITS, bench=BENCH):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vcvs.write_params(folder, params)
    output = spice.run(deck(Path(bench) / f"{name}.sp", corners(limits)[corner_name], netlist), folder)
    return spice.figures(output)


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{where}: no {', '.join(missing)} in the output")
    return [found[name] for name in names]


# BIAS AND CLOCK GENERATOR

def bias(corner_name, folder, netlist, **paths):
    """Output currents at the operating point and 2 ms after each ramp, and the bias's own current."""
    result = {"corner": corner_name}
    for ramp in RAMPS:
        found = run_bench("bias", corner_name, {"ramp": ramp}, Path(folder) / f"bias_{corner_name}_{ramp:g}",
                          netlist, **paths)
        op1, op2, own, up1, up2 = need(found, ["op_iout1", "op_iout2", "op_own", "start_iout1", "start_iout2"],
                                       f"bias at {corner_name}")
        result.update(iout1_ua=op1 * 1e6, iout2_ua=op2 * 1e6, own_ua=own * 1e6)
        result[f"start_ratio_{ramp:g}"] = max((up1 / op1, up2 / op2), key=lambda value: abs(value - 1))
    return result


def clock(corner_name, fs_hz, folder, netlist, **paths):
    """Lead of the early phases, non-overlap and complement skew, in ns, and the mean current."""
    found = run_bench("clockgen", corner_name, {"fs": fs_hz}, Path(folder) / f"clockgen_{corner_name}", netlist,
                      **paths)
    names = ["p1e_fall", "p1_fall", "p1n_rise", "p1en_rise", "p1e_rise", "p1_rise", "p1n_fall",
             "p2e_fall", "p2_fall", "p2n_rise", "p2en_rise", "p2e_rise", "p2_rise", "p2n_fall", "iddd"]
    edge = dict(zip(names, need(found, names, f"clockgen at {corner_name}")))
    return {
        "corner": corner_name,
        "lead1_ns": (edge["p1_fall"] - edge["p1e_fall"]) * 1e9,
        "lead2_ns": (edge["p2_fall"] - edge["p2e_fall"]) * 1e9,
        "gap12_ns": (edge["p2e_rise"] - edge["p1_fall"]) * 1e9,
        "gap21_ns": (edge["p1e_rise"] - edge["p2_fall"]) * 1e9,
        "skew_ns": max(abs(edge[late] - edge[early]) for late, early in (
            ("p1n_rise", "p1_fall"), ("p1n_fall", "p1_rise"), ("p2n_rise", "p2_fall"), ("p2n_fall", "p2_rise"),
            ("p1en_rise", "p1e_fall"), ("p2en_rise", "p2e_fall"))) * 1e9,
        "iddd_ua": -edge["iddd"] * 1e6,
    }


# OWN TARGETS AND REPORT

def judge(bias_rows, clock_rows):
    """Every own target that a corner misses, as text."""
    misses = []

    # clock generator
    for row in clock_rows:
        for key, (low, high) in (("lead1_ns", LEAD_NS), ("lead2_ns", LEAD_NS), ("gap12_ns", GAP_NS),
                                 ("gap21_ns", GAP_NS)):
            if not low <= row[key] <= high:
                misses.append(f"clockgen {row['corner']}: {key} {row[key]:.1f} outside {low:g} to {high:g}")
        if row["skew_ns"] > SKEW_NS:
            misses.append(f"clockgen {row['corner']}: skew_ns {row['skew_ns']:.2f} above {SKEW_NS:g}")

    # bias start
    for row in bias_rows:
        for ramp in RAMPS:
            ratio = row[f"start_ratio_{ramp:g}"]
            if not START_RATIO[0] <= ratio <= START_RATIO[1]:
                misses.append(f"bias {row['corner']}: start ratio {ratio:.3f} after a {ramp:g} s ramp")
    return misses


def study(fs_hz, netlist, folder, limits=LIMITS):
    names = list(corners(limits))
    bias_rows = [bias(name, folder, netlist, limits=limits) for name in names]
    clock_rows = [clock(name, fs_hz, folder, netlist, limits=limits) for name in names]

    # tables
    print(f"{'corner':8s} {'iout1':>7s} {'iout2':>7s} {'own':>6s} {'start 1us':>9s} {'start 10ms':>10s}")
    for row in bias_rows:
        print(f"{row['corner']:8s} {row['iout1_ua']:7.3f} {row['iout2_ua']:7.3f} {row['own_ua']:6.2f} "
              f"{row['start_ratio_1e-06']:9.4f} {row['start_ratio_0.01']:10.4f}")
    print(f"{'corner':8s} {'lead1':>6s} {'lead2':>6s} {'gap12':>6s} {'gap21':>6s} {'skew':>5s} {'iddd':>6s}")
    for row in clock_rows:
        print(f"{row['corner']:8s} {row['lead1_ns']:6.1f} {row['lead2_ns']:6.1f} {row['gap12_ns']:6.1f} "
              f"{row['gap21_ns']:6.1f} {row['skew_ns']:5.2f} {row['iddd_ua']:6.3f}")

    # misses and report
    misses = judge(bias_rows, clock_rows)
    for miss in misses:
        print("miss: " + miss)
    report = {"netlist": str(netlist), "bias": bias_rows, "clockgen": clock_rows, "misses": misses}
    write_json(report, Path(folder) / "report.json")
    return report
