#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np

from mbasp import MeasureError
from mbasp.edges import crossings, first_in_periods, launches
from mbasp.metrics import lock_periods, lsb
from mbasp.report import Report, number, run
from mbasp.waves import read_wrdata

LSB_PERIODS = 8


def read_reference(path):
    """e_zero_ns from the bench's bisection, the edge difference at zero net pump charge."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such reference file")
    found = re.findall(r"^\s*e_zero_ns\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines e_zero_ns = value, exactly one is needed")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: e_zero_ns is not a number: {found[0]}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path}: e_zero_ns is {value}")
    return value * 1e-9


def measure(path, reference, vdd):
    e_final = read_reference(reference)
    waves = read_wrdata(path, need=["en", "phi", "cal", "row"])
    t = waves["time"]

    # start-up from the first enable
    enable = crossings(t, waves["en"], vdd / 2)
    if len(enable) == 0:
        raise MeasureError(f"{path}: en never rises")
    enabled = enable[0]
    ends = crossings(t, waves["phi"], vdd / 2, rising=True)
    ends = ends[ends > enabled]
    if len(ends) == 0:
        raise MeasureError(f"{path}: no phi rise after en rises")

    # edge difference per period
    launch = launches(t, waves["phi"], vdd)
    launch = launch[launch > enabled]
    if len(launch) < 2:
        raise MeasureError(f"{path}: no complete period after en rises")
    cal = first_in_periods(crossings(t, waves["cal"], vdd / 2), launch)
    row = first_in_periods(crossings(t, waves["row"], vdd / 2), launch)
    errors = cal - row
    step = lsb(np.diff(launch)[-LSB_PERIODS:].mean())

    report = Report()
    report.figure("lock_periods", lock_periods(errors, e_final, step))
    report.figure("first_period_ns", (ends[0] - enabled) * 1e9)
    report.figure("e_final_ns", e_final * 1e9)
    for n, error in enumerate(errors, 1):
        report.table("period", n, "e_ns", number(error))
    return report


def main():
    parser = argparse.ArgumentParser(description="Start-up and lock time of the delay-locked loop.")
    parser.add_argument("--file", default="lock.txt", help="wrdata file of the lock bench")
    parser.add_argument("--ref", default="lock_ref.txt", help="file with the line e_zero_ns = value")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply in V, the threshold is half of it")
    args = parser.parse_args()
    run(lambda: measure(args.file, args.ref, args.vdd), "post_lock")


if __name__ == "__main__":
    main()
