#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_flow.py  Stock OpenROAD flow on havel_capture and its figures
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
THREADS = 2
DESIGN = "sky130hd/havel_capture/base"


class FlowError(Exception):
    pass


def metric(work, name, key):
    path = work / "logs" / DESIGN / name
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from error
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{path}: no number under {key}")
    return value


# A signal net with two or more connections and no ROUTED wiring in the
# final DEF is unrouted.
def unrouted_nets(work):
    path = work / "results" / DESIGN / "6_final.def"
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from error

    section = re.search(r"^NETS (\d+) ;\n(.*?)^END NETS", text, re.M | re.S)
    if not section:
        raise FlowError(f"{path}: no NETS section")
    nets = re.split(r"^\s*- ", section[2], flags=re.M)[1:]
    if len(nets) != int(section[1]):
        raise FlowError(f"{path}: {len(nets)} nets read, {section[1]} declared")

    unrouted = 0
    for net in nets:
        header = net.split(" + ", 1)[0]
        connections = re.findall(r"\(\s*\S+\s+\S+\s*\)", header)
        if len(connections) >= 2 and "+ ROUTED" not in net:
            unrouted += 1
    return unrouted


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}",
               f"NUM_CORES={THREADS}"]
    log = WORK / "flow.log"
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError("flow failed, end of its log:\n" + "\n".join(tail))


def main():
    try:
        run_flow()

        setup = metric(WORK, "6_report.json", "finish__timing__setup__ws")
        hold = metric(WORK, "6_report.json", "finish__timing__hold__ws")
        drc = metric(WORK, "5_2_route.json", "detailedroute__route__drc_errors")
        antenna = metric(WORK, "5_2_route.json", "detailedroute__antenna__violating__nets")
        unrouted = unrouted_nets(WORK)
        cell_area = metric(WORK, "6_report.json", "finish__design__instance__area")
        die_area = metric(WORK, "6_report.json", "finish__design__die__area")
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print(f"routing DRC errors {drc}, antenna nets {antenna}, unrouted nets {unrouted}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {drc + antenna + unrouted}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"die_area_um2 = {die_area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
