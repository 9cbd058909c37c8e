import json
import math
import shutil
import tomllib
from pathlib import Path

import pytest

from wimprew import InputError, cli, inputs, prewarp
from wimprew.prewarp import Integrator

CASES = Path(__file__).parent / "cases" / "inputs"
LIMITS = Path(__file__).parents[1] / "signoff" / "notch_filter.limits.toml"
BASE = ("filter.toml", "ota_gain.json", "ota.toml", "prewarp.json", "plan.json")
LIST = tomllib.loads((CASES / "cases.toml").read_text())["case"]


def arguments(command, folder, out):
    if command == "prewarp":
        return ["prewarp", "--design", str(folder / "filter.toml"), "--out", str(out / "prewarp.json")]
    if command == "plan":
        return ["plan", "--prewarp", str(folder / "prewarp.json"), "--out", str(out / "plan.json")]
    if command == "state":
        return ["state", "--design", str(folder / "filter.toml"), "--plan", str(folder / "plan.json"),
                "--frequency", "1000", "--out", str(out / "state.sp")]
    if command == "size":
        return ["size", "--spec", str(folder / "ota.toml"), "--design", str(folder / "filter.toml"),
                "--view", str(out / "ota.json"), "--prewarp", str(out / "prewarp.json"),
                "--plan", str(out / "plan.json"), "--schematic", str(out / "xschem"), "--cache", str(out / "gmid")]
    raise AssertionError(f"unknown command {command!r} in {CASES / 'cases.toml'}")


def prepare(case, folder):
    for name in BASE:
        shutil.copy(CASES / name, folder / name)
    shutil.copy(LIMITS, folder / LIMITS.name)
    for name, old, new in case.get("edits", []):
        text = (folder / name).read_text()
        assert old in text, f"{case['name']}: {old!r} is not in {name}"
        (folder / name).write_text(text.replace(old, new, 1))
    if "replace" in case:
        target, source = case["replace"]
        shutil.copy(CASES / source, folder / target)
    if "remove" in case:
        (folder / case["remove"]).unlink()


# CASE LIST

def test_every_case_has_a_name_and_a_verdict():
    names = [case["name"] for case in LIST]
    assert len(names) == len(set(names))
    for case in LIST:
        assert set(case) <= {"name", "command", "edits", "replace", "remove", "status", "expect"}, case["name"]
        assert case.get("status", 1) in (0, 1)
        assert ("expect" in case) == (case.get("status", 1) == 1), case["name"]


@pytest.mark.parametrize("case", LIST, ids=[case["name"] for case in LIST])
def test_case(tmp_path, capsys, case):
    folder, out = tmp_path / "in", tmp_path / "out"
    folder.mkdir()
    prepare(case, folder)
    status = cli.main(arguments(case["command"], folder, out))
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    if case.get("status", 1) == 0:
        assert status == 0 and not lines, captured.err
        assert any(out.iterdir())
        return
    assert status == 1
    assert len(lines) == 1, captured.err
    assert case["expect"] in lines[0]
    assert not out.exists() or not any(out.rglob("*")), sorted(out.rglob("*"))


# EXACT ROOTS

FIRST = Integrator("first", "nagaraj86", "C1", 26.277786, 1.0, {"C5": 1.0, "C6": 1.0})
SECOND = Integrator("second", "ki89", "C2", 26.277786, None, {"C3": 1.0, "C4": 1.0095594, "C7": 26.779371})
GAINS = [1 + 1e-9, 1 + 1e-6, 1.1, 2.0] + [10 ** (exponent / 4) for exponent in range(2, 37)] + [1.25e7, 1e9]


@pytest.mark.parametrize("integrator", [FIRST, SECOND], ids=["nagaraj86", "ki89"])
def test_sympy_and_numpy_roots_agree_from_just_above_one_to_1e9(integrator):
    for a0 in GAINS:
        symbolic = prewarp.exact_sympy(integrator, a0)
        assert prewarp.exact_numpy(integrator, a0) == pytest.approx(symbolic, rel=prewarp.ROOT_AGREEMENT), a0


def test_large_a0_root_against_the_hand_form():
    # at A0 = 1e9 the root is C2 - (Kh + sum K + C2)/A0 to first order, with the next term below 1e-15
    expected = 26.277786 - (1.0 + 2.0 + 26.277786) / 1e9
    assert prewarp.exact_sympy(FIRST, 1e9) == pytest.approx(expected, rel=1e-14)


# JSON READER

def test_json_key_given_twice_names_its_place(tmp_path):
    path = tmp_path / "table.json"
    path.write_text('{"a0_db": {"tt": 49.7, "ss_cold": 49.6}, "cin_ff": {"tt": 1, "tt": 2}}')
    with pytest.raises(InputError, match=r"table.json: cin_ff.tt: given twice"):
        inputs.read_json(path)


def test_json_reads_nan_for_the_readers_to_refuse(tmp_path):
    path = tmp_path / "table.json"
    path.write_text('{"values": {"C1": NaN}}')
    assert math.isnan(inputs.read_json(path)["values"]["C1"])
    assert not inputs.is_number(float("nan")) and not inputs.is_number(True) and inputs.is_number(2)


def test_a_failed_write_keeps_the_old_file(tmp_path):
    path = tmp_path / "view.json"
    inputs.write_json({"a": 1.0}, path)
    with pytest.raises(ValueError):
        inputs.write_json({"a": float("nan")}, path)
    assert json.loads(path.read_text()) == {"a": 1.0}
