import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[1]
PATCH = ROOT / "tests" / "faults" / "c2_clear_open.patch"
LIMIT_MV = 20.0


def run(command, folder, status=0):
    result = subprocess.run(command, cwd=folder, shell=True, capture_output=True, text=True)
    assert result.returncode == status, f"{command}: {result.stdout[-2000:]}{result.stderr[-2000:]}"
    return result.stdout


def vout_error_mv(output):
    """The clear bench's vout figure at tt, from the one line that signoff sim prints for the run."""
    lines = [line for line in output.splitlines() if line.startswith("clear tt:")]
    assert len(lines) == 1, output[-2000:]
    match = re.search(r"\bvout_error_mv=([-+0-9.eE]+)", lines[0])
    assert match, lines[0]
    return float(match.group(1))


def test_figure_reader_needs_exactly_one_run_line():
    assert vout_error_mv("clear tt: v1_error_mv=5.2, vout_error_mv=228.08, release_error_mv=234\n") == 228.08
    for garbled in ("", "clear tt: v1_error_mv=5.2\n", "clear tt: vout_error_mv=1\nclear tt: vout_error_mv=2\n"):
        try:
            vout_error_mv(garbled)
        except AssertionError:
            continue
        raise AssertionError(f"accepted {garbled!r}")


def test_clear_switch_across_c2_wired_open_fails_the_vout_row(tmp_path):
    # a copy of the committed tree with the patch, its schematic and netlist rebuilt
    copy = tmp_path / "copy"
    files = run("git ls-files", ROOT).split()
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    run(f"patch -p1 < {PATCH}", copy)
    run("make renew netlist benches", copy)

    # clear_vout is a binding row, so signoff sim exits 1 when it misses
    output = run("signoff sim signoff/notch_filter.toml clear --corner tt --schematic", copy, status=1)
    assert vout_error_mv(output) > LIMIT_MV
    assert "row clear_vout, missed on the schematic" in output
