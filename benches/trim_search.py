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
from mbasp.edges import launches
from mbasp.waves import read_wrdata

PERIOD_NS = 100.0
DEAD_NS = 1.2
SETTLE = 6
MEASURED = 3
STDCELLS = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["mbasp_core", "mbasp_seg3", "mbasp_seg2", "mbasp_seg1", "mbasp_seg0", "mbasp_loop", "mbasp_reset", "mbasp_out"]


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(temp=None):
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text += f".temp {temp}\n"
    return text + f".include {os.environ['SIGNOFF_NETLIST']}\n.include {STDCELLS}\n"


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


def search(folder, temp, vdd):
    """binary search, most significant bit first, for the row that gives a 100 ns period"""
    target = (PERIOD_NS - DEAD_NS) / 16
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        if row_time_ns(folder, trial, temp, vdd) > target:
            code = trial
    if code < 31 and abs(row_time_ns(folder, code + 1, temp, vdd) - target) < abs(row_time_ns(folder, code, temp, vdd) - target):
        code += 1
    return code


def macro_period_ns(folder, code, vdd):
    """the whole macro from its preset at this trim code, mean period after settling"""
    levels = "\n".join(f".include {ROOT}/spice/{level}.sp" for level in LEVELS)
    deck = f"""mbasp whole macro at trim code {code}
{header()}{levels}
.param code=128 trim={code} enable=0 supply0=1 tramp=1n
.include {ROOT}/benches/macro.sp
.control
save v(xdut.phi) v(sync)
stop when time > 2n
tran 100p 3u
alter ven dc = {vdd}
set rising = 1
repeat {SETTLE + MEASURED + 1}
  delete all
  if $rising = 1
    stop when v(sync) > {vdd / 2}
    set rising = 0
  else
    stop when v(sync) < {vdd / 2}
    set rising = 1
  end
  resume
end
delete all
stop when v(xdut.phi) < {vdd / 2}
resume
delete all
let phi = v(xdut.phi)
set wr_singlescale
set wr_vecnames
wrdata macro_{code}.txt phi
.endc
.end
"""
    simulate(folder, f"macro_{code}", deck)
    waves = read_wrdata(folder / f"macro_{code}.txt", need=["phi"])
    launch = launches(waves["time"], waves["phi"], vdd)
    periods = np.diff(launch) * 1e9
    if len(periods) < SETTLE + MEASURED:
        raise MeasureError(f"macro at code {code}: {len(periods)} periods, {SETTLE + MEASURED} needed")
    return float(np.mean(periods[SETTLE:SETTLE + MEASURED]))


def error_pct(period_ns):
    return (PERIOD_NS / period_ns - 1) * 100


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    spiceinit(folder)

    found = search(folder, temp, vdd)
    found_27 = found if temp == 27 else search(folder, 27, vdd)
    periods = {code: macro_period_ns(folder, code, vdd) for code in {found, 16, found_27}}

    print(f"trim_code = {found}")
    print(f"trim_code_27c = {found_27}")
    print(f"period_ns = {periods[found]:.4f}")
    print(f"freq_error_pct = {error_pct(periods[found]):.4f}")
    print(f"untrimmed_error_pct = {error_pct(periods[16]):.4f}")
    print(f"drift_27c_pct = {error_pct(periods[found_27]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
