import shutil
from pathlib import Path

import pytest

from wimprew import InputError, gain

CASES = Path(__file__).parent / "cases"
CONFIG = Path(__file__).parents[1] / "signoff" / "ota.toml"


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "ota_runs", folder)
    return folder


def set_figure(runs, corner, figure, text):
    log = runs / corner / "run.log"
    lines = [line if not line.startswith(figure) else f"{figure:20s}=  {text}"
             for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


def set_gain(runs, corner, text):
    set_figure(runs, corner, "a0_db", text)


def drop_figure(runs, corner, figure):
    log = runs / corner / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(figure)))


def test_reads_every_corner(runs):
    table = gain.read(runs, CONFIG)
    assert table["a0_db"]["tt"] == pytest.approx(49.671)
    assert set(table["a0_db"]) == {"tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"}
    assert table["lowest"] == "sf_cold"
    assert table["a0"]["tt"] == pytest.approx(10 ** (49.671 / 20), rel=1e-4)


@pytest.mark.parametrize("low, high", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_lowest_in_both_orders(runs, low, high):
    set_gain(runs, low, "4.500000e+01")
    set_gain(runs, high, "4.600000e+01")
    for corner in ("ff_hot", "fs_hot", "sf_cold"):
        set_gain(runs, corner, "5.000000e+01")
    assert gain.read(runs, CONFIG)["lowest"] == low


def test_missing_corner_names_it(runs):
    shutil.rmtree(runs / "ff_hot")
    with pytest.raises(InputError, match="corner ff_hot"):
        gain.read(runs, CONFIG)


def test_garbled_line_names_it(runs):
    set_gain(runs, "ss_cold", "4.95e+0x1")
    with pytest.raises(InputError, match=r"corner ss_cold: .*run.log:3: cannot read"):
        gain.read(runs, CONFIG)


def test_missing_figure_fails(runs):
    log = runs / "tt" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "a0_db " not in line))
    with pytest.raises(InputError, match="corner tt: .* 0 a0_db lines"):
        gain.read(runs, CONFIG)


@pytest.mark.parametrize("value, good", [("1.000000e-03", True), ("0.000000e+00", False), ("-2.000000e+00", False)])
def test_gain_just_past_unity(runs, value, good):
    set_gain(runs, "fs_hot", value)
    if good:
        assert gain.read(runs, CONFIG)["lowest"] == "fs_hot"
    else:
        with pytest.raises(InputError, match="corner fs_hot: A0 .* not above a gain of 1"):
            gain.read(runs, CONFIG)


def test_reads_capacitances(runs):
    table = gain.read(runs, CONFIG)
    assert table["cgd_ff"]["tt"] == pytest.approx(8.23479)
    assert table["cin_ff"]["tt"] == pytest.approx(149.7507)
    assert table["cin_ff"]["sf_cold"] == pytest.approx(150.3871)
    for figure in ("cin_ff", "cgd_ff"):
        assert set(table[figure]) == set(table["a0_db"])


def test_zero_capacitance_is_read(runs):
    set_figure(runs, "ff_hot", "cgd_ff", "0.000000e+00")
    assert gain.read(runs, CONFIG)["cgd_ff"]["ff_hot"] == 0.0


@pytest.mark.parametrize("figure", ["cin_ff", "cgd_ff"])
def test_missing_capacitance_names_corner(runs, figure):
    drop_figure(runs, "fs_hot", figure)
    with pytest.raises(InputError, match=f"corner fs_hot: .* 0 {figure} lines, one expected"):
        gain.read(runs, CONFIG)


@pytest.mark.parametrize("figure", ["cin_ff", "cgd_ff"])
def test_doubled_capacitance_names_corner(runs, figure):
    log = runs / "ss_cold" / "run.log"
    log.write_text(log.read_text() + f"{figure:20s}=  1.000000e+02\n")
    with pytest.raises(InputError, match=f"corner ss_cold: .* 2 {figure} lines, one expected"):
        gain.read(runs, CONFIG)


@pytest.mark.parametrize("figure, text, message", [
    ("cgd_ff", "8.2e+0x0", r"run.log:6: cannot read"),
    ("cin_ff", "1.49e+02 fF", r"run.log:7: cannot read"),
    ("cgd_ff", "nan", r"cannot read 'cgd_ff"),
    ("cin_ff", "-nan", r"cannot read 'cin_ff"),
    ("cin_ff", "1e999", r"cin_ff of inf is not a finite number"),
    ("cgd_ff", "-1.000000e-03", r"cgd_ff of -0.001 fF is negative"),
    ("cin_ff", "-1.497507e+02", r"cin_ff of -149.751 fF is negative"),
])
def test_bad_capacitance_names_corner(runs, figure, text, message):
    set_figure(runs, "sf_cold", figure, text)
    with pytest.raises(InputError, match=rf"corner sf_cold: .*{message}"):
        gain.read(runs, CONFIG)


def test_nothing_written_on_error(runs, tmp_path):
    set_figure(runs, "tt", "cin_ff", "-1.000000e+00")
    out = tmp_path / "ota_gain.json"
    with pytest.raises(InputError):
        gain.write(gain.read(runs, CONFIG), out)
    assert not out.exists()


def test_garbled_config_fails(runs, tmp_path):
    config = tmp_path / "broken.toml"
    config.write_text("[[corner]\nname = tt\n")
    with pytest.raises(InputError, match="cannot be read as TOML"):
        gain.read(runs, config)


def test_config_without_corners_fails(runs, tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('kind = "analog"\n')
    with pytest.raises(InputError, match="no named"):
        gain.read(runs, config)
