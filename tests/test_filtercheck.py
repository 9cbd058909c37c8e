import math
import threading
from pathlib import Path

import numpy
import pytest

from wimprew import InputError, capplan, filtercheck, identify, prewarp, transient, vcvs, zmodel

ROOT = Path(__file__).parents[1]
DESIGN = prewarp.read_design(ROOT / "design" / "filter.toml")
PLAN = capplan.read_plan(ROOT / "design" / "plan.json")
VALUES = capplan.realised_values(PLAN)
FS = DESIGN["fs_hz"]
GAIN = DESIGN["gain"]
IDEAL = identify.ideal_response(DESIGN["capacitors"], FS)

RESPONSE_LOG = """notch_hz = 50.060731
attenuation_50hz_db = 50.8771529
gain_error_5hz_db = -0.0125193179
gain_error_500hz_db = 0.0330239029
fit_residual_uv = 0.173224602
"""
SUPPLY_LOG = """No. of Data Rows : 1
idd_op_ua = 8.3037052595e+00
qdda                =  -3.98573e-09 from=  1.20000e-04 to=  6.00000e-04
idd_ua = 8.6132510072e+00
idda_ua = 8.3036083001e+00
"""


def model(scale=1.0):
    """The z-model of the plan at the design's A0 with the summing nodes that the prewarp holds, C1 scaled."""
    values = dict(VALUES, C1=VALUES["C1"] * scale)
    return zmodel.Response(zmodel.biquad_network(values, GAIN["a0"], GAIN["a0"], cin=GAIN["cin"], cgd=GAIN["cgd"],
                                                 summing=prewarp.summing_inputs(DESIGN)), FS)


# TOLERANCES

@pytest.mark.parametrize("name, first, second, good", [
    ("notch_hz", 50.0 * (1 + 4.9e-4), 50.0, True),
    ("notch_hz", 50.0 * (1 + 5.1e-4), 50.0, False),
    ("notch_hz", 50.0 * (1 - 4.9e-4), 50.0, True),
    ("notch_hz", 50.0 * (1 - 5.1e-4), 50.0, False),
    ("attenuation_50hz_db", 52.99, 50.0, True),
    ("attenuation_50hz_db", 53.01, 50.0, False),
    ("attenuation_50hz_db", 47.01, 50.0, True),
    ("attenuation_50hz_db", 46.99, 50.0, False),
    ("gain_error_500hz_db", 0.079, 0.03, True),
    ("gain_error_500hz_db", 0.081, 0.03, False),
    ("gain_error_500hz_db", -0.019, 0.03, True),
    ("gain_error_500hz_db", -0.021, 0.03, False),
    ("idd_ua", 8.3 * 1.0999, 8.3, True),
    ("idd_ua", 8.3 * 1.1001, 8.3, False),
    ("idd_ua", 8.3, 8.3, True),
    ("idd_ua", 8.3 * 0.9999, 8.3, False),
    ("psrr_1khz_db", 56.99, 56.0, True),
    ("psrr_1khz_db", 57.01, 56.0, False),
    ("psrr_1khz_db", 55.01, 56.0, True),
    ("psrr_1khz_db", 54.99, 56.0, False),
])
def test_tolerance_just_past(name, first, second, good):
    assert filtercheck.difference(name, first, second)[1] is good


@pytest.mark.parametrize("name, first, second", [
    ("attenuation_50hz_db", 50.0 + 20 * math.log10(2), 50.0),
    ("idd_ua", 16.6, 8.3),
    ("idd_ua", 8.3, 8.6),
    ("psrr_1khz_db", 50.0 + 20 * math.log10(2), 50.0),
])
def test_factor_of_two_or_swapped_sense_misses(name, first, second):
    assert filtercheck.difference(name, first, second)[1] is False


# NOTCH FROM THE SLOPE

@pytest.mark.parametrize("scale", [1.0098, 0.99])
def test_notch_from_slope_against_a_known_notch(scale):
    response = model(scale)
    notch = zmodel.notch(response)[0]
    found = filtercheck.notch_from_slope(response(50.0), zmodel.slope(response, 50.0))
    assert abs(notch - 50.0) > 0.24
    assert found == pytest.approx(notch, abs=2e-3)


# READING THE RUNS

def test_response_log_is_read(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(RESPONSE_LOG)
    found = filtercheck.read_figures(path, filtercheck.RESPONSE_FIGURES)
    assert found == {"notch_hz": 50.060731, "attenuation_50hz_db": 50.8771529,
                     "gain_error_5hz_db": -0.0125193179, "gain_error_500hz_db": 0.0330239029}


def test_supply_log_is_read_among_the_simulator_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(SUPPLY_LOG)
    assert filtercheck.read_figures(path, filtercheck.SUPPLY_FIGURES) == {"idd_ua": 8.6132510072,
                                                                           "idd_op_ua": 8.3037052595}


def test_missing_log_fails(tmp_path):
    with pytest.raises(InputError, match="post.log: missing"):
        filtercheck.read_figures(tmp_path / "post.log", filtercheck.RESPONSE_FIGURES)


@pytest.mark.parametrize("line", ["notch_hz = 50.06x", "notch_hz = nan", "notch_hz =", "notch_hz = 1e999"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "post.log"
    path.write_text(RESPONSE_LOG.replace("notch_hz = 50.060731", line))
    with pytest.raises(InputError, match="post.log:1: cannot read"):
        filtercheck.read_figures(path, filtercheck.RESPONSE_FIGURES)


def test_figure_printed_twice_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(RESPONSE_LOG + "notch_hz = 50.1\n")
    with pytest.raises(InputError, match="notch_hz is printed twice"):
        filtercheck.read_figures(path, filtercheck.RESPONSE_FIGURES)


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(SUPPLY_LOG.replace("idd_op_ua", "idd_op"))
    with pytest.raises(InputError, match="no idd_op_ua"):
        filtercheck.read_figures(path, filtercheck.SUPPLY_FIGURES)


# PSRR FROM THE NOTE

def test_psrr_figures_come_from_the_note():
    assert filtercheck.psrr_figures(ROOT / "doc" / "crosscheck.rst") == (56.266, 56.503)


def psrr_note(tmp_path, tt_row=("56.266", "56.503", "-0.237"), heading=filtercheck.PSRR_HEADING):
    rows = "".join(f"   * - {corner}\n" + "".join(f"     - {cell}\n" for cell in cells)
                   for corner, cells in (("Corner", ("Fit", "DFT", "Difference")), ("tt", tt_row),
                                         ("ss_cold", ("52.407", "52.708", "-0.300"))))
    path = tmp_path / "crosscheck.rst"
    path.write_text(f"Cross-checks\n============\n\n{heading}\n{'-' * len(heading)}\n\nText.\n\n"
                    f".. list-table::\n   :header-rows: 1\n\n{rows}\nAfter the table.\n")
    return path


@pytest.mark.parametrize("tt_row, message", [
    (("56.2x6", "56.503", "-0.237"), "cannot read"),
    (("56.266", "56.503"), "four cells"),
    (("56.266", "56.503", "+0.237"), "not fit less DFT"),
])
def test_garbled_psrr_row_fails(tmp_path, tt_row, message):
    with pytest.raises(InputError, match=message):
        filtercheck.psrr_figures(psrr_note(tmp_path, tt_row))


def test_psrr_note_without_its_section_fails(tmp_path):
    with pytest.raises(InputError, match="no section"):
        filtercheck.psrr_figures(psrr_note(tmp_path, heading="PSRR at 2 kHz"))


# TONES

# An offset, the poles' free response and a random walk, which only the run without input removes
POLE = model().poles()[0]
DRIFT = (3e-3 + (2e-3 * POLE ** numpy.arange(transient.TONE_PERIODS)).real
         + numpy.cumsum(numpy.random.default_rng(1).normal(0.0, 1e-4, transient.TONE_PERIODS)))


def fake_tones(monkeypatch, measured):
    """ngspice stand-in: the tone of the given H on top of a drift that the run without input shares."""
    calls, running, lock = [], [0, 0], threading.Lock()

    def tone_samples(values, gain, fs_hz, frequency_hz, periods, folder, netlist, amplitude, cin=0.0, cgd=0.0):
        with lock:
            running[0] += 1
            running[1] = max(running)
        calls.append((frequency_hz, periods, amplitude))
        angle = 2 * math.pi * frequency_hz / fs_hz * numpy.arange(periods)
        phasor = vcvs.input_phasor(transient.AMPLITUDE, frequency_hz, fs_hz)
        tone = (measured[frequency_hz] * phasor * numpy.exp(1j * angle)).real if amplitude else 0.0
        with lock:
            running[0] -= 1
        return DRIFT[:periods] + tone, 2.0 * periods

    monkeypatch.setattr(transient, "tone_samples", tone_samples)
    return calls, running


def test_tones_recover_a_known_filter(monkeypatch, tmp_path):
    detuned = model(1.0098)
    measured = {50.0: detuned(50.0), 500.0: IDEAL(500.0) * 10 ** (0.02 / 20)}
    calls, running = fake_tones(monkeypatch, measured)
    tones = filtercheck.tone_runs(PLAN, DESIGN, "unused", tmp_path)
    found = filtercheck.tone_figures(tones, IDEAL)

    assert sorted(calls) == [(50.0, 170, 0.0), (50.0, 170, transient.AMPLITUDE), (500.0, 60, transient.AMPLITUDE)]
    assert running[1] <= transient.JOBS
    assert tones[50.0]["measured"] == pytest.approx(measured[50.0], rel=1e-6)
    assert found["notch_hz"] == pytest.approx(zmodel.notch(detuned)[0], abs=5e-3)
    assert found["attenuation_50hz_db"] == pytest.approx(-zmodel.decibels(measured[50.0]), abs=1e-4)
    assert found["gain_error_500hz_db"] == pytest.approx(0.02, abs=1e-6)
    assert (tones[50.0]["cpu_s"], tones[500.0]["cpu_s"], tones["reference_s"]) == (340.0, 120.0, 340.0)


# COMMAND

def run_folders(tmp_path, response_text=RESPONSE_LOG, supply_text=SUPPLY_LOG):
    response_run, supply_run = tmp_path / "response", tmp_path / "supply"
    for folder, name, text in ((response_run, "post.log", response_text), (supply_run, "run.log", supply_text)):
        folder.mkdir()
        if text is not None:
            (folder / name).write_text(text)
    return ["--response-run", str(response_run), "--supply-run", str(supply_run),
            "--note", str(psrr_note(tmp_path)), "--out", str(tmp_path / "table.rst"), "--runs", str(tmp_path / "runs")]


def tones_near_the_log(monkeypatch):
    """Tones whose figures lie within every limit of the response log's."""
    notch = 50.060731
    slope = complex(0.0, -0.04)
    tones = {50.0: {"measured": (50.0 - notch) * slope, "periods": 170, "cpu_s": 240.0, "name": "tone_50hz"},
             500.0: {"measured": IDEAL(500.0) * 10 ** (0.0330239029 / 20), "periods": 60, "cpu_s": 85.0,
                     "name": "tone_500hz"},
             "slope": slope, "folder": "runs", "reference_s": 235.0}
    monkeypatch.setattr(filtercheck, "tone_runs", lambda *arguments: tones)
    return tones


def test_command_writes_and_prints_the_table(monkeypatch, tmp_path, capsys):
    tones_near_the_log(monkeypatch)
    assert filtercheck.main(run_folders(tmp_path)) == 0
    text = (tmp_path / "table.rst").read_text()
    assert text.splitlines()[0] == ".. Generated by make crosscheck (wimprew.filtercheck). Do not edit."
    assert text == capsys.readouterr().out
    for figure in ("notch_hz", "attenuation_50hz_db", "gain_error_500hz_db", "gain_error_5hz_db", "idd_ua",
                   "psrr_1khz_db"):
        assert f"   * - {figure}\n" in text
    assert "missed" not in text
    assert "+0.310 uA (+3.728 %)" in text


def test_command_fails_on_a_difference_outside_its_limit(monkeypatch, tmp_path, capsys):
    tones_near_the_log(monkeypatch)
    doubled = SUPPLY_LOG.replace("idd_ua = 8.6132510072e+00", "idd_ua = 16.6")
    assert filtercheck.main(run_folders(tmp_path, supply_text=doubled)) == 1
    assert "0 to +10 %, missed" in (tmp_path / "table.rst").read_text()
    assert "outside the limit: idd_ua" in capsys.readouterr().err


def test_command_without_post_log_fails_before_any_tone(monkeypatch, tmp_path, capsys):
    def no_tones(*arguments):
        raise AssertionError("a tone ran")

    monkeypatch.setattr(filtercheck, "tone_runs", no_tones)
    assert filtercheck.main(run_folders(tmp_path, response_text=None)) == 1
    assert "post.log: missing" in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()
