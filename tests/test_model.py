# ---------------------------------------------------------------------------
# test_model.py  Model fits and runs on known answers
# ---------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from cases import waves
from cases.waves import NS, US
from havel import model
from havel.measure import MeasureError

SWEEP = np.linspace(0.0, 1.8, 1801)


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def test_crossing_interpolates_and_needs_a_rise():
    assert model.crossing(SWEEP, 2 * SWEEP, 1.0) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(MeasureError, match="does not rise"):
        model.crossing(SWEEP, -SWEEP, 0.5)


def test_logistic_width_of_a_known_trip():
    q = 1.8 / (1 + np.exp((SWEEP - 0.74) / 0.1))
    assert model.logistic_width(SWEEP, q, 0.74, 1.8) == pytest.approx(0.1, rel=1e-3)
    assert model.logistic_width(SWEEP, q, 0.74, 3.6) == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(MeasureError, match="does not fall"):
        model.logistic_width(SWEEP, 1.8 - q, 0.74, 1.8)


def test_effective_current_is_the_harmonic_mean():
    assert model.effective_current(SWEEP, np.full_like(SWEEP, 21e-9), 0.74) == pytest.approx(21e-9)

    # I = I0 (1 - V/2) charges to top in C * 2 ln(1 / (1 - top/2)) / I0
    falling = 20e-9 * (1 - SWEEP / 2)
    expected = 0.8 / (2 * math.log(1 / (1 - 0.4)) / 20e-9)
    assert model.effective_current(SWEEP, falling, 0.8) == pytest.approx(expected, rel=1e-5)
    assert model.effective_current(SWEEP, falling, 0.8) < np.mean(falling[SWEEP <= 0.8])


def test_effective_current_rejects_a_bad_sweep():
    with pytest.raises(MeasureError, match="does not cover"):
        model.effective_current(SWEEP[SWEEP < 0.5], np.full(500, 1e-9), 0.74)
    sagging = np.where(SWEEP > 0.3, -1e-9, 1e-9)
    with pytest.raises(MeasureError, match="not positive"):
        model.effective_current(SWEEP, sagging, 0.74)


def test_square_law_recovers_threshold_and_strength():
    current = 1.5e-3 * np.clip(SWEEP - 0.58, 0, None) ** 2
    threshold, strength = model.square_law(SWEEP, current)
    assert threshold == pytest.approx(0.58, abs=1e-4)
    assert strength == pytest.approx(1.5e-3, rel=1e-3)
    _, doubled = model.square_law(SWEEP, 2 * current)
    assert doubled == pytest.approx(3e-3, rel=1e-3)


def test_turn_on_width_recovers_the_softplus():
    for width in (0.03, 0.06):
        target = model.soft_current(0.55, 0.6, 1.5e-3, width)
        assert model.turn_on_width(0.55, target, 0.6, 1.5e-3) == pytest.approx(width, rel=1e-6)
    assert model.turn_on_width(0.7, 1e-9, 0.6, 1.5e-3) == model.SOFT_LIMITS[0]
    with pytest.raises(MeasureError, match="no turn-on width"):
        model.turn_on_width(0.0, 1e-3, 0.6, 1.5e-3)


def test_time_constant_of_a_decay():
    tau = 1.04 * US
    t_high, t_low = tau * math.log(1 / 0.6), tau * math.log(1 / 0.2)
    assert model.time_constant(t_high, t_low) == pytest.approx(tau, rel=1e-12)
    with pytest.raises(MeasureError, match="out of order"):
        model.time_constant(t_low, t_high)


def test_latch_error_in_both_orders():
    assert model.latch_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.latch_error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model.latch_error_pct(2.0, 2.2) == pytest.approx(100 / 11)
    with pytest.raises(MeasureError):
        model.latch_error_pct(2.0, 0.0)


# ---------------------------------------------------------------------------
# Decks and logs
# ---------------------------------------------------------------------------

def test_read_figures_takes_echo_lines_only():
    text = "\n".join(["a_trip              =  7.444629e-01",
                      "a_trip = 0.744463",
                      "t_high = 1.54073E-06",
                      "charge_time = ",
                      "count = abc",
                      "t_high = 2e-6"])
    assert model.read_figures(text) == {"a_trip": 0.744463, "t_high": 2e-6}


def test_parameters_card_names_every_parameter():
    values = {field: 1.0 + index for index, field in enumerate(model.Parameters.__dataclass_fields__)}
    card = model.Parameters(**values).card()
    assert card.startswith(".model havel_fit havel_model ")
    assert "tau=1 " in card and card.endswith(f"v_fb_w={len(values)}")
    assert {name for _, name, _ in model.PRINTED} == set(values)


def test_spike_source_corners():
    text = model.spike_source([1 * US, 11 * US])
    numbers = [float(word) for word in text.split("pwl(")[1].split(")")[0].replace("+", " ").split()]
    assert numbers[:12] == pytest.approx([0, 0, 1 * US, 0, 1.0005 * US, 1, 1.002 * US, 1,
                                          1.0025 * US, 0, 11 * US, 0], abs=1e-15)
    assert len(numbers) == 18


def pwl_numbers(text):
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9}
    body = text.split("pwl(")[1].split(")")[0]
    return [float(number) * scale[suffix]
            for number, suffix in re.findall(r"([-+0-9.e]+)([un]?)(?=\s|$)", body.replace("+", " "))]


def test_stimulus_of_the_spike_bench_matches_the_burst_pulse():
    text = model.stimulus("spike")
    assert pwl_numbers(text) == pytest.approx(pwl_numbers(model.spike_source([1 * US])), abs=1e-15)
    assert len(pwl_numbers(text)) == 10
    assert text.splitlines()[1].split() == ["vstress_vss", "stress_vss", "0", "0"]


def test_stimulus_keeps_continuations_and_needs_both_sources(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "train.sp"
    deck.write_text("* t\nvstress_vdd a b pwl(0 0\n+ 1 1)\nvstress_vss c 0 0\n.tran 1n 1u\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    assert model.stimulus("train").splitlines() == ["vstress_vdd a b pwl(0 0", "+ 1 1)",
                                                    "vstress_vss c 0 0"]
    deck.write_text("* t\nvstress_vdd a b 0\n")
    with pytest.raises(model.SimulationError, match="found vstress_vdd"):
        model.stimulus("train")


def test_fixture_swaps_the_detector(tmp_path, monkeypatch):
    text = model.fixture(tmp_path / "top.inc")
    assert f".include {tmp_path / 'top.inc'}" in text
    assert "$ROOT" not in text

    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.inc").write_text("xdut vdd vss flag havel\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(model.SimulationError, match="expected one line"):
        model.fixture(tmp_path / "top.inc")


def test_run_deck_reads_figures_and_fails_on_missing_ones(tmp_path):
    deck = "\n".join(["* divider", "v1 in 0 2", "r1 in out 1k", "r2 out 0 1k",
                      ".control", "op", 'echo "half = $&v(out)"', ".endc", ".end", ""])
    assert model.run_deck(tmp_path, "divider", deck, expected=("half",))["half"] == pytest.approx(1.0)
    with pytest.raises(model.SimulationError, match="no quarter"):
        model.run_deck(tmp_path, "divider", deck, expected=("quarter",))
    with pytest.raises(model.SimulationError, match="no table.txt"):
        model.run_deck(tmp_path, "divider", deck, files=("table.txt",))


# ---------------------------------------------------------------------------
# Latch time and command line
# ---------------------------------------------------------------------------

def spike_file(folder, pulses, stop=12 * US):
    run = waves.spike_run(pulses, stop=stop)
    columns = {name: run[name] for name in ("time", "vdd", "vss", "flag")}
    return waves.write_waves(folder / "waves.txt", columns)


SPIKE = model.STRESSES["spike"]


def test_latch_time_of_a_known_flag(tmp_path):
    spike_file(tmp_path, [(1 * US + 4 * NS, 3.5 * US + 4 * NS)])
    assert model.latch_time(tmp_path, *SPIKE) == (pytest.approx(2.5, rel=1e-6), None)


def test_latch_time_without_a_clear_or_a_flag(tmp_path):
    spike_file(tmp_path, [(1 * US + 4 * NS, 20 * US)])
    assert model.latch_time(tmp_path, *SPIKE) == (None, "flag still high at the end of the run")
    spike_file(tmp_path, [])
    assert model.latch_time(tmp_path, *SPIKE) == (None, "flag not asserted")


def test_latch_time_of_a_truncated_or_missing_run_fails(tmp_path):
    spike_file(tmp_path, [(1 * US + 4 * NS, 3.5 * US)], stop=8 * US)
    with pytest.raises(MeasureError, match="truncated"):
        model.latch_time(tmp_path, *SPIKE)
    (tmp_path / "waves.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        model.latch_time(tmp_path, *SPIKE)


def test_dc_table_needs_its_sweep_column(tmp_path):
    path = tmp_path / "level.txt"
    path.write_text(" v-sweep  ip1\n 0 2e-8\n 0.1 2e-8\n")
    assert model.measure.read_waves(path, ("ip1",), scale="v-sweep")["ip1"] == pytest.approx([2e-8] * 2)
    with pytest.raises(MeasureError, match="expected time"):
        model.measure.read_waves(path, ("ip1",))


def test_command_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR is not set" in captured.err


def test_burst_deck_names_the_capture_block_in_lower_case(tmp_path, monkeypatch):
    built = tmp_path / "Build" / "havel_capture.vvp"
    built.parent.mkdir()
    built.write_text("")
    monkeypatch.setattr(model, "CAPTURE_VVP", built)
    folder = tmp_path / "Run"
    folder.mkdir()
    model.link_capture(folder)
    model.link_capture(folder)
    assert (folder / model.CAPTURE_LINK).resolve() == built.resolve()
    deck = model.burst_deck(tmp_path / "Header.spice", tmp_path / "Cells.spice", "top.spice", None)
    arguments = re.search(r"sim_args=\[\"([^\"]+)\"\]", deck).group(1)
    assert arguments == arguments.lower()
    assert arguments == f"./{model.CAPTURE_LINK}"


def test_burst_without_the_built_capture_block_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "CAPTURE_VVP", tmp_path / "missing.vvp")
    with pytest.raises(model.SimulationError, match="make cosim"):
        model.link_capture(tmp_path)
