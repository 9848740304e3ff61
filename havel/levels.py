# ---------------------------------------------------------------------------
# levels.py  Threshold search of the converter's code bits
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from havel import measure
from havel.measure import MeasureError
from havel.model import ROOT, SimulationError, fixture, run_deck

# ---------------------------------------------------------------------------
# Search settings
# ---------------------------------------------------------------------------

START    = 100e-9       # s, stress start
STOP     = 350e-9       # s, end of each run
MAX_STEP = 2e-9         # s
STEPS    = 8            # halvings of each bit's bracket

# open-circuit source on vdd, unit height, from START
SHAPES = {
    "spike": f"pwl(0 0  {START:g} 0  {START + 0.5e-9:.10g} 1  {START + 2e-9:.10g} 1  "
             f"{START + 2.5e-9:.10g} 0)",
    "eft":   f"exp(0 1  {START:g} 2.276n  {START + 12.5e-9:.10g} 50n)",
}

# source amplitude at which every bit is clear, and at which every bit is set
RANGES = {
    "up": (0.2, 2.0),
    "dn": (-0.2, -3.0),
}

BITS = {"up": measure.UP_BITS, "dn": measure.DN_BITS}


@dataclass
class Probe:
    """One run of a search, named by its label, and its waveform file."""
    direction: str
    label: str
    path: Path

    def reading(self):
        """Bits set after the stress start, and the pin excursion, from the file."""
        waves = measure.read_waves(self.path, ("vdd", "vss", *BITS[self.direction]))
        time = waves["time"]
        measure.check_reach(time, STOP)
        measure.check_inside(time, START, "stress start")
        after = time >= START
        bits = {}
        for bit in BITS[self.direction]:
            reading = measure.read_flag(time, waves["vdd"], waves["vss"], waves[bit])
            bits[bit] = bool(np.any(reading.high & after))
        supply = waves["vdd"] - waves["vss"]
        before = np.interp(START, time, supply)
        if self.direction == "up":
            excursion = supply[after].max() - before
        else:
            excursion = before - supply[after].min()
        return bits, excursion


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def probe_block(probe, amplitude_source, bits, expression):
    """Control lines of one run; expression sets the next amplitude in const."""
    found = " ".join(f"{bit} $found_{bit}" for bit in bits)
    lines = [
        "setplot const",
        expression,
        f"alter {amplitude_source} = $&amp",
        f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}",
        "let supply = v(vdd) - v(vss)",
        f"let after = time ge {START:g}",
    ]
    for bit in bits:
        lines += [f"let hit = ((v({bit}) - v(vss)) gt (supply/2)) * (supply ge {measure.VALID_SUPPLY:g}) * after",
                  "let found = vecmax(hit)",
                  f'set found_{bit} = "$&found"']
    lines += [
        f"wrdata {probe.path.name} vdd vss {' '.join(bits)}",
        "destroy",
        "setplot const",
        f'echo "probe {probe.label} $&amp {found}"',
    ]
    return lines


def narrowing(bits):
    """Every probe narrows every bit's bracket: set above, clear below."""
    lines = []
    for bit in bits:
        lines += [f"if $found_{bit} > 0.5",
                  f"  if abs(amp) < abs(hi_{bit})", f"    let hi_{bit} = amp", "  end",
                  "else",
                  f"  if abs(amp) > abs(lo_{bit})", f"    let lo_{bit} = amp", "  end",
                  "end"]
    return lines


def search_lines(direction, shape, folder):
    """Control lines of one direction and shape: both range ends, then each bit."""
    low, high = RANGES[direction]
    bits = BITS[direction]
    source = f"vamp_{shape}"
    lines = [f"* {direction}, {shape} shape", "setplot const", f"alter vamp_{other(shape)} = 0"]
    lines += [line for bit in bits for line in (f"let lo_{bit} = {low:g}", f"let hi_{bit} = {high:g}")]
    for end, amplitude in (("low", low), ("high", high)):
        label = f"{direction}_{shape}_{end}"
        probe = Probe(direction, label, folder / f"probe_{label}.txt")
        lines += probe_block(probe, source, bits, f"let amp = {amplitude:g}")
        lines += narrowing(bits)
    for bit in bits:
        for step in range(STEPS):
            label = f"{bit}_{shape}_{step}"
            probe = Probe(direction, label, folder / f"probe_{label}.txt")
            lines += probe_block(probe, source, bits, f"let amp = (lo_{bit} + hi_{bit})/2")
            lines += narrowing(bits)
    return lines


def other(shape):
    return "eft" if shape == "spike" else "spike"


def deck(header, netlist, folder):
    lines = [
        "* HAVEL levels: each code bit's threshold for the spike and EFT shapes",
        f".include {header}",
        f".include {netlist}",
        fixture(ROOT / "cells" / "havel.spice"),
        "",
        "* stress: a unit shape times its amplitude, one shape at a time",
        *[f"vshape_{shape}  shape_{shape}  0  {text}" for shape, text in SHAPES.items()],
        *[f"vamp_{shape}  amp_{shape}  0  0" for shape in SHAPES],
        "bstress_vdd  stress_vdd  supply_dc  v = " +
        " + ".join(f"v(amp_{shape})*v(shape_{shape})" for shape in SHAPES),
        "vstress_vss  stress_vss  0  0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale wr_vecnames",
        "option numdgt=8",
    ]
    for direction in RANGES:
        for shape in SHAPES:
            lines += search_lines(direction, shape, folder)
    lines += ['echo "search_done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Reading the search
# ---------------------------------------------------------------------------

def read_log(text):
    """The deck's probe lines as {label: (amplitude, {bit: found})}."""
    probes = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "probe":
            continue
        if len(fields) != 9:
            raise SimulationError(f"unreadable probe line: {line.strip()}")
        label, amplitude = fields[1], float(fields[2])
        found = {fields[index]: float(fields[index + 1]) > 0.5 for index in range(3, 9, 2)}
        probes[label] = (amplitude, found)
    return probes


def thresholds(folder, probes, direction, shape):
    """Each bit's threshold excursion from the probes of one search, or a reason."""
    bits = BITS[direction]
    readings = {}

    def read(label):
        if label not in probes:
            raise SimulationError(f"probe {label} is missing from the log")
        amplitude, found = probes[label]
        bits_set, excursion = Probe(direction, label, folder / f"probe_{label}.txt").reading()
        if bits_set != found:
            raise SimulationError(f"probe {label}: the deck read {found}, the file {bits_set}")
        readings[label] = (amplitude, bits_set, excursion)
        return readings[label]

    _, low_set, _ = read(f"{direction}_{shape}_low")
    high_amplitude, high_set, high_excursion = read(f"{direction}_{shape}_high")
    labels = [f"{bit}_{shape}_{step}" for bit in bits for step in range(STEPS)]

    results = {}
    for bit in bits:
        name = f"{bit}_{shape}_v"
        if low_set[bit]:
            results[name] = (None, f"{bit} is set at the low end of the range, "
                                   f"{RANGES[direction][0]:g} V")
            continue
        if not high_set[bit]:
            results[name] = (None, f"{bit} is not set at the high end of the range, "
                                   f"{RANGES[direction][1]:g} V")
            continue
        # the least amplitude of the group that sets the bit, from any bit's search
        best = (high_amplitude, high_excursion)
        for label in labels:
            amplitude, bits_set, excursion = read(label)
            if bits_set[bit] and abs(amplitude) < abs(best[0]):
                best = (amplitude, excursion)
        results[name] = (best, None)
    return results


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
        prog="python3 -m havel.levels",
        description="Find each code bit's threshold at the corner that signoff sets, "
                    "with the spike and the EFT shape, and print the pin excursion there.")
    parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        run_deck(folder, "levels", deck(header, netlist, folder), expected=("search_done",))
        probes = read_log((folder / "levels.log").read_text(errors="replace"))

        results = {}
        for direction in RANGES:
            for shape in SHAPES:
                results.update(thresholds(folder, probes, direction, shape))
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"havel.levels: {error}", file=sys.stderr)
        return 1

    # A bit with no bracket prints no figure, which fails its row.
    for name, (best, reason) in results.items():
        if best is None:
            print(f"havel.levels: no {name}: {reason}", file=sys.stderr)
        else:
            print(f"{name} = {best[1]:.6g}")
            print(f"{name.removesuffix('_v')}_source_v = {best[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
