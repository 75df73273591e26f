#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from mbasp import MeasureError

DESIGN = "mbasp_trim_search"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
# KLayout's minimal deck checks the kit's whole-chip density rules, which the chip's own fill
# meets and a 150 um block can't; every other rule of the deck counts
DENSITY_RULES = {"AFil.g/g1", "AFil.g2/g3", "GFil.g", "LBE.i", "TM1.c/d", "TM2.c/d"}
DENSITY_RULES |= {f"M{layer}.j/k" for layer in range(1, 6)} | {f"M{layer}Fil.h/k" for layer in range(1, 6)}
# OpenSTA's worst slack where no path is timed
NO_PATH = 1e29


def route_violations(path):
    """markers in a report of the detailed router's check, three lines each"""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("violation type: "):
            count += 1
        elif not (re.match(r"\s+srcs:", line) or re.match(r"\s+bbox = .* on Layer \S+$", line)):
            raise MeasureError(f"{path}, line {number}: '{line.strip()}' is no part of a marker")
    return count


def klayout_violations(path):
    """items of a KLayout report database, less the whole-chip density rules"""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"{path}: {error}") from error
    if database.tag != "report-database" or database.find("items") is None:
        raise MeasureError(f"{path}: no report database with items")
    count = 0
    for item in database.find("items").iter("item"):
        category = (item.findtext("category") or "").strip("'")
        if not category:
            raise MeasureError(f"{path}: an item has no category")
        if category not in DENSITY_RULES:
            count += 1
    return count


def read_figures(text):
    """slacks for each corner and the counts of the final check, from the lines of figures.tcl"""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] not in ("setup_slack", "hold_slack", "antenna_nets", "unrouted_nets"):
            continue
        key = (words[0], words[1])
        if key in values:
            raise MeasureError(f"{words[0]} at {words[1]} printed twice")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasureError(f"{words[0]} at {words[1]} is '{words[2]}'") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise MeasureError(f"{words[0]} at {words[1]} is {value}, so no path was timed")
        values[key] = value

    wanted = [(name, corner) for name in ("setup_slack", "hold_slack") for corner in CORNERS]
    wanted += [("antenna_nets", "all"), ("unrouted_nets", "all")]
    missing = [f"{name} at {corner}" for name, corner in wanted if (name, corner) not in values]
    if missing:
        raise MeasureError("no " + ", ".join(missing))
    return {
        "setup_slack_ns": min(values["setup_slack", corner] for corner in CORNERS),
        "hold_slack_ns": min(values["hold_slack", corner] for corner in CORNERS),
        "antenna_nets": int(values["antenna_nets", "all"]),
        "unrouted_nets": int(values["unrouted_nets", "all"]),
        **{f"{name}_{corner}_ns": values[name, corner] for name in ("setup_slack", "hold_slack") for corner in CORNERS},
    }


def run(command, folder, log, environment):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise MeasureError(f"{' '.join(map(str, command))} exited {done.returncode}, see {log}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise MeasureError(f"FLOW_HOME ('{flow_home}') holds no OpenROAD flow")

    # the flow's work area, fresh for every run
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # yosys's abc can hang under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
            f"WORK_HOME={work}", f"TRIM_SEARCH_ROOT={ROOT}", "NUM_CORES=1"]
    run(make + ["finish"], work, folder / "flow_make.log", environment)
    run(make + ["drc"], work, folder / "flow_drc.log", environment)

    platform = flow_home / "platforms" / PLATFORM / "lib"
    environment.update(
        RESULTS_DIR=str(results),
        REPORTS_DIR=str(reports),
        SLOW_LIB_FILES=str(platform / "sg13g2_stdcell_slow_1p08V_125C.lib"),
        FAST_LIB_FILES=str(platform / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
        TRIM_SEARCH_SDC=str(ROOT / "flow/constraint.sdc"),
    )
    run(["openroad", "-exit", "-no_init", str(ROOT / "flow/figures.tcl")], work, folder / "flow_figures.log", environment)

    figures = read_figures((folder / "flow_figures.log").read_text())
    route = route_violations(reports / "final_route_drc.rpt")
    klayout = klayout_violations(reports / "6_drc.lyrdb")
    violations = route + klayout + figures["antenna_nets"] + figures["unrouted_nets"]

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_drc_markers = {route}")
    print(f"klayout_drc_items = {klayout}")
    print(f"antenna_nets = {figures['antenna_nets']}")
    print(f"unrouted_nets = {figures['unrouted_nets']}")
    for name in ("setup_slack", "hold_slack"):
        for corner in CORNERS:
            print(f"{name}_{corner}_ns = {figures[f'{name}_{corner}_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
