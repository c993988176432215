# ----------------------------------------------------------------------------
# test_plots.py  tests of the datasheet plot readers and eye fold
# ----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_response.py"
CASES = ROOT / "tests" / "cases" / "plots"

BIT = 2.0
EDGE = 0.1
LEAD = 20.0
SKIP = 8
DECIDED = 127 - SKIP
STEP = BIT / 50
GRID = 0.01
END = 282.0

ZERO = -0.012
ONE = 0.009

spec = importlib.util.spec_from_file_location("plot_response", SCRIPT)
plot_response = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_response)
prbs = plot_response.prbs


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def prbs_wave(delay, zero=ZERO, one=ONE):
    points = prbs.pwl_points(prbs.prbs7(), BIT, EDGE, LEAD)
    times = np.arange(round(END / GRID) + 1) * GRID
    levels = np.interp(times - delay, [p[0] for p in points], [p[1] for p in points])
    return times, zero + (one - zero) * levels


def write_wrdata(path, scale, values):
    np.savetxt(path, np.column_stack([scale, values]), fmt="%.10e")


def run_folders(tmp_path):
    """Write a valid file for every transistor testbench, as signoff lays them out."""
    frequency = np.logspace(6, 10, 161)
    seconds = np.linspace(0, 14e-9, 701)
    times, wave = prbs_wave(0.5)
    files = {
        "ac/ac_high.txt":             (frequency, np.full(161, 66.5)),
        "ac/ac_low.txt":              (frequency, np.full(161, 56.0)),
        "peaking/peaking_ac_on.txt":  (frequency, np.full(161, 66.5)),
        "peaking/peaking_ac_off.txt": (frequency, np.full(161, 66.5)),
        "peaking/peaking_step_on.txt":  (seconds, np.zeros(701)),
        "peaking/peaking_step_off.txt": (seconds, np.zeros(701)),
        "step/step_high.txt":         (seconds, np.zeros(701)),
        "step/step_low.txt":          (seconds, np.zeros(701)),
        "prbs/prbs_high.txt":         (times * 1e-9, wave),
        "prbs/prbs_low.txt":          (times * 1e-9, wave),
        "noise/noise_high.txt":       (frequency, np.full(161, 4e-12)),
    }
    for name, (scale, values) in files.items():
        path = tmp_path / name
        path.parent.mkdir(exist_ok=True)
        write_wrdata(path, scale, values)
    return [f"--{bench}={tmp_path / bench}" for bench in ("ac", "peaking", "step", "prbs", "noise")]


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reader_takes_first_vector():
    scale, values = plot_response.read_wrdata(CASES / "two_vectors.txt")
    assert list(scale) == [1e6, 1.0592537252e6, 1.1220184543e6]
    assert list(values) == [68.619941552, 68.619614146, 68.619316093]


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "fewer than two"),
    ("one_point.txt", "fewer than two"),
    ("garbled.txt", ":2: not a number"),
    ("one_column.txt", ":1: expected scale and value"),
    ("nan_value.txt", "NaN"),
    ("scale_backwards.txt", "does not increase"),
])
def test_reader_refuses(name, message):
    with pytest.raises(plot_response.PlotError, match=message) as error:
        plot_response.read_wrdata(CASES / name)
    assert name in str(error.value)


# ----------------------------------------------------------------------------
# Eye fold
# ----------------------------------------------------------------------------

def test_fold_of_ramp():
    # A ramp reads back its own time, so the trace start and width are exact
    times = np.linspace(0, END, 2821)
    offsets, traces = plot_response.fold_eye(times, times, 0.7)

    assert traces.shape == (DECIDED, plot_response.EYE_POINTS)
    assert offsets[0] == pytest.approx(-BIT) and offsets[-1] == pytest.approx(BIT)
    instants = LEAD + 0.7 + (SKIP + np.arange(DECIDED)) * BIT
    assert np.allclose(traces, instants[:, None] + offsets[None, :], atol=1e-9)


@pytest.mark.parametrize("delay", [0.5, 3.3])
def test_fold_centres_each_bit(delay):
    times, wave = prbs_wave(delay)
    bits = np.array(prbs.prbs7())
    phase, eye = plot_response.eye_phase(times, wave)
    assert phase == pytest.approx(delay + (EDGE + BIT) / 2, abs=2 * STEP)
    assert eye == pytest.approx(100, abs=0.01)

    offsets, traces = plot_response.fold_eye(times, wave, phase)
    centre = len(offsets) // 2
    assert offsets[centre] == pytest.approx(0)
    levels = np.where(bits[SKIP:] == 1, ONE, ZERO)
    assert np.allclose(traces[:, centre], levels, atol=1e-12)
    assert np.allclose(traces[:, 0], np.where(bits[SKIP - 1:-1] == 1, ONE, ZERO), atol=1e-12)
    assert np.allclose(traces[:, -1][:-1], levels[1:], atol=1e-12)


def test_inverted_wave_gives_negative_eye():
    times, wave = prbs_wave(0.5, zero=ONE, one=ZERO)
    _, eye = plot_response.eye_phase(times, wave)
    assert eye < -90


def test_fold_refuses_short_wave():
    times, wave = prbs_wave(0.5)
    keep = times <= 250
    with pytest.raises(plot_response.PlotError, match="eye needs"):
        plot_response.fold_eye(times[keep], wave[keep], 1.5)


def test_eye_of_flat_file(tmp_path):
    path = tmp_path / "flat.txt"
    write_wrdata(path, np.linspace(0, 300e-9, 301), np.full(301, 0.01))
    with pytest.raises(plot_response.PlotError, match="flat.txt: flat waveform"):
        plot_response.eye_of_file(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_missing_model_file_stops_before_drawing(tmp_path):
    folders = run_folders(tmp_path)
    model = tmp_path / "model"
    model.mkdir()
    write_wrdata(model / "model_high.txt", np.logspace(6, 10, 161), np.full(161, 66.0))
    result = subprocess.run([sys.executable, str(SCRIPT), *folders, f"--model={model}",
                             "--caption", "{bench}", f"--out={tmp_path / 'doc'}"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "model_low.txt: cannot read" in result.stderr
    assert not (tmp_path / "doc").exists()
