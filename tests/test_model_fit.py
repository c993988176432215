# ----------------------------------------------------------------------------
# test_model_fit.py  tests of the model fit and comparison
# ----------------------------------------------------------------------------

import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

spec = importlib.util.spec_from_file_location("model_fit", ROOT / "scripts" / "model_fit.py")
model_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_fit)

FREQUENCY = np.logspace(6, 10, 161)
LOAD_TAU = 156 * 150e-15


def write_ac(path, *curves):
    columns = []
    for curve in curves:
        columns += [FREQUENCY, curve.real, curve.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def close(value, expected, share=0.02):
    return abs(value / expected - 1) < share


# ----------------------------------------------------------------------------
# Fits of known responses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fz", [-3e9, 1.2e9])
def test_tia_fit_recovers_poles_and_zero(fz):
    truth = {"z0": -3000.0, "fn": 500e6, "q": 0.8, "fz": fz, "fl": 800e6}
    response = model_fit.tia_response(FREQUENCY, **truth)
    fitted = model_fit.fit_tia(FREQUENCY, response, 1.5e9)
    for name, value in truth.items():
        assert close(fitted[name], value), (name, fitted[name], value)


def test_tia_fit_tells_pole_pair_from_later_pole():
    truth = {"z0": -700.0, "fn": 1.0e9, "q": 0.9, "fz": -4e9, "fl": 2.0e9}
    response = model_fit.tia_response(FREQUENCY, **truth)
    fitted = model_fit.fit_tia(FREQUENCY, response, 3e9)
    assert close(fitted["fn"], 1.0e9) and close(fitted["fl"], 2.0e9)
    assert close(fitted["q"], 0.9) and close(fitted["fz"], -4e9)


def test_post_fit_takes_out_the_load_pole():
    response = model_fit.post_response(FREQUENCY, -0.9, 3.5e9, 0.6, LOAD_TAU)
    fitted = model_fit.fit_post(FREQUENCY, response, 2e9, LOAD_TAU)
    assert close(fitted["gain"], -0.9) and close(fitted["fp"], 3.5e9) and close(fitted["qp"], 0.6)

    ignored = model_fit.fit_post(FREQUENCY, response, 2e9, 0.0)
    assert not close(ignored["fp"], 3.5e9, 0.05)


def test_bandwidth_of_one_pole():
    response = 1000 / (1 + 1j * FREQUENCY / 500e6)
    f3 = model_fit.bandwidth(FREQUENCY, 20 * np.log10(np.abs(response)))
    assert abs(f3 / 500e6 - 1) < 0.01


def test_bandwidth_needs_a_fall():
    with pytest.raises(model_fit.FitError):
        model_fit.bandwidth(FREQUENCY, np.zeros_like(FREQUENCY))


# ----------------------------------------------------------------------------
# Largest error and worst range
# ----------------------------------------------------------------------------

def test_largest_error_finds_size_and_place():
    transistors = 1000 / (1 + 1j * FREQUENCY / 500e6)
    model = transistors.copy()
    model[60] *= 10 ** (0.5 / 20)
    model[20] *= 10 ** (-0.2 / 20)
    model[150] *= 10 ** (3 / 20)
    error, where = model_fit.largest_error_db(FREQUENCY, model, transistors, 1.5e9)
    assert abs(error - 0.5) < 1e-6
    assert where == FREQUENCY[60]


@pytest.mark.parametrize("errors, expected", [
    ({"high": 0.3, "low": 0.7}, ("low", 0.7)),
    ({"high": 0.7, "low": 0.3}, ("high", 0.7)),
])
def test_worst_in_both_orders(errors, expected):
    assert model_fit.worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.worst({})


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(model_fit.FitError, match="cannot read"):
        model_fit.read_ac(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", ["garbled_ac.txt", "short_rows.txt"])
def test_garbled_file_fails(case):
    with pytest.raises(model_fit.FitError):
        model_fit.read_ac(CASES / case)


def test_backwards_frequency_fails(tmp_path):
    path = tmp_path / "backwards.txt"
    response = 1000 / (1 + 1j * FREQUENCY / 500e6)
    np.savetxt(path, np.column_stack([FREQUENCY[::-1], response.real, response.imag]))
    with pytest.raises(model_fit.FitError, match="does not increase"):
        model_fit.read_ac(path)


def test_missing_level_fails():
    levels = model_fit.read_levels(CASES / "levels_no_vn_low.txt")
    assert levels["rout"] == 156
    with pytest.raises(model_fit.FitError, match="vn_low"):
        model_fit.level(levels, "vn_low", "levels_no_vn_low.txt")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def block_files(folder):
    post = model_fit.post_response(FREQUENCY, -0.9, 3.5e9, 0.6, LOAD_TAU)
    for name, truth in (("high", (-3000.0, 500e6, 0.8, -3e9, 800e6)),
                        ("low", (-700.0, 1.0e9, 0.9, -4e9, 1.5e9))):
        at_out_s = model_fit.tia_response(FREQUENCY, *truth)
        write_ac(folder / f"chain_{name}.txt", at_out_s * post, at_out_s)
    write_ac(folder / "post.txt", post, 0.55 * post)
    (folder / "levels.txt").write_text(
        "vin = 0.83\nvp_high = 0.704\nvn_high = 0.703\nvp_low = 0.705\nvn_low = 0.702\n"
        "load_f = 1.5e-13\nrout = 156\n")
    for name, corner, gain, current, compressed in (
            ("high", 30e3, 2700, SWEEP, COMPRESSION),
            ("low", 12e3, 637, np.arange(0, 1.0001e-3, 10e-6), {"usat": 0.193, "fold": 0.31, "knee": 0.0155})):
        response = closed_loop(LOW_FREQUENCY, corner)
        np.savetxt(folder / f"closed_{name}.txt",
                   np.column_stack([LOW_FREQUENCY, response.real, response.imag] * 2), fmt="%.10e")
        np.savetxt(folder / f"sweep_{name}.txt",
                   np.column_stack([current, model_fit.compression(gain * current, **compressed)]))


def fit_files(folder):
    return ["fit"] + [item for name in ("chain_high", "chain_low", "post", "levels", "closed_high",
                                        "closed_low", "sweep_high", "sweep_low")
                      for item in (f"--{name.replace('_', '-')}", str(folder / f"{name}.txt"))] + \
        ["--card", str(folder / "card.inc")]


def test_fit_writes_the_card(tmp_path, capsys):
    block_files(tmp_path)
    status = model_fit.main(fit_files(tmp_path))
    assert status == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(printed["q_high"]) - 0.8) < 0.016
    assert abs(float(printed["fn_low_mhz"]) - 1000) < 20
    assert abs(float(printed["fc_high_khz"]) - 30) < 0.3
    assert abs(float(printed["fc_low_khz"]) - 12) < 0.12
    assert abs(float(printed["fold_low"]) - 0.31) < 0.006
    assert abs(float(printed["usat_high_mv"]) - 224) < 4
    card = (tmp_path / "card.inc").read_text()
    assert card.startswith(".model alron_fe_fit alron_fe")
    assert "+ share_p  = 0.55" in card and "+ vn_lo    = 0.702" in card
    assert "+ fc_hi    = 3" in card and "+ fold_hi  = 0.06" in card


@pytest.mark.parametrize("missing", ["post.txt", "closed_low.txt", "sweep_high.txt"])
def test_fit_without_a_file_fails(tmp_path, missing):
    block_files(tmp_path)
    (tmp_path / missing).unlink()
    assert model_fit.main(fit_files(tmp_path)) == 1


def test_fit_with_the_loop_open_fails(tmp_path, capsys):
    block_files(tmp_path)
    shutil.copy(tmp_path / "chain_high.txt", tmp_path / "closed_high.txt")
    assert model_fit.main(fit_files(tmp_path)) == 1
    assert "closed_high.txt" in capsys.readouterr().err


def test_compare_prints_the_worst_range(tmp_path, capsys):
    block_files(tmp_path)
    for name, shift_db in (("high", 0.2), ("low", 0.6)):
        frequency, (zt, _) = model_fit.read_ac(tmp_path / f"chain_{name}.txt", curves=2)
        write_ac(tmp_path / f"model_{name}.txt", zt * 10 ** (shift_db / 20))
    status = model_fit.main(["compare", "--chain-high", str(tmp_path / "chain_high.txt"),
                             "--chain-low", str(tmp_path / "chain_low.txt"),
                             "--model-high", str(tmp_path / "model_high.txt"),
                             "--model-low", str(tmp_path / "model_low.txt")])
    assert status == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(printed["zt_err_db"]) - 0.6) < 1e-3
    assert abs(float(printed["zt_err_high_db"]) - 0.2) < 1e-3


def test_compare_on_other_frequencies_fails(tmp_path):
    block_files(tmp_path)
    coarse = FREQUENCY[::2]
    np.savetxt(tmp_path / "model_high.txt",
               np.column_stack([coarse, np.ones_like(coarse), np.zeros_like(coarse)]))
    status = model_fit.main(["compare", "--chain-high", str(tmp_path / "chain_high.txt"),
                             "--chain-low", str(tmp_path / "chain_low.txt"),
                             "--model-high", str(tmp_path / "model_high.txt"),
                             "--model-low", str(tmp_path / "chain_low.txt")])
    assert status == 1


# ----------------------------------------------------------------------------
# DC loop corner
# ----------------------------------------------------------------------------

LOW_FREQUENCY = np.logspace(2, 10, 321)


def closed_loop(frequency, corner):
    s = 2j * np.pi * frequency
    high_pass = (s / (2 * np.pi * corner)) / (1 + s / (2 * np.pi * corner))
    return high_pass * 2700 / (1 + s / (2 * np.pi * 500e6))


@pytest.mark.parametrize("corner", [8e3, 60e3])
def test_low_corner_of_a_high_pass(corner):
    response = closed_loop(LOW_FREQUENCY, corner)
    found = model_fit.low_corner(LOW_FREQUENCY, 20 * np.log10(np.abs(response)))
    assert close(found, corner, 0.01)


def test_low_corner_is_not_the_upper_edge():
    response = closed_loop(LOW_FREQUENCY, 20e3)
    found = model_fit.low_corner(LOW_FREQUENCY, 20 * np.log10(np.abs(response)))
    upper = model_fit.bandwidth(LOW_FREQUENCY, 20 * np.log10(np.abs(response)))
    assert close(found, 20e3, 0.01) and close(upper, 500e6, 0.01)


def test_open_loop_has_no_low_corner():
    response = 2700 / (1 + 2j * np.pi * LOW_FREQUENCY / 500e6)
    with pytest.raises(model_fit.FitError, match="low end"):
        model_fit.low_corner(LOW_FREQUENCY, 20 * np.log10(np.abs(response)))


# ----------------------------------------------------------------------------
# Output compression
# ----------------------------------------------------------------------------

SWEEP = np.arange(0, 300.1e-6, 5e-6)
COMPRESSION = {"usat": 0.224, "fold": 0.066, "knee": 0.025}


def test_compression_is_linear_below_and_folds_above():
    u = np.array([0.0, 0.01, 1.0, 1.1])
    y = model_fit.compression(u, **COMPRESSION)
    assert y[0] == 0
    assert y[1] == pytest.approx(0.01, rel=0.01)
    # beyond the corner the output follows the line of slope -fold
    assert y[3] - y[2] == pytest.approx(-0.066 * 0.1, rel=0.02)
    assert 0.19 < model_fit.compression(np.linspace(0, 0.8, 801), **COMPRESSION).max() < 0.23


@pytest.mark.parametrize("sign", [1, -1])
def test_compression_fit_recovers_its_parameters(sign):
    output = 0.001 + sign * model_fit.compression(2700 * SWEEP, **COMPRESSION)
    fitted = model_fit.fit_compression(SWEEP, output)
    assert close(fitted["gain"], 2700, 0.01)
    for name, value in COMPRESSION.items():
        assert close(fitted[name], value), (name, fitted[name], value)
    assert fitted["error"] < 1e-5
    assert 110e-6 <= fitted["peak_at"] <= 120e-6


def test_compression_fit_tells_the_ranges_apart():
    low = {"usat": 0.193, "fold": 0.31, "knee": 0.0155}
    current = np.arange(0, 1.0001e-3, 10e-6)
    fitted = model_fit.fit_compression(current, model_fit.compression(637 * current, **low))
    assert close(fitted["gain"], 637, 0.01) and close(fitted["fold"], 0.31)
    assert close(fitted["usat"], 0.193) and close(fitted["knee"], 0.0155)


def test_sweep_with_no_peak_fails():
    with pytest.raises(model_fit.FitError, match="peak"):
        model_fit.fit_compression(*model_fit.read_sweep(CASES / "sweep_no_peak.txt"))


@pytest.mark.parametrize("case", ["sweep_nan.txt", "sweep_three_columns.txt"])
def test_garbled_sweep_fails(case):
    with pytest.raises(model_fit.FitError):
        model_fit.read_sweep(CASES / case)


def test_sweep_must_start_at_zero(tmp_path):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.column_stack([SWEEP + 1e-6, 2700 * SWEEP]))
    with pytest.raises(model_fit.FitError, match="from zero"):
        model_fit.read_sweep(path)


# ----------------------------------------------------------------------------
# One level
# ----------------------------------------------------------------------------

BITS = [0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1]


def bit_wave(bits, one, zero, wander=0.0):
    """Levels held for 2 ns bits after a 20 ns lead, with a slow upward drift."""
    times = np.arange(0, 20 + 2 * len(bits) + 2, 0.01)
    index = np.clip(((times - 20) // 2).astype(int), 0, len(bits) - 1)
    level = np.where(np.asarray(bits)[index] == 1, one, zero)
    return times, np.where(times < 20, zero, level) + wander * times


def test_settled_swing_reads_the_longest_runs():
    times, values = bit_wave(BITS, 0.200, 0.010)
    assert model_fit.settled_swing(times, values, BITS, 2.0, 20.0) == pytest.approx(0.190, abs=1e-6)
    # the longest zero run ends at bit 9, the longest one run at bit 4: 10 ns apart
    times, values = bit_wave(BITS, 0.200, 0.010, wander=1e-3)
    assert model_fit.settled_swing(times, values, BITS, 2.0, 20.0) == pytest.approx(0.190 - 0.010, abs=1e-4)


def test_settled_swing_needs_the_whole_pattern():
    times, values = bit_wave(BITS, 0.2, 0.0)
    keep = times < 40
    with pytest.raises(model_fit.FitError, match="covers"):
        model_fit.settled_swing(times[keep], values[keep], BITS, 2.0, 20.0)


@pytest.mark.parametrize("model, transistors, expected", [
    (0.240, 0.200, 20.0), (0.160, 0.200, 20.0), (0.200, 0.160, 25.0), (0.100, 0.200, 50.0),
])
def test_level_error_has_no_sign(model, transistors, expected):
    assert model_fit.level_error_pct(model, transistors) == pytest.approx(expected)


def test_one_level_command(tmp_path, capsys):
    pattern = "".join(map(str, BITS))
    for name, one in (("chain", 0.200), ("model", 0.230)):
        times, values = bit_wave(BITS, one, 0.001)
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([times * 1e-9, values]))
    status = model_fit.main(["one-level", "--bits", pattern, "--chain", str(tmp_path / "chain.txt"),
                             "--model", str(tmp_path / "model.txt")])
    assert status == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["one_level_chain_mv"]) == pytest.approx(199.0, abs=0.01)
    assert float(printed["one_level_model_mv"]) == pytest.approx(229.0, abs=0.01)
    assert float(printed["one_level_err_pct"]) == pytest.approx(100 * 30 / 199, abs=0.01)


@pytest.mark.parametrize("bits", ["", "0120"])
def test_one_level_needs_a_pattern(tmp_path, bits):
    times, values = bit_wave(BITS, 0.2, 0.0)
    np.savetxt(tmp_path / "wave.txt", np.column_stack([times * 1e-9, values]))
    status = model_fit.main(["one-level", "--bits", bits, "--chain", str(tmp_path / "wave.txt"),
                             "--model", str(tmp_path / "wave.txt")])
    assert status == 1


def test_one_level_of_a_missing_wave_fails(tmp_path):
    times, values = bit_wave(BITS, 0.2, 0.0)
    np.savetxt(tmp_path / "wave.txt", np.column_stack([times * 1e-9, values]))
    status = model_fit.main(["one-level", "--bits", "".join(map(str, BITS)),
                             "--chain", str(tmp_path / "wave.txt"), "--model", str(tmp_path / "absent.txt")])
    assert status == 1
