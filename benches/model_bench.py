#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

from mbasp import MeasureError
from mbasp.edges import codes, crossings, first_in_periods, launches, pulses
from mbasp.model import run_model
from mbasp.waves import read_wrdata

# model_params first, since trim_search imports it and it takes names from trim_search
from model_params import block_params
import trim_search

CODES = (3, 4, 15, 16, 63, 64, 127, 128, 191, 192)
TRIM = 16
# en rises early, since the operating point already holds the bias that the macro's 340 ns idle
# waits for
EN_RISE_NS = 2
# the first period runs at code 0 from the cleared register, so it is the warm-up
WARMUP = 1
LEVELS = ["mbasp_seg2", "mbasp_seg1", "mbasp_seg0", "mbasp_reset", "mbasp_out"]
# a stop that never comes runs on to the end, so the run ends where twice the whole line would
RUN_NS = 2000


def pins(code, vdd):
    lines = []
    for bit in range(8):
        level = vdd * ((code >> bit) & 1)
        lines.append(f"vd{bit} d{bit}_src 0 {level}\nrd{bit} d{bit}_src d{bit}_in 1k\nxd{bit} d{bit} d{bit}_in vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def stepping(order, vdd, vctrl):
    """control lines that run through the warm-up and one period a code, the last one whole.

    Each code is set just after the sync edge that captured the last one. Once a short period's
    pulse has fallen, vctrl steps to the supply, so that segment 3 runs fast, and steps back for
    its last two cells.
    """
    half = vdd / 2
    lines = []
    # sync is cleared while en is low, so its first edge rises
    for n in range(WARMUP + len(order)):
        if n < WARMUP + len(order) - 1:
            lines += ["delete all", f"stop when v(pwm) > {half}", "resume"]
            lines += ["delete all", f"stop when v(pwm) < {half}", "resume"]
            lines += [
                "let tnow = time[length(time) - 1]",
                "let tstep = tnow + 100p",
                f"alter @vctrl[pwl] = [ 0 {vctrl} $&tnow {vctrl} $&tstep {vdd} ]",
                # the step back couples into the starving stacks, and with 9 ns to settle before
                # the launch it still made the first coarse cell 16 ps fast at tt
                "delete all", f"stop when v(xseg3.c14) > {half}", "resume",
                "let tnow = time[length(time) - 1]",
                "let tstep = tnow + 100p",
                f"alter @vctrl[pwl] = [ 0 {vdd} $&tnow {vdd} $&tstep {vctrl} ]",
            ]
        lines += ["delete all", f"stop when v(sync) {'>' if n % 2 == 0 else '<'} {half}", "resume"]
        if n + 1 < len(order):
            lines += [f"alter vd{bit} dc = {vdd * ((order[n + 1] >> bit) & 1)}" for bit in range(8)]
    lines += ["delete all", f"stop when v(phi) < {half}", "resume", "delete all"]
    return "\n".join(lines)


def reference_deck(vctrl, vdd, order):
    """the selected path of the macro with vctrl held, stepped through the codes in order"""
    half = vdd / 2
    taps = " ".join(f"v(xseg3.tap{n})" for n in range(1, 16))
    fine = " ".join(f"v(xseg2.tap{n}) v(xseg0.tap{n})" for n in range(1, 4))
    return f"""mbasp selected path at a held vctrl, trim code {TRIM}
{trim_search.header()}{trim_search.includes(*LEVELS)}{trim_search.bias(TRIM, vdd)}
* without a shunt on every node the operating point at ss_cold ended in nan on iref; 1 TOhm
* leaks 1 pA
.option rshunt=1e12
vctrl vctrl 0 pwl(0 {vctrl})
ven en_src 0 pwl(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS + 0.1}n {vdd})
ren en_src en_in 1k
xen en en_in vdd 0 sg13g2_buf_1
{pins(order[0], vdd)}

xseg3 vdd 0 start tap0 phi phib vctrl c0 c1 c2 c3 cb0 cb1 cb2 cb3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 end m3 mbasp_seg3
xseg2 vdd 0 m3 phi phib vctrl b0 b1 b2 b3 bb0 bb1 bb2 bb3 cal m2 mbasp_seg2
* segment 1 stays, because its cells firing beside segment 0 slow each segment 0 cell by about
* 20 ps at tt through vfine
xseg1 vdd 0 m3 phib vfine row mbasp_seg1
xpfd vdd 0 row cal phi up upb dn dnb mbasp_pfd
xseg0 vdd 0 m2 phi phib vfine a0 a1 a2 a3 ab0 ab1 ab2 ab3 m0 mbasp_seg0
xreset vdd 0 en end row cal m0 phi phib vctrl enb start tap0 mbasp_reset
xout vdd 0 en enb phi phib m0 d0 d1 d2 d3 d4 d5 d6 d7
+ a0 a1 a2 a3 ab0 ab1 ab2 ab3 b0 b1 b2 b3 bb0 bb1 bb2 bb3
+ c0 c1 c2 c3 cb0 cb1 cb2 cb3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 pwm sync mbasp_out
xwirevfine vfine 0 cparasitic c=30f
xwirem3 m3 0 cparasitic c=4f
xpwmload pwm_load pwm vdd 0 sg13g2_inv_1
xsyncload sync_load sync vdd 0 sg13g2_inv_1
xwirepwm pwm 0 cparasitic c=20f
xwiresync sync 0 cparasitic c=20f

.control
save v(en) v(phi) v(pwm) v(sync) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(start) v(tap0) {taps} v(m3) {fine} v(m2) v(m0) v(end) v(xseg3.c14)
stop when time > {EN_RISE_NS / 2}n
tran 50p {RUN_NS}n
{stepping(order, vdd, vctrl)}
rusage time
set wr_singlescale
set wr_vecnames
wrdata path.txt v(en) v(phi) v(pwm) v(sync) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(start) v(tap0) {taps} v(m3) {fine} v(m2) v(m0) v(end)
.endc
.end
"""


def rise_in(waves, name, launch, n, vdd):
    """first rise of a vector inside period n, nan where there is none"""
    return first_in_periods(crossings(waves["time"], waves[name], vdd / 2), launch)[n]


def selected(code):
    """the vectors of the tap that each level selects at this code"""
    coarse, middle, low = code >> 4, (code >> 2) & 3, code & 3
    return (
        "tap0" if coarse == 0 else f"xseg3.tap{coarse}",
        "m3" if middle == 0 else f"xseg2.tap{middle}",
        "m2" if low == 0 else f"xseg0.tap{low}",
    )


def path_widths(waves, order, vdd):
    """pulse width and edge times after the launch in each code's period, and the last period.

    The first WARMUP periods are left out and each later one must hold the next code of order.
    Gives the last period in ns and a dict of ns values for each code.
    """
    t = waves["time"]
    launch = launches(t, waves["phi"], vdd)
    needed = WARMUP + len(order) + 1
    if len(launch) < needed:
        raise MeasureError(f"{len(launch)} launches, {needed} needed")
    launch = launch[:needed]
    held = codes(t, [waves[f"d{bit}"] for bit in range(8)], waves["phi"], launch[:-1], vdd)
    found = pulses(t, waves["pwm"], launch, vdd)
    result = {}
    for n in range(WARMUP, needed - 1):
        code = order[n - WARMUP]
        if held[n] != code:
            raise MeasureError(f"period {n + 1} held code {held[n]} where {code} was set")
        if not found[n].good:
            raise MeasureError(f"period {n + 1} at code {code}: {found[n].fault}")
        coarse, middle, low = selected(code)
        edges = {"pw": found[n].width * 1e9}
        for key, name in [("start", "start"), ("tap", coarse), ("m3", "m3"), ("seg2", middle), ("m2", "m2"), ("seg0", low), ("m0", "m0")]:
            edges[key] = (rise_in(waves, name, launch, n, vdd) - launch[n]) * 1e9
        edges["rise"] = (found[n].rise - launch[n]) * 1e9
        edges["fall"] = edges["rise"] + edges["pw"]
        if not all(np.isfinite(value) for value in edges.values()):
            raise MeasureError(f"period {n + 1} at code {code}: an edge of the selected path is missing")
        result[code] = edges
    return (launch[-1] - launch[-2]) * 1e9, result


def errors_lsb(reference, model, lsb_ns):
    """model less transistors at each code of the reference, in the reference's lsb"""
    missing = [code for code in reference if code not in model]
    if missing:
        raise MeasureError(f"the model gave no pulse width at code {', '.join(map(str, missing))}")
    if not lsb_ns > 0:
        raise MeasureError(f"the reference lsb is {lsb_ns} ns")
    return {code: (model[code] - reference[code]) / lsb_ns for code in reference}


def worst(errors):
    """the error of largest magnitude, with its sign"""
    if not errors:
        raise MeasureError("no errors to judge")
    values = list(errors.values())
    if not all(np.isfinite(values)):
        raise MeasureError("an error is not finite")
    return max(values, key=abs)


def reference(folder, vdd, temp):
    """the selected path at the locked vctrl of the block decks, one period a listed code"""
    vctrl = trim_search.locked_vctrl(folder, TRIM, temp, vdd)
    trim_search.simulate(folder, "path", reference_deck(vctrl, vdd, CODES))
    # ngspice writes a failed operating point to stderr and runs on
    log = (folder / "path.log").read_text().lower()
    for failure in ("transient solution failed", "source stepping failed", "timestep too small"):
        if failure in log:
            raise MeasureError(f"the selected path: {failure}, see {folder / 'path.log'}")
    names = ["phi", "pwm", *[f"d{bit}" for bit in range(8)], "start", "tap0", "m3", "m2", "m0"]
    names += [f"xseg3.tap{n}" for n in range(1, 16)]
    names += [f"xseg{segment}.tap{n}" for segment in (2, 0) for n in range(1, 4)]
    waves = read_wrdata(folder / "path.txt", need=names)
    return (vctrl, *path_widths(waves, CODES, vdd))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    trim_search.spiceinit(folder)
    clock = time.process_time()

    vctrl, period, widths = reference(folder, vdd, temp)

    # the widths are compared at the reference's own vctrl, and the model's own lock is printed
    params = block_params(folder, TRIM)
    model = run_model(folder / "model", params, CODES, TRIM, held_vctrl=vctrl)
    locked = run_model(folder / "model_locked", params, [128], TRIM)
    lsb = period / 256
    errors = errors_lsb({code: edges["pw"] for code, edges in widths.items()}, model.pw_ns, lsb)
    cpu = os.times()
    cpu_s = cpu.children_user + cpu.children_system + time.process_time() - clock

    print(f"pw_error_max_lsb = {abs(worst(errors)):.4f}")
    for code in CODES:
        print(f"pw_error_{code}_lsb = {errors[code]:.4f}")
    print(f"period_ns = {period:.4f}")
    print(f"model_period_ns = {model.period_ns:.4f}")
    print(f"lsb_ps = {lsb * 1e3:.3f}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"model_vctrl_v = {locked.vctrl_v:.5f}")
    print(f"model_locked_period_ns = {locked.period_ns:.4f}")
    print(f"cpu_s = {cpu_s:.1f}")
    print("code, transistor and model pulse width, then the rise of start, the selected coarse tap, m3, the")
    print("selected segment 2 tap, m2, the selected segment 0 tap, m0 and pwm and the fall of pwm after the launch, ns:")
    for code, edges in widths.items():
        row = [edges[key] for key in ("start", "tap", "m3", "seg2", "m2", "seg0", "m0", "rise", "fall")]
        print(f"{code} {edges['pw']:.4f} {model.pw_ns[code]:.4f} " + " ".join(f"{value:.4f}" for value in row))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
