#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np

from mbasp import MeasureError
from mbasp.edges import codes, count_in_periods, crossings, high_intervals, launches, low_intervals, overlaps, pulses
from mbasp.metrics import duty_error_pct
from mbasp.report import Report, number, run
from mbasp.waves import read_wrdata

PINS = [f"d{bit}" for bit in range(8)]
FAILED_PCT = 100.0
DISABLED_HIGH_LIMIT = 1e-9


def measure(path, lock_after, vdd):
    waves = read_wrdata(path, need=["en", "pwm", "phi", "sync", *PINS])
    t = waves["time"]
    level = vdd / 2
    enable = crossings(t, waves["en"], level, rising=True)
    if len(enable) == 0:
        raise MeasureError(f"{path}: en never rises")
    disable = crossings(t, waves["en"], level, rising=False)
    launch = launches(t, waves["phi"], vdd)
    durations = np.diff(launch)
    pulse = pulses(t, waves["pwm"], launch, vdd)
    sync = np.sort(np.concatenate([crossings(t, waves["sync"], level, rising) for rising in (True, False)]))
    toggles = count_in_periods(sync, launch)

    # complete periods while enabled, counted from each enable
    enabled = []
    for rise in enable:
        falls = disable[disable > rise]
        fall = falls[0] if len(falls) else np.inf
        inside = [n for n in range(len(durations)) if launch[n] > rise and launch[n + 1] <= fall]
        enabled += [(n, k) for k, n in enumerate(inside, 1)]

    # codes of the judged periods only, the pins may move during the supply ramp
    judged_periods = [n for n, k in enabled if k > lock_after]
    code = dict(zip(judged_periods, codes(t, [waves[pin] for pin in PINS], waves["phi"], launch[judged_periods], vdd)))

    rows = Report()
    worst = 0.0
    judged = 0
    sync_errors = 0
    for n, k in enabled:
        if toggles[n] != 1:
            sync_errors += 1
        fields = ["period", n + 1, "after_enable", k, "code", code.get(n, "-"), "pw_ns", number(pulse[n].width),
                  "t_ns", number(durations[n]), "sync_toggles", toggles[n]]
        if k <= lock_after:
            rows.table(*fields, "not_judged")
            continue
        if code[n] is None:
            raise MeasureError(f"period {n + 1}: no phi rise before it to sample the code")
        judged += 1
        if pulse[n].good:
            error = float(duty_error_pct(pulse[n].width, durations[n], code[n]))
        else:
            error = FAILED_PCT
            fields += ["fault", pulse[n].fault.replace(" ", "_")]
        worst = max(worst, error)
        rows.table(*fields, "error_pct", f"{error:.4f}")
    if judged == 0:
        raise MeasureError(f"{path}: no complete period more than {lock_after} periods after an enable rise")

    # pwm high while disabled
    for start, end in overlaps(low_intervals(t, waves["en"], level), high_intervals(t, waves["pwm"], level)):
        if end - start > DISABLED_HIGH_LIMIT:
            worst = FAILED_PCT
        rows.table("pwm high while en low from", number(start), "ns to", number(end), "ns")

    report = Report()
    report.figure("duty_error_pct", worst)
    report.figure("sync_errors", sync_errors)
    report.figure("periods_judged", judged)
    report.lines += rows.lines
    return report


def main():
    parser = argparse.ArgumentParser(description="Duty error and sync of the cold start, code step and disable bench.")
    parser.add_argument("--file", default="function.txt", help="wrdata file of the function bench")
    parser.add_argument("--lock-after", type=int, default=80, help="periods after each enable rise that are not judged")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply in V, the threshold is half of it")
    args = parser.parse_args()
    if args.lock_after < 0:
        parser.error("--lock-after must not be negative")
    run(lambda: measure(args.file, args.lock_after, args.vdd), "post_function")


if __name__ == "__main__":
    main()
