#!/usr/bin/env python3
import argparse
import collections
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
# maximum step in ps, reltol, trtol (7 is ngspice's default) and the KLU solver in place of Sparse
Case = collections.namedtuple("Case", "step reltol trtol klu", defaults=(7, False))
# the first is the reference, the longest runs go first
CASES = (Case(25, 1e-3), Case(25, 1e-3, 1), Case(50, 1e-4), Case(50, 1e-3), Case(50, 1e-3, klu=True),
         Case(50, 1e-3, 1), Case(100, 1e-3), Case(200, 1e-3), Case(100, 1e-3, 1), Case(200, 1e-3, 1))
REFERENCE = CASES[0]
LISTED = (0, 3, 4, 15, 16, 63, 64, 127, 128, 191, 192, 255)
SETTLE = 2
FLOOR = 8
FLOOR_CODE = 128
# a first screen runs fewer codes and a shorter floor block, and keeps its results apart
SCREEN_LISTED = (0, 3, 16, 64, 128, 255)
SCREEN_FLOOR = 2
BOUND_LSB = 0.02
PINS = [f"d{bit}" for bit in range(8)]
RESULTS = ROOT / "build" / "step_study"


def case_name(case):
    name = f"step{case.step}p_reltol{case.reltol:.0e}"
    if case.trtol != 7:
        name += f"_trtol{case.trtol:g}"
    if case.klu:
        name += "_klu"
    return name


def parse_case(text):
    """STEP_PS:RELTOL, then optionally :TRTOL and :klu."""
    fields = text.split(":")
    case = Case(int(fields[0]), float(fields[1]))
    for field in fields[2:]:
        case = case._replace(klu=True) if field == "klu" else case._replace(trtol=float(field))
    return case


def sequence(listed, floor):
    """Codes set period by period, each used two periods later, so the last two entries only close the run.

    The deck starts at code 128, which covers the settling periods.
    """
    return [FLOOR_CODE] * floor + [code for code in listed if code != FLOOR_CODE] + [listed[-1]] * 2


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(template, params, case=None, codes=()):
    """signoff's header and netlist at this corner, then the bench deck with its paths filled in."""
    text = (ROOT / "benches" / template).read_text()
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    text = text.replace("$SEQUENCE", " ".join(str(code) for code in codes))
    # segment 3 comes extracted in signoff's netlist, as in the product benches
    text = "\n".join(line for line in text.split("\n") if not line.endswith("/spice/mbasp_seg3.sp"))
    title, body = text.split("\n", 1)
    head = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    head += f".include {os.environ['SIGNOFF_NETLIST']}\n"
    # a later .option overrides the header's reltol
    if case is not None:
        head += f".option reltol={case.reltol:g} trtol={case.trtol:g}\n"
        if case.klu:
            head += ".option klu\n"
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


def measure(path, vdd, listed, floor_count):
    waves = read_wrdata(path, need=["en", "pwm", "phi", "cal", "row", "vctrl", *PINS])
    t = waves["time"]
    enable = crossings(t, waves["en"], vdd / 2)
    if len(enable) == 0:
        raise MeasureError(f"{path}: en never rises")
    launch = launches(t, waves["phi"], vdd)
    launch = launch[launch > enable[-1]]
    count = len(launch) - 1
    if count < SETTLE + floor_count + len(listed) - 1:
        raise MeasureError(f"{path}: {max(count, 0)} complete periods, too few")
    pulse = pulses(t, waves["pwm"], launch, vdd)
    code = [None] * SETTLE + codes(t, [waves[pin] for pin in PINS], waves["phi"], launch[SETTLE:-1], vdd)
    cal = first_in_periods(crossings(t, waves["cal"], vdd / 2), launch)
    row = first_in_periods(crossings(t, waves["row"], vdd / 2), launch)
    step = lsb(np.diff(launch)[SETTLE:].mean())

    measured = range(SETTLE, count)
    floor = range(SETTLE, SETTLE + floor_count)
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
    for each in listed:
        found = [pulse[n].width for n in measured if code[n] == each]
        if not found:
            raise MeasureError(f"{path}: no period of code {each}")
        mean_width[each] = float(np.mean(found))
    vctrl = np.interp(launch[SETTLE:], t, waves["vctrl"])
    return {
        "lsb_ps": step * 1e12,
        "period_ns": step * 256 * 1e9,
        "width_ns": {str(each): value * 1e9 for each, value in mean_width.items()},
        "pw_std_lsb": float(np.std(widths, ddof=1) / step),
        "pw_pp_lsb": pp_lsb(widths, step),
        "e_mean_ps": float(np.mean(errors) * 1e12),
        "e_std_ps": float(np.std(errors, ddof=1) * 1e12),
        "e_pp_ps": float(np.ptp(errors) * 1e12),
        "vctrl_pp_uv": float(np.ptp(vctrl) * 1e6),
    }


def run_case(folder, case, vlock, vdd, listed, floor):
    where = folder / case_name(case)
    text = deck("step_study.sp", {"vlock": f"{vlock:.6f}", "tstep": f"{case.step}p"}, case, sequence(listed, floor))
    _, cpu = simulate(where, text)
    result = measure(where / "step_study.txt", vdd, listed, floor)
    result.update(step_ps=case.step, reltol=case.reltol, trtol=case.trtol, klu=case.klu, cpu_s=cpu)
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
    cases = [Case(*case) for case in json.loads(os.environ.get("STEP_STUDY_CASES", "null")) or CASES]
    screen = os.environ.get("STEP_STUDY_SCREEN") == "1"
    listed, floor = (SCREEN_LISTED, SCREEN_FLOOR) if screen else (LISTED, FLOOR)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case: pool.submit(run_case, folder, case, vlock, vdd, listed, floor) for case in cases}
        results = {case_name(case): future.result() for case, future in futures.items()}
    # cases run earlier at the same held vctrl are kept, so that a corner can be run in parts
    path = results_path(corner, screen)
    kept = {}
    if path.is_file():
        earlier = json.loads(path.read_text())
        if earlier["vlock_v"] == vlock:
            kept = earlier["cases"]
    summary = {"corner": corner, "vlock_v": vlock, "vlock_given": bool(given), "search_cpu_s": search_cpu,
               "listed": list(listed), "floor": floor, "cases": {**kept, **results}}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1) + "\n")
    for name, result in results.items():
        for figure in ("cpu_s", "pw_std_lsb", "pw_pp_lsb", "e_std_ps", "e_pp_ps"):
            print(f"{name.replace('-', '')}_{figure} = {result[figure]:.6g}")


def results_path(corner, screen):
    return RESULTS / ("screen" if screen else "") / f"{corner}.json"


def order(result):
    return (result["reltol"], result["step_ps"], -result.get("trtol", 7), result.get("klu", False))


def setting(result):
    return (f"{result['step_ps']} | {result['reltol']:g} | {result.get('trtol', 7):g} | "
            f"{'klu' if result.get('klu') else 'sparse'}")


def compare(summary, against):
    """Largest width difference from the reference run of each case, with the code where it falls.

    raw is in the reference's LSB. own takes each width in its own run's LSB, the unit of every
    linearity and duty figure, so a step that scales all delays alike does not count in it.
    """
    reference = summary["cases"].get(case_name(against))
    rows = []
    for name, result in sorted(summary["cases"].items(), key=lambda item: order(item[1])):
        worst = {"raw": (None, None), "own": (None, None)}
        if reference is not None:
            for listed in summary.get("listed", LISTED):
                width, known = result["width_ns"][str(listed)], reference["width_ns"][str(listed)]
                diffs = {"raw": abs(width - known) / reference["lsb_ps"] * 1e3,
                         "own": abs(width / result["lsb_ps"] - known / reference["lsb_ps"]) * 1e3}
                for kind, diff in diffs.items():
                    if worst[kind][0] is None or diff > worst[kind][0]:
                        worst[kind] = (diff, listed)
        period = None if reference is None else (result["period_ns"] / reference["period_ns"] - 1) * 100
        rows.append((name, result, worst, period))
    return rows


def shown(value, form):
    return "-" if value is None else format(value, form)


def by_code(corners, screen, against):
    """Width of each code less the reference's, each in its own run's LSB."""
    listed = SCREEN_LISTED if screen else LISTED
    lines = ["| corner | step ps | reltol | trtol | solver | " + " | ".join(str(each) for each in listed) + " |",
             "| --- | --- | --- | --- | --- | " + " | ".join("---" for _ in listed) + " |"]
    for corner in corners:
        path = results_path(corner, screen)
        if not path.is_file():
            continue
        summary = json.loads(path.read_text())
        reference = summary["cases"].get(case_name(against))
        if reference is None:
            continue
        for result in sorted(summary["cases"].values(), key=order):
            diffs = [(result["width_ns"][str(each)] / result["lsb_ps"] - reference["width_ns"][str(each)]
                      / reference["lsb_ps"]) * 1e3 for each in listed]
            lines.append(f"| {corner} | {setting(result)} | " + " | ".join(f"{diff:+.3f}" for diff in diffs) + " |")
    return "\n".join(lines)


def table(corners, screen=False, against=REFERENCE):
    lines = ["| corner | step ps | reltol | trtol | solver | cpu min | pw std LSB | pw pp LSB | e std ps | e pp ps "
             "| e mean ps | period % | max dpw LSB | at code | max dpw own LSB | at code |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    adoptable = {"raw": {}, "own": {}}
    held = []
    for corner in corners:
        path = results_path(corner, screen)
        if not path.is_file():
            continue
        summary = json.loads(path.read_text())
        held.append(f"{corner} {summary['vlock_v']:.6f} V ({'given' if summary['vlock_given'] else 'searched'})")
        for name, result, worst, period in compare(summary, against):
            lines.append(f"| {corner} | {setting(result)} | {result['cpu_s'] / 60:.1f} | "
                         f"{result['pw_std_lsb']:.4f} | {result['pw_pp_lsb']:.4f} | {result['e_std_ps']:.2f} | "
                         f"{result['e_pp_ps']:.2f} | {result['e_mean_ps']:.1f} | {shown(period, '+.4f')} | "
                         f"{shown(worst['raw'][0], '.4f')} | {shown(worst['raw'][1], '')} | "
                         f"{shown(worst['own'][0], '.4f')} | {shown(worst['own'][1], '')} |")
            for kind in adoptable:
                if name != case_name(against) and worst[kind][0] is not None:
                    adoptable[kind].setdefault(name, {})[corner] = worst[kind][0] <= BOUND_LSB
    print("\n".join(lines))
    print("vctrl held at " + ", ".join(held))
    print()
    print(by_code(corners, screen, against))
    print()
    reference = f"{case_name(against)} run"
    for kind, settings in adoptable.items():
        within = [name for name, verdicts in settings.items() if all(verdicts.values()) and set(verdicts) == set(corners)]
        if within:
            print(f"within {BOUND_LSB} LSB ({kind}) of the {reference} at every code and corner: {', '.join(within)}")
        else:
            print(f"no setting is within {BOUND_LSB} LSB ({kind}) of the {reference} at every code and corner")


def main():
    parser = argparse.ArgumentParser(description="Simulator floor and time step with vctrl held.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--vlock", nargs="*", default=[], metavar="CORNER=V",
                        help="held vctrl of a corner, from the locked bench's vctrl_locked_v; searched where not given")
    parser.add_argument("--cases", nargs="*", default=None, metavar="STEP_PS:RELTOL[:TRTOL][:klu]",
                        help="cases to run, all of them by default")
    parser.add_argument("--screen", action="store_true",
                        help=f"codes {', '.join(map(str, SCREEN_LISTED))} and {SCREEN_FLOOR} floor periods only")
    parser.add_argument("--reference", type=parse_case, default=REFERENCE, metavar="STEP_PS:RELTOL[:TRTOL][:klu]",
                        help="the case that the table compares against")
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
                env["STEP_STUDY_CASES"] = json.dumps([parse_case(item) for item in args.cases])
            env["STEP_STUDY_SCREEN"] = "1" if args.screen else "0"
            # a folder of its own for each corner and set of cases, so that several commands may run at once
            label = "-".join(case_name(parse_case(item)) for item in args.cases) if args.cases else "all"
            out = RESULTS / ("screen" if args.screen else "") / corner / label
            command = ["signoff", "sim", "benches/step_study.toml", "step_study", "--corner", corner, "--out", str(out)]
            done = subprocess.run(command, cwd=ROOT, env=env)
            if done.returncode != 0:
                print(f"step_study: signoff sim at {corner} exited {done.returncode}", file=sys.stderr)
    table(args.corners, args.screen, args.reference)


if __name__ == "__main__":
    main()
