# ---------------------------------------------------------------------------
# test_levels.py  Threshold search readings on known probe runs
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cases import waves
from cases.waves import NS
from havel import levels
from havel.model import SimulationError

THRESHOLDS = {"up0": 0.55, "up1": 0.80, "up2": 1.10}   # V of source amplitude
PIN_SHARE = 0.95                                      # pin excursion per source volt


# ---------------------------------------------------------------------------
# Known probe runs
# ---------------------------------------------------------------------------

def probe_run(amplitude, thresholds=THRESHOLDS, sign=1, vdd=1.8):
    """A spike of PIN_SHARE times the amplitude at the pins, and each bit set above its level."""
    start = levels.START
    time = waves.time_grid(levels.STOP, 2 * NS, waves.trapezoid_corners(start, 0.5 * NS, 1.5 * NS, 0.5 * NS),
                           [(start, start + 40 * NS, 0.25 * NS)])
    supply = vdd + sign * PIN_SHARE * abs(amplitude) * waves.trapezoid(time, start, 0.5 * NS, 1.5 * NS, 0.5 * NS)
    vss = np.zeros_like(time)
    run = {"time": time, "vdd": supply, "vss": vss}
    for bit, level in thresholds.items():
        pulses = [(start + 20 * NS, start + 200 * NS)] if abs(amplitude) >= level else []
        run[bit] = waves.flag_wave(supply, vss, waves.logic(time, pulses))
    return run


def bisect(thresholds, low, high, steps):
    """The amplitudes that the deck's search visits, with the same narrowing."""
    brackets = {bit: [low, high] for bit in thresholds}
    visited = [low, high]

    def narrow(amplitude):
        for bit, level in thresholds.items():
            bracket = brackets[bit]
            if abs(amplitude) >= level:
                bracket[1] = amplitude if abs(amplitude) < abs(bracket[1]) else bracket[1]
            else:
                bracket[0] = amplitude if abs(amplitude) > abs(bracket[0]) else bracket[0]

    narrow(low)
    narrow(high)
    labels = {}
    for bit in thresholds:
        for step in range(steps):
            amplitude = sum(brackets[bit]) / 2
            labels[f"{bit}_spike_{step}"] = amplitude
            visited.append(amplitude)
            narrow(amplitude)
    return labels, brackets


def search_folder(folder, thresholds=THRESHOLDS, direction="up", corrupt=None):
    """Probe files and the deck's log lines of one spike search."""
    low, high = levels.RANGES[direction]
    sign = 1 if direction == "up" else -1
    labels, brackets = bisect(thresholds, low, high, levels.STEPS)
    labels = {f"{direction}_spike_low": low, f"{direction}_spike_high": high, **labels}
    log = []
    for label, amplitude in labels.items():
        run = probe_run(amplitude, thresholds, sign)
        waves.write_waves(folder / f"probe_{label}.txt", run, order=["vdd", "vss", *thresholds])
        found = {bit: int(abs(amplitude) >= level) for bit, level in thresholds.items()}
        if corrupt == label:
            bit = next(iter(found))
            found[bit] = 1 - found[bit]
        log.append(f"probe {label} {amplitude:g} " + " ".join(f"{bit} {value}" for bit, value in found.items()))
    return "\n".join(log), brackets


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------

def test_thresholds_of_a_search(tmp_path):
    text, brackets = search_folder(tmp_path)
    results = levels.thresholds(tmp_path, levels.read_log(text), "up", "spike")
    assert list(results) == ["up0_spike_v", "up1_spike_v", "up2_spike_v"]
    for bit, level in THRESHOLDS.items():
        (amplitude, excursion), reason = results[f"{bit}_spike_v"]
        assert reason is None
        assert amplitude == pytest.approx(brackets[bit][1], rel=1e-5)
        assert level <= amplitude < level + (2.0 - 0.2) / 2 ** levels.STEPS
        assert excursion == pytest.approx(PIN_SHARE * amplitude, rel=1e-5)


def test_dn_search_reads_the_dip(tmp_path):
    thresholds = {"dn0": 0.6, "dn1": 1.1, "dn2": 1.8}
    text, brackets = search_folder(tmp_path, thresholds, "dn")
    results = levels.thresholds(tmp_path, levels.read_log(text), "dn", "spike")
    for bit in thresholds:
        (amplitude, excursion), _ = results[f"{bit}_spike_v"]
        assert amplitude < 0
        assert amplitude == pytest.approx(brackets[bit][1], rel=1e-5)
        assert excursion == pytest.approx(PIN_SHARE * abs(amplitude), rel=1e-5)


@pytest.mark.parametrize("thresholds, bit, message", [
    ({"up0": 0.1, "up1": 0.80, "up2": 1.10}, "up0", "set at the low end"),
    ({"up0": 0.55, "up1": 0.80, "up2": 2.5}, "up2", "not set at the high end"),
])
def test_bit_without_bracket_gives_a_reason(tmp_path, thresholds, bit, message):
    text, _ = search_folder(tmp_path, thresholds)
    results = levels.thresholds(tmp_path, levels.read_log(text), "up", "spike")
    best, reason = results[f"{bit}_spike_v"]
    assert best is None
    assert message in reason


def test_deck_and_file_disagree_fails(tmp_path):
    text, _ = search_folder(tmp_path, corrupt="up1_spike_3")
    with pytest.raises(SimulationError, match="up1_spike_3"):
        levels.thresholds(tmp_path, levels.read_log(text), "up", "spike")


def test_missing_probe_fails(tmp_path):
    text, _ = search_folder(tmp_path)
    text = "\n".join(line for line in text.splitlines() if "up2_spike_5" not in line)
    with pytest.raises(SimulationError, match="up2_spike_5 is missing"):
        levels.thresholds(tmp_path, levels.read_log(text), "up", "spike")


def test_truncated_probe_file_fails(tmp_path):
    text, _ = search_folder(tmp_path)
    path = tmp_path / "probe_up1_spike_2.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) // 2]))
    with pytest.raises(levels.MeasureError, match="truncated"):
        levels.thresholds(tmp_path, levels.read_log(text), "up", "spike")


def test_garbled_probe_line_fails():
    with pytest.raises(SimulationError, match="unreadable probe line"):
        levels.read_log("probe up0_spike_1 0.65 up0 1 up1\n")


def test_deck_holds_every_probe(tmp_path):
    text = levels.deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    per_group = 2 + 3 * levels.STEPS
    assert text.count('echo "probe ') == 4 * per_group
    assert text.count("\ntran ") == 4 * per_group
    assert "bstress_vdd  stress_vdd  supply_dc" in text
    assert text.rstrip().endswith(".end")
