#!/usr/bin/env python3
import functools
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np

from mbasp import MeasureError
from mbasp.edges import crossings, first_in_periods, launches
from mbasp.metrics import period_on_line
from mbasp.waves import read_wrdata

PERIOD_NS = 100.0
SETTLE = 6
MEASURED = 3
UNTRIMMED = 16
# segment 3 is not a level here, signoff's netlist holds its extracted cell as in the macro benches
LEVELS = ["mbasp_core", "mbasp_seg2", "mbasp_seg1", "mbasp_seg0", "mbasp_loop", "mbasp_reset", "mbasp_out"]


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(temp=None):
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text += f".temp {temp}\n"
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return text + f".include {os.environ['SIGNOFF_NETLIST']}\n.include {stdcells}\n"


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{path}: ngspice exited {result.returncode}, see {log}")
    for line in result.stdout.splitlines():
        if "error" in line.lower() and "measure" not in line.lower():
            raise MeasureError(f"{path}: {line.strip()}, see {log}")
    return result.stdout


def trim_sources(code, vdd):
    return "\n".join(f"vt{bit} t{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5))


# the search asks for the same code twice at its last step
@functools.cache
def row_time_ns(folder, code, temp, vdd):
    """sixteen fine cells from the segment 3 mux output, the reference row's own delay"""
    deck = f"""mbasp fine row at trim code {code}
{header(temp)}.include {ROOT}/spice/mbasp_seg1.sp
vdd vdd 0 {vdd}
iref vdd iref 10u
{trim_sources(code, vdd)}
xtrim vdd 0 iref t0 t1 t2 t3 t4 vfine vpreset icp mbasp_trim
xicp icp icp 0 0 sg13_lv_nmos w=2u l=2u
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1n 100n)
xphi phi clk vdd 0 sg13g2_buf_4
xphib phib clk vdd 0 sg13g2_inv_8
xlaunch vdd 0 phib phib vfine start tap0 mbasp_cell
xgroup vdd 0 tap0 0 0 0 vdd 0 0 0 0 vdd vdd vdd phi group0 mbasp_mux4
xtop vdd 0 group0 0 0 0 vdd 0 0 0 0 vdd vdd vdd phi m3 mbasp_mux4
xseg1 vdd 0 m3 phib vfine row mbasp_seg1
.control
save v(m3) v(row)
tran 50p 16n
meas tran tm3 when v(m3)={vdd / 2} rise=1
meas tran trow when v(row)={vdd / 2} rise=1
let span = (trow - tm3) * 1e9
echo "row_ns = $&span"
.endc
.end
"""
    out = simulate(folder, f"row_{temp:g}_{code}", deck)
    for line in out.splitlines():
        if line.startswith("row_ns = "):
            return float(line.split("=")[1])
    raise MeasureError(f"row at code {code}, {temp} C: no row_ns printed")


def search(folder, temp, vdd, target):
    """binary search, most significant bit first, for the row time that gives a 100 ns period"""
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        if row_time_ns(folder, trial, temp, vdd) > target:
            code = trial
    if code < 31 and abs(row_time_ns(folder, code + 1, temp, vdd) - target) < abs(row_time_ns(folder, code, temp, vdd) - target):
        code += 1
    return code


def row_target_ns(folder, temp, vdd, period_ns, dead_ns):
    """row time for a 100 ns period, from the macro's period and dead time at the untrimmed code.

    In lock the period is the sixteen coarse cells, each locked to a row time times the coarse
    ratio of that corner, plus the dead time, so it scales with the row time past the dead time.
    """
    scale = (period_ns - dead_ns) / row_time_ns(folder, UNTRIMMED, temp, vdd)
    return (PERIOD_NS - dead_ns) / scale


def macro_period_ns(folder, code, vdd, temp=None):
    """the whole macro from its preset at this trim code, mean period and dead time after settling"""
    levels = "\n".join(f".include {ROOT}/spice/{level}.sp" for level in LEVELS)
    name = f"macro_{code}" if temp is None else f"macro_{temp:g}_{code}"
    # a supply ramp with uic, because the whole macro has no operating point at ss_cold
    deck = f"""mbasp whole macro at trim code {code}
{header(temp)}{levels}
.param code=128 trim={code} enable=0 supply0=0 tramp=5n rise=1 ten=340n
.include {ROOT}/benches/macro.sp
.control
save v(xdut.phi) v(xdut.start) v(xdut.end) v(sync)
stop when time > 341n
tran 100p 5u uic
set half = {vdd / 2}
.include {ROOT}/benches/sync_level.sp
repeat {SETTLE + MEASURED + 1}
.include {ROOT}/benches/next_period.sp
end
delete all
stop when v(xdut.phi) < {vdd / 2}
resume
delete all
rusage time
let phi = v(xdut.phi)
let start = v(xdut.start)
let end = v(xdut.end)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt phi start end
.endc
.end
"""
    simulate(folder, name, deck)
    waves = read_wrdata(folder / f"{name}.txt", need=["phi", "start", "end"])
    t = waves["time"]
    launch = launches(t, waves["phi"], vdd)
    periods = np.diff(launch) * 1e9
    if len(periods) < SETTLE + MEASURED:
        raise MeasureError(f"macro at code {code}: {len(periods)} periods, {SETTLE + MEASURED} needed")
    start = first_in_periods(crossings(t, waves["start"], vdd / 2), launch)
    end = first_in_periods(crossings(t, waves["end"], vdd / 2), launch)
    measured = slice(SETTLE, SETTLE + MEASURED)
    dead = periods[measured] - (end[measured] - start[measured]) * 1e9
    if not np.all(np.isfinite(dead)):
        raise MeasureError(f"macro at code {code}: a measured period has no start or end edge")
    return float(np.mean(periods[measured])), float(np.mean(dead))


def error_pct(period_ns):
    return (PERIOD_NS / period_ns - 1) * 100


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    spiceinit(folder)

    # untrimmed macro, then the search on the row with the macro's own period scale
    periods = {UNTRIMMED: macro_period_ns(folder, UNTRIMMED, vdd)}
    period_16, dead = periods[UNTRIMMED]
    found = search(folder, temp, vdd, row_target_ns(folder, temp, vdd, period_16, dead))

    # the coarse ratio moves with the bias at the slow corner, so a second search takes the
    # period as a line through the two macro runs in row time, and the better confirmed code stands
    if found != UNTRIMMED:
        periods[found] = macro_period_ns(folder, found, vdd)
        row_16 = row_time_ns(folder, UNTRIMMED, temp, vdd)
        row_found = row_time_ns(folder, found, temp, vdd)
        if row_found != row_16:
            slope = (periods[found][0] - period_16) / (row_found - row_16)
            second = search(folder, temp, vdd, row_16 + (PERIOD_NS - period_16) / slope)
            if second not in periods:
                periods[second] = macro_period_ns(folder, second, vdd)
            if abs(error_pct(periods[second][0])) < abs(error_pct(periods[found][0])):
                found = second

    # the code that a 27 C trim gives, scaled by the macro at 27 C
    if temp == 27:
        found_27 = found
    else:
        period_27, dead_27 = macro_period_ns(folder, UNTRIMMED, vdd, temp=27)
        found_27 = search(folder, 27, vdd, row_target_ns(folder, 27, vdd, period_27, dead_27))

    # the corner's period at the 27 C code is an estimate on the line through the corner's
    # macro runs in row time, unless one of them ran that code
    if found_27 in periods:
        period_27c = periods[found_27][0]
        estimated = 0
    else:
        known = sorted(periods)
        rows = [row_time_ns(folder, code, temp, vdd) for code in known]
        period_27c = period_on_line(row_time_ns(folder, found_27, temp, vdd), rows, [periods[code][0] for code in known], dead)
        estimated = 1

    print(f"trim_code = {found}")
    print(f"trim_code_27c = {found_27}")
    print(f"t_dead_ns = {dead:.4f}")
    print(f"period_ns = {periods[found][0]:.4f}")
    print(f"freq_error_pct = {error_pct(periods[found][0]):.4f}")
    print(f"untrimmed_error_pct = {error_pct(period_16):.4f}")
    print(f"drift_27c_pct = {error_pct(period_27c):.4f}")
    print(f"drift_27c_estimated = {estimated}")
    print(f"macro_runs = {len(periods) + (temp != 27)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
