#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np

from mbasp import MeasureError
from mbasp.edges import crossings, first_in_periods, launches
from mbasp.metrics import lock_by_fit, lsb
from mbasp.report import Report, number, run
from mbasp.waves import read_wrdata

LSB_PERIODS = 8


def measure(path, periods, vdd):
    waves = read_wrdata(path, need=["en", "phi", "cal", "row", "vctrl"])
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

    # edge difference and vctrl per period
    launch = launches(t, waves["phi"], vdd)
    launch = launch[launch > enabled]
    if len(launch) < 2:
        raise MeasureError(f"{path}: no complete period after en rises")
    cal = first_in_periods(crossings(t, waves["cal"], vdd / 2), launch)
    row = first_in_periods(crossings(t, waves["row"], vdd / 2), launch)
    errors = cal - row
    vctrl = np.interp(launch[1:], t, waves["vctrl"])
    step = lsb(np.diff(launch)[-LSB_PERIODS:].mean())
    locked, e_final, gain = lock_by_fit(errors, step, vctrl, vdd, minimum=periods)

    report = Report()
    report.figure("lock_periods", locked)
    report.figure("first_period_ns", (ends[0] - enabled) * 1e9)
    if np.isfinite(e_final):
        report.figure("e_final_ns", e_final * 1e9)
        report.figure("e_final_lsb", e_final / step)
    if np.isfinite(gain):
        report.figure("fit_gain", gain)
    report.figure("vctrl_final_v", vctrl[-1])
    for n, (error, level) in enumerate(zip(errors, vctrl), 1):
        report.table("period", n, "e_ns", number(error), "vctrl_v", f"{level:.6f}")
    return report


def main():
    parser = argparse.ArgumentParser(description="Start-up and lock time of the delay-locked loop.")
    parser.add_argument("--file", default="lock.txt", help="wrdata file of the lock bench")
    parser.add_argument("--periods", type=int, default=64, help="periods that the run must have after enable")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply in V, the threshold is half of it")
    args = parser.parse_args()
    if args.periods < LSB_PERIODS:
        parser.error(f"--periods must be at least {LSB_PERIODS}")
    run(lambda: measure(args.file, args.periods, args.vdd), "post_lock")


if __name__ == "__main__":
    main()
