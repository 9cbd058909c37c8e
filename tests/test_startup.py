import re
from pathlib import Path

import pytest

from wimprew import InputError, startup

ROOT = Path(__file__).parents[1]
STOP_NS = 2.36998e6
SETTINGS = {"period_ns": 120000, "up_ns": 2000, "bias_ns": 2.002e6, "release_ns": 2.07e6,
            "judged_ns": 2.33998e6, "stop_ns": STOP_NS}
OP_UA = 8.30353
BOUNDS = {"bias_ratio": (0.9, 1.1), "vout_error_mv": (-float("inf"), 20.0)}


def write_run(folder, ratio=1.0, vout_mv=2.29, end_ns=STOP_NS, steps=4646):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settings.txt").write_text(" ".join(f"{key} {value:g}" for key, value in SETTINGS.items()) + "\n")
    (folder / "start.txt").write_text(f"steps {steps} end_ns {end_ns:.9g} idda_ua {ratio * OP_UA:.9g} "
                                      f"vout_judged_mv {vout_mv:g}\n")
    (folder / "op.txt").write_text(f"idda_op_ua {OP_UA}\n")
    return folder


# FIGURES

def test_figures_of_a_run(tmp_path):
    found = startup.measure(write_run(tmp_path, ratio=0.97, vout_mv=-2.5))
    assert found["bias_ratio"] == pytest.approx(0.97)
    assert found["vout_error_mv"] == pytest.approx(2.5)
    assert found["vout_mv"] == pytest.approx(-2.5)


def test_the_bias_ratio_against_a_hand_figure(tmp_path):
    # The tt run's charge over its bias period: 9.9649e-10 C in 120 us is 8.3041 uA, over the
    # operating point's 8.30353 uA.
    (write_run(tmp_path) / "start.txt").write_text(f"steps 4646 end_ns {STOP_NS} idda_ua {9.9649e-10 / 120e-6 * 1e6:.6g} "
                                                   "vout_judged_mv 2.29\n")
    assert startup.measure(tmp_path)["bias_ratio"] == pytest.approx(1.00007, abs=2e-5)


def test_a_run_cut_short_by_a_stall_fails(tmp_path):
    write_run(tmp_path, end_ns=485979, steps=1000)
    with pytest.raises(InputError, match="stall"):
        startup.measure(tmp_path)
    assert startup.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["settings.txt", "start.txt", "op.txt"])
def test_a_missing_file_fails(tmp_path, name):
    (write_run(tmp_path) / name).unlink()
    assert startup.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["steps 4646 end_ns 2.36998E+06 idda_ua 8.3 vout_judged_mv\n",
                                  "steps 4646 end_ns 2.36998E+06 idda_ua nan vout_judged_mv 2.2\n",
                                  "steps 4646 end_ns 2.36998E+06 idda_ua 8.3\n",
                                  "steps 4646 end_ns 2.36998E+06 idda_ua x8.3 vout_judged_mv 2.2\n"])
def test_a_garbled_start_record_fails(tmp_path, text):
    (write_run(tmp_path) / "start.txt").write_text(text)
    assert startup.main([str(tmp_path)]) == 1


def test_an_operating_point_without_current_fails(tmp_path):
    (write_run(tmp_path) / "op.txt").write_text("idda_op_ua 0\n")
    assert startup.main([str(tmp_path)]) == 1


def test_main_prints_the_figures(tmp_path, capsys):
    assert startup.main([str(write_run(tmp_path))]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(printed["bias_ratio"]) == pytest.approx(1.0)
    assert float(printed["vout_error_mv"]) == pytest.approx(2.29)


def test_the_deck_writes_every_setting():
    deck = (ROOT / "bench" / "notch_filter" / "startup.sp").read_text()
    for names, file in ((startup.SETTINGS, "settings.txt"), (startup.START, "start.txt"), (startup.OP, "op.txt")):
        line = next(line for line in deck.splitlines() if line.startswith("echo") and line.endswith(file))
        assert re.findall(r"\b([a-z_]+) \$&", line) == list(names)


# THE WORST CASE

def test_the_limits_are_the_specifications():
    assert startup.limits(ROOT / startup.LIMITS) == {"bias_ratio": (0.9, 1.1),
                                                       "vout_error_mv": (-float("inf"), 20)}


@pytest.mark.parametrize("ratio, met", [(0.8999, False), (0.9001, True), (1.0999, True), (1.1001, False)])
def test_bias_ratio_just_either_side_of_its_bounds(tmp_path, ratio, met):
    write_run(tmp_path / "a", ratio=ratio)
    assert startup.main_worst([str(tmp_path / "a")], BOUNDS) == (0 if met else 1)


@pytest.mark.parametrize("vout_mv, met", [(19.99, True), (20.01, False), (-20.01, False)])
def test_vout_error_just_either_side_of_its_bound(tmp_path, vout_mv, met):
    write_run(tmp_path / "a", vout_mv=vout_mv)
    assert startup.main_worst([str(tmp_path / "a")], BOUNDS) == (0 if met else 1)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_the_worst_run_is_picked_in_either_order(tmp_path, order):
    runs = {"tt": dict(ratio=1.02, vout_mv=2.3), "ff_hot": dict(ratio=0.95, vout_mv=3.1)}
    found = {name: startup.measure(write_run(tmp_path / name, **runs[name])) for name in order}
    picked = startup.worst(found, BOUNDS)
    assert picked["bias_ratio"][0] == "ff_hot" and picked["vout_error_mv"][0] == "ff_hot"
    # a high ratio nearer its bound than a low one is the worse
    found["tt"] = startup.measure(write_run(tmp_path / "tt", ratio=1.07))
    assert startup.worst(found, BOUNDS)["bias_ratio"][0] == "tt"


def test_a_stalled_run_fails_the_worst_case(tmp_path, capsys):
    folders = [str(write_run(tmp_path / "a")), str(write_run(tmp_path / "b", end_ns=1e6))]
    assert startup.main_worst(folders, BOUNDS) == 1
    assert "1 failed" in capsys.readouterr().out


def test_worst_without_folders_fails():
    assert startup.main(["--worst"]) == 1
