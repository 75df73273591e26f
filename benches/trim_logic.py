#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from mbasp import MeasureError

RTL = [ROOT / "rtl/mbasp_trim_search.sv"]
MODEL = ROOT / "model/mbasp_model.sv"
PARAMS = ROOT / "tests/cases/model_tt.params"
SEARCH_BENCH = ROOT / "tb/mbasp_trim_search_tb.sv"
RESET_BENCH = ROOT / "tb/mbasp_trim_search_reset_tb.sv"


def figure(text, name, what):
    """the one whole number that a bench prints as 'name = N'"""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{what}: {len(found)} lines of {name} where one is expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise MeasureError(f"{what}: {name} is '{found[0]}', not a count")
    return int(found[0])


def simulate(folder, name, top, sources, plusargs=()):
    """compile and run one bench in Icarus; an error line or a non-zero exit is a failed run"""
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{name}: {source} is missing")
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *map(str, sources)],
                              capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasureError(f"{name}: iverilog exited {compiled.returncode}, see {log}")
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr + ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError(f"{name}: vvp exited {ran.returncode}, see {log}")
    for line in (ran.stdout + ran.stderr).splitlines():
        if line.startswith(("ERROR", "FATAL")):
            raise MeasureError(f"{name}: {line.strip()}, see {log}")
    return ran.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not PARAMS.is_file():
        raise MeasureError(f"the model's parameters {PARAMS} are missing")

    out = simulate(folder, "trim_bench", "mbasp_trim_search_tb", [MODEL, *RTL, SEARCH_BENCH], [f"+params={PARAMS}"])
    failures = figure(out, "failures", "trim bench")
    out = simulate(folder, "trim_reset", "mbasp_trim_search_reset_tb", [*RTL, RESET_BENCH])
    unknown = figure(out, "unknown_outputs", "reset test")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim_logic: {error}", file=sys.stderr)
        sys.exit(1)
