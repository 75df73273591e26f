#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np

from mbasp import MeasureError
from mbasp.edges import codes, crossings, first_in_periods, launches, pulses
from mbasp.metrics import dnl, duty_error_pct, lsb, max_abs, mean_current_ua, pp_lsb
from mbasp.report import Report, number, run
from mbasp.waves import Waves, read_wrdata

LISTED = (0, 3, 4, 15, 16, 63, 64, 127, 128, 191, 192, 255)
STEPS = ((3, 4), (15, 16), (63, 64), (127, 128), (191, 192))
CARRIES = ((15, 16), (63, 64), (127, 128), (191, 192))
# steps that move segment 3's first level onto tap 0, each followed by a held period
ENTRIES = ((16, 15), (127, 3))
RIPPLE_CODE = 128
RIPPLE_PERIODS = 8
PINS = [f"d{bit}" for bit in range(8)]
# the settling criterion of benches/locked.sp, with its constants
SETTLE_GAIN = 0.3
SETTLE_LSB_PER_MV = 1.55
SETTLE_LEFTOVER_LSB = 0.02
QUIET_BEFORE_RISE = 2e-9
MARK_TOLERANCE = 0.2e-9


def settle_leftover_lsb(quiet):
    """Drift left over the ripple window after the last settling period, from vctrl at each period's end.
    The move is the mean of the last two once there are three readings, as the bench takes it."""
    if len(quiet) > 2:
        move_mv = (quiet[-1] - quiet[-3]) / 2 * 1e3
    else:
        move_mv = (quiet[-1] - quiet[-2]) * 1e3
    return abs(move_mv) * SETTLE_LSB_PER_MV * (1 - SETTLE_GAIN) / SETTLE_GAIN


def measure(path, vdd):
    waves = read_wrdata(path, need=["en", "pwm", "phi", *PINS, "i(vdd)", "start", "end", "vctrl", "ripple"])

    # the measured run starts at the last rise of en, the search's tries come before it
    enable = crossings(waves["time"], waves["en"], vdd / 2)
    if len(enable) == 0:
        raise MeasureError(f"{path}: en never rises")
    first = max(np.searchsorted(waves["time"], enable[-1]) - 1, 0)
    waves = Waves({name: wave[first:] for name, wave in waves.items()}, path)
    t = waves["time"]
    launch = launches(t, waves["phi"], vdd)
    count = len(launch) - 1

    # vctrl late in each evaluation, 2 ns before the phi rise, as the deck reads it
    rises = first_in_periods(crossings(t, waves["phi"], vdd / 2), launch)
    quiet = np.interp(rises - QUIET_BEFORE_RISE, t, waves["vctrl"])

    # the deck's marker rises at the phi rise that ends its last settling period
    marked = np.flatnonzero(waves["ripple"] > 0.5)
    if len(marked) == 0:
        raise MeasureError(f"{path}: the ripple marker never rises after en")
    mark = t[marked[0]]
    nearest = int(np.nanargmin(np.abs(rises - mark))) if np.any(np.isfinite(rises)) else 0
    if not abs(rises[nearest] - mark) <= MARK_TOLERANCE:
        raise MeasureError(f"{path}: the ripple marker at {mark * 1e9:.3f} ns is not at a rise of phi")
    settle = nearest + 1
    if settle < 2:
        raise MeasureError(f"{path}: the ripple marker leaves {settle} settling period, at least 2 are needed")
    if np.any(np.isnan(quiet[:settle])):
        raise MeasureError(f"{path}: a settling period has no rise of phi")
    if count < settle + RIPPLE_PERIODS:
        raise MeasureError(f"{path}: {max(count, 0)} complete periods, {settle} to settle and {RIPPLE_PERIODS} of ripple need more")
    pulse = pulses(t, waves["pwm"], launch, vdd)
    # codes of the settling periods are not sampled, their pins may still move
    code = [None] * settle + codes(t, [waves[pin] for pin in PINS], waves["phi"], launch[settle:-1], vdd)
    start = first_in_periods(crossings(t, waves["start"], vdd / 2), launch)
    end = first_in_periods(crossings(t, waves["end"], vdd / 2), launch)
    durations = np.diff(launch)

    # every measured period must be whole
    measured = range(settle, count)
    ripple = range(settle, settle + RIPPLE_PERIODS)
    later = range(settle + RIPPLE_PERIODS, count)
    for n in measured:
        if not pulse[n].good:
            raise MeasureError(f"period {n + 1}: {pulse[n].fault}")
        if np.isnan(start[n]) or np.isnan(end[n]):
            raise MeasureError(f"period {n + 1}: no rise of {'start' if np.isnan(start[n]) else 'end'}")
        if np.isnan(rises[n]):
            raise MeasureError(f"period {n + 1}: no rise of phi before the next launch")
    for n in ripple:
        if code[n] != RIPPLE_CODE:
            raise MeasureError(f"period {n + 1}: code {code[n]} in the ripple block, {RIPPLE_CODE} expected")
    for n in later:
        if code[n] not in LISTED:
            raise MeasureError(f"period {n + 1}: code {code[n]} is not one of {', '.join(map(str, LISTED))}")

    # period and lsb
    period = durations[settle:].mean()
    step = lsb(period)
    dead = np.mean([durations[n] - (end[n] - start[n]) for n in measured])

    # ripple and supply current at code 128
    ripple_widths = [pulse[n].width for n in ripple]
    ripple_pp = pp_lsb(ripple_widths, step)
    idd = mean_current_ua(t, waves["i(vdd)"], launch[ripple[0]], launch[ripple[-1] + 1])

    # first pulse after each step into tap 0, against the held period after it and the code before
    entered = {}
    for before, after in ENTRIES:
        found = [n for n in later if n + 1 < count and code[n - 1] == before and code[n] == after and code[n + 1] == after]
        if not found:
            raise MeasureError(f"no step from {before} to {after} followed by a held period")
        entered[(before, after)] = found[0]
    memory = {pair: (pulse[n].width - pulse[n + 1].width) / step for pair, n in entered.items()}
    first_step = {(before, after): (pulse[n].width - pulse[n - 1].width) / step - (after - before)
                  for (before, after), n in entered.items()}
    skipped = {m for n in entered.values() for m in (n, n + 1)}

    # mean width per code, away from the steps into tap 0
    width = {}
    for listed in LISTED:
        found = [pulse[n].width for n in later if code[n] == listed and n not in skipped]
        if not found and listed == RIPPLE_CODE:
            found = ripple_widths
        if not found:
            raise MeasureError(f"code {listed} has no period after the ripple block")
        width[listed] = np.mean(found)
    steps = {pair: dnl(width[pair[0]], width[pair[1]], step) for pair in STEPS}
    errors = [duty_error_pct(width[listed], period, listed) for listed in LISTED]

    leftover = settle_leftover_lsb(quiet[:settle])

    report = Report()
    for (low, high), value in steps.items():
        report.figure(f"dnl_{low}_{high}", value)
    report.figure("dnl_seg3_max_abs", max_abs([steps[pair] for pair in CARRIES]))
    for (before, after), value in memory.items():
        report.figure(f"first_less_held_{before}_{after}", value)
    for (before, after), value in first_step.items():
        report.figure(f"first_step_{before}_{after}", value)
    report.figure("duty_error_pct", max(errors))
    report.figure("pw_pp_lsb", ripple_pp)
    report.figure("idd_ua", idd)
    report.figure("period_ns", period * 1e9)
    report.figure("lsb_ps", step * 1e12)
    report.figure("t_dead_ns", dead * 1e9)
    report.figure("t_off_ns", width[0] * 1e9)
    report.figure("vctrl_drift_mv", (quiet[ripple[-1]] - quiet[ripple[0]]) * 1e3)
    report.figure("settle_periods", settle)
    report.figure("settle_leftover_lsb", leftover)
    for n in range(count):
        shown = "-" if code[n] is None else code[n]
        report.table("period", n + 1, "code", shown, "pw_ns", number(pulse[n].width), "t_ns", number(durations[n]),
                     "vctrl_mv", number(quiet[n], 1e3, 4))
    # an unsettled start is printed, not failed, so that the ripple row judges what it leaves
    if not leftover < SETTLE_LEFTOVER_LSB:
        report.note(f"the start did not settle within {settle} periods, {leftover:.4f} LSB of drift is left "
                    f"over the ripple window against {SETTLE_LEFTOVER_LSB}")
    return report


def main():
    parser = argparse.ArgumentParser(description="Linearity, ripple and supply current of the locked bench.")
    parser.add_argument("--file", default="locked.txt", help="wrdata file of the locked bench")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply in V, the threshold is half of it")
    args = parser.parse_args()
    run(lambda: measure(args.file, args.vdd), "post_locked")


if __name__ == "__main__":
    main()
