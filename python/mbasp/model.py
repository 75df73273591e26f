import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mbasp import MeasureError
from mbasp.metrics import dnl, inl_endpoint, lsb

ROOT = Path(__file__).resolve().parent.parent.parent
MODEL = ROOT / "model" / "mbasp_model.sv"

# the model is deterministic, so lock is a vctrl that no longer moves
LOCK_STEP_V = 1e-7
LOCK_QUIET = 4
LOCK_PERIODS = 2000
EN_RISE_NS = 100
# the code in d is captured at the next phi rise and shows in pw_ns one period later
PERIODS_PER_CODE = 3


@dataclass
class ModelRun:
    """period_ns is the locked period at the first code, since a late m0 stretches the period at the top codes"""
    period_ns: float
    vctrl_v: float
    pw_ns: dict


DRIVER = """`timescale 1ns/1fs
module mbasp_model_driver;
  logic en = 0;
  logic [7:0] d = {first};
  logic [4:0] trim = {trim};
  wire pwm, sync;
  int codes[{count}] = '{{{codes}}};
  real last;
  int quiet;

  mbasp_model dut (.en(en), .d(d), .trim(trim), .pwm(pwm), .sync(sync));

  initial begin
    #{en_rise};
    en = 1;
    @(sync);
    last = dut.vctrl;
    quiet = 0;
    for (int n = 0; n < {lock_periods} && quiet < {lock_quiet}; n++) begin
      @(sync);
      if (dut.vctrl - last < {lock_step} && last - dut.vctrl < {lock_step}) quiet++;
      else quiet = 0;
      last = dut.vctrl;
    end
    if (quiet < {lock_quiet}) begin
      $display("unlocked %.9f", dut.vctrl);
      $finish;
    end
    repeat ({per_code}) @(sync);
    $display("period %.9f", dut.period_ns);
    foreach (codes[k]) begin
      d = codes[k];
      repeat ({per_code}) @(sync);
      $display("pw %0d %.9f", codes[k], dut.pw_ns);
    end
    $display("vctrl %.9f", dut.vctrl);
    $finish;
  end
endmodule
"""


def driver(codes, trim):
    return DRIVER.format(
        first=codes[0], trim=trim, count=len(codes), codes=", ".join(str(code) for code in codes),
        en_rise=EN_RISE_NS, lock_periods=LOCK_PERIODS, lock_quiet=LOCK_QUIET, lock_step=LOCK_STEP_V,
        per_code=PERIODS_PER_CODE)


def run_model(folder, params, codes, trim=16, cells=None, held_vctrl=None):
    """The model locked from en, then each code in turn; the settled pulse width of each code.

    With held_vctrl the loop is open and vctrl stays there, as in a transistor run with vctrl held.
    """
    folder, params = Path(folder).resolve(), Path(params).resolve()
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code <= 255 for code in codes):
        raise MeasureError(f"codes must be 0 to 255, got {codes}")
    if not 0 <= trim <= 31:
        raise MeasureError(f"trim must be 0 to 31, got {trim}")
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "mbasp_model_driver.sv"
    bench.write_text(driver(codes, trim))
    compiled = folder / "mbasp_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(MODEL), str(bench)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    args = ["vvp", "-n", str(compiled), f"+params={Path(params).resolve()}"]
    if cells is not None:
        args.append(f"+cells={Path(cells).resolve()}")
    if held_vctrl is not None:
        args.append(f"+hold={float(held_vctrl)}")
    result = subprocess.run(args, capture_output=True, text=True, cwd=folder)
    (folder / "mbasp_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or "ERROR" in result.stdout + result.stderr:
        raise MeasureError(f"model run failed: {(result.stdout + result.stderr).strip()}")
    return parse(result.stdout, codes)


def parse(out, codes):
    widths, period, vctrl = {}, None, None
    for line in out.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "unlocked":
            raise MeasureError(f"the model did not lock in {LOCK_PERIODS} periods, vctrl at {words[1]} V")
        if words[0] == "pw" and len(words) == 3:
            widths[int(words[1])] = float(words[2])
        elif words[0] == "period" and len(words) == 2:
            period = float(words[1])
        elif words[0] == "vctrl" and len(words) == 2:
            vctrl = float(words[1])
    missing = [code for code in codes if code not in widths]
    if missing or period is None or vctrl is None:
        raise MeasureError(f"the model printed no result for codes {missing}" if missing else "the model printed no period or vctrl")
    values = [period, vctrl] + list(widths.values())
    if not np.all(np.isfinite(values)) or period <= 0:
        raise MeasureError(f"the model printed a period of {period} ns or a width that is not finite")
    return ModelRun(period_ns=period, vctrl_v=vctrl, pw_ns=widths)


@dataclass
class Sweep:
    period_ns: float
    vctrl_v: float
    pw_ns: np.ndarray
    dnl_lsb: np.ndarray
    inl_lsb: np.ndarray


def sweep(folder, params, trim=16, cells=None):
    """Every code from 0 to 255 on the locked model, with its DNL and endpoint INL."""
    run = run_model(folder, params, range(256), trim, cells)
    widths = np.array([run.pw_ns[code] for code in range(256)])
    step = lsb(run.period_ns)
    return Sweep(period_ns=run.period_ns, vctrl_v=run.vctrl_v, pw_ns=widths,
                 dnl_lsb=dnl(widths[:-1], widths[1:], step), inl_lsb=inl_endpoint(widths))
