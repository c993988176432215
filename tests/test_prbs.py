# ----------------------------------------------------------------------------
# test_prbs.py -- tests of the PRBS7 stimulus and eye script
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "prbs.py"
CASES = ROOT / "tests" / "cases" / "prbs"

BIT = 2.0
EDGE = 0.1
LEAD = 20.0
SKIP = 8
DECIDED = 127 - SKIP
STEP = BIT / 50
GRID = 0.01
END = 300.0

ZERO = 0.030
ONE = 0.080
SWING = ONE - ZERO

spec = importlib.util.spec_from_file_location("prbs", SCRIPT)
prbs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(prbs)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def run(*args, cwd=None, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=cwd)


def stim_points(*args):
    result = run("stim", "--bit-ns", BIT, "--edge-ps", EDGE * 1000, "--lead-ns", LEAD, *args)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(line.startswith("+ ") for line in lines[1:])
    body = " ".join(line.lstrip("+ ") for line in lines)
    head, _, rest = body.partition("PWL(")
    assert rest.endswith(")")
    tokens = rest[:-1].split()
    times = np.array([float(token.rstrip("n")) for token in tokens[0::2]])
    levels = np.array([float(token) for token in tokens[1::2]])
    return head.split(), times, levels


@pytest.fixture(scope="module")
def stim():
    _, times, levels = stim_points()
    return times, levels


def reference_lfsr(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def ideal(stim, delay, zero=ZERO, one=ONE):
    times = np.arange(round(END / GRID) + 1) * GRID
    return times, zero + (one - zero) * np.interp(times - delay, *stim)


def low_pass(times, values, tau):
    # Exact response of one pole to a piecewise linear input on the grid
    decay = math.exp(-GRID / tau)
    output = np.empty_like(values)
    output[0] = values[0]
    for index in range(1, len(values)):
        slope_tau = (values[index] - values[index - 1]) / GRID * tau
        output[index] = (values[index] - slope_tau
                         + (output[index - 1] - values[index - 1] + slope_tau) * decay)
    return output


def write_wrdata(path, times, values):
    # Second vector pair as ngspice writes it, which the script must ignore
    seconds = times * 1e-9
    np.savetxt(path, np.column_stack([seconds, values, seconds, -7 * values]), fmt="%.9e")
    return path


def measure(*runs, polarity="+", against=()):
    args = ["eye", "--bit-ns", BIT, "--lead-ns", LEAD, "--polarity", polarity]
    for pair in against:
        args += ["--against", pair]
    result = run(*args, *[f"{name}={path}" for name, path in runs])
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return figures


def lowpass_eye(tau):
    # Worst one starts from a settled zero, and the ramp acts as a step delayed by about EDGE / 2
    ramp = tau / EDGE * (math.exp(EDGE / tau) - 1)
    closure = 2 * ramp * math.exp(-BIT / tau)
    tolerance = closure * (math.exp(STEP / tau) - 1) + 4 * math.exp(-5 * BIT / tau)
    return 100 * (1 - closure), 100 * tolerance


# ----------------------------------------------------------------------------
# Sequence and stimulus
# ----------------------------------------------------------------------------

def test_prbs7_sequence():
    bits = prbs.prbs7(2 * 127)
    assert bits == reference_lfsr(2 * 127)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]
    assert bits[120:127] == [1] * 7

    seeded = [1] * 7 + bits
    assert all(seeded[n] == seeded[n - 7] ^ seeded[n - 6] for n in range(7, len(seeded)))

    text = "".join(map(str, bits[:127]))
    assert "1111111" in text and "11111111" not in text + text
    assert "000000" in text and "0000000" not in text + text


def test_stim_levels_edges_and_bits(stim):
    times, levels = stim
    bits = prbs.prbs7()

    assert set(levels) == {0, 1}
    assert np.all(np.diff(times) > 0)
    assert times[0] == 0 and np.all(levels[times <= LEAD] == 0)

    changes = np.flatnonzero(np.diff(levels))
    assert len(changes) == sum(a != b for a, b in zip([0] + bits, bits))
    for index in changes:
        start, stop = times[index], times[index + 1]
        assert stop - start == pytest.approx(EDGE, abs=1e-9)
        boundary = (start - LEAD) / BIT
        assert boundary == pytest.approx(round(boundary), abs=1e-9)
        assert levels[index + 1] == bits[round(boundary)]

    centres = LEAD + (np.arange(127) + 0.5) * BIT
    assert list(np.interp(centres, times, levels).astype(int)) == bits
    assert times[-1] <= LEAD + 126 * BIT + EDGE + 1e-9


def test_stim_repeats_to_bit_count():
    # Bit 133 rises, so a stimulus one bit too long shows a late edge
    count = 133
    bits = prbs.prbs7(count + 1)
    assert bits[count] != bits[count - 1]
    _, times, levels = stim_points("--bits", count)

    centres = LEAD + (np.arange(count + 3) + 0.5) * BIT
    expected = [prbs.prbs7()[index % 127] for index in range(count)]
    sampled = np.interp(centres, times, levels).astype(int)
    assert list(sampled[:count]) == expected
    assert list(sampled[count:]) == [expected[-1]] * 3
    assert times[-1] <= LEAD + (count - 1) * BIT + EDGE + 1e-9


def test_stim_name():
    head, _, _ = stim_points("--name", "light")
    assert head[:3] == ["Vlight", "light", "0"]


# ----------------------------------------------------------------------------
# Eye of known signals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [0.5, 3.3])
def test_ideal_with_offset(tmp_path, stim, delay):
    # Both levels above 0 V, so a slicer at 0 V would call every bit a one
    path = write_wrdata(tmp_path / "ideal.txt", *ideal(stim, delay))
    figures = measure(("high", path))

    assert figures["errors_high"] == 0
    assert figures["eye_high_pct"] == pytest.approx(100, abs=0.01)
    assert figures["swing_high_mv"] == pytest.approx(1000 * SWING, abs=0.01)
    assert figures["delay_high_ns"] == pytest.approx(delay + (EDGE + BIT) / 2, abs=2 * STEP)
    assert figures["errors"] == 0
    assert figures["eye_min_pct"] == figures["eye_high_pct"]


def test_polarity_minus_on_normal_waveform(tmp_path, stim):
    path = write_wrdata(tmp_path / "normal.txt", *ideal(stim, 0.5))
    figures = measure(("high", path), polarity="-")

    assert figures["errors_high"] == DECIDED
    assert figures["eye_high_pct"] == pytest.approx(-100, abs=0.01)
    assert figures["swing_high_mv"] == pytest.approx(-1000 * SWING, abs=0.01)


def test_inverted_waveform(tmp_path, stim):
    path = write_wrdata(tmp_path / "inverted.txt", *ideal(stim, 0.5, zero=ONE, one=ZERO))

    figures = measure(("high", path), polarity="+")
    assert figures["errors_high"] == DECIDED
    assert figures["eye_high_pct"] == pytest.approx(-100, abs=0.01)
    assert figures["swing_high_mv"] == pytest.approx(-1000 * SWING, abs=0.01)

    figures = measure(("high", path), polarity="-")
    assert figures["errors_high"] == 0
    assert figures["eye_high_pct"] == pytest.approx(100, abs=0.01)


def test_low_pass_closure(tmp_path, stim):
    tau = 0.8
    delay = 0.52
    times, values = ideal(stim, delay)
    path = write_wrdata(tmp_path / "filtered.txt", times, low_pass(times, values, tau))
    figures = measure(("high", path))

    expected, tolerance = lowpass_eye(tau)
    assert 70 < expected < 90
    assert figures["errors_high"] == 0
    assert figures["eye_high_pct"] == pytest.approx(expected, abs=tolerance)
    assert figures["swing_high_mv"] == pytest.approx(1000 * SWING, abs=0.05)
    assert figures["delay_high_ns"] == pytest.approx(delay + BIT, abs=1.5 * STEP)


@pytest.mark.parametrize("taus", [(0.8, 0.6), (0.6, 0.8)])
def test_smaller_eye_of_two_runs(tmp_path, stim, taus):
    runs = []
    times, values = ideal(stim, 0.52)
    for name, tau in zip(["high", "low"], taus):
        path = write_wrdata(tmp_path / f"{name}.txt", times, low_pass(times, values, tau))
        runs.append((name, path))
    figures = measure(*runs)

    worse = "high" if taus[0] > taus[1] else "low"
    better = "low" if worse == "high" else "high"
    assert figures[f"eye_{worse}_pct"] < figures[f"eye_{better}_pct"] - 5
    assert figures["eye_min_pct"] == figures[f"eye_{worse}_pct"]
    expected, tolerance = lowpass_eye(max(taus))
    assert figures["eye_min_pct"] == pytest.approx(expected, abs=tolerance)


def test_errors_add_over_runs(tmp_path, stim):
    normal = write_wrdata(tmp_path / "normal.txt", *ideal(stim, 0.5))
    inverted = write_wrdata(tmp_path / "inverted.txt", *ideal(stim, 0.5, zero=ONE, one=ZERO))
    figures = measure(("high", normal), ("low", inverted))

    assert figures["errors_high"] == 0
    assert figures["errors_low"] == DECIDED
    assert figures["errors"] == DECIDED
    assert figures["eye_min_pct"] == pytest.approx(-100, abs=0.01)


@pytest.mark.parametrize("scales", [(0.4, 0.7), (0.7, 0.4)])
def test_opening_against_dark_swing(tmp_path, stim, scales):
    # Under light each swing shrinks to a share of the dark one, with an offset
    times, values = ideal(stim, 0.5)
    runs = [("high", write_wrdata(tmp_path / "high.txt", times, values)),
            ("low", write_wrdata(tmp_path / "low.txt", times, 2 * values))]
    for (name, _), scale in zip(list(runs), scales):
        factor = 1 if name == "high" else 2
        lit = 0.5 + scale * factor * (values - ZERO)
        runs.append((f"{name}_lit", write_wrdata(tmp_path / f"{name}_lit.txt", times, lit)))
    figures = measure(*runs, against=["high_lit=high", "low_lit=low"])

    assert figures["eye_high_lit_pct"] == pytest.approx(100, abs=0.01)
    assert figures["eye_high_lit_of_high_pct"] == pytest.approx(100 * scales[0], abs=0.05)
    assert figures["eye_low_lit_of_low_pct"] == pytest.approx(100 * scales[1], abs=0.05)
    assert figures["eye_against_min_pct"] == pytest.approx(100 * min(scales), abs=0.05)
    assert figures["errors"] == 0
    assert figures["against_errors"] == 0


def test_inverted_light_run_against_dark(tmp_path, stim):
    times, values = ideal(stim, 0.5)
    dark = write_wrdata(tmp_path / "dark.txt", times, values)
    lit = write_wrdata(tmp_path / "lit.txt", times, ONE + ZERO - values)
    figures = measure(("dark", dark), ("lit", lit), against=["lit=dark"])

    assert figures["errors_lit"] == DECIDED
    assert figures["eye_lit_of_dark_pct"] == pytest.approx(-100, abs=0.01)
    assert figures["eye_against_min_pct"] < 0
    assert figures["against_errors"] == DECIDED
    assert figures["errors"] == 0
    assert figures["eye_min_pct"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("inverted", ["dark", "lit"])
def test_errors_of_runs_against_others_count_apart(tmp_path, stim, inverted):
    # Errors and the smallest eye of the dark runs leave out the runs held against them
    times, values = ideal(stim, 0.5)
    waves = {"dark": values, "lit": values}
    waves[inverted] = ONE + ZERO - values
    runs = [(name, write_wrdata(tmp_path / f"{name}.txt", times, wave)) for name, wave in waves.items()]
    figures = measure(*runs, against=["lit=dark"])

    assert figures["errors"] == (DECIDED if inverted == "dark" else 0)
    assert figures["against_errors"] == (DECIDED if inverted == "lit" else 0)
    assert figures["eye_min_pct"] == pytest.approx(-100 if inverted == "dark" else 100, abs=0.01)


@pytest.mark.parametrize("pair", ["lit=absent", "absent=dark", "lit=lit", "lit"])
def test_against_needs_two_runs(tmp_path, stim, pair):
    times, values = ideal(stim, 0.5)
    dark = write_wrdata(tmp_path / "dark.txt", times, values)
    lit = write_wrdata(tmp_path / "lit.txt", times, values)
    result = run("eye", "--against", pair, f"dark={dark}", f"lit={lit}")
    assert result.returncode != 0
    assert "--against" in result.stderr
    assert "Traceback" not in result.stderr


def test_relative_path_from_signoff_dir(tmp_path, stim):
    write_wrdata(tmp_path / "prbs_high.txt", *ideal(stim, 0.5))
    args = ["eye", "--bit-ns", BIT, "--lead-ns", LEAD, "high=prbs_high.txt"]

    assert run(*args, cwd=ROOT, signoff_dir=tmp_path).returncode == 0
    assert run(*args, cwd=tmp_path).returncode == 0
    assert run(*args, cwd=ROOT).returncode != 0


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, reason", [
    ("empty.txt",          "fewer than two"),
    ("header.txt",         "not a number"),
    ("garbled.txt",        "not a number"),
    ("one_column.txt",     "columns"),
    ("time_backwards.txt", "time does not increase"),
    ("nan_value.txt",      "NaN"),
])
def test_garbled_file_fails(case, reason):
    result = run("eye", f"high={CASES / case}")
    assert result.returncode != 0
    assert reason in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_file_fails(tmp_path):
    result = run("eye", f"high={tmp_path / 'absent.txt'}")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("stop", [200.0, LEAD + 127 * BIT + BIT])
def test_truncated_waveform_fails(tmp_path, stim, stop):
    times, values = ideal(stim, 0.5)
    keep = times <= stop
    path = write_wrdata(tmp_path / "short.txt", times[keep], values[keep])
    result = run("eye", f"high={path}")
    assert result.returncode != 0
    assert "waveform covers" in result.stderr


def test_flat_waveform_fails(tmp_path):
    times = np.arange(round(END / GRID) + 1) * GRID
    path = write_wrdata(tmp_path / "flat.txt", times, np.full_like(times, ZERO))
    result = run("eye", f"high={path}")
    assert result.returncode != 0
    assert "flat" in result.stderr


def test_one_bad_run_fails_all(tmp_path, stim):
    good = write_wrdata(tmp_path / "good.txt", *ideal(stim, 0.5))
    result = run("eye", f"high={good}", f"low={tmp_path / 'absent.txt'}")
    assert result.returncode != 0


def test_run_without_name_fails(tmp_path, stim):
    path = write_wrdata(tmp_path / "good.txt", *ideal(stim, 0.5))
    assert run("eye", str(path)).returncode != 0


def test_prbs15_is_a_maximal_sequence():
    bits = prbs.prbs15(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    runs = {0: 0, 1: 0}
    length = 0
    for index, bit in enumerate(bits[:32767]):
        length = length + 1 if index and bit == bits[index - 1] else 1
        runs[bit] = max(runs[bit], length)
    assert runs == {0: 14, 1: 15}
