# ---------------------------------------------------------------------------
# gmid.py  gm/ID tables of nfet_01v8 and pfet_01v8
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------------------
# Devices, corners and sweep
# ---------------------------------------------------------------------------

DEVICES       = ("nfet_01v8", "pfet_01v8")
LENGTHS_UM    = (0.15, 0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
WIDTH_UM      = 1.0
WIDE_UM       = 10.0
VGS_STEP      = 0.01
VDS_STEP      = 0.01
VDS_LINEAR    = 0.1
GM_ID_POINTS  = (5.0, 10.0, 15.0, 20.0, 25.0)
WIDE_GM_ID    = 15.0
WIDE_LIMITS   = (0.5, 2.0)
VTH_CURRENT   = 100e-9
MAX_JOBS      = 2
RUN_TIMEOUT_S = 300


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {corner.name: corner for corner in (
    Corner("tt",      "tt", 1.80, 27.0),
    Corner("ss_cold", "ss", 1.62,  0.0),
    Corner("ff_hot",  "ff", 1.98, 70.0),
    Corner("sf",      "sf", 1.80, 27.0),
    Corner("fs",      "fs", 1.80, 27.0),
)}

MODEL_FILES = (
    "continuous/parameters_fet_{p}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{p}.spice",
    "corners/{p}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

CSV_COLUMNS = ("device", "corner", "l_um", "vds", "vgs", "id_a", "id_per_um",
               "gm_s", "gm_id", "gds_s", "cgg_f")
QUANTITIES  = ("id", "cgg")


class GmidError(RuntimeError):
    pass


def junctions(w_um):
    area = 0.29 * w_um
    perimeter = 2.0 * (w_um + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def model_includes(pdk_root, process):
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    paths = [combined / name.format(p=process) for name in MODEL_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise GmidError(f"model file not found: {missing[0]}{more} (check PDK_ROOT)")
    return paths


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    index: int
    l_um: float
    w_um: float


def instances(lengths):
    found = []
    for l_um in lengths:
        for w_um in (WIDTH_UM, WIDE_UM):
            found.append(Instance(len(found) + 1, l_um, w_um))
    return found


def vector(device, instance, quantity):
    return f"@m.x{instance.index}.msky130_fd_pr__{device}[{quantity}]"


def meter(instance):
    return f"i(vm{instance.index})"


def vectors(device, devices):
    names = []
    for instance in devices:
        names.append(meter(instance))
        names += [vector(device, instance, q) for q in QUANTITIES]
    return names


def build_deck(device, corner, lengths, includes):
    devices = instances(lengths)
    vdd = corner.vdd
    lines = [f"* gm/ID sweep {device} {corner.name}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"
             " process_mc_factor=1 mismatch_factor=1"]
    lines += [f'.include "{path}"' for path in includes]
    lines += ["", f".temp {corner.temp:g}", ""]

    # The pfet is mirrored about VDD, so vg sets vsg and vd sets vsd.
    if device == "nfet_01v8":
        lines += ["vg g 0 0", f"vd d 0 {vdd / 2:g}"]
        rail = "0"
    else:
        lines += [f"vs s 0 {vdd:g}", "vg s g 0", f"vd s d {vdd / 2:g}"]
        rail = "s"

    for instance in devices:
        n = instance.index
        lines.append(f"vm{n} d d{n} 0")
        lines.append(f"x{n} d{n} g {rail} {rail} sky130_fd_pr__{device}"
                     f" w={instance.w_um:g} l={instance.l_um:g} {junctions(instance.w_um)}")

    saved = " ".join(vectors(device, devices))
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"save {saved}"]
    for name, vds in sweep_points(corner):
        lines += [f"alter vd dc={vds:.6g}",
                  f"dc vg 0 {vdd:g} {VGS_STEP:g}",
                  f"wrdata {name}.txt {saved}"]

    # off state
    lines += [f"alter vd dc={vdd:g}", "alter vg dc=0", "op", f"wrdata off.txt {saved}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", devices


def table_vds(corner):
    return {"sat": corner.vdd / 2, "lin": VDS_LINEAR}


def sweep_points(corner):
    # gds comes from two extra sweeps at Vds +- VDS_STEP around each table.
    points = []
    for name, vds in table_vds(corner).items():
        points += [(f"{name}_lo", vds - VDS_STEP), (name, vds), (f"{name}_hi", vds + VDS_STEP)]
    return points


# ---------------------------------------------------------------------------
# Output parsing
# ---------------------------------------------------------------------------

LOG_FAILURES = re.compile(
    r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small"
    r"|no such vector|not found|singular matrix|too many iterations",
    re.IGNORECASE | re.MULTILINE)


def check_log(text):
    match = LOG_FAILURES.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
        raise GmidError(f"ngspice reported: {line.strip()}")


def parse_wrdata(text, source="wrdata"):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise GmidError(f"{source}: empty output")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        where = f"{source}:{number}"
        start = line.strip()[:60]
        if len(fields) != len(names):
            raise GmidError(f"{where}: {len(fields)} fields where the header has"
                            f" {len(names)}: {start!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError(f"{where}: unparsed line: {start!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"{where}: non-finite value: {start!r}")
        rows.append(values)
    if not rows:
        raise GmidError(f"{source}: no data rows")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def read_output(path, names, points=None):
    if not path.is_file():
        raise GmidError(f"{path}: missing ngspice output")
    columns = parse_wrdata(path.read_text(), str(path))
    absent = [name for name in names if name not in columns]
    if absent:
        raise GmidError(f"{path}: missing vectors {', '.join(absent)}")
    if points is not None:
        count = len(next(iter(columns.values())))
        if count != points:
            raise GmidError(f"{path}: {count} points, expected {points}")
    return columns


# ---------------------------------------------------------------------------
# Table arithmetic
# ---------------------------------------------------------------------------

def gm_over_id(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    return np.gradient(np.log(current), vgs, edge_order=2)


def crossing(x, y, level):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = np.nonzero(y >= level)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    k = above[0]
    ly0, ly1 = math.log(y[k - 1]), math.log(y[k])
    return x[k - 1] + (math.log(level) - ly0) / (ly1 - ly0) * (x[k] - x[k - 1])


def at_gm_id(vgs, id_per_um, gm_id, target):
    # Take the highest Vgs at which gm/ID reaches the target. The pfet_01v8
    # curves have a hump near gm/ID = 17, so gm/ID is not monotonic in Vgs.
    vgs = np.asarray(vgs, dtype=float)
    id_per_um = np.asarray(id_per_um, dtype=float)
    gm_id = np.asarray(gm_id, dtype=float)
    reached = np.nonzero(gm_id >= target)[0]
    if len(reached) == 0 or gm_id[-1] > target:
        return None
    k = reached[-1]
    if k == len(gm_id) - 1:
        return float(vgs[k]), float(id_per_um[k])
    fraction = (gm_id[k] - target) / (gm_id[k] - gm_id[k + 1])
    v = vgs[k] + fraction * (vgs[k + 1] - vgs[k])
    i = math.exp(math.log(id_per_um[k])
                 + fraction * (math.log(id_per_um[k + 1]) - math.log(id_per_um[k])))
    return float(v), i


def at_vgs(vgs, id_per_um, gm_id, target):
    vgs = np.asarray(vgs, dtype=float)
    if not vgs[0] <= target <= vgs[-1]:
        return None
    i = math.exp(np.interp(target, vgs, np.log(id_per_um)))
    return i, float(np.interp(target, vgs, gm_id))


# ---------------------------------------------------------------------------
# Tables on disk
# ---------------------------------------------------------------------------

OperatingPoint = namedtuple("OperatingPoint", "vgs id_per_um gm_id")


def read_table(paths):
    if isinstance(paths, (str, os.PathLike)):
        paths = [paths]
    text_columns = CSV_COLUMNS[:2]
    required = CSV_COLUMNS[:-1]
    parts = []
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            absent = [c for c in required if c not in header]
            if absent:
                raise GmidError(f"{path}: missing columns {', '.join(absent)}")
            columns = [c for c in CSV_COLUMNS if c in header]
            part = {c: [] for c in CSV_COLUMNS}
            for number, row in enumerate(reader, start=2):
                try:
                    for c in columns:
                        part[c].append(row[c] if c in text_columns else float(row[c]))
                except (TypeError, ValueError):
                    raise GmidError(f"{path}:{number}: unparsed row") from None
                if "cgg_f" not in columns:
                    part["cgg_f"].append(math.nan)
            parts.append(part)
    table = {c: np.array([v for part in parts for v in part[c]],
                         dtype=object if c in text_columns else float)
             for c in CSV_COLUMNS}
    if len(table["vgs"]) == 0:
        raise GmidError("no table rows")
    return table


def load_tables(directory):
    paths = sorted(Path(directory).glob("*_*.csv"))
    if not paths:
        raise GmidError(f"{directory}: no gm/ID tables")
    return read_table(paths)


def select(table, device, corner, l_um, vds=None):
    chosen = ((table["device"] == device) & (table["corner"] == corner)
              & np.isclose(table["l_um"], l_um, rtol=1e-6, atol=1e-9))
    if not chosen.any():
        raise GmidError(f"no table for {device} {corner} L = {l_um:g} um")
    if vds is None:
        vds = table["vds"][chosen].max()
    chosen &= np.isclose(table["vds"], vds, atol=1e-6)
    if not chosen.any():
        raise GmidError(f"no table for {device} {corner} L = {l_um:g} um at Vds = {vds:g} V")
    order = np.argsort(table["vgs"][chosen])
    return {name: values[chosen][order] for name, values in table.items()}


def lookup(table, device, corner, l_um, gm_id=None, vgs=None, vds=None):
    """Interpolate one table at a gm/ID or a Vgs.

    Give exactly one of gm_id and vgs. vds defaults to the highest Vds in the
    table (VDD/2). Returns an OperatingPoint, with ID/W interpolated in log
    scale. A point outside the table raises ValueError.
    """
    if (gm_id is None) == (vgs is None):
        raise ValueError("give exactly one of gm_id and vgs")
    rows = select(table, device, corner, l_um, vds)
    if gm_id is not None:
        found = at_gm_id(rows["vgs"], rows["id_per_um"], rows["gm_id"], gm_id)
        if found is None:
            raise ValueError(f"gm/ID = {gm_id:g} outside the {device} {corner}"
                             f" L = {l_um:g} um table")
        return OperatingPoint(found[0], found[1], float(gm_id))
    found = at_vgs(rows["vgs"], rows["id_per_um"], rows["gm_id"], vgs)
    if found is None:
        raise ValueError(f"Vgs = {vgs:g} V outside the {device} {corner} L = {l_um:g} um table")
    return OperatingPoint(float(vgs), found[0], found[1])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass
class Sweep:
    device: str
    corner: Corner
    devices: list
    outputs: dict


def simulate(device, corner, lengths, pdk_root, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    names = [name for name, _ in sweep_points(corner)] + ["off"]
    for name in names:
        (workdir / f"{name}.txt").unlink(missing_ok=True)
    deck, devices = build_deck(device, corner, lengths, model_includes(pdk_root, corner.process))
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / "deck.spice").write_text(deck)

    label = f"{device} {corner.name}"
    log = workdir / "ngspice.log"
    ngspice = os.environ.get("NGSPICE", "ngspice")
    try:
        result = subprocess.run([ngspice, "-b", "deck.spice"], cwd=workdir, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                timeout=RUN_TIMEOUT_S, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise GmidError(f"{label}: ngspice not found ({ngspice})") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"{label}: ngspice ran longer than {RUN_TIMEOUT_S} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise GmidError(f"{label}: ngspice exited with {result.returncode}, see {log}")
    try:
        check_log(result.stdout)
    except GmidError as error:
        raise GmidError(f"{label}: {error}, see {log}") from None

    saved = vectors(device, devices)
    points = round(corner.vdd / VGS_STEP) + 1
    outputs = {name: read_output(workdir / f"{name}.txt", saved, points)
               for name in names[:-1]}
    outputs["off"] = read_output(workdir / "off.txt", saved, 1)
    for name, columns in outputs.items():
        if name != "off":
            expected = np.arange(points) * VGS_STEP
            if not np.allclose(columns["v-sweep"], expected, atol=1e-6):
                raise GmidError(f"{workdir / name}.txt: Vgs points differ from the sweep")
    return Sweep(device, corner, devices, outputs)


def drain_current(sweep, name, instance):
    # Channel current, positive into the nfet drain and out of the pfet drain.
    # It leaves out the drain junction, which the meter in series includes.
    columns = sweep.outputs[name]
    channel = columns[vector(sweep.device, instance, "id")]
    terminal = columns[meter(instance)] * (1 if sweep.device == "nfet_01v8" else -1)
    current = channel * math.copysign(1.0, channel[-1] * terminal[-1])
    label = (f"{sweep.device} {sweep.corner.name} W = {instance.w_um:g} um"
             f" L = {instance.l_um:g} um ({name})")
    if name != "off" and not math.isclose(current[-1], terminal[-1], rel_tol=0.01):
        raise GmidError(f"{label}: device current {current[-1]:.4e} A disagrees"
                        f" with the drain meter {terminal[-1]:.4e} A")
    if np.any(current <= 0):
        raise GmidError(f"{label}: drain current not positive")
    return current


def terminal_current(sweep, name, instance):
    current = sweep.outputs[name][meter(instance)]
    return current if sweep.device == "nfet_01v8" else -current


@dataclass
class Curve:
    vds: float
    vgs: np.ndarray
    id_a: np.ndarray
    gm_s: np.ndarray
    gm_id: np.ndarray
    gds_s: np.ndarray
    cgg_f: np.ndarray


def curve(sweep, name, instance):
    vds = table_vds(sweep.corner)[name]
    vgs = sweep.outputs[name]["v-sweep"]
    current = drain_current(sweep, name, instance)
    gm_id = gm_over_id(vgs, current)
    low = drain_current(sweep, f"{name}_lo", instance)
    high = drain_current(sweep, f"{name}_hi", instance)
    gds = (high - low) / (2 * VDS_STEP)
    cgg = sweep.outputs[name][vector(sweep.device, instance, "cgg")]
    return Curve(vds, vgs, current, gm_id * current, gm_id, gds, cgg)


def check_scaling(sweep):
    # Per-um currents of the two widths differ through narrow-width effects,
    # which the summary reports. A gross mismatch at full gate drive means
    # the width did not reach the model.
    for narrow in sweep.devices:
        if narrow.w_um != WIDTH_UM:
            continue
        wide = next(i for i in sweep.devices if i.l_um == narrow.l_um and i.w_um == WIDE_UM)
        ratio = ((drain_current(sweep, "sat", wide)[-1] / wide.w_um)
                 / (drain_current(sweep, "sat", narrow)[-1] / narrow.w_um))
        if not WIDE_LIMITS[0] <= ratio <= WIDE_LIMITS[1]:
            raise GmidError(f"{sweep.device} {sweep.corner.name} L = {narrow.l_um:g} um:"
                            f" ID/W at W = {WIDE_UM:g} um is {ratio:.2f} times that at"
                            f" W = {WIDTH_UM:g} um at Vgs = VDD")


def table_rows(sweep):
    rows = []
    for name in table_vds(sweep.corner):
        for instance in sweep.devices:
            if instance.w_um != WIDTH_UM:
                continue
            data = curve(sweep, name, instance)
            for k in range(len(data.vgs)):
                rows.append((sweep.device, sweep.corner.name, instance.l_um, data.vds,
                             data.vgs[k], data.id_a[k], data.id_a[k] / instance.w_um,
                             data.gm_s[k], data.gm_id[k], data.gds_s[k], data.cgg_f[k]))
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for row in rows:
            device, corner, l_um, vds, vgs, *values = row
            writer.writerow([device, corner, f"{l_um:g}", f"{vds:.3f}", f"{vgs:.3f}",
                             *(f"{value:.6e}" for value in values)])


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

@dataclass
class Figures:
    l_um: float
    vth_lin: float
    vth_sat: float
    id_per_um: list
    ioff_channel: float
    ioff_drain: float
    wide_ratio: float
    wide_vth_shift: float


def vth(data, instance):
    return crossing(data.vgs, data.id_a, VTH_CURRENT * instance.w_um / instance.l_um)


def figures(sweep, table):
    found = []
    lengths = sorted({instance.l_um for instance in sweep.devices})
    for l_um in lengths:
        narrow, wide = (next(i for i in sweep.devices if i.l_um == l_um and i.w_um == w)
                        for w in (WIDTH_UM, WIDE_UM))
        lin, sat = curve(sweep, "lin", narrow), curve(sweep, "sat", narrow)
        wide_lin, wide_sat = curve(sweep, "lin", wide), curve(sweep, "sat", wide)

        per_um = []
        for target in GM_ID_POINTS:
            try:
                point = lookup(table, sweep.device, sweep.corner.name, l_um, gm_id=target,
                               vds=sat.vds)
                per_um.append(point.id_per_um)
            except ValueError:
                per_um.append(None)

        ratio = None
        point = at_gm_id(wide_sat.vgs, wide_sat.id_a / wide.w_um, wide_sat.gm_id, WIDE_GM_ID)
        reference = at_gm_id(sat.vgs, sat.id_a / narrow.w_um, sat.gm_id, WIDE_GM_ID)
        if point and reference:
            ratio = point[1] / reference[1]
        shift = None
        if vth(wide_lin, wide) is not None and vth(lin, narrow) is not None:
            shift = vth(wide_lin, wide) - vth(lin, narrow)

        found.append(Figures(
            l_um, vth(lin, narrow), vth(sat, narrow), per_um,
            drain_current(sweep, "off", narrow)[0] / narrow.w_um,
            terminal_current(sweep, "off", narrow)[0] / narrow.w_um,
            ratio, shift))
    return found


def number(value, scale=1.0, form="{:.3f}"):
    return "-" if value is None else form.format(value * scale)


def summary(sweeps, table, seconds):
    lines = [
        "gm/ID tables of sky130_fd_pr nfet_01v8 and pfet_01v8",
        "",
        f"W = {WIDTH_UM:g} um, ad = as = 0.29*W, pd = ps = 2*(W + 0.29). pfet values are"
        " magnitudes (Vsg, Vsd, drain current out).",
        f"Vth is taken by constant current, ID = {VTH_CURRENT * 1e9:g} nA * W/L, at"
        f" Vds = {VDS_LINEAR:g} V (vth_lin) and Vds = VDD/2 (vth_sat).",
        "ID/W at gm/ID = " + ", ".join(f"{g:g}" for g in GM_ID_POINTS)
        + " 1/V is read at Vds = VDD/2, at the highest Vgs that reaches it"
        " (- where none does).",
        "Off-state leakage is at Vgs = 0, Vds = VDD. ioff_ch is the channel current,"
        " ioff_d the drain terminal current with its junction.",
        f"w10 is ID/W of a W = {WIDE_UM:g} um device over that of W = {WIDTH_UM:g} um at"
        f" gm/ID = {WIDE_GM_ID:g}, and dvth10 its vth_lin shift in mV.",
    ]
    header = (f"{'l_um':>6} {'vth_lin':>8} {'vth_sat':>8}"
              + "".join(f" {'id/w@' + format(g, 'g'):>10}" for g in GM_ID_POINTS)
              + f" {'ioff_ch':>9} {'ioff_d':>9} {'w10':>6} {'dvth10':>7}")
    units = (f"{'um':>6} {'V':>8} {'V':>8}" + "".join(f" {'A/um':>10}" for _ in GM_ID_POINTS)
             + f" {'A/um':>9} {'A/um':>9} {'':>6} {'mV':>7}")
    for sweep in sweeps:
        corner = sweep.corner
        lines += ["", f"{sweep.device} {corner.name} (process {corner.process},"
                  f" VDD = {corner.vdd:.2f} V, {corner.temp:g} C)", header, units]
        for item in figures(sweep, table):
            lines.append(
                f"{item.l_um:>6g} {number(item.vth_lin):>8} {number(item.vth_sat):>8}"
                + "".join(f" {number(v, form='{:.3e}'):>10}" for v in item.id_per_um)
                + f" {number(item.ioff_channel, form='{:.2e}'):>9}"
                f" {number(item.ioff_drain, form='{:.2e}'):>9}"
                f" {number(item.wide_ratio, form='{:.2f}'):>6}"
                f" {number(item.wide_vth_shift, 1e3, '{:.0f}'):>7}")
    lines += ["", f"ngspice runs: {len(sweeps)}, wall time {seconds:.1f} s"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def parse_list(values, cast, name):
    items = [item for value in values for item in value.replace(",", " ").split()]
    try:
        return [cast(item) for item in items]
    except ValueError as error:
        raise GmidError(f"--{name}: {error}") from None


def build(outdir, lengths=LENGTHS_UM, corners=tuple(CORNERS), devices=DEVICES):
    # arguments and kit
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set")
    unknown = [name for name in corners if name not in CORNERS]
    if unknown:
        raise GmidError(f"unknown corner {', '.join(unknown)}")
    if not lengths or any(l_um <= 0 for l_um in lengths):
        raise GmidError("lengths must be positive")
    lengths = sorted(set(lengths))
    for process in {CORNERS[name].process for name in corners}:
        model_includes(pdk_root, process)

    # sweeps, two at a time
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    tasks = [(device, CORNERS[name]) for device in devices for name in corners]
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futures = [pool.submit(simulate, device, corner, lengths, pdk_root,
                               outdir / "spice" / f"{device}_{corner.name}")
                   for device, corner in tasks]
        try:
            sweeps = [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # tables and summary
    paths = []
    for sweep in sweeps:
        check_scaling(sweep)
        path = outdir / f"{sweep.device}_{sweep.corner.name}.csv"
        write_csv(path, table_rows(sweep))
        paths.append(path)
    table = read_table(paths)
    text = summary(sweeps, table, time.monotonic() - start)
    (outdir / "summary.txt").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m havel.gmid",
        description="Build gm/ID tables of nfet_01v8 and pfet_01v8 with ngspice.")
    parser.add_argument("outdir", help="directory for the CSV tables and summary.txt")
    parser.add_argument("--lengths", nargs="+", default=None,
                        help="channel lengths in um (default: "
                        + " ".join(f"{l_um:g}" for l_um in LENGTHS_UM) + ")")
    parser.add_argument("--corners", nargs="+", default=None,
                        help="corner names (default: all five)")
    args = parser.parse_args(argv)
    try:
        lengths = parse_list(args.lengths, float, "lengths") if args.lengths else LENGTHS_UM
        corners = parse_list(args.corners, str, "corners") if args.corners else tuple(CORNERS)
        text = build(args.outdir, lengths, corners)
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
