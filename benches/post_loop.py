#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np

from mbasp import MeasureError
from mbasp.edges import crossings, first_in_periods, launches
from mbasp.metrics import loop_gain
from mbasp.report import Report, run
from mbasp.waves import read_wrdata

EVENTS = 3


def measure(path, vdd):
    waves = read_wrdata(path, need=["phi", "cal", "row"])
    t = waves["time"]
    launch = launches(t, waves["phi"], vdd)[: EVENTS + 1]
    if len(launch) < EVENTS + 1:
        raise MeasureError(f"{path}: {max(len(launch) - 1, 0)} complete periods, {EVENTS} are needed")
    cal = first_in_periods(crossings(t, waves["cal"], vdd / 2), launch)
    row = first_in_periods(crossings(t, waves["row"], vdd / 2), launch)
    for n in range(EVENTS):
        for name, edge in (("cal", cal[n]), ("row", row[n])):
            if np.isnan(edge):
                raise MeasureError(f"{path}: period {n + 1} has no rise of {name}")
    errors = cal - row

    report = Report()
    for n, error in enumerate(errors, 1):
        report.figure(f"e{n}_ps", error * 1e12)
    report.figure("gain_per_period", loop_gain(*errors))
    return report


def main():
    parser = argparse.ArgumentParser(description="Loop gain per period from the first three calibration events.")
    parser.add_argument("--file", default="loop.txt", help="wrdata file of the loop bench")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply in V, the threshold is half of it")
    args = parser.parse_args()
    run(lambda: measure(args.file, args.vdd), "post_loop")


if __name__ == "__main__":
    main()
