#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py  range change and overload records of the chain
# ----------------------------------------------------------------------------
"""Measurements and tables of `make rangeswitch`, `make overload` and `make powerup`.

Eyes are measured as scripts/prbs.py measures them, with bits decided at the
midpoint of the settled one and zero levels.
"""

import argparse
import datetime
import glob
import importlib.util
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

spec = importlib.util.spec_from_file_location("prbs", os.path.join(ROOT, "scripts", "prbs.py"))
prbs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(prbs)

# markdown helpers shared with the crossings tables
spec = importlib.util.spec_from_file_location("crossings", os.path.join(ROOT, "scripts", "crossings.py"))
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)
wrap = crossings.wrap
markdown_table = crossings.markdown_table

MeasureError  = prbs.MeasureError
PERIOD        = prbs.PERIOD
RECOVERY      = 0.9
EYE_OPEN_PCT  = 50.0
SETTLE_MV     = 10.0
CORNERS       = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LOOPS         = ("closed", "open")
NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OVERLOAD_DECK = os.path.join(ROOT, "benches", "records", "overload.inc")


# ----------------------------------------------------------------------------
# Waveform input
# ----------------------------------------------------------------------------

def read_vectors(path, count):
    """Time in ns and `count` vectors from a wrdata file of `count` vectors."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise MeasureError(f"{path}:{number}: expected {2 * count} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values")
    times = data[:, 0]
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    if np.any(data[:, 2::2] != times[:, None]):
        raise MeasureError(f"{path}: the vectors do not share one time axis")
    return times * 1e9, [data[:, 1 + 2 * index] for index in range(count)]


# ----------------------------------------------------------------------------
# Levels and eye at a fixed sampling delay
# ----------------------------------------------------------------------------

def bit_samples(times_ns, values, count, bit_ns, lead_ns, delay_ns):
    instants = lead_ns + np.arange(count) * bit_ns + delay_ns
    if instants[-1] > times_ns[-1] + 1e-6 * bit_ns:
        raise MeasureError(f"waveform ends at {times_ns[-1]:.3f} ns, before bit {count - 1} is sampled")
    return instants, np.interp(instants, times_ns, values)


def settled_levels(samples, bits):
    """One and zero levels at the last bit of the longest run of each."""
    one = samples[prbs.last_of_longest_run(bits, 1)]
    zero = samples[prbs.last_of_longest_run(bits, 0)]
    return one, zero


def window_eye(samples, bits):
    bits = np.asarray(bits)
    return samples[bits == 1].min() - samples[bits == 0].max()


def settled_eye(times_ns, values, bits, bit_ns, lead_ns, first):
    """Eye of bits[first:first + PERIOD], which must be one whole PRBS7 period.

    Returns errors, eye (%), swing (V) and sampling delay (ns) from
    scripts/prbs.py, or None where that finds no swing at all.
    """
    shift = first * bit_ns
    try:
        return prbs.measure_eye(times_ns - shift, values, bits[first:first + PERIOD],
                                bit_ns, lead_ns, 0, 1)
    except MeasureError as error:
        if "flat" in str(error) or "no swing" in str(error):
            return None
        raise


# ----------------------------------------------------------------------------
# Range change
# ----------------------------------------------------------------------------

def edge_time(times_ns, pin):
    """First crossing of the range pin through the middle of its two levels."""
    start, end = pin[0], pin[-1]
    if abs(end - start) < 0.25 * max(abs(start), abs(end), 1e-3):
        raise MeasureError("the range pin does not change level")
    middle = (start + end) / 2
    above = pin > middle
    index = int(np.argmax(above != above[0]))
    fraction = (middle - pin[index - 1]) / (pin[index] - pin[index - 1])
    return times_ns[index - 1] + fraction * (times_ns[index] - times_ns[index - 1]), end > start


def average(times_ns, values, start_ns, end_ns):
    keep = (times_ns >= start_ns) & (times_ns <= end_ns)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start_ns:.3f} and {end_ns:.3f} ns")
    time, value = times_ns[keep], values[keep]
    return float(np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))


def peak_deviation(times_ns, values, level, start_ns, end_ns):
    """Signed deviation from level with the largest magnitude in the span."""
    keep = (times_ns >= start_ns) & (times_ns < end_ns)
    if not np.any(keep):
        raise MeasureError(f"no samples between {start_ns:.3f} and {end_ns:.3f} ns")
    deviation = values[keep] - level
    return float(deviation[np.argmax(np.abs(deviation))])


def beyond_envelope(times_ns, values, before, window):
    """Signed distance by which the values between the two spans leave the
    band that both spans cover, zero where they stay inside it."""
    inside = ((times_ns >= before[0]) & (times_ns < before[1])) | \
             ((times_ns >= window[0]) & (times_ns <= window[1]))
    between = (times_ns >= before[1]) & (times_ns < window[0])
    if not (np.any(inside) and np.any(between)):
        raise MeasureError("no samples before the edge or after it")
    above = values[between].max() - values[inside].max()
    below = values[inside].min() - values[between].min()
    if max(above, below) <= 0:
        return 0.0
    return float(above) if above >= below else -float(below)


def recovery_bit(samples, bits, middle, first, last, target):
    """First bit k from `first` on whose bits k..last hold an eye of at least
    `target` with no bit decided wrongly at `middle`, or None."""
    bits = np.asarray(bits)
    lowest_one, highest_zero, wrong = np.inf, -np.inf, 0
    best = None
    for index in range(last, first - 1, -1):
        if bits[index]:
            lowest_one = min(lowest_one, samples[index])
            wrong += samples[index] <= middle
        else:
            highest_zero = max(highest_zero, samples[index])
            wrong += samples[index] > middle
        if wrong == 0 and lowest_one - highest_zero >= target:
            best = index
    return best


def measure_switch(times_ns, vectors, bit_ns, lead_ns, count):
    vdiff, outp, outn, iin, pin = vectors
    periods = count // PERIOD
    if periods < 2:
        raise MeasureError("--bits must hold two PRBS7 periods, one to change in and one settled")
    first = (periods - 1) * PERIOD
    last = first + PERIOD - 1
    bits = np.array(prbs.prbs7(last + 1))
    window = (lead_ns + first * bit_ns, lead_ns + (last + 1) * bit_ns)

    edge_ns, to_high = edge_time(times_ns, pin)
    if not lead_ns < edge_ns < window[0]:
        raise MeasureError(f"range edge at {edge_ns:.3f} ns lies outside {lead_ns:.3f} to {window[0]:.3f} ns")

    result = {"to_high": int(to_high), "edge_ns": edge_ns}
    eye = settled_eye(times_ns, vdiff, bits, bit_ns, lead_ns, first)
    delay = eye[3] if eye else bit_ns / 2
    instants, samples = bit_samples(times_ns, vdiff, last + 1, bit_ns, lead_ns, delay)
    one, zero = settled_levels(samples[first:], bits[first:])
    middle = (one + zero) / 2
    for name, vector in (("outp", outp), ("outn", outn)):
        _, levels = bit_samples(times_ns, vector, last + 1, bit_ns, lead_ns, delay)
        level_one, level_zero = settled_levels(levels[first:], bits[first:])
        result[f"{name}_one_v"] = level_one
        result[f"{name}_zero_v"] = level_zero

    opening = window_eye(samples[first:], bits[first:])
    is_open = eye is not None and eye[0] == 0 and opening > 0
    result.update({
        "errors_settled": eye[0] if eye else PERIOD,
        "eye_settled_pct": eye[1] if eye else 0.0,
        "swing_settled_mv": 1000 * (one - zero),
        "eye_settled_mv": 1000 * opening,
        "delay_ns": delay,
        "open": int(is_open),
    })

    start = int(np.argmax(instants > edge_ns))
    found = None
    if is_open:
        found = recovery_bit(samples, bits, middle, start, last, RECOVERY * opening)
    result["recovered"] = int(found is not None and found < first)
    if result["recovered"]:
        result["recovery_ns"] = instants[found] - edge_ns

    settled = average(times_ns, iin, *window)
    result["iin_beyond_mv"] = 1000 * beyond_envelope(times_ns, iin, (lead_ns, edge_ns), window)
    result["iin_before_v"] = average(times_ns, iin, lead_ns, edge_ns)
    result["iin_settled_v"] = settled
    result["iin_excursion_mv"] = 1000 * peak_deviation(times_ns, iin, settled, edge_ns, window[0])
    result["iin_ripple_mv"] = 1000 * peak_deviation(times_ns, iin, settled, *window)
    result["window_ns"] = window[0] - edge_ns
    return result


# ----------------------------------------------------------------------------
# Overload search
# ----------------------------------------------------------------------------

def bisect_largest(is_open, low, high, steps):
    """Largest level found open, and the least found closed, by a fixed count of steps.

    The low end must be open and the high end closed, else the bracket is
    returned with no step taken: (None, low) or (high, None).
    """
    if not low < high or steps < 0:
        raise MeasureError("the bracket must rise and the step count be at least 0")
    if not is_open(low):
        return None, low
    if is_open(high):
        return high, None
    for _ in range(steps):
        middle = (low + high) / 2
        if is_open(middle):
            low = middle
        else:
            high = middle
    return low, high


def is_eye_open(result, reference_mv):
    """Open when the eye holds half of its own swing and half of the reference
    swing. The swing shrinks as the chain saturates, so the first alone would
    pass a compressed eye of a few mV."""
    eye_mv = result["eye_pct"] / 100 * abs(result["swing_mv"])
    return (result["errors"] == 0 and result["eye_pct"] >= EYE_OPEN_PCT
            and eye_mv >= EYE_OPEN_PCT / 100 * reference_mv)


def step_deck(header, netlist, range_high, loop_closed, amp_ua, iavg_ua):
    """The parameters follow the include, so that lp replaces the fixture's."""
    return "\n".join([
        f"* overload search step, {'high' if range_high else 'low'} range, "
        f"loop {'closed' if loop_closed else 'open'}, {iavg_ua:.4f} uA",
        f".include {header}",
        f".include {netlist}",
        f".include {OVERLOAD_DECK}",
        f".param rh={int(range_high)} lp={int(loop_closed)} amp={amp_ua:.6g}u iavg={iavg_ua:.6g}u",
        ".end",
        "",
    ])


def eye_of_step(path, bit_ns=2.0, lead_ns=20.0, skip=8):
    """Eye of one search step as the prbs testbench measures it, with the
    output levels at the settled bits."""
    times_ns, (vdiff, outp, outn) = read_vectors(path, 3)
    bits = np.array(prbs.prbs7(PERIOD))
    try:
        errors, eye_pct, swing, delay = prbs.measure_eye(times_ns, vdiff, bits, bit_ns, lead_ns, skip, 1)
    except MeasureError as error:
        if "flat" in str(error) or "no swing" in str(error):
            return {"errors": PERIOD - skip, "eye_pct": 0.0, "swing_mv": 0.0}
        raise

    result = {"errors": errors, "eye_pct": eye_pct, "swing_mv": 1000 * swing, "delay_ns": delay}
    for name, vector in (("outp", outp), ("outn", outn)):
        _, levels = bit_samples(times_ns, vector, PERIOD, bit_ns, lead_ns, delay)
        one, zero = settled_levels(levels[skip:], bits[skip:])
        result[f"{name}_one_v"] = one
        result[f"{name}_zero_v"] = zero
    return result


def run_search(args):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise MeasureError("search runs as a signoff command bench (SIGNOFF_HEADER, _NETLIST, _DIR)")
    range_high = args.range == "high"
    loop_closed = args.loop == "closed"
    if args.low_ua < args.amp_ua / 2:
        raise MeasureError("--low-ua below half the signal would make the photocurrent negative")

    steps = []

    def is_open(iavg_ua):
        name = f"step{len(steps):02d}"
        deck = os.path.join(folder, name + ".sp")
        with open(deck, "w") as handle:
            handle.write(step_deck(header, netlist, range_high, loop_closed, args.amp_ua, iavg_ua))
        with open(os.path.join(folder, name + ".log"), "w") as log:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        written = os.path.join(folder, "overload.txt")
        if status != 0 or not os.path.isfile(written):
            raise MeasureError(f"ngspice failed on {deck}, see {name}.log")
        wave = os.path.join(folder, name + ".txt")
        os.replace(written, wave)
        result = eye_of_step(wave)
        result["iavg_ua"] = iavg_ua
        steps.append(result)
        verdict = is_eye_open(result, steps[0]["swing_mv"])
        print(f"# {name} {iavg_ua:8.3f} uA  eye {result['eye_pct']:8.3f} %  "
              f"swing {result['swing_mv']:8.3f} mV  errors {result['errors']}", flush=True)
        return verdict

    largest, closed = bisect_largest(is_open, args.low_ua, args.high_ua, args.steps)
    print(f"range_high = {int(range_high)}")
    print(f"loop_closed = {int(loop_closed)}")
    print(f"amp_ua = {args.amp_ua:g}")
    print(f"low_ua = {args.low_ua:g}")
    print(f"high_ua = {args.high_ua:g}")
    print(f"steps = {len(steps)}")
    print(f"swing_lowest_mv = {steps[0]['swing_mv']:.3f}")
    if closed is not None:
        print(f"iavg_closed_ua = {closed:.3f}")
    if largest is not None:
        best = next(step for step in steps if step["iavg_ua"] == largest)
        print(f"iavg_max_ua = {largest:.3f}")
        print(f"eye_mv = {best['eye_pct'] / 100 * abs(best['swing_mv']):.4f}")
        for key in ("eye_pct", "swing_mv", "outp_zero_v", "outp_one_v", "outn_zero_v", "outn_one_v"):
            print(f"{key} = {best[key]:.4f}")


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

def settling(times_ns, values, band, tail=0.1, settled_share=0.25):
    """Final value, the time after which values stay within band of it, and
    whether the last settled_share of the run lies within the band.

    The final value is the mean of the last `tail` of the run.
    """
    span = times_ns[-1] - times_ns[0]
    final = average(times_ns, values, times_ns[-1] - tail * span, times_ns[-1])
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return final, float(times_ns[0]), True
    index = outside[-1]
    if index == len(values) - 1:
        return final, None, False
    # where the last excursion re-enters the band
    level = final + band if values[index] > final else final - band
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    time = float(times_ns[index] + fraction * (times_ns[index + 1] - times_ns[index]))
    return final, time, time <= times_ns[-1] - settled_share * span


def measure_powerup(times_ns, vectors, band_mv=SETTLE_MV):
    vdiff, iin = vectors
    final, time, settled = settling(times_ns, vdiff, band_mv / 1000)
    result = {"settled": int(settled), "final_mv": 1000 * final,
              "largest_mv": 1000 * float(vdiff[np.argmax(np.abs(vdiff))]),
              "iin_final_v": float(iin[-1]), "run_us": times_ns[-1] / 1000}
    if settled:
        result["t_settle_us"] = time / 1000
    return result


# ----------------------------------------------------------------------------
# Figures of the runs
# ----------------------------------------------------------------------------

def read_figures(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such log")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(rf"^(\w+) = ({NUMBER})\s*$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


def pair_source(folders):
    """'extracted' where every run's cells.spice holds the pair from Magic."""
    paths = [path for folder in folders
             for path in glob.glob(os.path.join(folder, "spec", "*", "*", "cells.spice"))]
    if not paths:
        raise MeasureError("no cells.spice in the runs")
    for path in paths:
        with open(path) as handle:
            if "* alron_tia_pair, extracted by Magic" not in handle.read(4096):
                return "alron_tia_pair on its schematic"
    return "alron_tia_pair extracted from its layout"


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{where}: no figure {', '.join(missing)}")


def pair_text(first, second):
    return f"{first:.3f} / {second:.3f}"


def rangeswitch_table(folder, date):
    logs = sorted(glob.glob(os.path.join(folder, "spec", "rangeswitch", "*", "post.log")))
    if len(logs) != 2:
        raise MeasureError(f"{folder}: {len(logs)} rangeswitch runs, expected both directions")
    needed = ["to_high", "open", "recovered", "eye_settled_pct", "eye_settled_mv", "swing_settled_mv",
              "window_ns", "iin_before_v", "iin_settled_v", "iin_excursion_mv", "iin_ripple_mv",
              "iin_beyond_mv",
              "outp_zero_v", "outp_one_v", "outn_zero_v", "outn_one_v"]
    runs = {}
    for path in logs:
        figures = read_figures(path)
        require(figures, needed, path)
        if figures["recovered"] and "recovery_ns" not in figures:
            raise MeasureError(f"{path}: recovered with no recovery_ns")
        runs[int(figures["to_high"])] = figures
    if set(runs) != {0, 1}:
        raise MeasureError(f"{folder}: both runs change to the same range")

    lines = []
    for to_high in (0, 1):
        figures = runs[to_high]
        if not figures["open"]:
            eye = "no eye"
            recovery = "none"
        else:
            eye = f"{figures['eye_settled_pct']:.1f} ({figures['eye_settled_mv']:.1f} mV)"
            recovery = (f"{figures['recovery_ns']:.1f}" if figures["recovered"]
                        else f"over {figures['window_ns']:.0f}")
        lines.append([
            "high to low" if not to_high else "low to high",
            eye,
            f"{figures['swing_settled_mv']:.1f}",
            recovery,
            f"{figures['iin_before_v']:.3f}",
            f"{figures['iin_settled_v']:.3f}",
            f"{figures['iin_excursion_mv']:+.1f}",
            f"{figures['iin_ripple_mv']:+.1f}",
            f"{figures['iin_beyond_mv']:+.1f}",
            pair_text(figures["outp_zero_v"], figures["outp_one_v"]),
            pair_text(figures["outn_zero_v"], figures["outn_one_v"]),
        ])

    out = [
        "# Range change under light",
        "",
        wrap(f"Figures from `make rangeswitch` (`signoff sim benches/records.toml rangeswitch --corner "
        f"ss_cold --at rh=0,1`), {date}, at ss_cold (ss, 1.62 V, -40 C, res and cap high) with "
        f"{pair_source([folder])}. The photocurrent is 100 uA on average with a PRBS7 of 60 uA pp "
        f"at 500 Mb/s (100 ps edges), the DC loop is closed, and each run starts from the "
        f"operating point at that average, so the loop starts settled. `range_hi` changes with a "
        f"100 ps edge through the fixture's 1 kOhm. Recovery runs from the pin's midpoint crossing "
        f"to the first bit from which on the eye holds 90 % of its settled opening with no bit "
        f"decided wrongly. The settled figures come from the fifth PRBS7 period, which starts "
        f"about 950 ns after the edge, and a change with no eye there has no recovery. A negative "
        f"swing means that the one bits settle below the zero bits."),
        "",
        wrap("The largest excursion of V(iin) is taken from its settled average after the edge, and "
             "the ripple is the largest one in the settled period. The last V(iin) column gives how "
             "far the input goes during the change beyond the band that it covers with data in the "
             "old range and in the new one. A loop opened by the change would show there as a slew."),
        "",
        "The two directions are listed below (outputs sampled at the settled zero and one bits).",
        "",
    ]
    out += markdown_table(["Change", "Settled eye (%)", "Swing (mV)", "Recovery (ns)",
                           "V(iin) before (V)", "V(iin) settled (V)", "Largest excursion (mV)",
                           "Settled ripple (mV)", "Beyond both ranges (mV)", "outp zero / one (V)", "outn zero / one (V)"], lines)
    return out


def overload_row(corner, name, loop, figures):
    base = [corner, name, loop, f"{figures['amp_ua']:g}"]
    if "iavg_max_ua" not in figures:
        return base + [f"none down to {figures['low_ua']:g}", f"{figures['iavg_closed_ua']:.1f}",
                       "", "", "", f"{figures['swing_lowest_mv']:.1f}", "", ""]
    closed = figures.get("iavg_closed_ua")
    return base + [
        f"{figures['iavg_max_ua']:.1f}" if closed is not None else f"at least {figures['iavg_max_ua']:.1f}",
        f"{closed:.1f}" if closed is not None else "",
        f"{figures['eye_pct']:.1f}",
        f"{figures['eye_mv']:.1f}",
        f"{figures['swing_mv']:.1f}",
        f"{figures['swing_lowest_mv']:.1f}",
        pair_text(figures["outp_zero_v"], figures["outp_one_v"]),
        pair_text(figures["outn_zero_v"], figures["outn_one_v"]),
    ]


def worst_limits(found):
    """Lowest largest average over the corners for each range and loop, with
    its corner. A search with no open average counts as zero."""
    worst = {}
    for (corner, name, loop), figures in found.items():
        value = figures.get("iavg_max_ua", 0.0)
        key = (name, loop)
        if key not in worst or value < worst[key][0]:
            worst[key] = (value, corner, "iavg_closed_ua" not in figures)
    return worst


def overload_table(folder, date, corners=CORNERS):
    found = {}
    lines = []
    for loop in LOOPS:
        for corner in corners:
            for name in ("high", "low"):
                path = os.path.join(folder, "spec", f"overload_{name}_{loop}", corner, "command.log")
                figures = read_figures(path)
                require(figures, ["range_high", "loop_closed", "amp_ua", "low_ua", "high_ua", "steps",
                                  "swing_lowest_mv"], path)
                if int(figures["range_high"]) != (name == "high"):
                    raise MeasureError(f"{path}: range_high does not match overload_{name}_{loop}")
                if int(figures["loop_closed"]) != (loop == "closed"):
                    raise MeasureError(f"{path}: loop_closed does not match overload_{name}_{loop}")
                if "iavg_max_ua" in figures:
                    require(figures, ["eye_pct", "eye_mv", "swing_mv", "outp_zero_v", "outp_one_v",
                                      "outn_zero_v", "outn_one_v"], path)
                else:
                    require(figures, ["iavg_closed_ua"], path)
                found[(corner, name, loop)] = figures
                lines.append(overload_row(corner, name, loop, figures))

    summary = []
    worst = worst_limits(found)
    for loop in LOOPS:
        for name in ("high", "low"):
            value, corner, above = worst[(name, loop)]
            summary.append([name, loop, f"at least {value:.1f}" if above else f"{value:.1f}", corner])

    corner_text = ",".join(corners)
    out = [
        "# Average-light limit",
        "",
        wrap(f"Figures from `make overload` (`signoff sim benches/records.toml overload_high_closed "
             f"overload_low_closed overload_high_open overload_low_open --corner {corner_text}`), "
             f"{date}, with {pair_source([folder])}. A PRBS7 at 500 Mb/s (100 ps edges) rides on the "
             f"average photocurrent, and each run starts from the operating point at that average. "
             f"The eye is open when it holds at least 50 % of its own swing and of the swing at the "
             f"lowest average, with no bit decided wrongly at the midpoint of the settled levels. The "
             f"second condition is needed because the swing shrinks as the chain saturates, while "
             f"the eye keeps its share of it. The lowest average of each search is half the signal, "
             f"where the zero bits carry no light. The largest open average is found by bisection "
             f"with a fixed count of steps, and the least average found closed is given beside it."),
        "",
        "The limit of each range and loop state at the worst corner is listed below.",
        "",
    ]
    out += markdown_table(["Range", "DC loop", "Largest average (uA)", "Corner"], summary)
    out += [
        "",
        "The searches are listed below (outputs at the largest open average).",
        "",
    ]
    out += markdown_table(["Corner", "Range", "DC loop", "Signal (uA pp)", "Largest average (uA)",
                           "Closed at (uA)", "Eye (%)", "Eye (mV)", "Swing (mV)", "Swing, lowest (mV)",
                           "outp zero / one (V)", "outn zero / one (V)"], lines)
    return out


def powerup_table(folder, date, corners=CORNERS):
    lines = []
    for corner in corners:
        for range_high in (1, 0):
            path = os.path.join(folder, "spec", "powerup", f"{corner}_rh_{range_high:.1f}", "post.log")
            figures = read_figures(path)
            require(figures, ["settled", "final_mv", "largest_mv", "iin_final_v", "run_us"], path)
            if figures["settled"] and "t_settle_us" not in figures:
                raise MeasureError(f"{path}: settled with no t_settle_us")
            lines.append([
                corner, "high" if range_high else "low",
                f"{figures['t_settle_us']:.1f}" if figures["settled"]
                else f"not within {figures['run_us']:.0f}",
                f"{figures['final_mv']:+.1f}",
                f"{figures['largest_mv']:+.1f}",
                f"{figures['iin_final_v']:.3f}",
            ])

    out = [
        "# Power-up under light",
        "",
        wrap(f"Figures from `make powerup` (`signoff sim benches/records.toml powerup --corner "
             f"{','.join(corners)} --at rh=0,1`), {date}, with {pair_source([folder])}. The supply "
             f"and both pins ramp from 0 V in 1 us with 100 uA of DC photocurrent and the DC loop "
             f"closed. The settling time runs from the start of the ramp until `outp - outn` stays "
             f"within {SETTLE_MV:g} mV of its final value, the mean of the last tenth of the run, and "
             f"a run counts as settled when it does so for its last quarter."),
        "",
        "The runs are listed below.",
        "",
    ]
    out += markdown_table(["Corner", "Range", "Settling (us)", "Final outp - outn (mV)",
                           "Largest outp - outn (mV)", "Final V(iin) (V)"], lines)
    return out


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def print_figures(result):
    for key, value in result.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    switch = commands.add_parser("switch", help="recovery and input excursion of one range change")
    switch.add_argument("--bit-ns", type=float, default=2.0)
    switch.add_argument("--lead-ns", type=float, default=20.0)
    switch.add_argument("--bits", type=int, required=True)
    switch.add_argument("file", help="wrdata of vdiff, outp, outn, iin and range_hi")

    search = commands.add_parser("search", help="largest average photocurrent with an open eye")
    search.add_argument("--range", choices=["high", "low"], required=True)
    search.add_argument("--loop", choices=LOOPS, required=True)
    search.add_argument("--amp-ua", type=float, required=True)
    search.add_argument("--low-ua", type=float, required=True)
    search.add_argument("--high-ua", type=float, required=True)
    search.add_argument("--steps", type=int, required=True)

    powerup = commands.add_parser("powerup", help="settling of outp - outn after a supply ramp")
    powerup.add_argument("file", help="wrdata of vdiff and iin")

    for name in ("rangeswitch-table", "overload-table", "powerup-table"):
        table = commands.add_parser(name, help="markdown table of a signoff sim --out folder")
        table.add_argument("--date", default=datetime.date.today().isoformat())
        if name != "rangeswitch-table":
            table.add_argument("--corners", default=",".join(CORNERS),
                               help="comma-separated corners that the runs cover")
        table.add_argument("folder")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        if args.command == "switch":
            folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
            times_ns, vectors = read_vectors(os.path.join(folder, args.file), 5)
            print_figures(measure_switch(times_ns, vectors, args.bit_ns, args.lead_ns, args.bits))
        elif args.command == "search":
            run_search(args)
        elif args.command == "powerup":
            folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
            times_ns, vectors = read_vectors(os.path.join(folder, args.file), 2)
            print_figures(measure_powerup(times_ns, vectors))
        elif args.command == "rangeswitch-table":
            print("\n".join(rangeswitch_table(args.folder, args.date)))
        else:
            corners = [corner for corner in args.corners.split(",") if corner]
            if not corners:
                raise MeasureError("--corners names no corner")
            table = overload_table if args.command == "overload-table" else powerup_table
            print("\n".join(table(args.folder, args.date, corners)))
    except MeasureError as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
