from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import InputError, capplan, spice, vcvs, zmodel
from .inputs import load, write_json

BENCH = Path("bench/studies/charge")
LIMITS = Path("signoff/notch_filter.limits.toml")
GAIN = 1e4              # DC gain of the benches' one-pole op-amp
STEP = 0.1              # V, each sign in turn
PERIODS = 16
JOBS = 2                # ngspice runs at once, one thread each


# CORNERS AND DECKS

def corners(limits=LIMITS):
    """The locked corners by name, with process, supply and temperature."""
    data = load(limits)
    result = {}
    for entry in data.get("corner", []):
        try:
            result[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]),
                                     "temp": float(entry["temp"]), "res": entry.get("res"),
                                     "cap": entry.get("cap")}
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{limits}: corner {entry!r} lacks name, process, vdd or temp") from None
    if not result:
        raise InputError(f"{limits}: no [[corner]] entries")
    return result


def corner_header(corner, options=spice.OPTIONS):
    return spice.header("sky130", corner["process"], corner["temp"], corner["vdd"], corner["res"],
                        corner["cap"], options)


def deck(bench_file, corner, netlist, options=spice.OPTIONS):
    title, _, body = Path(bench_file).read_text().partition("\n")
    return f"{title}\n" + corner_header(corner, options) + f".include {Path(netlist).resolve()}\n" + body


# EFFECTIVE CAPACITORS

def step_run(kind, corner, values, unit_ff, amplitude, folder, netlist, periods=PERIODS, bench=BENCH):
    """Per-period increment of one integrator with the filter's switches, for one input level."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fs_hz = values["fs_hz"]
    params = {"fs": fs_hz, "amplitude": amplitude, "periods": periods, "unit": unit_ff * 1e-15}

    # Each hold is read a quarter period after it closes (end of phase 2 or of phase 1).
    if kind == "nagaraj86":
        params.update(gain1=GAIN, c1=values["C1"], ch1=values["Ch1"], c5=values["C5"], c6=values["C6"])
        name, offset = "nagaraj.sp", 1.25
    elif kind == "ki89":
        params.update(gain2=GAIN, c2=values["C2"], c3=values["C3"], c4=values["C4"], c7=values["C7"])
        name, offset = "ki89.sp", 1.75
    else:
        raise InputError(f"charge: unknown kind {kind!r}")

    # run
    vcvs.write_params(folder, params)
    samples_file = folder / "samples.txt"
    samples_file.unlink(missing_ok=True)
    spice.run(deck(Path(bench) / name, corner, netlist), folder)

    # fit past the start
    table = vcvs.read_samples(samples_file)
    period = 1 / fs_hz
    samples = vcvs.pick(table, 0, [(n + offset) * period for n in range(periods - 2)], fs_hz)
    beta, g, residual = vcvs.fit_integrator(samples[2:])
    return g, residual


def effective(kind, corner_name, values, unit_ff, folder, netlist, limits=LIMITS, bench=BENCH, jobs=1):
    """Effective C6 (Nagaraj-86) or C3 (Ki-89) over its drawn value, minus one."""
    corner = corners(limits)[corner_name]
    folder = Path(folder)

    def one(amplitude):
        sign = "plus" if amplitude > 0 else "minus"
        return step_run(kind, corner, values, unit_ff, amplitude, folder / f"{kind}_{corner_name}_{sign}",
                        netlist, bench=bench)[0]

    # both step signs
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rising, falling = pool.map(one, (STEP, -STEP))

    # half the difference over the charge model
    alpha, _ = zmodel.step_alpha_beta(kind, values, GAIN)
    if kind == "nagaraj86":
        ideal, sign = values["C6"] / values["C1"], -1.0
    else:
        ideal, sign = values["C3"] / values["C2"], 1.0
    measured = sign * (rising - falling) / (2 * STEP * alpha)

    # offset from the mean
    offset = (rising + falling) / 2
    return {"kind": kind, "corner": corner_name, "error": measured / ideal - 1, "offset_v_per_period": offset}


# STUDY

CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT = 2e-4            # effective C3 and C6 against their drawn values


def study(plan, fs_hz, folder, netlist, corner_names=CORNERS, limits=LIMITS, bench=BENCH):
    """Effective C6 and C3 with the filter's switches and clock at each corner, judged at 0.02 %."""
    values = capplan.realised_values(plan)
    values["fs_hz"] = fs_hz
    rows = []
    for corner_name in corner_names:
        for kind in ("nagaraj86", "ki89"):
            row = effective(kind, corner_name, values, plan["unit"]["value_ff"], folder, netlist, limits,
                            bench, JOBS)
            row["capacitor"] = "C6" if kind == "nagaraj86" else "C3"
            row["met"] = bool(abs(row["error"]) <= LIMIT)
            rows.append(row)
            print(f"{corner_name:8s} {row['capacitor']:3s} effective error {row['error'] * 100:+.4f} %  "
                  f"offset {row['offset_v_per_period'] * 1e6:+.2f} uV/period  {'met' if row['met'] else 'MISSED'}")
    report = {"netlist": str(netlist), "limit": LIMIT, "rows": rows}
    write_json(report, Path(folder) / "report.json")
    return report
