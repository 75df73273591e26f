#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from mbasp import MeasureError

PERIOD_LINE = re.compile(r"^period (\d+) e_ns (\S+) vctrl_v (\S+)$")


def periods(post_log):
    rows = [PERIOD_LINE.match(line) for line in Path(post_log).read_text().splitlines()]
    rows = [(int(m[1]), float(m[2]), float(m[3])) for m in rows if m]
    if not rows:
        raise MeasureError(f"{post_log}: no period lines")
    return rows


def figure(post_log, name):
    for line in Path(post_log).read_text().splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise MeasureError(f"{post_log}: no {name}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="lock bench run folders, named by their corner")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for run in map(Path, args.runs):
        rows = periods(run / "post.log")
        e_final = figure(run / "post.log", "e_final_ns")
        lsb_ns = e_final / figure(run / "post.log", "e_final_lsb")
        n = [row[0] for row in rows]
        top.plot(n, [row[2] for row in rows], "o-", ms=3, label=run.name)
        bottom.plot(n, [(row[1] - e_final) / lsb_ns for row in rows], "o-", ms=3, label=run.name)

    top.set_ylabel("vctrl before phi (V)")
    top.legend()
    bottom.axhspan(-0.1, 0.1, color="0.85")
    bottom.set_xlabel("period after en rises")
    bottom.set_ylabel("t_cal - t_row - e_final (LSB)")
    fig.tight_layout()
    fig.savefig(args.out)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
