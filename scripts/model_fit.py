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
(dB and phase alike) from 1 MHz to a top frequency, with the DC loop open.

The DC loop's corner is the lower -3 dB frequency of the chain with the loop
closed, and the output compression is fitted to a DC sweep of light with the
loop open.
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

def read_rows(path, columns, least, what):
    """Finite number rows of an ngspice wrdata file, each of `columns` fields."""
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
        if len(fields) != columns:
            raise FitError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {line.strip()[:60]}")

    if len(rows) < least:
        raise FitError(f"{path}: fewer than ten {what}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: NaN or infinite values")
    return data


def read_ac(path, curves=1):
    """Frequencies and complex curves of an ngspice wrdata file of an ac run.

    wrdata writes frequency, real and imaginary part for each vector.
    """
    data = read_rows(path, 3 * curves, 10, "frequencies")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{path}: frequency does not increase from above zero")
    if curves > 1 and np.any(data[:, 3::3] != frequency[:, None]):
        raise FitError(f"{path}: curves on different frequencies")
    responses = [data[:, 1 + 3 * index] + 1j * data[:, 2 + 3 * index] for index in range(curves)]
    if any(np.any(response == 0) for response in responses):
        raise FitError(f"{path}: a response is zero")
    return frequency, responses


def read_sweep(path):
    """Swept values and one result of an ngspice wrdata file of a dc run."""
    data = read_rows(path, 2, 10, "points")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] != 0:
        raise FitError(f"{path}: the sweep does not rise from zero")
    return data[:, 0], data[:, 1]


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


def low_corner(frequency, magnitude_db):
    """First rising crossing of 3 dB below the level at 10 MHz."""
    reference = np.interp(math.log(REFERENCE_HZ), np.log(frequency), magnitude_db)
    edge = reference - 3
    above = magnitude_db >= edge
    rises = np.nonzero(~above[:-1] & above[1:] & (frequency[1:] <= REFERENCE_HZ))[0]
    if len(rises) == 0:
        raise FitError("the response does not fall 3 dB below its 10 MHz level at the low end")
    index = rises[0]
    low, high = magnitude_db[index], magnitude_db[index + 1]
    share = (edge - low) / (high - low)
    return float(math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index])))


def compression(u, usat, fold, knee):
    """Compressed output of the linear output u, as the model computes it:
    zero and of unit slope at zero light."""
    base = usat * (1 + fold)

    def lesser(value):
        b = base - fold * value
        return (value + b) / 2 - np.sqrt(((value - b) / 2) ** 2 + knee ** 2)

    slope = (1 - fold) / 2 + base * (1 + fold) / 4 / math.sqrt(base ** 2 / 4 + knee ** 2)
    return (lesser(np.asarray(u, dtype=float)) - lesser(0.0)) / slope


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


def fit_compression(current, output):
    """Gain at zero light, usat, fold and knee of one range's DC sweep.

    The sweep must peak inside its span, so that the fold is seen.
    """
    current = np.asarray(current, dtype=float)
    rise = np.asarray(output, dtype=float) - output[0]
    secant = rise[1] / current[1]
    if secant == 0:
        raise FitError("the sweep does not move at zero light")
    rise = rise * math.copysign(1, secant)
    peak = int(np.argmax(rise))
    if peak >= len(rise) - 2 or rise[peak] <= 0:
        raise FitError("the sweep does not peak and fold back inside its span")

    def unpack(p):
        return math.exp(p[0]), math.exp(p[1]), p[2], math.exp(p[3])

    def residual(p):
        gain, usat, fold, knee = unpack(p)
        return compression(gain * current, usat, fold, knee) - rise

    gain = abs(secant)
    tail = -(rise[-1] - rise[peak]) / (gain * (current[-1] - current[peak]))
    start = [math.log(gain), math.log(rise[peak]), max(tail, 1e-3), math.log(0.1 * rise[peak])]
    p = levenberg_marquardt(residual, start)
    gain, usat, fold, knee = unpack(p)
    return {"gain": gain, "usat": usat, "fold": float(fold), "knee": knee,
            "peak": float(rise[peak]), "peak_at": float(current[peak]),
            "error": float(np.max(np.abs(residual(p))))}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def largest_error_db(frequency, model, transistors, top_hz):
    """Largest |dB difference| from 1 MHz to top_hz, and its frequency."""
    band = fit_band(frequency, top_hz)
    difference = np.abs(20 * np.log10(np.abs(model[band]) / np.abs(transistors[band])))
    index = int(np.argmax(difference))
    return float(difference[index]), float(frequency[band][index])


def settled_swing(times_ns, values, bits, bit_ns, lead_ns):
    """Settled one level less the settled zero level, each the mean from 50 to
    90 % of the last bit of its longest run."""
    bits = np.asarray(bits)
    end = lead_ns + len(bits) * bit_ns
    if times_ns[0] > lead_ns or times_ns[-1] < end - 1e-6 * bit_ns:
        raise FitError(f"waveform covers {times_ns[0]:.3f} to {times_ns[-1]:.3f} ns, "
                       f"not {lead_ns:.3f} to {end:.3f} ns")

    def level(value):
        index = last_of_longest_run(bits, value)
        if index is None:
            raise FitError(f"the pattern holds no {value}")
        start = lead_ns + (index + 0.5) * bit_ns
        grid = np.linspace(start, start + 0.4 * bit_ns, 41)
        return float(np.mean(np.interp(grid, times_ns, values)))

    return level(1) - level(0)


def last_of_longest_run(bits, value):
    best_length, best_end, length = 0, None, 0
    for index, bit in enumerate(bits):
        length = length + 1 if bit == value else 0
        if length > best_length:
            best_length, best_end = length, index
    return best_end


def level_error_pct(model, transistors):
    """Size of the model's level error against the transistors', in %."""
    if transistors == 0:
        raise FitError("the transistors' level is zero")
    return abs(model / transistors - 1) * 100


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


def model_card(tia, post, levels, corners, compressed):
    """The .model line of the fitted parameters."""
    values = {"vin": levels["vin"]}
    for suffix, name in (("hi", "high"), ("lo", "low")):
        values[f"z0_{suffix}"] = tia[name]["z0"]
        values[f"fn_{suffix}"] = tia[name]["fn"]
        values[f"q_{suffix}"] = tia[name]["q"]
        values[f"fz_{suffix}"] = tia[name]["fz"]
        values[f"fl_{suffix}"] = tia[name]["fl"]
        values[f"fc_{suffix}"] = corners[name]
        values[f"usat_{suffix}"] = compressed[name]["usat"]
        values[f"fold_{suffix}"] = compressed[name]["fold"]
        values[f"knee_{suffix}"] = compressed[name]["knee"]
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

    corners = {}
    compressed = {}
    for name, closed, sweep in zip(RANGES, (args.closed_high, args.closed_low),
                                   (args.sweep_high, args.sweep_low)):
        frequency, (zt, _) = read_ac(closed, curves=2)
        try:
            corners[name] = low_corner(frequency, 20 * np.log10(np.abs(zt)))
        except FitError as error:
            raise FitError(f"{closed}: {error}")
        try:
            compressed[name] = fit_compression(*read_sweep(sweep))
        except FitError as error:
            raise FitError(f"{sweep}: {error}")

    with open(args.card, "w") as handle:
        handle.write(model_card(tia, fitted, levels, corners, compressed))

    for name in RANGES:
        print(f"fn_{name}_mhz = {tia[name]['fn'] / 1e6:.2f}")
        print(f"q_{name} = {tia[name]['q']:.4f}")
        print(f"fz_{name}_mhz = {tia[name]['fz'] / 1e6:.1f}")
        print(f"fl_{name}_mhz = {tia[name]['fl'] / 1e6:.1f}")
        print(f"z0_{name}_ohm = {tia[name]['z0']:.1f}")
        print(f"fc_{name}_khz = {corners[name] / 1e3:.3f}")
        print(f"usat_{name}_mv = {1000 * compressed[name]['usat']:.2f}")
        print(f"fold_{name} = {compressed[name]['fold']:.4f}")
        print(f"knee_{name}_mv = {1000 * compressed[name]['knee']:.2f}")
        print(f"peak_{name}_mv = {1000 * compressed[name]['peak']:.2f}")
        print(f"peak_{name}_ua = {1e6 * compressed[name]['peak_at']:.1f}")
        print(f"sweep_err_{name}_mv = {1000 * compressed[name]['error']:.2f}")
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
        try:
            model_fc = low_corner(frequency, 20 * np.log10(np.abs(model_zt)))
            print(f"model_fc_{name}_khz = {model_fc / 1e3:.3f}")
        except FitError:
            pass
    _, largest = worst(errors)
    print(f"zt_err_db = {largest:.4f}")


def run_one_level(args):
    if not args.bits or set(args.bits) - {"0", "1"}:
        raise FitError("--bits must be a string of 0 and 1")
    bits = [int(bit) for bit in args.bits]
    levels = {}
    for name, path in (("chain", args.chain), ("model", args.model)):
        times_ns, values = read_wave(path)
        levels[name] = settled_swing(times_ns, values, bits, args.bit_ns, args.lead_ns)
        print(f"one_level_{name}_mv = {1000 * levels[name]:.3f}")
    print(f"one_level_err_pct = {level_error_pct(levels['model'], levels['chain']):.3f}")


def read_wave(path):
    """Time in ns and one vector of an ngspice wrdata file of a transient."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})")
    except ValueError as error:
        raise FitError(f"{path}: not a table of numbers ({error})")
    if data.shape[1] != 2 or len(data) < 2:
        raise FitError(f"{path}: expected two columns and two rows at least")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path}: NaN values or time that does not increase")
    return data[:, 0] * 1e9, data[:, 1]


def parse_args(argv):
    parser = argparse.ArgumentParser(description="fit and check the front-end model")
    commands = parser.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit", help="fit the model card from block responses")
    fit.add_argument("--chain-high", required=True, help="wrdata: Zt and out_s, high range")
    fit.add_argument("--chain-low", required=True, help="wrdata: Zt and out_s, low range")
    fit.add_argument("--post", required=True, help="wrdata: post-amplifier gain and outp share")
    fit.add_argument("--levels", required=True, help="name = value levels")
    fit.add_argument("--closed-high", required=True, help="wrdata: Zt and out_s, high range, loop closed")
    fit.add_argument("--closed-low", required=True, help="wrdata: Zt and out_s, low range, loop closed")
    fit.add_argument("--sweep-high", required=True, help="wrdata: outp - outn over DC light, loop open")
    fit.add_argument("--sweep-low", required=True, help="wrdata: outp - outn over DC light, loop open")
    fit.add_argument("--card", required=True, help="model card to write")

    compare = commands.add_parser("compare", help="largest |Zt| difference, model against transistors")
    compare.add_argument("--chain-high", required=True)
    compare.add_argument("--chain-low", required=True)
    compare.add_argument("--model-high", required=True)
    compare.add_argument("--model-low", required=True)

    one = commands.add_parser("one-level", help="settled one level, model against transistors")
    one.add_argument("--chain", required=True, help="wrdata: outp - outn of the transistors")
    one.add_argument("--model", required=True, help="wrdata: outp - outn of the model")
    one.add_argument("--bits", required=True, help="the pattern as a string of 0 and 1")
    one.add_argument("--bit-ns", type=float, default=2.0)
    one.add_argument("--lead-ns", type=float, default=20.0)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        if args.command == "fit":
            run_fit(args)
        elif args.command == "compare":
            run_compare(args)
        else:
            run_one_level(args)
    except FitError as error:
        print(f"model_fit.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
