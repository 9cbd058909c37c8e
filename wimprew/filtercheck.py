import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import InputError, capplan, identify, prewarp, psrr, spice, transient, zmodel

RESPONSE_RUN = Path("build/signoff/notch_filter.sim.response/spec/response/tt")
SUPPLY_RUN = Path("build/signoff/notch_filter.sim.supply/spec/supply/tt")
RUNS = Path("build/crosscheck/filter")
TABLE = Path("doc/crosscheck_table.rst")
NOTE = Path("doc/crosscheck.rst")
PSRR_HEADING = "PSRR at 1 kHz"
NOTCH_PERIODS = transient.TONE_PERIODS
GAIN_PERIODS = 60       # 3.6 cycles of 500 Hz
NOMINAL_HZ = 50.0
GAIN_HZ = 500.0
RESPONSE_FIGURES = ("notch_hz", "attenuation_50hz_db", "gain_error_5hz_db", "gain_error_500hz_db")
SUPPLY_FIGURES = ("idd_ua", "idd_op_ua")

# (relative, least, greatest) difference of the sign-off figure from the second method
LIMITS = {
    "notch_hz": (True, -5e-4, 5e-4),
    "attenuation_50hz_db": (False, -3.0, 3.0),
    "gain_error_500hz_db": (False, -0.05, 0.05),
    "idd_ua": (True, 0.0, 0.10),       # the transient adds the clock's current on vddd
    "psrr_1khz_db": (False, -psrr.AGREEMENT_DB, psrr.AGREEMENT_DB),
}
FORMATS = {"notch_hz": "{:.4f}", "attenuation_50hz_db": "{:.2f}", "gain_error_5hz_db": "{:+.4f}",
           "gain_error_500hz_db": "{:+.4f}", "idd_ua": "{:.3f}", "psrr_1khz_db": "{:.3f}"}
UNITS = {"notch_hz": "Hz", "idd_ua": "uA"}     # dB otherwise


# READING THE RUNS

def read_figures(path, names):
    """'name = number' lines of a run's log for the given names, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing, run the bench with signoff sim at tt first")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name, equals, _ = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        match = spice.FIGURE.match(line)
        if not match or not math.isfinite(float(match.group(2))):
            raise InputError(f"{path}:{number}: cannot read {line.strip()!r}")
        if name in found:
            raise InputError(f"{path}:{number}: {name} is printed twice")
        found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return found


def list_rows(lines):
    """Cells of each row of the first list-table in the lines."""
    rows = []
    for line in lines:
        text = line.strip()
        if text.startswith("* - "):
            rows.append([text[4:].strip()])
        elif text.startswith("- ") and rows:
            rows[-1].append(text[2:].strip())
        elif rows and text and not text.startswith(("*", "-")):
            break
    return rows


def psrr_figures(path=NOTE, corner="tt"):
    """The fit and DFT figures of one corner from the PSRR section of the cross-check note."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing, the PSRR cross-check is read from it")
    lines = path.read_text().splitlines()
    starts = [index for index in range(len(lines) - 1)
              if lines[index].strip() == PSRR_HEADING and set(lines[index + 1].strip()) == {"-"}]
    if not starts:
        raise InputError(f"{path}: no section {PSRR_HEADING!r}")
    rows = [row for row in list_rows(lines[starts[0] + 2:]) if row[0] == corner]
    if len(rows) != 1 or len(rows[0]) != 4:
        raise InputError(f"{path}: {PSRR_HEADING}: no row of four cells for {corner}")
    try:
        fit, dft, difference = (float(cell) for cell in rows[0][1:])
    except ValueError:
        raise InputError(f"{path}: {PSRR_HEADING}: cannot read the {corner} row {rows[0]!r}") from None
    if abs(fit - dft - difference) > 0.0015:
        raise InputError(f"{path}: {PSRR_HEADING}: the {corner} difference {difference} is not fit less DFT")
    return fit, dft


# SECOND METHODS

def notch_from_slope(measured, slope, nominal_hz=NOMINAL_HZ):
    """The notch from H at the nominal frequency and the slope of H there, to first order."""
    return nominal_hz - (measured / slope).real


def tone_runs(plan, design, netlist, folder=RUNS, jobs=transient.JOBS):
    """One 50 Hz and one 500 Hz tone from the z-model's steady state, each less a run without input."""
    values = capplan.realised_values(plan)
    gain, fs_hz = design["gain"]["a0"], design["fs_hz"]
    cin, cgd = design["gain"]["cin"], design["gain"]["cgd"]
    folder = Path(folder)
    cases = {"no_input": (0.0, NOMINAL_HZ, NOTCH_PERIODS),
             "tone_50hz": (transient.AMPLITUDE, NOMINAL_HZ, NOTCH_PERIODS),
             "tone_500hz": (transient.AMPLITUDE, GAIN_HZ, GAIN_PERIODS)}

    def one(name):
        amplitude, frequency_hz, periods = cases[name]
        return transient.tone_samples(values, gain, fs_hz, frequency_hz, periods, folder / name, netlist,
                                      amplitude, cin=cin, cgd=cgd)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip(cases, pool.map(one, cases)))

    # The 500 Hz tone takes the first samples of the long run without input as its reference,
    # because the deck's time steps do not depend on its length.
    reference, reference_s = done["no_input"]
    found = {"reference_s": reference_s, "folder": folder}
    for name in ("tone_50hz", "tone_500hz"):
        samples, seconds = done[name]
        frequency_hz = cases[name][1]
        result = transient.tone(values, gain, fs_hz, frequency_hz, samples, reference[:len(samples)], cin, cgd)
        found[frequency_hz] = dict(result, cpu_s=seconds, name=name)
    model = zmodel.Response(zmodel.biquad_network(values, gain, gain, cin=cin, cgd=cgd), fs_hz)
    found["slope"] = zmodel.slope(model, NOMINAL_HZ)
    return found


def tone_figures(tones, ideal):
    """The response bench's figures from the direct tones, the notch through the z-model's slope."""
    centre, high = tones[NOMINAL_HZ]["measured"], tones[GAIN_HZ]["measured"]
    return {"notch_hz": notch_from_slope(centre, tones["slope"]),
            "attenuation_50hz_db": -identify.decibels(centre),
            "gain_error_500hz_db": identify.decibels(high) - identify.decibels(ideal(GAIN_HZ))}


# COMPARISON

def difference(name, first, second):
    """The sign-off figure less the second one, relative where the limit is, and whether it is within."""
    relative, least, greatest = LIMITS[name]
    if relative:
        if not second > 0:
            raise InputError(f"{name}: second value {second!r} must be above 0")
        value = first / second - 1
    else:
        value = first - second
    return value, least <= value <= greatest


def limit_text(name):
    relative, least, greatest = LIMITS[name]
    scale, unit = (100, " %") if relative else (1, " dB")
    if least == -greatest:
        return f"within {greatest * scale:g}{unit}"
    return f"{least * scale:g} to {greatest * scale:+g}{unit}"


def rows(response, supply, tones, tone_values, psrr_values, response_run=RESPONSE_RUN, supply_run=SUPPLY_RUN):
    """One row per fitted figure: values, runs, difference and whether it is within its limit."""
    folder = Path(tones["folder"])

    def tone_run(frequency_hz):
        tone = tones[frequency_hz]
        return (f"{tone['periods']} periods, {tone['cpu_s']:.0f} CPU s, less the run without input "
                f"({folder / tone['name']})")

    signoff_run = f"response bench, tt ({response_run})"
    supply_text = f"supply bench, tt ({supply_run})"
    table = [
        ("notch_hz", response["notch_hz"], signoff_run,
         "one 50 Hz tone, notch at 50 - Re(H(50)/H'(50)) with the z-model's slope", tone_values["notch_hz"],
         tone_run(NOMINAL_HZ)),
        ("attenuation_50hz_db", response["attenuation_50hz_db"], signoff_run,
         "the same 50 Hz tone, -20 log10 abs(H(50))", tone_values["attenuation_50hz_db"], tone_run(NOMINAL_HZ)),
        ("gain_error_500hz_db", response["gain_error_500hz_db"], signoff_run,
         "one 500 Hz tone against the ideal z-model", tone_values["gain_error_500hz_db"], tone_run(GAIN_HZ)),
        ("gain_error_5hz_db", response["gain_error_5hz_db"], signoff_run,
         "the 500 Hz gain's method, because one 5 Hz cycle is 1,667 periods", None, None),
        ("idd_ua", supply["idd_ua"], supply_text,
         "operating point of the same run with clr asserted (idd_op_ua), without the clock's current on vddd",
         supply["idd_op_ua"], "the same run"),
        ("psrr_1khz_db", psrr_values[0], "psrr bench, tt, fit of the first 12 periods (make psrr-study)",
         f"DFT of the same 100-period run (\"{PSRR_HEADING}\" below)", psrr_values[1], "the same run"),
    ]
    found = []
    for name, first, first_run, method, second, second_run in table:
        row = {"figure": name, "first": first, "first_run": first_run, "method": method, "second": second,
               "second_run": second_run, "difference": None, "good": True}
        if second is not None:
            row["difference"], row["good"] = difference(name, first, second)
        found.append(row)
    return found


# TABLE

HEADER = ("Figure", "Sign-off value", "Sign-off run", "Second method", "Second value", "Second run",
          "Difference", "Limit")


def cells(row):
    name = row["figure"]
    number = FORMATS[name]
    if row["second"] is None:
        return (name, number.format(row["first"]), row["first_run"], row["method"], "none", "none", "none", "none")
    signed = "{:+" + number[2:].lstrip("+")
    change = signed.format(row["first"] - row["second"]) + " " + UNITS.get(name, "dB")
    if LIMITS[name][0]:
        change += f" ({100 * row['difference']:+.3f} %)"
    limit = limit_text(name) + ("" if row["good"] else ", missed")
    return (name, number.format(row["first"]), row["first_run"], row["method"], number.format(row["second"]),
            row["second_run"], change, limit)


def table_text(found, reference_s=None, reference_periods=NOTCH_PERIODS):
    lines = [".. Generated by make crosscheck (wimprew.filtercheck). Do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + [cells(row) for row in found]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    if reference_s is not None:
        lines += ["", f"The run without input ({reference_periods} periods) took {reference_s:.0f} CPU s."]
    return "\n".join(lines) + "\n"


# COMMAND

def check(design_path, plan_path, netlist, folder, response_run=RESPONSE_RUN, supply_run=SUPPLY_RUN, note=NOTE,
          jobs=transient.JOBS):
    """Every input is read before the tones run, so a missing one costs no simulation."""
    response = read_figures(Path(response_run) / "post.log", RESPONSE_FIGURES)
    supply = read_figures(Path(supply_run) / "run.log", SUPPLY_FIGURES)
    psrr_values = psrr_figures(note)
    design = prewarp.read_design(design_path)
    plan = capplan.read_plan(plan_path)
    ideal = identify.ideal_response(design["capacitors"], design["fs_hz"])

    tones = tone_runs(plan, design, netlist, folder, jobs)
    found = rows(response, supply, tones, tone_figures(tones, ideal), psrr_values, response_run, supply_run)
    return found, tones["reference_s"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wimprew.filtercheck")
    parser.add_argument("--design", default="design/filter.toml")
    parser.add_argument("--plan", default="design/plan.json")
    parser.add_argument("--netlist", default="netlist/notch_filter.spice")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the tone runs")
    parser.add_argument("--response-run", default=str(RESPONSE_RUN))
    parser.add_argument("--supply-run", default=str(SUPPLY_RUN))
    parser.add_argument("--note", default=str(NOTE), help="the cross-check note, for its PSRR figures")
    parser.add_argument("--out", default=str(TABLE))
    arguments = parser.parse_args(argv)
    try:
        found, reference_s = check(arguments.design, arguments.plan, arguments.netlist, arguments.runs,
                                   arguments.response_run, arguments.supply_run, arguments.note)
    except (InputError, spice.SimulationError) as error:
        print(f"filtercheck: {error}", file=sys.stderr)
        return 1

    text = table_text(found, reference_s)
    Path(arguments.out).write_text(text)
    print(text, end="")
    missed = [row["figure"] for row in found if not row["good"]]
    if missed:
        print(f"filtercheck: outside the limit: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
