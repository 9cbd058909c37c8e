from pathlib import Path

import pytest

from wimprew import InputError, crossings

ROOT = Path(__file__).parents[1]


def test_committed_configuration_is_the_generators():
    locked = crossings.locked_corners(ROOT / crossings.LIMITS)
    assert (ROOT / "signoff" / "crossings.toml").read_text() == crossings.config(locked)


def test_every_combination_is_a_corner_once():
    locked = crossings.locked_corners(ROOT / crossings.LIMITS)
    added = {(process, vdd, temp, passive) for _, process, vdd, temp, passive in crossings.combinations(locked)}
    assert len(added) + len(locked & added) == 36
    assert len(added | {corner for corner in locked if corner[3] is not None}) == 40


def test_missing_limits_fail(tmp_path):
    with pytest.raises(InputError, match="missing"):
        crossings.locked_corners(tmp_path / "none.toml")


def test_corner_without_a_process_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(InputError, match="'tt' lacks process"):
        crossings.locked_corners(path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(InputError, match="no \\[\\[corner\\]\\]"):
        crossings.locked_corners(path)
