#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

from mbasp import MeasureError
# trim_search imports this file too, so its names are taken at call time
import trim_search

# secant on vctrl for cal at row, from two guesses, on the logarithm of their ratio from m3, which
# is near linear in vctrl where the skew itself is far from it
SECANT_GUESSES_V = (0.45, 0.53)
SECANT_STEPS = 2
# vctrl points about the lock where the starved cells are measured again, besides the secant's own
# tries; a trim code from 0 to 31 moves the lock by about -15 to +50 mV at tt
GRID_OFFSETS_V = (-0.03, 0.0, 0.06)
# grid points closer than this to one already taken are dropped
GRID_SPACING_V = 0.0005
# the core's step for the Monte Carlo samples; against 50 ps it moved the endpoint INL by 0.04 LSB
# at tt, but the fine row by about 1% and so the locked period
QUICK_STEP = "100p"
# cal less row at the found lock
LOCK_RESIDUAL_NS = 0.01
# fine rows at these trim codes fit the dac's (36 + code) / 52
ROW_CODES = (0, 31)
# skew of cal behind row at the three pump events
PUMP_SKEWS_PS = (-200, 0, 200)

FIGURE = re.compile(r"^(\w+) = (\S+)$")

# precharge once at 2 ns and launch at 3.1 ns, phi and phib driven and loaded as in the reset block
CLOCK = """vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1n 1u)
xphi phi clk vdd 0 sg13g2_buf_4
xphib phib clk vdd 0 sg13g2_inv_8
xwirephi phi 0 cparasitic c=40f
xwirephib phib 0 cparasitic c=60f
"""


def simulate(folder, name, deck):
    """one deck in ngspice; any error line of its control section voids it"""
    out = trim_search.simulate(folder, name, deck)
    log = (folder / f"{name}.log").read_text()
    for line in log.splitlines():
        if line.startswith("Error") or line.startswith("no row edge") or line.startswith("no cal edge"):
            raise MeasureError(f"{folder / name}.sp: {line.strip()}, see {name}.log")
    return out


def figures(out, what):
    """every 'name = value' line of a deck, each of which must be a finite number"""
    found = {}
    for line in out.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{what}: {line.strip()} is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{what}: {line.strip()}")
            found[match.group(1)] = value
    return found


def selects(prefix, chosen, vdd):
    """one-hot select and its complement as sources"""
    lines = []
    for k in range(4):
        lines.append(f"v{prefix}{k} {prefix}{k} 0 {vdd if k == chosen else 0}")
        lines.append(f"v{prefix}b{k} {prefix}b{k} 0 {0 if k == chosen else vdd}")
    return "\n".join(lines) + "\n"


def choose(prefix, chosen, vdd):
    """alter lines that move a one-hot select"""
    lines = []
    for k in range(4):
        lines.append(f"alter v{prefix}{k} dc = {vdd if k == chosen else 0}")
        lines.append(f"alter v{prefix}b{k} dc = {0 if k == chosen else vdd}")
    return "\n".join(lines) + "\n"


def pins(prefix):
    return " ".join(f"{prefix}{k}" for k in range(4)) + " " + " ".join(f"{prefix}b{k}" for k in range(4))


def rises(label, nodes, half, after="2.5n"):
    """the first rise of each node after the precharge, printed as label_node, and the launch"""
    lines = [f"let {label}_launch = -1", f"meas tran {label}_launch when v(phi)={half} fall=1 td={after}"]
    for name, node in nodes.items():
        lines.append(f"let {label}_{name} = -1")
        lines.append(f"meas tran {label}_{name} when v({node})={half} rise=1 td={after}")
    for name in ["launch", *nodes]:
        lines.append(f'echo "{label}_{name} = $&{label}_{name}"')
    return "\n".join(lines) + "\n"


def edge(found, label, name, what):
    value = found.get(f"{label}_{name}", -1)
    if value <= 0:
        raise MeasureError(f"{what}: no {name} edge in run {label}")
    return value


def after_launch(found, label, names, what):
    launch = edge(found, label, "launch", what)
    return {name: (edge(found, label, name, what) - launch) * 1e9 for name in names}


def skew_run(label, vdd, nodes):
    """one run at vctrl $try that sets e to the log of cal over row, both from m3, and prints the edges"""
    return f"""alter vctrl $try
echo "{label}_vctrl = $try"
delete all
stop when v(bothlate) > {0.8 * vdd}
tran 50p 200n
{rises(label, nodes, vdd / 2)}if {label}_row < 0
  echo "no row edge at vctrl $try"
  quit
end
if {label}_cal < 0
  echo "no cal edge at vctrl $try"
  quit
end
let e = ln(({label}_cal - {label}_m3) / ({label}_row - {label}_m3))
"""


def loop_deck(temp, vdd, trim, grid):
    """segments 2, 1 and 0 behind the launch and two muxes, with the detector and the reset's and
    and the output's clear on their edges; finds the locked vctrl, then measures each cell"""
    rows = {f"c{k}": f"xseg2.c{k}" for k in (1, 2, 3)}
    rows.update({f"tap{k}": f"xseg2.tap{k}" for k in (1, 2, 3)})
    rows.update({"m3": "m3", "cal": "cal", "m2": "m2", "row": "row", "m0": "m0", "tap0": "tap0cell"})
    rows.update({f"row{k}": f"xseg1.c{k}" for k in range(1, 16)})
    rows.update({f"fine{k}": f"xseg0.c{k}" for k in (1, 2, 3)})
    rows.update({f"finetap{k}": f"xseg0.tap{k}" for k in (1, 2, 3)})
    law = {"m3": "m3", "c1": "xseg2.c1", "c2": "xseg2.c2", "c3": "xseg2.c3", "cal": "cal", "row": "row", "tap0": "tap0cell"}
    half = vdd / 2
    # secant on the log of cal over row, near linear in vctrl where their skew is far from it
    control = [f"""set va = {SECANT_GUESSES_V[0]}
set try = $va
{skew_run("try0", vdd, law)}set ea = "$&e"
set vb = {SECANT_GUESSES_V[1]}
set try = $vb
{skew_run("try1", vdd, law)}set eb = "$&e"
"""]
    for step in range(SECANT_STEPS):
        control.append(f"""let vn = $vb - $eb * ($vb - $va) / ($eb - $ea)
set va = $vb
set ea = $eb
set vb = "$&vn"
set try = $vb
{skew_run(f"try{step + 2}", vdd, law)}set eb = "$&e"
""")
    control.append(f"""let vn = $vb - $eb * ($vb - $va) / ($eb - $ea)
set locked = "$&vn"
echo "vctrl_locked_v = $locked"
""")
    # each select of segments 2 and 0 at the lock, then segment 2 over the grid and the row over trim
    for chosen in range(4):
        control.append(f"""alter vctrl $locked
{choose("b", chosen, vdd)}{choose("a", chosen, vdd)}delete all
stop when v(donelate) > {0.8 * vdd}
tran 50p 80n
{rises(f"sel{chosen}", rows, half)}meas tran vpreset_v find v(vpreset) at=2n
echo "vpreset_v = $&vpreset_v"
""")
    control.append(choose("b", 0, vdd) + choose("a", 0, vdd))
    for point, offset in enumerate(grid):
        if offset == 0:
            continue
        # the runs off the lock also take the row at the other trim codes
        code = ROW_CODES[point % len(ROW_CODES)]
        control.append("\n".join(f"alter vt{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(5)) + f"""
let v = $locked + {offset}
alter vctrl $&v
echo "grid{point}_vctrl = $&v"
echo "grid{point}_trim = {code}"
delete all
stop when v(bothlate) > {0.8 * vdd}
tran 50p 200n
{rises(f"grid{point}", law, half)}""")
    return f"""mbasp segments 2, 1 and 0 at trim code {trim}
{trim_search.header(temp)}{trim_search.includes("mbasp_seg2", "mbasp_seg1", "mbasp_seg0")}{trim_search.bias(trim, vdd)}{CLOCK.format(vdd=vdd)}
vctrl vctrl 0 {vdd / 2}
{selects("b", 0, vdd)}{selects("a", 0, vdd)}
xlaunch vdd 0 phib phib vdd start tap0 mbasp_cell
xgroup vdd 0 tap0 0 0 0 vdd 0 0 0 0 vdd vdd vdd phi group0 mbasp_mux4
xtop vdd 0 group0 0 0 0 vdd 0 0 0 0 vdd vdd vdd phi m3 mbasp_mux4
xwirem3 m3 0 cparasitic c=4f
xseg2 vdd 0 m3 phi phib vctrl {pins("b")} cal m2 mbasp_seg2
xseg1 vdd 0 m3 phib vfine row mbasp_seg1
xpfd vdd 0 row cal phi up upb dn dnb mbasp_pfd
xseg0 vdd 0 m2 phi phib vfine {pins("a")} m0 mbasp_seg0
xready ready 0 row cal m0 vdd 0 sg13g2_and4_1
xclear clearb m0 0 vdd 0 sg13g2_nor2_1
* a tap 0 cell for its bias law, loaded by a mux input and a segment 3 tap wire
xtap0 vdd 0 phib phib vctrl tap0out tap0cell mbasp_tap0
xtap0mux vdd 0 tap0cell 0 0 0 vdd 0 0 0 0 vdd vdd vdd phi tap0group mbasp_mux4
xtap0wire tap0cell 0 cparasitic c=30f
* edges that count only after the precharge, so that one stop serves every run
bbothlate bothlate 0 v=min(v(row), v(cal))*u(time-4n)
bdonelate donelate 0 v=min(min(v(row), v(cal)), v(m0))*u(time-4n)
.control
save v(vdd) v(phi) v(vpreset) v(m3) v(cal) v(row) v(m2) v(m0) v(tap0cell) v(bothlate) v(donelate) {" ".join(f"v({node})" for node in rows.values() if "." in node)}
{"".join(control)}.endc
.end
"""


def seg3_deck(temp, vdd, trim):
    """the extracted segment 3 behind the launch and tap 0 cells, with segment 2 on m3 and the
    replica's first mux on the end, at each select with vctrl at the supply, which gives each tap and mux
    input against the others in a fifth of the time of the lock"""
    nodes = {"start": "start", "tap0": "tap0", "end": "end", "m3": "m3"}
    nodes.update({f"c{k}": f"xseg3.c{k}" for k in range(1, 16)})
    nodes.update({f"tap{k}": f"xseg3.tap{k}" for k in range(1, 16)})
    nodes.update({f"group{k}": f"xseg3.group{k}" for k in range(4)})
    half = vdd / 2
    control = []
    for chosen in range(4):
        control.append(f"""{choose("s", chosen, vdd)}{choose("u", chosen, vdd)}delete all
stop when v(endlate) > {0.8 * vdd}
tran 50p 800n
{rises(f"fast{chosen}", nodes, half)}""")
    return f"""mbasp segment 3 with vctrl at the supply, trim code {trim}
{trim_search.header(temp)}{trim_search.includes("mbasp_seg2")}vdd vdd 0 {vdd}
{CLOCK.format(vdd=vdd)}
vctrl vctrl 0 {vdd}
{selects("s", 0, vdd)}{selects("u", 0, vdd)}
xlaunch vdd 0 phib phib vdd start launchtap mbasp_cell
xtap0 vdd 0 phib phib vctrl tap0out tap0 mbasp_tap0
xseg3 vdd 0 start tap0 phi phib vctrl {pins("s")} {pins("u")} end m3 mbasp_seg3
xwirem3 m3 0 cparasitic c=4f
xseg2 vdd 0 m3 phi phib vctrl vdd 0 0 0 0 vdd vdd vdd cal m2 mbasp_seg2
* the row's first cell stands for the row on m3, so that no trim dac needs an operating point at
* the supply, which it failed to find at ss_cold
xrowfirst vdd 0 m3 phib vdd rowfirst rowtap mbasp_cell
xwirem2 m2 0 cparasitic c=10f
xrep0 vdd 0 end 0 0 0 vdd 0 0 0 0 vdd vdd vdd phi rep1 mbasp_mux4
xready ready rep1 vdd vdd vdd vdd 0 sg13g2_and4_1
* end and m3 sit high at the operating point, so their edges count only after the precharge; m3
* from the last tap can come after the end
bendlate endlate 0 v=min(v(end), v(m3))*u(time-4n)
.control
save v(phi) v(endlate) {" ".join(f"v({node})" for node in nodes.values())}
{"".join(control)}.endc
.end
"""


def core_deck(temp, vdd, trim, vctrl, step="50p"):
    """the core with vctrl held, at code 0 from the cleared register and with the loads of the macro
    bench on pwm and sync. The first period after en runs with vctrl at the supply, and vctrl steps
    to the lock as the input of segment 3's second to last cell rises, as in the model bench's
    reference, so that the cells settle at the lock for two coarse intervals before the launch. Only the second period is measured, because the first coarse cell is
    about 0.47 ns faster at tt in the first period after a long precharge than in every later one."""
    half = vdd / 2
    nodes = {"start": "start", "tap0": "tap0", "end": "end", "endrep": "xreset.endrep", "m3": "m3",
             "cal": "cal", "row": "row", "m2": "m2", "m0": "m0", "pwm": "pwm"}
    nodes.update({f"c{k}": f"xseg3.c{k}" for k in range(1, 16)})
    nodes.update({f"tap{k}": f"xseg3.tap{k}" for k in range(1, 16)})
    nodes.update({f"group{k}": f"xseg3.group{k}" for k in range(4)})
    nodes.update({f"seg2c{k}": f"xseg2.c{k}" for k in (1, 2, 3)})
    nodes.update({f"seg2tap{k}": f"xseg2.tap{k}" for k in (1, 2, 3)})
    nodes.update({f"row{k}": f"xseg1.c{k}" for k in range(1, 16)})
    nodes.update({f"fine{k}": f"xseg0.c{k}" for k in (1, 2, 3)})
    nodes.update({f"finetap{k}": f"xseg0.tap{k}" for k in (1, 2, 3)})
    edges = [("en_rise", "en", "rise", 1), ("first", "phi", "fall", 1), ("launch", "phi", "fall", 2),
             ("pwmfall", "pwm", "fall", 2), ("phirise", "phi", "rise", 2), ("next", "phi", "fall", 3)]
    edges += [(name, node, "rise", 2) for name, node in nodes.items()]
    measures = "\n".join(f"""let core_{name} = -1
meas tran core_{name} when v({node})={half} {way}={count}
echo "core_{name} = $&core_{name}\"""" for name, node, way, count in edges)
    return f"""mbasp core at the locked vctrl of trim code {trim}
{trim_search.header(temp)}{trim_search.includes("mbasp_seg2", "mbasp_seg1", "mbasp_seg0", "mbasp_reset", "mbasp_out")}{pump_bias(trim, vdd)}
vctrl vctrl 0 pwl(0 {vdd})
ven en 0 pwl(0 0 2n 0 2.1n {vdd})
vdlow dlow 0 0
xseg3 vdd 0 start tap0 phi phib vctrl c0 c1 c2 c3 cb0 cb1 cb2 cb3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 end m3 mbasp_seg3
xseg2 vdd 0 m3 phi phib vctrl b0 b1 b2 b3 bb0 bb1 bb2 bb3 cal m2 mbasp_seg2
xseg1 vdd 0 m3 phib vfine row mbasp_seg1
xpfd vdd 0 row cal phi up upb dn dnb mbasp_pfd
xseg0 vdd 0 m2 phi phib vfine a0 a1 a2 a3 ab0 ab1 ab2 ab3 m0 mbasp_seg0
xreset vdd 0 en end row cal m0 phi phib vctrl enb start tap0 mbasp_reset
xout vdd 0 en enb phi phib m0 dlow dlow dlow dlow dlow dlow dlow dlow
+ a0 a1 a2 a3 ab0 ab1 ab2 ab3 b0 b1 b2 b3 bb0 bb1 bb2 bb3
+ c0 c1 c2 c3 cb0 cb1 cb2 cb3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 pwm sync mbasp_out
xcp vdd 0 up upb dn dnb en enb icp vpreset vfine vctrl mbasp_cp
xwirevfine vfine 0 cparasitic c=30f
xwirem3 m3 0 cparasitic c=4f
xpwmload pwm_load pwm vdd 0 sg13g2_inv_1
xsyncload sync_load sync vdd 0 sg13g2_inv_1
xwirepwm pwm 0 cparasitic c=20f
xwiresync sync 0 cparasitic c=20f
.control
save v(en) v(phi) {" ".join(f"v({node})" for node in nodes.values())}
stop when time > 2.5n
tran {step} 800n
delete all
stop when v(xseg3.c14) > {half}
resume
let tnow = time[length(time) - 1]
let tstep = tnow + 100p
alter @vctrl[pwl] = [ 0 {vdd} $&tnow {vdd} $&tstep {vctrl} ]
delete all
stop when v(phi) > {0.8 * vdd}
resume
delete all
stop when v(phi) < {0.2 * vdd}
resume
delete all
stop when v(end) > {0.8 * vdd}
resume
delete all
stop when v(phi) > {0.8 * vdd}
resume
delete all
stop when v(phi) < {0.2 * vdd}
resume
{measures}
.endc
.end
"""


def pump_bias(trim, vdd):
    """the trim dac with its pump current into the pump, as in the core"""
    return "\n".join(line for line in trim_search.bias(trim, vdd).splitlines() if not line.startswith("xicp ")) + "\n"


def filter_deck(temp, vdd, trim, vctrl):
    """the filter's capacitance at the lock, with the pump idle and every gate on vctrl"""
    return f"""mbasp filter capacitance at the locked vctrl of trim code {trim}
{trim_search.header(temp)}{trim_search.includes("mbasp_seg2")}{pump_bias(trim, vdd)}
ven en 0 {vdd}
venb enb 0 0
vphi phi 0 0
vphib phib 0 {vdd}
vhold held 0 dc {vctrl} ac 1
vmeter held vctrl 0
xpfd vdd 0 0 0 phi up upb dn dnb mbasp_pfd
xcp vdd 0 up upb dn dnb en enb icp vpreset vfine vctrl mbasp_cp
xwirevctrl vctrl 0 cparasitic c=20f
xseg3 vdd 0 0 0 phi phib vctrl vdd 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd end3 m3idle mbasp_seg3
xseg2 vdd 0 0 phi phib vctrl vdd 0 0 0 0 vdd vdd vdd cal2 m2 mbasp_seg2
xtap0 vdd 0 phib phib vctrl tap0out tap0 mbasp_tap0
.control
save vmeter#branch
ac lin 1 1meg 1meg
let farad = abs(imag(i(vmeter))) / (2 * pi * 1e6)
let femto = farad * 1e15
echo "filter_ff = $&femto"
.endc
.end
"""


def pump_deck(temp, vdd, trim, vctrl):
    """the charge of three detector events into a held vctrl, cal behind row by each skew"""
    events = []
    for n, skew in enumerate(PUMP_SKEWS_PS):
        start = 10 + 10 * n
        events.append((start, start + 5, skew))
    row = ["0 0"]
    cal = ["0 0"]
    phi = ["0 {vdd}", "0.5n {vdd}", "0.56n 0"]
    for start, stop, skew in events:
        row += [f"{start}n 0", f"{start + 0.06}n {{vdd}}", f"{stop + 0.1}n {{vdd}}", f"{stop + 0.16}n 0"]
        at = start + skew / 1000
        cal += [f"{at:.3f}n 0", f"{at + 0.06:.3f}n {{vdd}}", f"{stop + 0.1}n {{vdd}}", f"{stop + 0.16}n 0"]
        phi += [f"{stop}n 0", f"{stop + 0.06}n {{vdd}}", f"{stop + 0.5}n {{vdd}}", f"{stop + 0.56}n 0"]
    windows = [(start - 1, start + 9) for start, _, _ in events]
    quiet = (1, 9)
    lines = [f"""mbasp pump charge at the locked vctrl of trim code {trim}
{trim_search.header(temp)}{pump_bias(trim, vdd)}
ven en 0 {vdd}
venb enb 0 0
vrow rowsrc 0 pwl({" ".join(row)})
vcal calsrc 0 pwl({" ".join(cal)})
vphi phisrc 0 pwl({" ".join(phi)})
xrow row rowsrc vdd 0 sg13g2_buf_1
xcal cal calsrc vdd 0 sg13g2_buf_1
xphi phi phisrc vdd 0 sg13g2_buf_4
vhold held 0 {vctrl}
vmeter held vctrl 0
xpfd vdd 0 row cal phi up upb dn dnb mbasp_pfd
xcp vdd 0 up upb dn dnb en enb icp vpreset vfine vctrl mbasp_cp
.control
save vmeter#branch
tran 20p {windows[-1][1] + 1}n
let into = -i(vmeter)
meas tran quiet integ into from={quiet[0]}n to={quiet[1]}n
"""]
    for n, (low, high) in enumerate(windows):
        lines.append(f"""meas tran event{n} integ into from={low}n to={high}n
let charge{n} = (event{n} - quiet * {(high - low) / (quiet[1] - quiet[0])}) * 1e15
echo "charge{n}_fc = $&charge{n}"
""")
    lines.append(".endc\n.end\n")
    return "".join(lines).replace("{vdd}", str(vdd))


def fit_row(codes, rows):
    """row(code) = fixed + scaled * 52 / (36 + code), least squares over the measured codes"""
    x = 52.0 / (36.0 + np.asarray(codes, dtype=float))
    a = np.vstack([np.ones_like(x), x]).T
    (fixed, scaled), *_ = np.linalg.lstsq(a, np.asarray(rows, dtype=float), rcond=None)
    return float(fixed), float(scaled)


def block_params(folder, trim=16, quick=False, temp=None):
    """the model's parameters from block decks at the environment's corner, or at its process and supply
    and temp where temp is given, written to folder/model_<trim>.params.

    quick leaves out what moves no code against another by more than a few ps, for the Monte Carlo
    samples: the other selects of segment 3's mux tree, the grid runs off the lock and the row at
    other trim codes.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"]) if temp is None else temp
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    trim_search.spiceinit(folder)
    grid = (0.0,) if quick else GRID_OFFSETS_V

    # segments 2, 1 and 0, and the lock
    what = f"loop deck at trim {trim}, see {folder}/model_loop.log"
    loop = figures(simulate(folder, "model_loop", loop_deck(temp, vdd, trim, grid)), what)
    if "vctrl_locked_v" not in loop:
        raise MeasureError(f"{what}: no locked vctrl")
    vctrl = loop["vctrl_locked_v"]
    if not 0.251 < vctrl < vdd - 0.251:
        raise MeasureError(f"{what}: the secant left the usable range at {vctrl} V")
    fine_names = ["tap0", "m3", "c1", "c2", "c3", "cal", "tap1", "tap2", "tap3", "m2", "m0", "row",
                  "fine1", "fine2", "fine3", "finetap1", "finetap2", "finetap3"] + [f"row{k}" for k in range(1, 16)]
    sel = [after_launch(loop, f"sel{k}", fine_names, what) for k in range(4)]
    residual = sel[0]["cal"] - sel[0]["row"]
    if abs(residual) > LOCK_RESIDUAL_NS:
        raise MeasureError(f"{what}: cal is {residual * 1e3:.1f} ps from row at the locked vctrl {vctrl:.5f} V")

    def seg2_cells(t):
        return np.diff([t["m3"], t["c1"], t["c2"], t["c3"], t["cal"]])

    seg2_locked = np.mean([seg2_cells(t) for t in sel], axis=0)
    seg1 = np.mean([np.diff([t["m3"]] + [t[f"row{k}"] for k in range(1, 16)] + [t["row"]]) for t in sel], axis=0)
    seg0 = np.mean([np.diff([t["m2"], t["fine1"], t["fine2"], t["fine3"]]) for t in sel], axis=0)
    # each tap as it is when selected, with the mux's inner node on it
    seg2_tap_offset = [sel[k][f"tap{k}"] - sel[k][f"c{k}"] for k in (1, 2, 3)]
    seg0_tap_offset = [sel[k][f"finetap{k}"] - sel[k][f"fine{k}"] for k in (1, 2, 3)]
    seg2_mux = [sel[k]["m2"] - (sel[k]["m3"] if k == 0 else sel[k][f"tap{k}"]) for k in range(4)]
    seg0_mux = [sel[k]["m0"] - (sel[k]["m2"] if k == 0 else sel[k][f"finetap{k}"]) for k in range(4)]

    # the bias law of segment 2 and tap 0 from the lock, the grid runs and the secant's tries
    points = [(vctrl, seg2_locked, sel[0]["tap0"])]
    row_codes, rows = [trim], [float(sum(seg1))]
    law = ["m3", "c1", "c2", "c3", "cal", "row", "tap0"]
    for p, offset in enumerate(grid):
        if offset != 0:
            t = after_launch(loop, f"grid{p}", law, what)
            points.append((loop[f"grid{p}_vctrl"], seg2_cells(t), t["tap0"]))
            row_codes.append(int(loop[f"grid{p}_trim"]))
            rows.append(t["row"] - t["m3"])
    for n in range(SECANT_STEPS + 2):
        t = after_launch(loop, f"try{n}", law, what)
        points.append((loop[f"try{n}_vctrl"], seg2_cells(t), t["tap0"]))
    taken = []
    for point in points:
        if all(abs(point[0] - other[0]) >= GRID_SPACING_V for other in taken):
            taken.append(point)
    taken.sort(key=lambda point: point[0])
    grid_v = [point[0] for point in taken]
    seg2_grid = np.array([point[1] for point in taken])
    tap0_law = np.array([point[2] for point in taken])
    at_lock = grid_v.index(vctrl)
    if len(set(row_codes)) > 1:
        row_fixed, row_scaled = fit_row(row_codes, rows)
    else:
        row_fixed, row_scaled = 0.0, rows[0] * (36 + trim) / 52

    # segment 3, its mux tree, the chains of segments 2, 1 and 0, the reset and the pulse from the
    # second period of the core at the lock
    what = f"core deck at trim {trim}, see {folder}/model_core.log"
    core = figures(simulate(folder, "model_core", core_deck(temp, vdd, trim, vctrl, QUICK_STEP if quick else "50p")), what)
    chain = ["start"] + [f"c{k}" for k in range(1, 16)] + ["end"]
    names = chain + ["tap0", "endrep", "m3", "cal", "row", "m2", "m0", "pwm", "pwmfall", "phirise", "next"]
    names += [f"tap{k}" for k in range(1, 16)] + [f"group{k}" for k in range(4)]
    names += [f"seg2c{k}" for k in (1, 2, 3)] + [f"seg2tap{k}" for k in (1, 2, 3)] + [f"row{k}" for k in range(1, 16)]
    names += [f"fine{k}" for k in (1, 2, 3)] + [f"finetap{k}" for k in (1, 2, 3)]
    lock = after_launch(core, "core", names + ["first", "en_rise"], what)
    if not lock["en_rise"] < lock["first"] < 0:
        raise MeasureError(f"{what}: the first launch is not between en and the measured one")
    last = max(lock["endrep"], lock["row"], lock["cal"], lock["m0"])
    if last != lock["endrep"]:
        raise MeasureError(f"{what}: row, cal or m0 came after the replica end")

    # the steady chains of the core, each tap and mux input against input 0 from the loop deck's selects
    seg2_core = np.diff([lock["m3"]] + [lock[f"seg2c{k}"] for k in (1, 2, 3)] + [lock["cal"]])
    seg1 = np.diff([lock["m3"]] + [lock[f"row{k}"] for k in range(1, 16)] + [lock["row"]])
    seg0 = np.diff([lock["m2"]] + [lock[f"fine{k}"] for k in (1, 2, 3)])
    seg2_tap_offset = [lock[f"seg2tap{k}"] - lock[f"seg2c{k}"] + seg2_tap_offset[k - 1]
                       - (sel[0][f"tap{k}"] - sel[0][f"c{k}"]) for k in (1, 2, 3)]
    seg0_tap_offset = [lock[f"finetap{k}"] - lock[f"fine{k}"] + seg0_tap_offset[k - 1]
                       - (sel[0][f"finetap{k}"] - sel[0][f"fine{k}"]) for k in (1, 2, 3)]
    seg2_mux = [lock["m2"] - lock["m3"] + seg2_mux[k] - seg2_mux[0] for k in range(4)]
    seg0_mux = [lock["m0"] - lock["m2"] + seg0_mux[k] - seg0_mux[0] for k in range(4)]
    seg2_grid = seg2_grid * (seg2_core / seg2_locked)
    seg2_locked = seg2_core
    row_fixed, row_scaled = row_fixed * sum(seg1) / rows[0], row_scaled * sum(seg1) / rows[0]

    seg3_locked = np.diff([lock[name] for name in chain])

    # code 0 selects taps 0, 4, 8 and 12, and a selected tap carries the mux's inner node, about
    # 0.22 ns more at tt than its unselected neighbours on the slow ramp of the lock
    def tap(run, k):
        return run[f"tap{k}"] - run[f"c{k}"]

    tap_offset = [tap(lock, k) for k in range(1, 16)]
    excess = np.mean([tap(lock, k) - (tap(lock, k - 1) + tap(lock, k + 1)) / 2 for k in (4, 8, 12)])
    coarse_first = np.mean([lock[f"group{g}"] - lock[f"tap{4 * g}"] for g in (1, 2, 3)])
    # group 0 input 0 is the tap 0 cell, whose own edge sets it apart from the coarse taps
    mux_first = [lock[f"group{k // 4}"] - lock[f"tap{k}"] if k % 4 == 0 else coarse_first for k in range(16)]
    mux_second = [lock["m3"] - lock["group0"]] * 4
    if quick:
        tap_offset = [offset + (excess if (n + 1) % 4 else 0) for n, offset in enumerate(tap_offset)]
    else:
        # the runs at the supply give each tap's excess and each mux input against the others, and
        # the tap excess is scaled to that of the lock
        what = f"segment 3 deck at trim {trim}, see {folder}/model_seg3.log"
        seg3 = figures(simulate(folder, "model_seg3", seg3_deck(temp, vdd, trim)), what)
        fast_names = chain + ["tap0", "m3"] + [f"tap{k}" for k in range(1, 16)] + [f"group{k}" for k in range(4)]
        fast = [after_launch(seg3, f"fast{k}", fast_names, what) for k in range(4)]
        fast_excess = [tap(fast[k % 4], k) - tap(fast[(k + 1) % 4], k) for k in range(1, 16)]
        scale = excess / np.mean([fast_excess[k - 1] for k in (4, 8, 12)])
        tap_offset = [offset + (fast_excess[n] * scale if (n + 1) % 4 else 0) for n, offset in enumerate(tap_offset)]
        first = [fast[k % 4][f"group{k // 4}"] - fast[k % 4][f"tap{k}"] for k in range(16)]
        reference = np.mean([first[k] for k in (4, 8, 12)])
        mux_first = [mux_first[k] if k % 4 == 0 else coarse_first + first[k] - reference for k in range(16)]
        second = [fast[k]["m3"] - fast[k][f"group{k}"] for k in range(4)]
        mux_second = [mux_second[k] + second[k] - second[0] for k in range(4)]
    # segment 3 follows the bias law of segment 2, whose cells it scales, and tap 0 that of its own cell
    seg3_grid = np.outer(seg2_grid.sum(axis=1) / seg2_locked.sum(), seg3_locked)
    tap0 = lock["tap0"] * tap0_law / tap0_law[at_lock]
    ns = 1e9

    # pump and filter
    what = f"filter deck at trim {trim}, see {folder}/model_filter.log"
    filter_ff = figures(simulate(folder, "model_filter", filter_deck(temp, vdd, trim, vctrl)), what).get("filter_ff")
    if filter_ff is None or filter_ff <= 0:
        raise MeasureError(f"{what}: no capacitance printed")
    what = f"pump deck at trim {trim}, see {folder}/model_pump.log"
    pump = figures(simulate(folder, "model_pump", pump_deck(temp, vdd, trim, vctrl)), what)
    charges = [pump.get(f"charge{n}_fc") for n in range(len(PUMP_SKEWS_PS))]
    if None in charges:
        raise MeasureError(f"{what}: no charge printed")
    slope, offset = np.polyfit(PUMP_SKEWS_PS, charges, 1)
    if slope == 0:
        raise MeasureError(f"{what}: the pump gives the same charge at every skew")

    values = {
        "vdd_v": vdd,
        "temp_c": temp,
        "vctrl_locked_v": vctrl,
        "grid_points": len(grid_v),
        "vctrl_grid_v": grid_v,
    }
    for i in range(16):
        values[f"seg3_cell_ns_{i}"] = seg3_grid[:, i]
    values["tap0_ns"] = tap0
    for i in range(4):
        values[f"seg2_cell_ns_{i}"] = seg2_grid[:, i]
    values.update({
        "launch_ns": lock["start"],
        "seg3_tap_offset_ns": tap_offset,
        "mux3_first_ns": mux_first,
        "mux3_second_ns": mux_second,
        "seg2_tap_offset_ns": seg2_tap_offset,
        "seg2_mux_ns": seg2_mux,
        "seg1_cell_ns": seg1,
        "seg0_cell_ns": seg0,
        "seg0_tap_offset_ns": seg0_tap_offset,
        "seg0_mux_ns": seg0_mux,
        "trim_measured": trim,
        "row_fixed_ns": row_fixed,
        "row_scaled_ns": row_scaled,
        "replica_ns": lock["endrep"] - lock["end"],
        "phi_rise_ns": lock["phirise"] - last,
        "reset_ns": lock["next"] - last,
        "enable_ns": lock["first"] - lock["en_rise"],
        "set_ns": lock["pwm"],
        "clear_ns": lock["pwmfall"] - lock["m0"],
        "pump_fc_per_ps": slope,
        "pump_offset_ps": -offset / slope,
        "filter_ff": filter_ff,
        "vctrl_preset_v": loop["vpreset_v"],
    })
    path = folder / f"model_{trim}.params"
    lines = [f"# generated by benches/model_params.py (block_params{', quick' if quick else ''}) at {corner}, {vdd:g} V, {temp:g} C, trim {trim}"]
    if quick:
        lines.append(f"# quick: segment 3's unselected taps and mux inputs take the mean of the selected ones, the row follows 1 / (36 + code) with no fixed part, and the core ran at a {QUICK_STEP}s step")
    for name, value in values.items():
        row = np.atleast_1d(np.asarray(value, dtype=float))
        lines.append(f"{name} " + " ".join(f"{x:.6g}" for x in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    trim = int(sys.argv[1]) if len(sys.argv) > 1 else 16
    print(block_params(folder, trim).read_text(), end="")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model_params: {error}", file=sys.stderr)
        sys.exit(1)
