import hashlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import InputError
from . import spice
from .kit import device_model, kit

REFERENCE_WIDTH = 4.0  # um, every table is per um of this width
QUANTITIES = ("id", "gm", "gds", "cgg")
FLOOR_CURRENT = 1e-10  # A, below this the model's leakage terms take over


# ONE TABLE

@dataclass
class Table:
    """One device at one length, swept in |Vgs| at fixed |Vds| and |Vsb|."""

    device: str
    length: float
    vds: float
    vgs: np.ndarray
    id_per_width: np.ndarray  # A/um
    gm_id: np.ndarray  # 1/V
    gds_id: np.ndarray  # 1/V
    cgg_per_width: np.ndarray  # F/um

    def _pick(self, key, value, name):
        order = np.argsort(key)
        lowest, highest = key[order][0], key[order][-1]
        if not lowest <= value <= highest:
            raise InputError(
                f"{name} {value:g} is outside the table of {self.device} at L = {self.length:g} um"
                f" ({lowest:.3g} to {highest:.3g})")
        point = {"vgs": self.vgs, "id_per_width": self.id_per_width, "gm_id": self.gm_id,
                 "gds_id": self.gds_id, "cgg_per_width": self.cgg_per_width}
        return {label: float(np.interp(value, key[order], values[order])) for label, values in point.items()}

    def at(self, gm_id):
        return self._pick(self.gm_id, gm_id, "gm/Id")

    def at_density(self, id_per_width):
        return self._pick(np.log(self.id_per_width), np.log(id_per_width), "log Id/W")


# SWEEP

def deck(kit_name, device, lengths, process, temp, vds, vsb):
    model = device_model(kit_name, device)
    sign = 1 if kit(kit_name)["devices"][device] == "n" else -1
    lines = [f"* gm/Id tables of {device}", spice.header(kit_name, process, temp).rstrip(),
             f"vd d 0 {sign * vds}", "vg g 0 0", f"vb b 0 {-sign * vsb}"]
    saved = []
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 b {model} w={REFERENCE_WIDTH} l={length}")
        saved += [f"@m.xm{index}.m{model}[{name}]" for name in QUANTITIES]
    lines += [".control", "save " + " ".join(saved), f"dc vg 0 {sign * 2.5} {sign * 0.005}",
              "wrdata table.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tables(kit_name, device, lengths, process="tt", temp=27, vds=1.0, vsb=0.0, cache="build/gmid"):
    """Generate (or reuse) the tables of one device at several lengths with ngspice."""
    lengths = [float(length) for length in lengths]
    text = deck(kit_name, device, lengths, process, temp, vds, vsb)

    # cached by the deck's hash
    key = hashlib.sha1(text.encode()).hexdigest()[:12]
    folder = Path(cache) / f"{device}_{process}_{key}"
    data = folder / "table.dat"
    if not data.is_file():
        spice.run(text, folder)
    return parse(data, device, lengths, vds)


# READING THE SWEEP

def parse(path, device, lengths, vds):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: gm/Id table is missing")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: gm/Id table cannot be read ({error})") from None

    # wrdata writes the sweep beside every vector
    width = 2 * len(QUANTITIES) * len(lengths)
    if raw.shape[1] != width or raw.shape[0] < 20:
        raise InputError(f"{path}: gm/Id table has {raw.shape[1]} columns and {raw.shape[0]} rows,"
                         f" {width} columns expected")
    vgs = np.abs(raw[:, 0])
    result = {}
    for index, length in enumerate(lengths):
        base = 2 * len(QUANTITIES) * index
        current, gm, gds, cgg = (np.abs(raw[:, base + 2 * k + 1]) for k in range(len(QUANTITIES)))
        on = current > FLOOR_CURRENT
        if on.sum() < 10:
            raise InputError(f"{path}: L = {length:g} um has no conducting rows")

        # strong side of the gm/Id peak, where it falls with Vgs
        peak = np.flatnonzero(on)[np.argmax(gm[on] / current[on])]
        keep = np.arange(len(vgs)) >= peak
        result[length] = Table(
            device=device, length=length, vds=vds, vgs=vgs[keep],
            id_per_width=current[keep] / REFERENCE_WIDTH, gm_id=gm[keep] / current[keep],
            gds_id=gds[keep] / current[keep], cgg_per_width=cgg[keep] / REFERENCE_WIDTH)
    return result
