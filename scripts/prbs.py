#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# prbs.py -- PRBS7 stimulus and eye measurement
# ----------------------------------------------------------------------------
"""PRBS7 stimulus for ngspice and bit errors and vertical eye of its response.

The sequence comes from a Fibonacci register for x^7 + x^6 + 1 seeded with
all ones. Each clock the new bit is stage 7 xor stage 6, it is the output bit
and it enters stage 1, so a period begins with six zeros and ends with seven
ones. Every edge of the stimulus starts at a bit boundary.

Bits are sampled at the delay after each bit start that gives the largest
vertical eye, at the centre when a range of delays ties. The settled one and
zero levels are the samples at the last bit of the longest run of ones and of
zeros among the decided bits, and each bit is decided at their midpoint.
"""

import argparse
import os
import sys

import numpy as np

PERIOD      = 127
PHASE_STEPS = 50
SEARCH_BITS = 3
PLATEAU_PCT = 1e-3


class MeasureError(Exception):
    pass


def sequence(order, count):
    """Fibonacci register for x^order + x^(order-1) + 1, seeded with all ones."""
    register = [1] * order
    bits = []
    for _ in range(count):
        bit = register[order - 1] ^ register[order - 2]
        register = [bit] + register[:order - 1]
        bits.append(bit)
    return bits


def prbs7(count=PERIOD):
    return sequence(7, count)


def prbs15(count=2 ** 15 - 1):
    return sequence(15, count)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def pwl_points(bits, bit_ns, edge_ns, lead_ns):
    points = [(0.0, 0), (lead_ns, 0)]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            start = lead_ns + index * bit_ns
            points.append((start, level))
            points.append((start + edge_ns, bit))
            level = bit
    return points


def pwl_text(name, bits, bit_ns, edge_ns, lead_ns, pairs_per_line=6):
    points = pwl_points(bits, bit_ns, edge_ns, lead_ns)
    pairs = [f"{time:.12g}n {level}" for time, level in points]
    lines = [f"V{name} {name} 0 PWL({' '.join(pairs[:pairs_per_line])}"]
    for first in range(pairs_per_line, len(pairs), pairs_per_line):
        lines.append("+ " + " ".join(pairs[first:first + pairs_per_line]))
    lines[-1] += ")"
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Waveform input
# ----------------------------------------------------------------------------

def read_columns(path, scale_name="scale"):
    """Scale and first vector of a wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")

    scale = []
    values = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise MeasureError(f"{path}:{number}: expected {scale_name} and value columns")
        try:
            scale.append(float(fields[0]))
            values.append(float(fields[1]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")

    if len(scale) < 2:
        raise MeasureError(f"{path}: fewer than two data points")
    scale = np.array(scale)
    values = np.array(values)
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{path}: NaN or infinite values")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: {scale_name} does not increase")
    return scale, values


def read_wrdata(path):
    """Time in ns and the first vector of a transient's wrdata file."""
    times, values = read_columns(path, "time")
    return times * 1e9, values


# ----------------------------------------------------------------------------
# Eye of one run
# ----------------------------------------------------------------------------

def last_of_longest_run(bits, value):
    best_length = 0
    best_end = None
    length = 0
    for index, bit in enumerate(bits):
        length = length + 1 if bit == value else 0
        if length > best_length:
            best_length = length
            best_end = index
    return best_end


def measure_eye(times_ns, values, bits, bit_ns, lead_ns, skip, polarity):
    """Return errors, eye (%), swing (V) and delay (ns) of one run.

    The eye is divided by the magnitude of the swing, so a waveform of the
    wrong polarity gives a negative eye as well as errors.
    """
    bits = np.array(bits)
    decided = bits[skip:]
    if decided.min() == decided.max():
        raise MeasureError("--skip leaves only ones or only zeros to decide")

    step = bit_ns / PHASE_STEPS
    delays = np.arange(SEARCH_BITS * PHASE_STEPS) * step
    starts = lead_ns + (skip + np.arange(len(decided))) * bit_ns
    end = starts[-1] + delays[-1]
    if times_ns[0] > lead_ns or times_ns[-1] < end - 1e-6 * bit_ns:
        raise MeasureError(
            f"waveform covers {times_ns[0]:.3f} to {times_ns[-1]:.3f} ns "
            f"but must cover {lead_ns:.3f} to {end:.3f} ns")

    # Samples, one row per delay
    samples = polarity * np.interp(starts[None, :] + delays[:, None], times_ns, values)
    if np.ptp(samples) == 0:
        raise MeasureError("flat waveform")

    one = samples[:, last_of_longest_run(decided, 1)]
    zero = samples[:, last_of_longest_run(decided, 0)]
    swing = one - zero
    valid = np.abs(swing) > 1e-9 * np.ptp(samples)
    if not np.any(valid):
        raise MeasureError("no swing between the settled one and zero levels")

    lowest_one = samples[:, decided == 1].min(axis=1)
    highest_zero = samples[:, decided == 0].max(axis=1)
    eye = np.full(len(delays), -np.inf)
    eye[valid] = 100 * (lowest_one[valid] - highest_zero[valid]) / np.abs(swing[valid])

    # Centre of the widest stretch of near-best delays
    near = eye >= eye.max() - PLATEAU_PCT
    best_start, best_length, start = 0, 0, None
    for index, flag in enumerate(np.append(near, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    chosen = best_start + (best_length - 1) // 2

    middle = (one[chosen] + zero[chosen]) / 2
    decisions = (samples[chosen] > middle).astype(int)
    errors = int(np.sum(decisions != decided))
    return errors, float(eye[chosen]), float(swing[chosen]), float(delays[chosen])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse_args(argv):
    parser = argparse.ArgumentParser(description="PRBS7 stimulus and eye measurement")
    commands = parser.add_subparsers(dest="command", required=True)

    stim = commands.add_parser("stim", help="write the PWL source of the stimulus")
    stim.add_argument("--bit-ns", type=float, default=2.0)
    stim.add_argument("--edge-ps", type=float, default=100.0)
    stim.add_argument("--lead-ns", type=float, default=20.0)
    stim.add_argument("--bits", type=int, default=PERIOD)
    stim.add_argument("--name", default="stim")

    eye = commands.add_parser("eye", help="measure errors and eye of wrdata files")
    eye.add_argument("--bit-ns", type=float, default=2.0)
    eye.add_argument("--lead-ns", type=float, default=20.0)
    eye.add_argument("--bits", type=int, default=PERIOD)
    eye.add_argument("--skip", type=int, default=8)
    eye.add_argument("--polarity", choices=["+", "-"], default="+")
    eye.add_argument("--against", action="append", default=[], metavar="NAME=REFERENCE",
                     help="give the opening of run NAME over the swing of run REFERENCE; "
                          "NAME's errors then count in against_errors, not in errors")
    eye.add_argument("runs", nargs="+", metavar="NAME=FILE")
    return parser.parse_args(argv)


def run_stim(args):
    edge_ns = args.edge_ps / 1000
    if not 0 < edge_ns < args.bit_ns:
        raise MeasureError("--edge-ps must be above 0 and below one bit")
    if args.bits < 1 or args.lead_ns <= 0:
        raise MeasureError("--bits must be at least 1 and --lead-ns above 0")
    if not args.name.isidentifier():
        raise MeasureError(f"--name {args.name!r} is not a plain node name")
    sys.stdout.write(pwl_text(args.name, prbs7(args.bits), args.bit_ns, edge_ns, args.lead_ns))


def run_eye(args):
    if not 0 <= args.skip < args.bits:
        raise MeasureError("--skip must lie between 0 and --bits")
    polarity = 1 if args.polarity == "+" else -1
    bits = prbs7(args.bits)
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()

    runs = []
    for item in args.runs:
        name, separator, path = item.partition("=")
        if not separator or not name.isidentifier() or not path:
            raise MeasureError(f"{item!r} is not NAME=FILE")
        if name in [run[0] for run in runs]:
            raise MeasureError(f"run {name} given twice")
        runs.append((name, os.path.join(folder, path)))

    names = [run[0] for run in runs]
    pairs = []
    for item in args.against:
        name, separator, reference = item.partition("=")
        if not separator or name not in names or reference not in names or name == reference:
            raise MeasureError(f"--against {item!r} must name two different runs")
        pairs.append((name, reference))

    results = []
    for name, path in runs:
        times_ns, values = read_wrdata(path)
        try:
            results.append(measure_eye(times_ns, values, bits, args.bit_ns,
                                       args.lead_ns, args.skip, polarity))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}")

    for (name, _), (errors, eye, swing, delay) in zip(runs, results):
        print(f"errors_{name} = {errors}")
        print(f"eye_{name}_pct = {eye:.3f}")
        print(f"swing_{name}_mv = {1000 * swing:.3f}")
        print(f"delay_{name}_ns = {delay:.3f}")

    # A run held against another counts apart from the runs it is held to
    compared = {name for name, _ in pairs}
    own = [result for name, result in zip(names, results) if name not in compared]
    print(f"errors = {sum(result[0] for result in own)}")
    print(f"eye_min_pct = {min(result[1] for result in own):.3f}")

    # Opening under light over the swing in the dark
    if pairs:
        by_name = dict(zip(names, results))
        print(f"against_errors = {sum(by_name[name][0] for name, _ in pairs)}")
        ratios = []
        for name, reference in pairs:
            _, eye, swing, _ = by_name[name]
            opening = eye / 100 * abs(swing)
            ratio = 100 * opening / abs(by_name[reference][2])
            ratios.append(ratio)
            print(f"eye_{name}_of_{reference}_pct = {ratio:.3f}")
        print(f"eye_against_min_pct = {min(ratios):.3f}")


def main(argv=None):
    args = parse_args(argv)
    try:
        if args.command == "stim":
            run_stim(args)
        else:
            run_eye(args)
    except MeasureError as error:
        print(f"prbs.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
