import math

from . import InputError
from . import gmid
from .inputs import Fields, load, write_json
from .kit import device_model, kit

DROP_DB = 3.0  # output-range definition: A0 within 3 dB of its value at vcm


TARGETS = ("a0_db", "ugf_khz", "phase_margin_deg", "idd_ua", "cload_pf", "vcm", "vdd_min", "swing_v", "headroom_v")
CHOICES = ("input", "load", "ibias_ua", "tail_units", "units_per_side", "gm_id_input", "gm_id_load", "gm_id_tail",
           "lengths_um", "tail_length_um", "width_grid_um", "a0_margin_db", "swing_margin_db")


# SPECIFICATION

def read_spec(path):
    data = Fields(load(path), source=path).only("kit", "targets", "choices", "operating")
    name = data.text("kit")
    try:
        kit(name)
    except InputError as error:
        data.fail("kit", str(error).removeprefix("kit: "))
    targets = data.table("targets").only(*TARGETS)
    choices = data.table("choices").only(*CHOICES)
    operating = data.table("operating").only("input_vsd", "load_vds")
    spec = {
        "kit": name,
        "a0_db": targets.number("a0_db", above=0.0),
        "ugf_khz": targets.number("ugf_khz", above=0.0),
        "phase_margin_deg": targets.number("phase_margin_deg", above=0.0),
        "idd_ua": targets.number("idd_ua", above=0.0),
        "cload_pf": targets.number("cload_pf", above=0.0),
        "vcm": targets.number("vcm", above=0.0),
        "vdd_min": targets.number("vdd_min", above=0.0),
        "swing_v": targets.number("swing_v", above=0.0),
        "headroom_v": targets.number("headroom_v", low=0.0),
        "input": choices.text("input"),
        "load": choices.text("load"),
        "ibias_ua": choices.number("ibias_ua", above=0.0),
        "tail_units": choices.count("tail_units"),
        "units_per_side": choices.count("units_per_side"),
        "gm_id_input": choices.number("gm_id_input", above=0.0),
        "gm_id_load": choices.number("gm_id_load", above=0.0),
        "gm_id_tail": choices.number("gm_id_tail", above=0.0),
        "lengths_um": choices.numbers("lengths_um"),
        "tail_length_um": choices.number("tail_length_um", above=0.0),
        "width_grid_um": choices.number("width_grid_um", above=0.0),
        "a0_margin_db": choices.number("a0_margin_db", low=0.0),
        "swing_margin_db": choices.number("swing_margin_db", low=0.0),
        "input_vsd": operating.number("input_vsd", above=0.0),
        "load_vds": operating.number("load_vds", above=0.0),
    }
    for role in ("input", "load"):
        try:
            device_model(name, spec[role])
        except InputError:
            choices.fail(role, f"{spec[role]!r} is not a device of kit {name}")
    if spec["vcm"] - spec["swing_v"] <= 0:
        targets.fail("swing_v", f"vcm {spec['vcm']:g} V less swing_v {spec['swing_v']:g} V reaches below vss")
    return spec


# GM/ID TABLES

class Tables:
    """gm/Id tables on demand, one ngspice run per device and bias condition."""

    def __init__(self, kit_name, cache="build/gmid"):
        self.kit_name = kit_name
        self.cache = cache
        self.loaded = {}

    def get(self, device, lengths, vds, vsb=0.0, process="tt", temp=27):
        key = (device, tuple(lengths), round(vds, 3), round(vsb, 3), process, temp)
        if key not in self.loaded:
            self.loaded[key] = gmid.tables(self.kit_name, device, lengths, process, temp,
                                           round(vds, 3), round(vsb, 3), self.cache)
        return self.loaded[key]


# SIZING

def db(ratio):
    return 20 * math.log10(ratio)


def round_up(value, grid):
    return math.ceil(value / grid - 1e-9) * grid


def size(spec, tables):
    """Hand sizing of the single-stage OTA; returns the sizes and the estimates."""
    # CURRENTS
    i_bias = spec["ibias_ua"] * 1e-6
    i_tail = i_bias * spec["tail_units"]
    i_side = i_tail / 2
    idd = i_bias + i_tail
    if idd * 1e6 > spec["idd_ua"]:
        raise InputError(f"targets.idd_ua: bias and tail take {idd * 1e6:.3g} uA, above {spec['idd_ua']:g} uA")

    # CHANNEL LENGTHS FROM GAIN AND SWING
    lengths = spec["lengths_um"]
    swing = spec["swing_v"]
    # The pair sits in its own n-well on the tail node, so it has no body bias.
    inputs = tables.get(spec["input"], lengths, spec["input_vsd"])
    loads = tables.get(spec["load"], lengths, spec["load_vds"])
    loads_low = tables.get(spec["load"], lengths, spec["vcm"] - swing)
    needed_db = spec["a0_db"] + spec["a0_margin_db"]
    allowed_drop = DROP_DB - spec["swing_margin_db"]
    best = None
    rejected = []
    for length_input in lengths:
        point_input = inputs[length_input].at(spec["gm_id_input"])
        vsd_high = point_input["vgs"] - swing
        if vsd_high <= 0.05:
            rejected.append(f"L_input {length_input:g}: Vsg leaves no room for the swing")
            continue
        inputs_high = tables.get(spec["input"], lengths, vsd_high)
        gds_input_high = inputs_high[length_input].at(spec["gm_id_input"])["gds_id"]
        for length_load in lengths:
            gds_load = loads[length_load].at(spec["gm_id_load"])["gds_id"]
            gds_load_low = loads_low[length_load].at(spec["gm_id_load"])["gds_id"]

            # A0 at vcm and at both ends of the range
            a0 = db(spec["gm_id_input"] / (point_input["gds_id"] + gds_load))
            a0_low = db(spec["gm_id_input"] / (point_input["gds_id"] + gds_load_low))
            a0_high = db(spec["gm_id_input"] / (gds_input_high + gds_load))
            width_input = i_side / point_input["id_per_width"]
            width_load = i_side / loads[length_load].at(spec["gm_id_load"])["id_per_width"]
            area = 2 * (width_input * length_input + width_load * length_load)
            label = f"L_input {length_input:g}, L_load {length_load:g}"

            # least gate area meeting both
            if a0 < needed_db:
                rejected.append(f"{label}: A0 {a0:.1f} dB")
            elif a0 - min(a0_low, a0_high) > allowed_drop:
                rejected.append(f"{label}: swing drop {a0 - min(a0_low, a0_high):.1f} dB")
            elif best is None or area < best["area"]:
                best = {"area": area, "length_input": length_input, "length_load": length_load,
                        "a0_db": a0, "a0_low_db": a0_low, "a0_high_db": a0_high}
    if best is None:
        raise InputError(f"targets.a0_db: no length pair gives {needed_db:g} dB with the swing; "
                         + "; ".join(rejected))

    # WIDTHS
    grid = spec["width_grid_um"]
    units = spec["units_per_side"]
    point_input = inputs[best["length_input"]].at(spec["gm_id_input"])
    point_load = loads[best["length_load"]].at(spec["gm_id_load"])
    width_input = round_up(i_side / point_input["id_per_width"] / units, grid)
    width_load = round_up(i_side / point_load["id_per_width"] / units, grid)
    tails = tables.get(spec["input"], [spec["tail_length_um"]], spec["input_vsd"])
    point_tail = tails[spec["tail_length_um"]].at(spec["gm_id_tail"])
    width_tail = round_up(i_bias / point_tail["id_per_width"], grid)

    # ESTIMATES
    gm = spec["gm_id_input"] * i_side
    cload = spec["cload_pf"] * 1e-12
    ugf = gm / (2 * math.pi * cload)
    if ugf / 1e3 < spec["ugf_khz"]:
        raise InputError(f"targets.ugf_khz: estimated {ugf / 1e3:.4g} kHz is below {spec['ugf_khz']:g} kHz")
    c_mirror = 2 * units * width_load * point_load["cgg_per_width"] + units * width_input * 0.5e-15
    pole = spec["gm_id_load"] * i_side / (2 * math.pi * c_mirror)
    margin = 90 - math.degrees(math.atan(ugf / pole))
    if margin < spec["phase_margin_deg"]:
        raise InputError(f"targets.phase_margin_deg: estimated {margin:.3g} deg is below"
                         f" {spec['phase_margin_deg']:g} deg")
    density = i_side / (units * width_input)
    cold = tables.get(spec["input"], [best["length_input"]], spec["input_vsd"], process="ss", temp=-40)
    vsg_cold = cold[best["length_input"]].at_density(density)["vgs"]
    icm_max = spec["vdd_min"] - 2 / spec["gm_id_tail"] - vsg_cold
    if icm_max < spec["vcm"] + spec["headroom_v"]:
        raise InputError(f"targets.headroom_v: input range ends at {icm_max:.3f} V at ss, -40 C,"
                         f" below vcm + {spec['headroom_v']:g} V")

    # VIEW
    def group(model, width, length, count, drain, gate, source, body):
        return {"model": model, "w": round(width, 3), "l": length, "units": count,
                "d": drain, "g": gate, "s": source, "b": body}

    pmos, nmos = spec["input"], spec["load"]
    return {
        "generated": "written by wimprew size from design/ota.toml and the kit's gm/Id tables; do not edit",
        "cell": "ota",
        "ports": ["vinp", "vinn", "vout", "ibias", "vdda", "vss"],
        "ibias_ua": spec["ibias_ua"],
        "groups": {
            "bias": group(pmos, width_tail, spec["tail_length_um"], 1, "ibias", "ibias", "vdda", "vdda"),
            "tail": group(pmos, width_tail, spec["tail_length_um"], spec["tail_units"], "tail", "ibias", "vdda", "vdda"),
            "inp": group(pmos, width_input, best["length_input"], units, "mirror", "vinp", "tail", "tail"),
            "inn": group(pmos, width_input, best["length_input"], units, "vout", "vinn", "tail", "tail"),
            "diode": group(nmos, width_load, best["length_load"], units, "mirror", "mirror", "vss", "vss"),
            "load": group(nmos, width_load, best["length_load"], units, "vout", "mirror", "vss", "vss"),
        },
        "estimates": {
            "a0_db": round(best["a0_db"], 2),
            "a0_low_db": round(best["a0_low_db"], 2),
            "a0_high_db": round(best["a0_high_db"], 2),
            "ugf_khz": round(ugf / 1e3, 1),
            "phase_margin_deg": round(margin, 1),
            "idd_ua": round(idd * 1e6, 3),
            "icm_max_v": round(icm_max, 3),
        },
    }


def write(view, path):
    write_json(view, path)
