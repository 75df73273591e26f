#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

from mbasp import MeasureError
from mbasp.edges import crossings, first_in_periods, launches
from mbasp.metrics import first_order_fit
from mbasp.model import run_model
from mbasp.waves import read_wrdata
# model_params imports this file, so its names are taken at call time
import model_params
import trim_logic

PERIOD_NS = 100.0
SETTLE = 6
MEASURED = 3
# the period is still moving by 0.3 to 0.4 ns a period at the end of the run, so the figure is the
# settled value of a first-order fit over every whole period after en rises, as lock is judged
FIT_FROM = 2
MIN_FIT_GAIN = 0.05
UNTRIMMED = 16
# the macro idles with en low until the trim dac's bias is up; shorten it once the dac starts faster
EN_RISE_NS = 340
# the search counts 50 MHz tester cycles over 256 sync periods, 1280 at 100 ns
TESTER_NS = 20.0
WINDOW_PERIODS = 256
TARGET = round(WINDOW_PERIODS * PERIOD_NS / TESTER_NS)
SEARCH = [ROOT / "model/mbasp_model.sv", ROOT / "rtl/mbasp_trim_search.sv", ROOT / "tb/mbasp_trim_search_corner_tb.sv"]
# bisection on vctrl from 0.25 V to vdd - 0.25 V, to about 0.05 mV
LOCK_STEPS = 14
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


def includes(*levels):
    return "".join(f".include {ROOT}/spice/{level}.sp\n" for level in levels)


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


def printed(out, name, what):
    """the value of the first 'name = value' line, which a deck prints only once its measures hold"""
    for line in out.splitlines():
        if line.startswith(f"{name} = "):
            value = float(line.split("=")[1])
            if not np.isfinite(value):
                raise MeasureError(f"{what}: {name} is {value}")
            return value
    raise MeasureError(f"{what}: no {name} printed")


def trim_sources(code, vdd):
    return "\n".join(f"vt{bit} t{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5))


def bias(code, vdd):
    return f"""vdd vdd 0 {vdd}
iref vdd iref 10u
{trim_sources(code, vdd)}
xtrim vdd 0 iref t0 t1 t2 t3 t4 vfine vpreset icp mbasp_trim
xicp icp icp 0 0 sg13_lv_nmos w=2u l=2u
"""


# precharge once at 2 ns, as the reset block's drivers do
CLOCK = """vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1n 1u)
xphi phi clk vdd 0 sg13g2_buf_4
xphib phib clk vdd 0 sg13g2_inv_8
"""


def locked_vctrl(folder, code, temp, vdd):
    """vctrl at which four segment 2 cells take the row's time from the same m3 edge, as the loop locks"""
    high = 0.8 * vdd
    deck = f"""mbasp locked vctrl at trim code {code}
{header(temp)}{includes("mbasp_seg2", "mbasp_seg1", "mbasp_seg0")}{bias(code, vdd)}{CLOCK.format(vdd=vdd)}
vctrl vctrl 0 {vdd / 2}
xlaunch vdd 0 phib phib vdd start tap0 mbasp_cell
xgroup vdd 0 tap0 0 0 0 vdd 0 0 0 0 vdd vdd vdd phi group0 mbasp_mux4
xtop vdd 0 group0 0 0 0 vdd 0 0 0 0 vdd vdd vdd phi m3 mbasp_mux4
xwirem3 m3 0 cparasitic c=4f
xseg2 vdd 0 m3 phi phib vctrl vdd 0 0 0 0 vdd vdd vdd cal m2 mbasp_seg2
xseg1 vdd 0 m3 phib vfine row mbasp_seg1
xpfd vdd 0 row cal phi up upb dn dnb mbasp_pfd
xseg0 vdd 0 m2 phi phib vfine vdd 0 0 0 0 vdd vdd vdd m0 mbasp_seg0
* row only after the precharge, so that one stop serves every try
browlate rowlate 0 v=v(row)*u(time-4n)
.control
save v(m3) v(row) v(cal) v(rowlate)
set lo = 0.25
set hi = {vdd - 0.25}
stop when v(rowlate) > {high}
repeat {LOCK_STEPS}
  let m = ($lo + $hi) / 2
  set mid = "$&m"
  alter vctrl $mid
  tran 50p 40n
  let trow = -1
  meas tran trow when v(row)={vdd / 2} rise=1
  if trow < 0
    echo "no row edge at vctrl $mid"
    quit
  end
  meas tran calatrow find v(cal) at=trow
  if calatrow < {vdd / 2}
    set lo = $mid
  else
    set hi = $mid
  end
end
let m = ($lo + $hi) / 2
echo "vctrl_v = $&m"
.endc
.end
"""
    what = f"locked vctrl at code {code}, {temp:g} C, see lock_{temp:g}_{code}.log"
    vctrl = printed(simulate(folder, f"lock_{temp:g}_{code}", deck), "vctrl_v", what)
    if not 0.251 < vctrl < vdd - 0.251:
        raise MeasureError(f"{what}: the bisection ran to the end of its range at {vctrl} V")
    return vctrl


def macro_period_ns(folder, code, vdd, vctrl):
    """the whole macro at this trim code, from vctrl held at the model's estimate of its lock until en rises.

    Gives the settled period of the fit, the mean dead time of the measured periods, every period,
    vctrl at each measured launch and the fitted gain.
    """
    name = f"macro_{code}"
    # a supply ramp with uic, because the whole macro has no operating point at ss_cold. From
    # the pump's preset the period at tt still fell by 0.8 ns a period over the measured periods,
    # so the filter is held at the model's estimate instead and opened before the first launch
    deck = f"""mbasp whole macro at trim code {code}
{header()}{includes(*LEVELS)}.param code=128 trim={code} enable=0 supply0=0 tramp=5n rise=1 ten={EN_RISE_NS}n
.include {ROOT}/benches/macro.sp
vhold hold 0 pwl(0 0 5n {vctrl})
rhold hold xdut.vctrl 1
.control
save v(xdut.phi) v(xdut.start) v(xdut.end) v(xdut.vctrl) v(sync)
stop when time > {EN_RISE_NS + 0.2}n
tran 100p 5u uic
alter rhold resistance = 1e12
delete all
stop when time > {EN_RISE_NS + 1}n
resume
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
let vctrl = v(xdut.vctrl)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt phi start end vctrl
.endc
.end
"""
    simulate(folder, name, deck)
    waves = read_wrdata(folder / f"{name}.txt", need=["phi", "start", "end", "vctrl"])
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
    held = np.interp(launch[measured], t, waves["vctrl"])
    settled, _, r = first_order_fit(periods[FIT_FROM - 1:])
    if not MIN_FIT_GAIN <= 1 - r <= 2 - MIN_FIT_GAIN:
        raise MeasureError(f"macro at code {code}: the periods fit a gain of {1 - r:.3f} a period, too slow or too fast to settle on")
    return settled, float(np.mean(dead)), periods, held, 1 - r


def error_pct(period_ns):
    return (PERIOD_NS / period_ns - 1) * 100


def found_code(out, what):
    """the one trim code that the corner bench prints as 'trim_code = N'"""
    code = trim_logic.figure(out, "trim_code", what)
    if code > 31:
        raise MeasureError(f"{what}: trim code {code} is out of range")
    return code


def search(folder, params, name):
    """the trim search logic against the model with these parameters, for a 100 ns period"""
    plusargs = [f"+params={Path(params).resolve()}", f"+target={TARGET}"]
    out = trim_logic.simulate(folder, name, "mbasp_trim_search_corner_tb", SEARCH, plusargs)
    return found_code(out, f"{name}, see {folder / name}.log")


def model_locked(folder, params, code):
    """the model's locked period and vctrl at this trim code"""
    return run_model(folder / f"model_trim_{code}", params, [128], trim=code)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    spiceinit(folder)

    # the search on the model at the corner, then on the model at 27 C for the drift
    params = model_params.block_params(folder / "model")
    found = search(folder, params, "search")
    found_27 = found if temp == 27 else search(folder, model_params.block_params(folder / "model_27c", temp=27), "search_27c")

    # the model at the corner, locked at the found code, the untrimmed code and the 27 C code
    estimates = folder / "estimates"
    trimmed = model_locked(estimates, params, found)
    untrimmed = model_locked(estimates, params, UNTRIMMED)
    drifted = model_locked(estimates, params, found_27)

    # the one macro run of the bench confirms the found code, from the model's lock at that code
    vctrl = trimmed.vctrl_v
    period, dead, periods, held, gain = macro_period_ns(folder, found, vdd, vctrl)

    # the figures named _est_ are the model's, the rest the macro's
    print(f"trim_code = {found}")
    print(f"trim_code_27c = {found_27}")
    print(f"period_ns = {period:.4f}")
    print(f"period_last_ns = {np.mean(periods[SETTLE:SETTLE + MEASURED]):.4f}")
    print(f"period_fit_gain = {gain:.4f}")
    print(f"t_dead_ns = {dead:.4f}")
    print(f"freq_error_pct = {error_pct(period):.4f}")
    print(f"period_est_ns = {trimmed.period_ns:.4f}")
    print(f"vctrl_est_v = {vctrl:.5f}")
    print(f"untrimmed_error_est_pct = {error_pct(untrimmed.period_ns):.4f}")
    print(f"drift_27c_est_pct = {error_pct(drifted.period_ns):.4f}")
    print("macro_runs = 1")
    print("macro periods, ns: " + " ".join(f"{value:.3f}" for value in periods))
    print("vctrl at their launches, V: " + " ".join(f"{value:.5f}" for value in held))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
