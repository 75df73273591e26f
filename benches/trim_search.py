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
from mbasp.metrics import first_order_fit
from mbasp.waves import read_wrdata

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
# each new block estimate of the coarse ratio may move the code again, and each costs a segment 3 run
RATIO_RUNS = 3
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


# the search asks for the same code twice at its last step
@functools.cache
def row_time_ns(folder, code, temp, vdd):
    """sixteen fine cells from the segment 3 mux output, the reference row's own delay"""
    deck = f"""mbasp fine row at trim code {code}
{header(temp)}{includes("mbasp_seg1")}{bias(code, vdd)}{CLOCK.format(vdd=vdd)}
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
    return printed(simulate(folder, f"row_{temp:g}_{code}", deck), "row_ns", f"row at code {code}, {temp:g} C")


@functools.cache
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


@functools.cache
def seg3_ns(folder, code, temp, vdd):
    """launch to end of the sixteen extracted coarse cells at the locked vctrl of this code"""
    vctrl = locked_vctrl(folder, code, temp, vdd)
    deck = f"""mbasp segment 3 at the locked vctrl of trim code {code}
{header(temp)}vdd vdd 0 {vdd}
{CLOCK.format(vdd=vdd)}vctrl vctrl 0 {vctrl}
xlaunch vdd 0 phib phib vdd start tap0 mbasp_cell
xseg3 vdd 0 start tap0 phi phib vctrl vdd 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd end m3 mbasp_seg3
xwirem3 m3 0 cparasitic c=4f
xrep vdd 0 end 0 0 0 vdd 0 0 0 0 vdd vdd vdd phi rep mbasp_mux4
.control
save v(start) v(end)
stop when time > 10n
tran 50p 600n
delete all
stop when v(end) > {0.8 * vdd}
resume
let tstart = -1
let tend = -1
meas tran tstart when v(start)={vdd / 2} rise=1
meas tran tend when v(end)={vdd / 2} rise=1
if tend > tstart
  if tstart > 0
    let span = (tend - tstart) * 1e9
    echo "seg3_ns = $&span"
  end
end
.endc
.end
"""
    return printed(simulate(folder, f"seg3_{temp:g}_{code}", deck), "seg3_ns", f"segment 3 at code {code}, {temp:g} C")


@functools.cache
def dead_ns(folder, code, temp, vdd):
    """end of segment 3 to the next start, through the reset block with every phi and phib load of the core.

    The end edge comes from three schematic coarse cells behind a copy of the launch, so that the
    period is short, and the code register stays at 0 so that no select moves.
    """
    vctrl = locked_vctrl(folder, code, temp, vdd)
    deck = f"""mbasp dead time at the locked vctrl of trim code {code}
{header(temp)}{includes("mbasp_seg2", "mbasp_seg1", "mbasp_seg0", "mbasp_reset", "mbasp_out")}{bias(code, vdd)}
vctrl vctrl 0 {vctrl}
ven en 0 pwl(0 0 2n 0 2.1n {vdd})
vdlow dlow 0 0
xseg3 vdd 0 start tap0 phi phib vctrl c0 c1 c2 c3 cb0 cb1 cb2 cb3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 end3 m3 mbasp_seg3
xseg2 vdd 0 m3 phi phib vctrl b0 b1 b2 b3 bb0 bb1 bb2 bb3 cal m2 mbasp_seg2
xseg1 vdd 0 m3 phib vfine row mbasp_seg1
xpfd vdd 0 row cal phi up upb dn dnb mbasp_pfd
xseg0 vdd 0 m2 phi phib vfine a0 a1 a2 a3 ab0 ab1 ab2 ab3 m0 mbasp_seg0
xreset vdd 0 en end row cal m0 phi phib vctrl enb start tap0 mbasp_reset
xout vdd 0 en enb phi phib m0 dlow dlow dlow dlow dlow dlow dlow dlow
+ a0 a1 a2 a3 ab0 ab1 ab2 ab3 b0 b1 b2 b3 bb0 bb1 bb2 bb3
+ c0 c1 c2 c3 cb0 cb1 cb2 cb3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 pwm sync mbasp_out
xwirevctrl vctrl 0 cparasitic c=20f
xwirevfine vfine 0 cparasitic c=30f
xwirem3 m3 0 cparasitic c=4f
xpwmload pwm_load pwm vdd 0 sg13g2_inv_1
xsyncload sync_load sync vdd 0 sg13g2_inv_1
xearly vdd 0 phib phib vdd early early_tap mbasp_cell
xlast0 vdd 0 early phib vctrl last1 last1_tap mbasp_cell_x4
xlast1 vdd 0 last1 phib vctrl last2 last2_tap mbasp_cell_x4
xlast2 vdd 0 last2 phib vctrl end end_tap mbasp_cell_x4
.control
save v(start) v(end) v(row) v(cal) v(m0) v(xreset.endrep)
stop when time > 4n
tran 50p 300n
delete all
stop when v(end) > {0.8 * vdd}
resume
delete all
stop when v(start) < {0.2 * vdd}
resume
delete all
stop when v(start) > {0.8 * vdd}
resume
let tend = -1
let tstart = -1
let trow = -1
let tcal = -1
let tm0 = -1
let trep = -1
meas tran tend when v(end)={vdd / 2} rise=1
meas tran tstart when v(start)={vdd / 2} rise=2
meas tran trow when v(row)={vdd / 2} rise=1
meas tran tcal when v(cal)={vdd / 2} rise=1
meas tran tm0 when v(m0)={vdd / 2} rise=1
meas tran trep when v(xreset.endrep)={vdd / 2} rise=1
echo "edges_ns = $&tend $&tstart $&trow $&tcal $&tm0 $&trep"
.endc
.end
"""
    out = simulate(folder, f"dead_{temp:g}_{code}", deck)
    what = f"dead time at code {code}, {temp:g} C, see dead_{temp:g}_{code}.log"
    line = [line for line in out.splitlines() if line.startswith("edges_ns = ")]
    if not line:
        raise MeasureError(f"{what}: no edges printed")
    end, start, row, cal, m0, replica = (float(value) for value in line[0].split("=")[1].split())
    if min(end, start, row, cal, m0, replica) <= 0:
        raise MeasureError(f"{what}: an edge is missing")
    # in lock the replica end is the last edge into the reset's and, as the plan asks
    if replica <= max(row, cal, m0):
        raise MeasureError(f"{what}: row, cal or m0 came after the replica end")
    if start <= end:
        raise MeasureError(f"{what}: the second start is not after the end")
    return (start - end) * 1e9


class Blocks:
    """the locked period at a temperature from block decks, T = 16 coarse cells + dead time"""

    def __init__(self, folder, temp, vdd):
        self.folder, self.temp, self.vdd = folder, temp, vdd
        self.dead = dead_ns(folder, UNTRIMMED, temp, vdd)

    def row(self, code):
        return row_time_ns(self.folder, code, self.temp, self.vdd)

    def ratio(self, code):
        """segment 3 over the fine row at the same code, which moves with the bias"""
        return seg3_ns(self.folder, code, self.temp, self.vdd) / self.row(code)

    def period(self, code):
        return self.dead + self.row(code) * self.ratio(code)

    def search(self, ratio_code):
        """binary search, most significant bit first, for the row time that gives a 100 ns period"""
        target = (PERIOD_NS - self.dead) / self.ratio(ratio_code)
        code = 0
        for bit in reversed(range(5)):
            trial = code | (1 << bit)
            if self.row(trial) > target:
                code = trial
        if code < 31 and abs(self.row(code + 1) - target) < abs(self.row(code) - target):
            code += 1
        return code

    def trim(self):
        """search from the untrimmed ratio, again from each new code's own ratio while the code moves,
        and the measured code nearest 100 ns stands"""
        measured = [UNTRIMMED]
        code = self.search(UNTRIMMED)
        while code not in measured and len(measured) < RATIO_RUNS:
            measured.append(code)
            code = self.search(code)
        if code not in measured:
            raise MeasureError(f"{self.temp:g} C: the code still moved after {RATIO_RUNS} segment 3 runs ({measured}, then {code})")
        return min(measured, key=lambda code: abs(self.period(code) - PERIOD_NS))


def macro_period_ns(folder, code, vdd, vctrl):
    """the whole macro at this trim code, from vctrl held at the block estimate of its lock until en rises.

    Gives the settled period of the fit, the mean dead time of the measured periods, every period,
    vctrl at each measured launch and the fitted gain.
    """
    name = f"macro_{code}"
    # a supply ramp with uic, because the whole macro has no operating point at ss_cold. From
    # the pump's preset the period at tt still fell by 0.8 ns a period over the measured periods,
    # so the filter is held at the block estimate instead and opened before the first launch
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    spiceinit(folder)

    # search on blocks at the corner, then the code that a 27 C trim gives, on blocks at 27 C
    corner = Blocks(folder, temp, vdd)
    found = corner.trim()
    found_27 = found if temp == 27 else Blocks(folder, 27, vdd).trim()

    # the one macro run of the bench confirms the found code
    vctrl = locked_vctrl(folder, found, temp, vdd)
    period, dead, periods, held, gain = macro_period_ns(folder, found, vdd, vctrl)

    print(f"trim_code = {found}")
    print(f"trim_code_27c = {found_27}")
    print(f"period_ns = {period:.4f}")
    print(f"period_last_ns = {np.mean(periods[SETTLE:SETTLE + MEASURED]):.4f}")
    print(f"period_fit_gain = {gain:.4f}")
    print(f"t_dead_ns = {dead:.4f}")
    print(f"freq_error_pct = {error_pct(period):.4f}")
    print(f"period_est_ns = {corner.period(found):.4f}")
    print(f"t_dead_est_ns = {corner.dead:.4f}")
    print(f"vctrl_est_v = {vctrl:.5f}")
    print(f"untrimmed_error_est_pct = {error_pct(corner.period(UNTRIMMED)):.4f}")
    print(f"drift_27c_est_pct = {error_pct(corner.period(found_27)):.4f}")
    print("macro_runs = 1")
    print("macro periods, ns: " + " ".join(f"{value:.3f}" for value in periods))
    print("vctrl at their launches, V: " + " ".join(f"{value:.5f}" for value in held))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
