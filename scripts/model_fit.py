#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_fit.py  model parameters from block responses
# ----------------------------------------------------------------------------
"""Fit the parameters of model/alron_fe.va and compare it with the transistors.

Each range's TIA response at out_s is fitted to
    Zt(s) = Z0 (1 + s/wz) / ((1 + s/(Q wn) + s^2/wn^2) (1 + s/wl))
and the post-amplifier with its buffers to
    H(s) = A / ((1 + s/(Qp wp) + s^2/wp^2) (1 + s Rout CL)),
where Rout CL is the buffer's output pole into its load, which the model
makes itself and the fit takes out. Both fits minimise the complex log error
(dB and phase alike) from 1 MHz to a top frequency.
"""

import argparse
import math
import sys

import numpy as np

FIT_START_HZ = 1e6
BAND_FACTOR  = 1.5
REFERENCE_HZ = 10e6
PHASE_WEIGHT = 1.0


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_ac(path, curves=1):
    """Frequencies and complex curves of an ngspice wrdata file of an ac run.

    wrdata writes frequency, real and imaginary part for each vector.
    """
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 * curves:
            raise FitError(f"{path}:{number}: expected {3 * curves} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {line.strip()[:60]}")

    if len(rows) < 10:
        raise FitError(f"{path}: fewer than ten frequencies")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: NaN or infinite values")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{path}: frequency does not increase from above zero")
    if curves > 1 and np.any(data[:, 3::3] != frequency[:, None]):
        raise FitError(f"{path}: curves on different frequencies")
    responses = [data[:, 1 + 3 * index] + 1j * data[:, 2 + 3 * index] for index in range(curves)]
    if any(np.any(response == 0) for response in responses):
        raise FitError(f"{path}: a response is zero")
    return frequency, responses


def read_levels(path):
    """name = value lines, as ngspice prints them."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})")

    levels = {}
    for line in lines:
        name, separator, value = line.partition("=")
        if not separator:
            continue
        try:
            levels[name.strip().lower()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise FitError(f"{path}: not a number: {line.strip()[:60]}")
    return levels


def level(levels, name, path):
    if name not in levels or not math.isfinite(levels[name]):
        raise FitError(f"{path}: no value for {name}")
    return levels[name]


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

def tia_response(frequency, z0, fn, q, fz, fl):
    s = 2j * np.pi * np.asarray(frequency)
    wn = 2 * np.pi * fn
    numerator = 1 + s / (2 * np.pi * fz)
    return z0 * numerator / ((1 + s / (q * wn) + (s / wn) ** 2) * (1 + s / (2 * np.pi * fl)))


def post_response(frequency, gain, fp, qp, load_tau=0.0):
    s = 2j * np.pi * np.asarray(frequency)
    wp = 2 * np.pi * fp
    return gain / ((1 + s / (qp * wp) + (s / wp) ** 2) * (1 + s * load_tau))


def bandwidth(frequency, magnitude_db):
    """Last falling crossing of 3 dB below the level at 10 MHz."""
    reference = np.interp(math.log(REFERENCE_HZ), np.log(frequency), magnitude_db)
    edge = reference - 3
    above = magnitude_db >= edge
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise FitError("the response never falls 3 dB below its 10 MHz level")
    index = falls[-1]
    low, high = magnitude_db[index], magnitude_db[index + 1]
    share = (low - edge) / (low - high)
    return float(math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index])))


# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------

def levenberg_marquardt(residual, start, steps=200):
    """Least squares by Levenberg-Marquardt, with a numerical Jacobian."""
    parameters = np.array(start, dtype=float)
    error = residual(parameters)
    cost = error @ error
    damping = 1e-3
    for _ in range(steps):
        jacobian = np.empty((len(error), len(parameters)))
        for index in range(len(parameters)):
            delta = 1e-7 * max(abs(parameters[index]), 1e-3)
            moved = parameters.copy()
            moved[index] += delta
            jacobian[:, index] = (residual(moved) - error) / delta
        gradient = jacobian.T @ error
        normal = jacobian.T @ jacobian
        while True:
            scaled = normal + damping * np.diag(np.diag(normal) + 1e-12)
            try:
                step = np.linalg.solve(scaled, -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                step = None
            if step is not None:
                trial = parameters + step
                trial_error = residual(trial)
                trial_cost = trial_error @ trial_error
                if np.isfinite(trial_cost) and trial_cost < cost:
                    converged = cost - trial_cost < 1e-12 * cost
                    parameters, error, cost = trial, trial_error, trial_cost
                    damping = max(damping / 3, 1e-12)
                    break
                damping *= 4
            if damping > 1e12:
                return parameters
        if converged:
            break
    return parameters


def log_error(model, measured):
    error = np.log(model / measured)
    return np.concatenate([error.real, PHASE_WEIGHT * np.angle(model / measured)])


def fit_band(frequency, top_hz):
    band = (frequency >= FIT_START_HZ * (1 - 1e-9)) & (frequency <= top_hz)
    if np.count_nonzero(band) < 10:
        raise FitError(f"fewer than ten frequencies between 1 MHz and {top_hz / 1e6:.0f} MHz")
    return band


def fit_tia(frequency, response, top_hz):
    """Z0, fn, Q, fz and fl of one range from its response at out_s."""
    band = fit_band(frequency, top_hz)
    f, h = frequency[band], response[band]
    z0 = float(h[0].real)
    guess = bandwidth(frequency, 20 * np.log10(np.abs(response)))

    # log fn, Q, 1/fz and log fl, in GHz
    def unpack(p):
        inverse = p[2] if abs(p[2]) > 1e-9 else 1e-9
        return z0, math.exp(p[0]) * 1e9, p[1], 1e9 / inverse, math.exp(p[3]) * 1e9

    def residual(p):
        if p[1] <= 0:
            return np.full(2 * len(f), 1e3)
        return log_error(tia_response(f, *unpack(p)), h)

    start = [math.log(guess / 1e9), 0.7, -0.2 * 1e9 / guess, math.log(2 * guess / 1e9)]
    z0, fn, q, fz, fl = unpack(levenberg_marquardt(residual, start))
    return {"z0": z0, "fn": fn, "q": q, "fz": fz, "fl": fl}


def fit_post(frequency, response, top_hz, load_tau):
    """A, fp and Qp of the post-amplifier, with the load pole taken out."""
    band = fit_band(frequency, top_hz)
    f, h = frequency[band], response[band]
    gain = float(h[0].real)

    def residual(p):
        if p[1] <= 0:
            return np.full(2 * len(f), 1e3)
        return log_error(post_response(f, gain, math.exp(p[0]) * 1e9, p[1], load_tau), h)

    p = levenberg_marquardt(residual, [math.log(3.0), 0.6])
    return {"gain": gain, "fp": math.exp(p[0]) * 1e9, "qp": float(p[1])}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def largest_error_db(frequency, model, transistors, top_hz):
    """Largest |dB difference| from 1 MHz to top_hz, and its frequency."""
    band = fit_band(frequency, top_hz)
    difference = np.abs(20 * np.log10(np.abs(model[band]) / np.abs(transistors[band])))
    index = int(np.argmax(difference))
    return float(difference[index]), float(frequency[band][index])


def worst(errors):
    """Name and value of the largest of several errors."""
    if not errors:
        raise FitError("no errors to compare")
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

RANGES = ("high", "low")


def model_card(tia, post, levels):
    """The .model line of the fitted parameters."""
    values = {"vin": levels["vin"]}
    for suffix, name in (("hi", "high"), ("lo", "low")):
        values[f"z0_{suffix}"] = tia[name]["z0"]
        values[f"fn_{suffix}"] = tia[name]["fn"]
        values[f"q_{suffix}"] = tia[name]["q"]
        values[f"fz_{suffix}"] = tia[name]["fz"]
        values[f"fl_{suffix}"] = tia[name]["fl"]
        values[f"vp_{suffix}"] = levels[f"vp_{name}"]
        values[f"vn_{suffix}"] = levels[f"vn_{name}"]
    values["a_post"] = post["gain"]
    values["fp_post"] = post["fp"]
    values["qp_post"] = post["qp"]
    values["share_p"] = levels["share_p"]
    values["rout"] = levels["rout"]
    body = "\n".join(f"+ {name:<8} = {value:.6g}" for name, value in values.items())
    return f".model alron_fe_fit alron_fe\n{body}\n"


def run_fit(args):
    levels_in = read_levels(args.levels)
    levels = {name: level(levels_in, name, args.levels)
              for name in ("vin", "vp_high", "vn_high", "vp_low", "vn_low", "rout", "load_f")}

    tia = {}
    tops = {}
    for name, path in zip(RANGES, (args.chain_high, args.chain_low)):
        frequency, (zt, at_out_s) = read_ac(path, curves=2)
        tops[name] = BAND_FACTOR * bandwidth(frequency, 20 * np.log10(np.abs(zt)))
        tia[name] = fit_tia(frequency, at_out_s, tops[name])

    frequency, (post, at_outp) = read_ac(args.post, curves=2)
    load_tau = levels["rout"] * levels["load_f"]
    fitted = fit_post(frequency, post, max(tops.values()), load_tau)
    levels["share_p"] = float(np.real(at_outp[0] / post[0]))

    with open(args.card, "w") as handle:
        handle.write(model_card(tia, fitted, levels))

    for name in RANGES:
        print(f"fn_{name}_mhz = {tia[name]['fn'] / 1e6:.2f}")
        print(f"q_{name} = {tia[name]['q']:.4f}")
        print(f"fz_{name}_mhz = {tia[name]['fz'] / 1e6:.1f}")
        print(f"fl_{name}_mhz = {tia[name]['fl'] / 1e6:.1f}")
        print(f"z0_{name}_ohm = {tia[name]['z0']:.1f}")
    print(f"fp_post_mhz = {fitted['fp'] / 1e6:.1f}")
    print(f"qp_post = {fitted['qp']:.4f}")
    print(f"a_post = {fitted['gain']:.4f}")


def run_compare(args):
    errors = {}
    for name, chain, model in zip(RANGES, (args.chain_high, args.chain_low),
                                  (args.model_high, args.model_low)):
        frequency, (zt, _) = read_ac(chain, curves=2)
        model_frequency, (model_zt,) = read_ac(model)
        if len(model_frequency) != len(frequency) or np.any(
                np.abs(model_frequency / frequency - 1) > 1e-9):
            raise FitError(f"{model}: not on the frequencies of {chain}")
        f3 = bandwidth(frequency, 20 * np.log10(np.abs(zt)))
        error, where = largest_error_db(frequency, model_zt, zt, BAND_FACTOR * f3)
        errors[name] = error
        print(f"f3_{name}_mhz = {f3 / 1e6:.1f}")
        print(f"model_f3_{name}_mhz = {bandwidth(frequency, 20 * np.log10(np.abs(model_zt))) / 1e6:.1f}")
        print(f"zt_err_{name}_db = {error:.4f}")
        print(f"zt_err_{name}_at_mhz = {where / 1e6:.1f}")
    _, largest = worst(errors)
    print(f"zt_err_db = {largest:.4f}")


def parse_args(argv):
    parser = argparse.ArgumentParser(description="fit and check the front-end model")
    commands = parser.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit", help="fit the model card from block responses")
    fit.add_argument("--chain-high", required=True, help="wrdata: Zt and out_s, high range")
    fit.add_argument("--chain-low", required=True, help="wrdata: Zt and out_s, low range")
    fit.add_argument("--post", required=True, help="wrdata: post-amplifier gain and outp share")
    fit.add_argument("--levels", required=True, help="name = value levels")
    fit.add_argument("--card", required=True, help="model card to write")

    compare = commands.add_parser("compare", help="largest |Zt| difference, model against transistors")
    compare.add_argument("--chain-high", required=True)
    compare.add_argument("--chain-low", required=True)
    compare.add_argument("--model-high", required=True)
    compare.add_argument("--model-low", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        if args.command == "fit":
            run_fit(args)
        else:
            run_compare(args)
    except FitError as error:
        print(f"model_fit.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
