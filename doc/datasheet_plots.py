# ---------------------------------------------------------------------------
# datasheet_plots.py  Datasheet plots from a signoff run
# ---------------------------------------------------------------------------
"""Draw the datasheet's plots from the run folders of `signoff run`.

Usage: python3 doc/datasheet_plots.py RUN OUTDIR
RUN is signoff's folder of the detector's configuration (build/signoff/havel).
Every PNG that this script writes is generated; none is edited by hand.
"""

import argparse
import csv
import datetime
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from havel.measure import MeasureError, read_waves  # noqa: E402

RESPONSE_CORNERS = ("tt", "ss_cold", "ff_hot")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
STRESS_ROWS = (
    ("1 V spike", "latch_spike_max"),
    ("+5 V pulse", "latch_expo_pos"),
    ("-6 V pulse", "latch_expo_neg"),
    ("positive sinusoid", "latch_sine_pos"),
    ("negative sinusoid", "latch_sine_neg"),
)
RESPONSE_WINDOW = (0.9e-6, 4.5e-6)
DPI = 80


class PlotError(Exception):
    """A run folder that cannot give a plot."""


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def run_date(spec):
    table = spec / "table.md"
    if not table.exists():
        raise PlotError(f"{table}: no such file (has signoff run been run?)")
    stamp = datetime.datetime.fromtimestamp(table.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d")


def read_values(spec):
    """signoff's values.csv as {row: [(where, value, netlist)]}."""
    path = spec / "values.csv"
    try:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    values = {}
    for record in records:
        try:
            value = float(record["value"])
        except (KeyError, TypeError, ValueError):
            continue
        values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return values


def corner_value(values, row, corner):
    found = [value for where, value, _ in values.get(row, []) if where == corner]
    if not found:
        raise PlotError(f"no value of row {row} at {corner} in the run")
    return found[0]


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def spike_response(spec, date, out):
    """vdd, rc, node a, q and flag after a 1 V spike at three corners."""
    signals = (("vdd", "V(vdd) - V(vss)"), ("rc", "rc"), ("node_a", "node a"),
               ("q", "q"), ("flag", "flag"))
    figure, axes = plt.subplots(len(signals), 1, sharex=True, figsize=(7.0, 8.0))
    for corner in RESPONSE_CORNERS:
        path = spec / "spike" / corner / "waves.txt"
        try:
            waves = read_waves(path, ("vdd", "vss", "flag", "rc", "node_a", "q"))
        except MeasureError as error:
            raise PlotError(str(error)) from None
        time = waves["time"]
        keep = (time >= RESPONSE_WINDOW[0]) & (time <= RESPONSE_WINDOW[1])
        supply = waves["vdd"] - waves["vss"]
        for axis, (name, title) in zip(axes, signals):
            trace = supply if name == "vdd" else waves[name]
            axis.plot(time[keep] * 1e6, trace[keep], label=corner, linewidth=1.0)
            axis.set_ylabel(f"{title} (V)", fontsize=8)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[0].legend(fontsize=8, loc="upper right")
    axes[-1].set_xlabel("time (us)", fontsize=8)
    figure.suptitle(f"Response to a 1 V, 2 ns spike at 1 us (signoff run {date}, "
                    "extracted core, schematic clamp)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_spike_response.png", dpi=DPI)
    plt.close(figure)


def latch_corners(values, date, out):
    """Latch time at each corner for each stress."""
    figure, axis = plt.subplots(figsize=(7.0, 3.6))
    width = 0.15
    for index, (label, row) in enumerate(STRESS_ROWS):
        heights = [corner_value(values, row, corner) for corner in CORNERS]
        positions = [place + (index - 2) * width for place in range(len(CORNERS))]
        axis.bar(positions, heights, width, label=label)
    axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
    axis.set_ylabel("latch time (us)", fontsize=8)
    axis.set_ylim(0, 9.5)
    axis.axhline(9.0, color="black", linewidth=0.8, linestyle="--")
    axis.text(len(CORNERS) - 0.5, 9.1, "limit 9 us", fontsize=7, ha="right")
    axis.legend(fontsize=7, ncol=3, loc="upper left")
    axis.tick_params(labelsize=8)
    axis.grid(True, axis="y", linewidth=0.3)
    axis.set_title(f"Latch time against corner (signoff run {date}, extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_latch_corners.png", dpi=DPI)
    plt.close(figure)


def mismatch(values, date, out):
    """Histogram of the 40 mismatch samples' latch times at tt."""
    samples = [value for where, value, _ in values.get("latch_mismatch", [])
               if where.startswith("tt sample")]
    if len(samples) != 40:
        raise PlotError(f"row latch_mismatch has {len(samples)} samples in the run, expected 40")
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    axis.hist(samples, bins=12, color="tab:blue", edgecolor="black", linewidth=0.5)
    axis.set_xlabel("latch time (us)", fontsize=8)
    axis.set_ylabel("samples", fontsize=8)
    axis.tick_params(labelsize=8)
    axis.set_title(f"Latch time, 40 mismatch samples at tt (signoff run {date}, extracted core)",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_mismatch.png", dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet_plots.py",
                                     description="Draw the datasheet's plots from a signoff run.")
    parser.add_argument("run", type=Path, help="signoff's folder of the run (build/signoff/havel)")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    options = parser.parse_args(argv)

    spec = options.run / "spec"
    try:
        date = run_date(spec)
        values = read_values(spec)
        options.out.mkdir(parents=True, exist_ok=True)
        spike_response(spec, date, options.out)
        latch_corners(values, date, options.out)
        mismatch(values, date, options.out)
    except PlotError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote the datasheet plots of the run of {date} to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
