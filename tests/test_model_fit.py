# ----------------------------------------------------------------------------
# test_model_fit.py  tests of the model fit and comparison
# ----------------------------------------------------------------------------

import importlib.util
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


def test_fit_writes_the_card(tmp_path, capsys):
    block_files(tmp_path)
    status = model_fit.main(["fit", "--chain-high", str(tmp_path / "chain_high.txt"),
                             "--chain-low", str(tmp_path / "chain_low.txt"),
                             "--post", str(tmp_path / "post.txt"),
                             "--levels", str(tmp_path / "levels.txt"),
                             "--card", str(tmp_path / "card.inc")])
    assert status == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(printed["q_high"]) - 0.8) < 0.016
    assert abs(float(printed["fn_low_mhz"]) - 1000) < 20
    card = (tmp_path / "card.inc").read_text()
    assert card.startswith(".model alron_fe_fit alron_fe")
    assert "+ share_p  = 0.55" in card and "+ vn_lo    = 0.702" in card


def test_fit_without_post_fails(tmp_path):
    block_files(tmp_path)
    (tmp_path / "post.txt").unlink()
    status = model_fit.main(["fit", "--chain-high", str(tmp_path / "chain_high.txt"),
                             "--chain-low", str(tmp_path / "chain_low.txt"),
                             "--post", str(tmp_path / "post.txt"),
                             "--levels", str(tmp_path / "levels.txt"),
                             "--card", str(tmp_path / "card.inc")])
    assert status == 1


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
