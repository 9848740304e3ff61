# ---------------------------------------------------------------------------
# waves.py  Known waveforms for the measurement tests
# ---------------------------------------------------------------------------

import math

import numpy as np

NS = 1e-9
US = 1e-6

EDGE = 1 * NS           # flag edge, linear
JUNCTION = 0.2          # V, buffer drain junction drop below VSS


# ---------------------------------------------------------------------------
# Time axis
# ---------------------------------------------------------------------------

def time_grid(stop, step, breakpoints=(), fine=()):
    """Time axis from 0 to stop with an uneven step, like an adaptive solver.

    The coarse step cycles between 0.3 and 1.0 times step. Each fine window
    (begin, end, fine_step) is sampled uniformly from begin with no coarse
    point inside, so a test can name its samples. Breakpoints are kept exact.
    """
    pattern = 0.3 + 0.7 * np.abs(np.sin(0.37 * np.arange(int(stop / (0.3 * step)) + 2)))
    coarse = np.cumsum(step * pattern)
    coarse = coarse[coarse < stop]
    smallest = 0.3 * step

    points = [coarse]
    for begin, end, fine_step in fine:
        points[0] = points[0][(points[0] < begin) | (points[0] > end)]
        points.append(begin + fine_step * np.arange(int(round((end - begin) / fine_step)) + 1))
        smallest = min(smallest, fine_step)
    points = np.sort(np.concatenate(points))

    # Breakpoints win over grid points that crowd them
    kept = np.unique(np.concatenate(([0.0, stop], np.asarray(breakpoints, dtype=float))))
    kept = kept[(kept >= 0.0) & (kept <= stop)]
    gap = 1e-3 * smallest
    index = np.searchsorted(kept, points)
    left = kept[np.clip(index - 1, 0, kept.size - 1)]
    right = kept[np.clip(index, 0, kept.size - 1)]
    crowded = (np.abs(points - left) < gap) | (np.abs(points - right) < gap)
    merged = np.sort(np.concatenate((points[~crowded], kept)))

    time = [merged[0]]
    for value in merged[1:]:
        if value - time[-1] >= gap:
            time.append(value)
    return np.array(time)


# ---------------------------------------------------------------------------
# Shapes, unit height
# ---------------------------------------------------------------------------

def trapezoid(time, start, rise, top, fall):
    """0 to 1 in rise, flat for top, back to 0 in fall."""
    corners = [start, start + rise, start + rise + top, start + rise + top + fall]
    return np.interp(time, corners, [0.0, 1.0, 1.0, 0.0])


def trapezoid_corners(start, rise, top, fall):
    return [start, start + rise, start + rise + top, start + rise + top + fall]


def exp_pulse(time, start, rise, decay):
    """Linear rise to 1 in rise, then exponential decay."""
    late = np.maximum(time - start - rise, 0.0)
    return np.where(time < start + rise, np.clip((time - start) / rise, 0.0, 1.0),
                    np.exp(-late / decay))


def damped_sine(time, start, frequency, damping):
    """sin(2 pi f t) exp(-Da t) from start, zero before."""
    age = np.maximum(time - start, 0.0)
    return np.where(time >= start,
                    np.sin(2 * math.pi * frequency * age) * np.exp(-damping * age), 0.0)


def damped_sine_extrema(frequency, damping, count):
    """Ages and values of the first count extrema of damped_sine."""
    omega = 2 * math.pi * frequency
    phase = math.atan(omega / damping)
    ages = [(phase + k * math.pi) / omega for k in range(count)]
    return ages, [math.sin(omega * age) * math.exp(-damping * age) for age in ages]


def logic(time, pulses, edge=EDGE):
    """0 to 1 logic level high between each (rise, fall) pair of mid-edge times."""
    level = np.zeros_like(time)
    for rise, fall in pulses:
        level += trapezoid(time, rise - edge / 2, edge, fall - rise - edge, edge)
    return level


def logic_corners(pulses, edge=EDGE):
    return [moment for rise, fall in pulses
            for mid in (rise, fall) for moment in (mid - edge / 2, mid, mid + edge / 2)]


def flag_wave(vdd, vss, level, junction=JUNCTION):
    """Buffer output on its local rails.

    A low flag follows the lower rail, but no further than one junction drop
    below VSS when the rails are reversed.
    """
    low = vss + np.maximum(np.minimum(vdd - vss, 0.0), -junction)
    return low + level * (vdd - low)


UP_BITS = ("up0", "up1", "up2")
DN_BITS = ("dn0", "dn1", "dn2")
CODE_BITS = UP_BITS + DN_BITS


def code_corners(codes):
    return [moment for pulses in (codes or {}).values() for moment in logic_corners(pulses)]


def code_waves(time, vdd, vss, codes):
    """Every code bit as a buffer output, high between its (rise, fall) pairs."""
    codes = codes or {}
    unknown = set(codes) - set(CODE_BITS)
    if unknown:
        raise ValueError(f"no code bit {' '.join(sorted(unknown))}")
    return {name: flag_wave(vdd, vss, logic(time, codes.get(name, ()))) for name in CODE_BITS}


# ---------------------------------------------------------------------------
# Bench-like runs, each a dict of columns
# ---------------------------------------------------------------------------

def spike_run(pulses, spikes=(1 * US,), stop=5 * US, vdd=1.8, height=1.0,
              clamp=20e-3, clamp_decay=100 * NS, idle=50e-9, step=20 * NS, codes=None):
    """1 V, 2 ns VDD spikes with 0.5 ns edges, flag pulses and a decaying clamp."""
    if np.isscalar(height):
        height = [height] * len(spikes)
    if np.isscalar(clamp):
        clamp = [clamp] * len(spikes)
    breakpoints = logic_corners(pulses)
    fine = []
    for start in spikes:
        breakpoints += trapezoid_corners(start, 0.5 * NS, 1.5 * NS, 0.5 * NS) + [start + 1 * NS]
        fine.append((start, start + 1 * US, 0.5 * NS))
    time = time_grid(stop, step, breakpoints + code_corners(codes), fine)

    supply = np.full_like(time, vdd)
    iclamp = np.full_like(time, idle)
    for start, size, peak in zip(spikes, height, clamp):
        supply += size * trapezoid(time, start, 0.5 * NS, 1.5 * NS, 0.5 * NS)
        iclamp += peak * exp_pulse(time, start, 1 * NS, clamp_decay)
    vss = np.zeros_like(time)
    return {"time": time, "vdd": supply, "vss": vss, **code_waves(time, supply, vss, codes),
            "flag": flag_wave(supply, vss, logic(time, pulses)), "iclamp": iclamp}


def collapse_run(pulses, start=1 * US, stop=4 * US, vdd=1.8, low=-0.7,
                 fall=1 * NS, hold=50 * NS, recover=20 * NS, idle=50e-9, step=20 * NS, codes=None):
    """VDD dragged below VSS and held there, then back; flag pulses on top.

    The recovery is sampled every 1 ns from its start, so the first sample
    at or above 1.2 V is known to the test.
    """
    corners = trapezoid_corners(start, fall, hold, recover)
    time = time_grid(stop, step, corners + logic_corners(pulses) + code_corners(codes),
                     [(start - 10 * NS, corners[2], 0.5 * NS),
                      (corners[2] + 1 * NS, corners[3] + 50 * NS, 1 * NS)])
    supply = vdd + (low - vdd) * trapezoid(time, start, fall, hold, recover)
    vss = np.zeros_like(time)
    return {"time": time, "vdd": supply, "vss": vss, **code_waves(time, supply, vss, codes),
            "flag": flag_wave(supply, vss, logic(time, pulses)),
            "iclamp": np.full_like(time, idle)}


def collapse_recovery(start=1 * US, fall=1 * NS, hold=50 * NS):
    """Start of the 20 ns recovery ramp of collapse_run."""
    return start + fall + hold


def expo_run(pulses, amplitude, start=1 * US, stop=4 * US, vdd=1.8, decay=50 * NS,
             clamp=0.0, clamp_decay=200 * NS, idle=50e-9, step=20 * NS, codes=None):
    """Exponential pulse seen at the pin, with 1 ns rise and 50 ns decay."""
    time = time_grid(stop, step, [start, start + 1 * NS] + logic_corners(pulses) + code_corners(codes),
                     [(start, start + 1.5 * US, 0.5 * NS)])
    shape = exp_pulse(time, start, 1 * NS, decay)
    supply = vdd + amplitude * shape
    vss = np.zeros_like(time)
    iclamp = idle + clamp * exp_pulse(time, start, 1 * NS, clamp_decay)
    return {"time": time, "vdd": supply, "vss": vss, **code_waves(time, supply, vss, codes),
            "flag": flag_wave(supply, vss, logic(time, pulses)), "iclamp": iclamp}


def clamped_run(pulses, ring, start=1 * US, stop=4 * US, vdd=1.8, level=3.0,
                overshoot=4.0, period=4 * NS, hold=60 * NS, clamp=35e-3, idle=50e-9,
                step=20 * NS, codes=None):
    """A pin held at level by a clamp, with a ring of amplitude ring on top.

    The pin reaches overshoot 1 ns after start and falls to level 1 ns later;
    the ring, ring * sin(2 pi (t - start) / period), runs from 2 ns after start
    to the end of the hold, and the pin falls back to vdd in 10 ns. The window
    is sampled every 0.5 ns from start, so the ring's crests fall on samples.
    """
    corners = [start, start + 1 * NS, start + 2 * NS, start + hold, start + hold + 10 * NS]
    time = time_grid(stop, step, corners + logic_corners(pulses) + code_corners(codes),
                     [(start, start + 1.5 * US, 0.5 * NS)])
    supply = np.interp(time, corners, [vdd, overshoot, level, level, vdd])
    ringing = (time >= corners[2]) & (time <= corners[3])
    supply = supply + np.where(ringing, ring * np.sin(2 * math.pi * (time - start) / period), 0.0)
    held = np.interp(time, corners, [0.0, 1.0, 1.0, 1.0, 0.0])
    vss = np.zeros_like(time)
    return {"time": time, "vdd": supply, "vss": vss, **code_waves(time, supply, vss, codes),
            "flag": flag_wave(supply, vss, logic(time, pulses)),
            "iclamp": idle + clamp * held}


def sine_run(pulses, sign, start=1 * US, stop=4 * US, vdd=1.8, on_vdd=3.0, on_vss=1.0,
             frequency=10e6, damping=1e7, gain=0.1, clamp_level=2.0, idle=50e-9,
             step=20 * NS, codes=None):
    """Damped sinusoid on both pins, the clamp conducting above clamp_level."""
    ages, _ = damped_sine_extrema(frequency, damping, 8)
    time = time_grid(stop, step, [start + age for age in ages] + logic_corners(pulses) + code_corners(codes),
                     [(start, start + 600 * NS, 0.5 * NS)])
    shape = damped_sine(time, start, frequency, damping)
    supply = vdd + sign * on_vdd * shape
    vss = sign * on_vss * shape
    iclamp = idle + gain * np.maximum(supply - vss - clamp_level, 0.0)
    return {"time": time, "vdd": supply, "vss": vss, **code_waves(time, supply, vss, codes),
            "flag": flag_wave(supply, vss, logic(time, pulses)), "iclamp": iclamp}


def bounce_run(pulses, start=1 * US, stop=3 * US, vdd=1.8, lift=1.0, width=200 * NS,
               idle=50e-9, step=20 * NS, codes=None):
    """Both rails lifted by lift for width, with 5 ns edges (ground bounce)."""
    corners = trapezoid_corners(start, 5 * NS, width, 5 * NS)
    time = time_grid(stop, step, corners + logic_corners(pulses) + code_corners(codes))
    vss = lift * trapezoid(time, start, 5 * NS, width, 5 * NS)
    supply = vss + vdd
    return {"time": time, "vdd": supply, "vss": vss, **code_waves(time, supply, vss, codes),
            "flag": flag_wave(supply, vss, logic(time, pulses)),
            "iclamp": np.full_like(time, idle)}


def step_run(start=2 * US, stop=30 * US, vdd=1.8, height=0.15, edge=5 * NS, hold=20 * US,
             idle=20e-9, channel=0.0, drain_cap=0.5e-12, pulses=(), step=0.2 * US, codes=None):
    """150 mV supply step into an off clamp, with the drain current beside it.

    idrain adds the displacement current of the drain capacitance to the
    channel current; iclamp is the channel alone, with an optional triangular
    bump of height channel on the rising edge.
    """
    corners = trapezoid_corners(start, edge, hold, edge)
    time = time_grid(stop, step, corners + logic_corners(pulses) + [start + 50 * NS] + code_corners(codes),
                     [(start - 10 * NS, start + 100 * NS, 0.5 * NS),
                      (corners[2] - 10 * NS, corners[3] + 10 * NS, 0.5 * NS)])
    supply = vdd + height * trapezoid(time, start, edge, hold, edge)
    vss = np.zeros_like(time)
    iclamp = idle + channel * trapezoid(time, start, 50 * NS, 0.0, 50 * NS)
    rising = (time >= corners[0]) & (time < corners[1])
    falling = (time >= corners[2]) & (time < corners[3])
    slope = (rising.astype(float) - falling) * height / edge
    return {"time": time, "vdd": supply, "vss": vss, **code_waves(time, supply, vss, codes),
            "flag": flag_wave(supply, vss, logic(time, pulses)),
            "iclamp": iclamp, "idrain": iclamp + drain_cap * slope}


def powerup_run(vdd, clear_at=None, ramp_start=5 * US, ramp=100 * US, stop=200 * US,
                top=None, leak=10e-9, bump=None, pulses=None, bias=None, step=1 * US, sag=0.0,
                codes=None):
    """Supply ramp from 0, flag high from the start of the ramp to clear_at.

    pulses, when given, replaces that single flag pulse. The clamp leaks leak
    at the full supply, in proportion below it, and bump (time, height) adds
    a 2 us triangle to its channel current. vbp lies below vdd by an offset
    that runs straight between the (time, volts) corners of bias and holds
    its last value; by default it rises from 0 at the ramp start to 0.86 V
    5 us after the ramp ends. source is the open-circuit ramp, and the pins
    lie sag below it while the flag is high, as set latches load them.
    """
    top = vdd if top is None else top
    if bias is None:
        bias = [(ramp_start, 0.0), (ramp_start + ramp + 5 * US, 0.86)]
    breakpoints = [ramp_start, ramp_start + ramp] + [moment for moment, _ in bias]
    if pulses is None:
        pulses = [] if clear_at is None else [(ramp_start + 0.5 * US, clear_at)]
    breakpoints += logic_corners(pulses)
    if bump is not None:
        breakpoints += [bump[0] - 1 * US, bump[0], bump[0] + 1 * US]
    time = time_grid(stop, step, breakpoints + code_corners(codes))
    source = top * np.clip((time - ramp_start) / ramp, 0.0, 1.0)
    level = logic(time, pulses)
    supply = source - sag * level
    vss = np.zeros_like(time)
    offset = np.interp(time, [moment for moment, _ in bias], [volts for _, volts in bias])
    iclamp = leak * supply / vdd
    if bump is not None:
        iclamp += bump[1] * trapezoid(time, bump[0] - 1 * US, 1 * US, 0.0, 1 * US)
    return {"time": time, "vdd": supply, "vss": vss, **code_waves(time, supply, vss, codes),
            "flag": flag_wave(supply, vss, level),
            "vbp": supply - offset, "iclamp": iclamp, "source": source}


def idle_run(vdd=1.8, ramp=100 * US, stop=140 * US, ramp_current=0.12e-6,
             settled=0.32e-6, tilt=0.0, clear_at=None, step=0.5 * US, codes=None):
    """Power-up ramp from 0 and a settled supply current.

    isupply is ramp_current during the ramp, then settled plus a linear tilt
    centred on 15 us after the supply reaches 0.999 of vdd. The grid is
    several times denser in the first half of the 10 to 20 us window than in
    the second, so only a time-weighted mean returns settled.
    """
    reached = 0.999 * ramp
    clear_at = ramp + 5 * US if clear_at is None else clear_at
    pulses = [(60 * US, clear_at)]
    time = time_grid(stop, step, [ramp, reached + 10 * US, reached + 20 * US]
                     + logic_corners(pulses) + code_corners(codes),
                     [(reached + 10 * US, reached + 15 * US, 0.05 * US)])
    supply = vdd * np.clip(time / ramp, 0.0, 1.0)
    vss = np.zeros_like(time)
    isupply = np.where(time < ramp, ramp_current,
                       settled + tilt * (time - reached - 15 * US) / (10 * US)
                       + 0.5e-6 * np.exp(-np.maximum(time - ramp, 0.0) / (0.5 * US)))
    return {"time": time, "vdd": supply, "vss": vss, **code_waves(time, supply, vss, codes),
            "flag": flag_wave(supply, vss, logic(time, pulses)), "isupply": isupply}


# ---------------------------------------------------------------------------
# File writer, wrdata layout
# ---------------------------------------------------------------------------

def write_waves(path, columns, order=None):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns) if order is None else ["time", *order]
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<20}" for name in names).rstrip() + "\n")
        for row in table:
            stream.write(" " + " ".join(f"{value: .12e}" for value in row) + "\n")
    return path
