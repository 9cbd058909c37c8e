import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import InputError
from .kit import kit, model_library

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


class SimulationError(RuntimeError):
    pass


# MODEL HEADER

PASSIVE = {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
GLOBALS = {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0, "corner_factor": 1, "process_mc_factor": 1,
           "mismatch_factor": 1}
MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
OPTIONS = "method=trap"     # solver of every study, Sparse 1.3 as in sign-off


def header(kit_name, process, temp, vdd=None, res=None, cap=None, options=OPTIONS):
    """Model set of one corner, built from the kit's parts as signoff builds it."""
    if process not in kit(kit_name)["processes"]:
        raise InputError(f"process: {process!r} is not a corner of kit {kit_name}")
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVE:
            raise InputError(f"{name}: {value!r} is not high or low")

    # parameters, models and corner files
    folder = model_library(kit_name).parent
    (res_parameters, res_name), (cap_parameters, cap_name) = PASSIVE[res], PASSIVE[cap]
    lines = [f".param {name}={value}" for name, value in GLOBALS.items()]
    includes = [f"continuous/parameters_fet_{process}.spice",
                f"continuous/parameters_res_{res_parameters}.spice",
                f"continuous/parameters_cap_{cap_parameters}.spice"]
    includes += [f"continuous/models_{name}.spice" for name in MODELS]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/res_{res_name}__cap_{cap_name}.spice",
                 f"rescap/res_{res_name}__cap_{cap_name}__lin.spice"]
    for include in includes:
        path = folder / include
        if not path.is_file():
            raise InputError(f"kit: {kit_name} has no {include}")
        lines.append(f".include {path}")

    # temperature, solver and supply
    lines += [f".temp {temp}", f".options {options}"]
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


# RUNNING NGSPICE

def run(deck, folder=None):
    """Run one ngspice deck in batch, one thread; return its standard output."""
    return run_timed(deck, folder)[0]


def run_timed(deck, folder=None, init=()):
    """As run, and the CPU seconds of that ngspice process alone; init adds .spiceinit lines."""
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(folder or scratch)
        work.mkdir(parents=True, exist_ok=True)
        path = work / "run.sp"
        path.write_text(deck)
        # ngspice starts a thread per core unless told otherwise.
        (work / ".spiceinit").write_text("".join(f"{line}\n" for line in ("set num_threads=1", *init)))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(work / "run.out", "w+") as log:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=work, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            log.seek(0)
            output = log.read()

        # CPU time and errors
        seconds = usage.ru_utime + usage.ru_stime
        errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
        if process.returncode != 0 or errors:
            raise SimulationError(f"ngspice failed in {path}: " + "; ".join(errors[:3] or [output[-300:]]))
        return output, seconds


# READING THE OUTPUT

def figures(output):
    """Every 'name = number' line of an ngspice output, the last value of each name."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
