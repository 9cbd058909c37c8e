import math
from pathlib import Path

import numpy as np
import pytest

from wimprew import InputError, ota
from wimprew.gmid import Table

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "design" / "ota.toml"


# FIXTURES

@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    return ota.Tables("sky130", tmp_path_factory.mktemp("gmid"))


@pytest.fixture
def spec():
    return ota.read_spec(SPEC)


def edited(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "ota.toml"
    path.write_text(text.replace(old, new))
    return path


# INPUT FILE

def test_wrong_kit_fails(tmp_path):
    with pytest.raises(InputError, match="kit: unknown kit 'nokit'"):
        ota.read_spec(edited(tmp_path, 'kit = "sky130"', 'kit = "nokit"'))


def test_missing_field_is_named(tmp_path):
    with pytest.raises(InputError, match="targets.ugf_khz: missing"):
        ota.read_spec(edited(tmp_path, "ugf_khz = 100.0", ""))


@pytest.mark.parametrize("value", ["0.0", "-10.0"])
def test_non_positive_load_is_named(tmp_path, value):
    with pytest.raises(InputError, match="targets.cload_pf: must be above 0"):
        ota.read_spec(edited(tmp_path, "cload_pf = 10.0", f"cload_pf = {value}"))


def test_unknown_device_is_named(tmp_path):
    with pytest.raises(InputError, match="choices.input: 'pfet_nokit' is not a device"):
        ota.read_spec(edited(tmp_path, 'input = "pfet_g5v0d10v5"', 'input = "pfet_nokit"'))


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(SPEC.read_text()[:200] + "\n[targets\n")
    with pytest.raises(InputError, match="cannot be read as TOML"):
        ota.read_spec(garbled)
    with pytest.raises(InputError, match="file is missing"):
        ota.read_spec(tmp_path / "absent.toml")


# SIZING ON THE KIT'S TABLES

def test_estimates_meet_targets(spec, tables):
    estimates = ota.size(spec, tables)["estimates"]
    assert estimates["a0_db"] >= spec["a0_db"] + spec["a0_margin_db"]
    assert estimates["ugf_khz"] >= spec["ugf_khz"]
    assert estimates["phase_margin_deg"] >= spec["phase_margin_deg"]
    assert estimates["idd_ua"] <= spec["idd_ua"]
    assert estimates["icm_max_v"] >= spec["vcm"] + spec["headroom_v"]


@pytest.mark.parametrize("field, estimate, sense", [
    ("ugf_khz", "ugf_khz", 1),
    ("phase_margin_deg", "phase_margin_deg", 1),
    ("idd_ua", "idd_ua", -1),
])
def test_target_just_past(spec, tables, field, estimate, sense):
    nominal = ota.size(spec, tables)["estimates"][estimate]
    spec[field] = nominal * (1 - sense * 0.002)
    ota.size(spec, tables)
    spec[field] = nominal * (1 + sense * 0.002)
    with pytest.raises(InputError, match=f"targets.{field}"):
        ota.size(spec, tables)


def test_headroom_just_past(spec, tables):
    icm_max = ota.size(spec, tables)["estimates"]["icm_max_v"]
    spec["headroom_v"] = icm_max - spec["vcm"] - 0.002
    ota.size(spec, tables)
    spec["headroom_v"] = icm_max - spec["vcm"] + 0.002
    with pytest.raises(InputError, match="targets.headroom_v"):
        ota.size(spec, tables)


def test_gain_just_past(spec, tables):
    best = ota.size(spec, tables)["estimates"]["a0_db"]
    spec["a0_db"] = best - spec["a0_margin_db"] - 0.02
    ota.size(spec, tables)
    spec["a0_db"] = best - spec["a0_margin_db"] + 0.02
    with pytest.raises(InputError, match="targets.a0_db: no length pair"):
        ota.size(spec, tables)


# SWING CHECK ON MADE-UP TABLES

class MadeUpTables:
    """Square-law-free tables whose gds/Id is set per device and drain bias."""

    def __init__(self, gds_id):
        self.gds_id = gds_id

    def get(self, device, lengths, vds, vsb=0.0, process="tt", temp=27):
        vgs = np.linspace(0.6, 2.5, 200)
        gm_id = np.linspace(25.0, 2.0, 200)
        density = 1e-8 * np.exp(np.linspace(0.0, 6.0, 200))
        key = (device[0], "nominal" if abs(vds - 1.2) < 1e-6 else "low")  # any other bias is a range end
        return {length: Table(device, length, vds, vgs, density, gm_id,
                              np.full(200, self.gds_id[key]), np.full(200, 2e-15)) for length in lengths}


def made_up_spec(spec):
    spec = dict(spec, lengths_um=[4.0], tail_length_um=4.0, a0_db=30.0, vdd_min=5.0, headroom_v=0.0)
    return spec


def drop_gds(drop_db, base_gds, other_gds, gm_id=12.0):
    """gds/Id of one device that lowers A0 by drop_db with the other device unchanged."""
    a0 = gm_id / (base_gds + other_gds)
    return gm_id / (a0 / 10 ** (drop_db / 20)) - other_gds


@pytest.mark.parametrize("worse", ["low", "high"])
def test_swing_drop_in_both_orders(spec, worse):
    spec = made_up_spec(spec)
    allowed = ota.DROP_DB - spec["swing_margin_db"]
    nominal = {("p", "nominal"): 0.03, ("n", "nominal"): 0.01}

    def tables_for(drop_worse, drop_better):
        low = drop_gds(drop_worse if worse == "low" else drop_better, 0.01, 0.03)
        high = drop_gds(drop_worse if worse == "high" else drop_better, 0.03, 0.01)
        return MadeUpTables({**nominal, ("n", "low"): low, ("p", "low"): high})

    # just inside the allowed drop
    view = ota.size(spec, tables_for(allowed - 0.05, 0.2))
    assert math.isclose(view["estimates"]["a0_db"] - min(view["estimates"]["a0_low_db"],
                        view["estimates"]["a0_high_db"]), allowed - 0.05, abs_tol=0.02)

    # just past it
    with pytest.raises(InputError, match="swing drop"):
        ota.size(spec, tables_for(allowed + 0.05, 0.2))
