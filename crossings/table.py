# ---------------------------------------------------------------------------
# table.py  Crossing table from signoff's per-crossing runs
# ---------------------------------------------------------------------------

import argparse
import datetime
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from havel import limits  # noqa: E402
from havel.limits import LimitsError, by_name  # noqa: E402

CONFIG = ROOT / "crossings" / "havel_crossings.toml"
LIMITS = ROOT / "signoff" / "havel.limits.toml"
PROJECT = ROOT / "signoff" / "havel.toml"

# columns: heading, then the signoff rows that judge its figure
SPIKE_STEP = [
    ("spike asserted", ["detect_spike"]),
    ("spike latch_us", ["latch_spike_min", "latch_spike_max"]),
    ("spike rearm_us", ["function"]),
    ("step asserted", ["step_flag"]),
    ("step clamp_peak_ua", ["step_clamp"]),
]
POWER_LEAK_IDLE = [
    ("powerup clamp_peak_ua", ["powerup_clamp"]),
    ("powerup clear_us", ["powerup_clear"]),
    ("leak_ratio", ["leakage_ratio"]),
    ("ib_na", ["bias_current"]),
    ("idle_ua", ["idle_current"]),
]
RAMPS = ("1 us", "10 us", "100 us")


class TableError(Exception):
    """A run folder that cannot give the table."""


# ---------------------------------------------------------------------------
# Configuration and limits
# ---------------------------------------------------------------------------

def corners():
    """Every corner by name: the lock's and the crossing configuration's."""
    return by_name((LIMITS, CONFIG), "corner")


def rows():
    """Spec rows by name, the locked file's first and then the project's."""
    return by_name((LIMITS, PROJECT), "spec")


def limit_text(row):
    return limits.limit_text(row, form="{:.4g}", corners=True)


def number(value):
    return f"{value:.4g}"


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def read_run(folder, name, abouts):
    """signoff's worst figure and status by row, the powerup's printed lines, the date."""
    spec = folder / name / "spec"
    try:
        with open(spec / "table.md") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise TableError(f"{spec / 'table.md'}: no such file (was the crossing run?)") from None

    # | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
    worst, status = {}, {}
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] in abouts:
            row = abouts[cells[0]]
            worst[row] = cells[2] or "no value"
            status[row] = cells[7]

    printed = []
    post = spec / "powerup" / name / "post.log"
    if post.exists():
        for line in post.read_text().splitlines():
            figure, separator, value = line.partition(" = ")
            if separator:
                printed.append((figure.strip(), float(value)))

    when = datetime.datetime.fromtimestamp((spec / "table.md").stat().st_mtime,
                                           datetime.timezone.utc)
    return worst, status, printed, when, schematic_cells(folder, name)


def schematic_cells(folder, name):
    """The cells that signoff sim reported as simulated from their schematic."""
    log = folder / f"{name}.log"
    try:
        lines = log.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{log}: no such file (was the crossing run?)") from None
    for line in lines:
        if line.startswith("Not a sign-off."):
            _, _, rest = line.partition("Schematic of ")
            cells, _, _ = rest.partition(";")
            return tuple(sorted(cell.strip() for cell in cells.split(",") if cell.strip()))
    raise TableError(f"{log}: no 'Not a sign-off.' line naming the schematic cells")


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def list_table(widths, header_rows, lines):
    out = [".. list-table::", f"   :header-rows: {header_rows}",
           f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for line in lines:
        for i, cell in enumerate(line):
            out.append(f"   {'*' if i == 0 else ' '} - {cell}")
    return out + [""]


def figure_table(names, runs, columns, spec_rows):
    header = ["Crossing"] + [heading for heading, _ in columns]
    limits = ["Limit"] + [", ".join(limit_text(spec_rows[row]) for row in judged)
                          for _, judged in columns]
    lines = [header, limits]
    for name in names:
        values = runs[name][0]
        cells = [name]
        for _, judged in columns:
            cells.append(values.get(judged[0], "no value"))
        lines.append(cells)
    return list_table([16] + [84 // len(columns)] * len(columns), 2, lines)


def unmet(names, runs):
    """Rows that signoff did not report as met, by crossing, in its own words."""
    shown = [row for _, judged in SPIKE_STEP + POWER_LEAK_IDLE for row in judged]
    found = []
    for name in names:
        status = runs[name][1]
        for row in shown:
            if row not in status:
                found.append((name, row, "absent from signoff's table"))
        for row, words in status.items():
            if not words.startswith("met"):
                found.append((name, row, words))
    return found


def powerup_table(names, runs):
    header = (["Crossing"] + [f"clear_us, {ramp} ramp" for ramp in RAMPS]
              + [f"bias_start_us, {ramp} ramp" for ramp in RAMPS])
    lines = [header]
    for name in names:
        printed = runs[name][2]
        clear = [value for figure, value in printed if figure == "clear_us"]
        start = [value for figure, value in printed if figure == "bias_start_us"]
        if len(clear) != len(RAMPS) or len(start) != len(RAMPS):
            lines.append([name] + ["no value"] * (2 * len(RAMPS)))
            continue
        lines.append([name] + [number(value) for value in clear + start])
    return list_table([16] + [14] * 6, 1, lines)


def corner_table(names, known):
    lines = [["Crossing", "Process", "Supply (V)", "Temperature (C)", "R and C"]]
    for name in names:
        corner = known[name]
        passives = corner.get("res", "nominal")
        lines.append([name, corner["process"], number(corner["vdd"]), number(corner["temp"]),
                      passives])
    return list_table([28, 18, 18, 18, 18], 1, lines)


def document(names, runs, known, spec_rows, date, netlist):
    missed = unmet(names, runs)
    text = [
        "..",
        "   " + "-" * 75,
        "   crossings.rst  Crossing runs of the HAVEL detector",
        "   " + "-" * 75,
        "   Written by crossings/table.py from the runs of `make crossings`.",
        "",
        "===================",
        "HAVEL crossing runs",
        "===================",
        "",
        "1 Crossings",
        "===========",
        "",
        "The lock's five corners move process, supply, temperature and the passives",
        "together. The crossings below pair them in the other ways that the",
        "specification's ranges allow (supply 1.62 to 1.98 V, 0 to 70 C), and the",
        "passives against the transistors at the lock's supply for each process.",
        "ss_cold is the lock's own slow and cold corner. The table gives each crossing.",
        "",
    ]
    text += corner_table(names, known)
    text += [
        "2 Figures",
        "=========",
        "",
        f"Every figure below was run on {date} with {netlist} by",
        "``signoff sim crossings/havel_crossings.toml spike step powerup leakage idle",
        "--corner CROSSING --samples 0``, one crossing at a time. Each column is a",
        "figure that signoff judged (the worst where a bench prints several), and the",
        "limit beside it is that of the row that judges it, from the locked limits",
        "file or, for bias_current, from the project's configuration. The rows set at",
        "one corner (leakage_ratio at ff_hot, idle_current at tt) are shown at every",
        "crossing for information. The first table gives the spike and step benches.",
        "",
    ]
    text += figure_table(names, runs, SPIKE_STEP, spec_rows)
    text += ["The second table gives the powerup, leakage and idle benches.", ""]
    text += figure_table(names, runs, POWER_LEAK_IDLE, spec_rows)
    text += [
        "3 Power-up",
        "==========",
        "",
        "The powerup bench prints clear_us and the bias start-up time for each of its",
        "three ramps, from the same runs. The table gives them in microseconds.",
        "",
    ]
    text += powerup_table(names, runs)
    text += ["4 Result", "========", ""]
    if missed:
        text += ["signoff reported the rows below as not met at a crossing, in its own words.", ""]
        text += list_table([22, 22, 56], 1, [["Crossing", "Row", "signoff"]]
                           + [[name, row, words] for name, row, words in missed])
    else:
        text += ["signoff reported every row in the tables as met at every crossing.", ""]
    return "\n".join(text).rstrip("\n") + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 crossings/table.py",
        description="Write the crossing table from signoff sim's run folders.")
    parser.add_argument("folder", type=Path, help="folder holding one run folder per crossing")
    parser.add_argument("output", type=Path, help="reStructuredText file to write")
    parser.add_argument("crossings", nargs="+", help="crossing names, in table order")
    options = parser.parse_args(argv)

    try:
        known = corners()
        spec_rows = rows()
        abouts = {row["about"]: name for name, row in spec_rows.items() if "about" in row}
        missing = [name for name in options.crossings if name not in known]
        if missing:
            raise TableError(f"no corner named {', '.join(missing)}")
        runs = {name: read_run(options.folder, name, abouts) for name in options.crossings}
    except (TableError, LimitsError) as error:
        print(f"crossings/table.py: {error}", file=sys.stderr)
        return 1

    dates = sorted({run[3].strftime("%Y-%m-%d") for run in runs.values()})
    date = dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"
    kinds = {run[4] for run in runs.values()}
    if len(kinds) != 1:
        print("crossings/table.py: the crossings were run on different netlists", file=sys.stderr)
        return 1
    schematic = kinds.pop()
    named = ", ".join(schematic[:-1]) + " and " + schematic[-1] if len(schematic) > 1 else "".join(schematic)
    netlist = (f"the extracted core blocks and the schematic of {named}"
               if schematic else "the extracted core blocks alone")
    options.output.write_text(document(options.crossings, runs, known, spec_rows, date, netlist))
    return 0


if __name__ == "__main__":
    sys.exit(main())
