# ----------------------------------------------------------------------------
# test_records.py  tests of the range change, overload and power-up records
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "records.py"
CASES = ROOT / "tests" / "cases" / "records"

BIT = 2.0
EDGE = 0.1
LEAD = 20.0
BITS = 258
END = 534.0
GRID = 0.01

ZERO = 0.030
ONE = 0.080

spec = importlib.util.spec_from_file_location("records", SCRIPT)
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def run(*args, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def pattern(times, count):
    points = records.prbs.pwl_points(records.prbs.prbs7(count), BIT, EDGE, LEAD)
    return np.interp(times, [point[0] for point in points], [point[1] for point in points])


def steps(times, spans):
    """Sum of level offsets, each held from its start to its end time."""
    out = np.zeros_like(times)
    for start, end, level in spans:
        out += np.where((times >= start) & (times < end), level, 0.0)
    return out


def write_wrdata(path, times_ns, vectors):
    columns = []
    for vector in vectors:
        columns += [times_ns * 1e-9, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def switch_case(tmp_path, rising, disturbance, iin_spans, saturated=False):
    times = np.arange(0, END + GRID / 2, GRID)
    start, end = (0.0, 1.62) if rising else (1.62, 0.0)
    pin = start + (end - start) * np.clip((times - 80.0) / 0.1, 0, 1)
    vdiff = ZERO + (ONE - ZERO) * pattern(times, BITS) + steps(times, disturbance)
    if saturated:
        vdiff = np.where(times > 80.0, 0.5, vdiff)
    outp = 1.0 + vdiff / 2
    outn = 1.0 - vdiff / 2
    iin = np.where(times < 80.0, 0.80, 0.85) + 0.001 * pattern(times, BITS) + steps(times, iin_spans)
    write_wrdata(tmp_path / "rangeswitch.txt", times, [vdiff, outp, outn, iin, pin])
    result = run("switch", "--bits", BITS, "rangeswitch.txt", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


# ----------------------------------------------------------------------------
# Range change
# ----------------------------------------------------------------------------

# A large offset to 110 ns closes the eye, 10 mV to 130 ns leaves 80 % of it
# and 2 mV to 150 ns leaves 96 %. A rise closes the eye only on zero bits, so
# the bit after the last zero sampled before 130 ns is the first recovered.
DISTURBANCE = [(80.0, 110.0, 0.2), (110.0, 130.0, 0.010), (130.0, 150.0, 0.002)]


def expected_recovery(boundary, delay):
    bits = records.prbs.prbs7(BITS)
    instants = LEAD + np.arange(BITS) * BIT + delay
    last_zero = max(index for index in range(BITS) if bits[index] == 0 and instants[index] < boundary)
    return instants[last_zero + 1] - 80.05


@pytest.mark.parametrize("rising", [True, False])
def test_recovery_time_either_edge(tmp_path, rising):
    figures = switch_case(tmp_path, rising, DISTURBANCE, [])
    expected = expected_recovery(130.0, float(figures["delay_ns"]))
    assert figures["to_high"] == str(int(rising))
    assert float(figures["edge_ns"]) == pytest.approx(80.05, abs=0.01)
    assert figures["open"] == "1" and figures["recovered"] == "1"
    assert float(figures["recovery_ns"]) == pytest.approx(expected, abs=0.02)
    assert 49.0 <= expected < 56.0
    assert float(figures["eye_settled_mv"]) == pytest.approx(50.0, abs=0.5)
    assert float(figures["swing_settled_mv"]) == pytest.approx(50.0, abs=0.5)


def test_recovery_threshold(tmp_path):
    figures = switch_case(tmp_path, True, [(80.0, 110.0, 0.2), (110.0, 150.0, 0.004)], [])
    expected = expected_recovery(110.0, float(figures["delay_ns"]))
    assert float(figures["recovery_ns"]) == pytest.approx(expected, abs=0.02)
    assert 29.0 <= expected < 36.0


# V(iin) sits at 0.80 V before the edge and 0.85 V after it, with 1 mV of data
# ripple, so a dip to 0.77 V leaves the band of both levels by 30 mV and a rise
# to 0.87 V by 19 mV.
@pytest.mark.parametrize("spans, excursion, beyond", [
    ([(85.0, 86.0, -0.030), (90.0, 91.0, 0.020)], -30.0, 19.0),
    ([(85.0, 86.0, 0.020), (90.0, 91.0, -0.030)], -30.0, 19.0),
    ([(85.0, 86.0, 0.030), (90.0, 91.0, -0.020)], 30.0, 29.0),
    ([(85.0, 86.0, -0.020), (90.0, 91.0, 0.030)], 30.0, 29.0),
    ([(85.0, 86.0, -0.080), (90.0, 91.0, 0.020)], -80.0, -30.0),
    ([(85.0, 86.0, 0.020), (90.0, 91.0, -0.080)], -80.0, -30.0),
])
def test_input_excursion_keeps_sign(tmp_path, spans, excursion, beyond):
    figures = switch_case(tmp_path, False, [], spans)
    assert float(figures["iin_excursion_mv"]) == pytest.approx(excursion, abs=1.1)
    assert float(figures["iin_beyond_mv"]) == pytest.approx(beyond, abs=1.1)
    assert float(figures["iin_before_v"]) == pytest.approx(0.8005, abs=0.001)
    assert float(figures["iin_settled_v"]) == pytest.approx(0.8505, abs=0.001)
    assert abs(float(figures["iin_ripple_mv"])) == pytest.approx(0.5, abs=0.05)


def test_saturated_range_has_no_eye(tmp_path):
    figures = switch_case(tmp_path, True, [], [], saturated=True)
    assert figures["open"] == "0" and figures["recovered"] == "0"
    assert "recovery_ns" not in figures
    assert float(figures["outp_one_v"]) == pytest.approx(1.25, abs=1e-6)
    assert float(figures["outn_zero_v"]) == pytest.approx(0.75, abs=1e-6)


def test_output_levels_not_swapped(tmp_path):
    figures = switch_case(tmp_path, True, [], [])
    assert float(figures["outp_one_v"]) == pytest.approx(1.040, abs=1e-4)
    assert float(figures["outp_zero_v"]) == pytest.approx(1.015, abs=1e-4)
    assert float(figures["outn_one_v"]) == pytest.approx(0.960, abs=1e-4)
    assert float(figures["outn_zero_v"]) == pytest.approx(0.985, abs=1e-4)


@pytest.mark.parametrize("name", ["garbled.txt", "four_vectors.txt", "empty.txt", "no_edge.txt"])
def test_bad_waveform_fails(name):
    result = run("switch", "--bits", BITS, name, signoff_dir=CASES)
    assert result.returncode != 0
    assert "records.py:" in result.stderr


def test_missing_waveform_fails(tmp_path):
    assert run("switch", "--bits", BITS, "rangeswitch.txt", signoff_dir=tmp_path).returncode != 0


# ----------------------------------------------------------------------------
# Overload search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [23.7, 71.2])
def test_bisection_finds_largest_open(threshold):
    calls = []

    def is_open(level):
        calls.append(level)
        return level <= threshold

    largest, closed = records.bisect_largest(is_open, 10.0, 90.0, 6)
    assert len(calls) == 8
    assert largest <= threshold < closed
    assert closed - largest == pytest.approx(80.0 / 64)


def test_bisection_bracket_ends():
    assert records.bisect_largest(lambda level: False, 10.0, 90.0, 6) == (None, 10.0)
    assert records.bisect_largest(lambda level: True, 10.0, 90.0, 6) == (90.0, None)
    with pytest.raises(records.MeasureError):
        records.bisect_largest(lambda level: True, 90.0, 10.0, 6)


# An eye of 64 % of a 5.1 mV swing is 3.2 mV, under half of a 53.8 mV swing
# without average light, so it is closed although its share passes.
@pytest.mark.parametrize("eye_pct, swing_mv, reference_mv, expected", [
    (63.7, 5.1, 53.8, False),
    (99.0, 50.5, 61.0, True),
    (99.0, 50.5, 102.0, False),
    (45.0, 50.0, 50.0, False),
])
def test_open_criterion(eye_pct, swing_mv, reference_mv, expected):
    result = {"errors": 0, "eye_pct": eye_pct, "swing_mv": swing_mv}
    assert records.is_eye_open(result, reference_mv) is expected
    assert records.is_eye_open(dict(result, errors=1), reference_mv) is False


def test_step_eye_and_levels(tmp_path):
    times = np.arange(0, 282.0 + GRID / 2, GRID)
    vdiff = ZERO + (ONE - ZERO) * pattern(times, 127)
    write_wrdata(tmp_path / "step.txt", times, [vdiff, 1.0 + vdiff / 2, 1.0 - vdiff / 2])
    result = records.eye_of_step(tmp_path / "step.txt")
    assert result["errors"] == 0
    assert result["eye_pct"] == pytest.approx(100.0, abs=0.5)
    assert result["swing_mv"] == pytest.approx(50.0, abs=0.1)
    assert result["outp_one_v"] == pytest.approx(1.040, abs=1e-4)
    assert result["outn_zero_v"] == pytest.approx(0.985, abs=1e-4)


def test_step_of_wrong_polarity_is_closed(tmp_path):
    times = np.arange(0, 282.0 + GRID / 2, GRID)
    vdiff = ONE - (ONE - ZERO) * pattern(times, 127)
    write_wrdata(tmp_path / "step.txt", times, [vdiff, 1.0 + vdiff / 2, 1.0 - vdiff / 2])
    result = records.eye_of_step(tmp_path / "step.txt")
    assert result["errors"] > 0 and result["eye_pct"] < 0


def test_search_outside_signoff_fails():
    result = run("search", "--range", "high", "--loop", "open", "--amp-ua", 20, "--low-ua", 10,
                 "--high-ua", 90, "--steps", 6)
    assert result.returncode != 0


@pytest.mark.parametrize("closed", [True, False])
def test_step_deck_sets_the_loop_after_the_fixture(closed):
    deck = records.step_deck("header.inc", "cells.spice", True, closed, 20, 512.5)
    lines = deck.splitlines()
    include = lines.index(f".include {records.OVERLOAD_DECK}")
    parameters = next(index for index, line in enumerate(lines) if line.startswith(".param"))
    assert parameters > include
    assert f"lp={int(closed)} " in lines[parameters] and "iavg=512.5u" in lines[parameters]


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

RAMP = np.linspace(0, 400e3, 8001)


def decay(start_mv, tau_us, final_mv):
    return (final_mv + start_mv * np.exp(-RAMP / (1000 * tau_us))) / 1000


# 200 mV decaying with 30 us stays within 10 mV from 30 ln 20 = 89.9 us on;
# from -50 mV with 40 us, from 40 ln 5 = 64.4 us on.
@pytest.mark.parametrize("start_mv, tau_us, expected_us", [(200.0, 30.0, 89.87), (-50.0, 40.0, 64.38)])
def test_powerup_settling_either_side(start_mv, tau_us, expected_us):
    result = records.measure_powerup(RAMP, [decay(start_mv, tau_us, 1.5), np.full_like(RAMP, 0.83)])
    assert result["settled"] == 1
    assert result["t_settle_us"] == pytest.approx(expected_us, abs=0.1)
    assert result["final_mv"] == pytest.approx(1.5, abs=0.05)
    assert result["largest_mv"] == pytest.approx(start_mv + 1.5, abs=0.01)


# With 200 us the run ends 27 mV above its final value, and the mean of its
# last tenth, about 29 mV, is reached only after 300 us.
def test_powerup_still_moving_is_not_settled():
    result = records.measure_powerup(RAMP, [decay(200.0, 200.0, 0.0), np.full_like(RAMP, 0.83)])
    assert result["settled"] == 0 and "t_settle_us" not in result


def test_powerup_command_and_bad_input(tmp_path):
    write_wrdata(tmp_path / "powerup.txt", RAMP, [decay(200.0, 30.0, 1.5), np.full_like(RAMP, 0.83)])
    result = run("powerup", "powerup.txt", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["t_settle_us"]) == pytest.approx(89.87, abs=0.1)
    assert run("powerup", "powerup_garbled.txt", signoff_dir=CASES).returncode != 0
    assert run("powerup", "absent.txt", signoff_dir=tmp_path).returncode != 0


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def table_folder(tmp_path, kind, runs):
    for source, target in runs:
        folder = tmp_path / "spec" / target
        folder.mkdir(parents=True)
        shutil.copy(CASES / source, folder / ("command.log" if kind == "overload" else "post.log"))
        shutil.copy(CASES / "cells.spice", folder / "cells.spice")
    return tmp_path


RANGESWITCH = [("switch_to_low.log", "rangeswitch/ss_cold_rh_1.0"),
               ("switch_to_high.log", "rangeswitch/ss_cold_rh_0.0")]
OVERLOAD = [(f"overload_{name}_{loop}.log", f"overload_{name}_{loop}/{corner}")
            for loop in ("closed", "open") for name in ("high", "low") for corner in ("tt", "ss_hot")]
POWERUP = [(f"powerup_{name}.log", f"powerup/{corner}_rh_{level}")
           for name, level in (("high", "1.0"), ("low", "0.0")) for corner in ("tt", "ss_hot")]


def test_rangeswitch_table(tmp_path):
    result = run("rangeswitch-table", "--date", "2000-01-01", table_folder(tmp_path, "rangeswitch", RANGESWITCH))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    low = next(line for line in lines if line.startswith("| high to low"))
    high = next(line for line in lines if line.startswith("| low to high"))
    assert "| 12.3 |" in low and "-310.0" in low
    assert "no eye" in high and "| none |" in high and "1.300 / 1.300" in high
    assert "extracted from its layout" in result.stdout


def test_rangeswitch_table_needs_both_directions(tmp_path):
    runs = [("switch_to_low.log", "rangeswitch/ss_cold_rh_1.0"),
            ("switch_to_low.log", "rangeswitch/ss_cold_rh_0.0")]
    assert run("rangeswitch-table", table_folder(tmp_path, "rangeswitch", runs)).returncode != 0


def test_rangeswitch_table_missing_figure(tmp_path):
    runs = [("switch_to_low.log", "rangeswitch/ss_cold_rh_1.0"),
            ("switch_garbled.log", "rangeswitch/ss_cold_rh_0.0")]
    result = run("rangeswitch-table", table_folder(tmp_path, "rangeswitch", runs))
    assert result.returncode != 0 and "no figure" in result.stderr


def test_overload_table(tmp_path):
    result = run("overload-table", "--date", "2000-01-01", "--corners", "tt,ss_hot",
                 table_folder(tmp_path, "overload", OVERLOAD))
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| tt") or line.startswith("| ss_hot")]
    assert len(rows) == 8
    assert rows[0].startswith("| tt | high | closed | 20 | 1324.8 | 1336.4 | 92.5 |")
    assert rows[1].startswith("| tt | low | closed | 60 | at least 4000.0 |  | 97.5 |")
    assert "| open | 20 | 36.2 | 37.5 | 61.2 | 13.1 | 21.4 | 53.0 |" in rows[4]
    assert "| 60 | 151.2 | 156.2 |" in rows[5]
    assert "| 1.210 / 1.230 | 1.100 / 1.100 |" in rows[7]
    assert "| high | closed | 1324.8 | tt |" in result.stdout
    assert "| low | closed | at least 4000.0 | tt |" in result.stdout
    assert "| low | open | 151.2 | tt |" in result.stdout


@pytest.mark.parametrize("first, second, corner", [(900.0, 1100.0, "tt"), (1100.0, 900.0, "ss_hot")])
def test_worst_corner_in_both_orders(first, second, corner):
    found = {("tt", "high", "closed"): {"iavg_max_ua": first, "iavg_closed_ua": first + 10},
             ("ss_hot", "high", "closed"): {"iavg_max_ua": second, "iavg_closed_ua": second + 10},
             ("ff_cold", "low", "open"): {"iavg_closed_ua": 30.0}}
    worst = records.worst_limits(found)
    assert worst[("high", "closed")] == (900.0, corner, False)
    assert worst[("low", "open")] == (0.0, "ff_cold", False)


def test_overload_table_missing_run(tmp_path):
    runs = [item for item in OVERLOAD if item[1] != "overload_low_open/ss_hot"]
    assert run("overload-table", "--corners", "tt,ss_hot", table_folder(tmp_path, "overload", runs)).returncode != 0


def test_overload_table_loop_mismatch(tmp_path):
    runs = [("overload_high_open.log" if target == "overload_high_closed/tt" else source, target)
            for source, target in OVERLOAD]
    result = run("overload-table", "--corners", "tt,ss_hot", table_folder(tmp_path, "overload", runs))
    assert result.returncode != 0 and "loop_closed" in result.stderr


def test_powerup_table(tmp_path):
    result = run("powerup-table", "--date", "2000-01-01", "--corners", "tt,ss_hot",
                 table_folder(tmp_path, "powerup", POWERUP))
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| tt") or line.startswith("| ss_hot")]
    assert rows[0] == "| tt | high | 87.3 | +0.8 | +212.7 | 0.826 |"
    assert rows[1] == "| tt | low | not within 400 | +15.2 | -48.3 | 0.831 |"
    assert len(rows) == 4


def test_powerup_table_missing_figure(tmp_path):
    runs = [("powerup_garbled.log" if target == "powerup/ss_hot_rh_0.0" else source, target)
            for source, target in POWERUP]
    result = run("powerup-table", "--corners", "tt,ss_hot", table_folder(tmp_path, "powerup", runs))
    assert result.returncode != 0 and "no figure" in result.stderr
