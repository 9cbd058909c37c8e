import os
from pathlib import Path

from . import InputError

KITS = {
    "sky130": {
        "pdk": "sky130A",
        "library": "libs.tech/combined/sky130.lib.spice",
        "prefix": "sky130_fd_pr__",
        "devices": {"nfet_g5v0d10v5": "n", "pfet_g5v0d10v5": "p"},
        "processes": ("tt", "ss", "ff", "sf", "fs"),
    },
}


def kit(name):
    if name not in KITS:
        raise InputError(f"kit: unknown kit {name!r} (known: {', '.join(KITS)})")
    return KITS[name]


def folder(name):
    """The kit's folder under PDK_ROOT."""
    entry = kit(name)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    return Path(root) / entry["pdk"]


def model_library(name):
    path = folder(name) / kit(name)["library"]
    if not path.is_file():
        raise InputError(f"kit: {name} has no model library at {path}")
    return path


def device_model(name, device):
    entry = kit(name)
    if device not in entry["devices"]:
        raise InputError(f"model: {device!r} is not a device of kit {name}")
    return entry["prefix"] + device


def spinit(name):
    """The kit's own ngspice start-up lines (its compatibility mode), without comments."""
    path = folder(name) / "libs.tech/ngspice/spinit"
    if not path.is_file():
        raise InputError(f"kit: {name} has no ngspice spinit at {path}")
    return [line.strip() for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("*")]
