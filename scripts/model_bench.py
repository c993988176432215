#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  model fit and check at one corner
# ----------------------------------------------------------------------------
"""Simulate the blocks, fit the model, and compare it with the transistors.

Runs as the signoff command bench `model` in $SIGNOFF_DIR, with the corner's
header and cell netlist from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. With
--prbs15, or MODEL_PRBS15=1 in the environment, it also runs a PRBS15
pattern through the fitted model.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit  # noqa: E402
import prbs       # noqa: E402

DECKS   = ROOT / "benches" / "model"
OSDI    = ROOT / "build" / "model" / "alron_fe.osdi"
STIMULI = ROOT / "build" / "stim" / "prbs7.inc"

BIT_NS   = 2.0
LEAD_NS  = 20.0
EDGE_PS  = 100.0
SKIP     = 8
PRBS15   = 2 ** 15 - 1


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run through signoff")
    return value


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")


def simulate(folder, deck, outputs):
    """Run one deck in the run folder and check that it wrote its files."""
    shutil.copy(DECKS / deck, folder / deck)
    log = folder / deck.replace(".sp", ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    missing = [name for name in outputs if not (folder / name).is_file()]
    if result.returncode != 0 or failed or missing:
        reason = failed[0] if failed else f"missing {', '.join(missing)}" if missing else \
            f"exit status {result.returncode}"
        raise BenchError(f"{deck}: {reason} (see {log})")


def fit_script(folder, command, files, options=()):
    """Run one command of model_fit.py on files of the run folder."""
    arguments = [command, *options]
    for option, name in files:
        arguments += [option, str(folder / name)]
    if model_fit.main(arguments):
        raise BenchError(f"model_fit.py {command} failed")


def eye(path, bits):
    times_ns, values = prbs.read_wrdata(path)
    errors, opening, swing, _ = prbs.measure_eye(times_ns, values, bits, BIT_NS, LEAD_NS,
                                                 SKIP, +1)
    return errors, opening, swing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--prbs15", action="store_true",
                        help="also run a PRBS15 pattern through the model")
    args = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = environment("SIGNOFF_VDD")
    temp = environment("SIGNOFF_TEMP")
    for needed in (OSDI, STIMULI):
        if not needed.is_file():
            raise BenchError(f"{needed} is missing; run make")

    # transistor decks
    write(folder / "kit.inc", [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'alron_fe.spice'}",
        f".include {STIMULI}",
    ])
    shutil.copy(ROOT / "benches" / "fixture.inc", folder / "fixture.inc")
    simulate(folder, "chain.sp", ["levels_chain.txt", "chain_high.txt", "chain_low.txt",
                                  "closed_high.txt", "closed_low.txt", "sweep_high.txt",
                                  "sweep_low.txt", "chain_one_high.txt"])

    chain = model_fit.read_levels(folder / "levels_chain.txt")
    names = ("vs_high", "vd_high", "vs_low", "vd_low")
    values = [model_fit.level(chain, name, folder / "levels_chain.txt") for name in names]
    write(folder / "levels.inc",
          [".param " + " ".join(f"{name}={value:.7g}" for name, value in zip(names, values))])
    simulate(folder, "post.sp", ["levels_post.txt", "post.txt"])

    # fit
    levels = (folder / "levels_chain.txt").read_text() + (folder / "levels_post.txt").read_text()
    (folder / "levels.txt").write_text(levels)
    fit_script(folder, "fit", [("--chain-high", "chain_high.txt"), ("--chain-low", "chain_low.txt"),
                               ("--post", "post.txt"), ("--levels", "levels.txt"),
                               ("--closed-high", "closed_high.txt"),
                               ("--closed-low", "closed_low.txt"),
                               ("--sweep-high", "sweep_high.txt"),
                               ("--sweep-low", "sweep_low.txt"),
                               ("--card", "card.inc")])

    # model decks
    shutil.copy(OSDI, folder / OSDI.name)
    write(folder / "model.inc", [
        f".param vdd={vdd}",
        f".temp {temp}",
        ".include fixture.inc",
        f".include {STIMULI}",
    ])
    simulate(folder, "model.sp", ["model_zt_high.txt", "model_zt_low.txt", "model_high.txt",
                                  "model_low.txt", "model_prbs_high.txt", "model_one_high.txt"])
    fit_script(folder, "compare", [("--chain-high", "closed_high.txt"),
                                   ("--chain-low", "closed_low.txt"),
                                   ("--model-high", "model_zt_high.txt"),
                                   ("--model-low", "model_zt_low.txt")])
    pattern = "".join(str(bit) for bit in prbs.prbs7())
    fit_script(folder, "one-level", [("--chain", "chain_one_high.txt"),
                                     ("--model", "model_one_high.txt")], ["--bits", pattern])

    errors, opening, swing = eye(folder / "model_prbs_high.txt", prbs.prbs7())
    print(f"errors = {errors}")
    print(f"eye_pct = {opening:.3f}")
    print(f"swing_mv = {1000 * swing:.3f}")

    # long pattern, outside CI
    if args.prbs15 or os.environ.get("MODEL_PRBS15") == "1":
        stimulus = prbs.pwl_text("stim", prbs.prbs15(PRBS15), BIT_NS, EDGE_PS / 1000, LEAD_NS)
        (folder / "prbs15.inc").write_text(stimulus)
        write(folder / "model15.inc", [
            f".param vdd={vdd}",
            f".temp {temp}",
            ".include fixture.inc",
            ".include prbs15.inc",
        ])
        simulate(folder, "prbs15.sp", ["model_prbs15_high.txt"])
        errors, opening, swing = eye(folder / "model_prbs15_high.txt", prbs.prbs15(PRBS15))
        print(f"errors15 = {errors}")
        print(f"eye15_pct = {opening:.3f}")
        print(f"swing15_mv = {1000 * swing:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, prbs.MeasureError, model_fit.FitError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
