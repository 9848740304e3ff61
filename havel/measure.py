# ---------------------------------------------------------------------------
# measure.py  Waveform figures for the HAVEL benches
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

# ---------------------------------------------------------------------------
# Reading rules
# ---------------------------------------------------------------------------

VALID_SUPPLY     = 1.2      # V, least V(vdd) - V(vss) at which the flag is read
MIN_ASSERTED     = 40e-9    # s, shortest high stretch that counts as asserted
CLAMP_ON         = 1e-3     # A, channel current of a conducting clamp
CLEAR_LEVEL      = 1.62     # V, power-up reference, capped at CLEAR_FRACTION
CLEAR_FRACTION   = 0.99
IDLE_FRACTION    = 0.999
IDLE_WINDOW      = (10e-6, 20e-6)   # s after the supply reaches IDLE_FRACTION
POWERUP_TAIL     = 0.1      # part of the run that sets the power-up idle clamp current
BIAS_BAND        = 10e-3    # V, settled V(vdd) - V(vbp) about its final value
BIAS_HOLD        = 10e-6    # s, least settled stretch before the end of a run
END_TOLERANCE    = 1e-6     # relative, for the printed end time of a run

DETECTION_BENCHES = ("spike", "small_spike", "expo_pos", "expo_neg",
                     "sine_pos", "sine_neg")

UP_BITS   = ("up0", "up1", "up2")
DN_BITS   = ("dn0", "dn1", "dn2")
CODE_BITS = UP_BITS + DN_BITS

BENCH_COLUMNS = {
    **{bench: ("vdd", "vss", "flag", "iclamp", *CODE_BITS) for bench in DETECTION_BENCHES},
    "train":   ("vdd", "vss", "flag", *CODE_BITS),
    "step":    ("vdd", "vss", "flag", "iclamp", *CODE_BITS),
    "powerup": ("vdd", "vss", "flag", "vbp", "iclamp", "source", *CODE_BITS),
    "idle":    ("vdd", "vss", "flag", "isupply", *CODE_BITS),
    "dip":      ("vdd", "vss", "flag", *CODE_BITS),
    "recovery": ("vdd", "vss", "flag", *CODE_BITS),
}

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
STRAY = re.compile(r"[^0-9eE.+\-\s]")


class MeasureError(Exception):
    """A waveform that cannot give a figure."""


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def read_waves(path, needed, scale="time"):
    """Read a wrdata file and return {name: array} for the scale and the needed columns.

    scale is the first column: time for a transient, the swept source's
    v-sweep or i-sweep for a DC sweep.
    """
    try:
        with open(path, encoding="ascii", errors="replace") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    # header
    header_number, header = rows[0]
    names = header.lower().split()
    if names[0] != scale:
        raise MeasureError(f"{path}:{header_number}: first column is '{names[0]}', "
                           f"expected {scale}")
    for name in needed:
        count = names.count(name)
        if count == 0:
            raise MeasureError(f"{path}: no column '{name}' "
                               f"(header has {' '.join(names)})")
        if count > 1:
            raise MeasureError(f"{path}: column '{name}' appears {count} times")
    if len(rows) == 1:
        raise MeasureError(f"{path}: header but no data rows")

    # rows
    width = len(names)
    table = []
    for number, line in rows[1:]:
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header "
                               f"has {width} (truncated or garbled row)")
        table.append(fields)

    # Convert in one call, and scan field by field only to name a bad one;
    # the character check keeps out nan, inf and the like, which float() takes.
    try:
        if any(STRAY.search(line) for _, line in rows[1:]):
            raise ValueError
        data = np.array(table, dtype=float)
    except ValueError:
        for number, line in rows[1:]:
            for name, field in zip(names, line.split()):
                if not NUMBER.fullmatch(field):
                    raise MeasureError(f"{path}:{number}: '{field}' in column {name} "
                                       "is not a number") from None
        raise MeasureError(f"{path}: a field is not a number") from None

    # scale axis
    axis = data[:, 0]
    backwards = np.flatnonzero(np.diff(axis) <= 0)
    if backwards.size:
        number = rows[backwards[0] + 2][0]
        raise MeasureError(f"{path}:{number}: {scale} {axis[backwards[0] + 1]:.9g} does not "
                           f"increase on {axis[backwards[0]]:.9g}")

    return {name: data[:, names.index(name)] for name in (scale, *needed)}


def check_reach(time, until):
    """Fail when the run stops before the time that the bench needs."""
    if time[-1] < until - END_TOLERANCE * abs(until):
        raise MeasureError(f"run stops at {time[-1]:.9g} s, before {until:.9g} s "
                           "(truncated)")


def check_inside(time, moment, name):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{name} {moment:.9g} s lies outside the run "
                           f"({time[0]:.9g} to {time[-1]:.9g} s)")


# ---------------------------------------------------------------------------
# Flag reading
# ---------------------------------------------------------------------------

@dataclass
class FlagReading:
    valid: np.ndarray   # supply high enough to read the flag, per sample
    high: np.ndarray    # held logic reading, per sample
    rises: np.ndarray   # s, low-to-high changes of the held reading
    falls: np.ndarray   # s, high-to-low changes of the held reading
    rise_reads: np.ndarray  # s, first sample read high after each rise

    def rises_from(self, start):
        """Mask of rises at or after start.

        A rise counts when its first high sample lies at or after start, because
        the interpolated edge can fall just ahead of start where the time step
        is coarse and the flag rises within one step of the stress.
        """
        return (self.rises >= start) | (self.rise_reads >= start)


def read_flag(time, vdd, vss, flag):
    """Logic reading of the flag against the local rails, held through a collapse."""
    supply = vdd - vss
    level = (flag - vss) - supply / 2
    valid = supply >= VALID_SUPPLY

    # Hold the last valid reading, low before the first valid sample, because the
    # buffer's drain junctions hold a low flag above the half-supply level while
    # the rails are reversed.
    last_valid = np.maximum.accumulate(np.where(valid, np.arange(time.size), -1))
    high = np.where(last_valid >= 0, level[np.maximum(last_valid, 0)] > 0, False)

    rises, falls, rise_reads = [], [], []
    before = np.concatenate(([False], high[:-1]))
    for i in np.flatnonzero(high != before):
        if i > 0 and valid[i - 1]:
            edge = time[i - 1] + (time[i] - time[i - 1]) * level[i - 1] / (level[i - 1] - level[i])
        else:
            edge = time[i]
        (rises if high[i] else falls).append(edge)
        if high[i]:
            rise_reads.append(time[i])

    return FlagReading(valid, high, np.array(rises), np.array(falls), np.array(rise_reads))


def high_stretches(reading, end_time):
    """Start and end of every high stretch; the last may run to the end."""
    ends = np.append(reading.falls, end_time)[:reading.rises.size]
    return reading.rises, ends


def check_ends_low(reading, name="flag"):
    if reading.high[-1]:
        raise MeasureError(f"{name} still high at the end of the run")


# ---------------------------------------------------------------------------
# Code reading
# ---------------------------------------------------------------------------

@dataclass
class CodeStretch:
    start: float
    end: float
    bits: tuple     # logic level of each bit, lowest bit first

    @property
    def thermometer(self):
        """No bit set above a clear one."""
        return all(low >= high for low, high in zip(self.bits, self.bits[1:]))

    @property
    def value(self):
        return sum(self.bits)


def code_stretches(time, readings):
    """The code of several bits as stretches of constant value.

    Each bit is read as the flag is, so its edges are the interpolated
    crossings of its own reading and a collapse holds its last valid level.
    """
    state = [bool(reading.high[0]) for reading in readings]
    events = sorted((moment, index, rising)
                    for index, reading in enumerate(readings)
                    for edges, rising in ((reading.rises, True), (reading.falls, False))
                    for moment in edges)
    stretches, begin = [], time[0]
    for moment, index, rising in events:
        if moment > begin:
            stretches.append(CodeStretch(begin, moment, tuple(state)))
            begin = moment
        state[index] = rising
    stretches.append(CodeStretch(begin, time[-1], tuple(state)))
    return stretches


def highest_code(stretches, start):
    """Highest thermometer value held at or after start."""
    values = [stretch.value for stretch in stretches if stretch.end > start and stretch.thermometer]
    return max(values, default=0)


def highest_code_between(stretches, start, stop):
    """Highest thermometer value reached from start and before stop.

    Only a code that begins inside the window counts, so a code still held
    from the event before does not enter the next event's figure.
    """
    values = [stretch.value for stretch in stretches
              if start <= stretch.start < stop and stretch.thermometer]
    return max(values, default=0)


def longest_bubble(stretches):
    """Longest time in which the code is not a thermometer code, s."""
    longest, begin = 0.0, None
    for stretch in stretches:
        if not stretch.thermometer:
            begin = stretch.start if begin is None else begin
            longest = max(longest, stretch.end - begin)
        else:
            begin = None
    return longest


def code_figures(time, vdd, vss, codes, start, clear_from=None):
    """up_code, dn_code and code_bubble_ns; code_clear_us with clear_from.

    codes maps every name of CODE_BITS to its output wave. code_clear_us is
    the time from clear_from to the last fall of any code bit, 0 when none
    falls after it, and every bit must end low.
    """
    check_inside(time, start, "stress start")
    readings, up, dn = read_codes(time, vdd, vss, codes)
    figures = {"up_code": highest_code(up, start), "dn_code": highest_code(dn, start),
               "code_bubble_ns": code_bubble_ns(up, dn)}
    if clear_from is not None:
        figures["code_clear_us"] = code_clear_us(readings, clear_from)
    return plain(figures)


def read_codes(time, vdd, vss, codes):
    """Reading of every code bit, and the up and dn codes as stretches."""
    missing = [name for name in CODE_BITS if name not in codes]
    if missing:
        raise MeasureError(f"no code bit {' '.join(missing)}")
    readings = {name: read_flag(time, vdd, vss, codes[name]) for name in CODE_BITS}
    up = code_stretches(time, [readings[name] for name in UP_BITS])
    dn = code_stretches(time, [readings[name] for name in DN_BITS])
    return readings, up, dn


def code_bubble_ns(up, dn):
    """Longest stretch of either code that is not a thermometer code, ns."""
    return max(longest_bubble(up), longest_bubble(dn)) * 1e9


def code_clear_us(readings, clear_from):
    """Time from clear_from to the last fall of any code bit, us; every bit must end low."""
    for name in CODE_BITS:
        check_ends_low(readings[name], name)
    falls = [fall for reading in readings.values() for fall in reading.falls
             if fall > clear_from]
    return (max(falls) - clear_from) * 1e6 if falls else 0.0


def rises_of(time, vdd, vss, bit, start):
    """Valid rises of one code bit from start."""
    check_inside(time, start, "stress start")
    return int(np.count_nonzero(read_flag(time, vdd, vss, bit).rises_from(start)))


def well_bias(vdd, nodes):
    """Least V(vdd) - V(node): the reverse bias of junctions from the nodes to a well on vdd."""
    if not nodes:
        raise MeasureError("no node to read for the well bias")
    return plain({"well_reverse_v": min((vdd - values).min() for values in nodes.values())})


def gate_stress(vss, nodes):
    """Least and greatest V(node) - V(vss) over the run and the nodes."""
    if not nodes:
        raise MeasureError("no node to read for the gate stress")
    across = np.concatenate([values - vss for values in nodes.values()])
    return plain({"gate_min_v": across.min(), "gate_max_v": across.max()})


# ---------------------------------------------------------------------------
# Signal helpers
# ---------------------------------------------------------------------------

def first_reaching(time, values, level):
    """First time values reach level, interpolated; None when they never do."""
    above = np.flatnonzero(values >= level)
    if not above.size:
        return None
    i = above[0]
    if i == 0:
        return time[0]
    return time[i - 1] + (time[i] - time[i - 1]) * (level - values[i - 1]) / (values[i] - values[i - 1])


def last_above(time, values, threshold, after):
    """Last time after `after` at which values exceed threshold, or None."""
    late = time > after
    t = np.concatenate(([after], time[late]))
    y = np.concatenate(([np.interp(after, time, values)], values[late]))
    above = np.flatnonzero(y > threshold)
    if not above.size:
        return None
    k = above[-1]
    if k == t.size - 1:
        return t[k]
    return t[k] + (t[k + 1] - t[k]) * (y[k] - threshold) / (y[k] - y[k + 1])


def window_mean(time, values, start, stop):
    """Time-weighted (trapezoidal) mean of values from start to stop."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return np.trapezoid(y, t) / (stop - start)


def plain(figures):
    return {name: value if isinstance(value, int) else float(value)
            for name, value in figures.items()}


def idle_before(time, values, start):
    before = time < start
    if not before.any():
        raise MeasureError(f"no sample before the stress start at {start:.9g} s "
                           "to set the idle clamp current")
    return values[before].mean()


# ---------------------------------------------------------------------------
# Figures by bench
# ---------------------------------------------------------------------------

def detection_figures(time, vdd, vss, flag, iclamp, start, end, settle=None):
    """asserted, latch_us, rearm_us, clamp and pin figures of a stress bench.

    settle, a (from, to) pair of times inside the stress, adds pin_ripple_v:
    the peak-to-peak pin voltage while the clamp regulates, which a ringing
    clamp loop raises.
    """
    check_inside(time, start, "stress start")
    check_inside(time, end, "stress end")
    if end < start:
        raise MeasureError(f"stress end {end:.9g} s precedes its start {start:.9g} s")
    reading = read_flag(time, vdd, vss, flag)
    check_ends_low(reading)

    rises, ends = high_stretches(reading, time[-1])
    counted = reading.rises_from(start)
    asserted = bool(np.any(ends[counted] - rises[counted] >= MIN_ASSERTED * (1 - 1e-9)))

    figures = {"asserted": int(asserted)}
    if asserted:
        first_rise = max(rises[counted][0], start)
        last_fall = reading.falls[-1]
        figures["latch_us"] = (last_fall - first_rise) * 1e6
        figures["rearm_us"] = (last_fall - start) * 1e6

    idle = idle_before(time, iclamp, start)
    stress = time >= start
    clamp_off = last_above(time, iclamp, CLAMP_ON, end)
    figures["clamp_on_us"] = 0.0 if clamp_off is None else (clamp_off - end) * 1e6
    figures["clamp_peak_ma"] = (iclamp[stress].max() - idle) * 1e3

    supply = (vdd - vss)[stress]
    figures["pin_peak_v"] = supply.max()
    figures["pin_min_v"] = supply.min()
    if settle is not None:
        figures["pin_ripple_v"] = ripple(time, vdd - vss, *settle)
    return plain(figures)


def ripple(time, values, first, last):
    """Peak-to-peak of values over [first, last], from at least two samples."""
    check_inside(time, first, "settle window start")
    check_inside(time, last, "settle window end")
    if last <= first:
        raise MeasureError(f"settle window end {last:.9g} s does not follow its start {first:.9g} s")
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples in the settle window {first:.9g} to {last:.9g} s")
    return values[inside].max() - values[inside].min()


def train_figures(time, vdd, vss, flag, start):
    """flags, the count of valid rises from the stress start."""
    check_inside(time, start, "stress start")
    reading = read_flag(time, vdd, vss, flag)
    check_ends_low(reading)
    return {"flags": int(np.count_nonzero(reading.rises_from(start)))}


def step_figures(time, vdd, vss, flag, iclamp, start):
    """asserted for any valid rise, and the clamp channel's peak."""
    check_inside(time, start, "stress start")
    reading = read_flag(time, vdd, vss, flag)

    # Any rise counts, however short, because the capture logic samples
    # every 20 ns and can catch a flag below the detection benches' 40 ns.
    asserted = bool(np.any(reading.rises_from(start)))

    idle = idle_before(time, iclamp, start)
    peak = iclamp[time >= start].max() - idle
    return plain({"asserted": int(asserted), "clamp_peak_ua": peak * 1e6})


def dip_figures(time, vdd, vss, flag, start):
    """dip_v, the dip of V(vdd) - V(vss) below its level at the start, and flags."""
    supply = vdd - vss
    before = np.interp(start, time, supply)
    return plain({"dip_v": before - supply[time >= start].min(),
                  **train_figures(time, vdd, vss, flag, start)})


def event_figures(time, vdd, vss, flag, codes, events):
    """Flag rises and codes of each event, from its time to the next event's.

    events is a list of (name, time) in increasing time; the last event's
    window runs to the end of the run. Every code bit and the flag must end
    low, and code_bubble_ns covers the whole run.
    """
    if not events:
        raise MeasureError("no event given")
    names = [name for name, _ in events]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"event {repeated[0]} is given more than once")
    moments = [moment for _, moment in events]
    for name, moment in events:
        check_inside(time, moment, f"event {name}")
    if any(later <= earlier for earlier, later in zip(moments, moments[1:])):
        raise MeasureError("events are not in increasing time")

    reading = read_flag(time, vdd, vss, flag)
    check_ends_low(reading)
    readings, up, dn = read_codes(time, vdd, vss, codes)

    result = {}
    for (name, begin), end in zip(events, [*moments[1:], math.inf]):
        rises = reading.rises_from(begin) & (reading.rise_reads < end)
        result[f"{name}_flags"] = int(np.count_nonzero(rises))
        result[f"{name}_up_code"] = highest_code_between(up, begin, end)
        result[f"{name}_dn_code"] = highest_code_between(dn, begin, end)
    result["code_bubble_ns"] = code_bubble_ns(up, dn)
    result["code_clear_us"] = code_clear_us(readings, moments[-1])
    return plain(result)


def bias_return(time, vss, nodes, events):
    """bias_back_us: the longest time from an event's start until a node is back at rest.

    Each node is read against vss. Its rest level is its last sample before
    the first event's start, and it counts as back from the last moment in the event's
    window at which it lies more than BIAS_BAND from that level. A node still
    outside the band at the end of a window (the next event's start, or the
    end of the run) gives no figure.
    """
    if not nodes:
        raise MeasureError("no node to read for the bias return")
    moments = [moment for _, moment in events]
    before = time < moments[0]
    if not before.any():
        raise MeasureError(f"no sample before the first event at {moments[0]:.9g} s "
                           "to set the bias nodes' rest levels")
    longest = 0.0
    for name, values in nodes.items():
        level = values - vss
        rest = level[before][-1]
        outside = np.abs(level - rest) - BIAS_BAND
        for (event, begin), end in zip(events, [*moments[1:], math.inf]):
            window = time < end
            if outside[window][-1] > 0:
                raise MeasureError(
                    f"{name} lies {(outside[window][-1] + BIAS_BAND) * 1e3:.4g} mV from its rest "
                    f"level {rest:.6g} V at {time[window][-1]:.9g} s, the end of event "
                    f"{event}'s window")
            back = last_above(time[window], outside[window], 0.0, begin)
            if back is not None:
                longest = max(longest, back - begin)
    return plain({"bias_back_us": longest * 1e6})


def powerup_figures(time, vdd, vss, flag, vbp, iclamp, source, vdd_nominal, **codes):
    """clear_us and bias_start_us from the source reference, and clamp_peak_ua.

    The reference is the time at which the open-circuit source reaches the
    level, because set latches load the pins and delay them (review finding
    22). With the code bits given, the code figures are added, code_clear_us
    from the same reference.
    """
    level = min(CLEAR_LEVEL, CLEAR_FRACTION * vdd_nominal)
    reached = first_reaching(time, source, level)
    if reached is None:
        raise MeasureError(f"source never reaches {level:.6g} V")
    reading = read_flag(time, vdd, vss, flag)
    check_ends_low(reading)

    last_fall = reading.falls[-1] if reading.falls.size else time[0]
    clear = max(0.0, last_fall - reached)
    settled = bias_settled(time, vdd - vbp, reached)

    tail = time[-1] - POWERUP_TAIL * (time[-1] - time[0])
    idle = window_mean(time, iclamp, tail, time[-1])
    peak = iclamp.max() - idle
    figures = {"clear_us": clear * 1e6, "bias_start_us": (settled - reached) * 1e6,
               "clamp_peak_ua": peak * 1e6}
    if codes:
        figures.update(code_figures(time, vdd, vss, codes, time[0], clear_from=reached))
    return plain(figures)


def bias_settled(time, offset, reached):
    """Time from which offset stays within BIAS_BAND of its final value.

    The final value is the last sample's, so the run must end with the offset
    inside the band for BIAS_HOLD; a run that stops while vbp still moves
    gives no figure.
    """
    final = offset[-1]
    outside = np.abs(offset - final) - BIAS_BAND
    exit_time = last_above(time, outside, 0.0, reached)
    settled = reached if exit_time is None else exit_time
    if time[-1] - settled < BIAS_HOLD:
        raise MeasureError(f"V(vdd) - V(vbp) leaves {BIAS_BAND * 1e3:g} mV of its final "
                           f"{final:.6g} V at {settled:.9g} s, less than "
                           f"{BIAS_HOLD * 1e6:g} us before the end of the run")
    return settled


def idle_figures(time, vdd, vss, flag, isupply, vdd_nominal):
    """idle_ua, the settled supply current with the flag low."""
    level = IDLE_FRACTION * vdd_nominal
    reached = first_reaching(time, vdd - vss, level)
    if reached is None:
        raise MeasureError(f"supply never reaches {level:.6g} V")

    # The window starts well after the 100 us ramp, because bias, leakage and
    # displacement currents taken during the ramp read low.
    start, stop = reached + IDLE_WINDOW[0], reached + IDLE_WINDOW[1]
    if time[-1] < stop:
        raise MeasureError(f"run stops at {time[-1]:.9g} s, before the idle window ends "
                           f"at {stop:.9g} s (truncated)")

    reading = read_flag(time, vdd, vss, flag)
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = np.searchsorted(time, stop, side="left")
    window = slice(first, last + 1)
    if not reading.valid[window].all():
        raise MeasureError(f"supply below {VALID_SUPPLY} V inside the idle window "
                           f"({start:.9g} to {stop:.9g} s)")
    if reading.high[window].any():
        raise MeasureError(f"flag not low throughout the idle window "
                           f"({start:.9g} to {stop:.9g} s)")

    return plain({"idle_ua": window_mean(time, isupply, start, stop) * 1e6})


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text}")
    return value


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m havel.measure",
        description="Print the waveform figures of a HAVEL bench as 'name = number'.")
    parser.add_argument("bench", choices=sorted(BENCH_COLUMNS))
    parser.add_argument("--file", help="waveforms (default $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--vdd", type=_finite, help="nominal supply, V (default $SIGNOFF_VDD)")
    parser.add_argument("--start", type=_finite, default=0.0, help="stress start, s")
    parser.add_argument("--end", type=_finite, help="stress end, s")
    parser.add_argument("--settle", type=_finite, nargs=2, metavar=("FROM", "TO"),
                        help="window of a stress bench for pin_ripple_v, s")
    parser.add_argument("--until", type=_finite,
                        help="time that the run must reach, s")
    parser.add_argument("--run", nargs=2, action="append", metavar=("FILE", "UNTIL"),
                        help="powerup: one ramp's waveforms (a relative name is read in "
                             "$SIGNOFF_DIR) and the time that the run must reach, s")
    parser.add_argument("--clamp-run", metavar="FILE",
                        help="powerup: the run whose clamp current gives clamp_peak_ua "
                             "and whose dn_code is printed")
    parser.add_argument("--event", nargs=2, action="append", metavar=("NAME", "TIME"),
                        help="recovery: one event's name and start time, s, in increasing "
                             "time; its window ends at the next event's start")
    parser.add_argument("--gate-nodes", nargs="+", metavar="NODE",
                        help="stress bench: columns of the nodes whose voltage against vss "
                             "gives gate_min_v and gate_max_v")
    parser.add_argument("--well-nodes", nargs="+", metavar="NODE",
                        help="stress bench: columns of the nodes whose junction to a well on "
                             "vdd gives well_reverse_v")
    parser.add_argument("--bias-nodes", nargs="+", metavar="NODE",
                        help="recovery: columns of the bias nodes whose return to rest after "
                             "each event gives bias_back_us")
    return parser


def _nominal_supply(options):
    if options.vdd is not None:
        return options.vdd
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no --vdd and SIGNOFF_VDD is not set")
    try:
        return _finite(text)
    except (ValueError, argparse.ArgumentTypeError):
        raise MeasureError(f"SIGNOFF_VDD is not a number: '{text}'") from None


def _run_folder(missing):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        raise MeasureError(f"{missing} and SIGNOFF_DIR is not set")
    return folder


def measure(options):
    """Figures of one bench from parsed options, as (name, value) in print order."""
    bench = options.bench
    if bench in DETECTION_BENCHES and options.end is None:
        raise MeasureError(f"bench {bench} needs --end")
    if options.settle is not None and bench not in DETECTION_BENCHES:
        raise MeasureError(f"bench {bench} has no settle window")
    if options.gate_nodes is not None and bench not in DETECTION_BENCHES:
        raise MeasureError(f"bench {bench} reads no gate stress")
    if options.well_nodes is not None and bench not in DETECTION_BENCHES:
        raise MeasureError(f"bench {bench} reads no well bias")
    if options.event is not None and bench != "recovery":
        raise MeasureError(f"bench {bench} takes no --event")
    if options.bias_nodes is not None and bench != "recovery":
        raise MeasureError(f"bench {bench} reads no bias return")
    if bench == "powerup":
        return powerup_runs(options, _nominal_supply(options))
    if options.run or options.clamp_run is not None:
        raise MeasureError(f"bench {bench} takes no --run or --clamp-run")
    if options.until is None:
        raise MeasureError(f"bench {bench} needs --until")

    path = options.file
    if path is None:
        path = os.path.join(_run_folder("no --file"), "waves.txt")
    vdd_nominal = _nominal_supply(options) if bench == "idle" else None

    nodes = options.gate_nodes or []
    wells = options.well_nodes or []
    biases = options.bias_nodes or []
    for kind, names in (("gate", nodes), ("well", wells), ("bias", biases)):
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise MeasureError(f"{kind} node {repeated[0]} is given more than once")
    columns = [name for name in BENCH_COLUMNS[bench] if name not in CODE_BITS]
    extra = [name for name in (*wells, *biases) if name not in nodes]
    extra = list(dict.fromkeys(extra))
    waves = read_waves(path, (*BENCH_COLUMNS[bench], *nodes, *extra))
    time = waves["time"]
    check_reach(time, options.until)
    signals = {name: waves[name] for name in columns}
    codes = {name: waves[name] for name in CODE_BITS}
    rails = (time, waves["vdd"], waves["vss"])

    if bench in DETECTION_BENCHES:
        figures = detection_figures(time, **signals, start=options.start, end=options.end,
                                    settle=options.settle)
        figures.update(code_figures(*rails, codes, options.start, clear_from=options.start))
        if nodes:
            figures.update(gate_stress(waves["vss"], {name: waves[name] for name in nodes}))
        if wells:
            figures.update(well_bias(waves["vdd"], {name: waves[name] for name in wells}))
    elif bench == "train":
        figures = train_figures(time, **signals, start=options.start)
        figures.update(code_figures(*rails, codes, options.start))
        figures["up1_rises"] = rises_of(*rails, codes["up1"], options.start)
    elif bench == "step":
        figures = step_figures(time, **signals, start=options.start)
        figures.update(code_figures(*rails, codes, options.start, clear_from=options.start))
    elif bench == "dip":
        figures = dip_figures(time, **signals, start=options.start)
        figures.update(code_figures(*rails, codes, options.start, clear_from=options.start))
    elif bench == "recovery":
        events = event_times(options.event)
        figures = event_figures(*rails, waves["flag"], codes, events)
        if biases:
            figures.update(bias_return(time, waves["vss"], {name: waves[name] for name in biases},
                                       events))
    else:
        figures = idle_figures(time, **signals, vdd_nominal=vdd_nominal)
        figures.update(code_figures(*rails, codes, time[0]))
    return list(figures.items())


def event_times(pairs):
    """The --event pairs as (name, time), each time a finite number."""
    if not pairs:
        raise MeasureError("bench recovery needs at least one --event")
    events = []
    for name, text in pairs:
        try:
            events.append((name, _finite(text)))
        except (ValueError, argparse.ArgumentTypeError):
            raise MeasureError(f"--event {name}: '{text}' is not a time") from None
    return events


def powerup_runs(options, vdd_nominal):
    """The figures of every ramp, then the clamp run's clamp_peak_ua and dn_code."""
    if options.file is not None or options.until is not None:
        raise MeasureError("bench powerup takes --run FILE UNTIL, not --file or --until")
    if not options.run:
        raise MeasureError("bench powerup needs at least one --run")
    names = [name for name, _ in options.run]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"run {repeated[0]} is given more than once")
    if options.clamp_run is None:
        raise MeasureError("bench powerup needs --clamp-run")
    if options.clamp_run not in names:
        raise MeasureError(f"--clamp-run {options.clamp_run} is not one of the runs "
                           f"({' '.join(names)})")

    pairs, clamp, slow_dn = [], None, None
    for name, until_text in options.run:
        try:
            until = _finite(until_text)
        except (ValueError, argparse.ArgumentTypeError):
            raise MeasureError(f"--run {name}: '{until_text}' is not a time") from None
        path = name if os.path.isabs(name) else os.path.join(
            _run_folder(f"run {name} is a relative name"), name)
        waves = read_waves(path, BENCH_COLUMNS["powerup"])
        try:
            check_reach(waves["time"], until)
            figures = powerup_figures(**waves, vdd_nominal=vdd_nominal)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        pairs += [(figure, figures[figure]) for figure in
                  ("clear_us", "bias_start_us", "up_code", "code_clear_us", "code_bubble_ns")]
        if name == options.clamp_run:
            clamp = figures["clamp_peak_ua"]
            slow_dn = figures["dn_code"]
    pairs += [("clamp_peak_ua", clamp), ("dn_code", slow_dn)]
    return pairs


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value:d}"
    return f"{name} = {float(value) + 0.0:.6g}"


def main(argv=None):
    try:
        options = _parser().parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    try:
        figures = measure(options)
    except MeasureError as error:
        print(f"havel.measure {options.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
