# ---------------------------------------------------------------------------
# model.py  Fitting and checking the detector's Verilog-A model
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from havel import measure
from havel.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------------------
# Stimuli and fitting points
# ---------------------------------------------------------------------------

# compared stresses: the bench whose stimulus is taken, its start and end in s
STRESSES = {
    "spike":    (1e-6, 1.0025e-6),
    "expo_neg": (1e-6, 1.2525e-6),
}
STRESS_UNTIL   = 12e-6       # s

SPIKE_HEIGHT   = 1.0         # V, open-circuit
SPIKE_CORNERS  = (0.0, 0.5e-9, 2.0e-9, 2.5e-9)   # s after the start: foot, top, top, foot

BURST_START    = 1e-6        # s
BURST_PULSES   = 75
BURST_PERIOD   = 10e-6       # s
BURST_TAIL     = 10e-6       # s after the last pulse
BURST_CLOCK    = 50e6        # Hz

STEP_HEIGHT    = 0.15        # V, supply step for the timer
RAMP_SLOPE     = 1e6         # V/s, supply ramp with rc held
CHARGE_STEP    = 1e-6        # A, current step into node a
COUPLING_SWING = 1.0         # V, ramp on vdd or rc with node a held

MN1_LOW        = 10e-6       # A, square-law fitting points of Mn1
MN1_HIGH       = 100e-6      # A
SOFT_LIMITS    = (1e-3, 0.5) # V, search range of Mn1's turn-on width

FIGURE = re.compile(r"^(\w+) = ([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*$")


class SimulationError(Exception):
    """An ngspice run that failed or printed less than its deck asks for."""


# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------

@dataclass
class Parameters:
    """Module parameters of havel_model, in SI units."""
    tau: float
    c_t: float
    k_rc: float
    vth_n: float
    k_n: float
    v_sub: float
    i_p1: float
    c_a: float
    c_av: float
    c_ar: float
    c_ch: float
    vsg_trip: float
    v_trip_w: float
    i_fb: float
    vsg_fb: float
    v_fb_w: float

    def card(self, name="havel_fit"):
        values = " ".join(f"{field.name}={getattr(self, field.name):.6g}" for field in fields(self))
        return f".model {name} havel_model {values}"


# printed name, parameter, scale to the printed unit
PRINTED = (
    ("tau_us",      "tau",      1e6),
    ("c_t_pf",      "c_t",      1e12),
    ("k_rc",        "k_rc",     1.0),
    ("vth_n_v",     "vth_n",    1.0),
    ("k_n_ma_v2",   "k_n",      1e3),
    ("v_sub_mv",    "v_sub",    1e3),
    ("i_p1_na",     "i_p1",     1e9),
    ("c_a_ff",      "c_a",      1e15),
    ("c_av_ff",     "c_av",     1e15),
    ("c_ar_ff",     "c_ar",     1e15),
    ("c_ch_ff",     "c_ch",     1e15),
    ("vsg_trip_v",  "vsg_trip", 1.0),
    ("v_trip_w_mv", "v_trip_w", 1e3),
    ("i_fb_ua",     "i_fb",     1e6),
    ("vsg_fb_v",    "vsg_fb",   1.0),
    ("v_fb_w_mv",   "v_fb_w",   1e3),
)


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def crossing(x, y, level):
    """First x at which y, rising from below, reaches level; interpolated."""
    found = measure.first_reaching(x, y, level)
    if found is None or y[0] >= level:
        raise MeasureError(f"the sweep does not rise through {level:.6g} "
                           f"(from {y[0]:.6g} to {y[-1]:.6g})")
    return found


def logistic_width(x, y, centre, full):
    """Width w of full / (1 + exp((x - centre) / w)) from the slope at centre."""
    slope = np.interp(centre, x, np.gradient(y, x))
    if not slope < 0:
        raise MeasureError(f"the sweep does not fall at {centre:.6g} (slope {slope:.6g})")
    return full / (4 * -slope)


def effective_current(level, current, top):
    """Constant current that charges a fixed capacitance from 0 to top in the same time."""
    inside = (level >= 0) & (level <= top)
    if np.count_nonzero(inside) < 2 or level[0] > 0 or level[-1] < top:
        raise MeasureError(f"the sweep does not cover 0 to {top:.6g} V")
    x = np.concatenate((level[inside], [top]))
    y = np.concatenate((current[inside], [np.interp(top, level, current)]))
    if np.any(y <= 0):
        raise MeasureError("the charging current is not positive everywhere below the trip level")
    return top / np.trapezoid(1 / y, x)


def square_law(gate, current, low=MN1_LOW, high=MN1_HIGH):
    """Threshold and strength k of current = k (gate - threshold)^2 through two points."""
    gate_low, gate_high = crossing(gate, current, low), crossing(gate, current, high)
    root_k = (math.sqrt(high) - math.sqrt(low)) / (gate_high - gate_low)
    return gate_low - math.sqrt(low) / root_k, root_k ** 2


def soft_overdrive(gate, threshold, width):
    x = (gate - threshold) / width
    return width * (x if x > 40 else math.log1p(math.exp(x)))


def soft_current(gate, threshold, strength, width):
    """The model's Mn1: square law on a softplus overdrive."""
    return strength * soft_overdrive(gate, threshold, width) ** 2


def turn_on_width(gate, current, threshold, strength, limits=SOFT_LIMITS):
    """Softplus width that gives current at gate, found by bisection.

    A point at or above the threshold leaves the width free, and the least
    one is returned.
    """
    low, high = limits
    if soft_current(gate, threshold, strength, low) >= current:
        return low
    if soft_current(gate, threshold, strength, high) < current:
        raise MeasureError(f"no turn-on width up to {high:g} V gives {current:.3g} A "
                           f"at {gate:.4g} V")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if soft_current(gate, threshold, strength, middle) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def time_constant(t_high, t_low):
    """tau from the times at which an exponential decay passes 60 % and 20 % of its peak."""
    if not t_low > t_high:
        raise MeasureError(f"decay times out of order ({t_high:.6g} s, {t_low:.6g} s)")
    return (t_low - t_high) / math.log(3)


def latch_error_pct(model, transistors):
    if not transistors > 0:
        raise MeasureError(f"transistor latch time is {transistors:.6g} us")
    return abs(model - transistors) / transistors * 100


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def read_figures(text):
    """Every 'name = number' line of a log, the last value of a name winning."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_deck(folder, name, text, expected=(), files=()):
    """Write and run one deck in folder, and return its printed figures."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for stale in files:
        (folder / stale).unlink(missing_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exits {result.returncode}, see {log}")
    figures = read_figures(output)
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise SimulationError(f"{deck}: no {', '.join(missing)} in {log}")
    absent = [file for file in files if not (folder / file).is_file()]
    if absent:
        raise SimulationError(f"{deck}: no {', '.join(absent)} written, see {log}")
    return figures


def control(osdi=None):
    lines = [".control"]
    if osdi is not None:
        lines.append(f"pre_osdi {osdi}")
    lines += ["set num_threads=1", "set wr_singlescale wr_vecnames", "option numdgt=8"]
    return lines


def spike_source(starts):
    """PWL of the 1 V, 2 ns spike at each start, as the spike bench's."""
    points = ["0 0"]
    for start in starts:
        levels = (0, SPIKE_HEIGHT, SPIKE_HEIGHT, 0)
        points += [f"{start + offset:.10g} {level:g}" for offset, level in zip(SPIKE_CORNERS, levels)]
    rows = [" ".join(points[i:i + 4]) for i in range(0, len(points), 4)]
    text = "vstress_vdd  stress_vdd  supply_dc  pwl(" + rows[0]
    for row in rows[1:]:
        text += "\n+ " + row
    return text + ")\nvstress_vss  stress_vss  0  0"


def stimulus(bench):
    """The vstress_vdd and vstress_vss sources of a bench's deck, with their continuations."""
    path = ROOT / "benches" / f"{bench}.sp"
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if line.startswith("vstress_"):
            inside = True
        elif not line.startswith("+"):
            inside = False
        if inside:
            lines.append(line)
    names = sorted(line.split()[0] for line in lines if not line.startswith("+"))
    if names != ["vstress_vdd", "vstress_vss"]:
        raise SimulationError(f"{path}: expected the sources vstress_vdd and vstress_vss, "
                              f"found {' '.join(names) or 'none'}")
    return "\n".join(lines)


def fixture(top):
    """The benches' 50 ohm fixture, with the detector's subcircuit taken from top."""
    text = (ROOT / "benches" / "fixture.inc").read_text()
    include = ".include $ROOT/cells/havel.spice"
    if text.count(include) != 1:
        raise SimulationError(f"benches/fixture.inc: expected one line '{include}'")
    return text.replace(include, f".include {top}").replace("$ROOT", str(ROOT))


# ---------------------------------------------------------------------------
# Block decks
# ---------------------------------------------------------------------------

def codes(suffix):
    """Code bit nets of one top-level copy in a fit deck."""
    return " ".join(f"{bit}_{suffix}" for bit in measure.CODE_BITS)


def timer_deck(header, netlist):
    start, edge = 1e-6, 5e-9
    ramp_end = start + 0.1 / RAMP_SLOPE
    return "\n".join([
        "* HAVEL model fit: rc's time constant, coupling and C_T",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'havel.spice'}",
        "",
        "* supply step through 50 ohm, rc read at the top level",
        "vsupply  supply_dc  0          {vdd}",
        f"vstep    supply     supply_dc  pwl(0 0  {start:g} 0  {start + edge:g} {STEP_HEIGHT:g})",
        "rsource  supply     vdd        50",
        "xstep    vdd 0 flag_step " + codes("step") + "  havel",
        "cflag    flag_step  0  10f",
        "",
        "* supply ramp with rc held at vss",
        f"vramp    vdd_ramp  0  pwl(0 {{vdd}}  {start:g} {{vdd}}  {ramp_end:g} {{vdd+0.1}})",
        "xramp    vdd_ramp 0 flag_ramp " + codes("ramp") + "  havel",
        "vhold    xramp.rc  0  0",
        "",
        ".csparam vnom={vdd}",
        *control(),
        "save xstep.rc vdd vhold#branch",
        "tran 1n 6u 0 5n",
        f"meas tran rc_peak max v(xstep.rc) from={start:g} to={start + 0.1e-6:g}",
        "let level_high = 0.6*rc_peak",
        "let level_low = 0.2*rc_peak",
        "meas tran t_high when v(xstep.rc)=$&level_high fall=1",
        "meas tran t_low when v(xstep.rc)=$&level_low fall=1",
        f"meas tran pin_low find v(vdd) at={start - 10e-9:g}",
        f"meas tran pin_high find v(vdd) at={start + 0.1e-6:g}",
        f"meas tran hold_idle find i(vhold) at={start - 10e-9:g}",
        f"meas tran hold_ramp find i(vhold) at={(start + ramp_end) / 2:g}",
        "let pin_rise = pin_high - pin_low",
        "let hold_current = hold_ramp - hold_idle",
        'echo "rc_peak = $&rc_peak"',
        'echo "t_high = $&t_high"',
        'echo "t_low = $&t_low"',
        'echo "pin_rise = $&pin_rise"',
        'echo "hold_current = $&hold_current"',
        ".endc",
        ".end",
        "",
    ])


def latch_deck(header, netlist):
    ramp = (100e-9, 200e-9)
    step = 100e-9
    return "\n".join([
        "* HAVEL model fit: latch currents, trip level and node a's capacitance",
        f".include {header}",
        f".include {netlist}",
        "",
        "* shared sources",
        "vdd       vdd       0  {vdd}",
        "vrcb      rcb       0  {vdd}",
        "vq_high   q_high    0  {vdd}",
        "vlevel    a_level   0  0",
        "vrc       rc_level  0  0",
        "vq        q_level   0  0",
        "",
        "* trip level: node a swept, q free into the buffer",
        "xtrip    vdd 0 0 rcb q_free vbp_trip  havel_latch",
        "xbuffer  vdd 0 q_free flag_free  havel_buffer",
        "vtrip    xtrip.a  a_level  0",
        "",
        "* Mp1 with rc at vss, Mn1 with rc swept: q high, so Mfb is off",
        "xpull  vdd 0 rc_level rcb q_high vbp_pull  havel_latch",
        "vpull  xpull.a  a_level  0",
        "",
        "* Mfb: q swept",
        "xfeed  vdd 0 0 rcb q_level vbp_feed  havel_latch",
        "vfeed  xfeed.a  a_level  0",
        "",
        "* node a's capacitance: pulled below vss, then charged by a current step",
        "xcharge  vdd 0 0 rcb q_high vbp_charge  havel_latch",
        f"icharge  0 xcharge.a  pwl(0 -2u  {step:g} -2u  {step + 1e-9:g} {CHARGE_STEP:g})",
        "",
        "* node a's coupling: node a held at vss, vdd (with q and rcb) or rc ramped,",
        "* rc below Mn1's threshold and then through it",
        f"vdd_up   vdd_up  0  pwl(0 {{vdd}}  {ramp[0]:g} {{vdd}}  {ramp[1]:g} {{vdd+{COUPLING_SWING:g}}})",
        "vrcb_up  rcb_up  vdd_up  0",
        "vq_up    q_up    vdd_up  0",
        "xup      vdd_up 0 0 rcb_up q_up vbp_up  havel_latch",
        "vup      xup.a  0  0",
        f"vrc_up   rc_up  0  pwl(0 0  {ramp[0]:g} 0  {ramp[1]:g} {COUPLING_SWING:g})",
        "xgate    vdd 0 rc_up rcb q_high vbp_gate  havel_latch",
        "vgate    xgate.a  0  0",
        f"vrc_low  rc_low  0  pwl(0 {-COUPLING_SWING:g}  {ramp[0]:g} {-COUPLING_SWING:g}  {ramp[1]:g} 0)",
        "xlap     vdd 0 rc_low rcb q_high vbp_lap  havel_latch",
        "vlap     xlap.a  0  0",
        "",
        ".csparam vnom={vdd}",
        *control(),
        "",
        "* trip level and I_P1",
        "dc vlevel 0 $&vnom 1m",
        "let half = vnom/2",
        "meas dc a_trip when v(flag_free)=$&half fall=1",
        "let ip1 = i(vpull)",
        "wrdata level.txt v(q_free) ip1",
        'echo "a_trip = $&a_trip"',
        "set trip = $&a_trip",
        "",
        "* Mn1 and Mfb with node a at the trip level",
        "alter vlevel dc = $trip",
        "dc vrc 0 $&vnom 1m",
        "let ipull = i(vpull)",
        "wrdata gate.txt ipull",
        "dc vq 0 $&vnom 1m",
        "let ifeed = i(vfeed)",
        "wrdata feedback.txt ifeed",
        "",
        "* capacitance and coupling",
        "tran 0.2n 3u 0 2n",
        "meas tran t_zero when v(xcharge.a)=0 rise=1",
        "meas tran t_trip when v(xcharge.a)=$trip rise=1",
        f"meas tran up_idle find i(vup) at={ramp[0] - 10e-9:g}",
        f"meas tran up_charge integ i(vup) from={ramp[0]:g} to={ramp[1]:g}",
        f"meas tran gate_idle find i(vgate) at={ramp[0] - 10e-9:g}",
        f"meas tran gate_charge integ i(vgate) from={ramp[0]:g} to={ramp[1]:g}",
        f"meas tran lap_idle find i(vlap) at={ramp[0] - 10e-9:g}",
        f"meas tran lap_charge integ i(vlap) from={ramp[0]:g} to={ramp[1]:g}",
        f"let up_coupled = up_charge - up_idle*{ramp[1] - ramp[0]:g}",
        f"let gate_coupled = gate_charge - gate_idle*{ramp[1] - ramp[0]:g}",
        f"let lap_coupled = lap_charge - lap_idle*{ramp[1] - ramp[0]:g}",
        "let charge_time = t_trip - t_zero",
        'echo "charge_time = $&charge_time"',
        'echo "up_coupled = $&up_coupled"',
        'echo "gate_coupled = $&gate_coupled"',
        'echo "lap_coupled = $&lap_coupled"',
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------------------
# Fitting from the block runs
# ---------------------------------------------------------------------------

def fit(folder, header, netlist, vnom):
    """Model parameters from the timer and latch runs; returns (Parameters, extras)."""
    timer = run_deck(folder, "fit_timer", timer_deck(header, netlist),
                     expected=("rc_peak", "t_high", "t_low", "pin_rise", "hold_current"))
    latch = run_deck(folder, "fit_latch", latch_deck(header, netlist),
                     expected=("a_trip", "charge_time", "up_coupled", "gate_coupled",
                               "lap_coupled"),
                     files=("level.txt", "gate.txt", "feedback.txt"))

    # timer
    tau = time_constant(timer["t_high"], timer["t_low"])
    if not timer["pin_rise"] > 0:
        raise MeasureError(f"the supply step lifts the pin by {timer['pin_rise']:.6g} V")
    k_rc = timer["rc_peak"] / timer["pin_rise"]
    c_t = timer["hold_current"] / RAMP_SLOPE
    if not (0 < k_rc <= 1 and c_t > 0):
        raise MeasureError(f"coupling {k_rc:.6g} and C_T {c_t:.6g} F out of range")

    # trip level and Mp1
    a_trip = latch["a_trip"]
    level = measure.read_waves(folder / "level.txt", ("v(q_free)", "ip1"), scale="v-sweep")
    i_p1 = effective_current(level["v-sweep"], level["ip1"], a_trip)
    i_p1_trip = float(np.interp(a_trip, level["v-sweep"], level["ip1"]))
    v_trip_w = logistic_width(level["v-sweep"], level["v(q_free)"], a_trip, vnom)

    # Mfb: from q at vnom (off) to q at vss (on)
    feedback = measure.read_waves(folder / "feedback.txt", ("ifeed",), scale="v-sweep")
    q, i_feed = feedback["v-sweep"], feedback["ifeed"] - feedback["ifeed"][-1]
    i_fb = i_feed[0]
    if not i_fb > 0:
        raise MeasureError(f"Mfb gives {i_fb:.6g} A with q at vss")
    q_half = crossing(q[::-1], i_feed[::-1], i_fb / 2)
    vsg_fb = vnom - q_half
    v_fb_w = logistic_width(q, i_feed / i_fb, q_half, 1.0)

    # Mn1
    gate = measure.read_waves(folder / "gate.txt", ("ipull",), scale="v-sweep")
    rc, i_mn1 = gate["v-sweep"], gate["ipull"][0] - gate["ipull"]
    vth_n, k_n = square_law(rc, i_mn1)
    i_set = i_p1_trip + i_fb
    rc_set = crossing(rc, i_mn1, i_set)
    v_sub = turn_on_width(rc_set, i_set, vth_n, k_n)

    # node a: overlap to rc below the threshold, Mn1's channel above it
    c_total = (CHARGE_STEP + i_p1) * latch["charge_time"] / a_trip
    c_av = latch["up_coupled"] / COUPLING_SWING
    c_ar = latch["lap_coupled"] / COUPLING_SWING
    channel = soft_overdrive(COUPLING_SWING, vth_n, v_sub) - soft_overdrive(0.0, vth_n, v_sub)
    c_ch = (latch["gate_coupled"] - c_ar * COUPLING_SWING) / channel
    c_a = c_total - c_av - c_ar
    if not (c_av >= 0 and c_ar >= 0 and c_ch >= 0 and c_a > 0):
        raise MeasureError(f"node a's capacitances out of range (total {c_total:.6g} F, "
                           f"to vdd {c_av:.6g} F, to rc {c_ar:.6g} F, "
                           f"Mn1's channel {c_ch:.6g} F)")

    parameters = Parameters(tau=tau, c_t=c_t, k_rc=k_rc, vth_n=vth_n, k_n=k_n, v_sub=v_sub,
                            i_p1=i_p1, c_a=c_a, c_av=c_av, c_ar=c_ar, c_ch=c_ch,
                            vsg_trip=vnom - a_trip, v_trip_w=v_trip_w,
                            i_fb=i_fb, vsg_fb=vsg_fb, v_fb_w=v_fb_w)
    extras = {"a_trip_v": a_trip, "rc_set_v": rc_set, "c_a_total_ff": c_total * 1e15}
    return parameters, extras


# ---------------------------------------------------------------------------
# Spike and burst runs
# ---------------------------------------------------------------------------

def model_include(folder, parameters):
    path = folder / "havel_fit.inc"
    path.write_text("\n".join([
        "* HAVEL detector as its Verilog-A model, written by havel.model",
        f".subckt havel vdd vss flag {' '.join(measure.CODE_BITS)}",
        "nmodel  vdd vss flag  havel_fit",
        "* no converter in the model yet: every code bit held low",
        *[f"rcode_{bit}  {bit}  vss  1k" for bit in measure.CODE_BITS],
        ".ends havel",
        parameters.card(),
        "",
    ]))
    return path


def stress_deck(bench, header, netlist, top, osdi=None):
    return "\n".join([
        f"* HAVEL model check: the {bench} bench's stress in the 50 ohm fixture",
        f".include {header}",
        f".include {netlist}",
        fixture(top),
        stimulus(bench),
        "",
        *control(osdi),
        "save vdd vss flag",
        f"tran 5n {STRESS_UNTIL:g} 0 5n",
        "wrdata waves.txt vdd vss flag",
        ".endc",
        ".end",
        "",
    ])


CAPTURE_VVP = ROOT / "build" / "cosim" / "havel_capture.vvp"
CAPTURE_LINK = "capture.vvp"


def link_capture(folder):
    """Link the capture block's vvp into folder under a lower-case name.

    ngspice lower-cases the d_cosim model's sim_args, so an absolute path with
    capitals in it names no file, and the run then hangs instead of failing.
    """
    if not CAPTURE_VVP.is_file():
        raise SimulationError(f"{CAPTURE_VVP}: no such file (make cosim)")
    link = folder / CAPTURE_LINK
    link.unlink(missing_ok=True)
    link.symlink_to(CAPTURE_VVP)


def burst_deck(header, netlist, top, osdi):
    starts = [BURST_START + index * BURST_PERIOD for index in range(BURST_PULSES)]
    stop = starts[-1] + BURST_TAIL
    read = stop - 0.1e-6
    bits = [f"count{bit}" for bit in range(7, -1, -1)]
    lines = [
        f"* HAVEL model check: {BURST_PULSES} spikes {BURST_PERIOD * 1e6:g} us apart into havel_capture",
        f".include {header}",
        f".include {netlist}",
        fixture(top),
        spike_source(starts),
        "",
        "* clock and reset",
        "acap_clock  0 cap_clk  capture_clock",
        f".model capture_clock d_osc cntl_array=[-1 1] freq_array=[{BURST_CLOCK:g} {BURST_CLOCK:g}] "
        "duty_cycle=0.5 init_phase=0",
        "vcap_rst    cap_rst    0  pwl(0 0  100n 0  100.1n {vdd})",
        "vcap_clear  cap_clear  0  0",
        "",
        "* capture logic",
        "acap_in  [flag cap_rst cap_clear] [cap_flag_d cap_rst_n_d cap_clear_d]  capture_in",
        ".model capture_in adc_bridge in_low={vdd/2} in_high={vdd/2}",
        "acap  [cap_clk cap_rst_n_d cap_flag_d cap_clear_d]",
        "+     [cap_sticky_d " + " ".join(f"cap_{bit}_d" for bit in bits) + "]",
        "+     capture_rtl",
        f'.model capture_rtl d_cosim simulation="ivlng" sim_args=["./{CAPTURE_LINK}"]',
        "acap_out  [cap_sticky_d " + " ".join(f"cap_{bit}_d" for bit in bits) + "]",
        "+         [sticky " + " ".join(bits) + "]  capture_out",
        ".model capture_out dac_bridge out_low=0 out_high=1 out_undef=0.5",
        "",
        *control(osdi),
        "save flag sticky " + " ".join(bits),
        "",
        "* The 20 ns step limit keeps the 750 us run short. Every spike corner is",
        "* a breakpoint of the PWL, and the model's own edges set shorter steps.",
        f"tran 5n {stop:.10g} 0 20n",
    ]
    for bit in range(8):
        lines.append(f"meas tran count_b{bit} find v(count{bit}) at={read:.10g}")
    lines += [
        f"meas tran sticky_end find v(sticky) at={read:.10g}",
        "meas tran sticky_rise when v(sticky)=0.5 rise=1",
        "let burst_count = 0",
    ]
    for bit in range(8):
        lines.append(f"let burst_count = burst_count + {2 ** bit}*(count_b{bit} gt 0.5)")
    lines += [
        "",
        "* count as a number, written with the flag for the datasheet's plot",
        "let count_value = " + " + ".join(f"{2 ** bit}*v(count{bit})" for bit in range(8)),
        "set wr_singlescale wr_vecnames",
        "option numdgt=10",
        "wrdata burst.txt flag sticky count_value",
        "",
        "let burst_sticky = sticky_end gt 0.5",
        'echo "burst_count = $&burst_count"',
        'echo "burst_sticky = $&burst_sticky"',
        'echo "sticky_rise = $&sticky_rise"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def latch_time(folder, start, end):
    """Latch time of waves.txt in folder in us, or None with the reason."""
    waves = measure.read_waves(folder / "waves.txt", ("vdd", "vss", "flag"))
    time = waves["time"]
    measure.check_reach(time, STRESS_UNTIL)

    # The model has no clamp, so a zero clamp current stands in and its
    # clamp figures are not read.
    try:
        figures = measure.detection_figures(time, waves["vdd"], waves["vss"], waves["flag"],
                                            np.zeros_like(time), start, end)
    except MeasureError as error:
        return None, str(error)
    if not figures["asserted"]:
        return None, "flag not asserted"
    return figures["latch_us"], None


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m havel.model",
        description="Fit the detector's Verilog-A model at the corner that signoff sets, "
                    "compare its latch time with the transistors' and run the burst.")
    parser.add_argument("--osdi", default="build/model/havel.osdi",
                        help="compiled model (default build/model/havel.osdi)")
    options = parser.parse_args(argv)

    problems = []
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        vnom = float(environment("SIGNOFF_VDD"))
        if not math.isfinite(vnom):
            raise ValueError(f"SIGNOFF_VDD is not a number: {vnom}")
        osdi = Path(options.osdi).resolve()
        for path in (header, netlist, osdi):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")

        # parameters
        parameters, extras = fit(folder, header, netlist, vnom)
        for name, field, scale in PRINTED:
            print(f"{name} = {getattr(parameters, field) * scale:.6g}")
        for name, value in extras.items():
            print(f"{name} = {value:.6g}")
        top = model_include(folder, parameters)

        # Each stress on the transistors, then on the model. The spike's figures
        # carry no prefix, since the agreement row reads them.
        for bench, (start, end) in STRESSES.items():
            prefix = "" if bench == "spike" else f"{bench}_"
            latch = {}
            for kind, include, loaded in (("transistors", ROOT / "cells" / "havel.spice", None),
                                          ("model", top, osdi)):
                deck = stress_deck(bench, header, netlist, include, loaded)
                run_deck(folder, f"{bench}_{kind}", deck, files=("waves.txt",))
                latch[kind], reason = latch_time(folder, start, end)
                (folder / "waves.txt").rename(folder / f"waves_{bench}_{kind}.txt")
                if latch[kind] is None:
                    problems.append(f"{bench} stress on the {kind}: {reason}")
                else:
                    print(f"{prefix}latch_us_{kind} = {latch[kind]:.6g}")
            if None not in latch.values():
                error = latch_error_pct(latch["model"], latch["transistors"])
                print(f"{prefix}latch_err_pct = {error:.6g}")

        # burst
        link_capture(folder)
        burst = run_deck(folder, "burst_model", burst_deck(header, netlist, top, osdi),
                         expected=("burst_count", "burst_sticky"))
        print(f"burst_count = {int(round(burst['burst_count'])):d}")
        print(f"burst_sticky = {int(round(burst['burst_sticky'])):d}")
        if burst["burst_sticky"] > 0.5:
            if "sticky_rise" not in burst:
                raise SimulationError("sticky ends high but its rise was not measured")
            print(f"sticky_set_us = {burst['sticky_rise'] * 1e6:.6g}")
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"havel.model: {error}", file=sys.stderr)
        return 1

    # A latch time that the waveforms do not give leaves latch_err_pct out,
    # which fails its row, while the runs themselves completed.
    for problem in problems:
        print(f"havel.model: no latch time from the {problem}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
