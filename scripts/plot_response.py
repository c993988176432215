#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_response.py  datasheet plots of the tt testbench runs
# ----------------------------------------------------------------------------
"""Datasheet plots from the wrdata files of testbench run folders."""

import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

BIT_NS      = 2.0
LEAD_NS     = 20.0
SKIP_BITS   = 8
EYE_POINTS  = 201

PRBS_SCRIPT = Path(__file__).resolve().parent / "prbs.py"
_spec = importlib.util.spec_from_file_location("prbs", PRBS_SCRIPT)
prbs = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(prbs)


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Return the scale and first vector of a wrdata file as two arrays."""
    try:
        return prbs.read_columns(path)
    except prbs.MeasureError as error:
        raise PlotError(str(error))


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def eye_phase(times_ns, values, bit_ns=BIT_NS, lead_ns=LEAD_NS, skip=SKIP_BITS):
    """Return the sampling delay (ns) and the eye (%) that prbs.py measures."""
    try:
        _, eye, _, delay = prbs.measure_eye(times_ns, values, prbs.prbs7(), bit_ns,
                                            lead_ns, skip, +1)
    except prbs.MeasureError as error:
        raise PlotError(str(error))
    return delay, eye


def fold_eye(times_ns, values, delay_ns, bit_ns=BIT_NS, lead_ns=LEAD_NS,
             skip=SKIP_BITS, bits=prbs.PERIOD, points=EYE_POINTS):
    """Cut the waveform into two-bit traces centred on each sampling instant.

    Returns the time from the sampling instant (ns) and one row per decided
    bit, in bit order.
    """
    if not 0 <= skip < bits:
        raise PlotError(f"skip {skip} leaves no bit of {bits}")
    offsets = np.linspace(-bit_ns, bit_ns, points)
    instants = lead_ns + delay_ns + np.arange(skip, bits) * bit_ns
    first = instants[0] - bit_ns
    last = instants[-1] + bit_ns
    if times_ns[0] > first or times_ns[-1] < last - 1e-6 * bit_ns:
        raise PlotError(f"waveform covers {times_ns[0]:.3f} to {times_ns[-1]:.3f} ns "
                        f"but the eye needs {first:.3f} to {last:.3f} ns")
    traces = np.interp(instants[:, None] + offsets[None, :], times_ns, values)
    return offsets, traces


def eye_of_file(path):
    seconds, values = read_wrdata(path)
    times_ns = seconds * 1e9
    try:
        delay, eye = eye_phase(times_ns, values)
        offsets, traces = fold_eye(times_ns, values, delay)
    except PlotError as error:
        raise PlotError(f"{path}: {error}")
    return offsets, traces, delay, eye


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def load(args):
    data = {
        "zt":      {name: read_wrdata(args.ac / f"ac_{name}.txt") for name in ("high", "low")},
        "peaking": {state: (read_wrdata(args.peaking / f"peaking_ac_{state}.txt"),
                            read_wrdata(args.peaking / f"peaking_step_{state}.txt"))
                    for state in ("on", "off")},
        "step":    {name: read_wrdata(args.step / f"step_{name}.txt") for name in ("high", "low")},
        "eye":     {name: eye_of_file(args.prbs / f"prbs_{name}.txt") for name in ("high", "low")},
        "noise":   read_wrdata(args.noise / "noise_high.txt"),
    }
    if args.model is not None:
        data["model_zt"] = {name: read_wrdata(args.model / f"model_{name}.txt")
                            for name in ("high", "low")}
        data["model_eye"] = eye_of_file(args.model / "model_prbs_high.txt")
    return data


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def finish(figure, axes, caption, path):
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.suptitle(caption, fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def draw(plt, data, caption, out):
    model = "model_zt" in data
    with_model = "|model" if model else ""

    # transimpedance, both ranges
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, color in (("high", "C0"), ("low", "C1")):
        frequency, zt = data["zt"][name]
        axis.semilogx(frequency, zt, color=color, label=f"{name} range")
        if model:
            frequency, zt = data["model_zt"][name]
            axis.semilogx(frequency, zt, color=color, linestyle="--", label=f"{name} range, model")
    axis.set_xlabel("frequency (Hz)", fontsize=9)
    axis.set_ylabel("Zt (dBOhm)", fontsize=9)
    axis.legend(fontsize=8)
    finish(figure, [axis], caption.format(bench="ac" + with_model), out / "zt_ranges.png")

    # peaking on and off, high range
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for state in ("on", "off"):
        (frequency, zt), (time, volts) = data["peaking"][state]
        left.semilogx(frequency, zt, label=f"pk {state}")
        right.plot(time * 1e9, volts * 1e3, label=f"pk {state}")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("Zt (dBOhm)")
    left.set_ylim(55, 75)
    right.set_xlabel("time (ns)")
    right.set_ylabel("outp - outn (mV), 10 uA step")
    for axis in (left, right):
        axis.legend()
    finish(figure, [left, right], caption.format(bench="peaking"), out / "peaking.png")

    # step, both ranges
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, label in (("high", "high range, 10 uA"), ("low", "low range, 30 uA")):
        time, volts = data["step"][name]
        axis.plot(time * 1e9, volts * 1e3, label=label)
    axis.set_xlabel("time (ns)", fontsize=9)
    axis.set_ylabel("outp - outn (mV)", fontsize=9)
    axis.legend(fontsize=8)
    finish(figure, [axis], caption.format(bench="step"), out / "step.png")

    # PRBS7 eye, both ranges
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    panels = [("high", "high range, 20 uA pp", data["eye"]["high"], data.get("model_eye")),
              ("low", "low range, 60 uA pp", data["eye"]["low"], None)]
    for axis, (name, title, transistors, model_eye) in zip(axes, panels):
        for label, color, run in (("transistors", "C0", transistors), ("model", "C1", model_eye)):
            if run is None:
                continue
            offsets, traces, delay, eye = run
            lines = axis.plot(offsets, 1e3 * traces.T, color=color, linewidth=0.4, alpha=0.35)
            lines[0].set_label(f"{label}, eye {eye:.1f} %")
        axis.axvline(0, color="k", linewidth=0.6)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from sampling instant (ns)", fontsize=8)
        legend = axis.legend(fontsize=7, loc="lower right")
        for line in legend.get_lines():
            line.set_linewidth(1.5)
            line.set_alpha(1)
    axes[0].set_ylabel("outp - outn (mV)", fontsize=9)
    finish(figure, axes, caption.format(bench="prbs" + with_model), out / "eye.png")

    # input-referred noise, high range
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    frequency, density = data["noise"]
    axis.semilogx(frequency, density * 1e12)
    axis.set_xlabel("frequency (Hz)", fontsize=9)
    axis.set_ylabel("input-referred noise (pA/rtHz)", fontsize=9)
    axis.set_title("high range, inoise_spectrum of .noise", fontsize=9)
    finish(figure, [axis], caption.format(bench="noise"), out / "noise.png")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    for bench in ("ac", "peaking", "step", "prbs", "noise"):
        parser.add_argument(f"--{bench}", type=Path, required=True,
                            help=f"run folder of the {bench} testbench")
    parser.add_argument("--model", type=Path,
                        help="run folder of the model testbench, drawn over the transistors")
    parser.add_argument("--caption", required=True,
                        help="run that made the curves, with {bench} for the testbench name")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        args.caption.format(bench="")
    except (KeyError, IndexError, ValueError):
        print("plot_response.py: --caption may hold {bench} and no other field", file=sys.stderr)
        return 1
    try:
        data = load(args)
    except PlotError as error:
        print(f"plot_response.py: {error}", file=sys.stderr)
        return 1

    # matplotlib is imported only here, after every file has been read, because
    # the tests import this module and CI does not install matplotlib.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    args.out.mkdir(parents=True, exist_ok=True)
    draw(plt, data, args.caption, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
