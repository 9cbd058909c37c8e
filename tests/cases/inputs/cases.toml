# Malformed and borderline inputs of the commands that read a file. Each case starts from the base
# files of this folder (filter.toml, ota_gain.json, ota.toml, prewarp.json, plan.json), copied with
# the locked corners file into a fresh folder, and applies its edits there.
#
#   edits    [file, old, new]: the first occurrence of old becomes new, and old must be present
#   replace  [file, case file]: the file is replaced by a file of this folder
#   remove   a file that is deleted
#   status   1 (the default): refused with one line on stderr holding expect, nothing written
#            0: accepted and written

# INFINITE OR NAN NUMBERS

[[case]]
name = "capacitor_infinite"
command = "prewarp"
edits = [["filter.toml", "C3 = 1.0", "C3 = inf"]]
expect = "filter.toml: capacitors.C3: must be a finite number, not inf"

[[case]]
name = "capacitor_nan"
command = "prewarp"
edits = [["filter.toml", "C7 = 26.779371", "C7 = nan"]]
expect = "filter.toml: capacitors.C7: must be a finite number, not nan"

[[case]]
name = "sample_rate_nan"
command = "prewarp"
edits = [["filter.toml", "fs_hz = 8333.3333", "fs_hz = nan"]]
expect = "filter.toml: fs_hz: must be a finite number, not nan"

[[case]]
name = "summing_node_infinite"
command = "prewarp"
edits = [["filter.toml", "summing_node = 0.0", "summing_node = inf"]]
expect = "filter.toml: integrator.first.summing_node: must be a finite number, not inf"

[[case]]
name = "a0_infinite"
command = "prewarp"
edits = [["filter.toml", 'table = "ota_gain.json"', "a0 = inf"], ["filter.toml", 'corner = "tt"', ""],
         ["filter.toml", 'corners = "notch_filter.limits.toml"', ""]]
expect = "filter.toml: gain.a0: must be a finite number, not inf"

[[case]]
name = "gain_table_nan_at_tt"
command = "prewarp"
edits = [["ota_gain.json", "49.72169", "NaN"]]
expect = "ota_gain.json: a0_db.tt: must be a finite number, not nan"

[[case]]
name = "gain_table_infinite_cin"
command = "prewarp"
edits = [["ota_gain.json", "150.2161", "Infinity"]]
expect = "ota_gain.json: cin_ff.ss_cold: must be a finite number, not inf"

[[case]]
name = "plan_value_nan"
command = "plan"
edits = [["prewarp.json", '"C3": 1.0', '"C3": NaN']]
expect = "prewarp.json: values.C3: must be a finite number, not nan"

[[case]]
name = "plan_value_infinite"
command = "plan"
edits = [["prewarp.json", '"C7": 26.779371', '"C7": -Infinity']]
expect = "prewarp.json: values.C7: must be a finite number, not -inf"

[[case]]
name = "plan_view_realised_nan"
command = "state"
edits = [["plan.json", '"realised": 1.0', '"realised": NaN']]
expect = "plan.json: capacitors.C3.realised: must be a finite number, not nan"

[[case]]
name = "ota_target_infinite"
command = "size"
edits = [["ota.toml", "ugf_khz = 100.0", "ugf_khz = inf"]]
expect = "ota.toml: targets.ugf_khz: must be a finite number, not inf"

# UNKNOWN KEYS

[[case]]
name = "top_level_key_misspelled"
command = "prewarp"
edits = [["filter.toml", "fs_hz = 8333.3333", "fs_hertz = 8333.3333"]]
expect = "filter.toml: fs_hertz: unknown key"

[[case]]
name = "gain_key_misspelled"
command = "prewarp"
edits = [["filter.toml", 'corner = "tt"', 'coner = "tt"']]
expect = "filter.toml: gain.coner: unknown key"

[[case]]
name = "integrator_key_unknown"
command = "prewarp"
edits = [["filter.toml", 'kind = "ki89"', "kind = \"ki89\"\nhold = \"C2\""]]
expect = "filter.toml: integrator.second.hold: unknown key"

[[case]]
name = "capacitor_used_by_no_integrator"
command = "prewarp"
edits = [["filter.toml", "Ch1 = 1.0", "Ch1 = 1.0\nC8 = 1.0"]]
expect = "filter.toml: capacitors.C8: is used by no integrator"

[[case]]
name = "gain_given_twice"
command = "prewarp"
edits = [["filter.toml", 'corner = "tt"', "corner = \"tt\"\na0 = 300.0"]]
expect = "filter.toml: gain: a0 and table exclude each other"

[[case]]
name = "gain_table_key_misspelled"
command = "prewarp"
edits = [["ota_gain.json", '"lowest"', '"lowset"']]
expect = "ota_gain.json: lowset: unknown key"

[[case]]
name = "gain_table_unknown_corner_in_cin"
command = "prewarp"
edits = [["ota_gain.json", '"tt": 149.7507,', '"tt": 149.7507, "nokit_corner": 150.0,']]
expect = "ota_gain.json: cin_ff.nokit_corner: is not a corner of a0_db"

[[case]]
name = "ota_choice_misspelled"
command = "size"
edits = [["ota.toml", "ibias_ua = 1.0", "ibias_uA = 1.0"]]
expect = "ota.toml: choices.ibias_uA: unknown key"

[[case]]
name = "prewarp_view_key_misspelled"
command = "plan"
edits = [["prewarp.json", '"values"', '"value"']]
expect = "prewarp.json: value: unknown key"

[[case]]
name = "plan_view_capacitor_key_misspelled"
command = "state"
edits = [["plan.json", '"piece_um": null', '"piece": null']]
expect = "plan.json: capacitors.C3.piece: unknown key"

# NAMES GIVEN TWICE

[[case]]
name = "input_named_twice"
command = "prewarp"
edits = [["filter.toml", 'inputs = ["C5", "C6"]', 'inputs = ["C5", "C6", "C5"]']]
expect = "filter.toml: integrator.first.inputs: 'C5' is named twice"

[[case]]
name = "two_integrators_one_name"
command = "prewarp"
edits = [["filter.toml", 'name = "second"', 'name = "first"']]
expect = "filter.toml: integrator[1].name: 'first' is also integrator[0].name"

[[case]]
name = "two_integrators_one_capacitor"
command = "prewarp"
edits = [["filter.toml", "integrating = \"C2\"\nholding = \"C2\"", "integrating = \"C1\"\nholding = \"C1\""]]
expect = "filter.toml: integrator.second.integrating: 'C1' is also in integrator.first.integrating"

[[case]]
name = "integrating_capacitor_as_an_input"
command = "prewarp"
edits = [["filter.toml", 'inputs = ["C3", "C4", "C7"]', 'inputs = ["C3", "C4", "C7", "C1"]']]
expect = "filter.toml: integrator.second.inputs: 'C1' is also in integrator.first.integrating"

[[case]]
name = "toml_key_twice"
command = "prewarp"
edits = [["filter.toml", "C3 = 1.0", "C3 = 1.0\nC3 = 1.0"]]
expect = "filter.toml: cannot be read as TOML"

[[case]]
name = "json_key_twice"
command = "prewarp"
edits = [["ota_gain.json", '"tt": 49.72169,', '"tt": 49.72169, "tt": 49.8,']]
expect = "ota_gain.json: a0_db.tt: given twice"

# GAIN TABLE AT THE OTHER CORNERS

[[case]]
name = "gain_table_nan_at_ff_hot"
command = "prewarp"
edits = [["ota_gain.json", "49.65773", "NaN"]]
expect = "ota_gain.json: a0_db.ff_hot: must be a finite number, not nan"

[[case]]
name = "gain_table_nan_cgd_at_sf_cold"
command = "prewarp"
edits = [["ota_gain.json", "8.228434", "NaN"]]
expect = "ota_gain.json: cgd_ff.sf_cold: must be a finite number, not nan"

[[case]]
name = "gain_table_without_a_locked_corner"
command = "prewarp"
edits = [["ota_gain.json", '"fs_hot": 49.64457,', ""], ["ota_gain.json", '"fs_hot": 149.5081,', ""],
         ["ota_gain.json", '"fs_hot": 8.270065,', ""]]
expect = "ota_gain.json: a0_db: corner 'fs_hot' of"

[[case]]
name = "gain_table_plain_gain_disagrees"
command = "prewarp"
edits = [["ota_gain.json", '"cin_ff"', '"a0": {"tt": 306.256, "ss_cold": 301.758, "ff_hot": 304.009, "fs_hot": 303.549, "sf_cold": 312.239}, "cin_ff"']]
expect = "ota_gain.json: a0.sf_cold: 312.239 disagrees with a0_db.sf_cold"

[[case]]
name = "gain_table_lowest_wrong"
command = "prewarp"
edits = [["ota_gain.json", '"lowest": "ss_cold"', '"lowest": "tt"']]
expect = "ota_gain.json: lowest: 'tt' is not the corner of the lowest a0_db"

# CORNER CHECK, the z-model notch within 0.15 % of 50 Hz at every corner

[[case]]
name = "corner_check_just_inside"
command = "prewarp"
edits = [["ota_gain.json", "49.59318", "43.96"]]
status = 0

[[case]]
name = "corner_check_just_past"
command = "prewarp"
edits = [["ota_gain.json", "49.59318", "43.955"]]
expect = "ota_gain.json: a0_db: the z-model notch is more than 0.15 % from 50 Hz at corner ss_cold (-0.1501 %)"

[[case]]
name = "corner_check_two_corners"
command = "prewarp"
edits = [["ota_gain.json", "49.59318", "42.0"], ["ota_gain.json", "49.65773", "44.5"]]
expect = "at corner ss_cold (-0.2491 %), ff_hot (-0.2391 %)"

[[case]]
name = "corner_check_two_corners_other_order"
command = "prewarp"
edits = [["ota_gain.json", '"ss_cold": 49.59318,', '"ff_hot": 44.5,'], ["ota_gain.json", '"ff_hot": 49.65773,', '"ss_cold": 42.0,']]
expect = "at corner ss_cold (-0.2491 %), ff_hot (-0.2391 %)"

[[case]]
name = "corner_check_worst_swapped"
command = "prewarp"
edits = [["ota_gain.json", "49.59318", "43.5"], ["ota_gain.json", "49.65773", "42.0"],
         ["ota_gain.json", '"lowest": "ss_cold"', '"lowest": "ff_hot"']]
expect = "at corner ff_hot (-0.3644 %), ss_cold (-0.1712 %)"

[[case]]
name = "corner_check_stops_the_sizing"
command = "size"
edits = [["ota_gain.json", "49.59318", "43.955"]]
expect = "at corner ss_cold (-0.1501 %)"

# CAPACITORS THE PLAN DOES NOT KNOW

[[case]]
name = "plan_input_unknown_capacitor"
command = "plan"
edits = [["prewarp.json", '"C3": 1.0', '"C3": 1.0, "C9": 1.0']]
expect = "prewarp.json: values.C9: not a capacitor of the filter's schematic"

[[case]]
name = "plan_input_holding_copy_given"
command = "plan"
edits = [["prewarp.json", '"C3": 1.0', '"C3": 1.0, "Ch2": 26.0']]
expect = "prewarp.json: values.Ch2: not a capacitor of the filter's schematic"

[[case]]
name = "plan_view_unknown_capacitor"
command = "state"
edits = [["plan.json", '"C3": {', '"C9": {']]
expect = "plan.json: capacitors.C9: not a capacitor of the filter's schematic"

# THE FIELD NAMED

[[case]]
name = "ota_device_unknown"
command = "size"
edits = [["ota.toml", 'input = "pfet_g5v0d10v5"', 'input = "pfet_nokit"']]
expect = "ota.toml: choices.input: 'pfet_nokit' is not a device of kit sky130"

[[case]]
name = "ota_range_below_vss"
command = "size"
edits = [["ota.toml", "vcm = 1.2", "vcm = 0.5"]]
expect = "ota.toml: targets.swing_v: vcm 0.5 V less swing_v 0.6 V reaches below vss"

[[case]]
name = "gain_table_corner_not_locked"
command = "prewarp"
edits = [["ota_gain.json", '"tt": 49.72169,', '"tt": 49.72169, "nokit_corner": 49.7,'],
         ["ota_gain.json", '"tt": 149.7507,', '"tt": 149.7507, "nokit_corner": 150.0,'],
         ["ota_gain.json", '"tt": 8.23479,', '"tt": 8.23479, "nokit_corner": 8.2,']]
expect = "ota_gain.json: a0_db.nokit_corner: not a corner of"

[[case]]
name = "biquad_capacitor_missing"
command = "prewarp"
edits = [["filter.toml", "C7 = 26.779371\n", ""], ["filter.toml", 'inputs = ["C3", "C4", "C7"]', 'inputs = ["C3", "C4"]']]
expect = "filter.toml: capacitors: C7 missing"

[[case]]
name = "prewarp_point_not_in_table"
command = "prewarp"
edits = [["filter.toml", 'corner = "tt"', 'corner = "nokit_corner"']]
expect = "filter.toml: gain.corner: 'nokit_corner' is not a corner of"

# A0 LIMITS AND LARGE A0

[[case]]
name = "a0_exactly_one"
command = "prewarp"
edits = [["filter.toml", 'table = "ota_gain.json"', "a0 = 1.0"], ["filter.toml", 'corner = "tt"', ""],
         ["filter.toml", 'corners = "notch_filter.limits.toml"', ""]]
expect = "filter.toml: gain.a0: must be above 1, not 1"

[[case]]
name = "a0_just_above_one"
command = "prewarp"
edits = [["filter.toml", 'table = "ota_gain.json"', "a0 = 1.000001"], ["filter.toml", 'corner = "tt"', ""],
         ["filter.toml", 'corners = "notch_filter.limits.toml"', ""]]
expect = "filter.toml: gain: at A0 1.000001 the prewarped C2 of integrator.second is -1.2555"

[[case]]
name = "a0_large"
command = "prewarp"
edits = [["filter.toml", 'table = "ota_gain.json"', "a0 = 1.25e7"], ["filter.toml", 'corner = "tt"', ""],
         ["filter.toml", 'corners = "notch_filter.limits.toml"', ""]]
status = 0

[[case]]
name = "a0_largest"
command = "prewarp"
edits = [["filter.toml", 'table = "ota_gain.json"', "a0 = 1e9"], ["filter.toml", 'corner = "tt"', ""],
         ["filter.toml", 'corners = "notch_filter.limits.toml"', ""]]
status = 0

# PIECE LENGTH

[[case]]
name = "piece_just_under_2um"
command = "state"
edits = [["plan.json", '"piece_um": 7.76', '"piece_um": 1.995']]
expect = "plan.json: capacitors.C7.piece_um: piece of 1.995 um is outside 2 to 30 um"

[[case]]
name = "piece_just_over_30um"
command = "state"
edits = [["plan.json", '"piece_um": 7.76', '"piece_um": 30.005']]
expect = "plan.json: capacitors.C7.piece_um: piece of 30.005 um is outside 2 to 30 um"

[[case]]
name = "value_just_under_a_drawable_piece"
command = "plan"
edits = [["prewarp.json", '"C3": 1.0', '"C3": 0.2126']]
expect = "prewarp.json: values.C3: 0.2126 units needs a piece of 1.999 um, under 2 um"

[[case]]
name = "value_just_over_a_drawable_piece"
command = "plan"
edits = [["prewarp.json", '"C3": 1.0', '"C3": 0.2128']]
status = 0

# MISSING, TRUNCATED AND WRONGLY TYPED FILES

[[case]]
name = "design_missing"
command = "prewarp"
remove = "filter.toml"
expect = "filter.toml: file is missing"

[[case]]
name = "gain_table_missing"
command = "prewarp"
remove = "ota_gain.json"
expect = "ota_gain.json: file is missing"

[[case]]
name = "design_truncated"
command = "prewarp"
replace = ["filter.toml", "truncated.toml"]
expect = "filter.toml: cannot be read as TOML"

[[case]]
name = "plan_view_truncated"
command = "state"
replace = ["plan.json", "truncated.json"]
expect = "plan.json: cannot be read as JSON"

[[case]]
name = "gain_table_wrong_type"
command = "prewarp"
replace = ["ota_gain.json", "wrong_type.json"]
expect = "ota_gain.json: a0_db: must be a table"

[[case]]
name = "prewarp_view_a_list"
command = "plan"
replace = ["prewarp.json", "list.json"]
expect = "prewarp.json: must be a JSON object, not list"

[[case]]
name = "capacitor_as_text"
command = "prewarp"
edits = [["filter.toml", "C5 = 1.0", 'C5 = "1.0"']]
expect = "filter.toml: capacitors.C5: must be a number, not '1.0'"

# THE BASE FILES

[[case]]
name = "base_prewarp"
command = "prewarp"
status = 0

[[case]]
name = "base_plan"
command = "plan"
status = 0

[[case]]
name = "base_state"
command = "state"
status = 0
