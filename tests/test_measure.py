# ---------------------------------------------------------------------------
# test_measure.py  Bench measurements on known waveforms
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import waves
from cases.waves import NS, US
from havel import measure

ROOT = Path(__file__).resolve().parents[1]

START = 1 * US
SPIKE_END = START + 2.5 * NS
IDLE = 50e-9


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

STRESS_COLUMNS = ("time", "vdd", "vss", "flag", "iclamp")
IDLE_COLUMNS = ("time", "vdd", "vss", "flag", "isupply")


def pick(run, *names):
    return {name: run[name] for name in names}


def parse(text):
    figures = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


def run_cli(capsys, bench, path, *options):
    files = [] if path is None else ["--file", str(path)]
    code = measure.main([bench, *files, *map(str, options)])
    captured = capsys.readouterr()
    return code, captured


def figures_of(capsys, bench, path, *options):
    code, captured = run_cli(capsys, bench, path, *options)
    assert code == 0, captured.err
    return parse(captured.out)


def check_failure(capsys, bench, path, *options, message):
    code, captured = run_cli(capsys, bench, path, *options)
    assert code != 0
    assert captured.out == ""
    assert message in captured.err


def spike_options(until=5 * US, start=START, end=SPIKE_END):
    return ("--start", start, "--end", end, "--until", until)


def detect(run, start=START, end=SPIKE_END):
    return measure.detection_figures(**pick(run, *STRESS_COLUMNS), start=start, end=end)


def step_of(run, start=START):
    signals = {name: run[name] for name in ("time", "vdd", "vss", "flag", "iclamp")}
    return measure.step_figures(**signals, start=start)


def train_of(run, start=START):
    signals = {name: run[name] for name in ("time", "vdd", "vss", "flag")}
    return measure.train_figures(**signals, start=start)


def naive_high(run):
    """Flag above half the local supply, read without the validity rule."""
    return (run["flag"] - run["vss"]) > (run["vdd"] - run["vss"]) / 2


# ---------------------------------------------------------------------------
# Positive stresses
# ---------------------------------------------------------------------------

QUIET_CODES = {"up_code": 0, "dn_code": 0, "code_bubble_ns": 0.0}
QUIET_AFTER_STRESS = {**QUIET_CODES, "code_clear_us": 0.0}


def spike_expected():
    clamp_off = START + 1 * NS + 100 * NS * math.log(20e-3 / (1e-3 - IDLE))
    return {"asserted": 1, "latch_us": 1.5, "rearm_us": 1.504,
            "clamp_on_us": (clamp_off - SPIKE_END) / US, "clamp_peak_ma": 20.0,
            "pin_peak_v": 2.8, "pin_min_v": 1.8}


def test_spike_api():
    figures = detect(waves.spike_run([(START + 4 * NS, START + 1504 * NS)]))
    expected = spike_expected()
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_spike_cli(tmp_path, capsys):
    run = waves.spike_run([(START + 4 * NS, START + 1504 * NS)])
    path = waves.write_waves(tmp_path / "waves.txt", run)
    figures = figures_of(capsys, "spike", path, *spike_options())
    expected = {**spike_expected(), **QUIET_AFTER_STRESS}
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name


def test_columns_in_any_order_and_extra_ignored(tmp_path, capsys):
    run = waves.spike_run([(START + 4 * NS, START + 1504 * NS)])
    run["isense"] = -3 * run["iclamp"]
    path = waves.write_waves(tmp_path / "waves.txt", run,
                             order=["flag", "isense", "iclamp", "vss", "vdd",
                                    *reversed(waves.CODE_BITS)])
    figures = figures_of(capsys, "spike", path, *spike_options())
    assert figures["clamp_peak_ma"] == pytest.approx(20.0, rel=1e-5)
    assert figures["latch_us"] == pytest.approx(1.5, rel=1e-5)
    assert figures["pin_peak_v"] == pytest.approx(2.8, rel=1e-5)


def test_expo_pos_clamp_on_time():
    run = waves.expo_run([(START + 3 * NS, START + 1200 * NS)], amplitude=1.4, clamp=40e-3)
    end = START + 250 * NS
    figures = detect(run, end=end)
    clamp_off = START + 1 * NS + 200 * NS * math.log(40e-3 / (1e-3 - IDLE))
    assert figures["asserted"] == 1
    assert figures["latch_us"] == pytest.approx(1.197, rel=1e-9)
    assert figures["rearm_us"] == pytest.approx(1.2, rel=1e-9)
    assert figures["clamp_on_us"] == pytest.approx((clamp_off - end) / US, rel=1e-5)
    assert figures["clamp_peak_ma"] == pytest.approx(40.0, rel=1e-9)
    assert figures["pin_peak_v"] == pytest.approx(3.2, rel=1e-9)


# ---------------------------------------------------------------------------
# Negative stresses and supply collapse
# ---------------------------------------------------------------------------

def test_expo_neg_asserts_after_recovery(tmp_path, capsys):
    run = waves.expo_run([(START + 150 * NS, START + 1200 * NS)], amplitude=-2.5)
    collapse = (run["time"] > START) & (run["time"] < START + 150 * NS)
    assert naive_high(run)[collapse].any()

    expected = {"asserted": 1, "latch_us": 1.05, "rearm_us": 1.2, "clamp_on_us": 0.0,
                "clamp_peak_ma": 0.0, "pin_peak_v": 1.8, "pin_min_v": -0.7}
    end = START + 250 * NS
    figures = detect(run, end=end)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name

    path = waves.write_waves(tmp_path / "waves.txt", run)
    printed = figures_of(capsys, "expo_neg", path, *spike_options(end=end, until=4 * US))
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name


def test_collapse_with_low_flag_reads_no_rise(tmp_path, capsys):
    run = waves.collapse_run([])
    hold = (run["time"] > START + 1 * NS) & (run["time"] < START + 51 * NS)
    assert naive_high(run)[hold].all()
    assert (run["flag"] - run["vss"])[hold] == pytest.approx(-0.2)

    figures = detect(run, end=START + 71 * NS)
    assert figures == {"asserted": 0, "clamp_on_us": 0.0,
                       "clamp_peak_ma": pytest.approx(0.0, abs=1e-12),
                       "pin_peak_v": pytest.approx(1.8), "pin_min_v": pytest.approx(-0.7)}
    assert train_of(run, start=0.5 * US) == {"flags": 0}
    assert step_of(run)["asserted"] == 0

    path = waves.write_waves(tmp_path / "waves.txt", run)
    printed = figures_of(capsys, "expo_neg", path,
                         *spike_options(end=START + 71 * NS, until=4 * US))
    assert list(printed) == ["asserted", "clamp_on_us", "clamp_peak_ma",
                             "pin_peak_v", "pin_min_v", *QUIET_AFTER_STRESS]
    assert printed["asserted"] == 0


def test_rise_across_collapse_placed_at_first_valid_sample():
    run = waves.collapse_run([(START + 20 * NS, 2 * US)])
    first_valid = waves.collapse_recovery() + 16 * NS
    reading = measure.read_flag(run["time"], run["vdd"], run["vss"], run["flag"])
    assert reading.rises == pytest.approx([first_valid], abs=1e-15)
    assert reading.falls == pytest.approx([2 * US], abs=1e-15)

    figures = detect(run, end=START + 71 * NS)
    assert figures["latch_us"] == pytest.approx((2 * US - first_valid) / US, rel=1e-9)
    assert figures["rearm_us"] == pytest.approx(1.0, rel=1e-9)


def test_collapse_inside_high_stretch_is_one_flag():
    run = waves.collapse_run([(START - 200 * NS, START + 1 * US)])
    hold = (run["time"] > START + 1 * NS) & (run["time"] < START + 51 * NS)
    assert not naive_high(run)[hold].any()

    assert train_of(run, start=0.5 * US) == {"flags": 1}
    figures = detect(run, start=0.5 * US, end=START + 71 * NS)
    assert figures["latch_us"] == pytest.approx(1.2, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1], ids=["sine_pos", "sine_neg"])
def test_damped_sine_both_polarities(sign):
    run = waves.sine_run([(START + 325 * NS, START + 1325 * NS)], sign)
    _, (first, second) = waves.damped_sine_extrema(10e6, 1e7, 2)
    swing = sorted([1.8 + sign * 2 * first, 1.8 + sign * 2 * second])
    peak, least = max(swing[1], 1.8), min(swing[0], 1.8)

    figures = detect(run, end=START + 600 * NS)
    assert figures["asserted"] == 1
    assert figures["latch_us"] == pytest.approx(1.0, rel=1e-9)
    assert figures["rearm_us"] == pytest.approx(1.325, rel=1e-9)
    assert figures["pin_peak_v"] == pytest.approx(peak, rel=1e-9)
    assert figures["pin_min_v"] == pytest.approx(least, rel=1e-9)
    assert figures["clamp_peak_ma"] == pytest.approx(0.1 * (peak - 2.0) * 1e3, rel=1e-9)
    assert figures["clamp_on_us"] == 0.0


def test_flag_read_against_local_rails():
    run = waves.bounce_run([])
    lifted = (run["time"] > START + 5 * NS) & (run["time"] < START + 205 * NS)
    assert (run["flag"] > (run["vdd"] - run["vss"]) / 2)[lifted].all()

    assert detect(run, end=START + 210 * NS)["asserted"] == 0
    assert train_of(run) == {"flags": 0}

    lifted_flag = waves.bounce_run([(START + 50 * NS, START + 150 * NS)])
    figures = detect(lifted_flag, end=START + 210 * NS)
    assert figures["latch_us"] == pytest.approx(0.1, rel=1e-9)
    assert figures["rearm_us"] == pytest.approx(0.15, rel=1e-9)


# ---------------------------------------------------------------------------
# Short flags and the 40 ns rule
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("width, asserted", [(30, 0), (35, 0), (45, 1), (80, 1)])
def test_short_flag(width, asserted):
    run = waves.spike_run([(START + 4 * NS, START + (4 + width) * NS)])
    figures = detect(run)
    assert figures["asserted"] == asserted
    assert ("latch_us" in figures) == bool(asserted)
    assert step_of(run)["asserted"] == 1


def test_30ns_flag_cli(tmp_path, capsys):
    run = waves.spike_run([(START + 4 * NS, START + 34 * NS)])
    path = waves.write_waves(tmp_path / "waves.txt", run)
    spike = figures_of(capsys, "spike", path, *spike_options())
    step = figures_of(capsys, "step", path, "--start", START, "--until", 5 * US)
    assert spike["asserted"] == 0 and "latch_us" not in spike and "rearm_us" not in spike
    assert step["asserted"] == 1


@pytest.mark.parametrize("widths", [(30, 200), (200, 30)])
def test_two_flags_both_orders(widths):
    early = (0.3 * US, 0.4 * US)
    first = (START + 4 * NS, START + (4 + widths[0]) * NS)
    second = (START + 500 * NS, START + (500 + widths[1]) * NS)
    figures = detect(waves.spike_run([early, first, second]))
    assert figures["asserted"] == 1
    assert figures["latch_us"] == pytest.approx((second[1] - first[0]) / US, rel=1e-9)
    assert figures["rearm_us"] == pytest.approx((second[1] - START) / US, rel=1e-9)


def test_flag_before_start_is_not_counted():
    run = waves.spike_run([(0.3 * US, 0.4 * US), (START + 4 * NS, START + 34 * NS)])
    assert detect(run)["asserted"] == 0
    assert train_of(run) == {"flags": 1}
    assert train_of(run, start=0.2 * US) == {"flags": 2}


# ---------------------------------------------------------------------------
# Greatest and last values, both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_clamp_and_pin_peaks_both_orders(order):
    spikes = (START, START + 3 * US)
    heights, clamps = [1.0, 0.6], [12e-3, 30e-3]
    if order:
        heights.reverse()
        clamps.reverse()
    run = waves.spike_run([(START + 4 * NS, START + 1504 * NS)], spikes=spikes,
                          height=heights, clamp=clamps, stop=6 * US)
    end = spikes[1] + 2.5 * NS
    figures = detect(run, end=end)
    clamp_off = spikes[1] + 1 * NS + 100 * NS * math.log(clamps[1] / (1e-3 - IDLE))
    assert figures["clamp_peak_ma"] == pytest.approx(30.0, rel=1e-6)
    assert figures["pin_peak_v"] == pytest.approx(2.8, rel=1e-9)
    assert figures["clamp_on_us"] == pytest.approx((clamp_off - end) / US, rel=1e-5)


@pytest.mark.parametrize("order", [0, 1])
def test_pin_min_both_orders(order):
    heights = [-0.5, -0.3] if order == 0 else [-0.3, -0.5]
    run = waves.spike_run([(START + 4 * NS, START + 1504 * NS)],
                          spikes=(START, START + 3 * US), height=heights, stop=6 * US)
    assert detect(run)["pin_min_v"] == pytest.approx(1.3, rel=1e-9)


# ---------------------------------------------------------------------------
# Pin ripple while the clamp regulates
# ---------------------------------------------------------------------------

SETTLE = (START + 20 * NS, START + 50 * NS)


@pytest.mark.parametrize("ring", [0.05, 0.2])
def test_pin_ripple_is_peak_to_peak(ring):
    run = waves.clamped_run([(START + 4 * NS, START + 1504 * NS)], ring=ring)
    figures = measure.detection_figures(**pick(run, *STRESS_COLUMNS), start=START, end=START + 62 * NS,
                                        settle=SETTLE)
    assert figures["pin_ripple_v"] == pytest.approx(2 * ring, rel=1e-6)
    assert figures["pin_peak_v"] == pytest.approx(4.0, rel=1e-9)


def test_pin_ripple_ignores_the_overshoot_before_the_window():
    run = waves.clamped_run([(START + 4 * NS, START + 1504 * NS)], ring=0.0)
    figures = measure.detection_figures(**pick(run, *STRESS_COLUMNS), start=START, end=START + 62 * NS,
                                        settle=SETTLE)
    assert figures["pin_ripple_v"] == pytest.approx(0.0, abs=1e-12)


def test_pin_ripple_cli(tmp_path, capsys):
    run = waves.clamped_run([(START + 4 * NS, START + 1504 * NS)], ring=0.15)
    path = waves.write_waves(tmp_path / "waves.txt", run)
    options = spike_options(until=4 * US, end=START + 62 * NS)
    plain = figures_of(capsys, "expo_pos", path, *options)
    assert "pin_ripple_v" not in plain
    figures = figures_of(capsys, "expo_pos", path, *options, "--settle", *SETTLE)
    assert "pin_ripple_v" in figures
    assert figures["pin_ripple_v"] == pytest.approx(0.3, rel=1e-5)


@pytest.mark.parametrize("window, message", [
    ((START + 50 * NS, START + 20 * NS), "does not follow"),
    ((START + 20 * NS, 9 * US), "outside the run"),
])
def test_pin_ripple_bad_window_fails(tmp_path, capsys, window, message):
    run = waves.clamped_run([(START + 4 * NS, START + 1504 * NS)], ring=0.1)
    path = waves.write_waves(tmp_path / "waves.txt", run)
    check_failure(capsys, "expo_pos", path, *spike_options(until=4 * US, end=START + 62 * NS),
                  "--settle", *window, message=message)


def test_pin_ripple_only_for_stress_benches(tmp_path, capsys):
    run = waves.step_run()
    path = waves.write_waves(tmp_path / "waves.txt", run)
    check_failure(capsys, "step", path, "--start", 2 * US, "--until", 30 * US,
                  "--settle", 3 * US, 4 * US, message="no settle window")


@pytest.mark.parametrize("heights", [(3e-3, 1.5e-3), (1.5e-3, 3e-3)])
def test_clamp_on_takes_last_excursion(heights):
    end = START + 100 * NS
    first = waves.trapezoid_corners(end + 10 * NS, 10 * NS, 80 * NS, 10 * NS)
    second = waves.trapezoid_corners(end + 200 * NS, 10 * NS, 90 * NS, 10 * NS)
    time = waves.time_grid(3 * US, 20 * NS, first + second + [START, end])
    iclamp = (IDLE + heights[0] * waves.trapezoid(time, end + 10 * NS, 10 * NS, 80 * NS, 10 * NS)
              + heights[1] * waves.trapezoid(time, end + 200 * NS, 10 * NS, 90 * NS, 10 * NS))
    vdd, vss = np.full_like(time, 1.8), np.zeros_like(time)
    figures = measure.detection_figures(time, vdd, vss, vss, iclamp, start=START, end=end)

    above = heights[1] + IDLE - 1e-3
    clamp_off = second[2] + 10 * NS * above / heights[1]
    assert figures["asserted"] == 0
    assert figures["clamp_on_us"] == pytest.approx((clamp_off - end) / US, rel=1e-9)
    assert figures["clamp_peak_ma"] == pytest.approx(3.0, rel=1e-9)


# ---------------------------------------------------------------------------
# Burst
# ---------------------------------------------------------------------------

def test_train_counts_three(tmp_path, capsys):
    spikes = (START, START + 10 * US, START + 20 * US)
    pulses = [(0.3 * US, 0.4 * US)] + [(s + 4 * NS, s + 1204 * NS) for s in spikes]
    run = waves.spike_run(pulses, spikes=spikes, stop=30 * US)
    path = waves.write_waves(tmp_path / "waves.txt", run)
    figures = figures_of(capsys, "train", path, "--start", START, "--until", 30 * US)
    assert figures == {"flags": 3, **QUIET_CODES, "up1_rises": 0}


# ---------------------------------------------------------------------------
# Step immunity
# ---------------------------------------------------------------------------

def test_step_into_off_clamp(tmp_path, capsys):
    run = waves.step_run(start=2 * US)
    assert run["idrain"].max() - 20e-9 == pytest.approx(15e-6, rel=1e-9)

    figures = step_of(run, start=2 * US)
    assert figures["asserted"] == 0
    assert figures["clamp_peak_ua"] == pytest.approx(0.0, abs=1e-9)

    path = waves.write_waves(tmp_path / "waves.txt", run)
    printed = figures_of(capsys, "step", path, "--start", 2 * US, "--until", 30 * US)
    assert printed["asserted"] == 0
    assert abs(printed["clamp_peak_ua"]) < 1e-6


def test_step_channel_current_above_idle():
    figures = step_of(waves.step_run(start=2 * US, channel=6e-6), start=2 * US)
    assert figures["clamp_peak_ua"] == pytest.approx(6.0, rel=1e-9)


# ---------------------------------------------------------------------------
# Power-up
# ---------------------------------------------------------------------------

def powerup_options(*runs, clamp=None):
    """--run pairs for (path, until) and the clamp run, the last by default."""
    options = []
    for path, until in runs:
        options += ["--run", path, until]
    return (*options, "--clamp-run", runs[-1][0] if clamp is None else clamp)


def pairs_of(capsys, *options):
    code, captured = run_cli(capsys, "powerup", None, *options)
    assert code == 0, captured.err
    return [(name, float(value)) for name, _, value in
            (line.partition(" = ") for line in captured.out.splitlines())]


@pytest.mark.parametrize("vdd, level", [(1.8, 1.62), (1.62, 0.99 * 1.62), (1.98, 1.62)])
def test_powerup_clear_and_clamp(tmp_path, capsys, vdd, level):
    reached = 5 * US + 100 * US * level / vdd
    run = waves.powerup_run(vdd, clear_at=reached + 7 * US, bump=(60 * US, 4e-6))
    peak = 4e-6 + 10e-9 * 0.55 - 10e-9

    figures = measure.powerup_figures(**run, vdd_nominal=vdd)
    assert figures["clear_us"] == pytest.approx(7.0, rel=1e-9)
    assert figures["clamp_peak_ua"] == pytest.approx(peak * 1e6, rel=1e-9)

    path = waves.write_waves(tmp_path / "waves.txt", run)
    printed = figures_of(capsys, "powerup", None, "--vdd", vdd,
                         *powerup_options((path, 200 * US)))
    assert printed["clear_us"] == pytest.approx(7.0, rel=1e-5)
    assert printed["clamp_peak_ua"] == pytest.approx(peak * 1e6, rel=1e-5)


@pytest.mark.parametrize("widths", [(3, 1), (1, 3)])
def test_powerup_clear_takes_last_fall(widths):
    reached = 95 * US
    second = reached + 7 * US
    pulses = [(5.5 * US, reached + widths[0] * US), (second - widths[1] * US, second)]
    run = waves.powerup_run(1.8, pulses=pulses)
    assert measure.powerup_figures(**run, vdd_nominal=1.8)["clear_us"] == pytest.approx(7.0, rel=1e-9)


@pytest.mark.parametrize("clear_at", [None, 92 * US])
def test_powerup_already_clear(clear_at):
    run = waves.powerup_run(1.8, clear_at=clear_at)
    assert measure.powerup_figures(**run, vdd_nominal=1.8)["clear_us"] == 0.0


def test_powerup_fast_ramp_clears_after_reaching_level():
    # 1 us ramp from 5 us: 1.62 V of 1.8 V is reached at 5.9 us
    run = waves.powerup_run(1.8, clear_at=15.9 * US, ramp=1 * US, stop=50 * US, step=0.2 * US)
    assert measure.powerup_figures(**run, vdd_nominal=1.8)["clear_us"] == pytest.approx(10.0, rel=1e-9)


# bias start-up: the offset V(vdd) - V(vbp) runs straight between known corners

def test_bias_start_from_below():
    # 0 to 0.86 V from 5 to 110 us: 10 mV short of the end 1.221 us before 110 us
    run = waves.powerup_run(1.8)
    settled = 110 * US - 105 * US * 0.01 / 0.86
    figures = measure.powerup_figures(**run, vdd_nominal=1.8)
    assert figures["bias_start_us"] == pytest.approx((settled - 95 * US) / US, rel=1e-9)


def test_bias_start_from_above():
    # an overshoot to 1.0 V that falls to 0.86 V over 20 us enters the band
    # 0.01/0.14 of the way from its end
    bias = [(5 * US, 0.0), (100 * US, 1.0), (120 * US, 0.86)]
    run = waves.powerup_run(1.8, bias=bias)
    settled = 120 * US - 20 * US * 0.01 / 0.14
    figures = measure.powerup_figures(**run, vdd_nominal=1.8)
    assert figures["bias_start_us"] == pytest.approx((settled - 95 * US) / US, rel=1e-9)


@pytest.mark.parametrize("heights", [(0.05, 0.02), (0.02, 0.05)])
def test_bias_start_takes_last_excursion(heights):
    # two 4 us triangles on a settled 0.86 V; the later one leaves the band last
    bias = [(5 * US, 0.0), (100 * US, 0.86),
            (108 * US, 0.86), (110 * US, 0.86 + heights[0]), (112 * US, 0.86),
            (128 * US, 0.86), (130 * US, 0.86 - heights[1]), (132 * US, 0.86)]
    run = waves.powerup_run(1.8, bias=bias)
    settled = 130 * US + 2 * US * (1 - 0.01 / heights[1])
    figures = measure.powerup_figures(**run, vdd_nominal=1.8)
    assert figures["bias_start_us"] == pytest.approx((settled - 95 * US) / US, rel=1e-9)


def test_bias_already_settled_reads_zero():
    run = waves.powerup_run(1.8, bias=[(5 * US, 0.0), (60 * US, 0.86)])
    assert measure.powerup_figures(**run, vdd_nominal=1.8)["bias_start_us"] == 0.0


def test_bias_still_moving_fails():
    # still 11 mV from its final value 195 us into a 200 us run
    run = waves.powerup_run(1.8, bias=[(5 * US, 0.0), (100 * US, 0.70), (195 * US, 0.849),
                                       (200 * US, 0.86)])
    with pytest.raises(measure.MeasureError, match="before the end of the run"):
        measure.powerup_figures(**run, vdd_nominal=1.8)


# three ramps in one command

def ramp_files(folder):
    """1, 10 and 100 us ramps with known clear times, bias start-up and clamp bumps."""
    fast = waves.powerup_run(1.8, clear_at=15.9 * US, ramp=1 * US, stop=50 * US,
                             bias=[(5 * US, 0.0), (20.9 * US, 0.86)],
                             bump=(8 * US, 9e-6), step=0.2 * US)
    middle = waves.powerup_run(1.8, clear_at=18 * US, ramp=10 * US, stop=60 * US,
                               bias=[(5 * US, 0.0), (19 * US, 0.86)],
                               bump=(20 * US, 6e-6), step=0.2 * US)
    slow = waves.powerup_run(1.8, clear_at=None, bump=(60 * US, 4e-6))
    runs = {"ramp_1us.txt": (fast, 50 * US), "ramp_10us.txt": (middle, 60 * US),
            "ramp_100us.txt": (slow, 200 * US)}
    for name, (run, _) in runs.items():
        waves.write_waves(folder / name, run)
    return [(str(folder / name), until) for name, (_, until) in runs.items()]


def ramp_expected(clamp):
    # 1.62 V is reached at 5.9 and 14 us; each offset ends its straight rise at
    # 0.86 V, and enters the 10 mV band 0.01/0.86 of the rise before its end
    fast = 20.9 * US - 15.9 * US * 0.01 / 0.86 - 5.9 * US
    middle = 19 * US - 14 * US * 0.01 / 0.86 - 14 * US
    slow = 110 * US - 105 * US * 0.01 / 0.86 - 95 * US
    # the 100 us ramp's bump lies at 60 us, where the 10 nA leak reads 5.5 nA
    peaks = {"ramp_1us.txt": 9.0, "ramp_10us.txt": 6.0, "ramp_100us.txt": 3.9955}
    quiet = [("up_code", 0), ("code_clear_us", 0.0), ("code_bubble_ns", 0.0)]
    return [("clear_us", 10.0), ("bias_start_us", fast / US), *quiet,
            ("clear_us", 4.0), ("bias_start_us", middle / US), *quiet,
            ("clear_us", 0.0), ("bias_start_us", slow / US), *quiet,
            ("clamp_peak_ua", peaks[clamp]), ("dn_code", 0)]


@pytest.mark.parametrize("clamp", ["ramp_100us.txt", "ramp_1us.txt"])
def test_three_ramps_print_in_order(tmp_path, capsys, clamp):
    runs = ramp_files(tmp_path)
    printed = pairs_of(capsys, "--vdd", 1.8, *powerup_options(*runs, clamp=str(tmp_path / clamp)))
    expected = ramp_expected(clamp)
    assert [name for name, _ in printed] == [name for name, _ in expected]
    for (name, value), (_, answer) in zip(printed, expected):
        assert value == pytest.approx(answer, rel=1e-5, abs=1e-9), name


def test_three_ramps_read_in_run_folder(tmp_path, capsys, monkeypatch):
    ramp_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    runs = [("ramp_1us.txt", 50 * US), ("ramp_10us.txt", 60 * US), ("ramp_100us.txt", 200 * US)]
    printed = pairs_of(capsys, "--vdd", 1.8, *powerup_options(*runs))
    assert printed[-1][1] == pytest.approx(ramp_expected("ramp_100us.txt")[-1][1], rel=1e-5)


def ramp_failure(tmp_path, capsys, runs, message, clamp=None):
    code, captured = run_cli(capsys, "powerup", None, "--vdd", 1.8,
                             *powerup_options(*runs, clamp=clamp))
    assert code != 0
    assert captured.out == ""
    assert message in captured.err


def test_three_ramps_one_missing_fails(tmp_path, capsys):
    runs = ramp_files(tmp_path)
    (tmp_path / "ramp_10us.txt").unlink()
    ramp_failure(tmp_path, capsys, runs, "no such file")


def test_three_ramps_one_truncated_fails(tmp_path, capsys):
    runs = ramp_files(tmp_path)
    rewrite(tmp_path / "ramp_1us.txt", lambda lines: stop_at(lines, 30 * US))
    ramp_failure(tmp_path, capsys, runs, "truncated")


def test_three_ramps_one_cut_mid_row_fails(tmp_path, capsys):
    runs = ramp_files(tmp_path)
    rewrite(tmp_path / "ramp_100us.txt",
            lambda lines: lines[:-1] + [lines[-1][:len(lines[-1]) // 2]])
    ramp_failure(tmp_path, capsys, runs, "fields")


def test_three_ramps_flag_high_names_the_run(tmp_path, capsys):
    runs = ramp_files(tmp_path)
    waves.write_waves(tmp_path / "ramp_10us.txt",
                      waves.powerup_run(1.8, clear_at=80 * US, ramp=10 * US, stop=60 * US))
    ramp_failure(tmp_path, capsys, runs, "ramp_10us.txt: flag still high")


def test_powerup_without_vbp_fails(tmp_path, capsys):
    run = waves.powerup_run(1.8)
    del run["vbp"]
    path = waves.write_waves(tmp_path / "waves.txt", run)
    ramp_failure(tmp_path, capsys, [(str(path), 200 * US)], "no column 'vbp'")


@pytest.mark.parametrize("options, message", [
    (("--run", "a.txt", "1e-6"), "needs --clamp-run"),
    (("--run", "a.txt", "1e-6", "--clamp-run", "b.txt"), "not one of the runs"),
    (("--run", "a.txt", "1e-6", "--run", "a.txt", "2e-6", "--clamp-run", "a.txt"),
     "more than once"),
    (("--clamp-run", "a.txt"), "at least one --run"),
    (("--run", "a.txt", "1e-6", "--clamp-run", "a.txt", "--until", "1e-6"), "not --file or --until"),
    (("--run", "a.txt", "soon", "--clamp-run", "a.txt"), "is not a time"),
])
def test_powerup_option_errors(tmp_path, capsys, monkeypatch, options, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, captured = run_cli(capsys, "powerup", None, "--vdd", 1.8, *options)
    assert code != 0
    assert captured.out == "" and message in captured.err


def test_relative_run_needs_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, captured = run_cli(capsys, "powerup", None, "--vdd", 1.8,
                             "--run", "ramp_1us.txt", "1e-6", "--clamp-run", "ramp_1us.txt")
    assert code != 0 and "SIGNOFF_DIR" in captured.err


def test_run_options_only_for_powerup(spike_file, capsys):
    check_failure(capsys, "spike", spike_file, *spike_options(),
                  "--run", spike_file, 5 * US, message="takes no --run")


def test_powerup_failures(tmp_path, capsys):
    high = waves.write_waves(tmp_path / "high.txt", waves.powerup_run(1.8, clear_at=250 * US))
    ramp_failure(tmp_path, capsys, [(str(high), 200 * US)], "flag still high")
    short = waves.write_waves(tmp_path / "short.txt", waves.powerup_run(1.8, top=1.5))
    ramp_failure(tmp_path, capsys, [(str(short), 200 * US)], "never reaches")


# ---------------------------------------------------------------------------
# Static current
# ---------------------------------------------------------------------------

def test_idle_gives_settled_current(tmp_path, capsys):
    run = waves.idle_run()
    ramp = (run["time"] > 40 * US) & (run["time"] < 60 * US)
    assert run["isupply"][ramp].mean() == pytest.approx(0.12e-6)

    assert measure.idle_figures(**pick(run, *IDLE_COLUMNS), vdd_nominal=1.8)["idle_ua"] == pytest.approx(0.32, rel=1e-6)
    path = waves.write_waves(tmp_path / "waves.txt", run)
    printed = figures_of(capsys, "idle", path, "--vdd", 1.8, "--until", 140 * US)
    assert printed == {"idle_ua": pytest.approx(0.32, rel=1e-5), **QUIET_CODES}


def test_idle_mean_is_time_weighted():
    run = waves.idle_run(tilt=0.1e-6)
    window = (run["time"] >= 109.9 * US) & (run["time"] <= 119.9 * US)
    assert abs(run["isupply"][window].mean() - 0.32e-6) > 0.01e-6
    assert measure.idle_figures(**pick(run, *IDLE_COLUMNS), vdd_nominal=1.8)["idle_ua"] == pytest.approx(0.32, rel=1e-6)


def test_idle_failures(tmp_path, capsys):
    late = waves.write_waves(tmp_path / "late.txt", waves.idle_run(clear_at=112 * US))
    check_failure(capsys, "idle", late, "--vdd", 1.8, "--until", 140 * US,
                  message="flag not low")
    short = waves.write_waves(tmp_path / "short.txt", waves.idle_run(stop=115 * US))
    check_failure(capsys, "idle", short, "--vdd", 1.8, "--until", 110 * US,
                  message="idle window ends")


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.fixture
def spike_file(tmp_path):
    run = waves.spike_run([(START + 4 * NS, START + 1504 * NS)])
    return waves.write_waves(tmp_path / "waves.txt", run)


def rewrite(path, edit):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(edit(lines)))
    return path


def garble(lines, text):
    fields = lines[100].split()
    fields[2] = text
    lines[100] = " ".join(fields) + "\n"
    return lines


def drop_column(lines, name):
    column = lines[0].split().index(name)
    return [" ".join(field for i, field in enumerate(line.split()) if i != column) + "\n"
            for line in lines]


def swap_rows(lines):
    lines[50], lines[51] = lines[51], lines[50]
    return lines


def stop_at(lines, time):
    return [line for i, line in enumerate(lines) if i == 0 or float(line.split()[0]) <= time]


BAD_INPUTS = {
    "empty":         (lambda lines: [], "empty file"),
    "header_only":   (lambda lines: lines[:1], "no data rows"),
    "cut_mid_row":   (lambda lines: lines[:-1] + [lines[-1][:len(lines[-1]) // 2]], "fields"),
    "cut_in_number": (lambda lines: lines[:-1] + [lines[-1].rstrip()[:-3]], "not a number"),
    "stops_early":   (lambda lines: stop_at(lines, 3 * US), "truncated"),
    "garbled_word":  (lambda lines: garble(lines, "abc"), "not a number"),
    "garbled_nan":   (lambda lines: garble(lines, "nan"), "not a number"),
    "garbled_digit": (lambda lines: garble(lines, "1.8e+0O"), "not a number"),
    "no_iclamp":     (lambda lines: drop_column(lines, "iclamp"), "no column 'iclamp'"),
    "no_up1":        (lambda lines: drop_column(lines, "up1"), "no column 'up1'"),
    "no_dn2":        (lambda lines: drop_column(lines, "dn2"), "no column 'dn2'"),
    "time_reversed": (swap_rows, "does not increase"),
}


@pytest.mark.parametrize("case", sorted(BAD_INPUTS))
def test_bad_input_fails(spike_file, capsys, case):
    edit, message = BAD_INPUTS[case]
    rewrite(spike_file, edit)
    check_failure(capsys, "spike", spike_file, *spike_options(), message=message)


def test_missing_file_fails(tmp_path, capsys):
    check_failure(capsys, "spike", tmp_path / "none.txt", *spike_options(),
                  message="no such file")


def test_flag_high_at_end_fails(tmp_path, capsys):
    run = waves.spike_run([(START + 4 * NS, 6 * US)])
    path = waves.write_waves(tmp_path / "waves.txt", run)
    check_failure(capsys, "spike", path, *spike_options(), message="flag still high")
    check_failure(capsys, "train", path, "--start", START, "--until", 5 * US,
                  message="flag still high")


def test_no_idle_sample_before_start_fails(spike_file, capsys):
    check_failure(capsys, "spike", spike_file, *spike_options(start=0.0),
                  message="no sample before")


def test_stress_end_needed(spike_file, capsys):
    check_failure(capsys, "spike", spike_file, "--start", START, "--until", 5 * US,
                  message="needs --end")


def test_until_needed(spike_file, capsys):
    code = measure.main(["spike", "--file", str(spike_file), "--end", str(SPIKE_END)])
    assert code != 0
    assert capsys.readouterr().out == ""


def test_no_file_or_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["train", "--until", "1e-6"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR" in captured.err


# ---------------------------------------------------------------------------
# Module run as a post command
# ---------------------------------------------------------------------------

def post_command(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", "havel.measure", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def test_post_command_reads_environment(tmp_path):
    reached = 5 * US + 90 * US
    waves.write_waves(tmp_path / "ramp_100us.txt",
                      waves.powerup_run(1.8, clear_at=reached + 7 * US, bump=(60 * US, 4e-6)))
    result = post_command(tmp_path, "powerup", "--run", "ramp_100us.txt", "200e-6",
                          "--clamp-run", "ramp_100us.txt")
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert list(figures) == ["clear_us", "bias_start_us", "up_code", "code_clear_us",
                             "code_bubble_ns", "clamp_peak_ua", "dn_code"]
    assert figures["clear_us"] == pytest.approx(7.0, rel=1e-5)
    assert figures["clamp_peak_ua"] == pytest.approx(3.9955, rel=1e-5)


def test_post_command_failure(tmp_path):
    waves.write_waves(tmp_path / "waves.txt", waves.idle_run(stop=115 * US))
    result = post_command(tmp_path, "idle", "--until", "110e-6")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated" in result.stderr


# ---------------------------------------------------------------------------
# Coarse time step across the stress start
# ---------------------------------------------------------------------------

def test_rise_within_one_step_of_start_counts():
    # The low sample lies 4 ns ahead of the start and the first high one 1.4 ns
    # after it, so the interpolated edge falls ahead of the start.
    time = np.array([0.0, 0.5, 0.996, 1.0014, 1.2, 1.4, 1.6, 2.0, 3.0]) * US
    flag = np.array([0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0, 0.0])
    zeros = np.zeros_like(time)
    run = {"time": time, "vdd": zeros + 1.8, "vss": zeros, "flag": flag, "iclamp": zeros}
    figures = measure.detection_figures(**pick(run, *STRESS_COLUMNS), start=START, end=SPIKE_END)
    assert figures["asserted"] == 1
    assert figures["latch_us"] == pytest.approx(0.5, rel=1e-9)
    assert figures["rearm_us"] == pytest.approx(0.5, rel=1e-9)
    assert train_of(run) == {"flags": 1}
    assert step_of(run)["asserted"] == 1


# ---------------------------------------------------------------------------
# Converter codes
# ---------------------------------------------------------------------------

def codes_of(run, start=START, clear_from=START):
    codes = pick(run, *waves.CODE_BITS)
    return measure.code_figures(run["time"], run["vdd"], run["vss"], codes, start,
                                clear_from=clear_from)


def staggered(bits, first, fall, spread=1 * NS):
    """Bits rising one after another from first, all falling at fall."""
    return {bit: [(first + index * spread, fall)] for index, bit in enumerate(bits)}


def test_spike_sets_two_up_bits(tmp_path, capsys):
    codes = staggered(("up0", "up1"), START + 3 * NS, START + 1803 * NS)
    run = waves.spike_run([(START + 4 * NS, START + 1504 * NS)], codes=codes)
    figures = codes_of(run)
    assert figures == {"up_code": 2, "dn_code": 0, "code_bubble_ns": 0.0,
                       "code_clear_us": pytest.approx(1.803, rel=1e-9)}

    path = waves.write_waves(tmp_path / "waves.txt", run)
    printed = figures_of(capsys, "spike", path, *spike_options())
    assert printed["up_code"] == 2
    assert printed["dn_code"] == 0
    assert printed["code_clear_us"] == pytest.approx(1.803, rel=1e-5)


def test_up_code_from_high_bits_down():
    # up2 rising first and up0 last passes through 001 and 011, both bubbles
    codes = {"up2": [(START + 3 * NS, START + 1 * US)], "up1": [(START + 4 * NS, START + 1 * US)],
             "up0": [(START + 6 * NS, START + 1 * US)]}
    figures = codes_of(waves.spike_run([], codes=codes))
    assert figures["up_code"] == 3
    assert figures["code_bubble_ns"] == pytest.approx(3.0, rel=1e-9)


def test_dn_code_set_across_collapse(tmp_path, capsys):
    # every dn bit high through the collapse and 1 us past the recovery; the
    # bits' rises are placed at the first valid sample, as the flag's are
    recovery = waves.collapse_recovery()
    codes = staggered(waves.DN_BITS, START + 2 * NS, recovery + 1 * US, spread=0.0)
    run = waves.collapse_run([], codes=codes)
    figures = codes_of(run)
    assert figures["up_code"] == 0
    assert figures["dn_code"] == 3
    assert figures["code_bubble_ns"] == 0.0
    assert figures["code_clear_us"] == pytest.approx((recovery + 1 * US - START) / US, rel=1e-6)

    path = waves.write_waves(tmp_path / "waves.txt", run)
    printed = figures_of(capsys, "expo_neg", path, *spike_options(end=START + 71 * NS, until=4 * US))
    assert (printed["up_code"], printed["dn_code"]) == (0, 3)


def test_low_code_over_reversed_rails_reads_no_rise():
    run = waves.collapse_run([])
    hold = (run["time"] > START + 1 * NS) & (run["time"] < START + 51 * NS)
    assert ((run["dn0"] - run["vss"]) > (run["vdd"] - run["vss"]) / 2)[hold].all()
    assert codes_of(run) == {**QUIET_AFTER_STRESS}


@pytest.mark.parametrize("sign", [1, -1], ids=["sine_pos", "sine_neg"])
def test_codes_in_both_polarities(sign):
    # the first half cycle sets the code of its own direction
    own, other = (waves.UP_BITS, waves.DN_BITS) if sign > 0 else (waves.DN_BITS, waves.UP_BITS)
    codes = {own[0]: [(START + 10 * NS, START + 2 * US)], own[1]: [(START + 12 * NS, START + 1.5 * US)],
             other[0]: [(START + 60 * NS, START + 1 * US)]}
    figures = codes_of(waves.sine_run([], sign, codes=codes))
    up, dn = (2, 1) if sign > 0 else (1, 2)
    assert (figures["up_code"], figures["dn_code"]) == (up, dn)
    assert figures["code_clear_us"] == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("widths", [(30, 8), (8, 30)])
def test_longest_bubble_both_orders(widths):
    # up1 alone (010) for each width, once in each direction
    first, second = START + 100 * NS, START + 600 * NS
    codes = {"up1": [(first, first + widths[0] * NS), (second, second + widths[1] * NS)],
             "dn0": [(START + 50 * NS, START + 70 * NS)]}
    figures = codes_of(waves.spike_run([], codes=codes))
    assert figures["code_bubble_ns"] == pytest.approx(30.0, rel=1e-9)
    assert figures["up_code"] == 0
    assert figures["dn_code"] == 1


def test_bubble_spans_changing_states():
    # 010 from 100 ns, 011 from 105 ns (up2 without up0) and 101 from 110 ns
    codes = {"up1": [(START + 100 * NS, START + 110 * NS)],
             "up2": [(START + 105 * NS, START + 140 * NS)],
             "up0": [(START + 110 * NS, START + 140 * NS)]}
    figures = codes_of(waves.spike_run([], codes=codes))
    # three bubble states in a row are one stretch of 40 ns
    assert figures["code_bubble_ns"] == pytest.approx(40.0, rel=1e-9)
    assert figures["up_code"] == 0


def test_code_before_start_is_not_counted():
    codes = {"up0": [(0.3 * US, 0.4 * US)], "up1": [(0.3 * US, 0.4 * US)],
             "dn0": [(START + 5 * NS, START + 100 * NS)]}
    figures = codes_of(waves.spike_run([], codes=codes))
    assert (figures["up_code"], figures["dn_code"]) == (0, 1)
    assert figures["code_clear_us"] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("falls", [(2.5, 0.7), (0.7, 2.5)])
def test_code_clear_takes_last_fall(falls):
    codes = {"dn0": [(START + 5 * NS, START + falls[0] * US)],
             "up0": [(START + 5 * NS, START + falls[1] * US)]}
    assert codes_of(waves.spike_run([], codes=codes))["code_clear_us"] == pytest.approx(2.5, rel=1e-9)


def test_code_high_at_end_fails(tmp_path, capsys):
    run = waves.spike_run([(START + 4 * NS, START + 1504 * NS)],
                          codes={"up1": [(START + 4 * NS, 6 * US)]})
    with pytest.raises(measure.MeasureError, match="up1 still high"):
        codes_of(run)
    path = waves.write_waves(tmp_path / "waves.txt", run)
    check_failure(capsys, "spike", path, *spike_options(), message="up1 still high")


def test_missing_code_bit_fails():
    run = waves.spike_run([])
    codes = pick(run, *waves.CODE_BITS[:-1])
    with pytest.raises(measure.MeasureError, match="no code bit dn2"):
        measure.code_figures(run["time"], run["vdd"], run["vss"], codes, START)


def test_train_counts_up1_rises(tmp_path, capsys):
    spikes = (START, START + 10 * US, START + 20 * US)
    pulses = [(s + 4 * NS, s + 1204 * NS) for s in spikes]
    up1 = [(0.2 * US, 0.3 * US)] + [(s + 5 * NS, s + 905 * NS) for s in spikes]
    run = waves.spike_run(pulses, spikes=spikes, stop=30 * US,
                          codes={"up0": [(s + 4 * NS, s + 1004 * NS) for s in spikes], "up1": up1})
    path = waves.write_waves(tmp_path / "waves.txt", run)
    figures = figures_of(capsys, "train", path, "--start", START, "--until", 30 * US)
    assert figures["up1_rises"] == 3
    assert figures["up_code"] == 2
    assert figures["flags"] == 3


def test_step_prints_codes(tmp_path, capsys):
    run = waves.step_run(start=2 * US, codes={"dn0": [(22.01 * US, 22.5 * US)]})
    path = waves.write_waves(tmp_path / "waves.txt", run)
    figures = figures_of(capsys, "step", path, "--start", 2 * US, "--until", 30 * US)
    assert (figures["up_code"], figures["dn_code"]) == (0, 1)
    assert figures["code_clear_us"] == pytest.approx(20.5, rel=1e-5)


def test_idle_reads_codes_over_the_whole_run(tmp_path, capsys):
    run = waves.idle_run(codes={"up0": [(105 * US, 106 * US)]})
    path = waves.write_waves(tmp_path / "waves.txt", run)
    printed = figures_of(capsys, "idle", path, "--vdd", 1.8, "--until", 140 * US)
    assert printed["up_code"] == 1
    assert printed["idle_ua"] == pytest.approx(0.32, rel=1e-5)


# ---------------------------------------------------------------------------
# Gate stress
# ---------------------------------------------------------------------------

def gate_run(order):
    """A -6 V pulse's pins with two nodes of unequal swing, and vss moving."""
    run = waves.expo_run([(START + 60 * NS, START + 1 * US)], -3.2)
    shape = (run["vdd"] - 1.8) / -3.2
    run["vss"] = 0.3 * shape
    swings = [(-2.9, 0.4), (-1.1, 1.6)]
    first, second = (swings[index] for index in order)
    run["rc"] = run["vss"] + first[0] * shape + first[1] * shape ** 2
    run["u0"] = run["vss"] + second[0] * shape + second[1] * shape ** 2
    return run


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_gate_stress_against_vss_both_orders(tmp_path, capsys, order):
    run = gate_run(order)
    figures = measure.gate_stress(run["vss"], pick(run, "rc", "u0"))
    assert figures["gate_min_v"] == pytest.approx(-2.5, rel=1e-9)
    assert figures["gate_max_v"] == pytest.approx(0.5, rel=1e-6)

    path = waves.write_waves(tmp_path / "waves.txt", run)
    printed = figures_of(capsys, "expo_neg", path, *spike_options(end=START + 251 * NS, until=4 * US),
                         "--gate-nodes", "rc", "u0")
    assert printed["gate_min_v"] == pytest.approx(-2.5, rel=1e-5)
    assert printed["gate_max_v"] == pytest.approx(0.5, rel=1e-5)


@pytest.mark.parametrize("options, message", [
    (("--gate-nodes", "rc", "d2"), "no column 'd2'"),
    (("--gate-nodes", "rc", "rc"), "more than once"),
])
def test_gate_stress_failures(tmp_path, capsys, options, message):
    path = waves.write_waves(tmp_path / "waves.txt", gate_run((0, 1)))
    check_failure(capsys, "expo_neg", path, *spike_options(end=START + 251 * NS, until=4 * US),
                  *options, message=message)


def test_gate_stress_only_for_stress_benches(tmp_path, capsys):
    path = waves.write_waves(tmp_path / "waves.txt", waves.step_run(start=2 * US))
    check_failure(capsys, "step", path, "--start", 2 * US, "--until", 30 * US,
                  "--gate-nodes", "rc", message="reads no gate stress")


# ---------------------------------------------------------------------------
# Power-up from the source (review finding 22)
# ---------------------------------------------------------------------------

def test_powerup_clear_from_source_with_loaded_pins():
    # Set latches hold the pins 20 mV below the 1.8 V source until the flag
    # clears 7 us after the source reaches 1.62 V, so the pins reach 1.62 V
    # only when the flag clears; from the pins clear_us would read near 0.
    reached = 5 * US + 90 * US
    run = waves.powerup_run(1.8, clear_at=reached + 7 * US, sag=0.2, top=1.8)
    pins_reach = measure.first_reaching(run["time"], run["vdd"] - run["vss"], 1.62)
    assert pins_reach > reached + 6.9 * US
    figures = measure.powerup_figures(**run, vdd_nominal=1.8)
    assert figures["clear_us"] == pytest.approx(7.0, rel=1e-9)


def test_powerup_without_source_fails(tmp_path, capsys):
    run = waves.powerup_run(1.8, clear_at=None)
    del run["source"]
    path = waves.write_waves(tmp_path / "ramp.txt", run)
    ramp_failure(tmp_path, capsys, [(str(path), 200 * US)], "no column 'source'")


def test_powerup_codes_of_each_ramp(tmp_path, capsys):
    # a dn bit high from the 1 us ramp until 12 us after the source reaches
    # 1.62 V, and up0 set on the 10 us ramp; the 100 us ramp gives dn_code
    fast = waves.powerup_run(1.8, ramp=1 * US, stop=50 * US, step=0.2 * US,
                             bias=[(5 * US, 0.0), (20.9 * US, 0.86)],
                             codes={"dn0": [(5.5 * US, 17.9 * US)]})
    middle = waves.powerup_run(1.8, ramp=10 * US, stop=60 * US, step=0.2 * US,
                               bias=[(5 * US, 0.0), (19 * US, 0.86)],
                               codes={"up0": [(13 * US, 16 * US)]})
    slow = waves.powerup_run(1.8, codes={"dn0": [(99 * US, 100 * US)], "dn1": [(99 * US, 100 * US)]})
    runs = []
    for name, run, until in (("ramp_1us.txt", fast, 50 * US), ("ramp_10us.txt", middle, 60 * US),
                             ("ramp_100us.txt", slow, 200 * US)):
        runs.append((str(waves.write_waves(tmp_path / name, run)), until))
    printed = pairs_of(capsys, "--vdd", 1.8, *powerup_options(*runs))
    by_name = {}
    for name, value in printed:
        by_name.setdefault(name, []).append(value)
    assert by_name["up_code"] == [0, 1, 0]
    assert by_name["code_clear_us"] == pytest.approx([12.0, 2.0, 5.0], rel=1e-5)
    assert by_name["dn_code"] == [2]


@pytest.mark.parametrize("order", [("rc", "u0"), ("u0", "rc")])
def test_well_bias_is_least_reverse_bias_both_orders(tmp_path, capsys, order):
    # vdd falls by 3.2 V; one node falls 3.5 V with it, the other 3.0 V
    run = waves.expo_run([(START + 60 * NS, START + 1 * US)], -3.2)
    shape = (1.8 - run["vdd"]) / 3.2
    run["rc"] = -3.5 * shape
    run["u0"] = -3.0 * shape
    figures = measure.well_bias(run["vdd"], pick(run, *order))
    assert figures["well_reverse_v"] == pytest.approx(1.6, rel=1e-6)

    path = waves.write_waves(tmp_path / "waves.txt", run)
    printed = figures_of(capsys, "expo_neg", path, *spike_options(end=START + 251 * NS, until=4 * US),
                         "--gate-nodes", "rc", "--well-nodes", *order)
    assert printed["well_reverse_v"] == pytest.approx(1.6, rel=1e-5)


def test_well_node_above_vdd_reads_negative():
    time = np.linspace(0, 1e-6, 11)
    vdd = np.full_like(time, 1.8)
    node = np.where(time > 0.5e-6, 2.1, 0.0)
    assert measure.well_bias(vdd, {"d0": node})["well_reverse_v"] == pytest.approx(-0.3)


def test_well_bias_only_for_stress_benches(tmp_path, capsys):
    path = waves.write_waves(tmp_path / "waves.txt", waves.step_run(start=2 * US))
    check_failure(capsys, "step", path, "--start", 2 * US, "--until", 30 * US,
                  "--well-nodes", "rc", message="reads no well bias")


# ---------------------------------------------------------------------------
# Dip and recovery benches
# ---------------------------------------------------------------------------

def test_dip_reads_depth_and_codes(tmp_path, capsys):
    codes = staggered(("dn0", "dn1"), START + 3 * NS, START + 2 * US)
    run = waves.spike_run([], height=-1.4, codes=codes)
    path = waves.write_waves(tmp_path / "waves.txt", run)
    figures = figures_of(capsys, "dip", path, "--start", START, "--until", 5 * US)
    assert figures["dip_v"] == pytest.approx(1.4, rel=1e-6)
    assert (figures["up_code"], figures["dn_code"]) == (0, 2)
    assert figures["flags"] == 0
    assert figures["code_clear_us"] == pytest.approx(2.0, rel=1e-5)


@pytest.mark.parametrize("heights", [(-1.4, -0.7), (-0.7, -1.4)])
def test_dip_takes_deepest_both_orders(heights):
    run = waves.spike_run([], spikes=(START, START + 1 * US), height=list(heights))
    figures = measure.dip_figures(**pick(run, "time", "vdd", "vss", "flag"), start=START)
    assert figures["dip_v"] == pytest.approx(1.4, rel=1e-6)


def test_dip_before_start_is_not_read():
    run = waves.spike_run([], spikes=(0.5 * US, START), height=[-2.0, -1.1])
    figures = measure.dip_figures(**pick(run, "time", "vdd", "vss", "flag"), start=START)
    assert figures["dip_v"] == pytest.approx(1.1, rel=1e-6)


RECOVERY_EVENTS = (("pulse", START), ("spike", START + 10 * US),
                   ("second_pulse", START + 20 * US), ("dip", START + 30 * US))


def recovery_run(codes, flags=None):
    """Four events 10 us apart, with flags for the first three by default."""
    spikes = [moment for _, moment in RECOVERY_EVENTS]
    if flags is None:
        flags = [(moment + 4 * NS, moment + 2004 * NS) for moment in spikes[:3]]
    return waves.spike_run(flags, spikes=spikes, height=[-3.2, 1.0, -3.2, -1.4],
                           stop=40 * US, codes=codes)


def recovery_options():
    return [option for name, moment in RECOVERY_EVENTS
            for option in ("--event", name, moment)] + ["--until", 40 * US]


def test_recovery_reads_each_window(tmp_path, capsys):
    spike, dip = START + 10 * US, START + 30 * US
    codes = {"dn0": [(START + 60 * NS, START + 2.5 * US), (dip + 3 * NS, dip + 2 * US)],
             "dn1": [(START + 60 * NS, START + 2.5 * US), (dip + 4 * NS, dip + 1.9 * US)],
             "dn2": [(START + 60 * NS, START + 2.5 * US)],
             "up0": [(spike + 3 * NS, spike + 1.5 * US)]}
    path = waves.write_waves(tmp_path / "waves.txt", recovery_run(codes))
    figures = figures_of(capsys, "recovery", path, *recovery_options())
    assert [figures[f"{name}_flags"] for name, _ in RECOVERY_EVENTS] == [1, 1, 1, 0]
    assert [figures[f"{name}_up_code"] for name, _ in RECOVERY_EVENTS] == [0, 1, 0, 0]
    assert [figures[f"{name}_dn_code"] for name, _ in RECOVERY_EVENTS] == [3, 0, 0, 2]
    assert figures["code_clear_us"] == pytest.approx(2.0, rel=1e-5)


def test_recovery_code_held_into_next_window_is_not_counted():
    spike = START + 10 * US
    codes = {"dn0": [(START + 60 * NS, spike + 1 * US)],
             "up0": [(spike + 3 * NS, spike + 1.5 * US)], "up1": [(spike + 4 * NS, spike + 1.4 * US)]}
    run = recovery_run(codes)
    figures = measure.event_figures(run["time"], run["vdd"], run["vss"], run["flag"],
                                    pick(run, *waves.CODE_BITS), list(RECOVERY_EVENTS))
    assert (figures["pulse_dn_code"], figures["spike_dn_code"]) == (1, 0)
    assert figures["spike_up_code"] == 2


def test_recovery_two_flags_in_one_window():
    spike = START + 10 * US
    flags = [(START + 4 * NS, START + 2004 * NS),
             (spike + 4 * NS, spike + 1004 * NS), (spike + 2 * US, spike + 3 * US)]
    run = recovery_run({}, flags=flags)
    figures = measure.event_figures(run["time"], run["vdd"], run["vss"], run["flag"],
                                    pick(run, *waves.CODE_BITS), list(RECOVERY_EVENTS))
    assert [figures[f"{name}_flags"] for name, _ in RECOVERY_EVENTS] == [1, 2, 0, 0]


@pytest.mark.parametrize("options, message", [
    (["--until", 40 * US], "needs at least one --event"),
    (["--event", "pulse", START, "--event", "spike", START, "--until", 40 * US],
     "not in increasing time"),
    (["--event", "pulse", START, "--event", "pulse", 11 * US, "--until", 40 * US],
     "given more than once"),
    (["--event", "pulse", "soon", "--until", 40 * US], "is not a time"),
    (["--event", "pulse", 50 * US, "--until", 40 * US], "lies outside the run"),
])
def test_recovery_option_errors(tmp_path, capsys, options, message):
    path = waves.write_waves(tmp_path / "waves.txt", recovery_run({}))
    check_failure(capsys, "recovery", path, *options, message=message)


def test_recovery_code_high_at_end_fails(tmp_path, capsys):
    dip = START + 30 * US
    path = waves.write_waves(tmp_path / "waves.txt",
                             recovery_run({"dn0": [(dip + 3 * NS, 41 * US)]}))
    check_failure(capsys, "recovery", path, *recovery_options(), message="dn0 still high")


def test_event_only_for_recovery(spike_file, capsys):
    check_failure(capsys, "spike", spike_file, *spike_options(), "--event", "pulse", START,
                  message="takes no --event")


def bias_node(time, rest, drops, tau):
    """A bias node at rest that each (moment, drop) pulls down, returning with tau."""
    values = np.full_like(time, rest)
    for moment, drop in drops:
        after = time >= moment
        values[after] -= drop * np.exp(-(time[after] - moment) / tau)
    return values


def test_recovery_bias_back_is_the_slowest_return(tmp_path, capsys):
    run = recovery_run({})
    pulse, second = RECOVERY_EVENTS[0][1], RECOVERY_EVENTS[2][1]
    # 0.5 V drop with 1 us: back within 10 mV after ln(50) us
    run["vg"] = bias_node(run["time"], 0.27, [(pulse, 0.5), (second, 0.5)], 1 * US)
    run["vref"] = bias_node(run["time"], 0.32, [(pulse, 0.2)], 0.5 * US)
    path = waves.write_waves(tmp_path / "waves.txt", run)
    figures = figures_of(capsys, "recovery", path, *recovery_options(),
                         "--bias-nodes", "vg", "vref")
    assert figures["bias_back_us"] == pytest.approx(math.log(50), rel=2e-3)


def test_recovery_bias_not_back_by_next_event_fails(tmp_path, capsys):
    run = recovery_run({})
    # 0.8 V drop with 4 us: still 66 mV off 10 us later, at the spike
    run["vg"] = bias_node(run["time"], 0.27, [(RECOVERY_EVENTS[0][1], 0.8)], 4 * US)
    path = waves.write_waves(tmp_path / "waves.txt", run)
    check_failure(capsys, "recovery", path, *recovery_options(), "--bias-nodes", "vg",
                  message="the end of event pulse's window")


def test_recovery_bias_rest_is_read_against_vss(tmp_path, capsys):
    run = recovery_run({})
    # vss and the node both lifted by 0.3 V for the second pulse's window: no offset
    lifted = (run["time"] > RECOVERY_EVENTS[2][1] + 1 * US) & (run["time"] < RECOVERY_EVENTS[3][1])
    run["vss"] = np.where(lifted, 0.3, 0.0)
    run["vdd"] = run["vdd"] + run["vss"]
    run["vg"] = 0.27 + run["vss"]
    for bit in waves.CODE_BITS:
        run[bit] = run[bit] + run["vss"]
    run["flag"] = run["flag"] + run["vss"]
    path = waves.write_waves(tmp_path / "waves.txt", run)
    figures = figures_of(capsys, "recovery", path, *recovery_options(), "--bias-nodes", "vg")
    assert figures["bias_back_us"] == 0.0


def test_bias_nodes_only_for_recovery(spike_file, capsys):
    check_failure(capsys, "spike", spike_file, *spike_options(), "--bias-nodes", "vg",
                  message="reads no bias return")
