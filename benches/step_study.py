#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np

from mbasp import MeasureError
from mbasp.edges import codes, crossings, first_in_periods, launches, pulses
from mbasp.metrics import lsb, pp_lsb
from mbasp.waves import read_wrdata

CORNERS = ("tt", "ss_cold", "ff_hot")
# step in ps and reltol; the first is the reference, the longest runs go first
CASES = ((25, 1e-3), (50, 1e-4), (50, 1e-3), (100, 1e-3), (200, 1e-3))
REFERENCE = CASES[0]
LISTED = (0, 3, 4, 15, 16, 63, 64, 127, 128, 191, 192, 255)
SETTLE = 2
FLOOR = 8
FLOOR_CODE = 128
BOUND_LSB = 0.02
PINS = [f"d{bit}" for bit in range(8)]
RESULTS = ROOT / "build" / "step_study"


def case_name(case):
    step, reltol = case
    return f"step{step}p_reltol{reltol:.0e}"


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(template, params, reltol=None):
    """signoff's header and netlist at this corner, then the bench deck with its paths filled in."""
    text = (ROOT / "benches" / template).read_text()
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    # segment 3 comes extracted in signoff's netlist, as in the product benches
    text = "\n".join(line for line in text.split("\n") if not line.endswith("/spice/mbasp_seg3.sp"))
    title, body = text.split("\n", 1)
    head = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    head += f".include {os.environ['SIGNOFF_NETLIST']}\n"
    # a later .option overrides the header's reltol
    if reltol is not None:
        head += f".option reltol={reltol:g}\n"
    head += "".join(f".param {name}={value}\n" for name, value in params.items())
    return f"{title}\n{head}{body}"


def simulate(folder, text):
    """ngspice in batch on one deck, its stdout and its own cpu seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / "run.sp"
    path.write_text(text)
    log = folder / "run.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    stdout = log.read_text()
    if process.returncode != 0:
        raise MeasureError(f"{path}: ngspice exited {process.returncode}, see {log}")
    for line in stdout.splitlines():
        if "error" in line.lower() and "measure" not in line.lower():
            raise MeasureError(f"{path}: {line.strip()}, see {log}")
    return stdout, usage.ru_utime + usage.ru_stime


def search(folder):
    """vctrl_locked_v from the locked bench's own search at this corner."""
    out, cpu = simulate(folder / "search", deck("step_study_search.sp", {}))
    found = re.search(r"vctrl_locked_v = (\S+)", out)
    if not found:
        raise MeasureError(f"{folder / 'search'}: no vctrl_locked_v printed")
    return float(found.group(1)), cpu


def measure(path, vdd):
    waves = read_wrdata(path, need=["en", "pwm", "phi", "cal", "row", "vctrl", *PINS])
    t = waves["time"]
    enable = crossings(t, waves["en"], vdd / 2)
    if len(enable) == 0:
        raise MeasureError(f"{path}: en never rises")
    launch = launches(t, waves["phi"], vdd)
    launch = launch[launch > enable[-1]]
    count = len(launch) - 1
    if count < SETTLE + FLOOR + len(LISTED) - 1:
        raise MeasureError(f"{path}: {max(count, 0)} complete periods, too few")
    pulse = pulses(t, waves["pwm"], launch, vdd)
    code = [None] * SETTLE + codes(t, [waves[pin] for pin in PINS], waves["phi"], launch[SETTLE:-1], vdd)
    cal = first_in_periods(crossings(t, waves["cal"], vdd / 2), launch)
    row = first_in_periods(crossings(t, waves["row"], vdd / 2), launch)
    step = lsb(np.diff(launch)[SETTLE:].mean())

    measured = range(SETTLE, count)
    floor = range(SETTLE, SETTLE + FLOOR)
    for n in measured:
        if not pulse[n].good:
            raise MeasureError(f"{path}: period {n + 1}, {pulse[n].fault}")
    for n in floor:
        if code[n] != FLOOR_CODE:
            raise MeasureError(f"{path}: period {n + 1} has code {code[n]}, {FLOOR_CODE} expected")
        if np.isnan(cal[n]) or np.isnan(row[n]):
            raise MeasureError(f"{path}: period {n + 1} has no rise of cal or row")

    # floor at code 128
    widths = np.array([pulse[n].width for n in floor])
    errors = np.array([cal[n] - row[n] for n in floor])

    # the mean width of each listed code, 128 from the floor block
    mean_width = {}
    for listed in LISTED:
        found = [pulse[n].width for n in measured if code[n] == listed]
        if not found:
            raise MeasureError(f"{path}: no period of code {listed}")
        mean_width[listed] = float(np.mean(found))
    vctrl = np.interp(launch[SETTLE:], t, waves["vctrl"])
    return {
        "lsb_ps": step * 1e12,
        "period_ns": step * 256 * 1e9,
        "width_ns": {str(listed): value * 1e9 for listed, value in mean_width.items()},
        "pw_std_lsb": float(np.std(widths, ddof=1) / step),
        "pw_pp_lsb": pp_lsb(widths, step),
        "e_mean_ps": float(np.mean(errors) * 1e12),
        "e_std_ps": float(np.std(errors, ddof=1) * 1e12),
        "e_pp_ps": float(np.ptp(errors) * 1e12),
        "vctrl_pp_uv": float(np.ptp(vctrl) * 1e6),
    }


def run_case(folder, case, vlock, vdd):
    step, reltol = case
    where = folder / case_name(case)
    text = deck("step_study.sp", {"vlock": f"{vlock:.6f}", "tstep": f"{step}p"}, reltol)
    _, cpu = simulate(where, text)
    result = measure(where / "step_study.txt", vdd)
    result.update(step_ps=step, reltol=reltol, cpu_s=cpu)
    return result


def corner_run(jobs):
    """Inside signoff sim at one corner: every case, at most jobs at once."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    given = os.environ.get("STEP_STUDY_VLOCK")
    if given:
        vlock, search_cpu = float(given), 0.0
    else:
        vlock, search_cpu = search(folder)
    cases = [tuple(case) for case in json.loads(os.environ.get("STEP_STUDY_CASES", "null")) or CASES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case: pool.submit(run_case, folder, case, vlock, vdd) for case in cases}
        results = {case_name(case): future.result() for case, future in futures.items()}
    # cases run earlier at the same held vctrl are kept, so that a corner can be run in parts
    path = RESULTS / f"{corner}.json"
    kept = {}
    if path.is_file():
        earlier = json.loads(path.read_text())
        if earlier["vlock_v"] == vlock:
            kept = earlier["cases"]
    summary = {"corner": corner, "vlock_v": vlock, "vlock_given": bool(given), "search_cpu_s": search_cpu,
               "cases": {**kept, **results}}
    RESULTS.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1) + "\n")
    for name, result in results.items():
        for figure in ("cpu_s", "pw_std_lsb", "pw_pp_lsb", "e_std_ps", "e_pp_ps"):
            print(f"{name.replace('-', '')}_{figure} = {result[figure]:.6g}")


def compare(summary):
    """Largest width difference from the reference run of each case, with the code where it falls.

    raw is in the reference's LSB. own takes each width in its own run's LSB, the unit of every
    linearity and duty figure, so a step that scales all delays alike does not count in it.
    """
    reference = summary["cases"].get(case_name(REFERENCE))
    rows = []
    for _, result in sorted(summary["cases"].items(), key=lambda item: (item[1]["reltol"], item[1]["step_ps"])):
        worst = {"raw": (None, None), "own": (None, None)}
        if reference is not None:
            for listed in LISTED:
                width, known = result["width_ns"][str(listed)], reference["width_ns"][str(listed)]
                diffs = {"raw": abs(width - known) / reference["lsb_ps"] * 1e3,
                         "own": abs(width / result["lsb_ps"] - known / reference["lsb_ps"]) * 1e3}
                for kind, diff in diffs.items():
                    if worst[kind][0] is None or diff > worst[kind][0]:
                        worst[kind] = (diff, listed)
        period = None if reference is None else (result["period_ns"] / reference["period_ns"] - 1) * 100
        rows.append((result, worst, period))
    return rows


def shown(value, form):
    return "-" if value is None else format(value, form)


def by_code(corners):
    """Width of each code less the reference's, each in its own run's LSB."""
    lines = ["| corner | step ps | reltol | " + " | ".join(str(listed) for listed in LISTED) + " |",
             "| --- | --- | --- | " + " | ".join("---" for _ in LISTED) + " |"]
    for corner in corners:
        path = RESULTS / f"{corner}.json"
        if not path.is_file():
            continue
        summary = json.loads(path.read_text())
        reference = summary["cases"].get(case_name(REFERENCE))
        if reference is None:
            continue
        for result in sorted(summary["cases"].values(), key=lambda item: (item["reltol"], item["step_ps"])):
            diffs = [(result["width_ns"][str(listed)] / result["lsb_ps"] - reference["width_ns"][str(listed)]
                      / reference["lsb_ps"]) * 1e3 for listed in LISTED]
            lines.append(f"| {corner} | {result['step_ps']} | {result['reltol']:g} | "
                         + " | ".join(f"{diff:+.3f}" for diff in diffs) + " |")
    return "\n".join(lines)


def table(corners):
    lines = ["| corner | step ps | reltol | cpu min | pw std LSB | pw pp LSB | e std ps | e pp ps | e mean ps "
             "| period % | max dpw LSB | at code | max dpw own LSB | at code |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    adoptable = {"raw": {}, "own": {}}
    held = []
    for corner in corners:
        path = RESULTS / f"{corner}.json"
        if not path.is_file():
            continue
        summary = json.loads(path.read_text())
        held.append(f"{corner} {summary['vlock_v']:.6f} V ({'given' if summary['vlock_given'] else 'searched'})")
        for result, worst, period in compare(summary):
            lines.append(f"| {corner} | {result['step_ps']} | {result['reltol']:g} | {result['cpu_s'] / 60:.1f} | "
                         f"{result['pw_std_lsb']:.4f} | {result['pw_pp_lsb']:.4f} | {result['e_std_ps']:.2f} | "
                         f"{result['e_pp_ps']:.2f} | {result['e_mean_ps']:.1f} | {shown(period, '+.4f')} | "
                         f"{shown(worst['raw'][0], '.4f')} | {shown(worst['raw'][1], '')} | "
                         f"{shown(worst['own'][0], '.4f')} | {shown(worst['own'][1], '')} |")
            for kind in adoptable:
                if result["reltol"] == REFERENCE[1] and worst[kind][0] is not None:
                    adoptable[kind].setdefault(result["step_ps"], {})[corner] = worst[kind][0] <= BOUND_LSB
    print("\n".join(lines))
    print("vctrl held at " + ", ".join(held))
    print()
    print(by_code(corners))
    print()
    for kind, steps in adoptable.items():
        within = [step for step, verdicts in steps.items() if all(verdicts.values()) and set(verdicts) == set(corners)]
        if within:
            print(f"largest step within {BOUND_LSB} LSB ({kind}) of the {REFERENCE[0]} ps run at every code and corner "
                  f"run: {max(within)} ps")
        else:
            print(f"no step is within {BOUND_LSB} LSB ({kind}) of the {REFERENCE[0]} ps run at every code and corner run")


def main():
    parser = argparse.ArgumentParser(description="Simulator floor and time step with vctrl held.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--vlock", nargs="*", default=[], metavar="CORNER=V",
                        help="held vctrl of a corner, from the locked bench's vctrl_locked_v; searched where not given")
    parser.add_argument("--cases", nargs="*", default=None, metavar="STEP_PS:RELTOL",
                        help="cases to run, all of them by default")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--table", action="store_true", help="print the table of the stored results and run nothing")
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        try:
            corner_run(int(os.environ.get("STEP_STUDY_JOBS", "2")))
        except (MeasureError, OSError) as error:
            print(f"step_study: {error}", file=sys.stderr)
            sys.exit(1)
        return
    if not args.table:
        vlock = dict(item.split("=", 1) for item in args.vlock)
        for corner in args.corners:
            env = dict(os.environ, STEP_STUDY_JOBS=str(args.jobs))
            env.pop("STEP_STUDY_VLOCK", None)
            if corner in vlock:
                env["STEP_STUDY_VLOCK"] = vlock[corner]
            if args.cases:
                cases = [[int(item.split(":")[0]), float(item.split(":")[1])] for item in args.cases]
                env["STEP_STUDY_CASES"] = json.dumps(cases)
            # a folder of its own for each corner, so that corners may run at once from two commands
            command = ["signoff", "sim", "benches/step_study.toml", "step_study", "--corner", corner,
                       "--out", str(RESULTS / corner)]
            done = subprocess.run(command, cwd=ROOT, env=env)
            if done.returncode != 0:
                print(f"step_study: signoff sim at {corner} exited {done.returncode}", file=sys.stderr)
    table(args.corners)


if __name__ == "__main__":
    main()
